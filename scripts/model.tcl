package require Tcl 8.6

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable trims {0 8 16 24 32 48 63}
    variable ratio 8
    variable ratios {5 6 7 8}
    # from its operating point the ring runs within 0.07% of its settled frequency 2 ns after
    # the kick at half supply (ss band 0, ff band 8), which moves a lock point by 5 mV at most
    # and leaves the slope from two runs 40 mV apart, so the model's survey, secant and slope
    # runs settle for 2 ns and time four cycles where the loop bench's take 20 ns and eight
    variable ring_settle 2e-9
    variable ring_cycles 4
    # the lag runs settle for 25 ns and record 75 ns after the step, not the loop bench's 50 and
    # 100 ns, since 75 ns still holds five of the slowest lag seen (12.7 ns at ss) and the fit
    # refuses a record shorter than five of its lag
    variable lag_settle 25e-9
    variable lag_window 75e-9
    variable kicks 20
    variable kick_charge 2e-15
    variable kick_spacing 5
}

source [file join $model::root scripts spice.tcl]

proc model::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc model::number {value} {
    format %.10g $value
}

# a deck without its title line and .end
proc model::deck_body {name} {
    variable root
    return [deck_body_of [file join $root benches model_$name.sp]]
}

proc model::deck_body_of {path} {
    set kept {}
    foreach line [lrange [split [spice::read_file $path] "\n"] 1 end] {
        if {![regexp -nocase {^\s*\.end\s*$} $line]} {
            lappend kept $line
        }
    }
    return [join $kept "\n"]
}

# one bench in its own folder, returning its log
proc model::simulate {folder name includes title body} {
    set place [file join $folder $name]
    file mkdir $place
    set deck [file join $place run.sp]
    write $deck "* $title\n$includes\n$body\n.end\n"
    return [spice::run $deck [file join $place run.log]]
}

proc model::python {args} {
    variable root
    set here [pwd]
    cd $root
    set status [catch {exec python3 -m model {*}$args 2>@1} output]
    cd $here
    if {$status} {
        error "python3 -m model [lindex $args 0] failed: $output"
    }
    return $output
}

# name = value lines of a text
proc model::figures {text} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[dict exists $found $name]} {
                error "$name is printed twice"
            }
            dict set found $name $value
        }
    }
    return $found
}

proc model::need {figures name what} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        error "$what: no '$name = number'"
    }
    return [dict get $figures $name]
}

# code bits through 1k
proc model::code_levels {name width vdd code} {
    set lines {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend lines "v$name$bit $name${bit}src 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]"
        lappend lines "r$name$bit $name${bit}src $name$bit 1k"
    }
    return [join $lines "\n"]
}

proc model::control_head {} {
    return ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
}

proc model::hold_lines {row} {
    set lines {}
    foreach node {0 1 2 3 4 5 6 7} {
        append lines "alter vhold$node dc = [lindex $row [expr {$node + 2}]]\n"
    }
    return $lines
}

# every band's f(vc) on the vco bench's circuit, one operating point and a short
# run a point; the step is 0.9 of a fiftieth of the period found just before,
# because a point is at most a few percent faster than the one before it
proc model::curves {folder includes} {
    variable root
    set kept {}
    set inside 0
    foreach line [split [deck_body_of [file join $root benches vco.sp]] "\n"] {
        if {[regexp -nocase {^\s*\.control} $line]} {
            set inside 1
        }
        if {!$inside && ![regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            lappend kept $line
        }
        if {[regexp -nocase {^\s*\.endc} $line]} {
            set inside 0
        }
    }
    set control {.control
set num_threads=1
let half = vhigh / 2

* band 15 at 0.3 V sets the first step
alter vband0 dc = $&vhigh
alter vband1 dc = $&vhigh
alter vband2 dc = $&vhigh
alter vband3 dc = $&vhigh
alter vvc dc = 0.3
tran 20p 25n 0 20p
let first = -1
let last = -1
meas tran first when v(xclk.ph0)=$&half rise=1 td=10n
meas tran last when v(xclk.ph0)=$&half rise=3 td=10n
if first > 0 and last > first
  let period = 1.05 * (last - first) / 2
else
  let period = 10e-9
end
set period_text = "$&period"
destroy all
let period = $period_text
let band_period = period
let half = vhigh / 2

foreach bb 15 14 13 12 11 10 09 08 07 06 05 04 03 02 01 00
  let band = $bb
  let level0 = (band % 2) * vhigh
  let level1 = (floor(band / 2) % 2) * vhigh
  let level2 = (floor(band / 4) % 2) * vhigh
  let level3 = (floor(band / 8) % 2) * vhigh
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3
  let period = band_period
  foreach mv 0300 0400 0500 0600 0700 0800 0900 1000 1100 1200 1300 1400 1500
    let vcv = $mv / 1000
    alter vvc dc = $&vcv
    let settle = 1e-9 + 2 * period
    let stop = settle + 3.2 * period
    let step = 0.9 * period / 50
    tran $&step $&stop 0 $&step
    let first = -1
    let last = -1
    meas tran first when v(xclk.ph0)=$&half rise=1 td=$&settle
    meas tran last when v(xclk.ph0)=$&half rise=3 td=$&settle
    let frequency = 0
    if first > 0 and last > first
      let period = (last - first) / 2
      let frequency = 1e-6 / period
    end
    set period_text = "$&period"
    set frequency_text = "$&frequency"
    set band_text = "$&band_period"
    destroy all
    let period = $period_text
    let band_period = $band_text
    let half = vhigh / 2
    if $mv = 0300
      let band_period = period
    end
    echo f_b{$bb}_v{$mv} = $frequency_text
  end
end
.endc}
    simulate $folder curves $includes "bowfin_clockgen tuning curves" "[join $kept \n]\n$control"
}

proc model::trim_lines {trim} {
    set lines ""
    foreach bit {0 1 2 3 4 5} {
        append lines "alter vtrim$bit dc = [expr {($trim >> $bit) & 1 ? "\$&vhigh" : 0}]\n"
    }
    return $lines
}

# Icp against vc with UP and DN alone, at a few trims
proc model::pump {folder includes {trims ""}} {
    if {$trims eq ""} {
        set trims $::model::trims
    }
    set body [deck_body pump]
    set control [control_head]
    foreach trim $trims {
        append control [trim_lines $trim]
        append control "alter vupset dc = \$&vhigh\nalter vdnset dc = 0\ndc vc 0.3 1.5 0.1\n"
        append control "let icp = i(vc)\nwrdata pump_up_t$trim.txt icp\ndestroy all\n"
        append control "alter vupset dc = 0\nalter vdnset dc = \$&vhigh\ndc vc 0.3 1.5 0.1\n"
        append control "let icp = -i(vc)\nwrdata pump_dn_t$trim.txt icp\ndestroy all\n"
    }
    append control ".endc\n"
    simulate $folder pump $includes "bowfin_pump current against vc and trim" "$body\n[code_levels trim 6 0 0]\n$control"
}

# the ring's own bias nodes, for holding them in the device noise run
proc model::bias_nodes {} {
    return {xclk.xring.vbp xclk.xring.vbn}
}

# charge kicks into ph0, each spacing periods and a fraction of a period after
# the one before, so that together they cover the cycle
proc model::isf {folder includes vdd lock} {
    variable kicks
    variable kick_charge
    variable kick_spacing
    set band [dict get $lock band]
    set vc [dict get $lock vc]
    set period [expr {1.0 / [dict get $lock frequency]}]
    set start 40e-9
    set width 15e-12
    set current [expr {$kick_charge / $width}]
    set points "0 0"
    set times {}
    for {set index 0} {$index < $kicks} {incr index} {
        set time [expr {$start + $index * ($kick_spacing + 1.0 / $kicks) * $period}]
        lappend times $time
        foreach {offset level} [list 0 0 5e-12 $current 15e-12 $current 20e-12 0] {
            append points " [number [expr {$time + $offset}]] [number $level]"
        }
    }
    set stop [expr {[lindex $times end] + ($kick_spacing + 1) * $period}]
    set step [expr {$period / 200}]
    set body "[deck_body isf]
[code_levels band 4 $vdd $band]
vvc vcsrc 0 [number $vc]
rvc vcsrc vc 1k
ipulses 0 xclk.ph0 pwl($points)
[control_head]tran [number $step] [number $stop] 0 [number $step]
wrdata isf.txt v(xclk.ph0) v(xclk.ph1) v(xclk.ph2) v(xclk.ph3) v(xclk.ph4) v(xclk.ph5) v(xclk.ph6) v(xclk.ph7) v(xclk.xring.vbp) v(xclk.xring.vbn) v(clk0)
.endc"
    simulate $folder isf $includes "bowfin_clockgen impulse sensitivity" $body
    set lines [list "charge_c = [number $kick_charge]" "kicks = $kicks"]
    set index 0
    foreach time $times {
        lappend lines "kick_[format %02d $index] = [number $time]"
        incr index
    }
    write [file join $folder isf kicks.txt] "[join $lines \n]\n"
}

# points of the cycle as written by python3 -m model points: index, then ph0..ph7, vbp, vbn
proc model::cycle_points {folder} {
    set rows {}
    foreach line [split [spice::read_file [file join $folder isf points.txt]] "\n"] {
        if {[regexp {^\s*#} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 12} {
            error "[file join $folder isf points.txt]: a row without its 12 fields: $line"
        }
        lappend rows $line
    }
    if {[llength $rows] < 4} {
        error "[file join $folder isf points.txt]: fewer than 4 points of the cycle"
    }
    return $rows
}

# noise current into ph0 with every ring node and the ring's bias held, at each point;
# then the noise of the bias alone with the ring held at the first point
proc model::ring_noise {folder includes vdd lock} {
    set band [dict get $lock band]
    set vc [dict get $lock vc]
    set rows [cycle_points $folder]
    set common "[deck_body ring_noise]
[code_levels band 4 $vdd $band]
vvc vc 0 [number $vc] ac 1"
    lassign [bias_nodes] vbp vbn
    set control [control_head]
    foreach row $rows {
        set index [lindex $row 0]
        append control [hold_lines $row]
        append control "alter vholdp dc = [lindex $row 10]\nalter vholdn dc = [lindex $row 11]\n"
        append control "noise v(xclk.ph0, held0) vvc dec 5 1k 10g\nsetplot noise1\n"
        append control "wrdata noise_$index.txt onoise_spectrum\ndestroy all\n"
    }
    append control ".endc"
    simulate $folder ring_noise $includes "bowfin_clockgen device noise into ph0" \
        "$common\nvholdp $vbp 0 0\nvholdn $vbn 0 0\n$control"

    set row [lindex $rows 0]
    set control [control_head]
    append control [hold_lines $row]
    foreach {name node} [list vbp $vbp vbn $vbn] {
        append control "noise v($node) vvc dec 5 1k 10g\nsetplot noise1\n"
        append control "wrdata bias_$name.txt onoise_spectrum inoise_spectrum\ndestroy all\n"
    }
    append control ".endc"
    simulate $folder bias_noise $includes "bowfin_ring bias noise referred to vc" "$common\n$control"
}

proc model::pump_noise {folder includes vdd vc trim} {
    set control "[control_head]alter vc dc = [number $vc]
noise v(vc, vcheld) vc dec 5 1k 10g
setplot noise1
wrdata pump_noise.txt onoise_spectrum
.endc"
    set on "vupset upset 0 [number $vdd]\nvdnset dnset 0 [number $vdd]"
    set body [string map [list "vupset upset 0 0\n" "" "vdnset dnset 0 0\n" ""] [deck_body pump]]
    regsub {(?n)^vc vcheld 0 .*$} $body "vc vcheld 0 [number $vc] ac 1" body
    simulate $folder pump_noise $includes "bowfin_pump output noise, UP and DN on" \
        "$body\n$on\n[code_levels trim 6 $vdd $trim]\n$control"
}

proc model::pfd {folder includes vdd vc trim} {
    set control "[control_head]tran 2p 31n 0 2p
wrdata pfd.txt v(up) v(dn)
.endc"
    simulate $folder pfd $includes "bowfin_pfd reset pulse" \
        "[deck_body pfd]\nvc vc 0 [number $vc]\n[code_levels trim 6 $vdd $trim]\n$control"
}

proc model::filter {folder includes vc} {
    set control "[control_head]ac dec 10 1k 10g
let yr = real(-i(vvc))
let yi = imag(-i(vvc))
wrdata filter.txt yr yi
.endc"
    simulate $folder filter $includes "bowfin_filter admittance" \
        "[deck_body filter]\nvvc vc 0 [number $vc] ac 1\n$control"
}

# the pump's final net charge per cycle at the lock point, from the charge bench's long case
proc model::charge {folder includes vdd vc trim} {
    variable root
    if {[info commands ::charge::long_case] eq ""} {
        set ::charge_procedures_only 1
        uplevel #0 [list source [file join $root scripts charge.tcl]]
        unset ::charge_procedures_only
    }
    set place [file join $folder charge]
    file mkdir $place
    if {[catch {charge::long_case $place $includes $vdd $vc $trim} result]} {
        error "charge long case at vc = $vc V, trim $trim: $result"
    }
    set lines {}
    foreach name {final_fc tau_ns settle_fc excess_fc icp_ua} {
        if {![dict exists $result $name] || ![string is double -strict [dict get $result $name]]} {
            error "charge::long_case gave no number for $name"
        }
        lappend lines "$name = [dict get $result $name]"
    }
    write [file join $place charge.txt] "[join $lines \n]\n"
}

# the two swept trims around trim; Icp is interpolated between them alone, so the
# other sweeps would not change it
proc model::bracket {trim} {
    variable trims
    foreach low [lrange $trims 0 end-1] high [lrange $trims 1 end] {
        if {$low <= $trim && $trim <= $high} {
            return [list $low $high]
        }
    }
    error "trim $trim lies outside the pump's swept trims [lindex $trims 0] to [lindex $trims end]"
}

# the loop at the loop bench's own band, trim and lock point: the pump's currents and the
# filter, with no ring curves; options are added to python3 -m model loop's
proc model::at_lock {folder includes vdd corner ratio lock {options {}}} {
    set folder [file normalize $folder]
    file mkdir $folder
    set swept [bracket [dict get $lock trim]]
    pump $folder $includes $swept
    filter $folder $includes [dict get $lock vc]
    set arguments [list --data $folder --corner $corner --vdd $vdd --ratio $ratio --out [file join $folder model.json] \
        --pump-trims {*}$swept]
    foreach name {band trim vc kvco} {
        lappend arguments --$name [dict get $lock $name]
    }
    return [figures [python loop {*}$arguments {*}$options]]
}

# lock points by N as rows for python3 -m model gain and noise
proc model::write_locks {folder locks} {
    set lines [list "# ratio band trim cal_fail difference vc frequency_hz kvco_hz_per_v"]
    dict for {ratio lock} $locks {
        set row [list $ratio]
        foreach name {band trim cal_fail difference} {
            lappend row [dict get $lock $name]
        }
        foreach name {vc frequency kvco} {
            lappend row [number [dict get $lock $name]]
        }
        lappend lines [join $row " "]
    }
    write [file join $folder locks.txt] "[join $lines \n]\n"
}

# the terms of the loop as built by N as rows for python3 -m model gain and noise, from the
# figures of each N's runs
proc model::write_terms {folder locks terms} {
    set names {ring_tau_ns cvc_pf gain_ua zero_offset_ps}
    set lines [list "# ratio band vc_v [join $names]"]
    dict for {ratio lock} $locks {
        if {![dict exists $terms $ratio]} {
            error "no terms of the loop as built at N = $ratio"
        }
        set row [list $ratio [dict get $lock band] [number [dict get $lock vc]]]
        foreach name $names {
            lappend row [number [need [dict get $terms $ratio] $name "terms at N = $ratio"]]
        }
        lappend lines [join $row " "]
    }
    write [file join $folder terms.txt] "[join $lines \n]\n"
}

# the admittance of the loop's own vc node at a lock point, on a copy of bowfin_pll with vc as a
# port, with enable and force low and the divider held in reset; filter_folder holds filter/ for
# the filter's R and C1. Returns the figures of python3 -m model admittance.
proc model::admittance {folder name includes vdd lock ratio filter_folder} {
    variable root
    set place [file join $folder $name]
    file mkdir $place
    set source [file join $root spice bowfin_pll.spice]
    set copy [file join $place bowfin_pll.spice]
    write $copy "* generated by scripts/loop.tcl from spice/bowfin_pll.spice, with vc added as the last port\
of bowfin_pll for the model bench's admittance of vc\n[port_copy $source bowfin_pll vc]\n"
    set count [regsub -line {^\.include\s+\S*bowfin_pll\.spice\s*$} $includes ".include $copy" includes]
    if {$count != 1} {
        error "the includes name bowfin_pll.spice $count times, so its copy can't take its place"
    }
    set body "vsup vdd 0 {vdd}
vhigh high 0 {vdd}
vref refsource 0 0
rref refsource ref 50
renable enable 0 1k
rforce force 0 1k
rforce_b force_b high 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
[control_pins [dict get $lock band] 1 [dict get $lock trim] [ratio_select $ratio]]

[pll_instance bowfin_pll vdd vc]

* vc held at the lock point in the mean, and probed
vvc vcsource 0 [number [dict get $lock vc]]
rvc vcsource vc 1g
iprobe 0 vc dc 0 ac 1
[control_head]ac dec 20 100k 1g
let yr = real(1 / v(vc))
let yi = imag(1 / v(vc))
wrdata admittance.txt yr yi
.endc"
    simulate $folder $name $includes "bowfin_pll admittance of vc, N = $ratio, band [dict get $lock band]" $body
    return [figures [python admittance --data [file join $place admittance.txt] --filter-data $filter_folder]]
}

# UP and DN alone at each lock point's trim and vc
proc model::pump_points {folder includes locks} {
    set control [control_head]
    dict for {ratio lock} $locks {
        set vc [number [dict get $lock vc]]
        append control [trim_lines [dict get $lock trim]]
        append control "alter vc dc = $vc\necho vc_n$ratio = $vc\n"
        append control "alter vupset dc = \$&vhigh\nalter vdnset dc = 0\nop\nlet up_n$ratio = i(vc)\nprint up_n$ratio\ndestroy all\n"
        append control "alter vupset dc = 0\nalter vdnset dc = \$&vhigh\nop\nlet dn_n$ratio = -i(vc)\nprint dn_n$ratio\ndestroy all\n"
    }
    append control ".endc\n"
    simulate $folder pump $includes "bowfin_pump current at each lock point, UP and DN alone" \
        "[deck_body pump]\n[code_levels trim 6 0 0]\n$control"
}

# the pump's currents at the lock points, and the filter at the lock point of N = 8
proc model::loop_parts {folder includes locks} {
    variable ratio
    pump_points $folder $includes $locks
    filter $folder $includes [dict get $locks $ratio vc]
}

# the gain part: the loop at every N's band, trim and lock point
proc model::gain {folder vdd corner} {
    return [python gain --data $folder --corner $corner --vdd $vdd --out [file join $folder gain.json]]
}

# the noise part's runs at the lock point of N = 8, as chains for spice::beside (name, set-up and
# command triples): the ring's sensitivity and then its device noise at points of the cycle, the
# pump's noise, the pfd's reset pulse and the charge bench's long case
proc model::noise_chains {folder includes vdd lock} {
    set vc [dict get $lock vc]
    set trim [dict get $lock trim]
    return [list \
        noise_ring {} [list model::ring_runs $folder $includes $vdd $lock] \
        noise_pump {} [list model::pump_noise $folder $includes $vdd $vc $trim] \
        noise_pfd {} [list model::pfd $folder $includes $vdd $vc $trim] \
        noise_charge {} [list model::charge $folder $includes $vdd $vc $trim]]
}

# ring noise: sensitivity, then device noise at points of the cycle
proc model::ring_runs {folder includes vdd lock} {
    isf $folder $includes $vdd $lock
    python points --data $folder --vdd $vdd
    ring_noise $folder $includes $vdd $lock
}

# the noise part's figures, from its runs and the terms of the loop as built
proc model::noise_figures {folder vdd corner} {
    return [python noise --data $folder --corner $corner --vdd $vdd --out [file join $folder noise.json]]
}

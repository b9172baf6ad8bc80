package require Tcl 8.6

namespace eval charge {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 10e-9
    variable edge 50e-12
    variable opening 1e-9
    variable first 7e-9
    variable step 10e-12
    variable voltages {0.3 0.6 0.9 1.2 1.5}
    variable large 1e-9
    variable long_cycles 60
    variable long_limit 1000
    variable fb_delays {}
    variable held_small {-100e-12 -80e-12 -60e-12 -40e-12 -20e-12 0 20e-12 40e-12 60e-12 80e-12 100e-12}
    variable held_cycles 2
    # the zero-charge offset reached 28 ps at ff and N = 5 (band 15, vc near 0.32 V), and 43 ps there
    # with the ring's tuning degeneration shorted, so the sweep reaches 80 ps either way
    variable gain_small {-80e-12 -60e-12 -40e-12 -20e-12 0 20e-12 40e-12 60e-12 80e-12}
    # at two cycles an offset the run at -20 ps still moved by 0.3 fC in its second cycle at tt
    variable gain_cycles 3
}

# procedures shared with the loop bench, unless it is the one sourcing this file
if {[info commands ::log_figures] eq ""} {
    set ::loop_procedures_only 1
    source [file join $charge::root scripts loop.tcl]
    unset ::loop_procedures_only
}

# fb offsets of the short cases on the filter, one a cycle: a warm-up at zero, the large offsets
# for Icp, a run at zero to recover, five cycles at 20 ps each way, and zero at the end; the
# slope against offset is read in the held case, so the filter keeps only the gains that the
# balance of UP and DN reads
proc charge::short_offsets {} {
    variable large
    set offsets [lrepeat 10 0]
    lappend offsets $large $large 0 0 0 -$large -$large {*}[lrepeat 8 0]
    lappend offsets {*}[repeated {20e-12 -20e-12} 5]
    lappend offsets {*}[lrepeat 6 0]
    return $offsets
}

# each offset for cycles cycles
proc charge::repeated {offsets cycles} {
    set result {}
    foreach offset $offsets {
        lappend result {*}[lrepeat $cycles $offset]
    }
    return $result
}

# the long case runs at zero offset, then reads the charge gain near lock at 20 ps each way
proc charge::long_offsets {cycles} {
    return [list {*}[lrepeat $cycles 0] {*}[lrepeat 5 20e-12] 0 0 0 {*}[lrepeat 5 -20e-12] 0 0 0]
}

# fb offsets of the held case, one a cycle: a warm-up at zero, every small offset from -100 to
# +100 ps in 20 ps steps, held_cycles cycles each, of which the measure reads the last, then 1 ns
# late and 1 ns early, each followed by zero; the long offsets come last, since they pull the
# dummy node by about 10 mV and it recovers over several cycles
proc charge::held_offsets {} {
    variable large
    variable held_small
    variable held_cycles
    set offsets [lrepeat 4 0]
    lappend offsets {*}[repeated $held_small $held_cycles]
    lappend offsets {*}[lrepeat 3 $large] 0 0 {*}[lrepeat 3 -$large] 0 0
    return $offsets
}

# fb offsets of the gain run on the filter, one a cycle: a warm-up at zero, every offset from -80 to
# +80 ps in 20 ps steps, gain_cycles cycles each, of which the measure reads the last, and zero to end
proc charge::gain_offsets {} {
    variable gain_small
    variable gain_cycles
    return [list {*}[lrepeat 4 0] {*}[repeated $gain_small $gain_cycles] 0 0]
}

# ref and fb from pwl sources, so that coincident edges share exactly the same breakpoints
# (two pulse sources with equal edges stop ngspice with a time step too small)
# fb comes through the divider's own output stage and wire, as in the loop, its source
# leading by that stage's delay, so that offsets hold at the pfd's pins
proc charge::sources {offsets {lead 0}} {
    variable period
    variable edge
    variable first
    set half [expr {$edge / 2}]
    foreach name {ref fb} {
        set points [list 0 0]
        set index 0
        foreach offset $offsets {
            set rise [expr {$first + $index * $period + ($name eq "fb" ? $offset - $lead : 0)}]
            set fall [expr {$rise + $period / 2}]
            foreach {time level} [list [expr {$rise - $half}] 0 [expr {$rise + $half}] {vdd} \
                    [expr {$fall - $half}] {vdd} [expr {$fall + $half}] 0] {
                lappend points [number $time] $level
            }
            incr index
        }
        set rows {}
        for {set start 0} {$start < [llength $points]} {incr start 16} {
            lappend rows "+ [join [lrange $points $start [expr {$start + 15}]]]"
        }
        lappend lines "v$name ${name}source 0 pwl(" {*}$rows "+ )"
    }
    lappend lines "rref refsource ref 50" "rfb fbsource fbin 50" "xfbdriver fbin fb vdd 0 bowfin_fb_driver"
    return [join $lines \n]
}

# fb's delay through its output stage, from a short run at zero offset: the second
# rising crossings of ref and fb at the pfd's pins
proc charge::fb_lead {text} {
    set figures [log_figures $text]
    return [expr {[need $figures fb_pin "fb delay run"] - [need $figures ref_pin "fb delay run"]}]
}

# once a bench folder, since a process may run several corners
proc charge::calibrate {folder includes vdd trim vc} {
    variable fb_delays
    variable step
    if {[dict exists $fb_delays $folder]} {
        return [dict get $fb_delays $folder]
    }
    set offsets {0 0 0}
    set half [number [expr {$vdd / 2}]]
    set control ".control
tran [number $step] [number [stop $offsets]] 0 [number $step]
meas tran ref_pin when v(ref)=$half rise=2
meas tran fb_pin when v(fb)=$half rise=2
print ref_pin fb_pin
quit
.endc
"
    set text [run [file join $folder delay] "bowfin-pll charge bench, fb's delay at trim $trim" \
        "$includes\n[sources $offsets]\n[circuit $trim $vc]\n$control"]
    set delay [fb_lead $text]
    if {$delay <= 0 || $delay >= 1e-9} {
        error [format "fb's output stage delays fb by %.1f ps, outside 0 to 1000 ps" [expr {$delay * 1e12}]]
    }
    dict set fb_delays $folder $delay
    return $delay
}

# end of the last cycle: half a period after the last ref edge, and a little more
proc charge::stop {offsets} {
    variable period
    variable first
    return [expr {$first + ([llength $offsets] - 0.5) * $period + 0.2e-9}]
}

proc charge::trim_pins {trim} {
    foreach bit {0 1 2 3 4 5} {
        lappend lines "rtrim$bit trim$bit [expr {($trim >> $bit) & 1 ? "vdd" : "0"}] 1k"
    }
    return [join $lines \n]
}

# the pfd, pump, bias and filter as the loop has them, with the filter's C1 node held; with
# load held, the filter is left out and vc itself is held at the pump's pin
proc charge::circuit {trim vc {load filter}} {
    variable opening
    if {$load eq "filter"} {
        set hold "* filter with force low; its C1 node is held through about 2.5 ohm of metal 1, so
* C1's own charge moves by far less than 0.01 fC between cycle boundaries
rforce force 0 1k
rforce_b force_b vdd 1k
xfilter vc vset force force_b vdd 0 bowfin_filter
vhold hold 0 [number $vc]
rhold hold xfilter.zero sky130_fd_pr__res_generic_m1 w=0.5 l=10"
    } elseif {$load eq "held"} {
        set hold "* vc held at the pump's pin by 100 pF of mim capacitance, 1.6 ohm at 1 GHz, which moves by
* 0.5 mV in a 1 ns pulse and keeps 0.3% of the steered nodes' charge, and held at the case's vc
* in the mean through 20 kohm of res_high_po (2 us); a source through metal on vc itself took
* five times the CPU, at about ten Newton iterations a time point
vhold hold 0 [number $vc]
xrhold hold vc 0 sky130_fd_pr__res_high_po w=1.41 l=82
xhold vc 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=50"
    } else {
        error "unknown load $load: filter or held"
    }
    return "vsup vdd 0 {vdd}
venable enablesource 0 pwl(0 0 [number $opening] 0 [number [expr {$opening + 100e-12}]] {vdd})
renable enablesource enable 1k

* bias at the preset code, ibias into a ring input device
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
xbias vsel0 vsel1 iref vset ibias vdd 0 bowfin_bias
xring ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
[trim_pins $trim]

xpfd ref fb enable up up_b dn dn_b vdd 0 bowfin_pfd
xpump up up_b dn dn_b iref trim0 trim1 trim2 trim3 trim4 trim5 vc nwell nwell pwell pwell vdd 0 bowfin_pump

$hold

* the ring's tuning gates on vc, and the wire loads of bowfin_pll
xtune 0 vc 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnative 0 vc 0 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
cfb fb 0 15f
cup up 0 3f
cup_b up_b 0 3f
cdn dn 0 3f
cdn_b dn_b 0 3f
cvc vc 0 30f
ciref iref 0 10f
cvset vset 0 10f

* small-signal probe of vc's capacitance, no current in the transient
iprobe 0 vc dc 0 ac 1
.option method=trap
"
}

# control lines that read vc's capacitance with the pump off (enable is low at the
# operating point) and then run one case; tag names the printed capacitance
proc charge::case_control {vc stop step file vectors probes} {
    set tag [tag $vc]
    return "alter vhold dc = [number $vc]
ac lin 1 1e9 1e9
let cvc_$tag = imag(1 / v(vc)) / (2 * pi * 1e9)
[sum_lines iref_$tag [dict get $probes iref]]
[sum_lines dcup_$tag [dict get $probes dcup]]
[sum_lines dcdn_$tag [dict get $probes dcdn]]
print cvc_$tag iref_$tag dcup_$tag dcdn_$tag
tran [number $step] [number $stop] 0 [number $step]
let ihold = vhold#branch
[sum_lines iup [dict get $probes iup]]
[sum_lines idn [dict get $probes idn]]
wrdata $file $vectors
destroy all
"
}

proc charge::tag {vc} {
    return [format v%04d [expr {round($vc * 1000)}]]
}

# write a deck in place and run it; returns the log
proc charge::run {place title body} {
    file mkdir $place
    set deck [file join $place run.sp]
    write_file $deck "* $title\n$body\n.end\n"
    return [spice::run $deck [file join $place run.log]]
}

# drain-current probes of the pump's transistors that join net from to net to; the flat
# extraction numbers its devices and may turn drain and source round, so they are found by
# their nets, and ngspice's [id] is the channel current in its own direction either way
proc charge::path_probes {devices from to} {
    set probes {}
    foreach device $devices {
        lassign $device name drain gate source body model
        if {[lsort [list $drain $source]] eq [lsort [list $from $to]]} {
            lappend probes "@m.xpump.$name.m$model\[id\]"
        }
    }
    if {![llength $probes]} {
        error "no transistor of bowfin_pump joins $from and $to"
    }
    return $probes
}

# the reference diode, the up and dn switches into vc, and those into the dummy node, which
# carry each path's DC current while the pfd is held off
proc charge::pump_probes {includes} {
    set devices [spice::transistors $includes bowfin_pump]
    return [dict create iref [path_probes $devices iref vss] \
        iup [path_probes $devices vc upx] idn [path_probes $devices vc dnx] \
        dcup [path_probes $devices dummy upx] dcdn [path_probes $devices dummy dnx]]
}

# one let a probe, so that a long sum never makes one long control line
proc charge::sum_lines {vector probes} {
    set lines [list "let $vector = [lindex $probes 0]"]
    foreach probe [lrange $probes 1 end] {
        lappend lines "let $vector = $vector + $probe"
    }
    return [join $lines "\n"]
}

proc charge::save_line {probes} {
    set saved [concat [dict get $probes iup] [dict get $probes idn]]
    return "save v(ref) v(fb) v(vc) v(up) v(up_b) v(dn) v(dn_b) vhold#branch [join $saved]"
}

# one case at vc, a deck of its own in folder/name/<vc's tag>: name short on the filter, name held
# with vc held at the pump's pin; returns its case (vc, record, capacitance at vc, Icp and the DC
# current of each path) and the CPU seconds of its analyses
proc charge::vc_case {folder includes vdd trim vc name offsets load} {
    variable step
    variable fb_delays
    set lead [dict get $fb_delays $folder]
    set probes [pump_probes $includes]
    set tag [tag $vc]
    set control ".control\nset wr_singlescale\nset wr_vecnames\n[save_line $probes]\n"
    append control [case_control $vc [stop $offsets] $step ${name}_$tag.txt \
        "v(ref) v(fb) v(vc) ihold v(up) v(up_b) v(dn) v(dn_b) iup idn" $probes]
    append control "rusage all\nquit\n.endc\n"
    set place [file join $folder $name $tag]
    set text [run $place "bowfin-pll charge bench, $name case at vc = $vc V, trim $trim" \
        "$includes\n[sources $offsets $lead]\n[circuit $trim $vc $load]\n$control"]
    set figures [log_figures $text]
    set icp [expr {[need $figures iref_$tag "$name case"] * (16 + $trim) / 16.0}]
    set case [list $vc [file join $place ${name}_$tag.txt] [need $figures cvc_$tag "$name case"] $icp \
        [need $figures dcup_$tag "$name case"] [need $figures dcdn_$tag "$name case"]]
    return [list $case [analysis_seconds $text]]
}

# the chains of the cases at every vc, one a vc, named name_<vc's tag>; fb's delay is measured
# first, at the first vc
proc charge::vc_chains {folder includes vdd trim voltages name offsets load} {
    calibrate $folder $includes $vdd $trim [lindex $voltages 0]
    set chains {}
    foreach vc $voltages {
        lappend chains ${name}_[tag $vc] {} [list charge::vc_case $folder $includes $vdd $trim $vc $name $offsets $load]
    }
    return $chains
}

# the cases of vc_chains' results in the order of voltages, and the CPU seconds of their analyses
proc charge::vc_results {results voltages name} {
    set cases {}
    set seconds 0
    foreach vc $voltages {
        lassign [dict get $results ${name}_[tag $vc]] case analysis
        lappend cases {*}$case
        set seconds [expr {$seconds + $analysis}]
    }
    return [list $cases $seconds]
}

# the cases at every vc, side by side; returns the cases and their analyses' CPU seconds
proc charge::vc_cases {folder includes vdd trim voltages name offsets load} {
    set results [side_by_side [vc_chains $folder $includes $vdd $trim $voltages $name $offsets $load]]
    return [vc_results $results $voltages $name]
}

# the five vc of the short cases
proc charge::short_voltages {} {
    variable voltages
    return $voltages
}

# the five vc and the lock point of the held cases
proc charge::held_voltages {lock} {
    variable voltages
    set chosen $voltages
    if {[tag $lock] ni [lmap vc $voltages {tag $vc}]} {
        lappend chosen $lock
    }
    return $chosen
}

# short cases on the filter at the five vc
proc charge::short_cases {folder includes vdd trim} {
    return [vc_cases $folder $includes $vdd $trim [short_voltages] short [short_offsets] filter]
}

# held cases at the five vc and the lock point
proc charge::held_cases {folder includes vdd trim lock} {
    return [vc_cases $folder $includes $vdd $trim [held_voltages $lock] held [held_offsets] held]
}

# figures of python3 -m measure charge or charge-held over the cases of vc_cases
proc charge::measure_cases {command vdd cases} {
    set words [list python3 -m measure $command --vdd $vdd]
    foreach {vc path capacitance icp dc_up dc_dn} $cases {
        lappend words --case $vc $path $capacitance $icp $dc_up $dc_dn
    }
    if {[catch {exec {*}$words 2>@1} output]} {
        error "python3 -m measure $command failed: $output"
    }
    return [log_figures $output]
}

# one case on the filter at vc and trim with fb's offsets, in folder/name and recorded there as
# name.txt; returns the log, the capacitance at vc and the record
proc charge::filter_case {folder includes vdd vc trim offsets name title} {
    variable step
    set lead [calibrate $folder $includes $vdd $trim $vc]
    set probes [pump_probes $includes]
    set control ".control\nset wr_singlescale\nset wr_vecnames\n[save_line $probes]\n"
    append control [case_control $vc [stop $offsets] $step $name.txt "v(ref) v(fb) v(vc) ihold" $probes]
    append control "rusage all\nquit\n.endc\n"
    set place [file join $folder $name]
    set text [run $place $title "$includes\n[sources $offsets $lead]\n[circuit $trim $vc]\n$control"]
    set capacitance [need [log_figures $text] cvc_[tag $vc] "$name case"]
    return [list $text $capacitance [file join $place $name.txt]]
}

# one long case at vc; returns the figures of python3 -m measure charge-long and the log,
# and status 4 when the record is shorter than five fitted time constants
proc charge::long_run {folder includes vdd vc trim cycles} {
    lassign [filter_case $folder $includes $vdd $vc $trim [long_offsets $cycles] long \
        "bowfin-pll charge bench, long case at vc = $vc V, $cycles cycles, trim $trim"] text capacitance record
    set command [list python3 -m measure charge-long --data $record --capacitance $capacitance --vdd $vdd]
    set status [catch {exec {*}$command 2>@1} output options]
    set code 0
    if {$status} {
        set code [expr {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
        if {$code != 4} {
            error "python3 -m measure charge-long failed: $output"
        }
    }
    return [list $code [log_figures $output] $text $capacitance]
}

# the long case as the loop runs it: lengthened once, by count, when five fitted time
# constants do not fit in the first record; final_fc is signed, positive for net UP charge
proc charge::long_case {folder includes vdd vc trim} {
    variable long_cycles
    variable long_limit
    lassign [long_run $folder $includes $vdd $vc $trim $long_cycles] code figures text capacitance
    set cycles $long_cycles
    if {$code == 4} {
        set cycles [expr {int([dict get $figures cycles_needed])}]
        if {$cycles > $long_limit} {
            error [format "the pump's fitted time constant of %.4g ns needs %d cycles, more than %d" \
                [dict get $figures tau_ns] $cycles $long_limit]
        }
        lassign [long_run $folder $includes $vdd $vc $trim $cycles] code figures text capacitance
        if {$code == 4} {
            error [format "still unfitted after %d cycles: time constant %.4g ns" $cycles [dict get $figures tau_ns]]
        }
    }
    set result [dict create final_fc [dict get $figures final_signed_fc] cycles $cycles cvc_f $capacitance]
    foreach name {tau_ns settle_fc excess_fc excess_signed_fc icp_ua amplitude_fc} {
        dict set result $name [dict get $figures $name]
    }
    dict set result cpu_seconds [analysis_seconds $text]
    return $result
}

# the pump's charge against fb's offset near lock on the filter at vc, in folder/name: the offset of
# zero net charge and the gain over 20 ps either side of it, as python3 -m measure charge-gain reads
# them, with the capacitance at vc as cvc_f and the run's CPU as cpu_seconds
proc charge::gain_near_lock {folder includes vdd vc trim name} {
    lassign [filter_case $folder $includes $vdd $vc $trim [gain_offsets] $name \
        "bowfin-pll charge bench, gain near lock at vc = $vc V, trim $trim"] text capacitance record
    set command [list python3 -m measure charge-gain --data $record --capacitance $capacitance --vdd $vdd]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "python3 -m measure charge-gain failed: $output"
    }
    set result [log_figures $output]
    dict set result cvc_f $capacitance
    dict set result cpu_seconds [analysis_seconds $text]
    return $result
}

if {[info exists ::charge_procedures_only]} {
    return
}

proc fail {message} {
    puts stderr "charge.tcl: $message"
    # a failed bench leaves no runs of its own behind
    spice::stop_all
    exit 1
}

# the figures of python3 -m measure command over cases, printed, and the CPU of their runs
proc case_figures {command cases seconds kind} {
    global vdd
    if {[catch {charge::measure_cases $command $vdd $cases} figures]} {
        fail $figures
    }
    foreach {name value} $figures {
        figure $name [number $value]
    }
    figure ${kind}_cpu_seconds [number $seconds]
}

# options
set corner ""
set out ""
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        --corner { set corner [lindex $argv [incr index]] }
        --out { set out [lindex $argv [incr index]] }
        --step { set charge::step [lindex $argv [incr index]] }
        default {
            puts stderr "usage: tclsh scripts/charge.tcl --corner tt|ss|ff \[--out DIR\] \[--step SECONDS\]"
            exit 2
        }
    }
}

# models and cells, from signoff or made here
if {$out eq ""} {
    set out [file join build charge $corner]
}
if {[catch {spice::setup $corner $out} setup]} {
    fail $setup
}
dict with setup {}
# the loop bench's includes, so that the decks that both make are the same and run once
set includes ".include $header\n.include $netlist\n.include spice/bowfin_clockgen.spice\n.include spice/bowfin_pll.spice"
cd $charge::root
set cpu_start [spice::child_seconds]

# the loop's band, trim and lock point at N = 8, found as the loop bench finds them, without
# the local slope, which no figure here reads
set found [dict get [find_lock_points [file join $folder lock] $ratio ring_points 0] $ratio]
set trim [dict get $found trim]
set lock [dict get $found vc]
figure band [dict get $found band]
figure trim $trim
figure cal_fail [dict get $found cal_fail]
figure vc_lock [number $lock]
figure lock_cpu_seconds [format %.1f [expr {[spice::child_seconds] - $cpu_start}]]

# the held cases need only the lock point and fb's delay, so each vc's held and short case runs
# beside the others and the long case
set held_voltages [charge::held_voltages $lock]
if {[catch {
    set chains [charge::vc_chains $folder $includes $vdd $trim $held_voltages held [charge::held_offsets] held]
    lappend chains {*}[charge::vc_chains $folder $includes $vdd $trim [charge::short_voltages] short \
        [charge::short_offsets] filter]
} message]} {
    fail $message
}
lappend chains long {} [list charge::long_case $folder $includes $vdd $lock $trim]
set results [beside $chains]
case_figures charge {*}[charge::vc_results $results [charge::short_voltages] short] short
case_figures charge-held {*}[charge::vc_results $results $held_voltages held] held
set long [dict get $results long]
figure final_fc [number [expr {abs([dict get $long final_fc])}]]
figure final_signed_fc [number [dict get $long final_fc]]
foreach name {tau_ns settle_fc excess_fc excess_signed_fc amplitude_fc icp_ua cycles cvc_f} {
    figure [expr {$name in {icp_ua cycles cvc_f} ? "long_$name" : $name}] [number [dict get $long $name]]
}
figure long_cpu_seconds [number [dict get $long cpu_seconds]]
figure fb_delay_ps [number [expr {[dict get $charge::fb_delays $folder] * 1e12}]]
bench_seconds

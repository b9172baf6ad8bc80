package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]

# loop conditions
set fref 100e6
set ratio 8
set fout [expr {$ratio * $fref}]
set nsel {1 1}
set trim 24
set edge 50e-12
set open_cycles 10
set lag 0.5e-9
set settle ""
set window 20
set settling_count 5
set run_cap 4e-6
# the slowest closed-loop constant quoted for the first loop (0.55 us at ss), used
# for the run length only while no model is built
set tau_fallback 0.55e-6
# a cycle of the output gets 100 steps, because at 50 trap's step control left a wobble of
# about 1 ps near 12 MHz in the phase error, moved its settled value by 6 ps and ran the ring
# 0.25% slow
set step [expr {1.0 / (100 * $fout)}]
set tolerance 1e-3
set kvco_span 0.02
set behavioural_deck [file join $root benches loop_behavioural.sp]
set model_blocks {pfd pump filter bias clockgen}

proc usage {} {
    puts stderr "usage: tclsh scripts/loop.tcl --corner tt|ss|ff \[--out DIR\] \[--model BLOCKS\] \[--no-fit\] \[--settle SECONDS\] \[--stage model\]"
    puts stderr "  --model pfd,pump,filter,bias,clockgen or all: blocks taken from the behavioural deck"
    puts stderr "  --no-fit: with a behavioural clockgen, keep the deck's own ring fit and skip the ring runs"
    puts stderr "  --settle: closed-loop length less the 20 measured cycles, in place of the one chosen from the model and the pump"
    puts stderr "  --stage model: run the model's block benches and fit, print the model's figures, and stop"
    exit 2
}

proc fail {message} {
    puts stderr "loop.tcl: $message"
    exit 1
}

proc number {value} {
    format %.10g $value
}

proc figure {name value} {
    puts "$name = $value"
    flush stdout
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# name = number lines of a log; a line that holds no finite number is left out
proc log_figures {text} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]
                && [string is double -strict $value]
                && ![catch {expr {abs($value) < 1e300}} finite] && $finite} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

proc need {figures name what} {
    if {![dict exists $figures $name]} {
        fail "$what: no '$name = number' in the log"
    }
    return [dict get $figures $name]
}

proc run_spice {deck minutes allowed} {
    if {[catch {spice::run $deck [file join [file dirname $deck] run.log] $minutes $allowed} text]} {
        fail $text
    }
    return $text
}

# a deck of the includes plus a body, run in its own folder
proc simulate {name title body {minutes 60} {allowed {}}} {
    global folder includes
    set place [file join $folder $name]
    file mkdir $place
    set deck [file join $place run.sp]
    write_file $deck "* $title\n$includes\n$body\n.end\n"
    return [run_spice $deck $minutes $allowed]
}

proc control_pins {band} {
    global nsel trim
    set lines {}
    foreach bit {0 1 2 3} {
        lappend lines "rband$bit band$bit [expr {($band >> $bit) & 1 ? "high" : "0"}] 1k"
    }
    foreach bit {0 1 2 3 4 5} {
        lappend lines "rtrim$bit trim$bit [expr {($trim >> $bit) & 1 ? "high" : "0"}] 1k"
    }
    foreach bit {0 1} {
        lappend lines "rnsel$bit nsel$bit [expr {[lindex $nsel $bit] ? "high" : "0"}] 1k"
    }
    # the divider's counter is flushed by a reset at the start, as the logic does
    lappend lines "vrst_b resetsource 0 pwl(0 0 10n 0 10.1n {vdd})"
    lappend lines "rrst_b resetsource rst_b 1k"
    return [join $lines "\n"]
}

# ring frequency at forced control voltages; points are {name band vc}, and a ring
# slower than lowest (Hz) gives 0
proc ring_points {name points lowest cycles} {
    global vdd step
    set body "vsup vdd 0 {vdd}
vhigh high 0 {vdd}
vcontrol vc 0 0
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
rnsel0 nsel0 high 1k
rnsel1 nsel1 high 1k
rrst_b rst_b high 1k
xbias vsel0 vsel1 iref vset ibias vdd 0 bowfin_bias
* stands in for the pump's reference diode
xreference iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclockgen vc ibias band0 band1 band2 band3 nsel0 nsel1 rst_b
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vdd 0 bowfin_clockgen
[ring_kick xclockgen]
.save v(clk0)
.option method=trap
"
    foreach bit {0 1 2 3} {
        append body "vband$bit select$bit 0 0\nrband$bit select$bit band$bit 1k\n"
    }

    # the ring starts at once from the kick, and 20 ns settles its starving bias
    set start 20e-9
    set stop [expr {$start + ($cycles + 2.5) / $lowest}]
    set half [expr {$vdd / 2}]
    set control ".control\n"
    set allowed {}
    set index 0
    foreach point $points {
        lassign $point label band vc
        foreach bit {0 1 2 3} {
            append control "alter vband$bit dc = [expr {($band >> $bit) & 1 ? $vdd : 0}]\n"
        }
        append control "alter vcontrol dc = [number $vc]\n"
        append control "tran [number $step] [number $stop] 0 [number $step]\n"
        # a failed measure keeps the value set here
        append control "let first$index = -1\nlet last$index = -1\n"
        append control "meas tran first$index when v(clk0)=$half rise=2 td=[number $start]\n"
        append control "meas tran last$index when v(clk0)=$half rise=[expr {$cycles + 2}] td=[number $start]\n"
        append control "print first$index last$index\n"
        append control "destroy all\n"
        lappend allowed first$index last$index
        incr index
    }
    append control ".endc\n"
    set figures [log_figures [simulate $name "bowfin-pll ring frequency at forced vc" "$body$control" 20 $allowed]]
    set result [dict create]
    set index 0
    foreach point $points {
        dict set result [lindex $point 0] [ring_frequency $figures $index $cycles "ring run $name"]
        incr index
    }
    return $result
}

# frequency from the edge times of one point, 0 when either measure failed
proc ring_frequency {figures index cycles what} {
    set first [need $figures first$index $what]
    set last [need $figures last$index $what]
    if {$first <= 0 || $last <= $first} {
        return 0
    }
    return [expr {$cycles / ($last - $first)}]
}

# from the balanced point the ring only starts on numerical noise, and an .ic that
# holds ph0 and ph4 apart leaves an operating point that fails to converge at ff,
# so a 100 ps current pulse pulls the pair apart at the start.
proc ring_kick {instance} {
    return "ikick $instance.ph0 $instance.ph4 pulse(0 200u 0 20p 20p 100p 1)"
}

# band nearest fout at half supply (frequency falls as the code rises), then a
# secant on vc, then the local slope; measure is called as ring_points is
proc find_lock_point {{measure ring_points}} {
    global vdd fout tolerance kvco_span
    set middle [expr {$vdd / 2}]
    set survey [dict create]
    set low 0
    set high 16
    set run 0
    while {$low < $high} {
        set band [expr {($low + $high) / 2}]
        set result [{*}$measure band[incr run] [list [list f_band $band $middle]] 300e6 4]
        dict set survey $band [dict get $result f_band]
        if {[dict get $survey $band] < $fout} {
            set high $band
        } else {
            set low [expr {$band + 1}]
        }
    }
    set candidates {}
    foreach band [list [expr {$low - 1}] $low] {
        if {$band < 0 || $band > 15} {
            continue
        }
        if {![dict exists $survey $band]} {
            set result [{*}$measure band[incr run] [list [list f_band $band $middle]] 300e6 4]
            dict set survey $band [dict get $result f_band]
        }
        if {[dict get $survey $band] > 0} {
            lappend candidates $band
        }
    }
    if {[llength $candidates] == 0} {
        fail [format "no band oscillates above 300 MHz at vc = %.3f V" $middle]
    }
    set best [lindex $candidates 0]
    foreach band $candidates {
        if {abs([dict get $survey $band] - $fout) < abs([dict get $survey $best] - $fout)} {
            set best $band
        }
    }
    set voltages [list $middle]
    set frequencies [list [dict get $survey $best]]

    # first step from a gain proportional to frequency, 170 MHz/V at fout
    set guess [expr {170e6 * [lindex $frequencies 0] / $fout}]
    set move [expr {($fout - [lindex $frequencies 0]) / $guess}]
    set move [expr {max(-0.3, min(0.3, $move))}]
    if {abs($move) < 0.005} {
        set move [expr {$move < 0 ? -0.005 : 0.005}]
    }
    lappend voltages [expr {$middle + $move}]
    set lowest [expr {0.7 * $fout}]
    for {set iteration 1} {1} {incr iteration} {
        set vc [lindex $voltages end]
        if {$vc < 0.3 || $vc > 1.5} {
            fail [format "band %d needs vc = %.3f V for %.0f MHz, outside 0.3 to 1.5 V" $best $vc [expr {$fout / 1e6}]]
        }
        set result [{*}$measure secant$iteration [list [list f_vc $best $vc]] $lowest 8]
        if {[dict get $result f_vc] == 0} {
            fail [format "band %d runs below %.0f MHz at vc = %.3f V" $best [expr {$lowest / 1e6}] $vc]
        }
        lappend frequencies [dict get $result f_vc]
        if {abs([lindex $frequencies end] / $fout - 1) < $tolerance} {
            break
        }
        if {$iteration == 8} {
            fail [format "secant on vc did not come within %.2g of %.0f MHz in 8 runs (last %.4f V, %.4f MHz)" \
                $tolerance [expr {$fout / 1e6}] $vc [expr {[lindex $frequencies end] / 1e6}]]
        }
        lassign [lrange $voltages end-1 end] v0 v1
        lassign [lrange $frequencies end-1 end] f0 f1
        if {$f1 == $f0} {
            fail "secant on vc: equal frequencies at $v0 V and $v1 V"
        }
        lappend voltages [expr {$v1 + ($fout - $f1) * ($v1 - $v0) / ($f1 - $f0)}]
    }
    set vc [lindex $voltages end]
    set slope [{*}$measure kvco [list [list f_below $best [expr {$vc - $kvco_span}]] \
        [list f_above $best [expr {$vc + $kvco_span}]]] $lowest 8]
    foreach label {f_below f_above} {
        if {[dict get $slope $label] == 0} {
            fail "ring stops beside vc = $vc V in band $best"
        }
    }
    set kvco [expr {([dict get $slope f_above] - [dict get $slope f_below]) / (2 * $kvco_span)}]
    if {$kvco <= 0} {
        fail "ring frequency does not rise with vc around $vc V in band $best"
    }
    return [list $best $vc [lindex $frequencies end] $kvco]
}

# the pll level, from transistors or with some blocks from the behavioural deck
proc pll_level {models fring kvco vstart} {
    global behavioural_deck
    if {[llength $models] == 0} {
        return [list "" bowfin_pll]
    }
    set text [spice::read_file $behavioural_deck]
    set kept {}
    set inside 0
    set parameters [dict create fring $fring kvco $kvco vstart $vstart]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*(\S+)} $line -> name value]} {
            if {[string tolower $name] eq "tdivider"} {
                dict set parameters tdivider $value
            }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+bowfin_model_} $line]} {
            set inside 1
        }
        if {$inside || [regexp -nocase {^\s*\.func\s} $line]} {
            if {$inside && [regexp {^\s*x\w+\s} $line] || [regexp {^\+} $line]} {
                foreach block {pfd pump filter bias clockgen} {
                    if {$block ni $models} {
                        regsub "\\mbowfin_model_$block\\M" $line "bowfin_$block" line
                    }
                }
            }
            lappend kept $line
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        }
    }
    if {![dict exists $parameters tdivider]} {
        fail "$behavioural_deck: no .param tdivider"
    }
    set lines {}
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    return [list "[join $lines \n]\n[join $kept \n]\n" bowfin_model_pll]
}

# the loop testbench; enable rises at opening, or never when opening is empty
# quit ends the control block, because batch mode would otherwise run the .tran again
proc loop_bench {level band vstart reference opening stop control} {
    global vdd edge fref step
    lassign $level models top
    set kick [expr {$top eq "bowfin_pll" || [string match *bowfin_clockgen* $models] ? [ring_kick xpll.xclockgen] : ""}]
    set period [expr {1.0 / $fref}]
    set high [expr {$period / 2 - $edge}]
    if {$opening eq ""} {
        set enable "venable enablesource 0 0"
    } else {
        set enable "venable enablesource 0 pwl(0 0 [number $opening] 0 [number [expr {$opening + 100e-12}]] {vdd})"
    }
    return "$models
vsup vdd 0 {vdd}
vhigh high 0 {vdd}
vref refsource 0 pulse(0 {vdd} [number $reference] [number $edge] [number $edge] [number $high] [number $period])
rref refsource ref 50
$enable
renable enablesource enable 1k
rforce force 0 1k
rforce_b force_b high 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
[control_pins $band]

xpll ref enable force force_b vsel0 vsel1 band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 trim5 nsel0 nsel1 rst_b
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vdd 0 $top

.ic v(xpll.vc)=[number $vstart] v(xpll.xfilter.zero)=[number $vstart]
$kick
.save v(ref) v(fb) v(xpll.vc) v(clk0) i(vsup)
.option method=trap
.tran [number $step] [number $stop] 0 [number $step]
.control
run
$control
quit
.endc
"
}

proc rusage_figure {text pattern what} {
    if {![regexp -line "^\\s*$pattern\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        fail "loop run: no '$what' in the log"
    }
    return $value
}

# enable rises 5 ns ahead of fb's closing edge, and the reference source is
# delayed so that its crossing at the pfd comes lag after that edge
proc closing_times {closing} {
    global fref lag edge
    set period [expr {1.0 / $fref}]
    set reference [expr {fmod($closing + $lag - $edge / 2, $period)}]
    if {$reference < 0} {
        set reference [expr {$reference + $period}]
    }
    return [list [expr {$closing - 5e-9}] $reference]
}

# closed-loop length: five of the slower of the model's and the pump's settling
# time constants, plus the measured window
proc run_length {tau_model tau_pump} {
    global settling_count window fref
    return [expr {$settling_count * max($tau_model, $tau_pump) + $window / $fref}]
}

proc check_run_length {run tau_model tau_pump} {
    global run_cap
    if {$run > $run_cap} {
        fail [format "the loop needs %.3f us of closed loop (model %.3f us, pump %.1f ns), more than %.0f us;\
the split into a behavioural settling run and ten transistor cycles is not built, so this corner is not run" \
            [expr {$run * 1e6}] [expr {$tau_model * 1e6}] [expr {$tau_pump * 1e9}] [expr {$run_cap * 1e6}]]
    }
}

proc numeric {figures names what} {
    foreach name $names {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            fail "$what: no numeric $name"
        }
    }
}

# the model's figures at this corner, or none while the model is not built
proc model_figures {} {
    global root folder includes vdd corner
    set script [file join $root scripts model.tcl]
    if {![file exists $script]} {
        return {}
    }
    namespace eval :: [list source $script]
    if {[info commands ::model::run] eq ""} {
        return {}
    }
    # a model that can't be fitted here leaves the loop's own figures to be measured, and
    # the rows that need the model then fail for want of them
    if {[catch {model::run [file join $folder model] $includes $vdd $corner} figures]} {
        note "model: $figures"
        return {}
    }
    numeric $figures {tau_slow_us trim_n8} "model"
    set trim [dict get $figures trim_n8]
    if {$trim != round($trim) || $trim < 0 || $trim > 63} {
        fail "model: trim_n8 = $trim is not a code from 0 to 63"
    }
    dict set figures trim_n8 [expr {int(round($trim))}]
    return $figures
}

# the pump's long case at the lock point, or none while the charge bench is not built
proc pump_long_case {vc} {
    global root folder includes vdd trim
    set script [file join $root scripts charge.tcl]
    if {![file exists $script]} {
        return {}
    }
    set ::charge_procedures_only 1
    namespace eval :: [list source $script]
    if {[info commands ::charge::long_case] eq ""} {
        return {}
    }
    if {[catch {charge::long_case [file join $folder charge] $includes $vdd $vc $trim} long]} {
        fail "charge long case: $long"
    }
    numeric $long {final_fc tau_ns icp_ua} "charge long case"
    return $long
}

proc note {message} {
    puts stderr "loop.tcl: $message"
}

# the tests source this file for its procedures alone
if {[info exists ::loop_procedures_only]} {
    return
}

# options
set corner ""
set out ""
set models {}
set fit 1
set stage ""
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        --corner { set corner [lindex $argv [incr index]] }
        --out { set out [lindex $argv [incr index]] }
        --model {
            set models [split [lindex $argv [incr index]] ,]
            if {$models eq "all"} {
                set models $model_blocks
            }
            foreach block $models {
                if {$block ni $model_blocks} {
                    usage
                }
            }
        }
        --no-fit { set fit 0 }
        --settle { set settle [lindex $argv [incr index]] }
        --stage { set stage [lindex $argv [incr index]] }
        default { usage }
    }
}
if {!$fit && "clockgen" ni $models || $stage ni {"" model}} {
    usage
}

# models and cells, from signoff or made here
if {$out eq ""} {
    set out [file join build loop $corner]
}
if {[catch {spice::setup $corner $out} setup]} {
    fail $setup
}
dict with setup {}
set includes ".include $header\n.include $netlist\n.include spice/bowfin_clockgen.spice\n.include spice/bowfin_pll.spice"
cd $root

# model stage: the block benches and the fit alone
if {$stage eq "model"} {
    namespace eval :: [list source [file join $root scripts model.tcl]]
    if {[catch {model::run [file join $folder model] $includes $vdd $corner} figures]} {
        fail "model: $figures"
    }
    dict for {name value} $figures {
        figure $name $value
    }
    exit 0
}

# model figures and the trim at N = 8
set model [model_figures]
if {[dict size $model]} {
    set trim [dict get $model trim_n8]
    set tau_model [expr {[dict get $model tau_slow_us] * 1e-6}]
    puts "trim_source: model at N = $ratio"
    if {[dict exists $model icp_n8_ua]} {
        figure model_icp_ua [dict get $model icp_n8_ua]
    }
} else {
    set tau_model $tau_fallback
    puts "trim_source: reset value, no model"
    note "no model fitted, so trim $trim, no agreement_pct,\
and a run length from [number [expr {$tau_fallback * 1e6}]] us in place of the model's slowest constant"
}
figure trim $trim

# lock point of the ring
if {$fit} {
    lassign [find_lock_point] band vstart fring kvco
} else {
    set parameters [dict create]
    foreach line [split [spice::read_file $behavioural_deck] "\n"] {
        if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set parameters [string tolower $name] $value
        }
    }
    foreach name {fring kvco vstart} {
        if {![dict exists $parameters $name] || ![string is double -strict [dict get $parameters $name]]} {
            fail "$behavioural_deck: no numeric .param $name"
        }
    }
    set band 0
    set vstart [dict get $parameters vstart]
    set fring [dict get $parameters fring]
    set kvco [dict get $parameters kvco]
}
figure band $band
figure vc_start [number $vstart]
figure kvco_mhz_per_v [number [expr {$kvco / 1e6}]]
set level [pll_level $models $fring $kvco $vstart]

# the pump's settling and final charge at the lock point and trim
set long {}
if {"pump" in $models} {
    note "behavioural pump, so no long case of the transistor pump"
} else {
    set long [pump_long_case $vstart]
    if {![dict size $long]} {
        note "no charge bench (scripts/charge.tcl with charge::long_case), so no tau_pump_ns, spe_icp_fc or agreement_pct"
    }
}
set tau_pump [expr {[dict size $long] ? [dict get $long tau_ns] * 1e-9 : 0}]
if {[dict size $long]} {
    figure tau_pump_ns [number [dict get $long tau_ns]]
    figure charge_final_fc [number [dict get $long final_fc]]
    figure charge_icp_ua [number [dict get $long icp_ua]]
}

# closed-loop length, fixed before running
if {[dict size $model]} {
    figure tau_model_us [number [expr {$tau_model * 1e6}]]
}
if {$settle eq ""} {
    set run [run_length $tau_model $tau_pump]
} else {
    set run [expr {$settle + $window / $fref}]
    note "closed-loop length set by --settle"
}
figure run_us [number [expr {$run * 1e6}]]
check_run_length $run $tau_model $tau_pump

# open loop: where fb's edges fall while enable is low
set period [expr {1.0 / $fref}]
set earliest [expr {$open_cycles * $period + 5e-9}]
set half [expr {$vdd / 2}]
set control "meas tran closing when v(fb)=$half rise=1 td=[number $earliest]\nprint closing"
set text [simulate open "bowfin-pll loop with enable held low" \
    [loop_bench $level $band $vstart 0 "" [expr {$earliest + $period + 5e-9}] $control]]
set closing [need [log_figures $text] closing "open-loop run"]

# closed loop: enable 5 ns ahead of that fb edge, the reference lag after it
lassign [closing_times $closing] opening reference
set stop [expr {$opening + $run}]
set control "meas tran closing_fb when v(fb)=$half rise=1 td=[number $opening]
meas tran closing_ref when v(ref)=$half rise=1 td=[number $opening]
print closing_fb closing_ref
rusage all
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(fb) v(xpll.vc) v(clk0) i(vsup)"
set text [simulate loop "bowfin-pll closed loop, N = $ratio, band $band, trim $trim" \
    [loop_bench $level $band $vstart $reference $opening $stop $control]]
set figures [log_figures $text]
set repeat [expr {[need $figures closing_fb "loop run"] - $closing}]
set lag_ps [expr {([need $figures closing_ref "loop run"] - [need $figures closing_fb "loop run"]) * 1e12}]
figure closing_lag_ps [number $lag_ps]
figure cpu_seconds [number [rusage_figure $text {Total analysis time \(seconds\)} "Total analysis time"]]
figure time_points [rusage_figure $text {Transient timepoints} "Transient timepoints"]
figure simulated_us [number [expr {$stop * 1e6}]]
if {abs($repeat) > 5e-12} {
    fail [format "fb's closing edge moved by %.2f ps from the open-loop run" [expr {$repeat * 1e12}]]
}

# figures of the locked window
set command [list python3 [file join $root scripts measure.py] loop --data [file join $folder loop loop.txt] \
    --fref $fref --fout $fout --close [number $opening] --open [number [expr {3 * $period}]] \
    --kvco [number $kvco] --vdd $vdd]
if {[dict size $long]} {
    # joined by =, since argparse takes a negative number in e notation for an option
    lappend command --icp-ua=[number [dict get $long icp_ua]] --charge-fc=[number [dict get $long final_fc]]
}
# status 3: every figure but spe_ps was measured, and the unsettled window was refused
set status [catch {exec {*}$command 2>@1} output options]
set refused [expr {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"
    && [lindex [dict get $options -errorcode] 2] == 3}]
if {$status && !$refused} {
    fail "measure.py failed: $output"
}
set measured [log_figures $output]
foreach {name value} $measured {
    figure $name [number $value]
}
if {$refused} {
    note [lindex [lsearch -inline -all [split $output \n] "*refused*"] end]
}

# the model on the same start: phase and frequency offsets, band, trim and the pump's charge;
# it is asked for two cycles more, because its last reference edge can end the run before fb's
if {[dict size $model] && [dict size $long]} {
    set steps [file join $folder loop model_step.txt]
    set command [list python3 -m model step --params [file join $folder model model.json] --ratio $ratio \
        --band $band --trim $trim --offset-ppm=[number [need $measured offset_ppm "loop measure"]] \
        --lag-ps=[number $lag_ps] --charge-fc=[number [dict get $long final_fc]] \
        --cycles [expr {int([need $measured closed_cycles "loop measure"]) + 2}] --out $steps]
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "python3 -m model step failed: $output"
    }
    set command [list python3 [file join $root scripts measure.py] agreement --data [file join $folder loop loop.txt] \
        --model $steps --close [number $opening] --vdd $vdd]
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "measure.py agreement failed: $output"
    }
    foreach {name value} [log_figures $output] {
        figure $name [number $value]
    }
}

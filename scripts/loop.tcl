package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]
source [file join $root scripts model.tcl]

# loop conditions
set fref 100e6
set ratio 8
set fout [expr {$ratio * $fref}]
set nsel {1 1}
set trim ""
set edge 50e-12
set open_cycles 10
set lag 0.5e-9
set window 20
set settling_count 5
set run_cap 4e-6
# ngspice CPU a time point of each corner's transistor loop on the extracted pump and bias, in the
# loop runs of revision aba6fc3 on the machine of the README's runs; the point budget is 30 minutes at it
set recorded_ms_per_point {tt 7.12 ss 6.63 ff 7.67}
set cpu_budget 1800
# a cycle of the output gets 100 steps, because at 50 trap's step control left a wobble of
# about 1 ps near 12 MHz in the phase error, moved its settled value by 6 ps and ran the ring
# 0.25% slow
set step [expr {1.0 / (100 * $fout)}]
set tolerance 1e-3
set kvco_span 0.02
# the ring starts at once from the kick, and 20 ns settles its starving bias; the chord,
# secant and slope runs time eight cycles, one whole count of the divider
set ring_settle 20e-9
set ring_cycles 8
# the ends of the calibration's chord settle unlike, and their count difference keeps the
# error, so the chord's runs keep these in the model's stages too
set chord_settle $ring_settle
set chord_cycles $ring_cycles
# the bias's lag behind vc is near 10 ns, so 50 ns before the step and 100 ns after it
set lag_settle 50e-9
set lag_window 100e-9
set behavioural_deck [file join $root benches loop_behavioural.sp]
set model_blocks {pfd pump filter bias clockgen}

proc usage {} {
    puts stderr "usage: tclsh scripts/loop.tcl --corner tt|ss|ff \[--out DIR\] \[--model BLOCKS\] \[--stage gain|noise|model|curves\]"
    puts stderr "  --model pfd,pump,filter,bias,clockgen or all: blocks taken from the behavioural deck, its ring fitted to this corner"
    puts stderr "  --stage gain: the model's loop over N = 5 to 8 from its own short ring runs, pump and filter, and stop"
    puts stderr "  --stage noise: the model's jitter estimate at its own lock point of N = 8, and stop"
    puts stderr "  --stage model: the gain stage, then the noise stage at the gain stage's lock point of N = 8"
    puts stderr "  --stage curves: every band's tuning curve, written to DIR/ring_curves.txt for the logic's testbench"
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

proc run_spice {deck allowed} {
    if {[catch {spice::run $deck [file join [file dirname $deck] run.log] $allowed} text]} {
        fail $text
    }
    return $text
}

# a deck of the includes plus a body, run in its own folder
proc simulate {name title body {allowed {}}} {
    global folder includes
    set place [file join $folder $name]
    file mkdir $place
    set deck [file join $place run.sp]
    write_file $deck "* $title\n$includes\n$body\n.end\n"
    return [run_spice $deck $allowed]
}

proc band_pins {band} {
    set lines {}
    foreach bit {0 1 2 3} {
        lappend lines "rband$bit band$bit [expr {($band >> $bit) & 1 ? "high" : "0"}] 1k"
    }
    return [join $lines "\n"]
}

proc control_pins {band} {
    global nsel trim
    set lines [list [band_pins $band]]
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

# the ring, its bias and the pump's reference diode, with vc driven by control
proc ring_circuit {control} {
    return "vsup vdd 0 {vdd}
vhigh high 0 {vdd}
$control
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
}

# ring frequency at forced control voltages, timed from settle after the kick (ring_settle
# when empty); points are {name band vc ?lowest?}, and a ring slower than its point's lowest
# (Hz), or the deck's, gives 0
proc ring_points {name points lowest cycles {settle ""}} {
    global vdd step ring_settle
    if {$settle eq ""} {
        set settle $ring_settle
    }
    set body [ring_circuit "vcontrol vc 0 0"]
    foreach bit {0 1 2 3} {
        append body "vband$bit select$bit 0 0\nrband$bit select$bit band$bit 1k\n"
    }

    set half [expr {$vdd / 2}]
    set control ".control\n"
    set allowed {}
    set index 0
    foreach point $points {
        lassign $point label band vc floor
        if {$floor eq ""} {
            set floor $lowest
        }
        set stop [expr {$settle + ($cycles + 2.5) / $floor}]
        foreach bit {0 1 2 3} {
            append control "alter vband$bit dc = [expr {($band >> $bit) & 1 ? $vdd : 0}]\n"
        }
        append control "alter vcontrol dc = [number $vc]\n"
        append control "tran [number $step] [number $stop] 0 [number $step]\n"
        # a failed measure keeps the value set here
        append control "let first$index = -1\nlet last$index = -1\n"
        append control "meas tran first$index when v(clk0)=$half rise=2 td=[number $settle]\n"
        append control "meas tran last$index when v(clk0)=$half rise=[expr {$cycles + 2}] td=[number $settle]\n"
        append control "print first$index last$index\n"
        append control "destroy all\n"
        lappend allowed first$index last$index
        incr index
    }
    append control ".endc\n"
    set figures [log_figures [simulate $name "bowfin-pll ring frequency at forced vc" "$body$control" $allowed]]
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

# the ring at the loop's band while vc steps from kvco_span below vc to kvco_span above it;
# the model fits the time constant with which the ring's frequency follows from clk0's edges
proc ring_lag {name band vc} {
    global folder vdd step kvco_span lag_settle lag_window
    set low [number [expr {$vc - $kvco_span}]]
    set high [number [expr {$vc + $kvco_span}]]
    set body [ring_circuit "vcontrol vc 0 pwl(0 $low [number $lag_settle] $low [number [expr {$lag_settle + 50e-12}]] $high)"]
    append body "[band_pins $band]\n"
    append body ".tran [number $step] [number [expr {$lag_settle + $lag_window}]] 0 [number $step]
.control
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(clk0)
quit
.endc
"
    simulate $name "bowfin-pll ring after a step of vc, band $band" $body
    set found [model_command lag --data [file join $folder $name step.txt] --step [number $lag_settle] --vdd $vdd]
    return [need $found ring_tau_ns "ring lag"]
}

# from the balanced point the ring only starts on numerical noise, and an .ic that
# holds ph0 and ph4 apart leaves an operating point that fails to converge at ff,
# so a 100 ps current pulse pulls the pair apart at the start.
proc ring_kick {instance} {
    return "ikick $instance.ph0 $instance.ph4 pulse(0 200u 0 20p 20p 100p 1)"
}

# python3 -m model with its figures
proc model_command {args} {
    if {[catch {model::python {*}$args} output]} {
        fail $output
    }
    return [log_figures $output]
}

# the logic's band search at half supply and its calibration counts at 0.35 and 0.65 of
# vdd for each N of ratios, from short ring runs, then vc for N x fref by secant and the
# local slope; a run that several N need is made once, and the runs of one step for every
# N share a deck. measure is called as ring_points is, and every run is listed in
# place/points.txt. Returns band, vc, frequency, kvco, trim, cal_fail and difference by N.
proc find_lock_points {place ratios {measure ring_points}} {
    global vdd fref tolerance kvco_span ring_cycles chord_settle chord_cycles
    file mkdir $place
    set table [file join $place points.txt]
    set middle [expr {$vdd / 2}]
    set survey [dict create]
    set bands [dict create]
    set rows {}

    # band search, one deck a round with the bands that the open searches ask for next
    for {set round 1} {[dict size $bands] < [llength $ratios]} {incr round} {
        write_file $table "[join $rows \n]\n"
        set wanted {}
        foreach ratio $ratios {
            if {[dict exists $bands $ratio]} {
                continue
            }
            set decision [model_command band --points $table --vdd $vdd --ratio $ratio]
            if {[dict exists $decision band]} {
                dict set bands $ratio [dict get $decision band]
                continue
            }
            set next [need $decision next "band search"]
            if {[dict exists $survey $next] || $round > 16} {
                fail "band search at N = $ratio asked for band $next again after $round rounds"
            }
            if {$next ni $wanted} {
                lappend wanted $next
            }
        }
        if {[llength $wanted] == 0} {
            continue
        }
        # frequency falls as the code rises, so a band runs no slower than the nearest
        # slower band already run, and at 0.95 of that it is out of order
        set points {}
        foreach band $wanted {
            set slower [lsort -integer [lmap known [dict keys $survey] {expr {$known > $band ? $known : [continue]}}]]
            set point [list f$band $band $middle]
            if {[llength $slower] && [dict get $survey [lindex $slower 0]] > 300e6} {
                lappend point [expr {0.95 * [dict get $survey [lindex $slower 0]]}] [lindex $slower 0]
            }
            lappend points $point
        }
        set result [{*}$measure [file join $place band[join $wanted _]] $points 300e6 4]
        foreach point $points {
            lassign $point label band vc floor slower
            set frequency [dict get $result $label]
            if {$frequency == 0 && $slower ne ""} {
                fail [format "band %d runs below %.0f MHz at vc = %.3f V, slower than 0.95 of band %d" \
                    $band [expr {$floor / 1e6}] $vc $slower]
            }
            dict set survey $band $frequency
            lappend rows "$band [number $middle] [number $frequency]"
        }
    }
    foreach ratio $ratios {
        if {![dict exists $survey [dict get $bands $ratio]] || [dict get $survey [dict get $bands $ratio]] == 0} {
            fail [format "no band oscillates above 300 MHz at vc = %.3f V" $middle]
        }
    }

    # calibration counts, 2048 reference cycles at each end of the chord; in the ring curves
    # of every corner no band falls by more than 12% from half supply to 0.3 V, so the runs
    # are sized for 0.8 of its frequency there
    set low [expr {0.35 * $vdd}]
    set high [expr {0.65 * $vdd}]
    set points {}
    foreach band [lsort -integer -unique [dict values $bands]] {
        set floor [expr {0.8 * [dict get $survey $band]}]
        lappend points [list low$band $band $low $floor] [list high$band $band $high $floor]
    }
    set chord [{*}$measure [file join $place chord] $points [lowest_floor $points] $chord_cycles $chord_settle]
    foreach point $points {
        lassign $point label band vc floor
        if {[dict get $chord $label] == 0} {
            fail [format "band %d runs below %.0f MHz at vc = %.3f V" $band [expr {$floor / 1e6}] $vc]
        }
        lappend rows "$band [number $vc] [number [dict get $chord $label]]"
    }
    write_file $table "[join $rows \n]\n"
    set found [dict create]
    set voltages [dict create]
    set frequencies [dict create]
    foreach ratio $ratios {
        set band [dict get $bands $ratio]
        set calibration [model_command calibrate --points $table --vdd $vdd --ratio $ratio --band $band]
        dict set found $ratio band $band
        foreach name {trim cal_fail difference} {
            dict set found $ratio $name [need $calibration $name "calibration at N = $ratio"]
        }

        # the secant starts from the two runs that bracket the target, or the pair nearer to it
        set known [list $low [dict get $chord low$band] $middle [dict get $survey $band] $high [dict get $chord high$band]]
        set pair [expr {$ratio * $fref < [dict get $survey $band] ? [lrange $known 0 3] : [lrange $known 2 5]}]
        foreach {vc frequency} $pair {
            dict lappend voltages $ratio $vc
            dict lappend frequencies $ratio $frequency
        }
    }

    # secant on vc, one deck an iteration with every N not yet within tolerance
    set open $ratios
    for {set iteration 1} {[llength $open]} {incr iteration} {
        if {$iteration > 8} {
            set ratio [lindex $open 0]
            fail [format "secant on vc did not come within %.2g of %.0f MHz in 8 runs (last %.4f V, %.4f MHz)" \
                $tolerance [expr {$ratio * $fref / 1e6}] [lindex [dict get $voltages $ratio] end] \
                [expr {[lindex [dict get $frequencies $ratio] end] / 1e6}]]
        }
        set points {}
        foreach ratio $open {
            set target [expr {$ratio * $fref}]
            set band [dict get $found $ratio band]
            lassign [lrange [dict get $voltages $ratio] end-1 end] v0 v1
            lassign [lrange [dict get $frequencies $ratio] end-1 end] f0 f1
            if {$f1 == $f0} {
                fail "secant on vc: equal frequencies at $v0 V and $v1 V"
            }
            set vc [expr {$v1 + ($target - $f1) * ($v1 - $v0) / ($f1 - $f0)}]
            # a secant across the bend near 0.3 V can overshoot the range, so it is run at the
            # range's end once before the band is refused
            if {$vc < 0.3 || $vc > 1.5} {
                set end [expr {$vc < 0.3 ? 0.3 : 1.5}]
                if {$v1 == $end} {
                    fail [format "band %d needs vc = %.3f V for %.0f MHz, outside 0.3 to 1.5 V" $band $vc [expr {$target / 1e6}]]
                }
                set vc $end
            }
            lappend points [list n$ratio $band $vc [expr {0.8 * $target}]]
        }
        set result [{*}$measure [file join $place secant$iteration] $points [lowest_floor $points] $ring_cycles]
        set open {}
        foreach point $points {
            lassign $point label band vc floor
            set ratio [string range $label 1 end]
            set frequency [dict get $result $label]
            if {$frequency == 0} {
                fail [format "band %d runs below %.0f MHz at vc = %.3f V" $band [expr {$floor / 1e6}] $vc]
            }
            dict lappend voltages $ratio $vc
            dict lappend frequencies $ratio $frequency
            lappend rows "$band [number $vc] [number $frequency]"
            if {abs($frequency / ($ratio * $fref) - 1) >= $tolerance} {
                lappend open $ratio
            }
        }
    }

    # the local slope from a run either side of each lock point
    set points {}
    foreach ratio $ratios {
        set band [dict get $found $ratio band]
        set vc [lindex [dict get $voltages $ratio] end]
        set floor [expr {0.8 * $ratio * $fref}]
        lappend points [list below$ratio $band [expr {$vc - $kvco_span}] $floor] \
            [list above$ratio $band [expr {$vc + $kvco_span}] $floor]
    }
    set slope [{*}$measure [file join $place kvco] $points [lowest_floor $points] $ring_cycles]
    foreach point $points {
        lassign $point label band vc
        if {[dict get $slope $label] == 0} {
            fail "ring stops at vc = [number $vc] V, beside the lock point of band $band"
        }
        lappend rows "$band [number $vc] [number [dict get $slope $label]]"
    }
    write_file $table "[join $rows \n]\n"
    foreach ratio $ratios {
        set vc [lindex [dict get $voltages $ratio] end]
        set kvco [expr {([dict get $slope above$ratio] - [dict get $slope below$ratio]) / (2 * $kvco_span)}]
        if {$kvco <= 0} {
            fail "ring frequency does not rise with vc around $vc V in band [dict get $found $ratio band]"
        }
        dict set found $ratio vc $vc
        dict set found $ratio frequency [lindex [dict get $frequencies $ratio] end]
        dict set found $ratio kvco $kvco
    }
    return $found
}

# the lowest floor of points given as {label band vc floor}
proc lowest_floor {points} {
    return [tcl::mathfunc::min {*}[lmap point $points {lindex $point 3}]]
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

proc point_budget {corner} {
    global recorded_ms_per_point cpu_budget
    if {![dict exists $recorded_ms_per_point $corner]} {
        fail "no recorded CPU a time point for corner $corner, so its point budget is unknown"
    }
    return [expr {int($cpu_budget / ([dict get $recorded_ms_per_point $corner] * 1e-3))}]
}

# time points of the whole run, at the open-loop run's points a simulated second
proc expected_points {points simulated stop} {
    if {$points <= 0 || $simulated <= 0} {
        fail "open-loop run: no time points to scale"
    }
    return [expr {int(ceil($points / $simulated * $stop))}]
}

proc check_point_budget {expected budget} {
    if {$expected > $budget} {
        fail [format "the loop would take %d time points, more than the %d that stand for 30 minutes of CPU;\
the split into a behavioural settling run and ten transistor cycles is not built, so this corner is not run" \
            $expected $budget]
    }
}

# the offset that would cancel the pump's final charge at Icp, signed as spe_icp_fc
proc charge_offset_ps {charge_fc icp_ua} {
    if {$icp_ua <= 0} {
        fail "long case: pump current $icp_ua uA is not positive"
    }
    return [expr {1e3 * $charge_fc / $icp_ua}]
}

proc numeric {figures names what} {
    foreach name $names {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            fail "$what: no numeric $name"
        }
    }
}

# the model at the loop's band, trim and lock point, from the pump and filter benches
proc model_figures {lock} {
    global folder includes vdd corner ratio
    if {[catch {model::at_lock [file join $folder model] $includes $vdd $corner $ratio $lock} figures]} {
        fail "model stage: $figures (logs in [file join $folder model])"
    }
    numeric $figures {tau_slow_us icp_ua} "model stage"
    return $figures
}

# the pump's long case at the lock point and trim
proc pump_long_case {vc trim} {
    global folder includes vdd
    if {[catch {charge::long_case [file join $folder charge] $includes $vdd $vc $trim} long]} {
        fail "charge long case: $long (logs in [file join $folder charge long])"
    }
    numeric $long {final_fc tau_ns icp_ua cvc_f} "charge long case"
    return $long
}

# comment lines and figures of a model part; a figure printed by two parts fails
proc model_report {text} {
    global reported
    foreach line [split $text "\n"] {
        if {[string match "#*" $line]} {
            puts $line
        }
    }
    if {[catch {model::figures $text} figures]} {
        fail "model stage: $figures"
    }
    dict for {name value} $figures {
        if {[info exists reported] && [dict exists $reported $name]} {
            fail "model stage: $name is printed by both parts"
        }
        dict set reported $name $value
        figure $name $value
    }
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
        --stage { set stage [lindex $argv [incr index]] }
        default { usage }
    }
}
if {$stage ni {"" gain noise model curves}} {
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
set ::charge_procedures_only 1
source [file join $root scripts charge.tcl]
unset ::charge_procedures_only
set cpu_start [spice::child_seconds]

# every band's tuning curve, for the logic's testbench and outside signoff
if {$stage eq "curves"} {
    if {[catch {
        model::curves $folder $includes
        model::python curves --data $folder --corner $corner --vdd $vdd --out [file join $folder ring_curves.txt]
    } message]} {
        fail "curves stage: $message (logs in [file join $folder curves])"
    }
    figure bench_cpu_seconds [format %.1f [expr {[spice::child_seconds] - $cpu_start}]]
    exit 0
}

# model stages: the lock points from the model's own short ring runs, then the loop over
# N = 5 to 8 (gain), the jitter estimate at N = 8 (noise), or both on the same lock points
if {$stage ne ""} {
    set place [file join $folder $stage]
    set ring_settle $model::ring_settle
    set ring_cycles $model::ring_cycles
    set locks [find_lock_points [file join $place lock] [expr {$stage eq "noise" ? $ratio : $model::ratios}]]
    if {[catch {model::write_locks $place $locks; model::loop_parts $place $includes $locks} message]} {
        fail "model stage: $message (logs in $place)"
    }
    if {$stage eq "noise"} {
        set lock [dict get $locks $ratio]
        foreach name {band trim cal_fail difference} {
            figure ${name}_n$ratio [dict get $lock $name]
        }
        figure vc_n$ratio [number [dict get $lock vc]]
        figure kvco_n${ratio}_mhz_per_v [number [expr {[dict get $lock kvco] / 1e6}]]
    } else {
        if {[catch {model::gain $place $vdd $corner} output]} {
            fail "gain stage at $corner: $output"
        }
        model_report $output
        set gain_end [spice::child_seconds]
        figure gain_cpu_seconds [format %.1f [expr {$gain_end - $cpu_start}]]
    }
    # the model bench runs its noise part only where a binding row reads the jitter, because
    # signoff reruns the whole bench at every corner for a fault in the gain rows
    set judged [spice::row_corners model.jitter_ps]
    if {$stage eq "model" && $corner ni $judged} {
        puts "# noise part not run at $corner: the jitter row is judged at [join $judged {, }] only"
    } elseif {$stage ne "gain"} {
        set noise_start [expr {$stage eq "noise" ? $cpu_start : $gain_end}]
        if {[catch {model::noise $place $includes $vdd $corner $locks} output]} {
            fail "noise stage at $corner: $output (logs in $place)"
        }
        model_report $output
        figure noise_cpu_seconds [format %.1f [expr {[spice::child_seconds] - $noise_start}]]
    }
    figure bench_cpu_seconds [format %.1f [expr {[spice::child_seconds] - $cpu_start}]]
    exit 0
}

# band, trim and lock point as the logic would find them, from short ring runs
set lock [dict get [find_lock_points [file join $folder lock] $ratio] $ratio]
dict with lock {
    set vstart $vc
    set fring $frequency
}
figure band $band
figure trim $trim
figure cal_fail $cal_fail
figure calibration_difference $difference
figure vc_start [number $vstart]
figure kvco_mhz_per_v [number [expr {$kvco / 1e6}]]
set level [pll_level $models $fring $kvco $vstart]

# the model at that point, for the run length and the step
set model [model_figures $lock]
set tau_model [expr {[dict get $model tau_slow_us] * 1e-6}]
figure model_icp_ua [number [dict get $model icp_ua]]
figure tau_model_us [number [dict get $model tau_slow_us]]

# the pump's settling and final charge at the lock point and trim
set long {}
if {"pump" in $models} {
    note "behavioural pump, so no long case of the transistor pump, no spe_icp_fc and no agreement_pct"
    set tau_pump 0
} else {
    set long [pump_long_case $vstart $trim]
    set tau_pump [expr {[dict get $long tau_ns] * 1e-9}]
    figure tau_pump_ns [number [dict get $long tau_ns]]
    figure charge_final_fc [number [dict get $long final_fc]]
    figure charge_icp_ua [number [dict get $long icp_ua]]
    figure charge_offset_ps [number [charge_offset_ps [dict get $long final_fc] [dict get $long icp_ua]]]
    set vc_capacitance_pf [expr {[dict get $long cvc_f] * 1e12}]
    figure vc_capacitance_pf [number $vc_capacitance_pf]
}

# the ring's lag behind vc, for the model's step; the behavioural ring has none
set ring_tau_ns 0
if {[dict size $long] && "clockgen" ni $models} {
    set ring_tau_ns [ring_lag [file join lock lag] $band $vstart]
    figure ring_tau_ns [number $ring_tau_ns]
}

# closed-loop length, fixed before running
set run [run_length $tau_model $tau_pump]
figure run_us [number [expr {$run * 1e6}]]
check_run_length $run $tau_model $tau_pump

# open loop: where fb's edges fall while enable is low
set period [expr {1.0 / $fref}]
set earliest [expr {$open_cycles * $period + 5e-9}]
set half [expr {$vdd / 2}]
set open_stop [expr {$earliest + $period + 5e-9}]
set control "meas tran closing when v(fb)=$half rise=1 td=[number $earliest]\nprint closing\nrusage all"
set text [simulate open "bowfin-pll loop with enable held low" \
    [loop_bench $level $band $vstart 0 "" $open_stop $control]]
set closing [need [log_figures $text] closing "open-loop run"]

# the whole run's time points from the open run's, against the point budget, before running
lassign [closing_times $closing] opening reference
set stop [expr {$opening + $run}]
set open_points [rusage_figure $text {Transient timepoints} "Transient timepoints"]
set expected [expected_points $open_points $open_stop $stop]
figure open_points_per_us [number [expr {$open_points / ($open_stop * 1e6)}]]
set budget [point_budget $corner]
figure expected_points $expected
figure point_budget $budget
check_point_budget $expected $budget

# closed loop: enable 5 ns ahead of that fb edge, the reference lag after it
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
set command [list python3 -m measure loop --data [file join $folder loop loop.txt] \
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
    fail "python3 -m measure loop failed: $output"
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
if {[dict size $long]} {
    set steps [file join $folder loop model_step.txt]
    set command [list python3 -m model step --params [file join $folder model model.json] --ratio $ratio \
        --band $band --trim $trim --offset-ppm=[number [need $measured offset_ppm "loop measure"]] \
        --lag-ps=[number $lag_ps] --charge-fc=[number [dict get $long final_fc]] \
        --ring-tau-ns=[number $ring_tau_ns] --vc-capacitance-pf=[number $vc_capacitance_pf] \
        --cycles [expr {int([need $measured closed_cycles "loop measure"]) + 2}] --out $steps]
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "python3 -m model step failed: $output"
    }
    set command [list python3 -m measure agreement --data [file join $folder loop loop.txt] \
        --model $steps --close [number $opening] --vdd $vdd]
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "python3 -m measure agreement failed: $output"
    }
    foreach {name value} [log_figures $output] {
        figure $name [number $value]
    }
}
figure bench_cpu_seconds [format %.1f [expr {[spice::child_seconds] - $cpu_start}]]

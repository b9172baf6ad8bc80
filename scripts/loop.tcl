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
# CI run of revision 906f48f on the machine of the README's runs; the point budget is 30 minutes
# at it on a machine slow_machine times slower, the slowest that has run these decks
set recorded_ms_per_point {tt 10.77 ss 9.83 ff 11.55}
set slow_machine 2.2
set cpu_budget 1800
# the split of the specification: the settling run ends split_cut after a reference edge, when
# ref and fb are low and the pfd's reset is over; the cycles on transistors then start from its
# node voltages, once as it left the reference and once with every reference edge split_step later
set split_cycles 10
set split_cut 6e-9
set split_step 0.5e-9
# the prepared ring runs at the settled vc for five of the bias's lags behind vc (near 12 ns)
# before its state is taken
set prep_settle 60e-9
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
# the power stage closes the loop with the reference on fb's closing edge, and reads each block's
# supply over the last power_cycles of power_settle + power_cycles reference cycles; the deck on
# one supply is held to the blocks' supplies over the power_compare cycles before closing
set power_settle 20
set power_cycles 10
set power_compare 5
# the supply range of the specification, 1.8 V and 5% either way; the band that the logic's search
# finds at each is held at each. The search's runs settle as the model bench's do, and the ends of
# the held bands settle for 20 ns, because band 4 at 1.5 V on 1.71 V at tt ran 0.28% faster 2 ns
# after the kick than 60 ns after it, and 0.03% faster 20 ns after it
set supply_range {1.71 1.8 1.89}
set range_settle 20e-9
# the supply net of each block, by the subcircuit of its instances
set power_blocks {bowfin_pfd pfd bowfin_pump pump bowfin_filter filter bowfin_bias bias bowfin_ring ring
    bowfin_buffer buffers bowfin_buffer_tap taps bowfin_divider divider bowfin_clockgen_load loads}

proc usage {} {
    puts stderr "usage: tclsh scripts/loop.tcl --corner tt|ss|ff \[--out DIR\] \[--model BLOCKS\] \[--whole\] \[--stage gain|noise|model|curves|power|supply\]"
    puts stderr "  --whole: the whole loop on transistors, where the bench would take the split"
    puts stderr "  --model pfd,pump,filter,bias,clockgen or all: blocks taken from the behavioural deck, its ring fitted to this corner"
    puts stderr "  --stage gain: the model's loop over N = 5 to 8 from its own short ring runs, pump and filter, on the loop"
    puts stderr "    as built at each lock point (the ring's lag, the capacitance at vc, the pump's gain near lock), and stop"
    puts stderr "  --stage noise: the model's jitter estimate at its own lock point of N = 8, on the loop as built there, and stop"
    puts stderr "  --stage model: the gain stage, then the noise stage at the gain stage's lock point of N = 8"
    puts stderr "  --stage curves: every band's tuning curve, written to DIR/ring_curves.txt for the logic's testbench"
    puts stderr "  --stage power: each block's supply power in the whole loop on transistors at N = 8, written to DIR/power.txt"
    puts stderr "  --stage supply: the band that the logic's search finds at 1.71, 1.8 and 1.89 V for N = 5 to 8, and how far"
    puts stderr "    N x fref lies inside its range at vc 0.3 to 1.5 V at each of those supplies"
    exit 2
}

proc fail {message} {
    puts stderr "loop.tcl: $message"
    # a failed bench leaves no runs of its own behind
    spice::stop_all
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

# the loop's trim and nsel unless code and select are given
proc control_pins {band {reset 1} {code ""} {select ""}} {
    global nsel trim
    if {$code eq ""} {
        set code $trim
    }
    if {$select eq ""} {
        set select $nsel
    }
    set lines [list [band_pins $band]]
    foreach bit {0 1 2 3 4 5} {
        lappend lines "rtrim$bit trim$bit [expr {($code >> $bit) & 1 ? "high" : "0"}] 1k"
    }
    foreach bit {0 1} {
        lappend lines "rnsel$bit nsel$bit [expr {[lindex $select $bit] ? "high" : "0"}] 1k"
    }
    # the divider's counter is flushed by a reset at the start, as the logic does
    if {$reset} {
        lappend lines "vrst_b resetsource 0 pwl(0 0 10n 0 10.1n {vdd})"
        lappend lines "rrst_b resetsource rst_b 1k"
    } else {
        lappend lines "rrst_b rst_b high 1k"
    }
    return [join $lines "\n"]
}

# the ring, its bias and the pump's reference diode, with vc driven by control; kick 0 leaves
# out the kick, for a run that starts from given node voltages
proc ring_circuit {control {saved {v(clk0)}} {kick 1}} {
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
[expr {$kick ? [ring_kick xclockgen] : ""}]
.save $saved
.option method=trap
"
}

# ring frequency at forced control voltages, timed from settle after the kick (ring_settle
# when empty); points are {name band vc ?lowest?}, and a ring slower than its point's lowest
# (Hz), or the deck's, gives 0. Each point is a deck of its own in name/<point's name>, and the
# decks run side by side.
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
    set chains {}
    foreach point $points {
        lassign $point label band vc floor
        if {$floor eq ""} {
            set floor $lowest
        }
        set stop [expr {$settle + ($cycles + 2.5) / $floor}]
        set control ".control\n"
        foreach bit {0 1 2 3} {
            append control "alter vband$bit dc = [expr {($band >> $bit) & 1 ? $vdd : 0}]\n"
        }
        append control "alter vcontrol dc = [number $vc]\n"
        append control "tran [number $step] [number $stop] 0 [number $step]\n"
        # a failed measure keeps the value set here
        append control "let first = -1\nlet last = -1\n"
        append control "meas tran first when v(clk0)=$half rise=2 td=[number $settle]\n"
        append control "meas tran last when v(clk0)=$half rise=[expr {$cycles + 2}] td=[number $settle]\n"
        append control "print first last\n.endc\n"
        lappend chains $label {} [list simulate [file join $name $label] \
            "bowfin-pll ring frequency at forced vc, band $band" "$body$control" {first last}]
    }
    set texts [side_by_side $chains]
    set result [dict create]
    foreach point $points {
        set label [lindex $point 0]
        dict set result $label [ring_frequency [log_figures [dict get $texts $label]] $cycles "ring run $name/$label"]
    }
    return $result
}

# frequency from the edge times of one point, 0 when either measure failed
proc ring_frequency {figures cycles what} {
    set first [need $figures first $what]
    set last [need $figures last $what]
    if {$first <= 0 || $last <= $first} {
        return 0
    }
    return [expr {$cycles / ($last - $first)}]
}

# the ring at the loop's band while vc steps from kvco_span below vc to kvco_span above it, settle
# after the kick, and records window after the step (lag_settle and lag_window when empty); the
# model fits the time constant with which the ring's frequency follows from clk0's edges
proc ring_lag {name band vc {settle ""} {window ""}} {
    global folder vdd step kvco_span lag_settle lag_window
    if {$settle eq ""} {
        set settle $lag_settle
    }
    if {$window eq ""} {
        set window $lag_window
    }
    set low [number [expr {$vc - $kvco_span}]]
    set high [number [expr {$vc + $kvco_span}]]
    set body [ring_circuit "vcontrol vc 0 pwl(0 $low [number $settle] $low [number [expr {$settle + 50e-12}]] $high)"]
    append body "[band_pins $band]\n"
    append body ".tran [number $step] [number [expr {$settle + $window}]] 0 [number $step]
.control
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(clk0)
quit
.endc
"
    simulate $name "bowfin-pll ring after a step of vc, band $band" $body
    set found [model_command lag --data [file join $folder $name step.txt] --step [number $settle] --vdd $vdd]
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

# the logic's band search at half supply for each N of ratios, one deck a round with the bands
# that the open searches ask for next; every run is listed in place/points.txt. Returns the band
# by N, the frequency by band surveyed and the rows of the runs.
proc search_bands {place ratios measure} {
    global vdd
    file mkdir $place
    set table [file join $place points.txt]
    set middle [expr {$vdd / 2}]
    set survey [dict create]
    set bands [dict create]
    set rows {}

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
    return [list $bands $survey $rows]
}

# the logic's band search at half supply and its calibration counts at 0.35 and 0.65 of
# vdd for each N of ratios, from short ring runs, then vc for N x fref by secant and the
# local slope; a run that several N need is made once, and the runs of one step for every
# N share a deck. measure is called as ring_points is, and every run is listed in
# place/points.txt. Returns band, vc, frequency, kvco, trim, cal_fail and difference by N;
# with slope 0 the local slope is not run and kvco is left out.
proc find_lock_points {place ratios {measure ring_points} {slope 1}} {
    global vdd fref tolerance kvco_span ring_cycles chord_settle chord_cycles
    file mkdir $place
    set table [file join $place points.txt]
    set middle [expr {$vdd / 2}]
    lassign [search_bands $place $ratios $measure] bands survey rows

    # calibration counts, 2048 reference cycles at each end of the chord; in the ring curves
    # of every corner no band falls by more than 12% from half supply to 0.3 V, so the low
    # end's run is sized for 0.8 of its frequency there, and the high end's, which runs
    # faster than half supply, for 0.95 of it
    set low [expr {0.35 * $vdd}]
    set high [expr {0.65 * $vdd}]
    set points {}
    foreach band [lsort -integer -unique [dict values $bands]] {
        set middle_frequency [dict get $survey $band]
        lappend points [list low$band $band $low [expr {0.8 * $middle_frequency}]] \
            [list high$band $band $high [expr {0.95 * $middle_frequency}]]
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

    foreach ratio $ratios {
        dict set found $ratio vc [lindex [dict get $voltages $ratio] end]
        dict set found $ratio frequency [lindex [dict get $frequencies $ratio] end]
    }
    if {!$slope} {
        write_file $table "[join $rows \n]\n"
        return $found
    }

    # the local slope from a run either side of each lock point, which a slope of even
    # 1 GHz/V moves by 20 MHz at most, so the runs are sized for 0.95 of the target
    set points {}
    foreach ratio $ratios {
        set band [dict get $found $ratio band]
        set vc [lindex [dict get $voltages $ratio] end]
        set floor [expr {0.95 * $ratio * $fref}]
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
        dict set found $ratio kvco $kvco
    }
    return $found
}

# the logic's band search for N = 5 to 8 at each of supplies, and every band that it finds run at
# each supply at both ends of the control range; the supplies' searches run side by side, then
# the runs of every supply's low and high ends. The runs of each supply are listed in
# place/v<millivolts>/points.txt, and the tables by supply are returned. The corner's own supply
# comes back afterwards.
proc supply_points {place supplies measure} {
    global vdd includes ring_cycles range_settle
    set corner_vdd $vdd
    set corner_includes $includes
    set chains {}
    foreach supply $supplies {
        set where [file join $place v[expr {round($supply * 1000)}]]
        lappend chains $supply [supply_setup $supply $corner_vdd $corner_includes] \
            [list search_bands $where $model::ratios $measure]
    }
    set searches [beside $chains]
    set survey [dict create]
    set held {}
    dict for {supply search} $searches {
        lassign $search bands surveyed
        dict for {band frequency} $surveyed {
            dict lappend survey $band $frequency
        }
        lappend held {*}[dict values $bands]
    }
    set held [lsort -integer -unique $held]

    # at 0.3 V a band runs at most 12% below half supply in the committed curves and a supply 10%
    # away moves it by less than 15%, so the runs are sized for 0.7 of the band's slowest survey
    # at 0.3 V and 0.85 of it at 1.5 V
    set ends {low {0.3 0.7} high {1.5 0.85}}
    set chains {}
    set ranges [dict create]
    foreach supply $supplies {
        set where [file join $place v[expr {round($supply * 1000)}]]
        dict for {end values} $ends {
            lassign $values vc share
            set points {}
            foreach band $held {
                set slowest [tcl::mathfunc::min {*}[dict get $survey $band]]
                lappend points [list $end$band $band $vc [expr {$share * $slowest}]]
            }
            dict set ranges $supply/$end $points
            lappend chains $supply/$end [supply_setup $supply $corner_vdd $corner_includes] [list $measure \
                [file join $where range_$end] $points [lowest_floor $points] $ring_cycles $range_settle]
        }
    }
    set results [beside $chains]
    set tables [dict create]
    foreach supply $supplies {
        set where [file join $place v[expr {round($supply * 1000)}]]
        set found [lindex [dict get $searches $supply] 2]
        foreach end [dict keys $ends] {
            set result [dict get $results $supply/$end]
            foreach point [dict get $ranges $supply/$end] {
                lassign $point label band vc floor
                if {[dict get $result $label] == 0} {
                    fail [format "band %d runs below %.0f MHz at vc = %.1f V on %.3f V" $band [expr {$floor / 1e6}] $vc $supply]
                }
                lappend found "$band [number $vc] [number [dict get $result $label]]"
            }
        }
        write_file [file join $where points.txt] "[join $found \n]\n"
        dict set tables $supply [file join $where points.txt]
    }
    set vdd $corner_vdd
    set includes $corner_includes
    return $tables
}

# the globals of a chain of runs at supply; at the corner's own supply the decks are the model
# bench's, whose band search they share
proc supply_setup {supply corner_vdd corner_includes} {
    if {$supply == $corner_vdd} {
        return [list set ::vdd $corner_vdd]\n[list set ::includes $corner_includes]
    }
    return [list set ::vdd $supply]\n[list set ::includes "$corner_includes\n.param vdd=[number $supply]"]
}

# the bench's CPU, and that of its longest chain of runs, which runs beside the others took off
proc bench_seconds {} {
    global cpu_start
    set seconds [expr {[spice::child_seconds] - $cpu_start}]
    figure bench_cpu_seconds [format %.1f $seconds]
    figure bench_path_cpu_seconds [format %.1f [expr {$seconds - $spice::overlap}]]
}

# chains side by side, or one after another within a chain that runs beside others
proc side_by_side {chains} {
    if {[info coroutine] eq ""} {
        return [beside $chains]
    }
    set results [dict create]
    foreach {name setup command} $chains {
        uplevel #0 $setup
        dict set results $name [uplevel #0 $command]
    }
    return $results
}

# chains of runs side by side, failing the bench when one fails
proc beside {chains} {
    if {[catch {spice::beside $chains} results]} {
        fail $results
    }
    return $results
}

# nsel of divider ratio N, which is 5 + nsel
proc ratio_select {ratio} {
    if {![string is integer -strict $ratio] || $ratio < 5 || $ratio > 8} {
        fail "no nsel divides by $ratio"
    }
    set code [expr {$ratio - 5}]
    return [list [expr {$code & 1}] [expr {$code >> 1}]]
}

# the lowest floor of points given as {label band vc floor}
proc lowest_floor {points} {
    return [tcl::mathfunc::min {*}[lmap point $points {lindex $point 3}]]
}

# the pll level, from transistors or with some blocks from the behavioural deck, whose ring follows
# vc through a lag of ring_tau seconds; phases 0 holds the behavioural ring's clk1 to clk7 low. The
# top is bowfin_pll itself, wire loads and all, with those blocks' instances swapped, since the
# pfd's delay follows fb's edge and so its load.
proc pll_level {models fring kvco vstart ring_tau {phases 1}} {
    global behavioural_deck root
    if {[llength $models] == 0} {
        return [list "" bowfin_pll]
    }
    set text [spice::read_file $behavioural_deck]
    set kept {}
    set inside 0
    set parameters [dict create fring $fring kvco $kvco vstart $vstart ring_tau $ring_tau phases $phases]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*(\S+)} $line -> name value]} {
            if {[string tolower $name] eq "tdivider"} {
                dict set parameters tdivider $value
            }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+bowfin_model_(\w+)} $line -> block]} {
            set inside [expr {$block in $models ? 1 : 2}]
        }
        if {$inside == 1 || (!$inside && [regexp -nocase {^\s*\.func\s} $line])} {
            lappend kept $line
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        }
    }
    if {![dict exists $parameters tdivider]} {
        fail "$behavioural_deck: no .param tdivider"
    }
    if {"clockgen" in $models} {
        set kept [ring_follow $kept $ring_tau]
    }
    set top [spice::read_file [file join $root spice bowfin_pll.spice]]
    foreach {pattern replacement} {{(?n)^(\s*\.subckt\s+)bowfin_pll\M} {\1bowfin_mixed_pll}
                                   {(?n)^(\s*\.ends\s+)bowfin_pll\M} {\1bowfin_mixed_pll}} {
        if {![regsub $pattern $top $replacement top]} {
            fail "spice/bowfin_pll.spice: no bowfin_pll subcircuit to take the behavioural blocks"
        }
    }
    foreach block $models {
        if {![regsub -all "(?n)\\mbowfin_$block\\s*\$" $top "bowfin_model_$block" top]} {
            fail "spice/bowfin_pll.spice: no instance of bowfin_$block"
        }
    }
    set lines {}
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    return [list "[join $lines \n]\n[join $kept \n]\n$top\n" bowfin_mixed_pll]
}

# the behavioural ring's lines for a lag of ring_tau: with none, its two lag cards are left out and
# its phase reads vc itself, so that the run has no node the lag would add to the step control
proc ring_follow {lines ring_tau} {
    global behavioural_deck
    if {![string is double -strict $ring_tau] || $ring_tau < 0} {
        fail "the ring's lag must be a number of seconds, not negative: $ring_tau"
    }
    set kept {}
    set cards 0
    set readers 0
    foreach line $lines {
        if {[regexp -nocase {^\s*[bc]lag\s} $line]} {
            incr cards
            if {$ring_tau == 0} {
                continue
            }
        } elseif {[string first "v(tuned,vss)" $line] >= 0} {
            incr readers
            if {$ring_tau == 0} {
                set line [string map {v(tuned,vss) v(vc,vss)} $line]
            }
        }
        lappend kept $line
    }
    if {$cards != 2 || $readers != 1} {
        fail "$behavioural_deck: the ring's lag is not the cards blag and clag with one reader of v(tuned,vss)"
    }
    return $kept
}

# the loop testbench; enable rises at opening, or never when opening is empty; given start
# (.ic lines of every node), enable is high and the divider out of reset from the first instant;
# supplies gives the supply sources and the nets of the top's supply pins, as source net pairs
# quit ends the control block, because batch mode would otherwise run the .tran again
proc loop_bench {level band vstart reference opening stop control {start ""} {supplies {vsup vdd}}} {
    global vdd edge fref step
    lassign $level models top
    set kick [expr {$top eq "bowfin_pll" || [string match *bowfin_clockgen* $models] ? [ring_kick xpll.xclockgen] : ""}]
    set period [expr {1.0 / $fref}]
    set high [expr {$period / 2 - $edge}]
    set initial ".ic v(xpll.vc)=[number $vstart] v(xpll.xfilter.zero)=[number $vstart]"
    if {$start ne ""} {
        set enable "venable enablesource 0 {vdd}"
        set kick ""
        set initial $start
    } elseif {$opening eq ""} {
        set enable "venable enablesource 0 0"
    } else {
        set enable "venable enablesource 0 pwl(0 0 [number $opening] 0 [number [expr {$opening + 100e-12}]] {vdd})"
    }
    set sources [join [lmap {source net} $supplies {string cat "$source $net 0 {vdd}"}] "\n"]
    set currents [join [lmap {source net} $supplies {string cat "i($source)"}]]
    return "$models
$sources
vhigh high 0 {vdd}
vref refsource 0 pulse(0 {vdd} [number $reference] [number $edge] [number $edge] [number $high] [number $period])
rref refsource ref 50
$enable
renable enablesource enable 1k
rforce force 0 1k
rforce_b force_b high 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
[control_pins $band [expr {$start eq ""}]]

[pll_instance $top [dict values $supplies]]

$initial
$kick
.save v(ref) v(fb) v(xpll.vc) v(clk0) $currents
.option method=trap
.tran [number $step] [number $stop] 0 [number $step]
.control
run
$control
quit
.endc
"
}

# the instance of the loop's top, its supply pins on nets, with any added ports last
proc pll_instance {top nets {added {}}} {
    return "xpll ref enable force force_b vsel0 vsel1 band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 trim5 nsel0 nsel1 rst_b
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb [join [concat $nets 0 $added]] $top"
}

proc rusage_figure {text pattern what} {
    if {![regexp -line "^\\s*$pattern\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        fail "loop run: no '$what' in the log"
    }
    return $value
}

# ngspice's CPU seconds of the analyses in a log
proc analysis_seconds {text} {
    return [rusage_figure $text {Total analysis time \(seconds\)} "Total analysis time"]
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

# reasons for the split, decided before the loop runs: a closed loop over run_cap, or more time
# points than 30 minutes of CPU on the slowest machine (expected, or at least so many when
# floor is 1); none means the whole loop
proc split_reasons {run tau_model tau_pump expected budget {floor 0}} {
    global run_cap
    set reasons {}
    if {$run > $run_cap} {
        lappend reasons [format "the loop needs %.3f us of closed loop (model %.3f us, pump %.1f ns), more than %.0f us" \
            [expr {$run * 1e6}] [expr {$tau_model * 1e6}] [expr {$tau_pump * 1e9}] [expr {$run_cap * 1e6}]]
    }
    if {$expected > $budget} {
        lappend reasons [format "the loop would take %s%d time points, more than the %d that stand for 30 minutes of CPU\
on a machine %g times slower than the one of the README's runs" [expr {$floor ? "at least " : ""}] $expected \
            $budget $::slow_machine]
    }
    return $reasons
}

proc point_budget {corner} {
    global recorded_ms_per_point cpu_budget slow_machine
    if {![dict exists $recorded_ms_per_point $corner]} {
        fail "no recorded CPU a time point for corner $corner, so its point budget is unknown"
    }
    return [expr {int($cpu_budget / ($slow_machine * [dict get $recorded_ms_per_point $corner] * 1e-3))}]
}

# time points of the whole run, at the open-loop run's points a simulated second
proc expected_points {points simulated stop} {
    if {$points <= 0 || $simulated <= 0} {
        fail "open-loop run: no time points to scale"
    }
    return [expr {int(ceil($points / $simulated * $stop))}]
}

# the split's settling run ends split_cut after the first reference edge (the start of the
# reference source's rise) at or after opening + run
proc split_stop {reference opening run} {
    global fref split_cut
    set period [expr {1.0 / $fref}]
    set cycles [expr {ceil(($opening + $run - $reference - $split_cut) / $period - 1e-6)}]
    return [expr {$reference + $cycles * $period + $split_cut}]
}

# how long after the settling run's end the fb edge that would follow its last one comes
proc fb_delay {last_fb stop} {
    global fref
    set delay [expr {$last_fb + 1.0 / $fref - $stop}]
    if {$delay <= 0 || $delay >= 1.0 / $fref} {
        fail [format "settling run: its last fb edge is %.3f ns before its end, not within one reference period" \
            [expr {($stop - $last_fb) * 1e9}]]
    }
    return $delay
}

# .ic lines of a wrnodev file as a dict of node and value; a file without them fails
proc node_voltages {path} {
    if {[catch {spice::read_file $path} text]} {
        fail "no node voltages: $text"
    }
    set nodes [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp -nocase {^\s*\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$} $line -> node value]
            || ![string is double -strict $value]} {
            fail "$path: not a '.ic v(node) = value' line: $line"
        }
        dict set nodes [string tolower $node] $value
    }
    if {![dict size $nodes]} {
        fail "$path: no node voltages"
    }
    return $nodes
}

# nodes that the prepared ring gives the cycles on transistors: the clock generator, the bias
# that feeds it, ibias and the clock generator's outputs, named as in the loop bench
proc prepared_node {node} {
    if {[regexp {^(xclockgen|xbias)\.} $node] || $node eq "ibias"} {
        return xpll.$node
    }
    if {[regexp {^(clk[0-7]|fb)$} $node]} {
        return $node
    }
    return ""
}

# .ic lines of a dict of node and value
proc ic_lines {nodes} {
    set lines {}
    dict for {node value} $nodes {
        lappend lines ".ic v($node)=$value"
    }
    return [join $lines "\n"]
}

# the .ic of the cycles on transistors: the prepared ring's nodes, and every other node of the
# settling run's end, whose clock generator was behavioural
proc split_start {settled prepared} {
    set start [dict create]
    dict for {node value} $prepared {
        set name [prepared_node $node]
        if {$name ne ""} {
            dict set start $name $value
        }
    }
    foreach needed {xpll.ibias fb clk0} {
        if {![dict exists $start $needed]} {
            fail "prepared ring: no node voltage of $needed"
        }
    }
    dict for {node value} $settled {
        if {[regexp {^xpll\.(xclockgen|xbias)\.} $node] || [dict exists $start $node]} {
            continue
        }
        dict set start $node $value
    }
    foreach needed {xpll.vc xpll.xfilter.zero} {
        if {![dict exists $start $needed]} {
            fail "settling run: no node voltage of $needed"
        }
    }
    return [ic_lines $start]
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

# the model at the loop's band, trim and lock point, from the pump and filter benches, on the
# loop as built when terms gives python3 -m model loop's options for it
proc model_figures {lock {terms {}}} {
    global folder includes vdd corner ratio
    if {[catch {model::at_lock [file join $folder model] $includes $vdd $corner $ratio $lock \
            [term_options $terms]} figures]} {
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

# the loop as built at each lock point of a model stage, written to terms.txt beside locks.txt: the
# ring's lag after a short step of vc, the capacitance at vc from the loop's own admittance there,
# and the pump's gain near lock on the filter. Their figures reach the stage through terms.txt
# alone, since the gain part prints them. Each N's runs are a chain beside the others, and beside
# the chains of others (name, set-up and command triples).
proc model_terms {stage locks {others {}}} {
    global folder includes vdd
    set place [file join $folder $stage]
    # fb's delay, which every N's gain run reads, once from the first N's lock point
    set first [dict get $locks [lindex [dict keys $locks] 0]]
    if {[catch {charge::calibrate [file join $place terms] $includes $vdd [dict get $first trim] [dict get $first vc]} message]} {
        fail "model stage: fb's delay: $message"
    }
    set chains $others
    dict for {ratio lock} $locks {
        lappend chains n$ratio {} [list model_term $stage $ratio $lock]
    }
    set results [beside $chains]
    set terms [dict create]
    dict for {ratio lock} $locks {
        dict set terms $ratio [dict get $results n$ratio]
    }
    if {[catch {model::write_terms $place $locks $terms} message]} {
        fail "model stage: $message"
    }
}

# the terms of the loop as built at one N's lock point: the ring's lag, the admittance of vc and
# the pump's gain near lock
proc model_term {stage ratio lock} {
    global folder includes vdd
    set place [file join $folder $stage]
    set runs [file join $place terms]
    set vc [dict get $lock vc]
    set ring_tau_ns [ring_lag [file join $stage terms lag_n$ratio] [dict get $lock band] $vc \
        $model::lag_settle $model::lag_window]
    if {[catch {model::admittance $runs admittance_n$ratio $includes $vdd $lock $ratio $place} admittance]} {
        fail "model stage: admittance of vc at N = $ratio: $admittance (logs in [file join $runs admittance_n$ratio])"
    }
    if {[catch {charge::gain_near_lock $runs $includes $vdd $vc [dict get $lock trim] gain_n$ratio} gain]} {
        fail "model stage: gain near lock at N = $ratio: $gain (logs in [file join $runs gain_n$ratio])"
    }
    return [dict merge $admittance $gain [dict create ring_tau_ns $ring_tau_ns]]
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

# an open-loop run: the first fb edge after open_cycles reference cycles, the run's time points
# and its length; extra is added to its control lines
proc open_run {name level title {extra ""}} {
    global open_cycles fref half band vstart
    set period [expr {1.0 / $fref}]
    set earliest [expr {$open_cycles * $period + 5e-9}]
    set stop [expr {$earliest + $period + 5e-9}]
    set control "meas tran closing when v(fb)=$half rise=1 td=[number $earliest]\nprint closing\nrusage all$extra"
    set text [simulate $name $title [loop_bench $level $band $vstart 0 "" $stop $control]]
    set closing [need [log_figures $text] closing "open-loop run $name"]
    return [list $closing [rusage_figure $text {Transient timepoints} "Transient timepoints"] $stop]
}

# a closed-loop run from opening to stop, which records loop.txt; it fails when fb's closing edge
# has moved from the open run's. Returns the log and the reference's lag behind that edge in ps.
proc closed_run {name title level reference opening stop closing extra} {
    global half band vstart
    set control "meas tran closing_fb when v(fb)=$half rise=1 td=[number $opening]
meas tran closing_ref when v(ref)=$half rise=1 td=[number $opening]
print closing_fb closing_ref
rusage all
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(fb) v(xpll.vc) v(clk0) i(vsup)$extra"
    set text [simulate $name $title [loop_bench $level $band $vstart $reference $opening $stop $control]]
    set figures [log_figures $text]
    set repeat [expr {[need $figures closing_fb "$name run"] - $closing}]
    if {abs($repeat) > 5e-12} {
        fail [format "fb's closing edge moved by %.2f ps from the open-loop run" [expr {$repeat * 1e12}]]
    }
    set lag_ps [expr {([need $figures closing_ref "$name run"] - [need $figures closing_fb "$name run"]) * 1e12}]
    return [list $text $lag_ps]
}

# figures of the locked window, printed under the names of renamed (to "" for none)
proc loop_measure {record opening renamed} {
    global fref fout kvco vdd long
    set command [list python3 -m measure loop --data $record \
        --fref $fref --fout $fout --close [number $opening] --open [number [expr {3 / $fref}]] \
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
        if {[dict exists $renamed $name]} {
            set name [dict get $renamed $name]
        }
        if {$name ne ""} {
            figure $name [number $value]
        }
    }
    if {$refused} {
        note [lindex [lsearch -inline -all [split $output \n] "*refused*"] end]
    }
    return $measured
}

# options of python3 -m model for the loop as built, joined by = as for loop_measure
proc term_options {terms} {
    return [lmap {name value} $terms {string cat --$name= $value}]
}

# the model on the same start as the run in folder name: phase and frequency offsets, band, trim,
# the pump's charge and the terms of the loop as built that the model at the lock point took; it is
# asked for two cycles more, because its last reference edge can end the run before fb's
proc model_agreement {name opening lag_ps measured} {
    global folder ratio band trim long as_built vdd
    if {![dict size $long]} {
        return
    }
    set steps [file join $folder $name model_step.txt]
    set command [list python3 -m model step --params [file join $folder model model.json] --ratio $ratio \
        --band $band --trim $trim --offset-ppm=[number [need $measured offset_ppm "loop measure"]] \
        --lag-ps=[number $lag_ps] --charge-fc=[number [dict get $long final_fc]] {*}[term_options $as_built] \
        --cycles [expr {int([need $measured closed_cycles "loop measure"]) + 2}] --out $steps]
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "python3 -m model step failed: $output"
    }
    set command [list python3 -m measure agreement --data [file join $folder $name loop.txt] \
        --model $steps --close [number $opening] --vdd $vdd]
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "python3 -m measure agreement failed: $output"
    }
    foreach {figure_name value} [log_figures $output] {
        figure $figure_name [number $value]
    }
}

# the ring, its bias and divider at vc: started by the kick and run for prep_settle, then run on
# from that state to the instant whose next fb edge is as far off as the one that would follow
# the settling run's last fb edge, where its node voltages go to prepared.ic. Its next fb edge
# is taken a period after its last, the period timed from the two edges before. Returns the
# two runs' CPU seconds.
proc prepare_ring {name band vc last_fb stop} {
    global folder fref step half prep_settle
    set delay [fb_delay $last_fb $stop]
    set period [expr {1.0 / $fref}]
    # fb's wire load in bowfin_pll
    set pins "[band_pins $band]\ncfb fb 0 15f\n"
    set body "[ring_circuit "vcontrol vc 0 [number $vc]" "v(clk0) v(fb)"]$pins"
    set from [number [expr {$prep_settle - 2.5 * $period}]]
    append body ".control
tran [number $step] [number $prep_settle] 0 [number $step]
meas tran fb_a when v(fb)=$half rise=1 td=$from
meas tran fb_b when v(fb)=$half rise=2 td=$from
meas tran last_fb when v(fb)=$half rise=last
print fb_a fb_b last_fb
rusage all
wrnodev settled.ic
quit
.endc
"
    set text [simulate [file join $name settle] "bowfin-pll ring, bias and divider at the settled vc, band $band" $body]
    set figures [log_figures $text]
    set ring_period [expr {[need $figures fb_b "prepared ring"] - [need $figures fb_a "prepared ring"]}]
    if {abs($ring_period * $fref - 1) > 0.01} {
        fail [format "prepared ring: fb's period is %.4f ns at the settled vc, not within 1%% of the reference's" \
            [expr {$ring_period * 1e9}]]
    }
    set next [expr {[need $figures last_fb "prepared ring"] + $ring_period - $prep_settle}]
    set more [prep_more $next $delay $ring_period]
    set start [ic_lines [node_voltages [file join $folder $name settle settled.ic]]]
    set body "[ring_circuit "vcontrol vc 0 [number $vc]" "v(clk0) v(fb)" 0]$pins$start\n"
    append body ".control
tran [number $step] [number $more] 0 [number $step]
rusage all
wrnodev prepared.ic
quit
.endc
"
    set cpu [analysis_seconds $text]
    set text [simulate $name "bowfin-pll ring, bias and divider run on to the cut, band $band" $body]
    return [expr {$cpu + [analysis_seconds $text]}]
}

# how much longer the prepared ring runs, when its next fb edge is next away, the cut wants
# it delay away and fb's period is period; at least a nanosecond, so the restart from node
# voltages settles
proc prep_more {next delay period} {
    set more [expr {$next - $delay}]
    while {$more < 1e-9} {
        set more [expr {$more + $period}]
    }
    return $more
}

# an .ic on a node of the loop that the cycles' deck lacks means the two decks name it apart
proc missing_nodes {text name} {
    foreach {- node} [regexp -all -inline -nocase {IC on non-existent node - (\S+),} $text] {
        if {[string match -nocase xpll.* $node] || [prepared_node [string tolower $node]] ne ""} {
            fail "$name run: the settled state names node $node, which its deck lacks"
        }
    }
}

proc note {message} {
    puts stderr "loop.tcl: $message"
}

# ports of every subcircuit of a netlist text, in lower case and without parameters
proc subckt_ports {text} {
    set found [dict create]
    foreach card [spice::cards $text] {
        set words [regexp -all -inline {\S+} $card]
        if {[lindex $words 0] eq ".subckt"} {
            dict set found [lindex $words 1] [lmap word [lrange $words 2 end] {
                expr {[string first = $word] < 0 ? $word : [continue]}
            }]
        }
    }
    return $found
}

# the cards of subcircuit cell among lines, each as the numbers of its lines, its .subckt first
proc subckt_cards {lines cell path} {
    set cards {}
    set inside 0
    set index -1
    foreach line $lines {
        incr index
        regsub {\s\$.*} [string tolower $line] "" code
        set first [lindex [regexp -all -inline {\S+} $code] 0]
        if {$first eq "" || [string match {\**} $first]} {
            continue
        }
        if {[string match +* $first]} {
            if {$inside == 1} {
                lset cards end [linsert [lindex $cards end] end $index]
            }
            continue
        }
        if {!$inside && $first eq ".subckt" && [lindex [regexp -all -inline {\S+} $code] 1] eq $cell} {
            set inside 1
        }
        if {$inside != 1} {
            continue
        }
        if {$first eq ".ends"} {
            return $cards
        }
        lappend cards [list $index]
    }
    fail "$path: no subcircuit $cell ended by .ends"
}

# the words of a card, in lower case and without its comments or continuation marks
proc card_words {lines card} {
    set words {}
    foreach index $card {
        regsub {\s\$.*} [string tolower [lindex $lines $index]] "" code
        lappend words {*}[regexp -all -inline {[^\s+]\S*} $code]
    }
    return $words
}

# a netlist line as its code and its trailing $ comment
proc code_and_comment {line} {
    if {[regexp -indices {\s\$} $line where]} {
        return [list [string range $line 0 [expr {[lindex $where 0] - 1}]] [string range $line [lindex $where 0] end]]
    }
    return [list $line ""]
}

# lines with the one vdd among the code of a card's lines replaced by nets
proc replace_vdd {lines card nets what} {
    set count 0
    foreach index $card {
        lassign [code_and_comment [lindex $lines $index]] line comment
        incr count [regsub -all -nocase {\mvdd\M} $line [join $nets] line]
        lset lines $index $line$comment
    }
    if {$count != 1} {
        fail "$what: vdd appears $count times, so its supply can't be told"
    }
    return $lines
}

# the text of path with subcircuit cell changed so that the vdd pin of every instance goes to
# the nets that supplies gives for the instance's subcircuit, and those nets, in the order of
# their instances, take the place of vdd among the cell's ports; ports gives the ports of every
# subcircuit that cell takes. Returns the text and the nets.
proc supply_copy {path cell ports supplies} {
    set lines [split [spice::read_file $path] "\n"]
    set cards [subckt_cards $lines $cell $path]
    set nets {}
    foreach card [lrange $cards 1 end] {
        set words [card_words $lines $card]
        set name [lindex $words 0]
        set what "$path: $name in $cell"
        if {![string match x* $name]} {
            if {"vdd" in $words} {
                fail "$what stays on the common vdd"
            }
            continue
        }
        set plain [lmap word $words {expr {[string first = $word] < 0 ? $word : [continue]}}]
        set model [lindex $plain end]
        set nodes [lrange $plain 1 end-1]
        if {![dict exists $supplies $model]} {
            fail "$what: $model belongs to no block, so it would stay on the common vdd"
        }
        if {![dict exists $ports $model] || [set pin [lsearch -exact [dict get $ports $model] vdd]] < 0} {
            fail "$what: $model has no vdd port, so the supply of $name can't be found"
        }
        if {[llength $nodes] != [llength [dict get $ports $model]]} {
            fail "$what: [llength $nodes] nodes for the [llength [dict get $ports $model]] ports of $model"
        }
        if {[lindex $nodes $pin] ne "vdd"} {
            fail "$what: the vdd pin of $model is on [lindex $nodes $pin], not on vdd"
        }
        set lines [replace_vdd $lines $card [dict get $supplies $model] $what]
        foreach net [dict get $supplies $model] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    if {![llength $nets]} {
        fail "$path: no instance in $cell has a supply"
    }
    set lines [replace_vdd $lines [lindex $cards 0] $nets "$path: the ports of $cell"]
    foreach card [subckt_cards $lines $cell $path] {
        if {"vdd" in [card_words $lines $card]} {
            fail "$path: [lindex [card_words $lines $card] 0] in $cell is left on the common vdd"
        }
    }
    return [list [join $lines "\n"] $nets]
}

# copies of bowfin_clockgen and bowfin_pll in folder, each block on a supply net of its own;
# returns the nets in the order of bowfin_pll's ports
proc power_copies {folder netlist} {
    global root power_blocks
    set sources {}
    foreach cell {bowfin_clockgen bowfin_pll} {
        lappend sources $cell [file join $root spice $cell.spice]
    }
    set ports [subckt_ports [join [lmap path [concat $netlist [dict values $sources]] {spice::read_file $path}] "\n"]]
    set supplies [dict create]
    dict for {cell block} $power_blocks {
        dict set supplies $cell [list vdd_$block]
    }
    dict for {cell path} $sources {
        lassign [supply_copy $path $cell $ports $supplies] text nets
        dict set supplies $cell $nets
        write_file [file join $folder [file tail $path]] "* generated by scripts/loop.tcl --stage power from\
spice/[file tail $path], every block's vdd on a net of its own\n$text"
    }
    return [dict get $supplies bowfin_pll]
}

# the text of path with net, a node inside subcircuit cell, added as the cell's last port
proc port_copy {path cell net} {
    set lines [split [spice::read_file $path] "\n"]
    set cards [subckt_cards $lines $cell $path]
    if {$net in [dict get [subckt_ports [join $lines "\n"]] $cell]} {
        fail "$path: $net is a port of $cell already"
    }
    set used 0
    foreach card [lrange $cards 1 end] {
        if {$net in [lrange [card_words $lines $card] 1 end]} {
            set used 1
            break
        }
    }
    if {!$used} {
        fail "$path: no instance or device of $cell is on $net"
    }
    set index [lindex $cards 0 end]
    lassign [code_and_comment [lindex $lines $index]] code comment
    lset lines $index "[string trimright $code] $net$comment"
    return [join $lines "\n"]
}

# half a unit in the last of the six significant digits that python3 -m measure prints
proc rounding {value} {
    if {$value == 0} {
        return 0
    }
    return [expr {0.5 * 10 ** (floor(log10(abs($value))) - 5)}]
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
set whole 0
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
        --whole { set whole 1 }
        default { usage }
    }
}
if {$stage ni {"" gain noise model curves power supply}} {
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
    bench_seconds
    exit 0
}

# the band found at each supply of the specification's range, held while the supply moves
if {$stage eq "supply"} {
    if {[llength $models] || $whole} {
        fail "the supply stage runs the ring on transistors alone, so --model and --whole do not apply"
    }
    set ring_settle $model::ring_settle
    set ring_cycles $model::ring_cycles
    set tables [supply_points [file join $folder supply] $supply_range ring_points]
    set arguments {}
    dict for {supply path} $tables {
        lappend arguments [number $supply]=$path
    }
    foreach {name value} [model_command supply --points {*}$arguments] {
        figure $name $value
    }
    bench_seconds
    exit 0
}

# each block's supply power in the whole loop on transistors, closed in lock at N = 8
if {$stage eq "power"} {
    if {[llength $models] || $whole} {
        fail "the power stage runs the whole loop on transistors, so --model and --whole do not apply"
    }
    set lock [dict get [find_lock_points [file join $folder lock] $ratio ring_points 0] $ratio]
    dict with lock {
        set vstart $vc
    }
    figure band $band
    figure trim $trim
    figure cal_fail $cal_fail
    figure calibration_difference $difference
    figure vc_start [number $vstart]

    # supply sources, one a block
    set nets [power_copies $folder $netlist]
    set supplies {}
    set blocks {}
    foreach net $nets {
        set block [string range $net 4 end]
        lappend supplies vsup_$block $net
        lappend blocks $block
    }

    # the deck on one supply with enable low, for fb's closing edge
    set period [expr {1.0 / $fref}]
    set half [expr {$vdd / 2}]
    set level [list "" bowfin_pll]
    lassign [open_run open $level "bowfin-pll loop on one supply with enable held low, band $band, trim $trim" \
        "\nset wr_singlescale\nset wr_vecnames\nwrdata open.txt v(fb) i(vsup)"] closing open_points open_stop
    set open_text [spice::read_file [file join $folder open run.log]]
    figure open_cpu_seconds [number [analysis_seconds $open_text]]
    figure open_time_points $open_points

    # the closed loop on the copies, the reference's crossing on fb's closing edge
    set lag 0
    lassign [closing_times $closing] opening reference
    set stop [expr {$closing + ($power_settle + $power_cycles - 0.25) * $period}]
    set includes ".include $header\n.include $netlist\n.include [file join $folder bowfin_clockgen.spice]\n.include\
[file join $folder bowfin_pll.spice]"
    set control "meas tran closing_fb when v(fb)=$half rise=1 td=[number $opening]
print closing_fb
rusage all
set wr_singlescale
set wr_vecnames
wrdata supplies.txt v(ref) v(fb) v(xpll.vc) v(clk0) [join [lmap {source net} $supplies {string cat "i($source)"}]]"
    set title "bowfin-pll closed loop with a supply for each block, N = $ratio, band $band, trim $trim"
    set text [simulate closed $title [loop_bench $level $band $vstart $reference $opening $stop $control "" $supplies]]
    set repeat [expr {[need [log_figures $text] closing_fb "closed run"] - $closing}]
    if {abs($repeat) > 5e-12} {
        fail [format "fb's closing edge moved by %.2f ps from the run on one supply" [expr {$repeat * 1e12}]]
    }
    figure power_cpu_seconds [number [analysis_seconds $text]]
    figure power_time_points [rusage_figure $text {Transient timepoints} "Transient timepoints"]
    figure power_simulated_us [number [expr {$stop * 1e6}]]

    # each block's power over the last cycles, and the deck on one supply before closing
    set command [list python3 -m measure power --data [file join $folder closed supplies.txt] --fref $fref \
        --fout $fout --cycles $power_cycles --vdd $vdd --one-supply [file join $folder open open.txt] \
        --before [number $opening] --compare-cycles $power_compare]
    foreach {source net} $supplies block $blocks {
        lappend command --block $block=i($source)
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "python3 -m measure power failed: $output"
    }
    set measured [log_figures $output]
    foreach {name value} $measured {
        figure $name [number $value]
    }

    # the blocks add up to the total within the printed digits
    set total [need $measured power_mw "measure power"]
    set sum 0
    set slack [rounding $total]
    set lines [list "# generated by tclsh scripts/loop.tcl [join $argv]: the supply power of each block in the\
closed loop on transistors at N = $ratio, cells from $netlist, averaged over the last $power_cycles of\
[expr {$power_settle + $power_cycles}] reference cycles after closing" \
        "# lock point: band $band, trim $trim, vc [number $vstart] V"]
    foreach block $blocks {
        set value [need $measured power_${block}_mw "measure power"]
        set sum [expr {$sum + $value}]
        set slack [expr {$slack + [rounding $value]}]
        lappend lines "power_${block}_mw = [number $value]"
    }
    if {abs($sum - $total) > $slack} {
        fail [format "the blocks add up to %.6g mW and their summed current to %.6g mW" $sum $total]
    }
    lappend lines "power_mw = [number $total]"
    write_file [file join $folder power.txt] "[join $lines \n]\n"
    bench_seconds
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

    # the model bench's noise runs need only the lock point, so they run beside each N's terms as
    # chains of their own. The model bench runs its noise part only where a binding row reads the
    # jitter, because signoff reruns the whole bench at every corner for a fault in the gain rows
    set judged [spice::row_corners model.jitter_ps]
    set noise [expr {$stage eq "noise" || ($stage eq "model" && $corner in $judged)}]
    set others {}
    if {$noise} {
        set others [model::noise_chains $place $includes $vdd [dict get $locks $ratio]]
    }
    model_terms $stage $locks $others
    set terms_seconds 0
    set noise_seconds 0
    dict for {name seconds} $spice::seconds {
        if {[string match noise_* $name]} {
            set noise_seconds [expr {$noise_seconds + $seconds}]
        } else {
            set terms_seconds [expr {$terms_seconds + $seconds}]
        }
    }
    figure terms_cpu_seconds [format %.1f $terms_seconds]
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
        figure gain_cpu_seconds [format %.1f [expr {[spice::child_seconds] - $cpu_start - $noise_seconds}]]
    }
    if {$noise} {
        set noise_start [spice::child_seconds]
        if {[catch {model::noise_figures $place $vdd $corner} output]} {
            fail "noise stage at $corner: $output (logs in $place)"
        }
        model_report $output
        # the noise stage counts its own lock point and terms in its part
        set noise_part [expr {[spice::child_seconds] - ($stage eq "noise" ? $cpu_start : $noise_start - $noise_seconds)}]
        figure noise_cpu_seconds [format %.1f $noise_part]
    } elseif {$stage eq "model"} {
        puts "# noise part not run at $corner: the jitter row is judged at [join $judged {, }] only"
    }
    bench_seconds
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

# the ring's lag behind vc on transistors at the lock band, whether the loop runs whole or takes
# the split, for the model and for the behavioural ring
set ring_tau_ns [ring_lag [file join lock lag] $band $vstart]
figure ring_tau_ns [number $ring_tau_ns]
set level [pll_level $models $fring $kvco $vstart [expr {$ring_tau_ns * 1e-9}]]

# the pump's settling, final charge, capacitance at vc and gain near lock at the lock point and trim
set long {}
set as_built {}
if {"pump" in $models} {
    note "behavioural pump, so no long case of the transistor pump, no spe_icp_fc and no agreement_pct, and the\
model at the lock point takes Icp, the filter's C2 and no lag of the ring"
    set tau_pump 0
} else {
    set long [pump_long_case $vstart $trim]
    set tau_pump [expr {[dict get $long tau_ns] * 1e-9}]
    figure tau_pump_ns [number [dict get $long tau_ns]]
    figure charge_final_fc [number [dict get $long final_fc]]
    figure gain_near_lock_ua [number [dict get $long icp_ua]]
    figure charge_offset_ps [number [charge_offset_ps [dict get $long final_fc] [dict get $long icp_ua]]]
    set vc_capacitance_pf [expr {[dict get $long cvc_f] * 1e12}]
    figure vc_capacitance_pf [number $vc_capacitance_pf]
    set as_built [dict create ring-tau-ns [number $ring_tau_ns] vc-capacitance-pf [number $vc_capacitance_pf] \
        gain-ua [number [dict get $long icp_ua]]]
}

# the model at that point, on the loop as built, for the run length and the step
set model [model_figures $lock $as_built]
set tau_model [expr {[dict get $model tau_slow_us] * 1e-6}]
figure model_icp_ua [number [dict get $model icp_ua]]
figure tau_model_us [number [dict get $model tau_slow_us]]

# closed-loop length, fixed before running
set run [run_length $tau_model $tau_pump]
figure run_us [number [expr {$run * 1e6}]]

# the split is decided before running: the whole loop takes at least one time point a step over
# its run, and where that floor is within the budget the open run on transistors (enable low)
# gives the time points a simulated microsecond, which times the run gives the expected points
set period [expr {1.0 / $fref}]
set half [expr {$vdd / 2}]
set budget [point_budget $corner]
figure point_budget $budget
set floor [expr {int(ceil($run / $step))}]
figure floor_points $floor
set reasons [split_reasons $run $tau_model $tau_pump $floor $budget 1]
if {![llength $reasons] || $whole || [llength $models]} {
    lassign [open_run open $level "bowfin-pll loop with enable held low"] closing open_points open_stop
    lassign [closing_times $closing] opening reference
    set expected [expected_points $open_points $open_stop [expr {$opening + $run}]]
    figure open_points_per_us [number [expr {$open_points / ($open_stop * 1e6)}]]
    figure expected_points $expected
    set reasons [split_reasons $run $tau_model $tau_pump $expected $budget]
}
foreach reason $reasons {
    puts "# $reason"
}
set split [expr {[llength $reasons] && !$whole && ![llength $models]}]
if {[llength $reasons] && !$split} {
    puts "# the whole loop runs all the same: [expr {$whole ? "--whole was given" : "blocks from the behavioural deck"}]"
}
figure split $split

if {!$split} {
    # closed loop: enable 5 ns ahead of that fb edge, the reference lag after it
    set stop [expr {$opening + $run}]
    lassign [closed_run loop "bowfin-pll closed loop, N = $ratio, band $band, trim $trim" $level \
        $reference $opening $stop $closing ""] text lag_ps
    figure closing_lag_ps [number $lag_ps]
    figure cpu_seconds [number [analysis_seconds $text]]
    figure time_points [rusage_figure $text {Transient timepoints} "Transient timepoints"]
    figure simulated_us [number [expr {$stop * 1e6}]]
    set measured [loop_measure [file join $folder loop loop.txt] $opening {}]
    model_agreement loop $opening $lag_ps $measured
    bench_seconds
    exit 0
}

# the split of the specification: the settling run, on the ring and divider of the behavioural
# deck fitted at this corner and every other block on transistors, then the cycles on transistors
# alone from its end
puts "# split: lock_error_ps, spe_ps, spe_icp_fc, charge_agreement_pct and agreement_pct come from the settling\
run (folder settling), whose ring and divider are the behavioural deck's fitted at this corner (fring, kvco, vc\
and ring_tau_ns above); spur_dbc, spur_vc_dbc, power_mw and cycles_* come from the $split_cycles reference cycles\
on transistors alone (folders cycles and stepped)"
set settling_level [pll_level clockgen $fring $kvco $vstart [expr {$ring_tau_ns * 1e-9}] 0]
lassign [open_run settling_open $settling_level "bowfin-pll loop with the behavioural ring and divider, enable held low"] \
    settling_closing
lassign [closing_times $settling_closing] opening reference
set stop [split_stop $reference $opening $run]
lassign [closed_run settling "bowfin-pll closed loop with the behavioural ring and divider, N = $ratio, band $band,\
trim $trim" $settling_level $reference $opening $stop $settling_closing \
    "\nmeas tran last_fb when v(fb)=$half rise=last\nprint last_fb\nwrnodev settled.ic"] text lag_ps
set last_fb [need [log_figures $text] last_fb "settling run"]
figure closing_lag_ps [number $lag_ps]
figure settling_cpu_seconds [number [analysis_seconds $text]]
figure settling_time_points [rusage_figure $text {Transient timepoints} "Transient timepoints"]
figure settling_simulated_us [number [expr {$stop * 1e6}]]
# the behavioural ring's clk0 is exact only at its crossings, and its supply current is a fixed
# stand-in, so only the spur from vc's ripple is kept, as a diagnostic
set measured [loop_measure [file join $folder settling loop.txt] $opening \
    {spur_dbc "" spur_vc_dbc settling_spur_vc_dbc power_mw ""}]
model_agreement settling $opening $lag_ps $measured

# the ring, its bias and divider at the settled vc, cut where the next fb edge is as far off as
# the settling run's would be
set settled [node_voltages [file join $folder settling settled.ic]]
if {![dict exists $settled xpll.vc]} {
    fail "settling run: no node voltage of xpll.vc"
}
set vc_settled [dict get $settled xpll.vc]
figure vc_settled [number $vc_settled]
figure prep_cpu_seconds [number [prepare_ring prep $band $vc_settled $last_fb $stop]]
set prepared [node_voltages [file join $folder prep prepared.ic]]
set start [split_start $settled $prepared]

# the cycles on transistors: the reference where the settling run left it, and split_step later,
# the two runs side by side
set first [expr {$period - $split_cut}]
set cycles_stop [expr {$first + $split_cycles * $period}]
set chains {}
foreach {name shift} [list cycles 0 stepped $split_step] {
    set control "rusage all\nset wr_singlescale\nset wr_vecnames\nwrdata cycles.txt v(ref) v(fb) v(xpll.vc) v(clk0) i(vsup)"
    lappend chains $name {} [list simulate $name "bowfin-pll on transistors from the settled state, reference\
[number [expr {$shift * 1e12}]] ps later, N = $ratio, band $band, trim $trim" \
        [loop_bench $level $band $vstart [expr {$first + $shift}] "" $cycles_stop $control $start]]
}
set texts [beside $chains]
set cpu 0
set points 0
foreach name {cycles stepped} {
    set text [dict get $texts $name]
    missing_nodes $text $name
    set cpu [expr {$cpu + [analysis_seconds $text]}]
    incr points [rusage_figure $text {Transient timepoints} "Transient timepoints"]
}
figure cycles_cpu_seconds [number $cpu]
figure cycles_time_points $points
set command [list python3 -m measure cycles --data [file join $folder cycles cycles.txt] \
    --stepped [file join $folder stepped cycles.txt] --fref $fref --fout $fout --kvco [number $kvco] \
    --cycles $split_cycles --vdd $vdd]
if {[catch {exec {*}$command 2>@1} output]} {
    fail "python3 -m measure cycles failed: $output"
}
foreach {name value} [log_figures $output] {
    figure $name [number $value]
}
bench_seconds

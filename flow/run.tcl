#!/usr/bin/env tclsh

# The stock flow's make lvs is left out, because its sky130hd deck can't read
# a resistor of the cells' CDL. KLayout's DRC of the final GDS runs instead.

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # corner, the flow's Liberty variable, extraction rules of the kit
    variable corners {
        slow SLOW_LIB_FILES max
        fast FAST_LIB_FILES min
    }
}

proc flow::fail {message} {
    return -code error -errorcode FLOW $message
}

proc flow::count {text where} {
    if {![string is integer -strict $text] || $text < 0} {
        fail "$where: '$text' is not a count"
    }
    return $text
}

# make's print-NAME lines

proc flow::variables {text names where} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Z_]+): (.*)$} $line -> name value] && $name in $names} {
            dict set found $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $found $name] || [dict get $found $name] eq ""} {
            fail "$where: the flow gives no $name"
        }
    }
    return $found
}

# timing of one corner, from the session that the timing script runs

proc flow::slacks {text corner where} {
    set found [dict create]
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^worst slack (max|min) (\S+)$} $line -> kind value]} {
            set name [expr {$kind eq "max" ? "setup" : "hold"}]
            if {[dict exists $found $name]} {
                fail "$where: $name slack at $corner is given twice"
            }
            dict set found $name [spice::number $value "$where: $name slack at $corner"]
        } elseif {[regexp {^Warning: There (?:is|are) (\S+) (.*)\.$} $line -> value problem]} {
            dict lappend found problems "[count $value "$where: $problem"] $problem"
        } elseif {$line eq "timing checked"} {
            set ended 1
        }
    }
    foreach name {setup hold} {
        if {![dict exists $found $name]} {
            fail "$where: no $name slack at $corner"
        }
    }
    if {!$ended} {
        fail "$where: the timing session at $corner did not finish"
    }
    if {![dict exists $found problems]} {
        dict set found problems {}
    }
    return $found
}

proc flow::timing {out results sdc corner liberty rules} {
    set script [file join $out timing_$corner.tcl]
    spice::write_file $script [string map [list @DB@ [file join $results 6_final.odb] @LIB@ $liberty \
        @RULES@ $rules @SPEF@ [file join $out $corner.spef] @SDC@ $sdc \
        @PATHS@ [file join $out paths_$corner.txt]] {
read_db @DB@
read_liberty @LIB@

# the kit's own rules for this corner, not the flow's nominal ones
define_process_corner -ext_model_index 0 corner
extract_parasitics -ext_model_file @RULES@
write_spef @SPEF@
read_spef @SPEF@

set ::clock_tree_built 1
read_sdc @SDC@
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -format full_clock_expanded > @PATHS@
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -format full_clock_expanded >> @PATHS@
puts "timing checked"
}]
    set log [file join $out timing_$corner.log]
    return [slacks [spice::logged $log openroad -no_init -no_splash -threads 1 -exit $script] $corner $log]
}

# least slack of each kind over the corners, and every corner's constraint problems

proc flow::worst {timings} {
    if {![dict size $timings]} {
        fail "no corner was timed"
    }
    set worst [dict create problems 0]
    dict for {corner figures} $timings {
        foreach name {setup hold} {
            set value [dict get $figures $name]
            if {![dict exists $worst $name] || $value < [dict get $worst $name]} {
                dict set worst $name $value
            }
        }
        foreach problem [dict get $figures problems] {
            dict incr worst problems [lindex $problem 0]
        }
    }
    return $worst
}

# the router's and the antenna check's counts

proc flow::metric {metrics name where} {
    if {![dict exists $metrics $name]} {
        fail "$where: no metric $name"
    }
    return [dict get $metrics $name]
}

proc flow::json {text where} {
    package require json
    if {[catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        fail "$where: not a metrics report"
    }
    return $metrics
}

proc flow::route_counts {text where} {
    set metrics [json $text $where]
    dict create \
        route_drc [count [metric $metrics detailedroute__route__drc_errors $where] $where] \
        antenna_nets [count [metric $metrics detailedroute__antenna__violating__nets $where] $where]
}

# KLayout's report database, one item a violation

proc flow::drc_items {text where} {
    if {![regexp {<report-database>.*<items>(.*)</items>\s*</report-database>\s*$} $text -> items]} {
        fail "$where: not a whole KLayout report database"
    }
    return [regexp -all {<item>} $items]
}

proc flow::design {text where} {
    set metrics [json $text $where]
    set cells [count [metric $metrics finish__design__instance__count__stdcell $where] $where]
    set taps [count [metric $metrics finish__design__instance__count__class:tap_cell $where] $where]
    dict create \
        cells [expr {$cells - $taps}] \
        cell_area_um2 [spice::number [metric $metrics finish__design__instance__area__stdcell $where] $where] \
        die_area_um2 [spice::number [metric $metrics finish__design__die__area $where] $where]
}

proc flow::main {argv} {
    variable root
    variable corners
    if {![info exists ::env(FLOW_HOME)]} {
        fail "FLOW_HOME is not set"
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set out $::env(SIGNOFF_DIR)
    } else {
        set out [file join $root build/flow]
    }
    foreach {option value} $argv {
        switch -- $option {
            --out { set out $value }
            default { fail "unknown option '$option'" }
        }
    }
    set out [file normalize $out]
    file mkdir $out

    set make [list make -C $out -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow/config.mk] BOWFIN_ROOT=$root WORK_HOME=$out NUM_CORES=1]
    set names {RESULTS_DIR LOG_DIR REPORTS_DIR SDC_FILE SLOW_LIB_FILES FAST_LIB_FILES}
    set paths [variables [spice::logged [file join $out variables.log] {*}$make {*}[lmap name $names {list print-$name}]] \
        $names "make print"]
    foreach name {RESULTS_DIR LOG_DIR REPORTS_DIR} {
        file delete -force [dict get $paths $name]
    }

    # the stock flow, then DRC of its GDS
    spice::logged [file join $out flow.log] {*}$make finish drc
    set results [dict get $paths RESULTS_DIR]
    set logs [dict get $paths LOG_DIR]
    set reports [dict get $paths REPORTS_DIR]
    foreach path [list [file join $results 6_final.gds] [file join $results 6_final.odb]] {
        if {![file exists $path]} {
            fail "$path: the flow left no such file"
        }
    }

    set rules [file join $::env(PDK_ROOT) sky130A/libs.tech/openlane]
    set timings [dict create]
    foreach {corner variable extremum} $corners {
        set liberty [dict get $paths $variable]
        if {[llength $liberty] != 1} {
            fail "$variable holds more than one Liberty"
        }
        dict set timings $corner [timing $out $results [dict get $paths SDC_FILE] $corner $liberty \
            [file join $rules rules.openrcx.sky130A.$extremum.calibre]]
    }
    dict for {corner figures} $timings {
        foreach name {setup hold} {
            puts "${name}_slack_${corner}_ns = [format %.4f [dict get $figures $name]]"
        }
        foreach problem [dict get $figures problems] {
            puts "constraint $corner: [lrange $problem 1 end] ([lindex $problem 0])"
        }
    }
    set worst [worst $timings]
    puts "setup_slack_ns = [format %.4f [dict get $worst setup]]"
    puts "hold_slack_ns = [format %.4f [dict get $worst hold]]"
    puts "constraint_problems = [dict get $worst problems]"

    set route [route_counts [spice::read_file [file join $logs 5_2_route.json]] 5_2_route.json]
    set drc [drc_items [spice::read_file [file join $reports 6_drc.lyrdb]] 6_drc.lyrdb]
    puts "route_drc = [dict get $route route_drc]"
    puts "antenna_nets = [dict get $route antenna_nets]"
    puts "gds_drc = $drc"
    puts "violations = [expr {[dict get $route route_drc] + [dict get $route antenna_nets] + $drc}]"

    dict for {name value} [design [spice::read_file [file join $logs 6_report.json]] 6_report.json] {
        puts "$name = $value"
    }
    puts "bench_cpu_seconds = [format %.1f [spice::child_seconds]]"
}

source [file join $flow::root scripts spice.tcl]

if {[info exists ::flow_procedures_only]} return

spice::command flow flow::main $argv

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
set ::charge_procedures_only 1
source [file join $root scripts charge.tcl]
unset ::charge_procedures_only

# crossings of the specification's ranges; the first two keep their process corner's R and C
set crossings {
    slow_cold {process ss vdd 1.71 temp -40 res high cap high}
    fast_hot_low_supply {process ff vdd 1.71 temp 125 res low cap low}
    slow_low_rc {process ss vdd 1.71 temp 125 res low cap low}
    fast_high_rc {process ff vdd 1.89 temp -40 res high cap high}
}
set benches {pump charge vco phases startup_bias startup_ring_latch}
set jobs 2
# the charge cases run at the trim register's reset value, since no lock point is searched here
set reset_trim 24

proc usage {} {
    puts stderr "usage: tclsh scripts/crossings.tcl \[--out DIR\] \[--crossing NAME\] \[--bench NAME\]..."
    exit 2
}

# a bench deck under a crossing's header and every cell, as scripts/run_deck.tcl builds it
proc run_deck {folder header name vdd} {
    global root
    set kept {}
    foreach line [lrange [split [spice::read_file [file join $root benches $name.sp]] "\n"] 1 end] {
        if {![regexp -nocase {^\s*\.end\s*$} $line]} {
            lappend kept $line
        }
    }
    set place [file join $folder $name]
    file mkdir $place
    set deck [file join $place run.sp]
    # the last .param wins, so the crossing's supply follows the deck's own default
    write_file $deck "* $name at a crossing\n$header[spice::netlist]\n[join $kept \n]\n.param vdd=$vdd\n.end\n"
    return [list $place [spice::run $deck [file join $place run.log]]]
}

proc measure {args} {
    if {[catch {exec python3 -m measure {*}$args 2>@1} output]} {
        error "python3 -m measure [lindex $args 0] failed: $output"
    }
    return [log_figures $output]
}

# figures of one bench at one crossing
proc bench_figures {bench folder header includes vdd} {
    global reset_trim
    switch -- $bench {
        pump - startup_bias - startup_ring_latch {
            lassign [run_deck $folder $header $bench $vdd] place text
            return [log_figures $text]
        }
        vco {
            lassign [run_deck $folder $header vco $vdd] place text
            return [measure vco --log [file join $place run.log]]
        }
        phases {
            lassign [run_deck $folder $header phases $vdd] place text
            return [measure phases --data [file join $place phases.txt] --vdd $vdd]
        }
        charge {
            # the held case at the short cases' five vc, since no lock point is found here
            set place [file join $folder charge]
            lassign [charge::short_cases $place $includes $vdd $reset_trim] cases seconds
            set figures [charge::measure_cases charge $vdd $cases]
            dict set figures short_cpu_seconds $seconds
            lassign [charge::held_cases $place $includes $vdd $reset_trim 0.9] cases seconds
            set figures [dict merge $figures [charge::measure_cases charge-held $vdd $cases]]
            dict set figures held_cpu_seconds $seconds
            return $figures
        }
    }
    error "unknown bench $bench"
}

# one crossing, every bench in turn; figures.txt holds "bench.figure = value" and
# "bench: failed ..." lines
proc run_crossing {name corner out benches} {
    set folder [file normalize [file join $out $name]]
    file mkdir $folder
    set header [spice::header_of $corner]
    write_file [file join $folder header.spice] $header
    write_file [file join $folder cells.spice] [spice::netlist]
    set includes ".include [file join $folder header.spice]\n.include [file join $folder cells.spice]"
    set lines {}
    set failed 0
    foreach bench $benches {
        set started [spice::child_seconds]
        if {[catch {bench_figures $bench $folder $header $includes [dict get $corner vdd]} figures]} {
            lappend lines "$bench: failed: [lindex [split $figures \n] 0]"
            set failed 1
        } else {
            dict for {figure value} $figures {
                lappend lines "$bench.$figure = $value"
            }
        }
        lappend lines "$bench.cpu_seconds = [format %.1f [expr {[spice::child_seconds] - $started}]]"
        write_file [file join $folder figures.txt] "[join $lines \n]\n"
    }
    return $failed
}

set out [file join $root build crossings]
set only {}
set chosen {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    switch -- [lindex $argv $index] {
        --out { set out [file normalize [lindex $argv [incr index]]] }
        --crossing { lappend only [lindex $argv [incr index]] }
        --bench { lappend chosen [lindex $argv [incr index]] }
        default { usage }
    }
}
if {[llength $chosen]} {
    set benches $chosen
}
foreach name $only {
    if {![dict exists $crossings $name]} {
        puts stderr "unknown crossing $name (known: [dict keys $crossings])"
        exit 2
    }
}

# python3 -m measure finds its package from the project's root
cd $root

# a single crossing runs here; otherwise each crossing runs in a child, two at a time
if {[llength $only] == 1} {
    exit [run_crossing $only [dict get $crossings $only] $out $benches]
}
set waiting [expr {[llength $only] ? $only : [dict keys $crossings]}]
set running 0
set failed 0
proc finished {channel name} {
    global running failed
    if {![eof $channel]} {
        read $channel
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        set failed 1
    }
    puts "$name done"
    incr running -1
}
while {[llength $waiting] || $running} {
    while {$running < $jobs && [llength $waiting]} {
        set waiting [lassign $waiting name]
        set command [list tclsh [file join $root scripts crossings.tcl] --out $out --crossing $name]
        foreach bench $benches {
            lappend command --bench $bench
        }
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $channel $name]
        incr running
    }
    vwait running
}
foreach name [dict keys $crossings] {
    set path [file join $out $name figures.txt]
    if {[file exists $path]} {
        puts "== $name [dict get $crossings $name]"
        puts -nonewline [spice::read_file $path]
    }
}
exit $failed

# runs a plain deck outside signoff, at one corner, with every cell's schematic
source [file join [file dirname [info script]] spice.tcl]

proc usage {} {
    puts stderr "usage: tclsh scripts/run_deck.tcl --corner tt|ss|ff \[--out DIR\] \[--seed N\] DECK"
    exit 2
}

set corner ""
set out ""
set seed ""
set deck ""
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        --corner { set corner [lindex $argv [incr index]] }
        --out { set out [lindex $argv [incr index]] }
        --seed { set seed [lindex $argv [incr index]] }
        default {
            if {$deck ne "" || [string match -* $word]} {
                usage
            }
            set deck $word
        }
    }
}
if {$corner eq "" || $deck eq ""} {
    usage
}
if {$out eq ""} {
    set out [file join $spice::root build run [file rootname [file tail $deck]]_$corner]
}

if {[catch {
    set body [spice::read_file $deck]
    # title line and .end of the deck are replaced by ours
    set lines [lrange [split $body "\n"] 1 end]
    set kept {}
    foreach line $lines {
        if {![regexp -nocase {^\s*\.end\s*$} $line]} {
            lappend kept $line
        }
    }
    file mkdir $out
    set path [file join $out run.sp]
    set handle [open $path w]
    puts $handle "* [file tail $deck] at $corner"
    puts -nonewline $handle [spice::header $corner $seed]
    puts $handle [spice::netlist]
    puts $handle [join $kept "\n"]
    # the last .param wins, so the corner's supply follows the deck's own default
    puts $handle ".param vdd=[dict get [spice::corner $corner] vdd]"
    puts $handle ".end"
    close $handle
    set text [spice::run $path [file join $out run.log]]
} message]} {
    puts stderr $message
    exit 1
}
puts $text

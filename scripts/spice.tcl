package provide bowfin_spice 1.0

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable limits [file join $root signoff bowfin.limits.toml]
    variable config [file join $root signoff bowfin.toml]
}

proc spice::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spice::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a figure read from a tool's output, never nan or inf
proc spice::number {text where} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
        || [string match -nocase *inf* $text]} {
        error "$where: '$text' is not a number"
    }
    return $text
}

# a tool's run with its output in log, and the log's tail when it fails
proc spice::logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        if {[file readable $log]} {
            set message [join [lrange [split [read_file $log] \n] end-20 end] \n]
        }
        error "[lindex $args 0] failed, see $log\n$message"
    }
    return [read_file $log]
}

# a driver's command line, its errors printed under its name
proc spice::command {name main argv} {
    if {[catch {$main $argv} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}

# the [[table]] blocks of a TOML text named kind, each from its header to the next one
proc spice::tables {text kind} {
    set found {}
    foreach block [lrange [split [string map {"\[\[" "\x01\[\["} $text] "\x01"] 1 end] {
        if {[string match "\\\[\\\[$kind\\\]\\\]*" $block]} {
            lappend found $block
        }
    }
    return $found
}

# corners of the specification, read from the locked limits
proc spice::corners {{limits ""}} {
    if {$limits eq ""} {
        set limits $spice::limits
    }
    set corners [dict create]
    foreach block [tables [read_file $limits] corner] {
        set entry [dict create res typical cap typical]
        foreach line [split $block "\n"] {
            if {[regexp {^\s*(\w+)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
                dict set entry $key $value
            }
        }
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                error "a corner in $limits has no $key"
            }
        }
        dict set corners [dict get $entry name] $entry
    }
    if {[dict size $corners] == 0} {
        error "no corner found in $limits"
    }
    return $corners
}

# corners at which the binding rows of a figure (bench.name) are judged: each row's corners
# list, else every corner of the limits
proc spice::row_corners {figure {limits ""}} {
    if {$limits eq ""} {
        set limits $spice::limits
    }
    set found {}
    foreach block [tables [read_file $limits] spec] {
        if {![regexp {(?n)^\s*figure\s*=\s*"([^"]*)"\s*$} $block -> named] || $named ne $figure
                || [regexp {(?n)^\s*stretch\s*=\s*true\s*$} $block]} {
            continue
        }
        if {[regexp {(?n)^\s*corners\s*=\s*\[([^\]]*)\]\s*$} $block -> list]} {
            set names [regexp -all -inline {\w+} $list]
        } else {
            set names [dict keys [corners $limits]]
        }
        foreach name $names {
            if {$name ni $found} {
                lappend found $name
            }
        }
    }
    if {[llength $found] == 0} {
        error "no binding row in $limits judges $figure"
    }
    return $found
}

proc spice::corner {name} {
    set corners [corners]
    if {![dict exists $corners $name]} {
        error "unknown corner $name (known: [dict keys $corners])"
    }
    return [dict get $corners $name]
}

# cards of one section of the kit's model library, with whole paths
proc spice::library_section {path section} {
    set inside 0
    set found 0
    set cards {}
    set folder [file dirname $path]
    foreach line [split [read_file $path] "\n"] {
        set words [regexp -all -inline {\S+} [string map {\" "" ' ""} $line]]
        set first [lindex $words 0]
        if {!$inside} {
            if {$first eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $section} {
                set inside 1
                set found 1
            }
            continue
        }
        switch -glob -- $first {
            .endl {
                break
            }
            .lib {
                lappend cards {*}[library_section [file join $folder [lindex $words 1]] [lindex $words 2]]
            }
            .include {
                lappend cards ".include [file join $folder [lindex $words 1]]"
            }
            .* {
                lappend cards $line
            }
        }
    }
    if {!$found} {
        error "no section $section in $path"
    }
    return $cards
}

# models, temperature and supply of a corner; a seed draws one mismatch sample
proc spice::header {name {seed ""}} {
    return [header_of [corner $name] $seed]
}

# the same for a corner given as a dict of process, vdd, temp and optionally res and cap
proc spice::header_of {corner {seed ""}} {
    global env
    set corner [dict merge {res typical cap typical} $corner]
    set section [dict get $corner process]
    if {$seed ne ""} {
        append section _mm
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set cards [library_section $library $section]
    # the kit pairs its passive corners with typical transistors only
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {$res ne "typical"} {
        set cards [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_${cap}] $cards]
    }
    set lines $cards
    lappend lines ".option seed=[expr {$seed eq "" ? 1 : $seed}]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    return "[join $lines \n]\n"
}

# models and cells of a command bench: signoff's under signoff, else written for the corner into out
proc spice::setup {corner out} {
    global env
    if {[info exists env(SIGNOFF_DIR)]} {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
            if {![info exists env($name)]} {
                error "$name is not set"
            }
        }
        set setup [dict create folder [file normalize $env(SIGNOFF_DIR)] corner $env(SIGNOFF_CORNER) \
            vdd $env(SIGNOFF_VDD) header [file normalize $env(SIGNOFF_HEADER)] \
            netlist [file normalize $env(SIGNOFF_NETLIST)]]
    } else {
        if {$corner eq ""} {
            error "no --corner given"
        }
        set folder [file normalize $out]
        file mkdir $folder
        set header [file join $folder header.spice]
        set netlist [file join $folder cells.spice]
        set handle [open $header w]
        puts -nonewline $handle [header $corner]
        close $handle
        set handle [open $netlist w]
        puts -nonewline $handle [netlist]
        close $handle
        set setup [dict create folder $folder corner $corner vdd [dict get [corner $corner] vdd] \
            header $header netlist $netlist]
    }
    if {![string is double -strict [dict get $setup vdd]]} {
        error "supply '[dict get $setup vdd]' is not a number"
    }
    share_under [dict get $setup folder]
    return $setup
}

# the cells listed in the project's configuration
proc spice::cells {} {
    variable config
    if {![regexp {(?n)^cells\s*=\s*\[([^\]]*)\]} [read_file $config] -> list]} {
        error "no cell list in $config"
    }
    return [regexp -all -inline {[\w]+} $list]
}

# cells that the configuration draws, as named by its [[cell]] entries with a layout
proc spice::drawn {} {
    variable config
    set drawn {}
    foreach block [tables [read_file $config] cell] {
        if {[regexp {(?n)^name\s*=\s*"([^"]+)"} $block -> name]
            && [regexp {(?n)^layout\s*=} $block]} {
            lappend drawn $name
        }
    }
    return $drawn
}

# schematics, and for a drawn cell the merged extraction that make layout writes; a deck
# that needs a cell whose file is absent fails in ngspice as an unknown subcircuit
proc spice::netlist {} {
    variable root
    set drawn [drawn]
    set text ""
    foreach cell [cells] {
        if {$cell in $drawn} {
            set path [file join $root build merged $cell.spice]
            if {![file exists $path]} {
                error "$path is missing; make layout draws and extracts $cell"
            }
        } else {
            set path [file join $root spice $cell.spice]
        }
        if {[file exists $path]} {
            append text [read_file $path] "\n"
        }
    }
    return $text
}

proc spice::init {folder} {
    variable root
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle
}

# lines of an ngspice log that make a run worthless
proc spice::errors {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|Timestep too small|no such command|Unable to open|could not find a valid modelname|Too (few|many) parameters} $line]
            && ![regexp -nocase {^\s*(error: )?measure\s+\S+\s+failed|\.?meas\S*\s+\w+\s+\S+.*failed!} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# chains of runs side by side. Each chain is a command run as a coroutine; within it spice::run
# starts ngspice and yields until that run has ended, so the chains' runs go on at once and a
# chain takes its next step as soon as its own run ends.
namespace eval spice {
    # the program that spice::run starts on a deck
    variable simulator ngspice
    # the chains' runs in flight, by channel: coroutine, log, and the run's output so far
    variable flight [dict create]
    # the one run in flight at the bench's own priority; every other run in flight goes at the
    # lowest (nice 19), so that a bench takes more than its one core only where the other
    # benches leave cores idle, and never slows a bench that runs alone on its core
    variable own ""
    # by coroutine: the chain's set-up, its runs' CPU seconds, its state (running, ok or error)
    # and its result
    variable chains [dict create]
    variable wake 0
    variable count 0
    # CPU seconds of the runs that went on beside a longer chain, over every call of spice::beside
    variable overlap 0
    # CPU seconds of each chain's runs in the last call, by name
    variable seconds [dict create]
}

# chains is a list of name, set-up and command triples, each command evaluated at global level;
# the set-up is evaluated at global level before each step of its chain, for the globals that
# differ by chain. Returns each chain's result by name. The first chain that fails stops the
# others' runs, and its error is raised with its name.
proc spice::beside {list} {
    variable chains
    variable count
    variable overlap
    variable seconds
    # the chains' state is one set a process, so a chain runs its own runs one after another
    if {[info coroutine] ne ""} {
        error "spice::beside was called within a chain"
    }
    set names [dict create]
    set chains [dict create]
    foreach {name setup command} $list {
        set coroutine ::spice::chain[incr count]
        dict set names $coroutine $name
        dict set chains $coroutine [dict create setup $setup seconds 0 state running result ""]
        coroutine $coroutine ::spice::chain_body $command
        step $coroutine ""
    }
    while {[states running] && ![states error]} {
        vwait ::spice::wake
    }
    if {[states error]} {
        stop_all
        set message ""
        dict for {coroutine chain} $chains {
            if {[dict get $chain state] eq "error" && $message eq ""} {
                set message "[dict get $names $coroutine]: [dict get $chain result]"
            }
            if {[llength [info commands $coroutine]]} {
                rename $coroutine ""
            }
        }
        error $message
    }
    set results [dict create]
    set seconds [dict create]
    set longest 0
    set total 0
    dict for {coroutine chain} $chains {
        dict set results [dict get $names $coroutine] [dict get $chain result]
        dict set seconds [dict get $names $coroutine] [dict get $chain seconds]
        set longest [expr {max($longest, [dict get $chain seconds])}]
        set total [expr {$total + [dict get $chain seconds]}]
    }
    set overlap [expr {$overlap + $total - $longest}]
    return $results
}

proc spice::chain_body {command} {
    yield
    if {[catch {uplevel #0 $command} result]} {
        return [list error $result]
    }
    return [list ok $result]
}

# whether any chain is in state
proc spice::states {state} {
    variable chains
    dict for {coroutine chain} $chains {
        if {[dict get $chain state] eq $state} {
            return 1
        }
    }
    return 0
}

# a chain's next step, given the reply to the run it waited for; a chain that has ended
# records its state and result
proc spice::step {coroutine reply} {
    variable chains
    if {[catch {
        uplevel #0 [dict get $chains $coroutine setup]
        set value [$coroutine $reply]
    } message]} {
        set value [list error $message]
        catch {rename $coroutine ""}
    }
    if {![llength [info commands $coroutine]]} {
        lassign $value state result
        dict set chains $coroutine state $state
        dict set chains $coroutine result $result
    }
}

# a chain's run has output or has ended; its CPU is counted once it is waited for, and the chain
# goes on
proc spice::heard {channel} {
    variable flight
    variable own
    variable chains
    variable wake
    dict set flight $channel output "[dict get $flight $channel output][read $channel]"
    if {![eof $channel]} {
        return
    }
    set run [dict get $flight $channel]
    dict unset flight $channel
    if {$channel eq $own} {
        set own ""
    }
    fconfigure $channel -blocking 1
    set before [child_seconds]
    set code [catch {close $channel} message]
    set coroutine [dict get $run coroutine]
    dict set chains $coroutine seconds [expr {[dict get $chains $coroutine seconds] + [child_seconds] - $before}]
    if {[catch {write_file [dict get $run log] [dict get $run output]} problem]} {
        set code 1
        set message $problem
    }
    step $coroutine [list $code $message]
    set wake 1
}

# ends every run in flight, as a failed bench leaves no runs of its own behind
proc spice::stop_all {} {
    variable flight
    variable own
    set own ""
    dict for {channel run} $flight {
        foreach child [pid $channel] {
            catch {exec kill -TERM $child}
        }
        catch {close $channel}
    }
    set flight [dict create]
}

# runs shared between the benches of one sign-off run. Two benches that simulate the same
# deck (the loop and charge benches' lock point and long case, the model and supply benches'
# band search at the corner's supply) run it once: the first to start it claims it, and the
# other waits for its log and records and copies them. A deck is the same when its cards are,
# with each included file's cards in place of its path, comments and the title line left out.
namespace eval spice {
    # the folder of the shared runs, empty where runs are not shared
    variable shared ""
    # cards of each included file read so far, by path
    variable included [dict create]
    # milliseconds between looks at a run that another bench is making
    variable poll 1000
}

# a command bench under signoff runs in <sign-off folder>/spec/<bench>/<corner>, and shares its
# runs in <sign-off folder>/shared, which signoff empties with the rest of its folder
proc spice::share_under {folder} {
    variable shared
    set spec [file dirname [file dirname $folder]]
    if {[file tail $spec] eq "spec"} {
        set shared [file join [file dirname $spec] shared]
        file mkdir $shared
    } else {
        set shared ""
    }
}

# a deck's text with every included file's cards in place, recursively, its title line and
# comments left out; a path that names no file stays as written
proc spice::resolved {text folder {first 1}} {
    variable root
    variable included
    set lines [split $text "\n"]
    if {$first} {
        set lines [lrange $lines 1 end]
    }
    set out {}
    foreach line $lines {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.(include|inc|lib)\s+['"]?([^\s'"]+)['"]?(.*)$} $trimmed -> kind path rest]} {
            set found ""
            foreach candidate [list $path [file join $folder $path] [file join $root $path]] {
                if {[file isfile $candidate]} {
                    set found [file normalize $candidate]
                    break
                }
            }
            if {$found ne ""} {
                if {![dict exists $included $found]} {
                    # a file that includes itself is read once
                    dict set included $found ""
                    dict set included $found [resolved [read_file $found] [file dirname $found] 0]
                }
                lappend out ".$kind{" [dict get $included $found] "}[string trim $rest]"
                continue
            }
        }
        lappend out $trimmed
    }
    return [join $out "\n"]
}

# the key of a deck in the shared runs: a digest of the simulator and the deck's resolved text
proc spice::share_key {deck} {
    variable simulator
    set text "$simulator\n[resolved [read_file $deck] [file dirname $deck]]"
    return [lindex [exec sha256sum << $text] 0]
}

# whether the process that wrote a claim still runs
proc spice::claim_alive {claim} {
    if {[catch {read_file $claim} pid] || ![string is integer -strict [string trim $pid]]} {
        # a claim not yet written is taken to be alive
        return 1
    }
    return [file exists /proc/[string trim $pid]]
}

# waits poll milliseconds, within a chain by yielding to the others
proc spice::pause {} {
    variable poll
    set coroutine [info coroutine]
    if {[string match ::spice::chain* $coroutine]} {
        after $poll [list ::spice::resume $coroutine]
        # a chain is resumed with an empty reply by resume
        yield
    } else {
        after $poll
    }
}

proc spice::resume {coroutine} {
    variable wake
    if {[llength [info commands $coroutine]]} {
        step $coroutine ""
        set wake 1
    }
}

# the records and log of a shared run copied into folder and log, and a note of where they are
# from; returns the log's text
proc spice::take_shared {entry folder log} {
    foreach path [glob -nocomplain -directory $entry -type f *] {
        set name [file tail $path]
        if {$name ni {log.txt owner.txt}} {
            file copy -force $path [file join $folder $name]
        }
    }
    set text [read_file [file join $entry log.txt]]
    write_file $log $text
    write_file [file join $folder shared.txt] "this run's deck is the same as that of\
        [string trim [read_file [file join $entry owner.txt]]] once comments and included\
        files are resolved, so its log and records are copied from that run\n"
    return $text
}

# the files of a folder, each with its time and size
proc spice::listing {folder} {
    set found [dict create]
    foreach path [glob -nocomplain -directory $folder -type f *] {
        dict set found [file tail $path] [list [file mtime $path] [file size $path]]
    }
    return $found
}

# a run's log and the records that it wrote in its folder (the files not in before with the same
# time and size), published under key
proc spice::publish {key folder log before} {
    variable shared
    set staging [file join $shared $key.staging[pid]]
    file mkdir $staging
    dict for {name stamp} [listing $folder] {
        if {$name in [list run.sp [file tail $log] shared.txt]
                || ([dict exists $before $name] && [dict get $before $name] eq $stamp)} {
            continue
        }
        file copy -force [file join $folder $name] [file join $staging $name]
    }
    file copy -force $log [file join $staging log.txt]
    write_file [file join $staging owner.txt] "$folder\n"
    if {[catch {file rename $staging [file join $shared $key]} message]} {
        # a bench that took over a claim whose owner seemed gone may have published it first
        file delete -force $staging
        if {![file isdirectory [file join $shared $key]]} {
            error "cannot publish the run of $folder: $message"
        }
    }
}

# run a whole deck in batch in its folder; returns the log text, and within a chain of
# spice::beside waits for the run beside the other chains' runs
# a failed measure whose name is in allowed is left to the caller
proc spice::run {deck log {allowed {}}} {
    variable shared
    set deck [file normalize $deck]
    set log [file normalize $log]
    if {$shared eq ""} {
        return [simulate $deck $log $allowed]
    }
    set key [share_key $deck]
    set entry [file join $shared $key]
    set claim $entry.claim
    set refused 0
    while 1 {
        if {[file isdirectory $entry]} {
            return [checked [take_shared $entry [file dirname $deck] $log] $deck $log 0 "" $allowed]
        }
        if {![catch {open $claim {WRONLY CREAT EXCL}} handle]} {
            puts $handle [pid]
            close $handle
            break
        }
        if {![file exists $claim]} {
            # a claim that is refused while no other holds it is an error in the folder
            if {[incr refused] > 3} {
                error "cannot claim $claim: $handle"
            }
            continue
        }
        if {![claim_alive $claim]} {
            # its bench has ended without the run; the run is made here
            file delete $claim
            continue
        }
        pause
    }
    set before [listing [file dirname $deck]]
    if {[catch {simulate $deck $log $allowed} text options]} {
        # a waiting bench makes the run itself, and fails with it
        file delete $claim
        return -options $options $text
    }
    publish $key [file dirname $deck] $log $before
    file delete $claim
    return $text
}

# run a deck, unshared
proc spice::simulate {deck log allowed} {
    global env
    variable simulator
    variable flight
    set folder [file dirname $deck]
    init $folder
    set saved [array get env SPICE_USERINIT_DIR]
    set env(SPICE_USERINIT_DIR) $folder
    set command [list $simulator -b [file tail $deck]]
    set here [pwd]
    cd $folder
    set coroutine [info coroutine]
    set beside [string match ::spice::chain* $coroutine]
    if {$beside} {
        variable own
        set first [expr {$own eq ""}]
        if {!$first} {
            set command [concat [list nice -n 19] $command]
        }
        set code [catch {open |[concat $command [list 2>@1]] r} message]
        if {!$code} {
            if {$first} {
                set own $message
            }
            fconfigure $message -blocking 0
            dict set flight $message [dict create coroutine $coroutine log $log output ""]
            fileevent $message readable [list ::spice::heard $message]
        }
    } else {
        set code [catch {exec {*}$command >& $log} message]
    }
    cd $here
    array unset env SPICE_USERINIT_DIR
    array set env $saved
    if {$beside} {
        if {$code} {
            error "$simulator could not start on $deck: $message"
        }
        lassign [yield] code message
    }
    return [checked [read_file $log] $deck $log $code $message $allowed]
}

# a run's log text, or an error for a line that makes it worthless or a bad exit
proc spice::checked {text deck log code message allowed} {
    set problems {}
    foreach line [errors $text] {
        if {[regexp -nocase {^error: measure\s+(\S+)\s} $line -> name] && [string tolower $name] in $allowed} {
            continue
        }
        lappend problems $line
    }
    if {$code} {
        lappend problems "ngspice exited with: $message"
    }
    if {[llength $problems]} {
        error "ngspice failed on $deck: [lindex $problems 0] (see $log)"
    }
    return $text
}

# CPU seconds of this process's finished children, ngspice and python among them
proc spice::child_seconds {} {
    set text [read_file /proc/self/stat]
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end] " "]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

# cards of a netlist with continuation lines joined and comments dropped, in lower case
proc spice::cards {text} {
    set cards {}
    foreach line [split [string tolower $text] "\n"] {
        regsub {\s\$.*} $line "" line
        if {[string match {\**} [string trimleft $line]]} {
            continue
        }
        if {[string match {+*} $line] && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } elseif {[string trim $line] ne ""} {
            lappend cards $line
        }
    }
    return $cards
}

# the kit transistors of one subcircuit, as {name drain gate source body model}, from the
# first file named by an .include line of includes that defines it
proc spice::transistors {includes cell} {
    set cell [string tolower $cell]
    foreach line [split $includes "\n"] {
        if {![regexp -nocase {^\s*\.include\s+"?([^"\s]+)} $line -> path]} {
            continue
        }
        set inside 0
        set devices {}
        foreach card [cards [read_file $path]] {
            set words [regexp -all -inline {\S+} $card]
            if {!$inside} {
                set inside [expr {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell}]
                continue
            }
            if {[lindex $words 0] eq ".ends"} {
                return $devices
            }
            if {[string match x* [lindex $words 0]] && [regexp {^sky130_fd_pr__[np]fet} [lindex $words 5]]} {
                lappend devices [lrange $words 0 5]
            }
        }
        if {$inside} {
            error "subcircuit $cell in $path has no .ends"
        }
    }
    error "no included file defines subcircuit $cell"
}

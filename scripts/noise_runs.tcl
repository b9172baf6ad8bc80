package require Tcl 8.6

# the model bench's noise runs in a process of their own, beside its gain part

source [file join [file dirname [info script]] model.tcl]

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/noise_runs.tcl FOLDER INCLUDES_FILE VDD LOCK"
    exit 2
}
lassign $argv folder includes_file vdd lock
cd $model::root
if {[catch {model::noise_runs $folder [spice::read_file $includes_file] $vdd $lock} message]} {
    puts stderr $message
    exit 1
}

#!/usr/bin/env tclsh
# Reruns the typical infer deck at reltol 1e-6 and compares gain_error_db

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts infer_run.tcl]
set source_dir $infer::typical_dir
set work [file join build reltol]

# the deck as signoff wrote it for tt, run again with one tolerance changed
file delete -force $work
file mkdir $work
# -reuse takes the tt run that signoff left, instead of making it again
set message [infer::typical_run [expr {"-reuse" in $argv}]]
if {$message ne ""} {
    puts stderr "infer_reltol.tcl: signoff sim failed: $message"
    exit 1
}
foreach name [glob -tails -directory $source_dir *] {
    if {$name in {run.log post.log}} continue
    file copy [file join $source_dir $name] [file join $work $name]
}
set handle [open [file join $work run.sp]]
set deck [read $handle]
close $handle
if {[regsub -all {option reltol=1e-5} $deck {option reltol=1e-6} deck] != 1} {
    puts stderr "infer_reltol.tcl: the deck has no single 'option reltol=1e-5'"
    exit 1
}
set handle [open [file join $work run.sp] w]
puts -nonewline $handle $deck
close $handle
file delete [file join $work readings.txt]
# ngspice starts with signoff's own settings (ngbehavior=hsa and others)
set env(SPICE_USERINIT_DIR) [file normalize $infer::typical_spice]
cd $work
catch {exec ngspice -b run.sp > run.log 2>@1} message
cd $root
if {![file exists [file join $work readings.txt]]} {
    puts stderr "infer_reltol.tcl: ngspice wrote no readings ($message); see $work/run.log"
    exit 1
}

proc error_db {path} {
    set output [exec tclsh scripts/infer.tcl $path]
    if {![regexp -line {^gain_error_db = (\S+)$} $output -> value]} {
        error "no gain_error_db from $path"
    }
    return $value
}
set coarse [error_db [file join $source_dir readings.txt]]
set fine [error_db [file join $work readings.txt]]
puts [format "gain_error_db at reltol 1e-5: %.4f" $coarse]
puts [format "gain_error_db at reltol 1e-6: %.4f" $fine]
puts [format "change: %.4f dB" [expr {abs($fine - $coarse)}]]

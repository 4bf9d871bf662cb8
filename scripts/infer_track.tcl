#!/usr/bin/env tclsh
# Tracking error of the inferred gain against S21, from the infer_track runs of 'make infer-track'

set root [file normalize [file join [file dirname [info script]] ..]]
set runs [file join $root build infer_track spec infer_track]
if {[llength $argv] > 0} {set runs [file normalize [lindex $argv 0]]}

# "name = value" lines of a log, the last of each name
proc read_figures {path} {
    set figures [dict create]
    if {![file readable $path]} {return $figures}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    close $handle
    return $figures
}

set folders [glob -nocomplain -type d [file join $runs *_s21_target_*]]
if {[llength $folders] == 0} {
    puts stderr "infer_track.tcl: no runs under $runs; run 'make infer-track' first"
    exit 1
}

# Each run's readings go through infer.tcl. A run that it refuses (a die under
# the floor reads "no gain") still gets its ratio, so the curve goes on below it.
source [file join $root scripts infer.tcl]
source [file join $root scripts infer_cal.tcl]
set rows {}
set failed 0
foreach folder $folders {
    regexp {^(.*)_s21_target_(.*)$} [file tail $folder] -> corner target
    set figures [read_figures [file join $folder run.log]]
    if {[catch {
        set values [infer::read_readings [file join $folder readings.txt]]
        set ref_step [expr {[infer::mean [dict get $values ref_on]] - [infer::mean [dict get $values ref_off]]}]
        set out_step [expr {[infer::mean [dict get $values out_on]] - [infer::mean [dict get $values out_off]]}]
        set off_step [expr {[infer::mean [dict get $values lnaoff_on]] - [infer::mean [dict get $values lnaoff_off]]}]
        set gain [expr {10.0 * log10($out_step / $ref_step) + $infer::k_cal}]
        set s21 [dict get $values s21_db]
    } message]} {
        puts stderr "infer_track.tcl: [file tail $folder]: $message"
        incr failed
        continue
    }
    set verdict ""
    if {[catch {infer::gain $values $infer::k_cal} message]} {
        set verdict "refused: [lindex [split $message :] 0]"
    }
    lappend rows [list $corner $target [dict get $figures load_ohm] $s21 $gain $ref_step $out_step $off_step $verdict]
}
set rows [lsort -index 0 [lsort -real -index 3 $rows]]

puts [format "%-13s %6s %8s %8s %8s %8s %8s %8s %7s  %s" corner target load_ohm S21_dB G_inf_dB error_dB \
          ref_mV out_mV off_uV infer.tcl]
foreach row $rows {
    lassign $row corner target load s21 gain ref out off verdict
    puts [format "%-13s %6.1f %8.2f %8.3f %8.3f %+8.3f %8.4f %8.4f %7.2f  %s" $corner $target $load $s21 $gain \
              [expr {$gain - $s21}] [expr {$ref * 1e3}] [expr {$out * 1e3}] [expr {$off * 1e6}] $verdict]
}
exit [expr {$failed > 0}]

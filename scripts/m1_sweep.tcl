#!/usr/bin/env tclsh
# Runs the M1 width sweep and prints NF against width for each L_G quality factor

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set deck_path [file join $root benches m1_sweep.sp]
set work [file join $root build m1_sweep]
set quality_factors {5 8 12 20}

if {![info exists env(PDK_ROOT)]} {
    puts stderr "m1_sweep.tcl: PDK_ROOT is not set"
    exit 1
}

# deck with the typical models
file mkdir $work
set handle [open $deck_path r]
set lines [split [read $handle] \n]
close $handle
set run_deck [file join $work m1_sweep_tt.sp]
set handle [open $run_deck w]
puts $handle [lindex $lines 0]
puts $handle ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
puts $handle ".temp 27"
puts $handle [join [lrange $lines 1 end] \n]
close $handle

# run; a failed run shows up as missing rows below
catch {exec ngspice -b $run_deck 2>@1} output
set handle [open [file join $work m1_sweep_tt.log] w]
puts $handle $output
close $handle

set widths {}
foreach line [split $output \n] {
    if {![string match "row *" $line]} continue
    set fields {}
    foreach pair [lrange $line 1 end] {
        lassign [split $pair =] key value
        dict set fields $key $value
    }
    set width [dict get $fields width]
    set q [dict get $fields q]
    if {[lsearch -exact $widths $width] < 0} {lappend widths $width}
    set rows($width,$q) $fields
}
if {[llength $widths] == 0} {
    puts stderr "m1_sweep.tcl: no result rows, see [file join $work m1_sweep_tt.log]"
    exit 1
}

# table
puts "M1 width sweep, 8 mA, L 0.15 um, core impedance 115 ohm, tt 27 C"
puts "NF is at 4 GHz for each L_G quality factor, and worst from 3.1 to 4.8 GHz for Q = 8."
puts ""
set header [format "%6s %7s %7s %6s %6s" "W(um)" "gm(mS)" "LG(nH)" "A1@3.1" "A1@4.8"]
foreach q $quality_factors {append header [format " %7s" "Q=$q"]}
append header [format " %9s %s" "worst Q=8" "note"]
puts $header
set best_width ""
set best_nf ""
foreach width $widths {
    if {![info exists rows($width,8)]} {
        puts stderr "m1_sweep.tcl: width $width has no Q = 8 row"
        exit 1
    }
    set base $rows($width,8)
    set line [format "%6s %7.1f %7.2f %6.2f %6.2f" $width \
                  [expr {1e3 * [dict get $base gm]}] [dict get $base lg_nh] \
                  [dict get $base gain_3g1] [dict get $base gain_4g8]]
    foreach q $quality_factors {
        if {[info exists rows($width,$q)]} {
            append line [format " %7.2f" [dict get $rows($width,$q) nf_center_db]]
        } else {
            append line [format " %7s" -]
        }
    }
    set note ""
    if {[dict get $base clamped] eq "yes"} {set note "tank clamped, Z_core not flat"}
    append line [format " %9.2f %s" [dict get $base nf_worst_db] $note]
    puts $line
    if {$best_nf eq "" || [dict get $base nf_center_db] < $best_nf} {
        set best_nf [dict get $base nf_center_db]
        set best_width $width
    }
}
puts ""
puts [format "lowest NF at 4 GHz for Q = 8: %.2f dB at W = %s um" $best_nf $best_width]

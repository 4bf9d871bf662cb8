#!/usr/bin/env tclsh
# Writes the model's parameter defaults from one fit (model_params.txt of a model bench run)

set root [file normalize [file join [file dirname [info script]] ..]]
set model [file join $root model dobra_lna.sv]

if {[llength $argv] != 1} {
    puts stderr "usage: model_defaults.tcl MODEL_PARAMS (model_params.txt of a model bench run)"
    exit 1
}
set handle [open [lindex $argv 0]]
set lines [split [string trim [read $handle]] \n]
close $handle

set handle [open $model]
set text [read $handle]
close $handle

foreach line $lines {
    if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
        puts stderr "model_defaults.tcl: unparsed line: $line"
        exit 1
    }
    lassign $line name value
    set pattern "(parameter (?:real|int) +$name = )\[^,\\s\]+"
    if {[regexp -all $pattern $text] != 1} {
        puts stderr "model_defaults.tcl: no single default of $name in [file tail $model]"
        exit 1
    }
    # the model's ints take integral values only
    if {[regexp "parameter int +$name =" $text]} {set value [expr {int($value)}]}
    regsub $pattern $text "\\1[format %.6g $value]" text
}

set handle [open $model w]
puts -nonewline $handle $text
close $handle
puts "model_defaults.tcl: [llength $lines] defaults written into [file tail $model]"

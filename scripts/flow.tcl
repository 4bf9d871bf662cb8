#!/usr/bin/env tclsh
# Sequencer through the stock sky130hd flow, with slack and routing figures

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow lna_seq orfs.tcl]

proc fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "no report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# flow
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set base [file normalize $::env(SIGNOFF_DIR)]
} else {
    set base [file join $root build flow]
}
set work_home [file join $base lna_seq]
set log [file join $base lna_seq.log]
file mkdir $base
set start [clock seconds]
if {[catch {orfs::run $work_home finish $log} folders]} {
    fail $folders
}
set runtime [expr {[clock seconds] - $start}]
set reports [dict get $folders reports]
set logs [dict get $folders logs]

# The final timing must have both corners loaded, or its worst slack is one corner's.
set report_log [read_text [file join $logs 6_report.log]]
foreach corner {slow fast} {
    if {![regexp "read_liberty -corner $corner " $report_log]} {
        fail "the final report read no $corner library"
    }
}

# Worst slack over both corners, from the final metrics: the flow takes
# them from worst_slack with no corner named.
set metrics [read_text [file join $logs 6_report.json]]
foreach name {setup hold} {
    set pattern "\"finish__timing__${name}__ws\":\\s*(\[^,\\s\}\]+)"
    if {![regexp $pattern $metrics -> value] || ![string is double -strict $value]} {
        fail "6_report.json has no $name slack"
    }
    # an unconstrained design reports a slack of 1e30
    if {abs($value) > 1000.0} {
        fail "the flow timed no $name path (slack $value)"
    }
    set slack($name) $value
}

# Routing violations: the router's last count, which must agree with its DRC report.
set route_log [read_text [file join $logs 5_2_route.log]]
set counts [regexp -all -inline -line {Number of violations = (\d+)\.?$} $route_log]
if {[llength $counts] == 0} {
    fail "5_2_route.log reports no violation count"
}
set violations [lindex $counts end]
set drc [read_text [file join $reports 5_route_drc.rpt]]
set listed [regexp -all -line {^\s*violation type:} $drc]
if {$listed != $violations} {
    fail "5_2_route.log counts $violations violations but 5_route_drc.rpt lists $listed"
}

puts "flow runtime $runtime s"
puts [format "setup_slack_ns = %.4f" $slack(setup)]
puts [format "hold_slack_ns = %.4f" $slack(hold)]
puts "route_violations = $violations"

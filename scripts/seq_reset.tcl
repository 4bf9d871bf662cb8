#!/usr/bin/env tclsh
# Sequencer reset test in Icarus, on the RTL and on the flow's synthesised netlist

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow lna_seq orfs.tcl]

proc fail {message} {
    puts stderr "seq_reset.tcl: $message"
    exit 1
}

if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set rtl [file join $root rtl lna_seq.sv]
set bench [file join $root benches lna_seq_reset_tb.sv]
set cell_models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set driven_inputs {clk rst_n test_en gain_lo_pin}

proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        fail "[lindex $args 0] failed:\n$output"
    }
    return $output
}

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize [file join $::env(SIGNOFF_DIR) seq_reset]]
} else {
    set work [file join $root build seq_reset]
}
file delete -force $work
file mkdir $work

# ports of the elaborated module
set port_file [file join $work ports.txt]
run yosys -q -p "read_slang $rtl --top lna_seq; tee -q -o $port_file portlist"
set handle [open $port_file r]
set port_text [read $handle]
close $handle

set inputs {}
set outputs {}
foreach line [split $port_text \n] {
    if {[regexp {^(input|output|inout)\s+\[(\d+):(\d+)\]\s+(\w+)$} [string trim $line] -> direction msb lsb name]} {
        switch $direction {
            input  {lappend inputs $name}
            output {lappend outputs [list $name $msb $lsb]}
            inout  {fail "lna_seq has an inout $name, which the test cannot judge"}
        }
        set range($name) [expr {$msb == 0 && $lsb == 0 ? "" : "\[$msb:$lsb\] "}]
    }
}
if {[lsort $inputs] ne [lsort $driven_inputs]} {
    fail "lna_seq has inputs {$inputs}, the test drives {$driven_inputs}"
}
if {[llength $outputs] == 0} {
    fail "no outputs read from lna_seq"
}

# declarations and output checks for the testbench
set lines {}
foreach name $inputs {
    lappend lines "logic $range($name)$name;"
}
foreach port $outputs {
    set name [lindex $port 0]
    lappend lines "logic $range($name)$name;"
}
lappend lines "" "localparam int OUTPUT_COUNT = [llength $outputs];" ""
lappend lines "function automatic int count_unknown_outputs(input bit show);"
lappend lines "    int count = 0;"
set highs {}
set lows {}
foreach port $outputs {
    set name [lindex $port 0]
    lappend lines "    if ((^$name) === 1'bx) begin"
    lappend lines "        count++;"
    lappend lines "        if (show) \$write(\" $name=%b\", $name);"
    lappend lines "    end"
    lappend highs "((|$name) === 1'b1)"
    lappend lows "($name === '0)"
}
lappend lines "    return count;" "endfunction" ""
lappend lines "function automatic bit outputs_high();"
lappend lines "    return [join $highs " || "];"
lappend lines "endfunction" ""
lappend lines "function automatic bit outputs_low();"
lappend lines "    return [join $lows " && "];"
lappend lines "endfunction"
set handle [open [file join $work lna_seq_ports.svh] w]
puts $handle [join $lines \n]
close $handle

# Runs both cases on one compiled view and returns its unknown count. A case
# that proves nothing is noted in problems and fails the test at the end.
set problems {}
proc run_cases {view image} {
    set total 0
    foreach test_case {reset no_reset} {
        set start [clock milliseconds]
        set log [run timeout 300 vvp -n $image +case=$test_case]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        if {![regexp -line {^SEQ_RESET case=(\w+) checked=(\d+) unknown=(\d+) powerup_unknown=(\d+) pass_complete=(\d)$} \
                $log -> name checked unknown powerup_unknown complete] || $name ne $test_case} {
            fail "$view $test_case printed no result:\n$log"
        }
        if {[regexp -nocase -line {^.*(error|warning|fatal).*$} $log line]} {
            fail "$view $test_case: $line"
        }
        if {$test_case eq "reset"} {
            puts [format "%s %s: %d output-clocks checked, %d unknown, %d unknown at power-up, pass %s, %.1f s" \
                $view $test_case $checked $unknown $powerup_unknown \
                [expr {$complete ? "complete" : "incomplete"}] $seconds]
        } else {
            puts [format "%s %s: %d output-clocks checked, %d unknown, %.1f s" \
                $view $test_case $checked $unknown $seconds]
        }
        foreach line [split $log \n] {
            if {[string match "unknown at *" $line]} {
                puts "  $line"
            }
        }

        if {$checked == 0} {
            lappend ::problems "$view $test_case checked no output"
        }
        # Without unknowns at power-up the test would prove nothing.
        if {$test_case eq "reset" && $powerup_unknown == 0} {
            lappend ::problems "$view $test_case: the outputs were known before reset"
        }
        if {$test_case eq "reset" && !$complete && $unknown == 0} {
            lappend ::problems "$view $test_case: the sequence never completed a pass"
        }
        incr total $unknown
    }
    return $total
}

# RTL
set rtl_image [file join $work rtl.vvp]
run iverilog -g2012 -I $work -o $rtl_image $bench $rtl
set unknown_rtl [run_cases rtl $rtl_image]

# synthesised netlist with the kit's cell models
set start [clock seconds]
if {[catch {orfs::run [file join $work flow] synth [file join $work synth.log]} folders]} {
    fail $folders
}
puts "synthesis [expr {[clock seconds] - $start}] s"
set netlist [file join [dict get $folders results] 1_2_yosys.v]
if {![file readable $netlist]} {
    fail "synthesis wrote no $netlist"
}
set gate_image [file join $work netlist.vvp]
run iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I $work -o $gate_image $bench $netlist \
    [file join $cell_models primitives.v] [file join $cell_models sky130_fd_sc_hd.v]
set unknown_netlist [run_cases netlist $gate_image]

if {[llength $problems] > 0} {
    fail [join $problems \n]
}
puts "unknown_outputs = [expr {$unknown_rtl + $unknown_netlist}]"

#!/usr/bin/env tclsh
# Sequencer testbench around the model: Icarus run, then the inferred gain from its readings

package require Tcl 8.6

namespace eval seq {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Allowed |G_inf - gain_4g_db| in dB. The model's readings scatter by
    # about 21 uV per pair (17.6 uV in the .noise estimate), so 12 pairs leave
    # about 6 uV on each averaged step, or 0.05 dB of inferred gain at the
    # model's typical 16.2 dB. 0.2 dB is four of those.
    variable tolerance_db 0.2
    # With a step of 5 to 6 dB the OUTLO step is a quarter to a third of the
    # output step, so the low gain and the step read to 0.1 to 0.15 dB
    # (gain_lo_sigma_db). 0.6 dB is four of the larger.
    variable tolerance_lo_db 0.6
}

proc seq::fail {message} {
    puts stderr "seq.tcl: $message"
    exit 1
}

proc seq::figure {text name} {
    if {![regexp -line "^\\s*$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        fail "no figure $name in the output"
    }
    return $value
}

proc seq::main {argv} {
    global env
    variable root
    variable tolerance_db
    variable tolerance_lo_db
    set noise 1
    set model [file join $root model dobra_lna.sv]
    while {[llength $argv] > 0} {
        set argv [lassign $argv option]
        switch -- $option {
            -noiseless {set noise 0}
            -model     {set argv [lassign $argv model]}
            default    {fail "unknown option $option"}
        }
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join $root build seq]
    }
    file mkdir $work

    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {fail "$tool is not installed"}
    }
    set sources [list [file join $root rtl lna_seq.sv] $model [file join $root benches lna_seq_tb.sv]]
    foreach source $sources {
        if {![file readable $source]} {fail "no source $source"}
    }

    # compile and run
    set started [clock milliseconds]
    set image [file join $work lna_seq_tb.vvp]
    if {[catch {exec iverilog -g2012 -s lna_seq_tb -Plna_seq_tb.READING_NOISE=$noise -o $image {*}$sources 2>@1} log]} {
        fail "iverilog failed: $log"
    }
    set readings [file join $work readings.txt]
    file delete $readings
    if {[catch {exec vvp -n $image +readings=$readings 2>@1} log]} {
        fail "the simulation failed: $log"
    }
    set handle [open [file join $work lna_seq_tb.log] w]
    puts $handle $log
    close $handle
    if {![regexp -line {^bench complete$} $log]} {
        fail "the simulation stopped early:\n$log"
    }
    foreach line [split $log \n] {
        if {[string match FAIL* $line]} {puts $line}
    }
    set failures [figure $log check_failures]
    set checks [figure $log checks]
    set model_gain [figure $log gain_4g_db]
    set model_gain_lo [figure $log gain_lo_4g_db]
    if {$checks < 1} {fail "the testbench made no checks"}

    # inferred gain, with the committed K_cal
    set infer [file join $root scripts infer.tcl]
    if {[catch {exec tclsh $infer $readings 2>@1} result]} {
        puts "infer.tcl refused the readings: $result"
        incr failures
    } else {
        set inferred [figure $result gain_inferred_db]
        set error_db [expr {abs($inferred - $model_gain)}]
        if {$error_db > $tolerance_db} {
            puts [format "inferred gain %.4f dB is %.4f dB from the model's %.4f dB, more than %.2f dB" \
                      $inferred $error_db $model_gain $tolerance_db]
            incr failures
        }
        puts [format "gain_inferred_db = %.4f" $inferred]
        puts [format "gain_error_db = %.4f" $error_db]
        set ref_step [figure $result ref_step_mv]
        set out_step [figure $result out_step_mv]
        puts [format "ref_step_mv = %.6f" $ref_step]
        puts [format "out_step_mv = %.6f" $out_step]

        # the deviation that the scatter of the pairs implies for this run
        set pairs [figure $log pairs]
        set ref_sigma [expr {[figure $log ref_pair_scatter_uv] * 1e-3 / sqrt($pairs)}]
        set out_sigma [expr {[figure $log out_pair_scatter_uv] * 1e-3 / sqrt($pairs)}]
        puts [format "gain_sigma_db = %.4f" [expr {10.0 / log(10.0) * hypot($out_sigma / $out_step, $ref_sigma / $ref_step)}]]

        # low gain from the OUTLO pairs, and the step
        set inferred_lo [figure $result gain_lo_inferred_db]
        set step [figure $result gain_step_db]
        set model_step [expr {$model_gain - $model_gain_lo}]
        foreach {what value wanted} [list "inferred low gain" $inferred_lo $model_gain_lo \
                                         "inferred gain step" $step $model_step] {
            if {abs($value - $wanted) > $tolerance_lo_db} {
                puts [format "%s %.4f dB is %.4f dB from the model's %.4f dB, more than %.2f dB" \
                          $what $value [expr {abs($value - $wanted)}] $wanted $tolerance_lo_db]
                incr failures
            }
        }
        set low_step [figure $result outlo_step_mv]
        set low_sigma [expr {[figure $log outlo_pair_scatter_uv] * 1e-3 / sqrt($pairs)}]
        puts [format "gain_lo_inferred_db = %.4f" $inferred_lo]
        puts [format "gain_lo_error_db = %.4f" [expr {abs($inferred_lo - $model_gain_lo)}]]
        puts [format "gain_step_db = %.4f" $step]
        puts [format "gain_step_error_db = %.4f" [expr {abs($step - $model_step)}]]
        puts [format "outlo_step_mv = %.6f" $low_step]
        puts [format "gain_lo_sigma_db = %.4f" [expr {10.0 / log(10.0) * hypot($low_sigma / $low_step, $ref_sigma / $ref_step)}]]
    }

    puts "figures from the real-number model in Icarus, default (typical) parameters, reading noise [expr {$noise ? {on} : {off}}]"
    foreach name {pairs pass_clocks pass_time_us aborts readings ref_pair_scatter_uv out_pair_scatter_uv
                  outlo_pair_scatter_uv} {
        puts "$name = [figure $log $name]"
    }
    puts [format "gain_model_db = %.4f" $model_gain]
    puts [format "gain_lo_model_db = %.4f" $model_gain_lo]
    puts [format "gain_tolerance_db = %.2f" $tolerance_db]
    puts [format "gain_lo_tolerance_db = %.2f" $tolerance_lo_db]
    puts "checks = $checks"
    puts [format "runtime_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts "failures = $failures"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    seq::main $argv
}

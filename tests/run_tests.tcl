#!/usr/bin/env tclsh
# Own tests of the measurement scripts nf.tcl, infer.tcl and reading_noise.tcl,
# and of merge_fingers.tcl, which readies the drawn cells' netlists

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work [file join $root build tests]
file mkdir $work

set passed 0
set failed 0
set missed {}
set known_misses {}
set misses_file [file join $root tests known_misses.txt]
if {[file exists $misses_file]} {
    set handle [open $misses_file]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {lappend known_misses [lindex $line 0]}
    }
    close $handle
}

proc report {name ok detail} {
    global passed failed missed known_misses
    if {$ok} {
        incr passed
        puts "pass  $name"
    } elseif {$name in $known_misses} {
        incr failed
        lappend missed $name
        puts "miss  $name (listed): $detail"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

# Runs a script; returns {exit-code output}.
proc run_script {script args} {
    global root
    set command [list tclsh [file join $root scripts $script] {*}$args]
    set code [catch {exec -ignorestderr {*}$command 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            return [list [lindex [dict get $options -errorcode] 2] $output]
        }
        return [list 1 $output]
    }
    return [list 0 $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} {return $value}
    return ""
}

proc expect_value {name script arguments figure_name expected tolerance} {
    lassign [run_script $script {*}$arguments] code output
    set value [figure $output $figure_name]
    set ok [expr {$code == 0 && $value ne "" && abs($value - $expected) <= $tolerance}]
    report $name $ok "exit $code, $figure_name = '$value', expected $expected +- $tolerance ($output)"
}

proc expect_absent {name script arguments figure_name} {
    lassign [run_script $script {*}$arguments] code output
    set ok [expr {$code == 0 && [figure $output $figure_name] eq ""}]
    report $name $ok "exit $code, expected no $figure_name ($output)"
}

proc expect_refusal {name script arguments pattern} {
    lassign [run_script $script {*}$arguments] code output
    set ok [expr {$code != 0 && [string match -nocase $pattern $output]}]
    report $name $ok "exit $code, output: $output"
}

# noise figure: resistor circuits with known answers
cd $work
foreach {deck temp source expected} {
    noise_r50_290k  16.85 50  3.0103
    noise_r50_358k  84.85 50  3.4918
    noise_r100_290k 16.85 100 4.7712
} {
    set code [catch {exec ngspice -b [file join $cases $deck.sp] 2>@1} log]
    if {$code || ![file exists $deck.dat]} {
        report nf_$deck 0 "ngspice did not write $deck.dat: $log"
        continue
    }
    expect_value nf_$deck nf.tcl [list -temp $temp -rs $source $work/$deck.dat] nf_max_db $expected 0.005
}

# referenced to 290 K, not to the simulation temperature
lassign [run_script nf.tcl -temp 84.85 $work/noise_r50_358k.dat] code output
report nf_not_referenced_to_sim_temp [expr {$code == 0 && abs([figure $output nf_max_db] - 3.0103) > 0.3}] $output

# worst in band, both orders, out-of-band points ignored
foreach {file worst where} {
    band_rising 4.7712 4.8000
    band_rising_reversed 4.7712 4.8000
    band_falling 4.7712 3.1000
    band_falling_reversed 4.7712 3.1000
} {
    expect_value nf_worst_$file nf.tcl [list -temp 16.85 $cases/$file.dat] nf_max_db $worst 0.001
    expect_value nf_where_$file nf.tcl [list -temp 16.85 $cases/$file.dat] nf_worst_ghz $where 0.001
}

# bad input fails
expect_refusal nf_missing_file nf.tcl [list -temp 27 $work/no_such_noise.dat] "*no noise data*"
expect_refusal nf_garbled nf.tcl [list -temp 27 $cases/noise_garbled.dat] "*not numeric*"
expect_refusal nf_one_column nf.tcl [list -temp 27 $cases/noise_one_column.dat] "*field*"
expect_refusal nf_empty nf.tcl [list -temp 27 $cases/noise_empty.dat] "*no noise points*"
expect_refusal nf_short_band nf.tcl [list -temp 16.85 $cases/band_short.dat] "*do not span*"
expect_refusal nf_no_temperature nf.tcl [list $cases/band_rising.dat] "*temperature*"

# inferred gain: 10 log10(0.8 / 2.2) + 20 = 15.6067 dB, error against 16 dB
expect_value infer_known_gain infer.tcl [list -kcal 20 $cases/infer_known.txt] gain_inferred_db 15.6067 0.001
expect_value infer_known_error infer.tcl [list -kcal 20 $cases/infer_known.txt] gain_error_db 0.3933 0.001
# the LNA-off step (0.1 mV here) stays out of the ratio: 10 log10(0.5 / 2.0) + 20
expect_value infer_off_step_apart infer.tcl [list -kcal 20 $cases/infer_off_step.txt] gain_inferred_db 13.9794 0.001
expect_value infer_off_step_read infer.tcl [list -kcal 20 $cases/infer_off_step.txt] off_step_mv 0.1 1e-6
expect_value infer_committed_calibration infer.tcl [list $cases/infer_known.txt] ref_step_mv 2.2 1e-6

# refusals
expect_refusal infer_swapped infer.tcl [list -kcal 20 $cases/infer_swapped.txt] "*no tone*"
expect_refusal infer_output_swapped infer.tcl [list -kcal 20 $cases/infer_out_swapped.txt] "*no gain*"
expect_refusal infer_missing_tone infer.tcl [list -kcal 20 $cases/infer_no_tone.txt] "*no tone*"
expect_refusal infer_tone_late infer.tcl [list -kcal 20 $cases/infer_tone_late.txt] "*no tone*"
expect_refusal infer_tone_stuck infer.tcl [list -kcal 20 $cases/infer_tone_stuck.txt] "*no tone*"
expect_refusal infer_no_gain infer.tcl [list -kcal 20 $cases/infer_no_gain.txt] "*no gain*"
expect_refusal infer_missing_reading infer.tcl [list -kcal 20 $cases/infer_missing_reading.txt] "*missing*"
expect_refusal infer_garbled infer.tcl [list -kcal 20 $cases/infer_garbled.txt] "*no number*"
expect_refusal infer_missing_file infer.tcl [list -kcal 20 $work/no_such_readings.txt] "*no readings*"

# reference window 0.6 to 7.5 mV: 10 log10(0.1 / 0.61) + 20 and 10 log10(3.0 / 7.4) + 20 inside it
expect_value infer_ref_low_edge infer.tcl [list -kcal 20 $cases/infer_ref_low_edge.txt] gain_inferred_db 12.1467 0.001
expect_value infer_ref_high_edge infer.tcl [list -kcal 20 $cases/infer_ref_high_edge.txt] gain_inferred_db 16.0789 0.001
expect_refusal infer_ref_too_low infer.tcl [list -kcal 20 $cases/infer_ref_too_low.txt] "*no tone*0.5900 mV*"
expect_refusal infer_ref_too_high infer.tcl [list -kcal 20 $cases/infer_ref_too_high.txt] "*tone too strong*7.6000 mV*"

# repeated pairs: steps 2.0/2.2/2.4 mV and 0.9/0.6/0.9 mV average to the single-pair case
expect_value infer_pairs_gain infer.tcl [list -kcal 20 $cases/infer_pairs_known.txt] gain_inferred_db 15.6067 0.001
expect_value infer_pairs_ref_step infer.tcl [list -kcal 20 $cases/infer_pairs_known.txt] ref_step_mv 2.2 1e-6
expect_value infer_pairs_out_step infer.tcl [list -kcal 20 $cases/infer_pairs_known.txt] out_step_mv 0.8 1e-6
expect_value infer_pairs_count infer.tcl [list -kcal 20 $cases/infer_pairs_known.txt] pairs 3 0
expect_value infer_single_pair_count infer.tcl [list -kcal 20 $cases/infer_known.txt] pairs 1 0
expect_refusal infer_pairs_odd infer.tcl [list -kcal 20 $cases/infer_pairs_odd.txt] "*odd number*"
expect_refusal infer_pairs_missing infer.tcl [list -kcal 20 $cases/infer_pairs_missing.txt] "*pair is missing*"
expect_refusal infer_pairs_order infer.tcl [list -kcal 20 $cases/infer_pairs_order.txt] "*out of order*"
expect_refusal infer_pairs_tone_missed infer.tcl [list -kcal 20 $cases/infer_pairs_tone_missed.txt] "*no tone*pair 3*"

# low gain from the OUTLO pair: 10 log10(0.2 / 2.2) + 20 = 9.5861 dB against 10 dB, step 6.0206 dB
set known [list -kcal 20 $cases/infer_lo_known.txt]
expect_value infer_lo_known_gain infer.tcl $known gain_lo_inferred_db 9.5861 0.001
expect_value infer_lo_known_error infer.tcl $known gain_lo_error_db 0.4139 0.001
expect_value infer_lo_known_step infer.tcl $known gain_step_db 6.0206 0.001
expect_value infer_lo_known_s21_step infer.tcl $known s21_step_db 6.0 0.001
expect_value infer_lo_known_high_gain infer.tcl $known gain_inferred_db 15.6067 0.001
expect_value infer_lo_known_high_error infer.tcl $known gain_error_db 0.3933 0.001
expect_value infer_lo_known_outlo_step infer.tcl $known outlo_step_mv 0.2 1e-6
# the same readings with the OUTLO pair first in the file
expect_value infer_lo_first_gain infer.tcl [list -kcal 20 $cases/infer_lo_first.txt] gain_lo_inferred_db 9.5861 0.001
expect_value infer_lo_first_high_gain infer.tcl [list -kcal 20 $cases/infer_lo_first.txt] gain_inferred_db 15.6067 0.001
# repeated pairs: OUTLO steps 0.18/0.20/0.22 mV average to the single-pair case
expect_value infer_lo_pairs_gain infer.tcl [list -kcal 20 $cases/infer_lo_pairs_known.txt] gain_lo_inferred_db 9.5861 0.001
expect_value infer_lo_pairs_step infer.tcl [list -kcal 20 $cases/infer_lo_pairs_known.txt] gain_step_db 6.0206 0.001
# without s21_lo_db the low gain is inferred but not judged
expect_value infer_lo_no_s21_gain infer.tcl [list -kcal 20 $cases/infer_lo_no_s21.txt] gain_lo_inferred_db 9.5861 0.001
expect_absent infer_lo_no_s21_error infer.tcl [list -kcal 20 $cases/infer_lo_no_s21.txt] gain_lo_error_db
# readings without the OUTLO pair give the high-gain figures alone
expect_absent infer_high_only_no_low_gain infer.tcl [list -kcal 20 $cases/infer_known.txt] gain_lo_inferred_db
expect_absent infer_high_only_no_step infer.tcl [list -kcal 20 $cases/infer_pairs_known.txt] gain_step_db

# A die at the 7 dB floor with a 7 dB step: ref 1.6 mV, out 80 uV, OUTLO 16 uV, LNA-off 6 uV.
# Its low-gain reading is accepted, and so is one under the LNA-off step (4 uV, step 13.0 dB).
expect_value infer_lo_floor_gain infer.tcl [list -kcal 20 $cases/infer_lo_floor.txt] gain_lo_inferred_db 0.0 0.001
expect_value infer_lo_floor_step infer.tcl [list -kcal 20 $cases/infer_lo_floor.txt] gain_step_db 6.9897 0.001
expect_value infer_lo_floor_high_gain infer.tcl [list -kcal 20 $cases/infer_lo_floor.txt] gain_inferred_db 6.9897 0.001
expect_value infer_lo_below_off_step infer.tcl [list -kcal 20 $cases/infer_lo_below_off.txt] gain_step_db 13.0103 0.001

# low-gain refusals
expect_refusal infer_lo_swapped infer.tcl [list -kcal 20 $cases/infer_lo_swapped.txt] "*no low-gain step*-0.2000 mV*"
expect_refusal infer_lo_order infer.tcl [list -kcal 20 $cases/infer_lo_order.txt] "*outlo_on where outlo_off*out of order*"
expect_refusal infer_lo_missing_on infer.tcl [list -kcal 20 $cases/infer_lo_missing_on.txt] "*outlo_on is missing*"
expect_refusal infer_lo_missing infer.tcl [list -kcal 20 $cases/infer_lo_missing.txt] "*outlo_off is missing*"
expect_refusal infer_lo_pairs_missing infer.tcl [list -kcal 20 $cases/infer_lo_pairs_missing.txt] "*pair is missing*outlo has 2*"
expect_refusal infer_lo_garbled infer.tcl [list -kcal 20 $cases/infer_lo_garbled.txt] "*no number*outlo_on*"
expect_refusal infer_lo_no_high_gain infer.tcl [list -kcal 20 $cases/infer_lo_no_gain.txt] "*no gain*"

# reading noise: white density S0 gives S0/T on the difference of two averages
set steps [list -pairs 1 -steps $cases/reading_steps.txt]
expect_value reading_white_out reading_noise.tcl [list {*}$steps $cases/reading_white.dat] \
    reading_noise_out_uv 223.607 1.0
expect_value reading_white_ref reading_noise.tcl [list {*}$steps $cases/reading_white.dat] \
    reading_noise_ref_uv 447.214 2.0
expect_value reading_white_short_window reading_noise.tcl \
    [list {*}$steps -window 10e-6 -spacing 15e-6 $cases/reading_white.dat] reading_noise_out_uv 316.228 1.5

# floor step 0.1 mV from 1 mV at 17 dB, so 4.343 * hypot(2.23607, 0.223607) dB
expect_value reading_white_gain_sigma reading_noise.tcl [list {*}$steps $cases/reading_white.dat] \
    gain_sigma_floor_db 9.7596 0.05

# N pairs of white noise: S0/(N T)
expect_value reading_white_four_pairs reading_noise.tcl \
    [list -pairs 4 -steps $cases/reading_steps.txt $cases/reading_white.dat] reading_noise_out_uv 111.803 0.5
expect_value reading_white_four_pairs_gain_sigma reading_noise.tcl \
    [list -pairs 4 -steps $cases/reading_steps.txt $cases/reading_white.dat] gain_sigma_floor_db 4.8798 0.025
expect_value reading_white_four_pairs_one_pair reading_noise.tcl \
    [list -pairs 4 -steps $cases/reading_steps.txt $cases/reading_white.dat] gain_sigma_floor_one_pair_db 9.7596 0.05
expect_refusal reading_bad_pairs reading_noise.tcl [list -pairs 0 -steps $cases/reading_steps.txt $cases/reading_white.dat] \
    "*bad pair count*"

expect_refusal reading_missing_file reading_noise.tcl [list {*}$steps $work/no_such_spectra.dat] "*no noise data*"
expect_refusal reading_garbled reading_noise.tcl [list {*}$steps $cases/reading_garbled.dat] "*not numeric*"
expect_refusal reading_empty reading_noise.tcl [list {*}$steps $cases/reading_empty.dat] "*no noise points*"
expect_refusal reading_missing_steps reading_noise.tcl [list -pairs 1 -steps $work/no_such_steps.txt $cases/reading_white.dat] \
    "*no steps*"
expect_refusal reading_overlap reading_noise.tcl [list {*}$steps -spacing 10e-6 $cases/reading_white.dat] "*overlap*"

# finger merging: a hand-written netlist and the netlist expected from it
set merged_out [file join $work fingers_merged.spice]
file delete $merged_out
lassign [run_script merge_fingers.tcl $cases/fingers.spice $merged_out] code output
set got ""
if {$code == 0 && [file exists $merged_out]} {
    set handle [open $merged_out]
    set got [string trim [regsub {from \S+} [read $handle] {from FINGERS}]]
    close $handle
}
set handle [open $cases/fingers_merged.spice]
set want [string trim [read $handle]]
close $handle
report merge_fingers_known [expr {$code == 0 && $got eq $want}] "exit $code, output: $output, netlist:\n$got"
expect_refusal merge_fingers_garbled merge_fingers.tcl [list $cases/fingers_garbled.spice $work/garbled_out.spice] \
    "*cannot read parameter*"
expect_refusal merge_fingers_multiplied merge_fingers.tcl [list $cases/fingers_multiplied.spice $work/multiplied_out.spice] \
    "*already has a multiplier*"
expect_refusal merge_fingers_missing merge_fingers.tcl [list $work/no_such_netlist.spice $work/missing_out.spice] \
    "*cannot read*"

if {[llength $missed] > 0} {
    puts "listed misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
set unlisted [expr {$failed - [llength $missed]}]
exit [expr {$unlisted > 0 ? 1 : 0}]

#!/usr/bin/env tclsh
# Reading noise of the detector pair and the inferred-gain spread it causes at the gain floor

package require Tcl 8.6

namespace eval reading {
    variable pi 3.14159265358979
    # tester averages 20 us per reading, the tone-on window starts 0.4 us after the tone-off one ends
    variable window 20e-6
    variable spacing 20.4e-6
    # tone pairs per detector reading, lna_seq's PAIRS unless given
    variable pairs ""
    variable floor_db 7.0
    # the integral starts at 1 Hz and must reach past the hold node's roll-off
    variable lowest 1.0
    variable highest_needed 100e6
}

proc reading::fail {message} {
    puts stderr "reading_noise.tcl: $message"
    exit 1
}

proc reading::is_number {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
                  && ![string match -nocase *inf* $value]}]
}

# wrdata of two vectors: frequency, output density, frequency, reference density (V/sqrt(Hz)).
proc reading::read_spectra {path} {
    if {![file readable $path]} {
        error "no noise data at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set points {}
    set line_number 0
    set previous 0.0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "line $line_number has [llength $fields] field(s), not 4: $line"
        }
        foreach value $fields {
            if {![is_number $value]} {
                error "line $line_number is not numeric: $line"
            }
        }
        lassign $fields frequency out_density frequency_again ref_density
        if {abs($frequency - $frequency_again) > 1e-9 * $frequency} {
            error "line $line_number has two frequencies: $line"
        }
        if {$frequency <= $previous} {
            error "line $line_number does not rise in frequency: $line"
        }
        if {$out_density <= 0 || $ref_density <= 0} {
            error "line $line_number has a density that is not positive: $line"
        }
        set previous $frequency
        lappend points [list $frequency $out_density $ref_density]
    }
    if {[llength $points] < 2} {
        error "no noise points in $path"
    }
    return $points
}

# Lines "name = value", as ngspice's print writes them.
proc reading::read_steps {path} {
    if {![file readable $path]} {
        error "no steps at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set values [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value] || ![is_number $value]} {
            error "line $line_number is not 'name = number': $line"
        }
        dict set values $name $value
    }
    foreach name {ref_step out_step s21_db} {
        if {![dict exists $values $name]} {
            error "$name is missing from $path"
        }
    }
    return $values
}

# |2 sin(pi f dt) sinc(pi f T) sin(2 pi N f dt) / (N sin(2 pi f dt))|^2: the mean of N
# tone-off/tone-on differences, each of two T-long averages, all windows dt apart
proc reading::pair_weight {frequency window spacing pairs} {
    variable pi
    set x [expr {$pi * $frequency * $window}]
    set factor [expr {2.0 * sin($pi * $frequency * $spacing) * sin($x) / $x}]
    if {$pairs > 1} {
        set denominator [expr {$pairs * sin(2.0 * $pi * $frequency * $spacing)}]
        set numerator [expr {sin(2.0 * $pi * $pairs * $frequency * $spacing)}]
        # at the peaks of the pair sum both vanish and their ratio tends to +-1
        if {abs($denominator) > 1e-9 * $pairs} {
            set factor [expr {$factor * $numerator / $denominator}]
        }
    }
    return [expr {$factor * $factor}]
}

# Variance (V^2) of the mean tone-off/tone-on difference, from a density in V/sqrt(Hz).
# The density is interpolated log-log between the simulated points, and the
# weight is sampled finely enough to follow its ripple, whose finest detail is
# 1/(2 N dt) wide in frequency. Above 50 MHz the ripple is replaced by its
# mean, 1/(N (pi f T)^2).
proc reading::pair_variance {frequencies densities window spacing pairs} {
    variable pi
    variable lowest
    variable highest_needed
    set count [llength $frequencies]
    set top [lindex $frequencies end]
    if {[lindex $frequencies 0] > $lowest * (1 + 1e-9)} {
        error "the noise data start at [lindex $frequencies 0] Hz, above $lowest Hz"
    }
    if {$top < $highest_needed} {
        error "the noise data stop at $top Hz, below $highest_needed Hz"
    }

    set log_f {}
    set log_s {}
    foreach frequency $frequencies density $densities {
        lappend log_f [expr {log($frequency)}]
        lappend log_s [expr {2.0 * log($density)}]
    }

    set longest [expr {max($window, (2 * $pairs - 1) * $spacing)}]
    set fine_step [expr {1.0 / (32.0 * $longest)}]
    set fine_top [expr {min($top, 50e6)}]
    set segment 0
    set total 0.0
    set frequency $lowest
    set previous ""
    while {$frequency <= $top} {
        set log_here [expr {log($frequency)}]
        while {$segment < $count - 2 && $log_here > [lindex $log_f [expr {$segment + 1}]]} {
            incr segment
        }
        set f0 [lindex $log_f $segment]
        set f1 [lindex $log_f [expr {$segment + 1}]]
        set s0 [lindex $log_s $segment]
        set s1 [lindex $log_s [expr {$segment + 1}]]
        set power [expr {exp($s0 + ($s1 - $s0) * ($log_here - $f0) / ($f1 - $f0))}]
        if {$frequency <= $fine_top} {
            set weight [pair_weight $frequency $window $spacing $pairs]
        } else {
            set weight [expr {1.0 / ($pairs * pow($pi * $frequency * $window, 2))}]
        }
        set value [expr {$power * $weight}]
        if {$previous ne ""} {
            lassign $previous last_frequency last_value
            set total [expr {$total + 0.5 * ($value + $last_value) * ($frequency - $last_frequency)}]
        }
        set previous [list $frequency $value]

        if {$frequency >= $top} break
        if {$frequency < $fine_top} {
            set step [expr {min(0.01 * $frequency, $fine_step)}]
        } else {
            set step [expr {0.01 * $frequency}]
        }
        set frequency [expr {min($frequency + $step, $top)}]
    }
    return $total
}

# The default PAIRS of the sequencer, so the estimate follows the RTL.
proc reading::sequencer_pairs {} {
    set path [file join [file dirname [info script]] .. rtl lna_seq.sv]
    if {![file readable $path]} {
        error "no sequencer at $path to take PAIRS from"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {parameter\s+int\s+PAIRS\s*=\s*(\d+)} $text -> pairs]} {
        error "no PAIRS parameter in $path"
    }
    return $pairs
}

proc reading::main {argv} {
    global env
    variable window
    variable spacing
    variable pairs
    variable floor_db
    set spectra ""
    set steps ""
    if {[info exists env(SIGNOFF_DIR)]} {
        set spectra [file join $env(SIGNOFF_DIR) detector_noise.dat]
        set steps [file join $env(SIGNOFF_DIR) detector_steps.txt]
    }

    while {[llength $argv] > 0} {
        set argv [lassign $argv option]
        switch -- $option {
            -window  {set argv [lassign $argv window]}
            -spacing {set argv [lassign $argv spacing]}
            -pairs   {set argv [lassign $argv pairs]}
            -floor   {set argv [lassign $argv floor_db]}
            -steps   {set argv [lassign $argv steps]}
            default {
                if {[string match -* $option]} {fail "unknown option $option"}
                set spectra $option
            }
        }
    }
    foreach {name value} [list window $window spacing $spacing floor $floor_db] {
        if {![is_number $value]} {fail "bad $name $value"}
    }
    if {$pairs eq "" && [catch {set pairs [sequencer_pairs]} message]} {
        fail $message
    }
    if {![string is integer -strict $pairs] || $pairs < 1} {
        fail "bad pair count $pairs"
    }
    if {$window <= 0 || $spacing < $window} {
        fail "the two averages must not overlap (window $window s, spacing $spacing s)"
    }
    if {$spectra eq ""} {fail "no noise file given"}
    if {$steps eq ""} {fail "no steps file given"}

    if {[catch {
        set points [read_spectra $spectra]
        set values [read_steps $steps]
        set frequencies {}
        set out_densities {}
        set ref_densities {}
        foreach point $points {
            lassign $point frequency out_density ref_density
            lappend frequencies $frequency
            lappend out_densities $out_density
            lappend ref_densities $ref_density
        }
        set out_sigma [expr {sqrt([pair_variance $frequencies $out_densities $window $spacing $pairs])}]
        set ref_sigma [expr {sqrt([pair_variance $frequencies $ref_densities $window $spacing $pairs])}]
        if {$pairs > 1} {
            set out_single [expr {sqrt([pair_variance $frequencies $out_densities $window $spacing 1])}]
            set ref_single [expr {sqrt([pair_variance $frequencies $ref_densities $window $spacing 1])}]
        } else {
            set out_single $out_sigma
            set ref_single $ref_sigma
        }
    } message]} {
        fail $message
    }

    set ref_step [dict get $values ref_step]
    set out_step [dict get $values out_step]
    set s21_db [dict get $values s21_db]
    if {$ref_step <= 0 || $out_step <= 0} {
        fail "a tone step is not positive (reference $ref_step V, output $out_step V)"
    }

    # The step follows the power gain, so it scales by 10^(dB/10). The two
    # readings come from different windows and are taken as independent.
    set floor_step [expr {$out_step * pow(10.0, ($floor_db - $s21_db) / 10.0)}]
    set to_db [expr {10.0 / log(10.0)}]
    set gain_sigma [expr {$to_db * hypot($out_sigma / $floor_step, $ref_sigma / $ref_step)}]
    set single_sigma [expr {$to_db * hypot($out_single / $floor_step, $ref_single / $ref_step)}]

    puts "estimates from .noise of the detector outputs on ATEST, not from a noisy transient"
    puts "reading_pairs = $pairs"
    puts [format "reading_noise_out_uv = %.4f" [expr {$out_sigma * 1e6}]]
    puts [format "reading_noise_ref_uv = %.4f" [expr {$ref_sigma * 1e6}]]
    puts [format "ref_step_mv = %.6f" [expr {$ref_step * 1e3}]]
    puts [format "out_step_mv = %.6f" [expr {$out_step * 1e3}]]
    puts [format "s21_tone_db = %.4f" $s21_db]
    puts [format "out_step_floor_mv = %.6f" [expr {$floor_step * 1e3}]]
    puts [format "gain_sigma_floor_db = %.4f" $gain_sigma]
    puts [format "gain_sigma_floor_one_pair_db = %.4f" $single_sigma]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    reading::main $argv
}

#!/usr/bin/env tclsh
# Inferred gain from the ATEST readings of the production test

package require Tcl 8.6

namespace eval infer {
    # Reference step window, volts (1.33 to 2.35 mV over the corners at -25 dBm).
    # Up to 7.9 mV (ss_cold) the ratio of the two steps stays within 0.1 dB of
    # its value at -25 dBm at every corner. Under 0.6 mV the reference step's
    # own reading noise (4.7 uV with 12 pairs) moves the gain by 0.1 dB at 3 sigma.
    variable ref_step_min 0.6e-3
    variable ref_step_max 7.5e-3
    # the output step must clear the LNA-off step by this much, volts
    variable floor_margin 50.0e-6
    variable readings {ref_off ref_on out_off out_on lnaoff_off lnaoff_on}
    # Low-gain pair, read with GAIN_LO high. Decks without it (infer_track,
    # infer_bond) still give the high-gain figures.
    variable low_readings {outlo_off outlo_on}
}

proc infer::fail {message} {
    puts stderr "infer.tcl: $message"
    exit 1
}

# Lines "name = value", as ngspice's print writes them, in file order.
proc infer::read_lines {path} {
    if {![file readable $path]} {
        error "no readings at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set entries {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]} {
            error "line $line_number is not 'name = value': $line"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "line $line_number has no number: $line"
        }
        lappend entries [list $name $value $line_number]
    }
    return $entries
}

# A pass with repeated pairs lists each state's readings in the order they
# were taken (ref_off, ref_on, ref_off, ref_on, ...). Other names appear once.
# Returns a dict of values, with each reading name holding its list.
proc infer::read_readings {path} {
    variable readings
    variable low_readings
    set values [dict create]
    set halves [dict create]
    foreach entry [read_lines $path] {
        lassign $entry name value line_number
        if {$name in $readings || $name in $low_readings} {
            regexp {^(.*)_(off|on)$} $name -> state half
            dict lappend halves $state $half
            set taken [llength [dict get $halves $state]]
            set due [expr {$taken % 2 ? "off" : "on"}]
            if {$half ne $due} {
                error "line $line_number: ${state}_$half where ${state}_$due was due, the pairs are out of order"
            }
            dict lappend values $name $value
        } elseif {[dict exists $values $name]} {
            error "$name is given twice"
        } else {
            dict set values $name $value
        }
    }
    return $values
}

proc infer::mean {numbers} {
    return [expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
}

# Mean tone-on minus tone-off step of one state's pairs, with their count.
proc infer::steps {values state} {
    foreach half {off on} {
        if {![dict exists $values ${state}_$half]} {
            error "reading ${state}_$half is missing"
        }
    }
    set off_values [dict get $values ${state}_off]
    set on_values [dict get $values ${state}_on]
    if {[llength $off_values] != [llength $on_values]} {
        error "an odd number of $state readings ([expr {[llength $off_values] + [llength $on_values]}]), the last ${state}_off has no ${state}_on"
    }
    return [lmap off $off_values on $on_values {expr {$on - $off}}]
}

# G_inf = 10 log10(dV_out / dV_ref) + K_cal, with each step the mean of its
# pairs' tone-on minus tone-off. The low-gain figures come from the OUTLO pairs
# when the readings hold them.
proc infer::gain {values k_cal} {
    variable ref_step_min
    variable ref_step_max
    variable floor_margin

    # pairs complete and equal in number
    set states {ref out lnaoff}
    set low [expr {[dict exists $values outlo_off] || [dict exists $values outlo_on]
                   || [dict exists $values s21_lo_db]}]
    if {$low} {lappend states outlo}
    foreach state $states {
        set steps($state) [steps $values $state]
    }
    set pairs [llength $steps(ref)]
    foreach state $states {
        if {[llength $steps($state)] != $pairs} {
            error "a pair is missing: [join [lmap name $states {format {%s has %d} $name [llength $steps($name)]}] {, }] pairs"
        }
    }

    set ref_step [mean $steps(ref)]
    set out_step [mean $steps(out)]
    set off_step [mean $steps(lnaoff)]

    # every reference pair on its own, so a tone missing from one pair shows
    set index 0
    foreach step [concat [list $ref_step] $steps(ref)] {
        if {$step < $ref_step_min || $step > $ref_step_max} {
            set which [expr {$index == 0 ? "reference step" : "reference step of pair $index"}]
            set verdict [expr {$step > $ref_step_max ? "tone too strong" : "no tone"}]
            error [format "%s: %s %.4f mV is outside %.1f to %.1f mV" $verdict $which \
                       [expr {$step * 1e3}] [expr {$ref_step_min * 1e3}] [expr {$ref_step_max * 1e3}]]
        }
        incr index
    }
    if {$out_step - $off_step < $floor_margin} {
        error [format "no gain: output step %.4f mV does not clear the LNA-off step %.4f mV" \
                   [expr {$out_step * 1e3}] [expr {$off_step * 1e3}]]
    }
    set result [dict create \
                    gain_db [expr {10.0 * log10($out_step / $ref_step) + $k_cal}] \
                    ref_step $ref_step out_step $out_step off_step $off_step pairs $pairs]

    # The low-gain reading rests on the high-gain one, which has just shown
    # the tester's tone, the detectors and the LNA's gain in the same pass. A
    # die at the 7 dB floor with a 7 dB step reads an OUTLO step of 15 to 29 uV
    # over the corners, which clears the LNA-off step by only 10 uV at ff_cold
    # and is about three times the reading noise with 12 pairs, so no margin
    # can be asked of it. It need only be positive, for its logarithm. A dead
    # low-gain path, or a tone lost from the OUTLO pairs that still reads
    # positive, gives a step far outside 5 to 7 dB and fails the die there.
    if {$low} {
        set low_step [mean $steps(outlo)]
        if {$low_step <= 0.0} {
            error [format "no low-gain step: OUTLO step %.4f mV is not above zero" [expr {$low_step * 1e3}]]
        }
        set low_gain [expr {10.0 * log10($low_step / $ref_step) + $k_cal}]
        dict set result low_step $low_step
        dict set result low_gain_db $low_gain
        dict set result step_db [expr {[dict get $result gain_db] - $low_gain}]
    }
    return $result
}

proc infer::main {argv} {
    global env
    set path ""
    set k_cal ""
    if {[info exists env(SIGNOFF_DIR)]} {set path [file join $env(SIGNOFF_DIR) readings.txt]}

    while {[llength $argv] > 0} {
        set argv [lassign $argv option]
        switch -- $option {
            -kcal {set argv [lassign $argv k_cal]}
            default {
                if {[string match -* $option]} {fail "unknown option $option"}
                set path $option
            }
        }
    }
    if {$k_cal eq ""} {
        set calibration [file join [file dirname [info script]] infer_cal.tcl]
        if {[catch {source $calibration} message]} {
            fail "no calibration: $message"
        }
        set k_cal $::infer::k_cal
    }
    if {![string is double -strict $k_cal]} {fail "bad calibration constant $k_cal"}
    if {$path eq ""} {fail "no readings file given"}

    if {[catch {
        set values [read_readings $path]
        set result [gain $values $k_cal]
    } message]} {
        fail $message
    }
    puts "pairs = [dict get $result pairs]"
    puts [format "ref_step_mv = %.6f" [expr {[dict get $result ref_step] * 1e3}]]
    puts [format "out_step_mv = %.6f" [expr {[dict get $result out_step] * 1e3}]]
    puts [format "off_step_mv = %.6f" [expr {[dict get $result off_step] * 1e3}]]
    puts [format "gain_inferred_db = %.4f" [dict get $result gain_db]]
    if {[dict exists $values s21_db]} {
        set s21 [dict get $values s21_db]
        puts [format "s21_4g_db = %.4f" $s21]
        puts [format "gain_error_db = %.4f" [expr {abs([dict get $result gain_db] - $s21)}]]
    }

    # low gain
    if {[dict exists $result low_gain_db]} {
        puts [format "outlo_step_mv = %.6f" [expr {[dict get $result low_step] * 1e3}]]
        puts [format "gain_lo_inferred_db = %.4f" [dict get $result low_gain_db]]
        puts [format "gain_step_db = %.4f" [dict get $result step_db]]
        if {[dict exists $values s21_lo_db]} {
            set s21_lo [dict get $values s21_lo_db]
            puts [format "s21_lo_4g_db = %.4f" $s21_lo]
            puts [format "gain_lo_error_db = %.4f" [expr {abs([dict get $result low_gain_db] - $s21_lo)}]]
            if {[dict exists $values s21_db]} {
                puts [format "s21_step_db = %.4f" [expr {[dict get $values s21_db] - $s21_lo}]]
            }
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    infer::main $argv
}

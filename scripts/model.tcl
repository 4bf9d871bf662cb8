#!/usr/bin/env tclsh
# Model bench: block simulations at the corner, parameter fits, Icarus run of the model

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_fit.tcl]
source [file join $root scripts model_icarus.tcl]

proc fail {message} {
    puts stderr "model.tcl: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this through signoff sim"
    }
}
set dir $::env(SIGNOFF_DIR)
set temperature $::env(SIGNOFF_TEMP)
set tone_emf 35.6e-3

# ---------------------------------------------------------------- decks
# signoff's own runs start ngspice with these settings
set handle [open [file join $dir .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $handle

# benches/model_DECK.sp into NAME.sp, with its placeholders filled
proc fill_deck {name deck values} {
    global root dir
    set handle [open [file join $root benches model_$deck.sp] r]
    set text [read $handle]
    close $handle
    set text [string map [concat [list @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST) \
                                      @ROOT@ $root] $values] $text]
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        error "deck $name left $placeholder unfilled"
    }
    set handle [open [file join $dir $name.sp] w]
    puts -nonewline $handle $text
    close $handle
}

# Start one deck in the background, by default model_NAME.sp; finish_deck waits for it.
proc start_deck {name {deck ""} {values {}}} {
    global dir
    if {$deck eq ""} {
        set deck $name
    }
    fill_deck $name $deck $values
    return [open "|sh -c {cd '$dir' && exec ngspice -b -o $name.log $name.sp}" r]
}

proc finish_deck {name pipe} {
    global dir
    read $pipe
    if {[catch {close $pipe} message]} {
        error "ngspice failed on $name (see $dir/$name.log): $message"
    }
    set handle [open [file join $dir $name.log] r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|aborted|timestep too small|singular matrix} $line]} {
            error "ngspice reported on $name: $line (see $dir/$name.log)"
        }
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z0-9_]+) = (\S+)\s*$} $line -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc need {values keys deck} {
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$deck printed no $key"
        }
        set value [dict get $values $key]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "$deck printed $key = $value"
        }
    }
}

proc read_columns {path columns} {
    if {![file readable $path]} {
        error "no data at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {![string is double -strict [lindex $fields 0]]} continue
        if {[llength $fields] != $columns} {
            error "$path: a line has [llength $fields] fields, not $columns: $line"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                error "$path: not a number in: $line"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path holds no data"
    }
    return $rows
}

# two at a time: the detector transient beside the others
if {[catch {
    set detectors_pipe [start_deck detectors]
    set two_tone [finish_deck two_tone [start_deck two_tone two_tone {@GAIN_LO@ 0}]]
    set two_tone_lo [finish_deck two_tone_lo [start_deck two_tone_lo two_tone {@GAIN_LO@ 1}]]
    set stages [finish_deck stages [start_deck stages]]
    set core [finish_deck core_sp [start_deck core_sp]]
    set detectors [finish_deck detectors $detectors_pipe]
    need $two_tone {iip3_dbm} two_tone
    need $two_tone_lo {iip3_dbm} two_tone_lo
    need $core {core_s21_db core_s21_lo_db} core_sp
    need $detectors {vmon tnode_gain couple path_gain off_gain clamp_gain} detectors
} message]} {
    # end our own background run, if it is still going
    if {[info exists detectors_pipe] && ![info exists detectors]} {
        catch {exec kill {*}[pid $detectors_pipe]}
    }
    fail $message
}

# ---------------------------------------------------------------- stage and input fits
# s in units of 2 pi GHz; both gains, each with its own set
proc read_stages {path} {
    set rows [read_columns $path 7]
    foreach name {h1 h2 yin} { set points($name) {} }
    foreach row $rows {
        lassign $row frequency h1_re h1_im h2_re h2_im yin_re yin_im
        set w [expr {$frequency / 1e9}]
        lappend points(h1) [list $w $h1_re $h1_im]
        lappend points(h2) [list $w $h2_re $h2_im]
        lappend points(yin) [list $w $yin_re $yin_im]
    }
    if {[llength $points(h1)] != 91} {
        error "$path has [llength $points(h1)] frequencies, not 91"
    }
    return [array get points]
}

if {[catch {
    array set high [read_stages [file join $dir stages.dat]]
    array set low [read_stages [file join $dir stages_lo.dat]]
} message]} {
    fail $message
}

# pairs first: conjugates together, then real roots two by two
proc pair_roots {roots} {
    set pairs {}
    set reals {}
    foreach root $roots {
        lassign $root re im
        if {$im > 0} {
            lappend pairs [list $re $im] [list $re [expr {-$im}]]
        } elseif {$im == 0} {
            lappend reals $root
        }
    }
    set ordered [concat $pairs [lsort -real -index 0 $reals]]
    if {[llength $ordered] != [llength $roots]} {
        error "roots do not come in conjugate pairs: $roots"
    }
    return $ordered
}

# Fit both stages and the input admittance of one gain into params under prefix
# (empty or lo_), print each fit's worst error under tag (empty or _lo), and
# return the admittance's numerator and denominator.
proc fit_gain {pointsName prefix tag} {
    upvar $pointsName points
    upvar params params
    foreach stage {1 2} {
        lassign [fit::stable_rational $points(h$stage) 4 4] numerator denominator mirrored
        lassign [fit::worst_error $points(h$stage) $numerator $denominator] worst_db worst_deg
        puts [format "stage%d%s_fit_error_db = %.5f" $stage $tag $worst_db]
        puts [format "stage%d%s_fit_error_deg = %.4f" $stage $tag $worst_deg]
        puts [format "stage%d%s_mirrored_poles = %d" $stage $tag $mirrored]
        set zeros [pair_roots [fit::roots $numerator]]
        set poles [pair_roots [fit::roots $denominator]]
        foreach pole $poles {
            if {[lindex $pole 0] >= 0} {
                error "stage $stage$tag fit has an unstable pole at $pole"
            }
        }
        dict set params ${prefix}s${stage}_k [expr {[lindex $numerator end] / [lindex $denominator end]}]
        set n 1
        foreach zero $zeros {
            dict set params ${prefix}s${stage}_z${n}_re [lindex $zero 0]
            dict set params ${prefix}s${stage}_z${n}_im [lindex $zero 1]
            incr n
        }
        set n 1
        foreach pole $poles {
            dict set params ${prefix}s${stage}_p${n}_re [lindex $pole 0]
            dict set params ${prefix}s${stage}_p${n}_im [lindex $pole 1]
            incr n
        }
    }

    lassign [fit::rational $points(yin) 5 5] numerator denominator
    lassign [fit::worst_error $points(yin) $numerator $denominator] worst_db worst_deg
    puts [format "input%s_fit_error_db = %.5f" $tag $worst_db]
    puts [format "input%s_fit_error_deg = %.4f" $tag $worst_deg]
    foreach name {yin_y0 yin_y1 yin_y2 yin_y3 yin_y4 yin_y5} value $numerator {
        dict set params $prefix$name $value
    }
    foreach name {yin_e1 yin_e2 yin_e3 yin_e4 yin_e5} value [lrange $denominator 1 end] {
        dict set params $prefix$name $value
    }
    return [list $numerator $denominator]
}

# largest change in dB of a response from high to low gain
proc shift_db {high_points low_points} {
    set worst 0.0
    foreach high $high_points low $low_points {
        lassign $high w high_re high_im
        lassign $low w_low low_re low_im
        set ratio [fit::cabs [fit::cdiv [list $low_re $low_im] [list $high_re $high_im]]]
        set worst [expr {max($worst, abs(20.0 * log10($ratio)))}]
    }
    return $worst
}

set params [dict create]
if {[catch {
    lassign [fit_gain high "" ""] numerator denominator
    fit_gain low lo_ _lo

    # Stage 1 and the input move with the divider, because C_D is smaller than
    # the divider's load on d1; this shows how far, against their fit errors.
    puts [format "stage1_lo_shift_db = %.5f" [shift_db $high(h1) $low(h1)]]
    puts [format "input_lo_shift_db = %.5f" [shift_db $high(yin) $low(yin)]]

    # effective C_T from the test-mode coupling at 4 GHz, through the fitted Y_in
    set w [expr {2 * 3.14159265358979 * 4e9}]
    set yin [fit::cdiv [fit::polyval $numerator {0.0 4.0}] [fit::polyval $denominator {0.0 4.0}]]
    set ysource [fit::cdiv {1.0 0.0} [list 50.0 [expr {$w * 2e-9}]]]
    set node [fit::cabs [list [expr {[lindex $yin 0] + [lindex $ysource 0]}] [expr {[lindex $yin 1] + [lindex $ysource 1]}]]]
    dict set params c_test [expr {[dict get $detectors couple] * $node / $w}]
    puts [format "block_c_test_ff = %.3f" [expr {[dict get $params c_test] * 1e15}]]
} message]} {
    fail "fit: $message"
}

# ---------------------------------------------------------------- noise figure at 4 GHz
# input-referred density less the source's own at the simulation temperature, against 290 K
proc noise_figure {path} {
    global temperature
    set rows [read_columns $path 2]
    if {[llength $rows] != 3} {
        error "[file tail $path] has [llength $rows] points, not 3"
    }
    lassign [lindex $rows 1] frequency density
    if {abs($frequency - 4e9) > 1e6 || $density <= 0} {
        error "unexpected noise point $frequency $density"
    }
    set boltzmann 1.380649e-23
    set source_sim [expr {4 * $boltzmann * ($temperature + 273.15) * 50}]
    set source_290 [expr {4 * $boltzmann * 290.0 * 50}]
    return [expr {10 * log10(1 + ($density ** 2 - $source_sim) / $source_290)}]
}

if {[catch {
    dict set params nf_db [noise_figure [file join $dir stages_noise.dat]]
    dict set params lo_nf_db [noise_figure [file join $dir stages_lo_noise.dat]]
    puts [format "block_nf_db = %.4f" [dict get $params nf_db]]
    puts [format "block_nf_lo_db = %.4f" [dict get $params lo_nf_db]]
} message]} {
    fail "noise: $message"
}

# ---------------------------------------------------------------- detectors
# one-period (250 ps) averages of the hold nodes; tone on at 120 ns
proc window_average {rows column from to} {
    set sum 0.0
    set count 0
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $from && $t < $to} {
            set sum [expr {$sum + [lindex $row $column]}]
            incr count
        }
    }
    if {$count < 10} {
        error "window $from to $to holds $count samples"
    }
    return [expr {$sum / $count}]
}

proc settling {rows column start} {
    set before [window_average $rows $column [expr {$start - 20e-9}] $start]
    set final [window_average $rows $column 280e-9 300e-9]
    set earlier [window_average $rows $column 250e-9 270e-9]
    set step [expr {$final - $before}]
    if {$step < 50e-6} {
        error "detector step of [expr {$step * 1e3}] mV is missing or inverted"
    }
    if {abs($final - $earlier) > 0.01 * $step} {
        error "detector still moving at the end of the run"
    }

    # last exit from the 1 % band, on a sliding one-period average
    set width 25
    set values {}
    set times {}
    foreach row $rows {
        lappend times [lindex $row 0]
        lappend values [lindex $row $column]
    }
    set last $start
    set sum 0.0
    for {set i 0} {$i < [llength $values]} {incr i} {
        set sum [expr {$sum + [lindex $values $i]}]
        if {$i >= $width} {
            set sum [expr {$sum - [lindex $values [expr {$i - $width}]]}]
        }
        if {$i < $width} continue
        set centre [expr {[lindex $times $i] - $width * 5e-12}]
        if {$centre > $start && abs($sum / $width - $final) > 0.01 * $step} {
            set last $centre
        }
    }
    return [list $before $step [expr {($last - $start) * 1e9}]]
}

if {[catch {
    set rows [read_columns [file join $dir detectors.dat] 3]
    lassign [settling $rows 1 120e-9] ref_level ref_step ref_settle
    lassign [settling $rows 2 120e-9] out_level out_step out_settle
    set tnode_amp [expr {$tone_emf * [dict get $detectors tnode_gain]}]
    set out_amp [expr {$tnode_amp * [dict get $detectors path_gain]}]
    puts [format "block_ref_step_mv = %.5f" [expr {$ref_step * 1e3}]]
    puts [format "block_out_step_mv = %.5f" [expr {$out_step * 1e3}]]
    puts [format "block_settle_ref_ns = %.3f" $ref_settle]
    puts [format "block_settle_out_ns = %.3f" $out_settle]
    dict set params ref_level $ref_level
    dict set params out_level $out_level
    dict set params ref_k [expr {$ref_step / $tnode_amp ** 2}]
    dict set params out_k [expr {$out_step / $out_amp ** 2}]
    dict set params ref_tau_ns [expr {max($ref_settle, 1.0) / log(100.0)}]
    dict set params out_tau_ns [expr {max($out_settle, 1.0) / log(100.0)}]
    dict set params vmon_level [dict get $detectors vmon]
    dict set params tnode_gain [dict get $detectors tnode_gain]
    dict set params clamp_gain [dict get $detectors clamp_gain]
    dict set params off_gain [dict get $detectors off_gain]
} message]} {
    fail "detectors: $message"
}

dict set params iip3_dbm [dict get $two_tone iip3_dbm]
dict set params lo_iip3_dbm [dict get $two_tone_lo iip3_dbm]
puts [format "block_iip3_dbm = %.4f" [dict get $two_tone iip3_dbm]]
puts [format "block_iip3_lo_dbm = %.4f" [dict get $two_tone_lo iip3_dbm]]

icarus::write_params [file join $dir model_params.txt] $params

# ---------------------------------------------------------------- the model in Icarus
# one testbench a gain, side by side
set expected {s21_db gain_4g_db gain_lo_4g_db iip3_dbm nf_db ref_step_mv out_step_mv settle_ns noise_segments}
if {[catch {
    set high_pipe [icarus::start $dir model_tb [icarus::bench_testbench $params 0]]
    set low_pipe [icarus::start $dir model_lo_tb [icarus::bench_testbench $params 1]]
    set figures [icarus::finish $dir model_tb $high_pipe $expected]
    set figures_lo [icarus::finish $dir model_lo_tb $low_pipe $expected]
} message]} {
    foreach pipe {high_pipe low_pipe} {
        if {[info exists $pipe]} {
            catch {exec kill {*}[pid [set $pipe]]}
        }
    }
    fail $message
}
foreach run [list $figures $figures_lo] {
    if {[dict get $run noise_segments] < 300} {
        fail "the noise run gave [dict get $run noise_segments] segments"
    }
}

set core_s21 [dict get $core core_s21_db]
set core_s21_lo [dict get $core core_s21_lo_db]
set model_s21 [dict get $figures s21_db]
set model_s21_lo [dict get $figures_lo s21_db]
puts [format "core_s21_db = %.4f" $core_s21]
puts [format "core_s21_lo_db = %.4f" $core_s21_lo]
puts [format "core_step_db = %.4f" [expr {$core_s21 - $core_s21_lo}]]
puts [format "gain_4g_db = %.4f" [dict get $figures gain_4g_db]]
puts [format "gain_lo_4g_db = %.4f" [dict get $figures gain_lo_4g_db]]
foreach name {s21_db nf_db iip3_dbm ref_step_mv out_step_mv} {
    puts [format "%s = %.4f" $name [dict get $figures $name]]
}
foreach name {s21 nf iip3 out_step} unit {db db dbm mv} {
    puts [format "%s_lo_%s = %.4f" $name $unit [dict get $figures_lo ${name}_$unit]]
}
puts [format "settle_ns = %.1f" [dict get $figures_lo settle_ns]]
puts [format "step_db = %.4f" [expr {$model_s21 - $model_s21_lo}]]
puts [format "s21_error_db = %.4f" [expr {abs($model_s21 - $core_s21)}]]
puts [format "s21_lo_error_db = %.4f" [expr {abs($model_s21_lo - $core_s21_lo)}]]

#!/usr/bin/env tclsh
# Records from the model at each corner: compression, band, bond wire
#
#   tclsh scripts/model_records.tcl compression|band|bond CORNER...
#
# Each corner's parameters come from its model bench run in build/model/CORNER.

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_icarus.tcl]

proc fail {message} {
    puts stderr "model_records.tcl: $message"
    exit 1
}

proc corner_params {corner} {
    global root
    set path [file join $root build model $corner spec model $corner model_params.txt]
    if {![file readable $path]} {
        error "no parameters for $corner: run 'signoff sim signoff/dobra_lna.toml model --corner $corner --out build/model/$corner' first"
    }
    return [icarus::read_params $path]
}

# one instance of the core model; gain_lo is a constant of the testbench (low or high)
proc instance {name inputs {gain low}} {
    lassign $inputs rf_in tone
    return "    real ${name}_out, ${name}_atest;
    dobra_lna_core_model $name (.rf_in($rf_in), .rf_out(${name}_out), .test_tone($tone), .atest(${name}_atest),
        .lna_off(low), .det_on(det_on), .sel_bias(low), .sel_ref(sel_ref), .sel_out(sel_out),
        .atest_dis(low), .tnode_free(det_on), .gain_lo($gain));"
}

# gain against available input power at 4 GHz, -40 dBm to past the 1 dB point, both gains
proc compression {params} {
    set levels {}
    for {set dbm -40} {$dbm <= 4} {incr dbm 2} { lappend levels $dbm }
    set text [icarus::preamble]
    append text "    logic low = 1'b0, low_gain = 1'b1, det_on = 1'b0, sel_ref = 1'b0, sel_out = 1'b0;\n"
    foreach dbm $levels {
        foreach mode {0 1} {
            set name level[expr {$dbm + 100}]_$mode
            append text "    real ${name}_in = 0.0, ${name}_c = 0, ${name}_s = 0;\n"
            append text [instance $name [list ${name}_in 0.0] [expr {$mode ? "low_gain" : "low"}]] \n
            append text [icarus::defparams $name $params {rf_noise_on 0 det_noise_on 0}] \n
        }
    }
    append text "    real t, emf;\n    int n = 0;\n    initial begin\n        #(STEP / 2);\n        forever begin\n            t = \$realtime;\n"
    foreach dbm $levels {
        append text "            emf = 2.0 * \$sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($dbm / 10.0));\n"
        foreach mode {0 1} input {input_4g_db input_lo_4g_db} {
            set name level[expr {$dbm + 100}]_$mode
            append text "            ${name}_in = emf / 2.0 * 10.0 ** (${name}.$input / 20.0) * \$sin(2.0 * PI * 4.0 * t);\n"
            append text "            if (t > 10.0 && t <= 20.0) dft_add(${name}_out, 4.0, t, ${name}_c, ${name}_s);\n"
        }
    }
    append text "            if (t > 10.0 && t <= 20.0) n += 1;\n            #(STEP);\n        end\n    end\n"
    append text "    initial begin\n        #20.1;\n"
    foreach dbm $levels {
        append text "        emf = 2.0 * \$sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($dbm / 10.0));\n"
        foreach mode {0 1} {
            set name level[expr {$dbm + 100}]_$mode
            append text "        \$display(\"gain_[expr {$dbm + 100}]_$mode = %.6f\", 20.0 * \$log10(2.0 * amplitude(${name}_c, ${name}_s, n) / emf));\n"
        }
    }
    append text "        \$finish;\n    end\nendmodule\n"
    return [list $text $levels]
}

# small-signal gain and the input power at which it has fallen by 1 dB
proc p1db {levels gains} {
    set small [lindex $gains 0]
    for {set i 1} {$i < [llength $gains]} {incr i} {
        set drop [expr {$small - [lindex $gains $i]}]
        if {$drop >= 1.0} {
            set previous [expr {$small - [lindex $gains [expr {$i - 1}]]}]
            return [list $small [expr {[lindex $levels [expr {$i - 1}]] + 2.0 * (1.0 - $previous) / ($drop - $previous)}]]
        }
    }
    error "no 1 dB compression up to [lindex $levels end] dBm"
}

# S21 and noise figure, 1 to 10 GHz in 0.5 GHz steps, 2 nH, in one gain (0 high, 1 low)
proc band {params mode} {
    set text [icarus::preamble]
    append text "    logic low = 1'b0, low_gain = 1'b$mode, det_on = 1'b0, sel_ref = 1'b0, sel_out = 1'b0;\n"
    append text "    real tones_in = 0.0, quiet_in = 0.0;\n"
    append text [instance tones {tones_in 0.0} low_gain] \n
    append text [icarus::defparams tones $params {rf_noise_on 0 det_noise_on 0}] \n
    append text [instance quiet {quiet_in 0.0} low_gain] \n
    append text [icarus::defparams quiet $params {rf_noise_on 1 det_noise_on 0}] \n
    append text [string map [list @MODE@ $mode] {
    localparam int TONES = 19;
    localparam int SEGMENT = 2000;
    real in_c [0:TONES-1], in_s [0:TONES-1], out_c [0:TONES-1], out_s [0:TONES-1];
    real seg_c [0:TONES-1], seg_s [0:TONES-1], power [0:TONES-1];
    real t, f, sum;
    int n = 0, n_seg = 0, segments = 0;

    initial begin
        for (int k = 0; k < TONES; k++) begin
            in_c[k] = 0; in_s[k] = 0; out_c[k] = 0; out_s[k] = 0;
            seg_c[k] = 0; seg_s[k] = 0; power[k] = 0;
        end
        #(STEP / 2);
        forever begin
            t = $realtime;
            sum = 0.0;
            for (int k = 0; k < TONES; k++) sum += 0.2e-3 * $sin(2.0 * PI * (1.0 + 0.5 * k) * t);
            tones_in = sum;
            if (t > 10.0 && t <= 30.0) begin
                for (int k = 0; k < TONES; k++) begin
                    f = 1.0 + 0.5 * k;
                    in_c[k] += tones_in * $cos(2.0 * PI * f * t);
                    in_s[k] += tones_in * $sin(2.0 * PI * f * t);
                    out_c[k] += tones_out * $cos(2.0 * PI * f * t);
                    out_s[k] += tones_out * $sin(2.0 * PI * f * t);
                end
                n += 1;
            end
            if (t > 10.0) begin
                for (int k = 0; k < TONES; k++) begin
                    f = 1.0 + 0.5 * k;
                    seg_c[k] += quiet_out * $cos(2.0 * PI * f * t);
                    seg_s[k] += quiet_out * $sin(2.0 * PI * f * t);
                end
                n_seg += 1;
                if (n_seg == SEGMENT) begin
                    for (int k = 0; k < TONES; k++) begin
                        power[k] += seg_c[k] ** 2 + seg_s[k] ** 2;
                        seg_c[k] = 0; seg_s[k] = 0;
                    end
                    n_seg = 0;
                    segments += 1;
                end
            end
            #(STEP);
        end
    end

    initial begin
        real gain, input_db, density, source;
        #4010.1;
        $display("segments = %0d", segments);
        for (int k = 0; k < TONES; k++) begin
            f = 1.0 + 0.5 * k;
            gain = amplitude(out_c[k], out_s[k], n) / amplitude(in_c[k], in_s[k], n);
            input_db = tones.input_gain_db(f * 1e9, 2e-9, @MODE@);
            density = 2.0 * (power[k] / segments) * STEP * 1e-9 / SEGMENT / (gain * gain);
            source = 4.0 * 1.380649e-23 * 290.0 * 50.0 * (10.0 ** (input_db / 20.0) / 2.0) ** 2;
            $display("s21_%0d = %.6f", k, 20.0 * $log10(gain) + input_db);
            $display("nf_%0d = %.6f", k, 10.0 * $log10(1.0 + density / source));
        end
        $finish;
    end
endmodule
}]
    return $text
}

# inferred gain and S21 at 4 GHz for 1.5, 2 and 2.5 nH
proc bond {params} {
    set wires {1.5 2.0 2.5}
    set text [icarus::preamble]
    append text "    logic low = 1'b0, det_on = 1'b0, sel_ref = 1'b0, sel_out = 1'b0;\n    real tone = 0.0;\n"
    foreach wire $wires {
        set name wire[string map {. _} $wire]
        append text [instance $name [list 0.0 tone]] \n
        append text [icarus::defparams $name $params [list rf_noise_on 0 det_noise_on 0 lbond ${wire}e-9]] \n
        append text "    real ${name}_ref_off, ${name}_ref_on, ${name}_out_off, ${name}_out_on;\n"
    }
    append text "    initial begin\n        #20 det_on = 1; sel_ref = 1;\n        #380;\n"
    foreach wire $wires { set name wire[string map {. _} $wire]; append text "        ${name}_ref_off = ${name}_atest;\n" }
    append text "        tone = 35.6e-3;\n        #400;\n"
    foreach wire $wires { set name wire[string map {. _} $wire]; append text "        ${name}_ref_on = ${name}_atest;\n" }
    append text "        tone = 0.0; sel_ref = 0; sel_out = 1;\n        #400;\n"
    foreach wire $wires { set name wire[string map {. _} $wire]; append text "        ${name}_out_off = ${name}_atest;\n" }
    append text "        tone = 35.6e-3;\n        #400;\n"
    foreach wire $wires {
        set name wire[string map {. _} $wire]
        set tag [string map {. _} $wire]
        append text "        ${name}_out_on = ${name}_atest;\n"
        append text "        \$display(\"s21_$tag = %.6f\", ${name}.gain_4g_db);\n"
        append text "        \$display(\"ratio_$tag = %.6f\", 10.0 * \$log10((${name}_out_on - ${name}_out_off) / (${name}_ref_on - ${name}_ref_off)));\n"
    }
    append text "        \$finish;\n    end\nendmodule\n"
    return [list $text $wires]
}

# ---------------------------------------------------------------- main
set record [lindex $argv 0]
set corners [lrange $argv 1 end]
if {$record ni {compression band bond} || [llength $corners] == 0} {
    fail "usage: model_records.tcl compression|band|bond CORNER..."
}
set out [file join $root build model records]
file mkdir $out

if {$record eq "bond"} {
    source [file join $root scripts infer_cal.tcl]
    puts "inferred gain from the model's detector steps with K_cal = $::infer::k_cal dB"
    puts [format "%-13s %6s %9s %9s %9s" corner wire S21 G_inf G_inf-S21]
}
if {$record eq "compression"} {
    puts "gain (dB) at 4 GHz from -40 dBm in 2 dB steps, high gain then low gain"
    puts [format "%-13s %9s %10s %9s %10s" corner gain_db p1db_dbm gain_lo_db p1db_lo_dbm]
}
if {$record eq "band"} {
    puts "S21 and NF (dB) at 1 to 10 GHz in 0.5 GHz steps, 2 nH, source at 290 K, high gain then low gain (_lo)"
}

foreach corner $corners {
    if {[catch {
        set params [corner_params $corner]
        switch $record {
            compression {
                lassign [compression $params] text levels
                set keys {}
                foreach dbm $levels { lappend keys gain_[expr {$dbm + 100}]_0 gain_[expr {$dbm + 100}]_1 }
                set figures [icarus::run $out compression_$corner $text $keys]
                set summary {}
                set curves {}
                foreach mode {0 1} {
                    set gains {}
                    foreach dbm $levels { lappend gains [dict get $figures gain_[expr {$dbm + 100}]_$mode] }
                    lappend summary {*}[p1db $levels $gains]
                    set row {}
                    foreach gain $gains { lappend row [format %.2f $gain] }
                    lappend curves $row
                }
                puts [format "%-13s %9.3f %10.2f %9.3f %10.2f" $corner {*}$summary]
                puts "  high [lindex $curves 0]"
                puts "  low  [lindex $curves 1]"
            }
            band {
                set keys {segments}
                for {set k 0} {$k < 19} {incr k} { lappend keys s21_$k nf_$k }
                set pipes {}
                foreach mode {0 1} {
                    lappend pipes [icarus::start $out band_${corner}_$mode [band $params $mode]]
                }
                foreach mode {0 1} pipe $pipes tag {"" _lo} {
                    if {[catch {icarus::finish $out band_${corner}_$mode $pipe $keys} figures]} {
                        # end our own other run before giving up
                        catch {exec kill {*}[pid [lindex $pipes 1]]}
                        error $figures
                    }
                    if {[dict get $figures segments] < 350} {
                        error "the noise run gave [dict get $figures segments] segments"
                    }
                    set s21 {}
                    set nf {}
                    for {set k 0} {$k < 19} {incr k} {
                        lappend s21 [format %6.2f [dict get $figures s21_$k]]
                        lappend nf [format %6.2f [dict get $figures nf_$k]]
                    }
                    puts [format "%s %-6s %s" $corner S21$tag [join $s21]]
                    puts [format "%s %-6s %s" $corner NF$tag [join $nf]]
                }
            }
            bond {
                lassign [bond $params] text wires
                set keys {}
                foreach wire $wires { lappend keys s21_[string map {. _} $wire] ratio_[string map {. _} $wire] }
                set figures [icarus::run $out bond_$corner $text $keys]
                foreach wire $wires {
                    set tag [string map {. _} $wire]
                    set s21 [dict get $figures s21_$tag]
                    set inferred [expr {[dict get $figures ratio_$tag] + $::infer::k_cal}]
                    puts [format "%-13s %4.1fnH %9.3f %9.3f %9.3f" $corner $wire $s21 $inferred [expr {$inferred - $s21}]]
                }
            }
        }
    } message]} {
        fail "$corner: $message"
    }
}

# Icarus runs of the real-number model, shared by the model bench and its records

package require Tcl 8.6

namespace eval icarus {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# parameters as "name value" lines, as the model bench writes them
proc icarus::read_params {path} {
    if {![file readable $path]} {
        error "no model parameters at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set params [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "unreadable parameter line in $path: $line"
        }
        dict set params [lindex $line 0] [lindex $line 1]
    }
    return $params
}

proc icarus::write_params {path params} {
    set handle [open $path w]
    dict for {name value} $params {
        puts $handle [format "%-16s %.10g" $name $value]
    }
    close $handle
}

# defparam lines for one instance, with overrides
proc icarus::defparams {instance params {overrides {}}} {
    set lines {}
    dict for {name value} [dict merge $params $overrides] {
        lappend lines [format "    defparam %s.%s = %.12g;" $instance $name $value]
    }
    return [join $lines \n]
}

# Compile a testbench (module tb) against the model and start it; icarus::finish
# waits for it and returns its "name = value" figures.
proc icarus::start {dir name testbench} {
    variable root
    set source [file join $dir $name.sv]
    set handle [open $source w]
    puts $handle $testbench
    close $handle

    set image [file join $dir $name.vvp]
    set log [file join $dir $name.log]
    if {[catch {exec iverilog -g2012 -s tb -o $image [file join $root model dobra_lna.sv] \
                    [file join $root rtl lna_seq.sv] $source > $log 2>@1} message]} {
        error "iverilog failed on $name (see $log): $message"
    }
    return [open "|vvp -n $image 2>@1" r]
}

proc icarus::finish {dir name pipe expected} {
    set log [file join $dir $name.log]
    set text [read $pipe]
    set failed [catch {close $pipe} message]
    set handle [open $log a]
    puts -nonewline $handle $text
    close $handle
    if {$failed} {
        error "vvp failed on $name (see $log): $message"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z0-9_]+) = (\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
                error "$name printed $key = $value (see $log)"
            }
            dict set figures $key $value
        }
    }
    foreach key $expected {
        if {![dict exists $figures $key]} {
            error "$name printed no $key (see $log)"
        }
    }
    return $figures
}

proc icarus::run {dir name testbench expected} {
    return [finish $dir $name [start $dir $name $testbench] $expected]
}

# Sampling clock of a testbench: half a model step after the model's own, so the
# two never race. Amplitudes by a plain DFT over a whole number of cycles.
proc icarus::preamble {} {
    return {
`timescale 1ns / 1ps
module tb;
    localparam real PI = 3.14159265358979;
    localparam real STEP = 0.005;

    task automatic dft_add(input real value, input real f_ghz, input real t,
                           inout real c, inout real s);
        c += value * $cos(2.0 * PI * f_ghz * t);
        s += value * $sin(2.0 * PI * f_ghz * t);
    endtask

    function automatic real amplitude(input real c, input real s, input int n);
        amplitude = 2.0 * $sqrt(c * c + s * s) / n;
    endfunction
}
}

# S21 at 4 GHz and its voltage gain, two-tone IIP3, noise figure at 4 GHz and the
# detector steps for the -25 dBm tone, each from its own instance of the model,
# in one gain mode (0 high, 1 low). In low gain the tone's instance starts in
# high gain and switches at 5 ns, which gives the model's settling time.
proc icarus::bench_testbench {params mode} {
    set input [expr {$mode ? "input_lo_4g_db" : "input_4g_db"}]
    set text [preamble]
    append text [string map [list @MODE@ $mode] {
    logic low = 1'b0, lo = 1'b@MODE@, tone_lo = 1'b0;

    // small tone, noise off
    real tone_in, tone_out, tone_atest;
    dobra_lna_core_model tone (.rf_in(tone_in), .rf_out(tone_out), .test_tone(0.0), .atest(tone_atest),
        .lna_off(low), .det_on(low), .sel_bias(low), .sel_ref(low), .sel_out(low),
        .atest_dis(low), .tnode_free(low), .gain_lo(tone_lo));
    initial #5 tone_lo = lo;

    // two tones at -30 dBm each, noise off
    real two_in, two_out, two_atest;
    dobra_lna_core_model two (.rf_in(two_in), .rf_out(two_out), .test_tone(0.0), .atest(two_atest),
        .lna_off(low), .det_on(low), .sel_bias(low), .sel_ref(low), .sel_out(low),
        .atest_dis(low), .tnode_free(low), .gain_lo(lo));

    // input-referred noise alone
    real quiet_in = 0.0, quiet_out, quiet_atest;
    dobra_lna_core_model quiet (.rf_in(quiet_in), .rf_out(quiet_out), .test_tone(0.0), .atest(quiet_atest),
        .lna_off(low), .det_on(low), .sel_bias(low), .sel_ref(low), .sel_out(low),
        .atest_dis(low), .tnode_free(low), .gain_lo(lo));

    // test path, reading noise off; its RF path carries nothing, so it steps once a microsecond
    real test_in = 0.0, test_out, test_tone_emf = 0.0, test_atest;
    logic det_on = 0, sel_ref = 0, sel_out = 0, atest_dis = 0, tnode_free = 0;
    dobra_lna_core_model test (.rf_in(test_in), .rf_out(test_out), .test_tone(test_tone_emf),
        .atest(test_atest), .lna_off(low), .det_on, .sel_bias(low), .sel_ref, .sel_out,
        .atest_dis, .tnode_free, .gain_lo(lo));

}]
    append text [defparams tone $params {rf_noise_on 0 det_noise_on 0}] \n
    append text [defparams two $params {rf_noise_on 0 det_noise_on 0}] \n
    append text [defparams quiet $params {rf_noise_on 1 det_noise_on 0}] \n
    append text [defparams test $params {rf_noise_on 0 det_noise_on 0 STEP_NS 1000.0}] \n
    append text [string map [list @INPUT@ $input] {
    real t, tone_amp, two_emf, two_amp;
    real in_c = 0, in_s = 0, out_c = 0, out_s = 0;
    real lo_c = 0, lo_s = 0, hi_c = 0, hi_s = 0, im_lo_c = 0, im_lo_s = 0, im_hi_c = 0, im_hi_s = 0;
    real seg_c, seg_s, noise_power = 0;
    int n_tone = 0, n_two = 0, n_seg = 0, segments = 0;
    localparam int SEGMENT = 1000;

    // tone's amplitude in 0.5 ns windows (two cycles) from 5 to 10 ns
    localparam int WINDOWS = 10;
    real window_c [0:WINDOWS-1], window_s [0:WINDOWS-1];
    int window, n_window = 0;

    initial begin
        for (int k = 0; k < WINDOWS; k++) begin
            window_c[k] = 0; window_s[k] = 0;
        end
        tone_in = 0.0;
        two_in = 0.0;
        tone_amp = 1e-3;
        seg_c = 0; seg_s = 0;
        #(STEP / 2);
        two_emf = 2.0 * $sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (-30.0 / 10.0));
        two_amp = two_emf / 2.0 * 10.0 ** (two.@INPUT@ / 20.0);
        forever begin
            t = $realtime;
            tone_in = tone_amp * $sin(2.0 * PI * 4.0 * t);
            two_in = two_amp * ($sin(2.0 * PI * 3.95 * t) + $sin(2.0 * PI * 4.05 * t));

            if (t > 5.0 && t <= 10.0) begin
                window = $floor((t - 5.0) / 0.5);
                dft_add(tone_out, 4.0, t, window_c[window], window_s[window]);
                if (window == 0) n_window += 1;
            end

            // 4 GHz over 10 ns after 10 ns, both tones over 20 ns after 10 ns
            if (t > 10.0 && t <= 20.0) begin
                dft_add(tone_in, 4.0, t, in_c, in_s);
                dft_add(tone_out, 4.0, t, out_c, out_s);
                n_tone += 1;
            end
            if (t > 10.0 && t <= 30.0) begin
                dft_add(two_out, 3.95, t, lo_c, lo_s);
                dft_add(two_out, 4.05, t, hi_c, hi_s);
                dft_add(two_out, 3.85, t, im_lo_c, im_lo_s);
                dft_add(two_out, 4.15, t, im_hi_c, im_hi_s);
                n_two += 1;
            end

            // noise at 4 GHz in 5 ns segments after 10 ns
            if (t > 10.0) begin
                dft_add(quiet_out, 4.0, t, seg_c, seg_s);
                n_seg += 1;
                if (n_seg == SEGMENT) begin
                    noise_power += seg_c * seg_c + seg_s * seg_s;
                    segments += 1;
                    seg_c = 0; seg_s = 0; n_seg = 0;
                end
            end
            #(STEP);
        end
    end

    // detector states: reference tone off and on, then output tone off and on
    localparam real TONE_EMF = 35.6e-3;
    real ref_off, ref_on, out_off, out_on;
    initial begin
        #20 det_on = 1; tnode_free = 1; sel_ref = 1;
        #380 ref_off = test_atest;
        test_tone_emf = TONE_EMF;
        #400 ref_on = test_atest;
        test_tone_emf = 0.0; sel_ref = 0; sel_out = 1;
        #400 out_off = test_atest;
        test_tone_emf = TONE_EMF;
        #400 out_on = test_atest;
    end

    initial begin
        real gain, s21, fund, im3, pin, density, source, nf, settled;
        #1610;
        gain = amplitude(out_c, out_s, n_tone) / amplitude(in_c, in_s, n_tone);
        s21 = 20.0 * $log10(gain) + tone.@INPUT@;
        $display("voltage_gain_db = %.6f", 20.0 * $log10(gain));
        $display("s21_db = %.6f", s21);
        $display("gain_4g_db = %.6f", tone.gain_4g_db);
        $display("gain_lo_4g_db = %.6f", tone.gain_lo_4g_db);
        $display("input_4g_db = %.6f", tone.@INPUT@);

        // last window more than 0.5 dB from the settled amplitude, counted from the switch
        settled = 0.0;
        for (int k = 0; k < WINDOWS; k++) begin
            fund = 20.0 * $log10(amplitude(window_c[k], window_s[k], n_window) / amplitude(out_c, out_s, n_tone));
            if (fund > 0.5 || fund < -0.5) settled = 0.5 * (k + 1);
        end
        $display("settle_ns = %.3f", settled);

        fund = (20.0 * $log10(amplitude(lo_c, lo_s, n_two)) + 20.0 * $log10(amplitude(hi_c, hi_s, n_two))) / 2.0;
        im3 = (20.0 * $log10(amplitude(im_lo_c, im_lo_s, n_two)) + 20.0 * $log10(amplitude(im_hi_c, im_hi_s, n_two))) / 2.0;
        $display("iip3_dbm = %.6f", -30.0 + (fund - im3) / 2.0);

        // one-sided density at the output, referred to the pin, against the source's share there
        density = 2.0 * (noise_power / segments) * STEP * 1e-9 / SEGMENT;
        density = density / (gain * gain);
        source = 4.0 * 1.380649e-23 * 290.0 * 50.0 * (10.0 ** (tone.@INPUT@ / 20.0) / 2.0) ** 2;
        nf = 10.0 * $log10(1.0 + density / source);
        $display("noise_segments = %0d", segments);
        $display("nf_db = %.6f", nf);

        $display("ref_level_v = %.6f", ref_off);
        $display("ref_step_mv = %.6f", (ref_on - ref_off) * 1e3);
        $display("out_level_v = %.6f", out_off);
        $display("out_step_mv = %.6f", (out_on - out_off) * 1e3);
        $finish;
    end
endmodule
}]
    return $text
}

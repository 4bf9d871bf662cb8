// Real-number model of the dobra-lna macro for the receiver's chip simulations.
//
// The RF path is a sampled waveform at a fixed 5 ps step, because the mixer
// behind it needs the carrier itself: each stage is its fitted poles, zeros and
// gain, mapped to a discrete-time filter by the bilinear transform, with an
// input-referred noise source and a clipped third-order term at the output. The
// test path runs in envelope form on a 1 ns step, because the tester's tone has
// one known frequency and the detectors only report its amplitude squared.

`timescale 1ns / 1ps

module dobra_lna_core_model #(
    // sample steps (ns)
    parameter real STEP_NS = 0.005,
    parameter real ENVELOPE_NS = 1.0,

    // Stage transfers H(s) = k (s - z1)..(s - z4) / ((s - p1)..(s - p4)), s in units of
    // 2 pi GHz, roots real or in conjugate pairs (z1, z2), (z3, z4), (p1, p2), (p3, p4).
    // s1: v(d1)/v(rf_in), s2: v(rf_out)/v(d1) into the mixer.
    parameter real s1_k = 0.101155,
    parameter real s1_z1_re = -0.243678, parameter real s1_z1_im = 0.634804,
    parameter real s1_z2_re = -0.243678, parameter real s1_z2_im = -0.634804,
    parameter real s1_z3_re = -0.561299, parameter real s1_z3_im = 0.0,
    parameter real s1_z4_re = 128.008, parameter real s1_z4_im = 0.0,
    parameter real s1_p1_re = -1.51057, parameter real s1_p1_im = 1.82919,
    parameter real s1_p2_re = -1.51057, parameter real s1_p2_im = -1.82919,
    parameter real s1_p3_re = -0.302688, parameter real s1_p3_im = 1.11313,
    parameter real s1_p4_re = -0.302688, parameter real s1_p4_im = -1.11313,
    parameter real s2_k = 0.0215876,
    parameter real s2_z1_re = -125.583, parameter real s2_z1_im = 0.0,
    parameter real s2_z2_re = -0.497181, parameter real s2_z2_im = 0.0,
    parameter real s2_z3_re = 0.0121776, parameter real s2_z3_im = 0.0,
    parameter real s2_z4_re = 89.7632, parameter real s2_z4_im = 0.0,
    parameter real s2_p1_re = -1.95058, parameter real s2_p1_im = 3.09297,
    parameter real s2_p2_re = -1.95058, parameter real s2_p2_im = -3.09297,
    parameter real s2_p3_re = -25.0192, parameter real s2_p3_im = 0.0,
    parameter real s2_p4_re = -6.50457, parameter real s2_p4_im = 0.0,

    // RF_IN pin admittance, pad and core in normal mode (siemens):
    // Y(s) = (y0 + y1 s + .. + y5 s^5) / (1 + e1 s + .. + e5 s^5)
    parameter real yin_y0 = 0.000250283, parameter real yin_y1 = 0.0261871, parameter real yin_y2 = 0.0198078,
    parameter real yin_y3 = 0.0126791, parameter real yin_y4 = 0.00276506, parameter real yin_y5 = 0.000586382,
    parameter real yin_e1 = 0.996501, parameter real yin_e2 = 1.18202, parameter real yin_e3 = 0.491907,
    parameter real yin_e4 = 0.135414, parameter real yin_e5 = 7.17464e-05,
    parameter real lbond = 2e-9,

    // noise figure at 4 GHz with the source at 290 K, dB
    parameter real nf_db = 3.15857,
    parameter int  rf_noise_on = 1,

    // compression: input-referred IIP3 at 4 GHz, dBm available from 50 ohm
    parameter real iip3_dbm = -6.17588,

    // LNA off: rf_out over rf_in at 4 GHz
    parameter real off_gain = 0.0247993,

    // low-gain mode: gain step at 4 GHz, dB, taken after stage 1 (placeholder until fitted)
    parameter real lo_step_db = 6.0,

    // test path at 4 GHz: tnode over test_tone, read as the tester's open-circuit peak
    // behind 50 ohm (35.6 mV for -25 dBm), effective C_T, tnode's share with the clamp on
    parameter real tnode_gain = 0.769562,
    parameter real c_test = 1.05947e-13,
    parameter real clamp_gain = 0.0912418,

    // detectors: tone-off levels (V), square-law gains (V/V^2), settling (ns)
    parameter real ref_level = 0.222304,
    parameter real out_level = 0.222304,
    parameter real ref_k = 2.20125,
    parameter real out_k = 2.2716,
    parameter real ref_tau_ns = 1.74478,
    parameter real out_tau_ns = 8.78469,
    parameter real atest_tau_ns = 6.0,
    parameter real vmon_level = 0.580453,

    // reading noise at ATEST, from the detector_noise bench at tt: flicker at 1 kHz and
    // white, V/sqrt(Hz)
    parameter real det_flicker_1k = 2.6e-7,
    parameter real det_white = 2.1e-8,
    parameter int  det_noise_on = 1,
    parameter int  seed = 1
) (
    input  real  rf_in,       // RF_IN pin voltage, sampled waveform (V)
    output real  rf_out,      // RF_OUT into the mixer input (V)
    input  real  test_tone,   // tester tone at TEST_IN: peak amplitude (V) of its 4 GHz carrier into the pin, envelope form
    output real  atest,       // ATEST pin voltage (V)
    input  logic lna_off, det_on, sel_bias, sel_ref, sel_out, atest_dis, tnode_free,
    input  logic gain_lo      // left open, the model stays in high gain
);

    localparam real PI = 3.14159265358979;
    localparam real UNIT = 2.0 * PI * 1e9;
    localparam real F_TONE = 4e9;
    localparam real K_T0 = 1.380649e-23 * 290.0;
    localparam real R_SOURCE = 50.0;

    // figures from the parameters, for benches
    real gain_4g_db;
    real input_4g_db;
    real stages_4g;
    real couple_4g;
    real lo_scale;
    real gain_lo_4g_db;

    // ---------------------------------------------------------------- helpers
    function automatic real cabs(input real re, input real im);
        cabs = $sqrt(re * re + im * im);
    endfunction

    // ---------------------------------------------------------------- stage filters
    // two second-order sections a stage, a0 = 1, transposed direct form states
    real s1a_b0, s1a_b1, s1a_b2, s1a_a1, s1a_a2, s1a_w0, s1a_w1;
    real s1b_b0, s1b_b1, s1b_b2, s1b_a1, s1b_a2, s1b_w0, s1b_w1;
    real s2a_b0, s2a_b1, s2a_b2, s2a_a1, s2a_a2, s2a_w0, s2a_w1;
    real s2b_b0, s2b_b1, s2b_b2, s2b_a1, s2b_a2, s2b_w0, s2b_w1;

    // (s - r1)(s - r2) = s^2 + c1 s + c0, then s = c (1 - 1/z) / (1 + 1/z), times (1 + 1/z)^2
    task automatic bilinear(input real r1r, input real r1i, input real r2r, input real r2i,
                            output real m0, output real m1, output real m2);
        real c, c0, c1;
        c = 2.0 / (STEP_NS * 1e-9 * UNIT);
        c1 = -(r1r + r2r);
        c0 = r1r * r2r - r1i * r2i;
        m0 = c0 + c1 * c + c * c;
        m1 = 2.0 * c0 - 2.0 * c * c;
        m2 = c0 - c1 * c + c * c;
    endtask

    task automatic section(input real k,
        input real z1r, input real z1i, input real z2r, input real z2i,
        input real p1r, input real p1i, input real p2r, input real p2i,
        output real b0, output real b1, output real b2, output real a1, output real a2);
        real a0;
        bilinear(z1r, z1i, z2r, z2i, b0, b1, b2);
        bilinear(p1r, p1i, p2r, p2i, a0, a1, a2);
        b0 *= k / a0; b1 *= k / a0; b2 *= k / a0;
        a1 /= a0; a2 /= a0;
    endtask

    // |H(j w)| of one stage
    function automatic real stage_mag(input real w, input real k,
        input real z1r, input real z1i, input real z2r, input real z2i,
        input real z3r, input real z3i, input real z4r, input real z4i,
        input real p1r, input real p1i, input real p2r, input real p2i,
        input real p3r, input real p3i, input real p4r, input real p4i);
        stage_mag = (k < 0.0 ? -k : k) * cabs(-z1r, w - z1i) * cabs(-z2r, w - z2i) * cabs(-z3r, w - z3i) * cabs(-z4r, w - z4i)
                  / (cabs(-p1r, w - p1i) * cabs(-p2r, w - p2i) * cabs(-p3r, w - p3i) * cabs(-p4r, w - p4i));
    endfunction

    // Y_in(j w), w in 2 pi GHz, as real and imaginary parts
    function automatic real admittance(input real w, input int imaginary);
        real nr, ni, dr, di, d;
        nr = yin_y0 - yin_y2 * w ** 2 + yin_y4 * w ** 4;
        ni = yin_y1 * w - yin_y3 * w ** 3 + yin_y5 * w ** 5;
        dr = 1.0 - yin_e2 * w ** 2 + yin_e4 * w ** 4;
        di = yin_e1 * w - yin_e3 * w ** 3 + yin_e5 * w ** 5;
        d = dr * dr + di * di;
        return imaginary ? (ni * dr - nr * di) / d : (nr * dr + ni * di) / d;
    endfunction

    // input network: v(rf_in) / (emf / 2) = 2 / (1 + (50 + j w L) Y_in), in dB
    function automatic real input_gain_db(input real f, input real l);
        real w, yr, yi, dr, di;
        w = 2.0 * PI * f;
        yr = admittance(w / UNIT, 0);
        yi = admittance(w / UNIT, 1);
        dr = 1.0 + R_SOURCE * yr - w * l * yi;
        di = R_SOURCE * yi + w * l * yr;
        return 20.0 * $log10(2.0 / cabs(dr, di));
    endfunction

    // ---------------------------------------------------------------- noise
    int noise_seed = seed;

    function automatic real gaussian();
        real u1, u2;
        u1 = ($unsigned($random(noise_seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(noise_seed)) + 1.0) / 4294967297.0;
        gaussian = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    real rf_noise_sigma;
    real cubic;
    real clip_in;

    // ---------------------------------------------------------------- set-up
    initial begin
        real w, yin_g, yin_b, den, emf_iip3, out_iip3;

        section(s1_k, s1_z1_re, s1_z1_im, s1_z2_re, s1_z2_im, s1_p1_re, s1_p1_im, s1_p2_re, s1_p2_im,
                s1a_b0, s1a_b1, s1a_b2, s1a_a1, s1a_a2);
        section(1.0, s1_z3_re, s1_z3_im, s1_z4_re, s1_z4_im, s1_p3_re, s1_p3_im, s1_p4_re, s1_p4_im,
                s1b_b0, s1b_b1, s1b_b2, s1b_a1, s1b_a2);
        section(s2_k, s2_z1_re, s2_z1_im, s2_z2_re, s2_z2_im, s2_p1_re, s2_p1_im, s2_p2_re, s2_p2_im,
                s2a_b0, s2a_b1, s2a_b2, s2a_a1, s2a_a2);
        section(1.0, s2_z3_re, s2_z3_im, s2_z4_re, s2_z4_im, s2_p3_re, s2_p3_im, s2_p4_re, s2_p4_im,
                s2b_b0, s2b_b1, s2b_b2, s2b_a1, s2b_a2);
        s1a_w0 = 0.0; s1a_w1 = 0.0; s1b_w0 = 0.0; s1b_w1 = 0.0;
        s2a_w0 = 0.0; s2a_w1 = 0.0; s2b_w0 = 0.0; s2b_w1 = 0.0;

        // both stages at the tone
        w = F_TONE * 2.0 * PI / UNIT;
        stages_4g = stage_mag(w, s1_k, s1_z1_re, s1_z1_im, s1_z2_re, s1_z2_im, s1_z3_re, s1_z3_im,
                              s1_z4_re, s1_z4_im, s1_p1_re, s1_p1_im, s1_p2_re, s1_p2_im,
                              s1_p3_re, s1_p3_im, s1_p4_re, s1_p4_im)
                  * stage_mag(w, s2_k, s2_z1_re, s2_z1_im, s2_z2_re, s2_z2_im, s2_z3_re, s2_z3_im,
                              s2_z4_re, s2_z4_im, s2_p1_re, s2_p1_im, s2_p2_re, s2_p2_im,
                              s2_p3_re, s2_p3_im, s2_p4_re, s2_p4_im);

        input_4g_db = input_gain_db(F_TONE, lbond);
        gain_4g_db = input_4g_db + 20.0 * $log10(stages_4g);
        lo_scale = 10.0 ** (-lo_step_db / 20.0);
        gain_lo_4g_db = gain_4g_db - lo_step_db;
        w = 2.0 * PI * F_TONE;
        yin_g = admittance(w / UNIT, 0);
        yin_b = admittance(w / UNIT, 1);

        // v(rf_in) / v(tnode) = j w C_T / (Y_in + 1 / (50 + j w L)), because Y_in carries C_T
        // to ground through the clamp, and the tester's node takes its place in test mode
        den = R_SOURCE * R_SOURCE + (w * lbond) ** 2;
        couple_4g = w * c_test / cabs(yin_g + R_SOURCE / den, yin_b - w * lbond / den);

        // input-referred noise at the pin: (F - 1) times the source's own share there
        rf_noise_sigma = $sqrt((10.0 ** (nf_db / 10.0) - 1.0) * 4.0 * K_T0 * R_SOURCE)
                       * (10.0 ** (input_4g_db / 20.0)) / 2.0
                       * $sqrt(1.0 / (2.0 * STEP_NS * 1e-9));
        if (rf_noise_on == 0) rf_noise_sigma = 0.0;

        // y = x - cubic x^3 at the output, IIP3 amplitude taken through the gain
        emf_iip3 = $sqrt(8.0 * R_SOURCE * 1e-3 * 10.0 ** (iip3_dbm / 10.0));
        out_iip3 = emf_iip3 / 2.0 * 10.0 ** (gain_4g_db / 20.0);
        cubic = 4.0 / (3.0 * out_iip3 * out_iip3);
        clip_in = out_iip3 / 2.0;
    end

    // ---------------------------------------------------------------- RF path
    real x, u, v1, v2, y;
    real square_sum;
    int  square_count;

    initial begin
        rf_out = 0.0;
        square_sum = 0.0;
        square_count = 0;
    end

    always #(STEP_NS) begin
        x = rf_in + rf_noise_sigma * gaussian();

        // transposed direct form II, section by section
        u = s1a_b0 * x + s1a_w0;
        s1a_w0 = s1a_b1 * x - s1a_a1 * u + s1a_w1;
        s1a_w1 = s1a_b2 * x - s1a_a2 * u;
        v1 = s1b_b0 * u + s1b_w0;
        s1b_w0 = s1b_b1 * u - s1b_a1 * v1 + s1b_w1;
        s1b_w1 = s1b_b2 * u - s1b_a2 * v1;
        if (gain_lo === 1'b1) v1 *= lo_scale;
        u = s2a_b0 * v1 + s2a_w0;
        s2a_w0 = s2a_b1 * v1 - s2a_a1 * u + s2a_w1;
        s2a_w1 = s2a_b2 * v1 - s2a_a2 * u;
        v2 = s2b_b0 * u + s2b_w0;
        s2b_w0 = s2b_b1 * u - s2b_a1 * v2 + s2b_w1;
        s2b_w1 = s2b_b2 * u - s2b_a2 * v2;

        // memoryless compression, flat past its peak
        if (v2 > clip_in)       y = clip_in - cubic * clip_in ** 3;
        else if (v2 < -clip_in) y = -clip_in + cubic * clip_in ** 3;
        else                    y = v2 - cubic * v2 ** 3;

        if (lna_off) rf_out = off_gain * rf_in;
        else         rf_out = y;

        square_sum += rf_out * rf_out;
        square_count += 1;
    end

    // ---------------------------------------------------------------- test path
    real tnode_amp, out_amp_sq, ref_target, out_target;
    real ref_det, out_det;
    real ref_flicker [0:3], out_flicker [0:3];
    real flicker_rho [0:3], flicker_sigma [0:3], white_sigma;

    initial begin
        real corner, variance;
        int n;
        ref_det = 0.0;
        out_det = 0.0;
        atest = 0.0;

        // flicker as four Lorentzians a decade apart from 100 Hz, equal variance each
        variance = 1.466 * 1e3 * det_flicker_1k ** 2 * PI / 2.0;
        for (n = 0; n < 4; n++) begin
            corner = 100.0 * 10.0 ** n;
            flicker_rho[n] = $exp(-2.0 * PI * corner * ENVELOPE_NS * 1e-9);
            flicker_sigma[n] = $sqrt(variance * (1.0 - flicker_rho[n] ** 2));
            // start from the stationary spread, so short runs see the flicker too
            ref_flicker[n] = $sqrt(variance) * gaussian();
            out_flicker[n] = $sqrt(variance) * gaussian();
        end
        white_sigma = det_white * $sqrt(1.0 / (2.0 * ENVELOPE_NS * 1e-9));
    end

    function automatic real settle(input real level, input real target, input real tau_ns);
        return level + (target - level) * (1.0 - $exp(-ENVELOPE_NS / tau_ns));
    endfunction

    always #(ENVELOPE_NS) begin
        real rf_power, ref_noise, out_noise;

        tnode_amp = test_tone * (tnode_free ? tnode_gain : clamp_gain);

        // the RF waveform's own power adds to the tone's, both as squared amplitudes
        rf_power = (square_count > 0) ? 2.0 * square_sum / square_count : 0.0;
        square_sum = 0.0;
        square_count = 0;
        out_amp_sq = (tnode_amp * couple_4g
                      * (lna_off ? off_gain : stages_4g * (gain_lo === 1'b1 ? lo_scale : 1.0))) ** 2 + rf_power;

        ref_noise = 0.0;
        out_noise = 0.0;
        if (det_noise_on != 0) begin
            ref_noise = white_sigma * gaussian();
            out_noise = white_sigma * gaussian();
            for (int n = 0; n < 4; n++) begin
                ref_flicker[n] = flicker_rho[n] * ref_flicker[n] + flicker_sigma[n] * gaussian();
                out_flicker[n] = flicker_rho[n] * out_flicker[n] + flicker_sigma[n] * gaussian();
                ref_noise += ref_flicker[n];
                out_noise += out_flicker[n];
            end
        end

        ref_target = det_on ? ref_level + ref_k * tnode_amp ** 2 + ref_noise : 0.0;
        out_target = det_on ? out_level + out_k * out_amp_sq + out_noise : 0.0;
        ref_det = settle(ref_det, ref_target, ref_tau_ns);
        out_det = settle(out_det, out_target, out_tau_ns);

        // multiplexer onto ATEST, which floats with nothing selected
        if (atest_dis)     atest = settle(atest, 0.0, atest_tau_ns);
        else if (sel_bias) atest = settle(atest, vmon_level, atest_tau_ns);
        else if (sel_ref)  atest = settle(atest, ref_det, atest_tau_ns);
        else if (sel_out)  atest = settle(atest, out_det, atest_tau_ns);
    end

endmodule


module dobra_lna_model (
    input  real        rf_in,
    output real        rf_out,
    input  real        test_tone,
    output real        atest,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       gain_lo,
    output logic       tone_req,
    output logic       ready,
    output logic [2:0] state
);

    logic lna_off, det_on, sel_bias, sel_ref, sel_out, atest_dis, tnode_free, gain_lo_core;

    lna_seq sequencer (
        .clk, .rst_n, .test_en, .gain_lo_pin(gain_lo),
        .lna_off, .det_on, .sel_bias, .sel_ref, .sel_out, .atest_dis, .tnode_free, .gain_lo(gain_lo_core),
        .tone_req, .ready, .state
    );

    dobra_lna_core_model core (
        .rf_in, .rf_out, .test_tone, .atest,
        .lna_off, .det_on, .sel_bias, .sel_ref, .sel_out, .atest_dis, .tnode_free, .gain_lo(gain_lo_core)
    );

endmodule

// Real-number model of the dobra-lna macro for the receiver's chip simulations.
//
// The RF path is a sampled waveform at a fixed 5 ps step, because the mixer
// behind it needs the carrier itself: each stage is its fitted poles, zeros and
// gain, mapped to a discrete-time filter by the bilinear transform, with an
// input-referred noise source and a clipped third-order term at the output.
// Each gain mode has its own fitted chain, both run all the time, and GAIN_LO
// moves the output from one to the other within a few ns. The test path runs
// in envelope form on a 1 ns step, because the tester's tone has one known
// frequency and the detectors only report its amplitude squared.
//
// The parameter defaults are the model bench's fit at tt on the extracted core,
// written by scripts/model_defaults.tcl (make model-defaults).

`timescale 1ns / 1ps

module dobra_lna_core_model #(
    // sample steps (ns)
    parameter real STEP_NS = 0.005,
    parameter real ENVELOPE_NS = 1.0,

    // Stage transfers H(s) = k (s - z1)..(s - z4) / ((s - p1)..(s - p4)), s in units of
    // 2 pi GHz, roots real or in conjugate pairs (z1, z2), (z3, z4), (p1, p2), (p3, p4).
    // s1: v(d1)/v(rf_in), s2: v(rf_out)/v(d1) into the mixer.
    parameter real s1_k = 0.03073,
    parameter real s1_z1_re = -0.244981, parameter real s1_z1_im = 0.63779,
    parameter real s1_z2_re = -0.244981, parameter real s1_z2_im = -0.63779,
    parameter real s1_z3_re = -0.493939, parameter real s1_z3_im = 0,
    parameter real s1_z4_re = 563.831, parameter real s1_z4_im = 0,
    parameter real s1_p1_re = -1.9666, parameter real s1_p1_im = 1.86693,
    parameter real s1_p2_re = -1.9666, parameter real s1_p2_im = -1.86693,
    parameter real s1_p3_re = -0.29462, parameter real s1_p3_im = 1.09846,
    parameter real s1_p4_re = -0.29462, parameter real s1_p4_im = -1.09846,
    parameter real s2_k = 0.0161966,
    parameter real s2_z1_re = -183.883, parameter real s2_z1_im = 0,
    parameter real s2_z2_re = -0.496639, parameter real s2_z2_im = 0,
    parameter real s2_z3_re = 0.0198899, parameter real s2_z3_im = 0,
    parameter real s2_z4_re = 86.1592, parameter real s2_z4_im = 0,
    parameter real s2_p1_re = -1.92422, parameter real s2_p1_im = 3.08707,
    parameter real s2_p2_re = -1.92422, parameter real s2_p2_im = -3.08707,
    parameter real s2_p3_re = -29.269, parameter real s2_p3_im = 0,
    parameter real s2_p4_re = -6.34907, parameter real s2_p4_im = 0,

    // RF_IN pin admittance, pad and core in normal mode (siemens):
    // Y(s) = (y0 + y1 s + .. + y5 s^5) / (1 + e1 s + .. + e5 s^5)
    parameter real yin_y0 = 0.00026153, parameter real yin_y1 = 0.0264876, parameter real yin_y2 = 0.0193924,
    parameter real yin_y3 = 0.0115844, parameter real yin_y4 = 0.00264678, parameter real yin_y5 = 0.000456113,
    parameter real yin_e1 = 0.975282, parameter real yin_e2 = 1.14339, parameter real yin_e3 = 0.461239,
    parameter real yin_e4 = 0.103409, parameter real yin_e5 = 6.49917e-05,
    parameter real lbond = 2e-9,

    // noise figure at 4 GHz with the source at 290 K, dB
    parameter real nf_db = 3.13815,
    parameter int  rf_noise_on = 1,

    // compression: input-referred IIP3 at 4 GHz, dBm available from 50 ohm
    parameter real iip3_dbm = -6.66546,

    // low gain (GAIN_LO = 1): the same set, fitted with the divider at g2 switched in
    parameter real lo_s1_k = -0.0920377,
    parameter real lo_s1_z1_re = 0.0467031, parameter real lo_s1_z1_im = 0.581952,
    parameter real lo_s1_z2_re = 0.0467031, parameter real lo_s1_z2_im = -0.581952,
    parameter real lo_s1_z3_re = -1013.82, parameter real lo_s1_z3_im = 0,
    parameter real lo_s1_z4_re = -54.3706, parameter real lo_s1_z4_im = 0,
    parameter real lo_s1_p1_re = -0.544208, parameter real lo_s1_p1_im = 1.09859,
    parameter real lo_s1_p2_re = -0.544208, parameter real lo_s1_p2_im = -1.09859,
    parameter real lo_s1_p3_re = -359.446, parameter real lo_s1_p3_im = 0,
    parameter real lo_s1_p4_re = -2.34528, parameter real lo_s1_p4_im = 0,
    parameter real lo_s2_k = 0.0873603,
    parameter real lo_s2_z1_re = -26.7282, parameter real lo_s2_z1_im = 0,
    parameter real lo_s2_z2_re = -0.463071, parameter real lo_s2_z2_im = 0,
    parameter real lo_s2_z3_re = -0.00966518, parameter real lo_s2_z3_im = 0,
    parameter real lo_s2_z4_re = 55.0474, parameter real lo_s2_z4_im = 0,
    parameter real lo_s2_p1_re = -11.9219, parameter real lo_s2_p1_im = 5.44593,
    parameter real lo_s2_p2_re = -11.9219, parameter real lo_s2_p2_im = -5.44593,
    parameter real lo_s2_p3_re = -1.93192, parameter real lo_s2_p3_im = 3.11021,
    parameter real lo_s2_p4_re = -1.93192, parameter real lo_s2_p4_im = -3.11021,
    parameter real lo_yin_y0 = 0.000283865, parameter real lo_yin_y1 = 0.0264002, parameter real lo_yin_y2 = 0.0209053,
    parameter real lo_yin_y3 = 0.0134855, parameter real lo_yin_y4 = 0.00316374, parameter real lo_yin_y5 = 0.000696356,
    parameter real lo_yin_e1 = 1.02809, parameter real lo_yin_e2 = 1.23542, parameter real lo_yin_e3 = 0.528417,
    parameter real lo_yin_e4 = 0.155193, parameter real lo_yin_e5 = 0.000210357,
    parameter real lo_nf_db = 4.5046,
    parameter real lo_iip3_dbm = -0.679913,

    // Time constant of the move between the two chains. It is not fitted: the
    // transistors settle within about 2 ns, and 0.7 ns gives the model the same
    // 0.5 dB settling.
    parameter real gain_tau_ns = 0.7,

    // LNA off: rf_out over rf_in at 4 GHz
    parameter real off_gain = 0.00334662,

    // test path at 4 GHz: tnode over test_tone, read as the tester's open-circuit peak
    // behind 50 ohm (35.6 mV for -25 dBm), effective C_T, tnode's share with the clamp on
    parameter real tnode_gain = 0.75719,
    parameter real c_test = 1.06277e-13,
    parameter real clamp_gain = 0.0912385,

    // detectors: tone-off levels (V), square-law gains (V/V^2), settling (ns)
    parameter real ref_level = 0.222382,
    parameter real out_level = 0.222382,
    parameter real ref_k = 2.15657,
    parameter real out_k = 2.19115,
    parameter real ref_tau_ns = 1.66443,
    parameter real out_tau_ns = 8.48286,
    parameter real atest_tau_ns = 6.0,
    parameter real vmon_level = 0.577898,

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
    input  logic gain_lo      // 1 is low gain; left open, the model stays in high gain
);

    localparam real PI = 3.14159265358979;
    localparam real UNIT = 2.0 * PI * 1e9;
    localparam real F_TONE = 4e9;
    localparam real K_T0 = 1.380649e-23 * 290.0;
    localparam real R_SOURCE = 50.0;
    localparam int  HIGH = 0;
    localparam int  LOW = 1;

    // figures from the parameters, for benches
    real gain_4g_db, gain_lo_4g_db;
    real input_4g_db, input_lo_4g_db;
    real stages_4g, stages_lo_4g;
    real couple_4g, couple_lo_4g;

    // ---------------------------------------------------------------- helpers
    function automatic real cabs(input real re, input real im);
        cabs = $sqrt(re * re + im * im);
    endfunction

    // ---------------------------------------------------------------- fitted sets
    // indices: mode (HIGH, LOW), stage (0, 1), root (0 to 3)
    real gain_k [0:1][0:1];
    real zero_re [0:1][0:1][0:3], zero_im [0:1][0:1][0:3];
    real pole_re [0:1][0:1][0:3], pole_im [0:1][0:1][0:3];
    real yin_num [0:1][0:5], yin_den [0:1][0:5];

    task automatic set_stage(input int mode, input int stage, input real k,
        input real z1r, input real z1i, input real z2r, input real z2i,
        input real z3r, input real z3i, input real z4r, input real z4i,
        input real p1r, input real p1i, input real p2r, input real p2i,
        input real p3r, input real p3i, input real p4r, input real p4i);
        gain_k[mode][stage] = k;
        zero_re[mode][stage][0] = z1r; zero_im[mode][stage][0] = z1i;
        zero_re[mode][stage][1] = z2r; zero_im[mode][stage][1] = z2i;
        zero_re[mode][stage][2] = z3r; zero_im[mode][stage][2] = z3i;
        zero_re[mode][stage][3] = z4r; zero_im[mode][stage][3] = z4i;
        pole_re[mode][stage][0] = p1r; pole_im[mode][stage][0] = p1i;
        pole_re[mode][stage][1] = p2r; pole_im[mode][stage][1] = p2i;
        pole_re[mode][stage][2] = p3r; pole_im[mode][stage][2] = p3i;
        pole_re[mode][stage][3] = p4r; pole_im[mode][stage][3] = p4i;
    endtask

    task automatic set_admittance(input int mode,
        input real y0, input real y1, input real y2, input real y3, input real y4, input real y5,
        input real e1, input real e2, input real e3, input real e4, input real e5);
        yin_num[mode][0] = y0; yin_num[mode][1] = y1; yin_num[mode][2] = y2;
        yin_num[mode][3] = y3; yin_num[mode][4] = y4; yin_num[mode][5] = y5;
        yin_den[mode][0] = 1.0; yin_den[mode][1] = e1; yin_den[mode][2] = e2;
        yin_den[mode][3] = e3; yin_den[mode][4] = e4; yin_den[mode][5] = e5;
    endtask

    // |H(j w)| of one stage, w in 2 pi GHz
    function automatic real stage_mag(input real w, input int mode, input int stage);
        real value;
        value = gain_k[mode][stage] < 0.0 ? -gain_k[mode][stage] : gain_k[mode][stage];
        for (int n = 0; n < 4; n++) begin
            value *= cabs(-zero_re[mode][stage][n], w - zero_im[mode][stage][n]);
            value /= cabs(-pole_re[mode][stage][n], w - pole_im[mode][stage][n]);
        end
        return value;
    endfunction

    // Y_in(j w), w in 2 pi GHz, as real and imaginary parts
    function automatic real admittance(input real w, input int mode, input int imaginary);
        real nr, ni, dr, di, d;
        nr = yin_num[mode][0] - yin_num[mode][2] * w ** 2 + yin_num[mode][4] * w ** 4;
        ni = yin_num[mode][1] * w - yin_num[mode][3] * w ** 3 + yin_num[mode][5] * w ** 5;
        dr = 1.0 - yin_den[mode][2] * w ** 2 + yin_den[mode][4] * w ** 4;
        di = yin_den[mode][1] * w - yin_den[mode][3] * w ** 3 + yin_den[mode][5] * w ** 5;
        d = dr * dr + di * di;
        return imaginary ? (ni * dr - nr * di) / d : (nr * dr + ni * di) / d;
    endfunction

    // input network: v(rf_in) / (emf / 2) = 2 / (1 + (50 + j w L) Y_in), in dB
    function automatic real input_gain_db(input real f, input real l, input int mode);
        real w, yr, yi, dr, di;
        w = 2.0 * PI * f;
        yr = admittance(w / UNIT, mode, 0);
        yi = admittance(w / UNIT, mode, 1);
        dr = 1.0 + R_SOURCE * yr - w * l * yi;
        di = R_SOURCE * yi + w * l * yr;
        return 20.0 * $log10(2.0 / cabs(dr, di));
    endfunction

    // ---------------------------------------------------------------- stage filters
    // Two second-order sections a stage, four a chain, a0 = 1, transposed direct
    // form. Section 2 n takes roots 1 and 2 of stage n with its gain, 2 n + 1 roots 3 and 4.
    real b0 [0:1][0:3], b1 [0:1][0:3], b2 [0:1][0:3], a1 [0:1][0:3], a2 [0:1][0:3];
    real w0 [0:1][0:3], w1 [0:1][0:3];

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

    task automatic set_sections(input int mode);
        real k, n0, n1, n2, d0, d1, d2;
        int stage, root;
        for (int section = 0; section < 4; section++) begin
            stage = section / 2;
            root = 2 * (section % 2);
            k = (section % 2 == 0) ? gain_k[mode][stage] : 1.0;
            bilinear(zero_re[mode][stage][root], zero_im[mode][stage][root],
                     zero_re[mode][stage][root + 1], zero_im[mode][stage][root + 1], n0, n1, n2);
            bilinear(pole_re[mode][stage][root], pole_im[mode][stage][root],
                     pole_re[mode][stage][root + 1], pole_im[mode][stage][root + 1], d0, d1, d2);
            b0[mode][section] = k * n0 / d0;
            b1[mode][section] = k * n1 / d0;
            b2[mode][section] = k * n2 / d0;
            a1[mode][section] = d1 / d0;
            a2[mode][section] = d2 / d0;
            w0[mode][section] = 0.0;
            w1[mode][section] = 0.0;
        end
    endtask

    // ---------------------------------------------------------------- noise
    int noise_seed = seed;

    function automatic real gaussian();
        real u1, u2;
        u1 = ($unsigned($random(noise_seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(noise_seed)) + 1.0) / 4294967297.0;
        gaussian = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    real rf_noise_sigma [0:1];
    real cubic [0:1];
    real clip_in [0:1];

    // ---------------------------------------------------------------- set-up
    initial begin
        real w, yin_g, yin_b, den, emf_iip3, out_iip3, stages, input_db, gain_db, figure_nf, figure_iip3;

        set_stage(HIGH, 0, s1_k, s1_z1_re, s1_z1_im, s1_z2_re, s1_z2_im, s1_z3_re, s1_z3_im,
                  s1_z4_re, s1_z4_im, s1_p1_re, s1_p1_im, s1_p2_re, s1_p2_im,
                  s1_p3_re, s1_p3_im, s1_p4_re, s1_p4_im);
        set_stage(HIGH, 1, s2_k, s2_z1_re, s2_z1_im, s2_z2_re, s2_z2_im, s2_z3_re, s2_z3_im,
                  s2_z4_re, s2_z4_im, s2_p1_re, s2_p1_im, s2_p2_re, s2_p2_im,
                  s2_p3_re, s2_p3_im, s2_p4_re, s2_p4_im);
        set_stage(LOW, 0, lo_s1_k, lo_s1_z1_re, lo_s1_z1_im, lo_s1_z2_re, lo_s1_z2_im, lo_s1_z3_re, lo_s1_z3_im,
                  lo_s1_z4_re, lo_s1_z4_im, lo_s1_p1_re, lo_s1_p1_im, lo_s1_p2_re, lo_s1_p2_im,
                  lo_s1_p3_re, lo_s1_p3_im, lo_s1_p4_re, lo_s1_p4_im);
        set_stage(LOW, 1, lo_s2_k, lo_s2_z1_re, lo_s2_z1_im, lo_s2_z2_re, lo_s2_z2_im, lo_s2_z3_re, lo_s2_z3_im,
                  lo_s2_z4_re, lo_s2_z4_im, lo_s2_p1_re, lo_s2_p1_im, lo_s2_p2_re, lo_s2_p2_im,
                  lo_s2_p3_re, lo_s2_p3_im, lo_s2_p4_re, lo_s2_p4_im);
        set_admittance(HIGH, yin_y0, yin_y1, yin_y2, yin_y3, yin_y4, yin_y5,
                       yin_e1, yin_e2, yin_e3, yin_e4, yin_e5);
        set_admittance(LOW, lo_yin_y0, lo_yin_y1, lo_yin_y2, lo_yin_y3, lo_yin_y4, lo_yin_y5,
                       lo_yin_e1, lo_yin_e2, lo_yin_e3, lo_yin_e4, lo_yin_e5);

        for (int mode = HIGH; mode <= LOW; mode++) begin
            set_sections(mode);

            // both stages at the tone
            w = F_TONE * 2.0 * PI / UNIT;
            stages = stage_mag(w, mode, 0) * stage_mag(w, mode, 1);
            input_db = input_gain_db(F_TONE, lbond, mode);
            gain_db = input_db + 20.0 * $log10(stages);

            // v(rf_in) / v(tnode) = j w C_T / (Y_in + 1 / (50 + j w L)), because Y_in carries C_T
            // to ground through the clamp, and the tester's node takes its place in test mode
            w = 2.0 * PI * F_TONE;
            yin_g = admittance(w / UNIT, mode, 0);
            yin_b = admittance(w / UNIT, mode, 1);
            den = R_SOURCE * R_SOURCE + (w * lbond) ** 2;
            if (mode == HIGH) begin
                stages_4g = stages;
                input_4g_db = input_db;
                gain_4g_db = gain_db;
                couple_4g = w * c_test / cabs(yin_g + R_SOURCE / den, yin_b - w * lbond / den);
                figure_nf = nf_db;
                figure_iip3 = iip3_dbm;
            end else begin
                stages_lo_4g = stages;
                input_lo_4g_db = input_db;
                gain_lo_4g_db = gain_db;
                couple_lo_4g = w * c_test / cabs(yin_g + R_SOURCE / den, yin_b - w * lbond / den);
                figure_nf = lo_nf_db;
                figure_iip3 = lo_iip3_dbm;
            end

            // input-referred noise at the pin: (F - 1) times the source's own share there
            rf_noise_sigma[mode] = $sqrt((10.0 ** (figure_nf / 10.0) - 1.0) * 4.0 * K_T0 * R_SOURCE)
                                 * (10.0 ** (input_db / 20.0)) / 2.0
                                 * $sqrt(1.0 / (2.0 * STEP_NS * 1e-9));
            if (rf_noise_on == 0) rf_noise_sigma[mode] = 0.0;

            // y = x - cubic x^3 at the output, IIP3 amplitude taken through the gain
            emf_iip3 = $sqrt(8.0 * R_SOURCE * 1e-3 * 10.0 ** (figure_iip3 / 10.0));
            out_iip3 = emf_iip3 / 2.0 * 10.0 ** (gain_db / 20.0);
            cubic[mode] = 4.0 / (3.0 * out_iip3 * out_iip3);
            clip_in[mode] = out_iip3 / 2.0;
        end
    end

    // ---------------------------------------------------------------- RF path
    // one second-order section, transposed direct form II, from v to v
    `define DOBRA_SECTION(mode, n) \
        u = b0[mode][n] * v + w0[mode][n]; \
        w0[mode][n] = b1[mode][n] * v - a1[mode][n] * u + w1[mode][n]; \
        w1[mode][n] = b2[mode][n] * v - a2[mode][n] * u; \
        v = u;

    // memoryless compression, flat past its peak
    function automatic real compress(input real v, input real cubic, input real clip);
        if (v > clip)       return clip - cubic * clip ** 3;
        else if (v < -clip) return -clip + cubic * clip ** 3;
        else                return v - cubic * v ** 3;
    endfunction

    real u, v, noise, y_high, y_low;
    real lo_share, share_step;
    real square_sum;
    int  square_count;

    initial begin
        rf_out = 0.0;
        lo_share = 0.0;
        share_step = 1.0 - $exp(-STEP_NS / gain_tau_ns);
        square_sum = 0.0;
        square_count = 0;
    end

    // Both chains run all the time, so the one switched in has no start-up transient.
    // Constant indices below keep Icarus about three times faster than loops.
    always #(STEP_NS) begin
        noise = (rf_noise_on != 0) ? gaussian() : 0.0;

        v = rf_in + rf_noise_sigma[HIGH] * noise;
        `DOBRA_SECTION(HIGH, 0)
        `DOBRA_SECTION(HIGH, 1)
        `DOBRA_SECTION(HIGH, 2)
        `DOBRA_SECTION(HIGH, 3)
        y_high = compress(v, cubic[HIGH], clip_in[HIGH]);

        v = rf_in + rf_noise_sigma[LOW] * noise;
        `DOBRA_SECTION(LOW, 0)
        `DOBRA_SECTION(LOW, 1)
        `DOBRA_SECTION(LOW, 2)
        `DOBRA_SECTION(LOW, 3)
        y_low = compress(v, cubic[LOW], clip_in[LOW]);

        // An open or unknown gain_lo counts as high gain, as the pin's pull-down makes it.
        lo_share += ((gain_lo === 1'b1 ? 1.0 : 0.0) - lo_share) * share_step;

        if (lna_off) rf_out = off_gain * rf_in;
        else         rf_out = (1.0 - lo_share) * y_high + lo_share * y_low;

        square_sum += rf_out * rf_out;
        square_count += 1;
    end

    `undef DOBRA_SECTION

    // ---------------------------------------------------------------- test path
    real tnode_amp, path_amp, out_amp_sq, ref_target, out_target;
    real envelope_lo;
    real ref_det, out_det;
    real ref_flicker [0:3], out_flicker [0:3];
    real flicker_rho [0:3], flicker_sigma [0:3], white_sigma;

    initial begin
        real corner, variance;
        int n;
        ref_det = 0.0;
        out_det = 0.0;
        atest = 0.0;
        envelope_lo = 0.0;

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

        // the tone through either gain, moving between them as the RF path does
        envelope_lo = settle(envelope_lo, (gain_lo === 1'b1) ? 1.0 : 0.0, gain_tau_ns);
        path_amp = (1.0 - envelope_lo) * couple_4g * stages_4g + envelope_lo * couple_lo_4g * stages_lo_4g;

        // the RF waveform's own power adds to the tone's, both as squared amplitudes
        rf_power = (square_count > 0) ? 2.0 * square_sum / square_count : 0.0;
        square_sum = 0.0;
        square_count = 0;
        out_amp_sq = (tnode_amp * (lna_off ? couple_4g * off_gain : path_amp)) ** 2 + rf_power;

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

// Self-checking testbench of lna_seq driving the real-number model's test path
`timescale 1ns / 1ps

module lna_seq_tb #(
    parameter int READING_NOISE = 1
);

    localparam real PERIOD = 20.0;
    localparam real AVERAGE = 20000.0;
    // the tester may take up to SETTLE less 150 ns (170 ns) to follow TONE_REQ
    localparam real TONE_DELAY = 120.0;
    // -25 dBm through 50 ohm, peak EMF
    localparam real TONE_EMF = 0.0355656;
    localparam int  MAX_CLOCKS = 8192;
    localparam int  TAIL = 40;

    // pins
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic       gain_lo_pin = 1'b0;
    logic       lna_off, det_on, sel_bias, sel_ref, sel_out, atest_dis, tnode_free, gain_lo;
    logic       tone_req, ready;
    logic [2:0] state;
    real        rf_in = 0.0;
    real        rf_out;
    real        test_tone = 0.0;
    real        atest;

    lna_seq sequencer (
        .clk, .rst_n, .test_en, .gain_lo_pin,
        .lna_off, .det_on, .sel_bias, .sel_ref, .sel_out, .atest_dis, .tnode_free, .gain_lo,
        .tone_req, .ready, .state
    );

    // The RF path's 5 ps step would take hours over a pass of about 1.5 ms.
    // With no RF input we step it every microsecond and without its noise,
    // which only adds a constant to the output detector's level.
    dobra_lna_core_model #(.STEP_NS(1000.0), .rf_noise_on(0), .det_noise_on(READING_NOISE)) core (
        .rf_in, .rf_out, .test_tone, .atest,
        .lna_off, .det_on, .sel_bias, .sel_ref, .sel_out, .atest_dis, .tnode_free, .gain_lo
    );

    // tester tone follows TONE_REQ
    logic tone_seen = 1'b0;
    always @(tone_req) tone_seen <= #(TONE_DELAY) tone_req;
    always @(tone_seen) test_tone = tone_seen ? TONE_EMF : 0.0;

    function automatic logic [12:0] outputs();
        return {gain_lo, state, ready, tone_req, tnode_free, atest_dis, sel_out, sel_ref, sel_bias, det_on, lna_off};
    endfunction

    function automatic string describe(input logic [12:0] value);
        return $sformatf("gain_lo %b state %0d ready %b tone_req %b tnode_free %b atest_dis %b sel_out %b sel_ref %b sel_bias %b det_on %b lna_off %b",
                         value[12], value[11:9], value[8], value[7], value[6], value[5], value[4], value[3],
                         value[2], value[1], value[0]);
    endfunction

    // normal mode: every control low, and the gain from the pin
    function automatic logic [12:0] normal();
        return {gain_lo_pin, 12'b0};
    endfunction

    // expected outputs after each clock of a pass, and the clocks that expect normal mode
    logic [12:0] expected [0:MAX_CLOCKS-1];
    bit          expect_normal [0:MAX_CLOCKS-1];
    int          pass_clocks;
    int          aborts [$];
    int          pairs, settle, ready_clocks, discharge;

    function automatic logic [12:0] expected_at(input int index);
        return expect_normal[index] ? normal() : expected[index];
    endfunction

    // The pin toggles during every pass, where only normal mode may follow it.
    function automatic logic pin_pattern(input int index);
        return index % 7 < 3;
    endfunction

    task automatic add(input logic [2:0] code, input bit off, input bit bias, input bit ref_sel,
                       input bit out_sel, input bit dis, input bit tone, input bit rdy, input int clocks);
        for (int n = 0; n < clocks; n++) begin
            expected[pass_clocks] = {code == 3'd5, code, rdy, tone, 1'b1, dis, out_sel, ref_sel, bias, 1'b1, off};
            expect_normal[pass_clocks] = 1'b0;
            pass_clocks++;
        end
    endtask

    // One abort in the middle of each step, in the first and the second pair.
    // The pin is set just before TEST_EN falls, low and high in turn, so the
    // gain must drop out of OUTLO at once in some aborts and rise in others.
    bit abort_levels [$];

    task automatic add_abort(input int clocks, input bit wanted);
        if (wanted) begin
            aborts.push_back(pass_clocks - clocks / 2 - 1);
            abort_levels.push_back(aborts.size() % 2);
        end
    endtask

    task automatic build_pass();
        logic [2:0] codes [4] = '{3'd2, 3'd3, 3'd5, 3'd4};
        logic [2:0] code;
        bit         off, ref_sel, out_sel, wanted;
        pass_clocks = 0;
        add(3'd1, 0, 1, 0, 0, 0, 0, 0, settle);       add_abort(settle, 1);
        add(3'd1, 0, 1, 0, 0, 0, 0, 1, ready_clocks); add_abort(ready_clocks, 1);
        // REF, OUT, OUTLO (code 5) and OFF
        foreach (codes[step]) begin
            code = codes[step];
            off = (code == 3'd4);
            ref_sel = (code == 3'd2);
            out_sel = (code != 3'd2);
            for (int pair = 0; pair < pairs; pair++) begin
                wanted = (pair < 2);
                add(code, off, 0, 0, 0, 1, 0, 0, discharge);                   add_abort(discharge, wanted);
                add(code, off, 0, ref_sel, out_sel, 0, 0, 0, settle);          add_abort(settle, wanted);
                add(code, off, 0, ref_sel, out_sel, 0, 0, 1, ready_clocks);    add_abort(ready_clocks, wanted);
                add(code, off, 0, ref_sel, out_sel, 0, 1, 0, settle);          add_abort(settle, wanted);
                add(code, off, 0, ref_sel, out_sel, 0, 1, 1, ready_clocks);    add_abort(ready_clocks, wanted);
            end
        end
        // pass done: normal mode until TEST_EN falls
        for (int n = 0; n < TAIL; n++) expect_normal[pass_clocks + n] = 1'b1;
        aborts.push_back(pass_clocks + TAIL / 2);
        abort_levels.push_back(1'b1);
    endtask

    // checks
    int checks = 0;
    int failures = 0;

    task automatic expect_outputs(input logic [12:0] wanted, input string where);
        logic [12:0] value;
        value = outputs();
        checks++;
        if (value !== wanted) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s at %0t ns: got %s, expected %s", where, $time, describe(value), describe(wanted));
        end
    endtask

    // readings
    int    readings_file;
    int    reading_count = 0;
    real   off_level;
    real   step_sum [0:3];
    real   step_square_sum [0:3];
    int    step_count [0:3];
    real   pass_start, pass_end;

    function automatic string reading_name();
        case ({state, tone_req})
            {3'd1, 1'b0}: return "vmon";
            {3'd2, 1'b0}: return "ref_off";
            {3'd2, 1'b1}: return "ref_on";
            {3'd3, 1'b0}: return "out_off";
            {3'd3, 1'b1}: return "out_on";
            {3'd4, 1'b0}: return "lnaoff_off";
            {3'd4, 1'b1}: return "lnaoff_on";
            {3'd5, 1'b0}: return "outlo_off";
            {3'd5, 1'b1}: return "outlo_on";
            default:      return "";
        endcase
    endfunction

    // The tester stops CLK low and averages ATEST, sampling between the
    // model's 1 ns updates. Every output must hold while the clock is stopped,
    // and the pin toggles every microsecond to show that a pass ignores it.
    task automatic average_reading();
        logic [12:0] held;
        real         sum;
        int          samples;
        string       name;
        int          index;
        held = outputs();
        name = reading_name();
        sum = 0.0;
        samples = 0;
        #0.5;
        repeat ($rtoi(AVERAGE)) begin
            sum += atest;
            samples++;
            checks++;
            if (outputs() !== held) begin
                failures++;
                if (failures <= 20) $display("FAIL outputs moved with CLK stopped at %0t ns: %s", $time, describe(outputs()));
            end
            if (samples % 1000 == 500) gain_lo_pin = ~gain_lo_pin;
            #1.0;
        end
        #0.5;
        sum = sum / samples;
        reading_count++;
        if (name == "") begin
            failures++;
            $display("FAIL READY in no reading state at %0t ns: %s", $time, describe(held));
        end else if (name != "vmon") begin
            $fdisplay(readings_file, "%s = %.12e", name, sum);
            index = (held[11:9] == 3'd5) ? 3 : held[11:9] - 2;
            if (!held[7]) begin
                off_level = sum;
            end else begin
                step_sum[index] += sum - off_level;
                step_square_sum[index] += (sum - off_level) ** 2;
                step_count[index]++;
            end
        end
    endtask

    // Moves the pin between clock edges and checks the outputs at once: they
    // follow it in normal mode and ignore it in a pass.
    task automatic move_pin(input logic level, input logic [12:0] pass_outputs, input bit in_pass,
                            input string where);
        gain_lo_pin = level;
        #1 expect_outputs(in_pass ? pass_outputs : normal(), where);
        if (!in_pass && core.gain_lo !== level) begin
            failures++;
            $display("FAIL %s at %0t ns: the core model's gain_lo is %b, the pin %b", where, $time, core.gain_lo, level);
        end
    endtask

    // One pass from a rising TEST_EN, checked on every clock. The pass stops
    // with TEST_EN low after clock stop_at, or after the pass and its tail.
    // With measure set the tester averages in every READY window. The pin
    // follows pin_pattern, and before an abort it is set to abort_level.
    task automatic run_pass(input int stop_at, input bit measure, input logic abort_level, input string label);
        int   last;
        logic ready_before;
        last = (stop_at >= 0) ? stop_at : pass_clocks + TAIL - 1;
        ready_before = 1'b0;

        // TEST_EN rises with CLK low, and nothing moves before the next edge
        #(PERIOD / 4) test_en = 1'b1;
        pass_start = $realtime;
        #1 expect_outputs(normal(), {label, ", before the first clock"});
        #(PERIOD / 4 - 1);

        for (int index = 0; index <= last; index++) begin
            clk = 1'b1;
            #1 expect_outputs(expected_at(index), $sformatf("%s, clock %0d", label, index));
            if (index == pass_clocks) pass_end = $realtime - 1.0;
            #(PERIOD / 2 - 1) clk = 1'b0;
            if (measure && ready && !ready_before) average_reading();
            ready_before = ready;
            if (index == last && stop_at >= 0) begin
                // abort between edges: normal mode at once, without a clock
                #(PERIOD / 4 - 2);
                move_pin(abort_level, expected_at(index), !expect_normal[index],
                         $sformatf("%s, GAIN_LO %b before the abort", label, abort_level));
                #1 test_en = 1'b0;
                #1 expect_outputs(normal(), {label, ", TEST_EN low"});
                #(PERIOD / 4 - 1);
            end else begin
                #(PERIOD / 4 - 1);
                move_pin(pin_pattern(index), expected_at(index), !expect_normal[index],
                         $sformatf("%s, GAIN_LO %b after clock %0d", label, pin_pattern(index), index));
                #(PERIOD / 4);
            end
        end
        if (stop_at < 0) begin
            #(PERIOD / 4) test_en = 1'b0;
            #1 expect_outputs(normal(), {label, ", TEST_EN low at the end"});
            #(PERIOD / 4 - 1);
        end

        // a few clocks with TEST_EN low
        for (int index = 0; index < 4; index++) begin
            clk = 1'b1;
            #1 expect_outputs(normal(), {label, ", TEST_EN low after the pass"});
            #(PERIOD / 2 - 1) clk = 1'b0;
            #(PERIOD / 4 - 1);
            move_pin(index % 2 == 0, '0, 1'b0, {label, ", GAIN_LO with TEST_EN low"});
            #(PERIOD / 4);
        end
        gain_lo_pin = 1'b0;
    endtask

    // Spare codes: forced into the state register in the middle of a pass,
    // they must give normal outputs and leave for NORMAL on the next clock,
    // after which the pass starts again from the bias monitor.
    logic [2:0] spare;

    task automatic spare_code(input logic [2:0] code, input int at, input logic pin_level);
        string label;
        spare = code;
        label = $sformatf("spare code %0d, GAIN_LO %b", code, pin_level);
        gain_lo_pin = pin_level;
        #(PERIOD / 4) test_en = 1'b1;
        #(PERIOD / 4);
        for (int index = 0; index <= at; index++) begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
        #(PERIOD / 4) force sequencer.step = spare;
        #1 release sequencer.step;
        #1 expect_outputs({pin_level, code, 9'b0}, {label, ", forced"});
        #(PERIOD / 4 - 2);
        clk = 1'b1;
        #1 expect_outputs(normal(), {label, ", first clock"});
        #(PERIOD / 2 - 1) clk = 1'b0;
        #(PERIOD / 2);
        for (int index = 0; index < 2 * (settle + ready_clocks); index++) begin
            clk = 1'b1;
            #1 expect_outputs(expected_at(index), $sformatf("%s, clock %0d after NORMAL", label, index));
            #(PERIOD / 2 - 1) clk = 1'b0;
            #(PERIOD / 2);
        end
        #(PERIOD / 4) test_en = 1'b0;
        #(PERIOD / 4);
        repeat (3) begin
            clk = 1'b1;
            #1 expect_outputs(normal(), {label, ", TEST_EN low"});
            #(PERIOD / 2 - 1) clk = 1'b0;
            #(PERIOD / 2);
        end
        gain_lo_pin = 1'b0;
    endtask

    initial begin
        string readings_path;
        pairs = sequencer.PAIRS;
        settle = sequencer.SETTLE;
        ready_clocks = sequencer.READY_CLOCKS;
        discharge = sequencer.DISCHARGE;
        build_pass();
        if (!$value$plusargs("readings=%s", readings_path)) readings_path = "readings.txt";
        readings_file = $fopen(readings_path, "w");
        if (readings_file == 0) begin
            $display("cannot write %s", readings_path);
            $finish;
        end
        foreach (step_count[n]) begin
            step_sum[n] = 0.0;
            step_square_sum[n] = 0.0;
            step_count[n] = 0;
        end

        // reset with TEST_EN low, outputs normal throughout and the gain from the pin
        for (int index = 0; index < 4; index++) begin
            clk = 1'b1;
            #1 expect_outputs(normal(), "reset");
            #(PERIOD / 2 - 1) clk = 1'b0;
            #(PERIOD / 4 - 1);
            move_pin(index % 2 == 0, '0, 1'b0, "GAIN_LO in reset");
            #(PERIOD / 4);
        end
        #(PERIOD / 4) rst_n = 1'b1;
        #(PERIOD * 3 / 4);
        for (int index = 0; index < 4; index++) begin
            clk = 1'b1;
            #1 expect_outputs(normal(), "after reset");
            #(PERIOD / 2 - 1) clk = 1'b0;
            #(PERIOD / 4 - 1);
            move_pin(index % 2 == 0, '0, 1'b0, "GAIN_LO after reset");
            #(PERIOD / 4);
        end

        // With the clock stopped the pin still sets the gain at once.
        #(PERIOD * 10);
        move_pin(1'b1, '0, 1'b0, "GAIN_LO high, clock stopped");
        #(PERIOD * 10);
        move_pin(1'b0, '0, 1'b0, "GAIN_LO low, clock stopped");
        #(PERIOD * 10);

        // the measured pass
        run_pass(-1, 1'b1, 1'b0, "measured pass");
        $display("pass_time_us = %.3f", (pass_end - pass_start) / 1000.0);
        $fdisplay(readings_file, "s21_db = %.12e", core.gain_4g_db);
        $fdisplay(readings_file, "s21_lo_db = %.12e", core.gain_lo_4g_db);
        $fclose(readings_file);

        // aborts, in the order of the pass
        foreach (aborts[n])
            run_pass(aborts[n], 1'b0, abort_levels[n],
                     $sformatf("abort after clock %0d, GAIN_LO %b", aborts[n], abort_levels[n]));

        // spare codes
        spare_code(3'd6, 30, 1'b1);
        spare_code(3'd6, settle + ready_clocks + discharge + 5, 1'b0);
        spare_code(3'd7, pass_clocks - 3, 1'b1);

        // figures for scripts/seq.tcl
        $display("pairs = %0d", pairs);
        $display("pass_clocks = %0d", pass_clocks);
        $display("aborts = %0d", aborts.size());
        $display("readings = %0d", reading_count);
        $display("checks = %0d", checks);
        $display("check_failures = %0d", failures);
        $display("gain_4g_db = %.6f", core.gain_4g_db);
        $display("gain_lo_4g_db = %.6f", core.gain_lo_4g_db);
        foreach (step_count[n]) begin
            real mean, scatter;
            mean = (step_count[n] > 0) ? step_sum[n] / step_count[n] : 0.0;
            scatter = (step_count[n] > 1)
                ? (step_square_sum[n] - step_count[n] * mean * mean) / (step_count[n] - 1) : 0.0;
            scatter = $sqrt((scatter > 0.0) ? scatter : 0.0);
            $display("%s_pair_scatter_uv = %.4f", n == 0 ? "ref" : n == 1 ? "out" : n == 2 ? "lnaoff" : "outlo",
                     scatter * 1e6);
        end
        $display("bench complete");
        $finish;
    end

endmodule

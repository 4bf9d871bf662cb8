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
    logic       lna_off, det_on, sel_bias, sel_ref, sel_out, atest_dis, tnode_free;
    logic       tone_req, ready;
    logic [2:0] state;
    real        rf_in = 0.0;
    real        rf_out;
    real        test_tone = 0.0;
    real        atest;

    lna_seq sequencer (
        .clk, .rst_n, .test_en,
        .lna_off, .det_on, .sel_bias, .sel_ref, .sel_out, .atest_dis, .tnode_free,
        .tone_req, .ready, .state
    );

    // The RF path's 5 ps step would take hours over a pass of about 1.5 ms.
    // With no RF input we step it every microsecond and without its noise,
    // which only adds a constant to the output detector's level.
    dobra_lna_core_model #(.STEP_NS(1000.0), .rf_noise_on(0), .det_noise_on(READING_NOISE)) core (
        .rf_in, .rf_out, .test_tone, .atest,
        .lna_off, .det_on, .sel_bias, .sel_ref, .sel_out, .atest_dis, .tnode_free
    );

    // tester tone follows TONE_REQ
    logic tone_seen = 1'b0;
    always @(tone_req) tone_seen <= #(TONE_DELAY) tone_req;
    always @(tone_seen) test_tone = tone_seen ? TONE_EMF : 0.0;

    function automatic logic [11:0] outputs();
        return {state, ready, tone_req, tnode_free, atest_dis, sel_out, sel_ref, sel_bias, det_on, lna_off};
    endfunction

    function automatic string describe(input logic [11:0] value);
        return $sformatf("state %0d ready %b tone_req %b tnode_free %b atest_dis %b sel_out %b sel_ref %b sel_bias %b det_on %b lna_off %b",
                         value[11:9], value[8], value[7], value[6], value[5], value[4], value[3], value[2],
                         value[1], value[0]);
    endfunction

    // expected outputs after each clock of a pass
    logic [11:0] expected [0:MAX_CLOCKS-1];
    int          pass_clocks;
    int          aborts [$];
    int          pairs, settle, ready_clocks, discharge;

    task automatic add(input logic [2:0] code, input bit off, input bit bias, input bit ref_sel,
                       input bit out_sel, input bit dis, input bit tone, input bit rdy, input int clocks);
        for (int n = 0; n < clocks; n++) begin
            expected[pass_clocks] = {code, rdy, tone, 1'b1, dis, out_sel, ref_sel, bias, 1'b1, off};
            pass_clocks++;
        end
    endtask

    // one abort in the middle of each step, in the first and the second pair
    task automatic add_abort(input int clocks, input bit wanted);
        if (wanted) aborts.push_back(pass_clocks - clocks / 2 - 1);
    endtask

    task automatic build_pass();
        logic [2:0] code;
        bit         off, ref_sel, out_sel, wanted;
        pass_clocks = 0;
        add(3'd1, 0, 1, 0, 0, 0, 0, 0, settle);       add_abort(settle, 1);
        add(3'd1, 0, 1, 0, 0, 0, 0, 1, ready_clocks); add_abort(ready_clocks, 1);
        for (int step = 0; step < 3; step++) begin
            code = 3'(step + 2);
            off = (step == 2);
            ref_sel = (step == 0);
            out_sel = (step != 0);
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
        for (int n = 0; n < TAIL; n++) expected[pass_clocks + n] = '0;
        aborts.push_back(pass_clocks + TAIL / 2);
    endtask

    // checks
    int checks = 0;
    int failures = 0;

    task automatic expect_outputs(input logic [11:0] wanted, input string where);
        logic [11:0] value;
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
    real   step_sum [0:2];
    real   step_square_sum [0:2];
    int    step_count [0:2];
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
            default:      return "";
        endcase
    endfunction

    // The tester stops CLK low and averages ATEST, sampling between the
    // model's 1 ns updates. Every output must hold while the clock is stopped.
    task automatic average_reading();
        logic [11:0] held;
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
            index = held[11:9] - 2;
            if (!held[7]) begin
                off_level = sum;
            end else begin
                step_sum[index] += sum - off_level;
                step_square_sum[index] += (sum - off_level) ** 2;
                step_count[index]++;
            end
        end
    endtask

    // One pass from a rising TEST_EN, checked on every clock. The pass stops
    // with TEST_EN low after clock stop_at, or after the pass and its tail.
    // With measure set the tester averages in every READY window.
    task automatic run_pass(input int stop_at, input bit measure, input string label);
        int   last;
        logic ready_before;
        last = (stop_at >= 0) ? stop_at : pass_clocks + TAIL - 1;
        ready_before = 1'b0;

        // TEST_EN rises with CLK low, and nothing moves before the next edge
        #(PERIOD / 4) test_en = 1'b1;
        pass_start = $realtime;
        #1 expect_outputs('0, {label, ", before the first clock"});
        #(PERIOD / 4 - 1);

        for (int index = 0; index <= last; index++) begin
            clk = 1'b1;
            #1 expect_outputs(expected[index], $sformatf("%s, clock %0d", label, index));
            if (index == pass_clocks) pass_end = $realtime - 1.0;
            #(PERIOD / 2 - 1) clk = 1'b0;
            if (measure && ready && !ready_before) average_reading();
            ready_before = ready;
            if (index == last && stop_at >= 0) begin
                // abort between edges: normal mode at once, without a clock
                #(PERIOD / 4) test_en = 1'b0;
                #1 expect_outputs('0, {label, ", TEST_EN low"});
                #(PERIOD / 4 - 1);
            end else begin
                #(PERIOD / 2);
            end
        end
        if (stop_at < 0) begin
            #(PERIOD / 4) test_en = 1'b0;
            #(PERIOD / 4);
        end

        // a few clocks with TEST_EN low
        repeat (3) begin
            clk = 1'b1;
            #1 expect_outputs('0, {label, ", TEST_EN low after the pass"});
            #(PERIOD / 2 - 1) clk = 1'b0;
            #(PERIOD / 2);
        end
    endtask

    // Spare codes: forced into the state register in the middle of a pass,
    // they must give normal outputs and leave for NORMAL on the next clock,
    // after which the pass starts again from the bias monitor.
    logic [2:0] spare;

    task automatic spare_code(input logic [2:0] code, input int at);
        string label;
        spare = code;
        label = $sformatf("spare code %0d", code);
        #(PERIOD / 4) test_en = 1'b1;
        #(PERIOD / 4);
        for (int index = 0; index <= at; index++) begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
        #(PERIOD / 4) force sequencer.step = spare;
        #1 release sequencer.step;
        #1 expect_outputs({code, 9'b0}, {label, ", forced"});
        #(PERIOD / 4 - 2);
        clk = 1'b1;
        #1 expect_outputs('0, {label, ", first clock"});
        #(PERIOD / 2 - 1) clk = 1'b0;
        #(PERIOD / 2);
        for (int index = 0; index < 2 * (settle + ready_clocks); index++) begin
            clk = 1'b1;
            #1 expect_outputs(expected[index], $sformatf("%s, clock %0d after NORMAL", label, index));
            #(PERIOD / 2 - 1) clk = 1'b0;
            #(PERIOD / 2);
        end
        #(PERIOD / 4) test_en = 1'b0;
        #(PERIOD / 4);
        repeat (3) begin
            clk = 1'b1;
            #1 expect_outputs('0, {label, ", TEST_EN low"});
            #(PERIOD / 2 - 1) clk = 1'b0;
            #(PERIOD / 2);
        end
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
        for (int n = 0; n < 3; n++) begin
            step_sum[n] = 0.0;
            step_square_sum[n] = 0.0;
            step_count[n] = 0;
        end

        // reset with TEST_EN low, outputs normal throughout
        repeat (4) begin
            clk = 1'b1;
            #1 expect_outputs('0, "reset");
            #(PERIOD / 2 - 1) clk = 1'b0;
            #(PERIOD / 2);
        end
        #(PERIOD / 4) rst_n = 1'b1;
        #(PERIOD * 3 / 4);
        repeat (4) begin
            clk = 1'b1;
            #1 expect_outputs('0, "after reset");
            #(PERIOD / 2 - 1) clk = 1'b0;
            #(PERIOD / 2);
        end

        // the measured pass
        run_pass(-1, 1'b1, "measured pass");
        $display("pass_time_us = %.3f", (pass_end - pass_start) / 1000.0);
        $fdisplay(readings_file, "s21_db = %.12e", core.gain_4g_db);
        $fclose(readings_file);

        // aborts, in the order of the pass
        foreach (aborts[n]) run_pass(aborts[n], 1'b0, $sformatf("abort after clock %0d", aborts[n]));

        // spare codes
        spare_code(3'd5, 30);
        spare_code(3'd6, settle + ready_clocks + discharge + 5);
        spare_code(3'd7, pass_clocks - 3);

        // figures for scripts/seq.tcl
        $display("pairs = %0d", pairs);
        $display("pass_clocks = %0d", pass_clocks);
        $display("aborts = %0d", aborts.size());
        $display("readings = %0d", reading_count);
        $display("checks = %0d", checks);
        $display("check_failures = %0d", failures);
        $display("gain_4g_db = %.6f", core.gain_4g_db);
        foreach (step_count[n]) begin
            real mean, scatter;
            mean = (step_count[n] > 0) ? step_sum[n] / step_count[n] : 0.0;
            scatter = (step_count[n] > 1)
                ? (step_square_sum[n] - step_count[n] * mean * mean) / (step_count[n] - 1) : 0.0;
            scatter = $sqrt((scatter > 0.0) ? scatter : 0.0);
            $display("%s_pair_scatter_uv = %.4f", n == 0 ? "ref" : n == 1 ? "out" : "lnaoff", scatter * 1e6);
        end
        $display("bench complete");
        $finish;
    end

endmodule

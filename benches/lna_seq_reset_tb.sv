// Power-up and reset testbench of lna_seq, run by scripts/seq_reset.tcl
`timescale 1ns / 1ps

module lna_seq_reset_tb;

    localparam real PERIOD = 20.0;      // tester clock, 50 MHz
    localparam int PASS_LIMIT = 20000;  // clocks allowed for one pass
    localparam int QUIET_CLOCKS = 4;    // all outputs low this long ends a pass
    localparam int SHOWN = 10;          // unknowns listed in the log

    // Port declarations and the output checks, written from the elaborated
    // module by seq_reset.tcl so that the test follows the design's ports.
    `include "lna_seq_ports.svh"

    lna_seq dut (.*);

    string test_case;
    int checked = 0;
    int unknown = 0;
    int powerup_unknown = 0;
    int pass_clocks = 0;
    bit pass_complete = 0;

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // one clock: inputs move a quarter period after the edge and the
    // outputs are read at three quarters
    task automatic step(input logic reset_level, input logic enable_level, input logic gain_level);
        int found;
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = reset_level;
        test_en = enable_level;
        gain_lo_pin = gain_level;
        #(PERIOD / 2);
        found = count_unknown_outputs(0);
        checked += OUTPUT_COUNT;
        if (found > 0) begin
            if (unknown < SHOWN) begin
                $write("unknown at %0t, rst_n %b test_en %b:", $time, rst_n, test_en);
                void'(count_unknown_outputs(1));
                $write("\n");
            end
            unknown += found;
        end
    endtask

    // TEST_EN high until an output has risen and then all are low, with
    // GAIN_LO low so that it ends low
    task automatic run_pass(input logic reset_level);
        int quiet = 0;
        bit started = 0;
        while (quiet < QUIET_CLOCKS && pass_clocks < PASS_LIMIT) begin
            step(reset_level, 1'b1, 1'b0);
            pass_clocks++;
            if (outputs_high()) begin
                started = 1;
                quiet = 0;
            end else if (started && outputs_low()) begin
                quiet++;
            end else begin
                quiet = 0;
            end
        end
        pass_complete = (quiet == QUIET_CLOCKS);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        if (!$value$plusargs("case=%s", test_case))
            test_case = "";

        // Registers unknown, then reset with TEST_EN high. Reset comes
        // before the first clock edge, because the RTL's case default
        // would otherwise clear the state register.
        if (test_case == "reset") begin
            rst_n = 1'b1;
            test_en = 1'b1;
            gain_lo_pin = 1'b1;
            #(PERIOD / 4);
            powerup_unknown = count_unknown_outputs(0);
            rst_n = 1'b0;
            repeat (4) step(1'b0, 1'b1, 1'b1);
            run_pass(1'b1);

        // registers unknown, no reset, TEST_EN low, GAIN_LO toggling
        end else if (test_case == "no_reset") begin
            rst_n = 1'b1;
            test_en = 1'b0;
            gain_lo_pin = 1'b0;
            for (int index = 0; index < 32; index++) step(1'b1, 1'b0, index % 2);

        end else begin
            $fatal(1, "lna_seq_reset_tb: +case=reset or +case=no_reset");
        end

        $display("SEQ_RESET case=%s checked=%0d unknown=%0d powerup_unknown=%0d pass_complete=%0d",
                 test_case, checked, unknown, powerup_unknown, pass_complete);
        $finish;
    end

endmodule

// Production gain-test sequencer for dobra-lna.
//
// A rising TEST_EN starts one pass through the test states, each of which
// connects one node to ATEST, waits SETTLE clocks and then raises READY for
// READY_CLOCKS clocks. The detector states (OUTLO reads the output detector in
// low gain) repeat their tone-off/tone-on pair PAIRS times, and every tone-off
// reading first discharges ATEST to VSS for DISCHARGE clocks, so it settles
// upward. TEST_EN low gates every output to normal mode at once, hands the gain
// back to the GAIN_LO pin and returns the state register to NORMAL.

`timescale 1ns / 1ps

module lna_seq #(
    parameter int SETTLE = 16,
    parameter int READY_CLOCKS = 4,
    parameter int DISCHARGE = 2,
    // 12 pairs bring the reading noise under 0.25 dB of gain at the 7 dB floor (tt, ss_hot)
    parameter int PAIRS = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       gain_lo_pin,
    output logic       lna_off,
    output logic       det_on,
    output logic       sel_bias,
    output logic       sel_ref,
    output logic       sel_out,
    output logic       atest_dis,
    output logic       tnode_free,
    output logic       gain_lo,
    output logic       tone_req,
    output logic       ready,
    output logic [2:0] state
);

    typedef enum logic [2:0] {
        NORMAL   = 3'd0,
        BIAS_MON = 3'd1,
        REF      = 3'd2,
        OUT      = 3'd3,
        OFF      = 3'd4,
        OUTLO    = 3'd5
    } step_t;

    localparam int COUNT_BITS = $clog2(DISCHARGE + SETTLE + READY_CLOCKS + 1);
    localparam logic [COUNT_BITS-1:0] SETTLE_END = COUNT_BITS'(SETTLE);
    localparam logic [COUNT_BITS-1:0] STEP_END = COUNT_BITS'(SETTLE + READY_CLOCKS);
    localparam logic [COUNT_BITS-1:0] DISCHARGE_END = COUNT_BITS'(DISCHARGE);
    localparam int PAIR_BITS = (PAIRS > 1) ? $clog2(PAIRS) : 1;
    localparam logic [PAIR_BITS-1:0] LAST_PAIR = PAIR_BITS'(PAIRS - 1);

    // reset synchroniser: asynchronous assert, synchronous release
    logic [1:0] reset_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    wire reset_n = reset_sync[1];

    logic [2:0]            step;
    logic                  tone;        // second half of a state pair
    logic                  discharging;
    logic                  done;        // pass finished, wait for TEST_EN low
    logic [COUNT_BITS-1:0] count;
    logic [PAIR_BITS-1:0]  pair;

    // state register
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            step        <= NORMAL;
            tone        <= 1'b0;
            discharging <= 1'b0;
            done        <= 1'b0;
            count       <= '0;
            pair        <= '0;
        end else if (!test_en) begin
            step        <= NORMAL;
            tone        <= 1'b0;
            discharging <= 1'b0;
            done        <= 1'b0;
            count       <= '0;
            pair        <= '0;
        end else begin
            case (step)
                NORMAL: begin
                    tone        <= 1'b0;
                    discharging <= 1'b0;
                    count       <= '0;
                    pair        <= '0;
                    if (!done) step <= BIAS_MON;
                end
                BIAS_MON, REF, OUT, OUTLO, OFF: begin
                    if (discharging) begin
                        if (count == DISCHARGE_END - 1'b1) begin
                            discharging <= 1'b0;
                            count       <= '0;
                        end else begin
                            count <= count + 1'b1;
                        end
                    end else if (count == STEP_END - 1'b1) begin
                        count <= '0;
                        if (step == BIAS_MON) begin
                            step        <= REF;
                            discharging <= 1'b1;
                        end else if (!tone) begin
                            tone <= 1'b1;
                        end else if (pair != LAST_PAIR) begin
                            tone        <= 1'b0;
                            pair        <= pair + 1'b1;
                            discharging <= 1'b1;
                        end else begin
                            tone        <= 1'b0;
                            pair        <= '0;
                            if (step == OFF) begin
                                step <= NORMAL;
                                done <= 1'b1;
                            end else begin
                                case (step)
                                    REF:     step <= OUT;
                                    OUT:     step <= OUTLO;
                                    default: step <= OFF;
                                endcase
                                discharging <= 1'b1;
                            end
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end
                default: begin
                    // spare codes 6 and 7
                    step        <= NORMAL;
                    tone        <= 1'b0;
                    discharging <= 1'b0;
                    count       <= '0;
                    pair        <= '0;
                end
            endcase
        end
    end

    // control decode
    logic in_test, settled;
    assign in_test = (step == BIAS_MON) || (step == REF) || (step == OUT) || (step == OUTLO) || (step == OFF);
    assign settled = in_test && !discharging && (count >= SETTLE_END);

    logic lna_off_q, det_on_q, sel_bias_q, sel_ref_q, sel_out_q, atest_dis_q;
    logic tnode_free_q, gain_lo_q, tone_req_q, ready_q;
    always_comb begin
        lna_off_q    = (step == OFF);
        det_on_q     = in_test;
        tnode_free_q = in_test;
        atest_dis_q  = in_test && discharging;
        sel_bias_q   = (step == BIAS_MON);
        sel_ref_q    = (step == REF) && !discharging;
        sel_out_q    = (step == OUT || step == OUTLO || step == OFF) && !discharging;
        gain_lo_q    = (step == OUTLO);
        tone_req_q   = in_test && tone;
        ready_q      = settled;
    end

    // TEST_EN low forces normal mode without waiting for a clock
    assign lna_off    = lna_off_q    & test_en;
    assign det_on     = det_on_q     & test_en;
    assign sel_bias   = sel_bias_q   & test_en;
    assign sel_ref    = sel_ref_q    & test_en;
    assign sel_out    = sel_out_q    & test_en;
    assign atest_dis  = atest_dis_q  & test_en;
    assign tnode_free = tnode_free_q & test_en;
    assign tone_req   = tone_req_q   & test_en;
    assign ready      = ready_q      & test_en;
    assign state      = step & {3{test_en}};

    // The pin sets the gain in normal mode, so GAIN_LO acts at once without a
    // clock. A pass owns the gain from its first state to its last.
    assign gain_lo    = (test_en && in_test) ? gain_lo_q : gain_lo_pin;

endmodule

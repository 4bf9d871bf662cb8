// Wrapper for ngspice's d_cosim, with one input and one output vector
`timescale 1ns / 1ps

module lna_seq_cosim (
    input  logic [3:0] pins_in,     // clk, rst_n, test_en, gain_lo_pin
    output logic [12:0] pins_out    // see the bit map below
);

    // one pair: the transient has no device noise, so more pairs only lengthen the run
    lna_seq #(.PAIRS(1)) sequencer (
        .clk        (pins_in[0]),
        .rst_n      (pins_in[1]),
        .test_en    (pins_in[2]),
        .gain_lo_pin(pins_in[3]),
        .lna_off    (pins_out[0]),
        .det_on     (pins_out[1]),
        .sel_bias   (pins_out[2]),
        .sel_ref    (pins_out[3]),
        .sel_out    (pins_out[4]),
        .atest_dis  (pins_out[5]),
        .tnode_free (pins_out[6]),
        .tone_req   (pins_out[7]),
        .ready      (pins_out[8]),
        .state      (pins_out[11:9]),
        .gain_lo    (pins_out[12])
    );

endmodule

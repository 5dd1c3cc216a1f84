// ==========================================================================
// hutsar_seq_cosim.sv    Sequencer with one input and one output vector
// ==========================================================================

// vlnggen reorders ports, so d_cosim sees exactly one vector each way.
module hutsar_seq_cosim (
    input  logic [2:0]  in_bits,
    output logic [39:0] out_bits
);

    hutsar_seq sequencer (
        .clk    (in_bits[0]),
        .rst_n  (in_bits[1]),
        .cmp    (in_bits[2]),
        .track  (out_bits[0]),
        .en     (out_bits[1]),
        .strobe (out_bits[2]),
        .ctl    (out_bits[32:3]),
        .d      (out_bits[38:33]),
        .eoc    (out_bits[39])
    );

endmodule

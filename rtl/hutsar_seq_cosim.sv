// ==========================================================================
// hutsar_seq_cosim.sv    Sequencer with one input and one output vector
// ==========================================================================

// vlnggen's shim builds each bit mask from a 32-bit int, so no vector may be
// wider than 32 bits. The outputs are therefore split in two. Verilator lists
// out_word ahead of out_array, and the Makefile checks that order.
module hutsar_seq_cosim (
    input  logic [2:0]  in_bits,
    output logic [31:0] out_array,
    output logic [7:0]  out_word
);

    hutsar_seq sequencer (
        .clk    (in_bits[0]),
        .rst_n  (in_bits[1]),
        .cmp    (in_bits[2]),
        .track  (out_array[31]),
        .strobe (out_array[30]),
        .ctl    (out_array[29:0]),
        .en     (out_word[7]),
        .d      (out_word[6:1]),
        .eoc    (out_word[0])
    );

endmodule

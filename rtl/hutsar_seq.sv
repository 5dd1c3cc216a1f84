// ==========================================================================
// hutsar_seq.sv    Hutsar conversion sequencer and bit register
// ==========================================================================

module hutsar_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,
    output logic        track,
    output logic        en,
    output logic        strobe,
    output logic [29:0] ctl,
    output logic [5:0]  d,
    output logic        eoc
);

    // ---- array control map ----------------------------------------------
    // ctl[0]      reset    every top plate to ground
    // ctl[1]      pre      C1 top to VREF
    // ctl[7:2]    gnd      unit 1..6 bottom plate to ground
    // ctl[13:8]   top      unit 1..6 top plate to chain node above
    // ctl[18:14]  bot      unit 1..5 bottom plate to chain node below
    // ctl[23:19]  byp      chain bypass of unit 1..5
    // ctl[29:24]  share    unit 1..6 top plate to the next unit's top plate

    logic [3:0] cycle;
    logic [5:0] bits;

    logic [3:0] cycle_next;
    logic [5:0] bits_next;
    logic [5:0] gnd_next, top_next, share_next;
    logic [4:0] bot_next, byp_next;
    logic       reset_next, pre_next;
    logic [2:0] trial;

    // ---- next state -----------------------------------------------------
    // A comparison strobed in cycle 5+2k is taken at the edge that ends it.
    always_comb begin
        cycle_next = cycle + 4'd1;
        bits_next  = bits;
        if (cycle[0] && cycle >= 4'd5)
            bits_next[3'(4'd5 - ((cycle - 4'd5) >> 1))] = cmp;
        if (cycle == 4'd0)
            bits_next = 6'b0;
    end

    // ---- switch pattern of the next cycle ---------------------------------
    // Unit i holds bit i-1 (MSB first). In trial k the bottom unit is k+1,
    // kept units sit above it and dropped ones are bypassed.
    always_comb begin
        reset_next = 1'b0;
        pre_next   = 1'b0;
        gnd_next   = 6'b111111;
        top_next   = 6'b0;
        bot_next   = 5'b0;
        byp_next   = 5'b0;
        share_next = 6'b0;
        trial      = 3'd0;

        case (cycle_next)
            4'd0: begin
                reset_next = 1'b1;
                top_next   = 6'b111111;
                bot_next   = 5'b11111;
                byp_next   = 5'b11111;
            end
            4'd1: begin
                pre_next   = 1'b1;
                top_next   = 6'b000001;
            end
            4'd2: begin
                top_next   = 6'b000001;
                share_next = 6'b000001;
            end
            4'd3: top_next = 6'b000001;
            default: begin
                trial = 3'((cycle_next - 4'd4) >> 1);
                top_next[trial] = 1'b1;
                for (int unit = 0; unit < 5; unit++) begin
                    if (unit < 32'(trial)) begin
                        if (bits_next[5 - unit]) begin
                            top_next[unit] = 1'b1;
                            bot_next[unit] = 1'b1;
                            gnd_next[unit] = 1'b0;
                        end else
                            byp_next[unit] = 1'b1;
                    end
                end
                if (!cycle_next[0] && trial <= 3'd4)
                    share_next[trial + 3'd1] = 1'b1;
            end
        endcase
    end

    // ---- registers ----------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle  <= 4'd0;
            bits   <= 6'b0;
            track  <= 1'b1;
            en     <= 1'b0;
            strobe <= 1'b0;
            ctl    <= {6'b0, 5'b11111, 5'b11111, 6'b111111, 6'b111111, 1'b0, 1'b1};
            d      <= 6'b0;
            eoc    <= 1'b0;
        end else begin
            cycle  <= cycle_next;
            bits   <= bits_next;
            track  <= cycle_next <= 4'd3;
            en     <= cycle_next >= 4'd3;
            strobe <= cycle_next[0] && cycle_next >= 4'd5;
            ctl    <= {share_next, byp_next, bot_next, top_next, gnd_next, pre_next, reset_next};
            eoc    <= cycle_next == 4'd0;
            if (cycle_next == 4'd0)
                d <= bits_next;
        end
    end

endmodule

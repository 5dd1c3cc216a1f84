// ==========================================================================
// hutsar_seq_reset_tb.sv    Unknown outputs of the sequencer after reset
// ==========================================================================

`timescale 1ns / 1ps

module hutsar_seq_reset_tb;

    localparam real TCLK_NS = 62.5;
    localparam int  CLOCKS  = 48;
    localparam int  OUTPUTS = 6;

    logic        clk = 1, rst_n = 1;
    logic [15:0] pattern = 16'hace1;
    wire         cmp = pattern[0];
    wire         track, en, strobe, eoc;
    wire  [29:0] ctl;
    wire  [5:0]  d;

    hutsar_seq sequencer (
        .clk (clk), .rst_n (rst_n), .cmp (cmp),
        .track (track), .en (en), .strobe (strobe), .ctl (ctl), .d (d), .eoc (eoc)
    );

    always #(TCLK_NS / 2) clk = ~clk;

    // Comparator decisions from a fixed-seed LFSR, moved at every falling edge.
    always @(negedge clk)
        pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};

    // ---- sampling ---------------------------------------------------------------------
    int         transcript = 0, samples = 0;
    logic [5:0] unknown = '0;

    function automatic string name_of(int index);
        case (index)
            0: return "track";
            1: return "en";
            2: return "strobe";
            3: return "ctl";
            4: return "d";
            default: return "eoc";
        endcase
    endfunction

    task automatic sample();
        logic [5:0] now;
        now = {$isunknown(eoc), $isunknown(d), $isunknown(ctl),
               $isunknown(strobe), $isunknown(en), $isunknown(track)};
        samples++;
        for (int index = 0; index < OUTPUTS; index++)
            if (now[index] && !unknown[index]) begin
                unknown[index] = 1;
                $fdisplay(transcript, "FAIL unknown %s: X or Z bits at %0.1f ns",
                          name_of(index), $realtime);
            end
    endtask

    // ---- reset from an unknown state --------------------------------------------------
    // The clock runs for two cycles with every register unknown, the reset is asserted
    // a quarter clock into a cycle and released mid-cycle after one rising edge.
    initial begin
        string path;
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "hutsar_seq_reset_tb: needs +out=FILE");
        transcript = $fopen(path, "w");
        if (transcript == 0)
            $fatal(1, "hutsar_seq_reset_tb: cannot write %s", path);

        repeat (2) @(posedge clk);
        #(0.25 * TCLK_NS) rst_n = 0;
        #1 sample();
        @(negedge clk) sample();
        @(posedge clk) #1 sample();
        #(0.4 * TCLK_NS) rst_n = 1;
        #1 sample();

        // three conversions, after each edge
        for (int clock = 0; clock < CLOCKS; clock++) begin
            @(posedge clk) #1 sample();
            @(negedge clk) sample();
        end

        $fdisplay(transcript, "samples = %0d", samples);
        $fdisplay(transcript, "unknown_outputs = %0d", $countones(unknown));
        $fclose(transcript);
        $finish;
    end

endmodule

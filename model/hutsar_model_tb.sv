// ==========================================================================
// hutsar_model_tb.sv    Sequencer around the model: ramp, inputs or levels
// ==========================================================================

`timescale 1ns / 1ps

module hutsar_model_tb;

    localparam real TCLK_NS     = 62.5;
    localparam int  RAMP_DENSITY = 16;

    logic        clk = 1, rst_n = 0;
    logic        track, en, strobe, eoc, cmp_model, cmp_forced, forcing = 0;
    logic [29:0] ctl;
    logic [5:0]  d, forced_code;
    real         vin = 0.0, vref = 0.8;

    hutsar_seq sequencer (
        .clk (clk), .rst_n (rst_n), .cmp (forcing ? cmp_forced : cmp_model),
        .track (track), .en (en), .strobe (strobe), .ctl (ctl), .d (d), .eoc (eoc)
    );

    hutsar_model model (
        .ctl (ctl), .track (track), .en (en), .strobe (strobe),
        .vin (vin), .vref (vref), .cmp (cmp_model)
    );

    // The clock starts high, so its rising edges fall on whole clocks as in the benches, and
    // cycle c of a conversion started at 0 runs from (c + 1) clocks in.
    always #(TCLK_NS / 2) clk = ~clk;

    // ---- trace ------------------------------------------------------------------
    // With +trace=FILE, every island's voltage at each falling clock edge, half a clock after
    // the controls move.
    int trace = 0;
    always @(negedge clk)
        if (trace != 0) begin
            $fwrite(trace, "%.3f", $realtime);
            for (int node = 0; node < model.ISLANDS; node++)
                $fwrite(trace, " %.6f", model.voltage[node]);
            $fwrite(trace, "\n");
        end

    // ---- forced decisions ------------------------------------------------------
    // Trial k is strobed in cycle 5+2k and keeps bit 5-k of the forced code.
    always_comb begin
        int trial = (int'(sequencer.cycle) - 5) >>> 1;
        cmp_forced = sequencer.cycle >= 5 ? forced_code[5 - trial] : 1'b0;
    end

    // ---- conversions ---------------------------------------------------------------
    // A conversion's input is applied as the conversion before it ends, and its code is
    // d after the end of conversion that follows.
    task automatic start();
        rst_n = 0;
        #(1.6 * TCLK_NS) rst_n = 1;
    endtask

    task automatic next_conversion(input real input_v, output int code);
        @(posedge eoc);
        #1;
        code = d;
        vin = input_v;
    endtask

    // ---- modes ------------------------------------------------------------------------
    task automatic run_ramp(int file);
        real lsb = vref / 64;
        int  points = 66 * RAMP_DENSITY + 1, code;
        $fdisplay(file, "# input_v code, ramp of %0d points per LSB", RAMP_DENSITY);
        vin = -lsb;
        start();
        for (int point = 0; point < points; point++) begin
            real input_v = vin;
            next_conversion(-lsb + (point + 1) * lsb / RAMP_DENSITY, code);
            $fdisplay(file, "%.9f %0d", input_v, code);
        end
    endtask

    task automatic run_inputs(int file, string list);
        int    source, count = 0, code;
        real   inputs [$], value;
        string line;
        source = $fopen(list, "r");
        if (source == 0)
            $fatal(1, "hutsar_model_tb: cannot open %s", list);
        while ($fgets(line, source))
            if ($sscanf(line, "%f", value) == 1)
                inputs.push_back(value);
        $fclose(source);
        if (inputs.size() == 0)
            $fatal(1, "hutsar_model_tb: no inputs in %s", list);
        vin = inputs[0];
        start();
        foreach (inputs[index]) begin
            next_conversion(index + 1 < inputs.size() ? inputs[index + 1] : 0.0, code);
            $fdisplay(file, "input%0d_mv = %.6f", index + 1, inputs[index] * 1000);
            $fdisplay(file, "code%0d = %0d", index + 1, code);
            count++;
        end
        $fdisplay(file, "conversions = %0d", count);
    endtask

    // One forced conversion per transition, the comparator's other input held at the centre
    // of the code between the transition and its odd neighbour, as in the levels bench, which
    // forms both in one conversion; the level is X at the decision of the trial of the lowest
    // set bit.
    task automatic run_levels(int file);
        real lsb = vref / 64;
        int  lowest = 1, highest = 63;
        void'($value$plusargs("lowest=%d", lowest));
        void'($value$plusargs("highest=%d", highest));
        forcing = 1;
        for (int transition = lowest; transition <= highest; transition++) begin
            int trial = 5, rest = transition;
            real level = 0.0;
            while (rest % 2 == 0) begin
                trial--;
                rest /= 2;
            end
            forced_code = 6'(transition);
            vin = ((transition | 1) - 0.5) * lsb;
            start();
            repeat (trial + 1) @(posedge strobe);
            #(2 * model.DECISION_NS);
            level = model.decision_level;
            $fdisplay(file, "level%0d_mv = %.9f", transition, level * 1000);
        end
        $fdisplay(file, "levels_done = %0d", highest - lowest + 1);
    endtask

    initial begin
        string mode, path, list;
        int    file;
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", path))
            $fatal(1, "hutsar_model_tb: needs +mode=ramp|inputs|levels and +out=FILE");
        void'($value$plusargs("vref=%f", vref));
        if ($value$plusargs("trace=%s", list))
            trace = $fopen(list, "w");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "hutsar_model_tb: cannot write %s", path);
        if (mode == "ramp")
            run_ramp(file);
        else if (mode == "inputs" && $value$plusargs("inputs=%s", list))
            run_inputs(file, list);
        else if (mode == "levels")
            run_levels(file);
        else
            $fatal(1, "hutsar_model_tb: unknown mode %s", mode);
        $fclose(file);
        if (trace != 0)
            $fclose(trace);
        $finish;
    end

endmodule

// ==========================================================================
// hutsar_seq_tb.sv    Self-checking sequencer bench around the model
// ==========================================================================

`timescale 1ns / 1ps

module hutsar_seq_tb;

    localparam real TCLK_NS = 62.5;
    localparam int  CYCLES  = 16;
    localparam int  CODES   = 64;
    localparam real LEVEL_TOLERANCE_LSB = 0.01;

    // ---- nodes ----------------------------------------------------------------
    // X, the top plates T1..T7, the bottom plates B1..B6 and the chain nodes N1..N5,
    // then VREF and ground. Unit 7's bottom plate is ground itself.
    localparam int X        = 0;
    localparam int VREF     = 19;
    localparam int GROUND   = 20;
    localparam int NODES    = 21;
    localparam int ISLANDS  = 19;
    localparam int SWITCHES = 37;

    function automatic int top_plate(int unit);
        return unit;
    endfunction

    function automatic int bottom_plate(int unit);
        return unit == 7 ? GROUND : 7 + unit;
    endfunction

    function automatic int chain(int index);
        return index == 0 ? X : 13 + index;
    endfunction

    function automatic bit is_plate(int node);
        return node >= 1 && node <= 13;
    endfunction

    // ---- devices ----------------------------------------------------------------
    logic        clk = 1, rst_n = 1;
    logic        track, en, strobe, eoc, cmp;
    logic [29:0] ctl;
    logic [5:0]  d;
    real         vin = 0.0, vref = 0.8;
    int          vin_code = -1;

    hutsar_seq sequencer (
        .clk (clk), .rst_n (rst_n), .cmp (cmp),
        .track (track), .en (en), .strobe (strobe), .ctl (ctl), .d (d), .eoc (eoc)
    );

    hutsar_model model (
        .ctl (ctl), .track (track), .en (en), .strobe (strobe),
        .vin (vin), .vref (vref), .cmp (cmp)
    );

    always #(TCLK_NS / 2) clk = ~clk;

    // ---- failures ---------------------------------------------------------------
    int    transcript = 0, failures = 0, checks = 0, conversions = 0;
    string phase = "start";
    int    cycle = 0;

    function automatic void check(bit ok, string name, string detail);
        checks++;
        if (!ok) begin
            failures++;
            $fdisplay(transcript, "FAIL %s: %s (%s, cycle %0d, %0.1f ns)",
                      name, detail, phase, cycle, $realtime);
        end
    endfunction

    // ---- switches, from the control map of the array ------------------------------
    // The bench keeps its own map rather than the model's, so that a slip in the
    // model's map is not taken as the reference.
    int switch_control [SWITCHES], switch_a [SWITCHES], switch_b [SWITCHES];

    task automatic add_switch(inout int count, input int control, input int a, input int b);
        switch_control[count] = control;
        switch_a[count] = a;
        switch_b[count] = b;
        count++;
    endtask

    task automatic build_switches();
        int count = 0;
        add_switch(count, 0, X, GROUND);
        for (int unit = 1; unit <= 7; unit++)
            add_switch(count, 0, top_plate(unit), GROUND);
        add_switch(count, 1, top_plate(1), VREF);
        for (int unit = 1; unit <= 6; unit++)
            add_switch(count, 1 + unit, bottom_plate(unit), GROUND);
        for (int unit = 1; unit <= 6; unit++)
            add_switch(count, 7 + unit, top_plate(unit), chain(unit - 1));
        for (int unit = 1; unit <= 5; unit++)
            add_switch(count, 13 + unit, bottom_plate(unit), chain(unit));
        for (int unit = 1; unit <= 5; unit++)
            add_switch(count, 18 + unit, chain(unit - 1), chain(unit));
        for (int unit = 1; unit <= 6; unit++)
            add_switch(count, 23 + unit, top_plate(unit), top_plate(unit + 1));
        if (count != SWITCHES)
            $fatal(1, "hutsar_seq_tb: %0d switches built", count);
    endtask

    // ---- groups of joined nodes ---------------------------------------------------
    // Every node takes the lowest label among the nodes that closed switches join it to.
    function automatic void groups_of(input logic [29:0] on, output int group [NODES]);
        for (int node = 0; node < NODES; node++)
            group[node] = node;
        for (int pass = 0; pass < NODES; pass++)
            for (int index = 0; index < SWITCHES; index++)
                if (on[switch_control[index]]) begin
                    int a = switch_a[index], b = switch_b[index];
                    int low = group[a] < group[b] ? group[a] : group[b];
                    group[a] = low;
                    group[b] = low;
                end
    endfunction

    function automatic bit driven(int group [NODES], int node);
        return group[node] == group[GROUND] || group[node] == group[VREF];
    endfunction

    function automatic bit grounded(int group [NODES], int node);
        return group[node] == group[GROUND];
    endfunction

    function automatic int plates_with(int group [NODES], int node);
        int count = 0;
        for (int other = 0; other < NODES; other++)
            if (is_plate(other) && group[other] == group[node])
                count++;
        return count;
    endfunction

    function automatic bit alone(int group [NODES], int node);
        for (int other = 0; other < NODES; other++)
            if (other != node && group[other] == group[node])
                return 0;
        return 1;
    endfunction

    // ---- rules of every state -----------------------------------------------------
    // Outside the reset no unit may have its plates joined, and VREF and ground are
    // never joined at all.
    function automatic void check_shorts(int group [NODES], logic [29:0] on);
        check(group[VREF] != group[GROUND], "driver_short", "VREF joined to ground");
        if (!on[0])
            for (int unit = 1; unit <= 7; unit++)
                check(group[top_plate(unit)] != group[bottom_plate(unit)], "unit_short",
                      $sformatf("unit %0d shorted", unit));
    endfunction

    // An edge opens its old paths before it closes the new ones. Two floating nodes that
    // are joined before and after the edge must stay joined in between.
    function automatic void check_edge(logic [29:0] old, logic [29:0] next);
        int earlier [NODES], kept [NODES], later [NODES];
        if (old == next)
            return;
        groups_of(old, earlier);
        groups_of(old & next, kept);
        groups_of(next, later);
        for (int a = 0; a < ISLANDS; a++)
            for (int b = a + 1; b < ISLANDS; b++)
                if (earlier[a] == earlier[b] && later[a] == later[b] && !driven(later, a)
                    && kept[a] != kept[b]) begin
                    check(0, "path_churn", $sformatf("path from node %0d to node %0d opened and closed on one edge", a, b));
                    return;
                end
        checks++;
    endfunction

    // Every unit emptied, X grounded, VREF on no island.
    function automatic void check_emptied(int group [NODES], string name);
        bit empty = 1, isolated = 1;
        for (int node = 0; node < ISLANDS; node++) begin
            if (!grounded(group, node)) empty = 0;
            if (group[node] == group[VREF]) isolated = 0;
        end
        check(empty, name, "an island is not grounded");
        check(isolated, name, "VREF is joined to an island");
    endfunction

    // ---- clean state --------------------------------------------------------------
    logic [29:0] powerup_ctl;
    bit          powerup_seen = 0;

    function automatic void check_clean(string name);
        int group [NODES];
        groups_of(ctl, group);
        check(track === 1'b1 && en === 1'b0 && strobe === 1'b0, name, $sformatf(
              "track %b en %b strobe %b", track, en, strobe));
        check(eoc === 1'b0 && d === 6'd0, name, $sformatf("eoc %b d %b", eoc, d));
        check_emptied(group, name);
        check(ctl[29:24] == 6'b0, name, "a share switch is closed");
        check_shorts(group, ctl);
        if (powerup_seen)
            check(ctl === powerup_ctl, name, $sformatf("controls %h, at power-up %h", ctl, powerup_ctl));
    endfunction

    // ---- cycle table ----------------------------------------------------------------
    logic [5:0] decided;        // decision of trial k in bit k
    logic [7:1] touched;        // units joined to anything since the reset cycle
    bit         tracked = 0;
    int         tracked_code;

    // The units of trial stack k, top down: the kept ones, then unit k+1.
    function automatic int stack_units(int k, output int units [7]);
        int count = 0;
        for (int unit = 1; unit <= k; unit++)
            if (decided[unit - 1])
                units[count++] = unit;
        units[count++] = k + 1;
        return count;
    endfunction

    function automatic real trial_level(int k);
        int code = 1 << (5 - k);
        for (int trial = 0; trial < k; trial++)
            if (decided[trial])
                code += 1 << (5 - trial);
        return vref * code / CODES;
    endfunction

    function automatic void check_cycle(bit ended);
        int          group [NODES], units [7], count = 0, k = (cycle - 4) / 2;
        logic [7:1]  busy = '0;
        logic [5:0]  shares = '0;
        groups_of(ctl, group);
        check_shorts(group, ctl);

        // T&H, comparator and end of conversion
        check(track == (cycle <= 3), "track", $sformatf("track %b", track));
        check(strobe == (cycle >= 5 && cycle % 2 == 1), "strobe", $sformatf("strobe %b", strobe));
        if (cycle >= 4)
            check(en, "comparator_enable", "comparator disabled");
        check(eoc == (cycle == 0 && ended), "eoc", $sformatf("eoc %b", eoc));

        case (cycle)
            0: begin
                check_emptied(group, "reset_cycle");
                check(ctl[1] == 1'b0 && ctl[29:24] == 6'b0, "reset_cycle", "precharge or share closed");
            end
            1: begin
                busy[1] = 1;
                check(group[top_plate(1)] == group[VREF] && group[X] == group[VREF]
                      && grounded(group, bottom_plate(1)) && plates_with(group, VREF) == 1,
                      "precharge", "C1 and X not alone on VREF with C1's bottom grounded");
            end
            2: begin
                busy[2:1] = 2'b11;
                shares = 6'b000001;
                check(group[top_plate(1)] == group[top_plate(2)] && group[X] == group[top_plate(1)]
                      && !driven(group, X) && plates_with(group, X) == 2
                      && grounded(group, bottom_plate(1)) && grounded(group, bottom_plate(2)),
                      "first_share", "C1 and X not sharing with C2 alone");
            end
            3: begin
                busy[1] = 1;
                check(!driven(group, top_plate(1)) && plates_with(group, top_plate(1)) == 1
                      && ctl[1:0] == 2'b00, "all_open", "C1 driven or joined to another unit");
            end
            default: begin
                count = stack_units(k, units);
                for (int index = 0; index < count; index++)
                    busy[units[index]] = 1;

                // trial stack, newest unit at the bottom
                check(group[X] == group[top_plate(units[0])] && !driven(group, X)
                      && plates_with(group, X) == 1, "stack",
                      $sformatf("trial %0d: X not on unit %0d alone", k, units[0]));
                for (int index = 0; index + 1 < count; index++)
                    check(group[bottom_plate(units[index])] == group[top_plate(units[index + 1])]
                          && !driven(group, bottom_plate(units[index]))
                          && plates_with(group, bottom_plate(units[index])) == 2, "stack",
                          $sformatf("trial %0d: unit %0d not on unit %0d alone", k,
                                    units[index], units[index + 1]));
                check(grounded(group, bottom_plate(k + 1)), "stack",
                      $sformatf("trial %0d: unit %0d's bottom plate not grounded", k, k + 1));

                // bit k-1 decided the stack that this edge formed
                if (cycle % 2 == 0 && k >= 1)
                    check(decided[k - 1] ? group[bottom_plate(k)] == group[top_plate(k + 1)]
                                         : alone(group, top_plate(k)), "capture",
                          $sformatf("trial %0d: unit %0d %s against decision %b", k, k,
                                    alone(group, top_plate(k)) ? "dropped" : "kept", decided[k - 1]));

                // sharing of C(k+2) with C(k+3)
                if (cycle % 2 == 0 && k <= 4) begin
                    busy[k + 2] = 1;
                    busy[k + 3] = 1;
                    shares[k + 1] = 1;
                    check(group[top_plate(k + 2)] == group[top_plate(k + 3)]
                          && !driven(group, top_plate(k + 2))
                          && plates_with(group, top_plate(k + 2)) == 2
                          && grounded(group, bottom_plate(k + 2)), "share",
                          $sformatf("trial %0d: C%0d not sharing with C%0d alone", k, k + 2, k + 3));
                end

                if (cycle % 2 == 1)
                    check((model.voltage[X] - trial_level(k) < LEVEL_TOLERANCE_LSB * vref / CODES)
                          && (trial_level(k) - model.voltage[X] < LEVEL_TOLERANCE_LSB * vref / CODES),
                          "trial_level", $sformatf("trial %0d: X at %.3f mV, ideal %.3f mV", k,
                                                   model.voltage[X] * 1e3, trial_level(k) * 1e3));
            end
        endcase

        // sharing rule: only the planned pair, neither unit in the stack, the receiver empty
        check(ctl[29:24] == shares, "share", $sformatf("share controls %b, planned %b", ctl[29:24], shares));
        for (int index = 0; index < 6; index++)
            if (ctl[24 + index]) begin
                bit stacked = 0;
                for (int place = 0; place < count; place++)
                    if (units[place] == index + 1 || units[place] == index + 2)
                        stacked = 1;
                check(!stacked, "share_in_stack", $sformatf("C%0d and C%0d share with one of them in the stack",
                                                             index + 1, index + 2));
                check(!touched[index + 2], "share_receiver",
                      $sformatf("C%0d receives without being emptied", index + 2));
            end

        // every other unit left alone
        if (cycle != 0)
            for (int unit = 1; unit <= 7; unit++)
                if (!busy[unit])
                    check(alone(group, top_plate(unit)), "idle_unit",
                          $sformatf("unit %0d's top plate is joined", unit));

        for (int unit = 1; unit <= 7; unit++)
            if (!alone(group, top_plate(unit)))
                touched[unit] = 1;
        if (cycle == 0)
            touched = '0;
    endfunction

    // ---- monitor ---------------------------------------------------------------------
    // Each rising edge is judged 1 ns after it, once the registers have moved. The
    // comparator's output is read at the edge itself, as the bit register reads it.
    bit started = 0;

    always @(negedge rst_n) begin
        cycle = 0;
        tracked = 0;
        decided = '0;
        touched = '0;
    end

    always @(posedge clk) begin
        logic        running, decision;
        logic [29:0] old;
        logic [5:0]  old_d;
        int          previous;
        running  = rst_n;
        decision = cmp;
        old      = ctl;
        old_d    = d;
        previous = cycle;
        if (running && previous == 3) begin
            tracked = 1;
            tracked_code = vin_code;
        end
        #1;
        if (started && !running)
            check_clean("reset_hold");
        else if (started) begin
            cycle = (previous + 1) % CYCLES;
            if (previous >= 5 && previous % 2 == 1)
                decided[(previous - 5) / 2] = decision;
            check_edge(old, ctl);
            check_cycle(previous == 15);
            if (previous == 15) begin
                check(d == {decided[0], decided[1], decided[2], decided[3], decided[4], decided[5]},
                      "capture", $sformatf("d %0d against decisions %b", d, decided));
                if (tracked) begin
                    check(d == 6'(tracked_code), "code", $sformatf("read %0d, expected %0d", d, tracked_code));
                    conversions++;
                end
                tracked = 0;
                decided = '0;
            end else
                check(d == old_d, "d_hold", $sformatf("d moved from %0d to %0d", old_d, d));
        end
    end

    // No control may move away from a rising edge or a reset, nor twice on one edge.
    realtime     edge_time = -1.0, moved_time = -1.0;
    logic [29:0] seen = '0, moved = '0;

    always @(posedge clk) edge_time = $realtime;
    always @(negedge rst_n) edge_time = $realtime;

    always @(ctl) begin
        logic [29:0] change;
        change = ctl ^ seen;
        if ($realtime != moved_time)
            moved = '0;
        if (started) begin
            check($realtime == edge_time, "switch_edge", $sformatf("controls %h moved off an edge", change));
            check((change & moved) == 0, "switch_edge",
                  $sformatf("controls %h opened and closed on one edge", change & moved));
        end
        moved |= change;
        seen = ctl;
        moved_time = $realtime;
    end

    // ---- stimulus --------------------------------------------------------------------
    real inputs [CODES];
    int  codes [CODES];

    task automatic read_inputs(string path);
        int    file, count = 0, code;
        real   value;
        string line;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "hutsar_seq_tb: cannot open %s", path);
        while ($fgets(line, file) != 0)
            if ($sscanf(line, "%f %d", value, code) == 2) begin
                if (count >= CODES)
                    $fatal(1, "hutsar_seq_tb: more than %0d inputs in %s", CODES, path);
                inputs[count] = value;
                codes[count++] = code;
            end
        $fclose(file);
        if (count != CODES)
            $fatal(1, "hutsar_seq_tb: %0d inputs in %s, not %0d", count, path, CODES);
    endtask

    task automatic apply(int index);
        vin = inputs[index];
        vin_code = codes[index];
    endtask

    task automatic wait_eoc();
        for (int clock = 0; clock < 2 * CYCLES; clock++) begin
            @(posedge clk);
            #1;
            if (eoc)
                return;
        end
        check(0, "eoc", "no end of conversion within two conversions");
    endtask

    // Reset asserted a quarter clock into a cycle, held across one rising edge and released
    // mid-cycle, away from every edge.
    task automatic pulse_reset(int next);
        logic [29:0] old = ctl;
        rst_n = 0;
        #1;
        started = 1;
        check_edge(old, ctl);
        check_clean("reset_outputs");
        if (!powerup_seen) begin
            powerup_ctl = ctl;
            powerup_seen = 1;
        end
        apply(next);
        @(posedge clk);
        #(0.4 * TCLK_NS);
        rst_n = 1;
    endtask

    initial begin
        string path, list;
        if (!$value$plusargs("params=%s", path) || !$value$plusargs("inputs=%s", list)
            || !$value$plusargs("out=%s", path))
            $fatal(1, "hutsar_seq_tb: needs +params=FILE +inputs=FILE +out=FILE");
        transcript = $fopen(path, "w");
        if (transcript == 0)
            $fatal(1, "hutsar_seq_tb: cannot write %s", path);
        read_inputs(list);
        build_switches();

        // power-up reset, then the centre of every code
        #(0.3 * TCLK_NS);
        pulse_reset(0);
        for (int index = 0; index < CODES; index++) begin
            phase = $sformatf("code %0d", codes[index]);
            wait_eoc();
            apply((index + 1) % CODES);
        end

        // reset in every cycle of a conversion, and the conversion after it
        for (int reset_cycle = 0; reset_cycle < CYCLES; reset_cycle++) begin
            phase = $sformatf("reset in cycle %0d", reset_cycle);
            apply((7 * reset_cycle + 3) % CODES);
            repeat (reset_cycle) @(posedge clk);
            #(0.25 * TCLK_NS);
            pulse_reset((13 * reset_cycle + 50) % CODES);
            wait_eoc();
        end

        phase = "end";
        check(conversions == CODES + CYCLES, "conversions",
              $sformatf("%0d conversions judged, not %0d", conversions, CODES + CYCLES));
        $fdisplay(transcript, "conversions = %0d", conversions);
        $fdisplay(transcript, "checks = %0d", checks);
        $fdisplay(transcript, "failures = %0d", failures);
        $fclose(transcript);
        $finish;
    end

endmodule

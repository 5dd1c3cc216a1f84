// ==========================================================================
// hutsar_model.sv    Real-number model of the Hutsar analog blocks
// ==========================================================================

`timescale 1ns / 1ps

module hutsar_model (
    input  logic [29:0] ctl,
    input  logic        track,
    input  logic        en,
    input  logic        strobe,
    input  real         vin,
    input  real         vref,
    output logic        cmp
);

    // ---- nodes --------------------------------------------------------------
    // Islands first (x, t1..t7, b1..b6, n1..n5), then the driven nodes VREF and
    // s1..s6. Ground takes part in the grouping only.
    localparam int ISLANDS  = 19;
    localparam int NODES    = 26;
    localparam int VREF     = 19;
    localparam int GROUND   = 26;
    localparam int SWITCHES = 37;
    localparam int LEVELS   = 2;
    localparam int LEAKS    = 64;
    localparam real DECISION_NS = 2.0;
    localparam real LEAK_STEP_NS = 8.0;

    // Switch charges may be read with every island held at 0 V and at VREF, and are drawn
    // between the two; the array deck reads them at 0 V.
    real charge_level [LEVELS] = '{0.0, 0.8};

    // ---- parameters, from the block simulations ------------------------------
    real cap [NODES][NODES];                    // nodal matrix, F
    real close_charge [30][NODES][LEVELS];      // C put on a node as a control closes
    real open_charge  [30][NODES][LEVELS];      // C put on a node as a control opens
    bit  charge_known [30][LEVELS];
    real offset_level [3], offset_value [3];    // comparator offset against its input level
    real load_level   [3], load_value   [3];    // comparator input capacitance on X
    real pedestal_input [3], pedestal_value [3]; // held input less the tracked one
    int  leak_a [LEAKS], leak_b [LEAKS], leaks = 0; // open switches between islands
    real leak_scale [LEAKS];                    // K of I = K (exp(-vb/UT) - exp(-va/UT)), A
    real thermal = 0.0;                         // UT, V
    real ground_conductance [ISLANDS];          // leakage to ground, S
    real release_charge [ISLANDS];              // C on each island as the reset opens
    bit  released_known = 0;

    // ---- state ----------------------------------------------------------------
    real         voltage [NODES];
    real         held, x_load, decision_level, last_edge = 0.0;
    bit          ready = 0;
    logic [29:0] previous;
    int          switch_control [SWITCHES], switch_a [SWITCHES], switch_b [SWITCHES];

    // ---- node names -----------------------------------------------------------
    function automatic int node_index(string name);
        int number;
        number = name.len() > 1 ? name.substr(1, name.len() - 1).atoi() : 0;
        if (name == "x")    return 0;
        if (name == "vref") return VREF;
        case (name[0])
            "t": if (number >= 1 && number <= 7) return number;
            "b": if (number >= 1 && number <= 6) return 7 + number;
            "n": if (number >= 1 && number <= 5) return 13 + number;
            "s": if (number >= 1 && number <= 6) return VREF + number;
            default: ;
        endcase
        $fatal(1, "hutsar_model: no node named %s", name);
        return -1;
    endfunction

    function automatic string chain(int index);
        return index == 0 ? "x" : $sformatf("n%0d", index);
    endfunction

    // ---- switches, as cells/gen_array.py wires them ---------------------------
    task automatic add_switch(inout int count, input int control, input int a, input int b);
        switch_control[count] = control;
        switch_a[count] = a;
        switch_b[count] = b;
        count++;
    endtask

    task automatic build_switches();
        int count = 0;
        add_switch(count, 0, 0, GROUND);
        for (int unit = 1; unit <= 7; unit++)
            add_switch(count, 0, unit, GROUND);
        add_switch(count, 1, node_index("t1"), VREF);
        for (int unit = 1; unit <= 6; unit++)
            add_switch(count, 1 + unit, node_index($sformatf("b%0d", unit)), GROUND);
        for (int unit = 1; unit <= 6; unit++)
            add_switch(count, 7 + unit, node_index($sformatf("t%0d", unit)), node_index(chain(unit - 1)));
        for (int unit = 1; unit <= 5; unit++)
            add_switch(count, 13 + unit, node_index($sformatf("b%0d", unit)), node_index(chain(unit)));
        for (int unit = 1; unit <= 5; unit++)
            add_switch(count, 18 + unit, node_index(chain(unit - 1)), node_index(chain(unit)));
        for (int unit = 1; unit <= 6; unit++)
            add_switch(count, 23 + unit, node_index($sformatf("t%0d", unit)),
                       node_index($sformatf("t%0d", unit + 1)));
    endtask

    // ---- parameter file ---------------------------------------------------------
    task automatic read_parameters(string path);
        int    file, fields, control, level, offsets = 0, loads = 0, pedestals = 0;
        string line, kind, a, b;
        real   value, closing, opening;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "hutsar_model: cannot open %s", path);
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            void'($sscanf(line, "%s", kind));
            if (kind == "cap") begin
                fields = $sscanf(line, "%s %s %s %f", kind, a, b, value);
                if (fields != 4) $fatal(1, "hutsar_model: unread line %s", line);
                cap[node_index(a)][node_index(b)] = value;
                cap[node_index(b)][node_index(a)] = value;
            end else if (kind == "switch") begin
                fields = $sscanf(line, "%s %d %s %f %f %f", kind, control, a, value, closing, opening);
                level = -1;
                for (int index = 0; index < LEVELS; index++)
                    if (value > charge_level[index] - 1e-6 && value < charge_level[index] + 1e-6)
                        level = index;
                if (fields != 6 || control < 0 || control > 29 || level < 0)
                    $fatal(1, "hutsar_model: unread line %s", line);
                close_charge[control][node_index(a)][level] = closing;
                open_charge[control][node_index(a)][level] = opening;
                charge_known[control][level] = 1;
            end else if (kind == "leak") begin
                fields = $sscanf(line, "%s %s %s %f", kind, a, b, value);
                if (fields != 4 || leaks >= LEAKS || node_index(a) >= ISLANDS || node_index(b) >= ISLANDS)
                    $fatal(1, "hutsar_model: unread line %s", line);
                leak_a[leaks] = node_index(a);
                leak_b[leaks] = node_index(b);
                leak_scale[leaks++] = value;
            end else if (kind == "ground" || kind == "release") begin
                fields = $sscanf(line, "%s %s %f", kind, a, value);
                if (fields != 3 || node_index(a) >= ISLANDS)
                    $fatal(1, "hutsar_model: unread line %s", line);
                if (kind == "ground")
                    ground_conductance[node_index(a)] = value;
                else begin
                    release_charge[node_index(a)] = value;
                    released_known = 1;
                end
            end else if (kind == "thermal") begin
                if ($sscanf(line, "%s %f", kind, thermal) != 2 || thermal <= 0.0)
                    $fatal(1, "hutsar_model: unread line %s", line);
            end else begin
                fields = $sscanf(line, "%s %f %f", kind, closing, opening);
                if (fields != 3) $fatal(1, "hutsar_model: unread line %s", line);
                if (kind == "offset" && offsets < 3) begin
                    offset_level[offsets] = closing;
                    offset_value[offsets++] = opening;
                end else if (kind == "load" && loads < 3) begin
                    load_level[loads] = closing;
                    load_value[loads++] = opening;
                end else if (kind == "pedestal" && pedestals < 3) begin
                    pedestal_input[pedestals] = closing;
                    pedestal_value[pedestals++] = opening;
                end else
                    $fatal(1, "hutsar_model: unread line %s", line);
            end
        end
        $fclose(file);
        if (offsets != 3 || loads != 3 || pedestals != 3 || thermal <= 0.0 || !released_known)
            $fatal(1, "hutsar_model: %s lacks offset, load, pedestal, thermal or release lines", path);
        for (int node = 0; node < ISLANDS; node++)
            if (cap[node][node] <= 0.0)
                $fatal(1, "hutsar_model: %s gives island %0d no capacitance", path, node);
    endtask

    // ---- interpolation ---------------------------------------------------------
    // Straight lines between three points, held flat beyond them.
    function automatic real between(real at, real xs [3], real ys [3]);
        if (at <= xs[0]) return ys[0];
        if (at >= xs[2]) return ys[2];
        if (at <= xs[1]) return ys[0] + (ys[1] - ys[0]) * (at - xs[0]) / (xs[1] - xs[0]);
        return ys[1] + (ys[2] - ys[1]) * (at - xs[1]) / (xs[2] - xs[1]);
    endfunction

    // The charge of one edge of a control at a node's present voltage, between the
    // levels at which that control was measured.
    function automatic real edge_charge(int control, int node, bit closing);
        real at = voltage[node], lower_at = 0.0, lower = 0.0;
        bit  found = 0;
        for (int level = 0; level < LEVELS; level++) begin
            real here;
            if (!charge_known[control][level]) continue;
            here = closing ? close_charge[control][node][level] : open_charge[control][node][level];
            if (!found && at <= charge_level[level]) return here;
            if (found && at <= charge_level[level])
                return lower + (here - lower) * (at - lower_at) / (charge_level[level] - lower_at);
            lower = here;
            lower_at = charge_level[level];
            found = 1;
        end
        return lower;
    endfunction

    // ---- step nodes -------------------------------------------------------------
    // s<w> is high while top<w> is on or the raw bypass control is high, unless reset
    // or bypass<w> is on; s6 follows top6 and reset alone.
    function automatic logic [5:0] step_nodes(logic [29:0] on, logic [29:0] raw);
        logic [5:0] high;
        for (int unit = 1; unit <= 5; unit++)
            high[unit - 1] = (on[7 + unit] | raw[18 + unit]) & ~on[0] & ~on[18 + unit];
        high[5] = on[13] & ~on[0];
        return high;
    endfunction

    function automatic real charge_of(int node);
        real charge = node == 0 ? x_load * voltage[0] : 0.0;
        for (int other = 0; other < NODES; other++)
            charge += cap[node][other] * voltage[other];
        return charge;
    endfunction

    // ---- charge conservation ------------------------------------------------------
    // Nodes joined by closed switches form groups. A group that holds ground, VREF or a
    // step node takes its voltage; every other group keeps its charge, plus what the
    // switch edges put on it, and the floating groups' voltages solve C u = q.
    function automatic int root(ref int parent [GROUND + 1], input int node);
        while (parent[node] != node) begin
            parent[node] = parent[parent[node]];
            node = parent[node];
        end
        return node;
    endfunction

    task automatic settle(logic [29:0] on, logic [5:0] steps, real injected [NODES]);
        int  parent [GROUND + 1], group_of [GROUND + 1], groups = 0;
        bit  forced [GROUND + 1];
        real value [GROUND + 1], charge [NODES], system [ISLANDS][ISLANDS + 1];

        for (int node = 0; node <= GROUND; node++) parent[node] = node;
        for (int index = 0; index < SWITCHES; index++)
            if (on[switch_control[index]])
                parent[root(parent, switch_a[index])] = root(parent, switch_b[index]);

        // Driven values reach their whole group.
        for (int node = 0; node <= GROUND; node++) begin
            forced[node] = 0;
            value[node] = 0.0;
        end
        forced[root(parent, GROUND)] = 1;
        for (int node = VREF; node < NODES; node++) begin
            int top = root(parent, node);
            real drive = node == VREF ? vref : (steps[node - VREF - 1] ? vref : 0.0);
            if (forced[top] && value[top] != drive)
                $fatal(1, "hutsar_model: switches join two driven nodes at %0t", $time);
            forced[top] = 1;
            value[top] = drive;
        end

        // Charge of every island now, before the edge.
        for (int node = 0; node < ISLANDS; node++)
            charge[node] = injected[node] + charge_of(node);

        // One row for each floating group.
        for (int node = 0; node <= GROUND; node++) group_of[node] = -1;
        for (int node = 0; node < ISLANDS; node++) begin
            int top = root(parent, node);
            if (!forced[top] && group_of[top] < 0) group_of[top] = groups++;
        end
        for (int row = 0; row < groups; row++)
            for (int column = 0; column <= groups; column++)
                system[row][column] = 0.0;
        for (int node = 0; node < ISLANDS; node++) begin
            int row = group_of[root(parent, node)];
            if (row < 0) continue;
            system[row][groups] += charge[node];
            for (int other = 0; other < NODES; other++) begin
                int top = root(parent, other);
                real entry = cap[node][other] + (node == 0 && other == 0 ? x_load : 0.0);
                if (forced[top]) system[row][groups] -= entry * value[top];
                else             system[row][group_of[top]] += entry;
            end
        end
        eliminate(system, groups);

        for (int node = 0; node < NODES; node++) begin
            int top = root(parent, node);
            voltage[node] = forced[top] ? value[top] : system[group_of[top]][groups];
        end
    endtask

    // Gaussian elimination with partial pivoting; the solution replaces the last column.
    task automatic eliminate(ref real system [ISLANDS][ISLANDS + 1], input int size);
        for (int pivot = 0; pivot < size; pivot++) begin
            int best = pivot;
            for (int row = pivot + 1; row < size; row++)
                if ((system[row][pivot] < 0 ? -system[row][pivot] : system[row][pivot]) >
                    (system[best][pivot] < 0 ? -system[best][pivot] : system[best][pivot]))
                    best = row;
            for (int column = 0; column <= size; column++) begin
                real swap = system[pivot][column];
                system[pivot][column] = system[best][column];
                system[best][column] = swap;
            end
            for (int row = 0; row < size; row++) begin
                real factor;
                if (row == pivot) continue;
                factor = system[row][pivot] / system[pivot][pivot];
                for (int column = pivot; column <= size; column++)
                    system[row][column] -= factor * system[pivot][column];
            end
        end
        for (int row = 0; row < size; row++)
            system[row][size] = system[row][size] / system[row][row];
    endtask

    // ---- leakage of the open switches ----------------------------------------------
    // Between edges the open switches leak by their subthreshold law, which falls off with
    // the lower side's voltage and so pulls an island that a switch edge left below ground
    // back within nanoseconds. Each step is damped as backward Euler on the two sides' own
    // capacitance, so a step much longer than an island's time constant settles it.
    function automatic real falloff(real level);
        real exponent = -level / thermal;
        return $exp(exponent > 60.0 ? 60.0 : exponent);
    endfunction

    task automatic leak(real duration);
        int  steps = duration > 0.0 ? int'($ceil(duration / LEAK_STEP_NS)) : 0;
        real step = steps > 0 ? duration / steps * 1e-9 : 0.0;
        for (int count = 0; count < steps; count++) begin
            real injected [NODES];
            for (int node = 0; node < NODES; node++) injected[node] = 0.0;
            for (int path = 0; path < leaks; path++) begin
                int  a = leak_a[path], b = leak_b[path];
                real from_a = falloff(voltage[a]), from_b = falloff(voltage[b]);
                real current = leak_scale[path] * (from_b - from_a);
                real damping = 1.0 + step * leak_scale[path] / thermal
                               * (from_a / cap[a][a] + from_b / cap[b][b]);
                injected[a] -= step * current / damping;
                injected[b] += step * current / damping;
            end
            for (int node = 0; node < ISLANDS; node++)
                injected[node] -= step * ground_conductance[node] * voltage[node];
            settle(previous, step_nodes(previous, previous), injected);
        end
    endtask

    // ---- array: break, then make -------------------------------------------------
    // Each driver opens its switch on the control's edge and closes it a delay later,
    // so an edge is two settles: the old paths open, then the new ones close.
    always @(ctl) begin
        if (ready) begin
            leak($realtime - last_edge);
            reconfigure(previous, ctl);
        end
        previous = ctl;
        last_edge = $realtime;
    end

    task automatic reconfigure(logic [29:0] old, logic [29:0] next);
        real injected [NODES];
        logic [29:0] kept = old & next;

        // As the reset opens nearly every switch opens with it, and the chain nodes are too
        // small to keep the charge that a held node would take, so that edge brings the
        // charges that the release deck measured.
        for (int node = 0; node < NODES; node++) injected[node] = 0.0;
        if (old[0] & ~next[0])
            for (int node = 0; node < ISLANDS; node++)
                injected[node] = release_charge[node] - charge_of(node);
        else
            for (int control = 0; control < 30; control++)
                if (old[control] & ~next[control])
                    for (int node = 0; node < ISLANDS; node++)
                        injected[node] += edge_charge(control, node, 0);
        settle(kept, step_nodes(kept, next), injected);

        for (int node = 0; node < NODES; node++) injected[node] = 0.0;
        for (int control = 0; control < 30; control++)
            if (next[control] & ~old[control])
                for (int node = 0; node < ISLANDS; node++)
                    injected[node] += edge_charge(control, node, 1);
        // X is grounded while reset is on, so the comparator's load on it is set then.
        if (next[0])
            x_load = between(track ? vin : held, load_level, load_value);
        settle(next, step_nodes(next, next), injected);
    endtask

    // ---- track-and-hold ------------------------------------------------------------
    always @(negedge track)
        held = vin + between(vin, pedestal_input, pedestal_value);

    // ---- comparator ------------------------------------------------------------------
    // INP is the held input and INN is X, so cmp high keeps the trial's bit.
    always @(posedge strobe) begin
        #(DECISION_NS);
        if (en) begin
            decision_level = voltage[0];
            cmp = held - voltage[0] > between(held, offset_level, offset_value);
        end
    end

    // ---- start ----------------------------------------------------------------------
    initial begin
        string path;
        for (int node = 0; node < NODES; node++) begin
            voltage[node] = 0.0;
            for (int other = 0; other < NODES; other++) cap[node][other] = 0.0;
        end
        held = 0.0;
        x_load = 0.0;
        cmp = 0;
        previous = '0;
        build_switches();
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "hutsar_model: no +params=FILE");
        read_parameters(path);
        ready = 1;
    end

endmodule

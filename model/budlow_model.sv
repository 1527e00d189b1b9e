`timescale 1ns / 10ps

module budlow_model #(
    parameter real access_delay_ns = 4.4,
    parameter real release_delay_ns = 60.0
) (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic        SLEEP,
    input  logic        RST_N,
    output logic        READY,
    input  logic        SLEEP_ACK,
    input  logic        ACC_EN_SEQ,
    input  logic        READY_SEQ,
    output logic        SEQ_RST_N,
    input  real         vdd,
    output real         vssc,
    output real         vdd_seq,
    output real         i_supply
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam integer ITERATIONS = 60;
    localparam integer POINTS = 12;
    localparam integer SCALARS = 22;

    localparam integer ASLEEP = 0;
    localparam integer AWAKE = 1;

    localparam integer PERIPHERY = 0;
    localparam integer SWITCH = 1;
    localparam integer SEQUENCER = 2;

    // scalars of the parameter file
    string corner;
    real temperature_c, cells, reference_v;
    real access_i0, pulldown_i0, pullup_i0, slope_factor, body_effect, access_dibl, dibl, pullup_dibl;
    real gate_i0, gate_slope, gate_curvature;
    real clamp_i0, clamp_threshold_v, clamp_slope_factor, footer_reference_v, footer_i0, footer_dibl;
    real other_i0, other_v;
    real vt;

    // periphery tables on ascending supplies, currents held as ln(I)
    real supplies [0:2*POINTS-1];
    real columns [0:6*POINTS-1];
    integer rows [0:1];

    bit loaded = 1'b0;

    logic [15:0] memory [0:15];
    logic latch, latch_n, SLP_N, ACC_EN, hold;

    // equations

    function automatic real drain_factor(input real v);
        return 1.0 - $exp(-v / vt);
    endfunction

    // ln(1 + exp(x)), taken as x + ln(1 + exp(-x)) for positive x so that it never overflows
    function automatic real soft_plus(input real x);
        return (x > 0.0 ? x : 0.0) + $ln(1.0 + $exp(-$abs(x)));
    endfunction

    function automatic real i_access(input real supply, input real vs);
        return access_i0 * $exp((-(1.0 + body_effect + access_dibl) * vs + access_dibl * (supply - reference_v))
            / (slope_factor * vt))
            * drain_factor(supply - vs);
    endfunction

    function automatic real i_pulldown(input real supply, input real vs);
        return pulldown_i0 * $exp((-(body_effect + dibl) * vs + dibl * (supply - reference_v)) / (slope_factor * vt))
            * drain_factor(supply - vs);
    endfunction

    function automatic real i_pullup(input real supply, input real vs);
        return pullup_i0 * $exp(pullup_dibl * (supply - vs - reference_v) / vt) * drain_factor(supply - vs);
    endfunction

    // gate tunnelling of the cell's on devices, a function of the voltage across the cell
    function automatic real i_gate(input real supply, input real vs);
        real x;
        x = supply - vs - reference_v;
        return gate_i0 * $exp(gate_slope * x + gate_curvature * x * x);
    endfunction

    function automatic real i_array(input real supply, input real vs);
        return cells * (i_access(supply, vs) + i_pulldown(supply, vs) + i_pullup(supply, vs) + i_gate(supply, vs));
    endfunction

    function automatic real i_clamp(input real vs);
        return clamp_i0 * soft_plus((vs - clamp_threshold_v) / (2.0 * clamp_slope_factor * vt)) ** 2
            * drain_factor(vs);
    endfunction

    function automatic real i_footer(input real vs);
        return footer_i0 * $exp(footer_dibl * (vs - footer_reference_v) / vt) * drain_factor(vs);
    endfunction

    function automatic real i_core_other(input real supply);
        return other_i0 * $exp((supply - reference_v) / other_v);
    endfunction

    // tables

    function automatic real supply_point(input integer state, input integer index);
        return supplies[state * POINTS + index];
    endfunction

    function automatic integer slot(input integer state, input integer quantity, input integer index);
        return (3 * state + quantity) * POINTS + index;
    endfunction

    // linear over the supply, the end segments extended outside the table
    function automatic real along(input integer state, input integer quantity, input real supply);
        integer s;
        real u;
        s = 0;
        for (int i = 1; i < rows[state] - 1; i++)
            if (supply >= supply_point(state, i))
                s = i;
        u = (supply - supply_point(state, s)) / (supply_point(state, s + 1) - supply_point(state, s));
        return (1.0 - u) * columns[slot(state, quantity, s)] + u * columns[slot(state, quantity, s + 1)];
    endfunction

    function automatic real i_sleep(input real supply);
        return $exp(along(ASLEEP, PERIPHERY, supply));
    endfunction

    function automatic real i_switch(input real supply);
        return $exp(along(ASLEEP, SWITCH, supply));
    endfunction

    function automatic real sequencer_supply(input real supply);
        real level;
        level = along(ASLEEP, SEQUENCER, supply);
        return level < 0.0 ? 0.0 : (level > supply ? supply : level);
    endfunction

    function automatic real i_awake(input real supply);
        return $exp(along(AWAKE, PERIPHERY, supply));
    endfunction

    // sleep operating point

    // i_array falls and the sink rises with vs, so a root in (0, vdd) is unique. The gate current
    // does not vanish with the voltage across the cell, so a large one can keep the array above the
    // sink up to vs = vdd, and the model stops there rather than pin the source line to the supply.
    function automatic real offset(input real supply);
        real low, high, middle;
        if (!(i_array(supply, supply) < i_clamp(supply) + i_footer(supply)))
            $fatal(1, "budlow_model: no offset below the supply at %g V, the array outruns the sink", supply);
        low = 0.0;
        high = supply;
        repeat (ITERATIONS) begin
            middle = 0.5 * (low + high);
            if (i_array(supply, middle) > i_clamp(middle) + i_footer(middle))
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    function automatic real standby(input real supply);
        return i_array(supply, offset(supply)) + i_core_other(supply) + i_sleep(supply);
    endfunction

    function automatic real awake(input real supply);
        return i_array(supply, 0.0) + i_core_other(supply) + i_awake(supply);
    endfunction

    function automatic real reduction(input real supply);
        return i_array(supply, 0.0) / i_array(supply, offset(supply));
    endfunction

    // parameter file

    function automatic string strip_comment(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#")
                return line.substr(0, i - 1);
        return line;
    endfunction

    task automatic require_current(input real value, input string what, input string path);
        if (!(value > 0.0))
            $fatal(1, "budlow_model: %s: %s is %g, a current must be positive", path, what, value);
    endtask

    task automatic add_row(input integer state, input real supply, input real periphery, input string path);
        if (rows[state] == POINTS)
            $fatal(1, "budlow_model: %s has more than %0d %s rows", path, POINTS, state == ASLEEP ? "sleep" : "awake");
        supplies[state * POINTS + rows[state]] = supply;
        columns[slot(state, PERIPHERY, rows[state])] = $ln(periphery);
        rows[state]++;
    endtask

    // sorts the table of one state by supply, then rejects a repeated supply
    task automatic sort_rows(input integer state, input string path);
        real swap;
        string name;
        name = state == ASLEEP ? "sleep" : "awake";
        if (rows[state] < 2)
            $fatal(1, "budlow_model: %s: the %s table needs two supplies at least", path, name);
        for (int i = 1; i < rows[state]; i++)
            for (int j = i; j > 0 && supply_point(state, j - 1) > supply_point(state, j); j--) begin
                swap = supplies[state * POINTS + j];
                supplies[state * POINTS + j] = supplies[state * POINTS + j - 1];
                supplies[state * POINTS + j - 1] = swap;
                for (int q = PERIPHERY; q <= SEQUENCER; q++) begin
                    swap = columns[slot(state, q, j)];
                    columns[slot(state, q, j)] = columns[slot(state, q, j - 1)];
                    columns[slot(state, q, j - 1)] = swap;
                end
            end
        for (int i = 1; i < rows[state]; i++)
            if (supply_point(state, i) - supply_point(state, i - 1) <= 1e-9 * (1.0 + supply_point(state, i)))
                $fatal(1, "budlow_model: %s: %s row at %g V given twice", path, name, supply_point(state, i));
    endtask

    task automatic read_parameters(input string path);
        string names [0:SCALARS-1] = '{"temperature_c", "cells", "reference_v", "access_i0", "pulldown_i0",
            "pullup_i0", "slope_factor", "body_effect", "access_dibl", "dibl", "pullup_dibl", "gate_i0", "gate_slope",
            "gate_curvature", "clamp_i0", "clamp_threshold_v", "clamp_slope_factor", "footer_reference_v",
            "footer_i0", "footer_dibl", "other_i0", "other_v"};
        real values [0:SCALARS-1];
        bit seen [0:SCALARS-1];
        bit corner_seen;
        integer fd, number, index;
        string line, key, word, extra;
        real x [0:3];

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "budlow_model: cannot open the parameter file %s", path);

        foreach (seen[i])
            seen[i] = 1'b0;
        corner_seen = 1'b0;
        rows[ASLEEP] = 0;
        rows[AWAKE] = 0;
        number = 0;

        while ($fgets(line, fd)) begin
            number++;
            line = strip_comment(line);
            if ($sscanf(line, "%s", key) != 1)
                continue;

            if (key == "corner") begin
                if ($sscanf(line, "%s %s %s", key, word, extra) != 2)
                    $fatal(1, "budlow_model: %s line %0d: corner takes one word", path, number);
                if (corner_seen)
                    $fatal(1, "budlow_model: %s line %0d: corner given twice", path, number);
                corner = word;
                corner_seen = 1'b1;
            end else if (key == "sleep") begin
                if ($sscanf(line, "%s %f %f %f %f %s", key, x[0], x[1], x[2], x[3], extra) != 5)
                    $fatal(1, "budlow_model: %s line %0d: a sleep row takes four numbers", path, number);
                if (!(x[0] > 0.0))
                    $fatal(1, "budlow_model: %s line %0d: supply %g out of range", path, number, x[0]);
                require_current(x[1], $sformatf("line %0d: i_periphery", number), path);
                require_current(x[3], $sformatf("line %0d: i_switch", number), path);
                if (!(x[2] >= 0.0 && x[2] < x[0]))
                    $fatal(1, "budlow_model: %s line %0d: vdd_seq %g outside [0, %g)", path, number, x[2], x[0]);
                if (!(x[3] < x[1]))
                    $fatal(1, "budlow_model: %s line %0d: i_switch %g is not a share of i_periphery %g", path,
                        number, x[3], x[1]);
                add_row(ASLEEP, x[0], x[1], path);
                columns[slot(ASLEEP, SWITCH, rows[ASLEEP] - 1)] = $ln(x[3]);
                columns[slot(ASLEEP, SEQUENCER, rows[ASLEEP] - 1)] = x[2];
            end else if (key == "awake") begin
                if ($sscanf(line, "%s %f %f %s", key, x[0], x[1], extra) != 3)
                    $fatal(1, "budlow_model: %s line %0d: an awake row takes two numbers", path, number);
                if (!(x[0] > 0.0))
                    $fatal(1, "budlow_model: %s line %0d: supply %g out of range", path, number, x[0]);
                require_current(x[1], $sformatf("line %0d: i_periphery", number), path);
                add_row(AWAKE, x[0], x[1], path);
            end else begin
                index = -1;
                for (int i = 0; i < SCALARS; i++)
                    if (key == names[i])
                        index = i;
                if (index < 0)
                    $fatal(1, "budlow_model: %s line %0d: unknown key %s", path, number, key);
                if ($sscanf(line, "%s %f %s", key, x[0], extra) != 2)
                    $fatal(1, "budlow_model: %s line %0d: %s takes one number", path, number, key);
                if (seen[index])
                    $fatal(1, "budlow_model: %s line %0d: %s given twice", path, number, key);
                values[index] = x[0];
                seen[index] = 1'b1;
            end
        end
        $fclose(fd);

        if (!corner_seen)
            $fatal(1, "budlow_model: %s has no corner", path);
        for (int i = 0; i < SCALARS; i++)
            if (!seen[i])
                $fatal(1, "budlow_model: %s has no %s", path, names[i]);

        temperature_c = values[0];
        cells = values[1];
        reference_v = values[2];
        access_i0 = values[3];
        pulldown_i0 = values[4];
        pullup_i0 = values[5];
        slope_factor = values[6];
        body_effect = values[7];
        access_dibl = values[8];
        dibl = values[9];
        pullup_dibl = values[10];
        gate_i0 = values[11];
        gate_slope = values[12];
        gate_curvature = values[13];
        clamp_i0 = values[14];
        clamp_threshold_v = values[15];
        clamp_slope_factor = values[16];
        footer_reference_v = values[17];
        footer_i0 = values[18];
        footer_dibl = values[19];
        other_i0 = values[20];
        other_v = values[21];

        if (!(temperature_c > -273.15) || !(cells > 0.0) || !(slope_factor > 0.0) || !(clamp_slope_factor > 0.0)
                || !(other_v > 0.0))
            $fatal(1, "budlow_model: %s: temperature_c, cells, slope factors and other_v out of range", path);
        require_current(access_i0, "access_i0", path);
        require_current(pulldown_i0, "pulldown_i0", path);
        require_current(pullup_i0, "pullup_i0", path);
        require_current(gate_i0, "gate_i0", path);
        require_current(clamp_i0, "clamp_i0", path);
        require_current(footer_i0, "footer_i0", path);
        require_current(other_i0, "other_i0", path);
        vt = BOLTZMANN * (temperature_c + 273.15) / CHARGE;

        sort_rows(ASLEEP, path);
        sort_rows(AWAKE, path);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "budlow_model: no parameter file, give +params=FILE");
        read_parameters(path);
        loaded = 1'b1;
    end

    // sleep latch and isolation
    assign latch_n = !(((SLEEP_ACK && SEQ_RST_N) || latch) && SLEEP && RST_N);
    assign latch = !latch_n;
    assign SLP_N = !latch;
    assign ACC_EN = ACC_EN_SEQ && SLP_N;
    assign READY = READY_SEQ && SLP_N;

    // sequencer reset
    // The release delay is inertial, so a low pulse of hold shorter than the delay never releases the reset.
    assign hold = !(SLP_N && RST_N);
    assign #(release_delay_ns, 0.0) SEQ_RST_N = !hold;

    // access
    always @(posedge CLK)
        if (CE && ACC_EN) begin
            if (WE)
                memory[A] <= D;
            else
                Q <= #(access_delay_ns) memory[A];
        end

    // Supplies and static current of the present state. The source line steps straight to its
    // offset, with no dynamics, and no dynamic current is drawn. The data stay in memory all
    // through sleep, since the model has no cell margin.
    always @(latch, vdd, loaded)
        if (loaded) begin
            if (latch === 1'b1) begin
                vssc = offset(vdd);
                vdd_seq = sequencer_supply(vdd);
                i_supply = standby(vdd);
            end else begin
                vssc = 0.0;
                vdd_seq = vdd;
                i_supply = awake(vdd);
            end
        end

endmodule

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
    localparam integer POINTS = 8;
    localparam integer ROWS = POINTS * POINTS;
    localparam integer SCALARS = 17;

    localparam integer SUPPLY_AXIS = 0;
    localparam integer FRACTION_AXIS = 1;
    localparam integer AWAKE_AXIS = 2;

    localparam integer SWITCH = 0;
    localparam integer SEQUENCER = 1;
    localparam integer REST = 2;

    // scalars of the parameter file
    string corner;
    real temperature_c, cells, reference_v;
    real access_i0, pulldown_i0, pullup_i0, slope_factor, body_effect, dibl, pullup_dibl;
    real clamp_reference_v, clamp_i0, clamp_slope_factor, footer_i0, footer_dibl;
    real other_i0, other_v;
    real vt;

    // tables, held as ln(I) on sorted axes
    real axes [0:3*POINTS-1];
    integer axis_count [0:2];
    real sleep_ln [0:3*ROWS-1];
    real awake_ln [0:POINTS-1];

    bit loaded = 1'b0;

    logic [15:0] memory [0:15];
    logic latch, latch_n, SLP_N, ACC_EN, hold;

    // equations

    function automatic real drain_factor(input real v);
        return 1.0 - $exp(-v / vt);
    endfunction

    function automatic real i_access(input real supply, input real vs);
        return access_i0 * $exp((-(1.0 + body_effect + dibl) * vs + dibl * (supply - reference_v)) / (slope_factor * vt))
            * drain_factor(supply - vs);
    endfunction

    function automatic real i_pulldown(input real supply, input real vs);
        return pulldown_i0 * $exp((-(body_effect + dibl) * vs + dibl * (supply - reference_v)) / (slope_factor * vt))
            * drain_factor(supply - vs);
    endfunction

    function automatic real i_pullup(input real supply, input real vs);
        return pullup_i0 * $exp(pullup_dibl * (supply - vs - reference_v) / vt) * drain_factor(supply - vs);
    endfunction

    function automatic real i_array(input real supply, input real vs);
        return cells * (i_access(supply, vs) + i_pulldown(supply, vs) + i_pullup(supply, vs));
    endfunction

    function automatic real i_clamp(input real vs);
        return clamp_i0 * $exp((vs - clamp_reference_v) / (clamp_slope_factor * vt)) * drain_factor(vs);
    endfunction

    function automatic real i_footer(input real vs);
        return footer_i0 * $exp(footer_dibl * (vs - clamp_reference_v) / vt) * drain_factor(vs);
    endfunction

    function automatic real i_core_other(input real supply);
        return other_i0 * $exp((supply - reference_v) / other_v);
    endfunction

    // tables

    function automatic real axis_point(input integer axis, input integer index);
        return axes[axis * POINTS + index];
    endfunction

    // lower end of the segment that holds x, the end segments extended outside the grid
    function automatic integer lower(input integer axis, input real x);
        lower = 0;
        for (int i = 1; i < axis_count[axis] - 1; i++)
            if (x >= axis_point(axis, i))
                lower = i;
    endfunction

    function automatic real weight(input integer axis, input integer index, input real x);
        return (x - axis_point(axis, index)) / (axis_point(axis, index + 1) - axis_point(axis, index));
    endfunction

    function automatic real sleep_ln_at(input integer quantity, input integer s, input integer k);
        return sleep_ln[quantity * ROWS + s * POINTS + k];
    endfunction

    function automatic real sleep_table(input integer quantity, input real supply, input real fraction);
        integer s, k;
        real u, w;
        s = lower(SUPPLY_AXIS, supply);
        k = lower(FRACTION_AXIS, fraction);
        u = weight(SUPPLY_AXIS, s, supply);
        w = weight(FRACTION_AXIS, k, fraction);
        return $exp((1.0 - u) * (1.0 - w) * sleep_ln_at(quantity, s, k) + u * (1.0 - w) * sleep_ln_at(quantity, s + 1, k)
            + (1.0 - u) * w * sleep_ln_at(quantity, s, k + 1) + u * w * sleep_ln_at(quantity, s + 1, k + 1));
    endfunction

    function automatic real i_awake(input real supply);
        integer s;
        real u;
        s = lower(AWAKE_AXIS, supply);
        u = weight(AWAKE_AXIS, s, supply);
        return $exp((1.0 - u) * awake_ln[s] + u * awake_ln[s + 1]);
    endfunction

    function automatic real i_switch(input real supply, input real fraction);
        return sleep_table(SWITCH, supply, fraction) * drain_factor((1.0 - fraction) * supply);
    endfunction

    function automatic real i_sequencer(input real supply, input real fraction);
        return sleep_table(SEQUENCER, supply, fraction) * drain_factor(fraction * supply);
    endfunction

    function automatic real i_rest(input real supply, input real fraction);
        return sleep_table(REST, supply, fraction);
    endfunction

    // sleep operating point

    // i_array falls and the sink rises with vs, so the root in (0, vdd) is unique
    function automatic real offset(input real supply);
        real low, high, middle;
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

    function automatic real sequencer_fraction(input real supply);
        real low, high, middle;
        low = 0.0;
        high = 1.0;
        repeat (ITERATIONS) begin
            middle = 0.5 * (low + high);
            if (i_switch(supply, middle) > i_sequencer(supply, middle))
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    function automatic real standby(input real supply);
        real vs, fraction;
        vs = offset(supply);
        fraction = sequencer_fraction(supply);
        return i_array(supply, vs) + i_core_other(supply) + i_switch(supply, fraction) + i_rest(supply, fraction);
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

    function automatic integer find_point(input integer axis, input real x);
        for (int i = 0; i < axis_count[axis]; i++)
            if ($abs(axis_point(axis, i) - x) <= 1e-9 * (1.0 + $abs(x)))
                return i;
        return -1;
    endfunction

    // adds x to an axis kept in ascending order, unless it is there already
    task automatic add_point(input integer axis, input real x, input string path);
        integer i;
        if (find_point(axis, x) >= 0)
            return;
        if (axis_count[axis] == POINTS)
            $fatal(1, "budlow_model: %s has more than %0d points on a table axis", path, POINTS);
        i = axis_count[axis];
        while (i > 0 && axis_point(axis, i - 1) > x) begin
            axes[axis * POINTS + i] = axes[axis * POINTS + i - 1];
            i--;
        end
        axes[axis * POINTS + i] = x;
        axis_count[axis]++;
    endtask

    task automatic require_current(input real value, input string what, input string path);
        if (!(value > 0.0))
            $fatal(1, "budlow_model: %s: %s is %g, a current must be positive", path, what, value);
    endtask

    task automatic read_parameters(input string path);
        string names [0:SCALARS-1] = '{"temperature_c", "cells", "reference_v", "access_i0", "pulldown_i0",
            "pullup_i0", "slope_factor", "body_effect", "dibl", "pullup_dibl", "clamp_reference_v", "clamp_i0",
            "clamp_slope_factor", "footer_i0", "footer_dibl", "other_i0", "other_v"};
        real values [0:SCALARS-1];
        bit seen [0:SCALARS-1];
        bit corner_seen;
        real row_supply [0:ROWS-1], row_fraction [0:ROWS-1], row_switch [0:ROWS-1];
        real row_sequencer [0:ROWS-1], row_rest [0:ROWS-1];
        real awake_supply [0:POINTS-1], awake_current [0:POINTS-1];
        bit filled [0:ROWS-1];
        integer rows, awake_rows, fd, count, number, index, s, k;
        string line, key, word, extra;
        real x [0:4];

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "budlow_model: cannot open the parameter file %s", path);

        foreach (seen[i])
            seen[i] = 1'b0;
        corner_seen = 1'b0;
        rows = 0;
        awake_rows = 0;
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
                if ($sscanf(line, "%s %f %f %f %f %f %s", key, x[0], x[1], x[2], x[3], x[4], extra) != 6)
                    $fatal(1, "budlow_model: %s line %0d: a sleep row takes five numbers", path, number);
                if (rows == ROWS)
                    $fatal(1, "budlow_model: %s has more than %0d sleep rows", path, ROWS);
                if (!(x[0] > 0.0) || !(x[1] > 0.0 && x[1] < 1.0))
                    $fatal(1, "budlow_model: %s line %0d: supply %g or fraction %g out of range", path, number, x[0], x[1]);
                require_current(x[2], "T_switch", path);
                require_current(x[3], "T_sequencer", path);
                require_current(x[4], "i_rest", path);
                row_supply[rows] = x[0];
                row_fraction[rows] = x[1];
                row_switch[rows] = x[2];
                row_sequencer[rows] = x[3];
                row_rest[rows] = x[4];
                rows++;
            end else if (key == "awake") begin
                if ($sscanf(line, "%s %f %f %s", key, x[0], x[1], extra) != 3)
                    $fatal(1, "budlow_model: %s line %0d: an awake row takes two numbers", path, number);
                if (awake_rows == POINTS)
                    $fatal(1, "budlow_model: %s has more than %0d awake rows", path, POINTS);
                if (!(x[0] > 0.0))
                    $fatal(1, "budlow_model: %s line %0d: supply %g out of range", path, number, x[0]);
                require_current(x[1], "i_awake", path);
                awake_supply[awake_rows] = x[0];
                awake_current[awake_rows] = x[1];
                awake_rows++;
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
        dibl = values[8];
        pullup_dibl = values[9];
        clamp_reference_v = values[10];
        clamp_i0 = values[11];
        clamp_slope_factor = values[12];
        footer_i0 = values[13];
        footer_dibl = values[14];
        other_i0 = values[15];
        other_v = values[16];

        if (!(temperature_c > -273.15) || !(cells > 0.0) || !(slope_factor > 0.0) || !(clamp_slope_factor > 0.0)
                || !(other_v > 0.0))
            $fatal(1, "budlow_model: %s: temperature_c, cells, slope factors and other_v out of range", path);
        require_current(access_i0, "access_i0", path);
        require_current(pulldown_i0, "pulldown_i0", path);
        require_current(pullup_i0, "pullup_i0", path);
        require_current(clamp_i0, "clamp_i0", path);
        require_current(footer_i0, "footer_i0", path);
        require_current(other_i0, "other_i0", path);
        vt = BOLTZMANN * (temperature_c + 273.15) / CHARGE;

        // sleep grid, every supply with the same fractions
        foreach (axis_count[i])
            axis_count[i] = 0;
        for (int r = 0; r < rows; r++) begin
            add_point(SUPPLY_AXIS, row_supply[r], path);
            add_point(FRACTION_AXIS, row_fraction[r], path);
        end
        if (axis_count[SUPPLY_AXIS] < 2 || axis_count[FRACTION_AXIS] < 2)
            $fatal(1, "budlow_model: %s: the sleep grid needs two supplies and two fractions at least", path);
        if (rows != axis_count[SUPPLY_AXIS] * axis_count[FRACTION_AXIS])
            $fatal(1, "budlow_model: %s: %0d sleep rows on %0d supplies and %0d fractions, not a full grid",
                path, rows, axis_count[SUPPLY_AXIS], axis_count[FRACTION_AXIS]);
        foreach (filled[i])
            filled[i] = 1'b0;
        for (int r = 0; r < rows; r++) begin
            s = find_point(SUPPLY_AXIS, row_supply[r]);
            k = find_point(FRACTION_AXIS, row_fraction[r]);
            if (filled[s * POINTS + k])
                $fatal(1, "budlow_model: %s: sleep row at %g V and fraction %g given twice", path,
                    row_supply[r], row_fraction[r]);
            filled[s * POINTS + k] = 1'b1;
            sleep_ln[SWITCH * ROWS + s * POINTS + k] = $ln(row_switch[r]);
            sleep_ln[SEQUENCER * ROWS + s * POINTS + k] = $ln(row_sequencer[r]);
            sleep_ln[REST * ROWS + s * POINTS + k] = $ln(row_rest[r]);
        end

        // awake table
        for (int r = 0; r < awake_rows; r++) begin
            if (find_point(AWAKE_AXIS, awake_supply[r]) >= 0)
                $fatal(1, "budlow_model: %s: awake row at %g V given twice", path, awake_supply[r]);
            add_point(AWAKE_AXIS, awake_supply[r], path);
        end
        if (axis_count[AWAKE_AXIS] < 2)
            $fatal(1, "budlow_model: %s: the awake table needs two supplies at least", path);
        for (int r = 0; r < awake_rows; r++)
            awake_ln[find_point(AWAKE_AXIS, awake_supply[r])] = $ln(awake_current[r]);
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
                vdd_seq = sequencer_fraction(vdd) * vdd;
                i_supply = standby(vdd);
            end else begin
                vssc = 0.0;
                vdd_seq = vdd;
                i_supply = awake(vdd);
            end
        end

endmodule

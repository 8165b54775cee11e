// ============================================================================
// escat_modulator.sv  Real-number model of the ESCAT modulator loop
// ============================================================================
//
// Parameter file (+params=FILE), one "name value" pair a line, '#' starts a
// comment line. Every name must be present. State suffix _sS_cC_bB is the
// SWAP level S, the chopper state C (the CLK level) and the bit B on BSH.
//
//   vbeh_sS_cC_bB   V    V_BEH sensed below R1 of the high branch
//   drop_sS_cC_bB   V    R1 drop of the low branch, dV_BE plus A1's offset
//   inet_sS_cC_bB   A    DAC current into X less R2's current, X at V_BEH
//   r2              Ohm  R2, from the conductance at X
//   a2_gain              A2's DC gain
//   a2_offset       V    V_BEH - X at OUT1 = VREF
//   vref            V    VREF
//   ip              A    unit current, the DAC step over (b - a)
//   c1              F    C1
//   int2_tau        s    R_in C2
//   int2_zero            R_z / R_in
//   v1_min, v1_max  V    OUT1 limits
//   v2_min, v2_max  V    OUT2 limits
//
// Optional: +noise=FILE, one current a line in A, added to X for each cycle
// from the first decision on; +start_v1=V and +start_v2=V, offsets from VREF
// of both integrator outputs at the release of reset; +dac_join=S and
// +dac_leave=S, the time after a decision at which the DAC joins X (the bit
// falls) or leaves it (the bit rises).

`timescale 1ns/1ps

module escat_modulator (
    input  logic clk,
    input  logic rst_n,
    input  logic swap,
    output logic bs
);

    localparam int  STATES  = 8;
    localparam real STEP_NS = 1000.0;

    // ------------------------------------------------------------------------
    // Block parameters
    // ------------------------------------------------------------------------

    real vbeh [0:STATES-1];
    real drop [0:STATES-1];
    real inet [0:STATES-1];
    real r2, a2_gain, a2_offset, vref, ip, c1, int2_tau, int2_zero;
    real v1_min, v1_max, v2_min, v2_max;

    real noise [$];
    real start_v1, start_v2;
    real dac_join, dac_leave;

    // ------------------------------------------------------------------------
    // Loop state
    // ------------------------------------------------------------------------

    real v1;              // OUT1
    real z;               // int2's integral part, OUT2 = VREF - z - int2_zero*(OUT1 - VREF)
    real v2;              // OUT2
    real v1_strobe;       // OUT1 at the latest decision, or where the DAC last moved after it
    real t_last;
    int  cycle;
    logic chop_held, swap_held, run_held, bit_held;
    logic dac_held;       // the DAC state, which follows the bit after dac_join or dac_leave
    logic dac_used;       // the DAC state since the last event
    logic moved;          // toggles when the DAC moves, or would have moved for a held bit
    bit   move_due;
    event decided;

    function automatic int index(input logic s, input logic c, input logic b);
        return 4 * (s === 1'b1) + 2 * (c === 1'b1) + (b === 1'b1);
    endfunction

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    localparam int SCALARS = 12;
    localparam int NAMES   = SCALARS + 3 * STATES;

    string name_of [0:NAMES-1];
    real   value_of [0:NAMES-1];
    bit    seen [0:NAMES-1];

    function automatic string state_suffix(input int k);
        return $sformatf("_s%0d_c%0d_b%0d", k / 4, (k / 2) % 2, k % 2);
    endfunction

    task automatic name_params();
        string scalar_names [0:SCALARS-1] = '{"r2", "a2_gain", "a2_offset", "vref", "ip", "c1", "int2_tau",
                                                "int2_zero", "v1_min", "v1_max", "v2_min", "v2_max"};
        for (int n = 0; n < SCALARS; n++) name_of[n] = scalar_names[n];
        for (int k = 0; k < STATES; k++) begin
            name_of[SCALARS + k]              = {"vbeh", state_suffix(k)};
            name_of[SCALARS + STATES + k]     = {"drop", state_suffix(k)};
            name_of[SCALARS + 2 * STATES + k] = {"inet", state_suffix(k)};
        end
        foreach (seen[n]) seen[n] = 1'b0;
    endtask

    task automatic store(input string name, input real value);
        for (int n = 0; n < NAMES; n++)
            if (name_of[n] == name) begin
                value_of[n] = value;
                seen[n] = 1'b1;
                return;
            end
        $fatal(1, "escat_modulator: unknown parameter %s", name);
    endtask

    function automatic bit comment(input string line);
        return line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n";
    endfunction

    task automatic read_params(input string path);
        int fd, fields;
        string line, name;
        real value;
        name_params();
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "escat_modulator: cannot open %s", path);
        while ($fgets(line, fd)) begin
            if (comment(line)) continue;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields != 2) $fatal(1, "escat_modulator: unreadable line in %s: %s", path, line);
            store(name, value);
        end
        $fclose(fd);
        for (int n = 0; n < NAMES; n++)
            if (!seen[n]) $fatal(1, "escat_modulator: parameter %s is missing from %s", name_of[n], path);

        r2        = value_of[0];
        a2_gain   = value_of[1];
        a2_offset = value_of[2];
        vref      = value_of[3];
        ip        = value_of[4];
        c1        = value_of[5];
        int2_tau  = value_of[6];
        int2_zero = value_of[7];
        v1_min    = value_of[8];
        v1_max    = value_of[9];
        v2_min    = value_of[10];
        v2_max    = value_of[11];
        for (int k = 0; k < STATES; k++) begin
            vbeh[k] = value_of[SCALARS + k];
            drop[k] = value_of[SCALARS + STATES + k];
            inet[k] = value_of[SCALARS + 2 * STATES + k];
        end

        if (!(r2 > 0.0 && a2_gain > 1.0 && c1 > 0.0 && int2_tau > 0.0 && ip > 0.0))
            $fatal(1, "escat_modulator: r2, a2_gain, c1, int2_tau and ip must be positive");
        if (!(v1_min < vref && vref < v1_max && v2_min < vref && vref < v2_max))
            $fatal(1, "escat_modulator: VREF lies outside an output range");
    endtask

    task automatic read_noise(input string path);
        int fd;
        string line;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "escat_modulator: cannot open %s", path);
        while ($fgets(line, fd)) begin
            if (comment(line)) continue;
            if ($sscanf(line, "%f", value) != 1) $fatal(1, "escat_modulator: unreadable noise line: %s", line);
            noise.push_back(value);
        end
        $fclose(fd);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "escat_modulator: no +params=FILE given");
        read_params(path);
        if ($value$plusargs("noise=%s", path)) read_noise(path);
        if (!$value$plusargs("start_v1=%f", start_v1)) start_v1 = 0.0;
        if (!$value$plusargs("start_v2=%f", start_v2)) start_v2 = 0.0;
        if (!$value$plusargs("dac_join=%f", dac_join)) dac_join = 0.0;
        if (!$value$plusargs("dac_leave=%f", dac_leave)) dac_leave = 0.0;
        if (dac_join < 0.0 || dac_leave < 0.0 || dac_join > 4.0e-6 || dac_leave > 4.0e-6)
            $fatal(1, "escat_modulator: dac_join and dac_leave must lie within 0 to 4 us");
    end

    // ------------------------------------------------------------------------
    // Loop equations
    // ------------------------------------------------------------------------

    // Current into C1 from X. A2 holds X at V_BEH less its offset and
    // OUT1's excursion over its gain; R2 takes the difference from V_BEH.
    function automatic real current_x(input int k);
        real x_shift, extra;
        x_shift = -a2_offset - (v1 - vref) / a2_gain;
        extra = (run_held && cycle > 0 && cycle <= noise.size()) ? noise[cycle - 1] : 0.0;
        return inet[k] - x_shift / r2 + extra;
    endfunction

    task automatic integrate(input real seconds);
        int k, steps;
        real h, i_x, e_old, e_new;
        k = index(swap_held, chop_held, dac_used);
        steps = $rtoi(seconds * 1.0e9 / STEP_NS) + 1;
        h = seconds / steps;
        for (int n = 0; n < steps; n++) begin
            i_x = current_x(k);
            e_old = v1 - vref;
            v1 = v1 - h * i_x / (c1 * (1.0 + 1.0 / a2_gain));
            if (v1 > v1_max) v1 = v1_max;
            if (v1 < v1_min) v1 = v1_min;
            e_new = v1 - vref;
            z = z + 0.5 * h * (e_old + e_new) / int2_tau;
            v2 = vref - z - int2_zero * e_new;
            if (v2 > v2_max) begin
                v2 = v2_max;
                z = vref - v2_max - int2_zero * e_new;
            end
            if (v2 < v2_min) begin
                v2 = v2_min;
                z = vref - v2_min - int2_zero * e_new;
            end
        end
    endtask

    task automatic hold_reset();
        v1 = vref + start_v1;
        z = -start_v2 - int2_zero * start_v1;
        v2 = vref + start_v2;
        cycle = 0;
    endtask

    // ------------------------------------------------------------------------
    // Clocked behaviour
    // ------------------------------------------------------------------------

    initial begin
        #0;
        t_last = $realtime;
        chop_held = 1'b0;
        swap_held = 1'b0;
        run_held = 1'b0;
        bit_held = 1'b1;
        dac_held = 1'b1;
        dac_used = 1'b1;
        moved = 1'b0;
        move_due = 1'b0;
        hold_reset();
        v1_strobe = v1;
    end

    always @(clk or swap or rst_n or moved) begin
        if (run_held && $realtime > t_last) integrate(($realtime - t_last) * 1.0e-9);
        t_last = $realtime;

        if (rst_n !== 1'b1) begin
            // latch cleared and both DAC switches closed
            hold_reset();
            bit_held = 1'b1;
            dac_held = 1'b1;
            run_held = 1'b0;
        end else if (!run_held) begin
            // released: the cleared latch steers the DAC to X until the first strobe
            run_held = 1'b1;
            bit_held = 1'b0;
            dac_held = 1'b0;
        end else if (clk === 1'b1 && chop_held !== 1'b1) begin
            bit_held = (v2 > vref);
            v1_strobe = v1;
            cycle = cycle + 1;
            -> decided;
        end else if (move_due) begin
            v1_strobe = v1;
            move_due = 1'b0;
        end

        chop_held = (clk === 1'b1);
        swap_held = (swap === 1'b1);
        dac_used = dac_held;
    end

    // The DAC follows a changed bit after the comparator and its output
    // stage. A held bit marks OUT1 after the mean of both delays, so a run
    // whose DAC always moves the same time after the strobe reads 128 mu.
    always @(decided) begin : follow
        logic target;
        real wait_s;
        target = bit_held;
        wait_s = (target === dac_held) ? 0.5 * (dac_join + dac_leave) : (target ? dac_leave : dac_join);
        if (wait_s > 0.0) #(wait_s * 1.0e9);
        if (run_held && bit_held === target) begin
            dac_held = target;
            move_due = 1'b1;
            moved = ~moved;
        end
    end

    assign bs = bit_held;

endmodule

// ============================================================================
// escat_modulator.sv  Real-number model of the ESCAT modulator loop
// ============================================================================
//
// Parameter file (+params=FILE), one "name value" pair a line, '#' starts a
// comment line. Every name must be present once. The suffix _sS_cC is the
// SWAP level S and the chopper state C (the CLK level).
//
//   vbeh_sS_cC      V    V_BEH sensed below R1 of the high branch
//   drop_sS_cC      V    R1 drop of the low branch: dV_BE, A1's offset and residual
//   r1_sS_cC        Ohm  R1 of the low branch, large-signal V/I
//   k_sS_cC              DAC unit current over the low-branch unit current
//   r2              Ohm  R2, large-signal V/I at X
//   a2_gain              A2's DC gain
//   a2_offset       V    V_BEH - X at OUT1 = VREF
//   vref            V    VREF
//   c1              F    C1
//   int2_tau        s    R_in C2
//   int2_zero            R_z / R_in
//   dac_a, dac_b         DAC units on X for BS = 1 and BS = 0
//   v1_min, v1_max  V    OUT1 limits
//   v2_min, v2_max  V    OUT2 limits
//
// Optional: +noise=FILE, four currents in A a half cycle (a1_b1 a1_b0
// rest_b1 rest_b0), from the half cycle that opens at the first rising CLK
// edge after reset; +start_v1=V and +start_v2=V, offsets from VREF of both
// integrator outputs at the release of reset.

`timescale 1ns/1ps

module escat_modulator (
    input  logic clk,
    input  logic rst_n,
    input  logic swap,
    output logic bs
);

    localparam int  STATES  = 4;
    localparam real STEP_NS = 1000.0;

    // ------------------------------------------------------------------------
    // Block parameters
    // ------------------------------------------------------------------------

    real vbeh [0:STATES-1];
    real drop [0:STATES-1];
    real r1   [0:STATES-1];
    real k    [0:STATES-1];
    real r2, a2_gain, a2_offset, vref, c1, int2_tau, int2_zero, dac_a, dac_b;
    real v1_min, v1_max, v2_min, v2_max;

    real noise_a1_b1 [$];
    real noise_a1_b0 [$];
    real noise_rest_b1 [$];
    real noise_rest_b0 [$];
    real start_v1, start_v2;

    // ------------------------------------------------------------------------
    // Loop state
    // ------------------------------------------------------------------------

    real v1;              // OUT1
    real z;               // int2's integral part, OUT2 = VREF - z - int2_zero*(OUT1 - VREF)
    real v2;              // OUT2
    real v1_strobe;       // OUT1 at the latest decision
    real t_last;
    int  cycle;
    int  half;            // half cycle since the first decision, -1 before it
    logic chop_held, swap_held, run_held, bit_held;

    function automatic int index(input logic s, input logic c);
        return 2 * (s === 1'b1) + (c === 1'b1);
    endfunction

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    localparam int PER_STATE = 4;
    localparam int SCALARS   = 13;
    localparam int NAMES     = PER_STATE * STATES + SCALARS;

    string name_of [0:NAMES-1];
    real   value_of [0:NAMES-1];
    bit    seen [0:NAMES-1];

    function automatic string state_suffix(input int n);
        return $sformatf("_s%0d_c%0d", n / 2, n % 2);
    endfunction

    task automatic name_params();
        string quantities [0:PER_STATE-1] = '{"vbeh", "drop", "r1", "k"};
        string scalar_names [0:SCALARS-1] = '{"r2", "a2_gain", "a2_offset", "vref", "c1", "int2_tau", "int2_zero",
                                                "dac_a", "dac_b", "v1_min", "v1_max", "v2_min", "v2_max"};
        for (int q = 0; q < PER_STATE; q++)
            for (int n = 0; n < STATES; n++)
                name_of[q * STATES + n] = {quantities[q], state_suffix(n)};
        for (int n = 0; n < SCALARS; n++) name_of[PER_STATE * STATES + n] = scalar_names[n];
        foreach (seen[n]) seen[n] = 1'b0;
    endtask

    function automatic int position(input string name);
        for (int n = 0; n < NAMES; n++)
            if (name_of[n] == name) return n;
        return -1;
    endfunction

    function automatic real param(input string name);
        return value_of[position(name)];
    endfunction

    function automatic bit comment(input string line);
        return line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n";
    endfunction

    function automatic bit finite(input real value);
        return value == value && value < 1.0e300 && value > -1.0e300;
    endfunction

    task automatic need(input string name, input bit holds, input string rule);
        if (!holds) $fatal(1, "escat_modulator: parameter %s = %g must be %s", name, param(name), rule);
    endtask

    task automatic read_params(input string path);
        int fd, fields, n;
        string line, name, rest;
        real value;
        name_params();
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "escat_modulator: cannot open %s", path);
        while ($fgets(line, fd)) begin
            if (comment(line)) continue;
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields < 1) $fatal(1, "escat_modulator: unreadable line in %s: %s", path, line);
            n = position(name);
            if (n < 0) $fatal(1, "escat_modulator: unknown parameter %s in %s", name, path);
            if (fields != 2 || !finite(value))
                $fatal(1, "escat_modulator: parameter %s is unreadable in %s: %s", name, path, line);
            if (seen[n]) $fatal(1, "escat_modulator: parameter %s is given twice in %s", name, path);
            value_of[n] = value;
            seen[n] = 1'b1;
        end
        $fclose(fd);
        for (int m = 0; m < NAMES; m++)
            if (!seen[m]) $fatal(1, "escat_modulator: parameter %s is missing from %s", name_of[m], path);

        for (int s = 0; s < STATES; s++) begin
            vbeh[s] = param({"vbeh", state_suffix(s)});
            drop[s] = param({"drop", state_suffix(s)});
            r1[s]   = param({"r1", state_suffix(s)});
            k[s]    = param({"k", state_suffix(s)});
        end
        r2        = param("r2");
        a2_gain   = param("a2_gain");
        a2_offset = param("a2_offset");
        vref      = param("vref");
        c1        = param("c1");
        int2_tau  = param("int2_tau");
        int2_zero = param("int2_zero");
        dac_a     = param("dac_a");
        dac_b     = param("dac_b");
        v1_min    = param("v1_min");
        v1_max    = param("v1_max");
        v2_min    = param("v2_min");
        v2_max    = param("v2_max");
        check_params();
    endtask

    // Ranges wide enough for every corner, narrow enough to catch a swapped
    // column or a lost unit prefix.
    task automatic check_params();
        for (int s = 0; s < STATES; s++) begin
            need({"vbeh", state_suffix(s)}, vbeh[s] > 0.2 && vbeh[s] < 1.2, "within 0.2 to 1.2 V");
            need({"drop", state_suffix(s)}, drop[s] > 0.01 && drop[s] < 0.2, "within 10 to 200 mV");
            need({"r1", state_suffix(s)}, r1[s] > 1.0e3 && r1[s] < 1.0e8, "a resistance within 1 kOhm to 100 MOhm");
            need({"k", state_suffix(s)}, k[s] > 0.5 && k[s] < 2.0, "within 0.5 to 2");
        end
        need("r2", r2 > 1.0e3 && r2 < 1.0e8, "a resistance within 1 kOhm to 100 MOhm");
        need("a2_gain", a2_gain > 10.0, "above 10");
        need("a2_offset", a2_offset > -5.0e-3 && a2_offset < 5.0e-3, "within 5 mV of zero");
        need("vref", vref > 0.5 && vref < 3.0, "within 0.5 to 3 V");
        need("c1", c1 > 1.0e-12 && c1 < 1.0e-9, "within 1 pF to 1 nF");
        need("int2_tau", int2_tau > 1.0e-7 && int2_tau < 1.0e-2, "within 0.1 us to 10 ms");
        need("int2_zero", int2_zero >= 0.0 && int2_zero < 10.0, "within 0 to 10");
        need("dac_a", dac_a >= 0.0, "zero or more");
        need("dac_b", dac_b > dac_a, "above dac_a");
        need("v1_min", v1_min < vref, "below vref");
        need("v1_max", v1_max > vref, "above vref");
        need("v2_min", v2_min < vref, "below vref");
        need("v2_max", v2_max > vref, "above vref");
    endtask

    task automatic read_noise(input string path);
        int fd, fields;
        string line, rest;
        real a1_b1, a1_b0, rest_b1, rest_b0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "escat_modulator: cannot open noise file %s", path);
        while ($fgets(line, fd)) begin
            if (comment(line)) continue;
            fields = $sscanf(line, "%f %f %f %f %s", a1_b1, a1_b0, rest_b1, rest_b0, rest);
            if (fields != 4 || !finite(a1_b1) || !finite(a1_b0) || !finite(rest_b1) || !finite(rest_b0))
                $fatal(1, "escat_modulator: noise line without exactly four numbers: %s", line);
            noise_a1_b1.push_back(a1_b1);
            noise_a1_b0.push_back(a1_b0);
            noise_rest_b1.push_back(rest_b1);
            noise_rest_b0.push_back(rest_b0);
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
    end

    // ------------------------------------------------------------------------
    // Loop equations
    // ------------------------------------------------------------------------

    // Current into X with OUT1 at VREF: the DAC's a or b units of k*dV/R1,
    // less R2's current with X at V_BEH less A2's offset, and the noise of
    // the half cycle. A2 moves X by OUT1's excursion over its gain, which
    // integrate() adds as a leak through R2.
    function automatic real current_x(input int s);
        real units, extra, chop_sign;
        units = bit_held ? dac_a : dac_b;
        extra = 0.0;
        if (run_held && half >= 0 && half < noise_a1_b1.size()) begin
            chop_sign = chop_held ? 1.0 : -1.0;
            extra = bit_held ? chop_sign * noise_a1_b1[half] + noise_rest_b1[half]
                             : chop_sign * noise_a1_b0[half] + noise_rest_b0[half];
        end
        return units * k[s] * drop[s] / r1[s] - (vbeh[s] - a2_offset) / r2 + extra;
    endfunction

    // OUT1 moves by -i_x/C over the interval, with C = C1 (1 + 1/A2), and
    // i_x grows by (OUT1 - VREF)/(A2 R2), so OUT1 - VREF decays towards
    // -i_x A2 R2 at the rate 1/(A2 R2 C). That rate is below 1/s, so the
    // exponentials are taken as series. An interval that reaches a limit
    // is integrated again in steps, clamping each.
    task automatic integrate(input real seconds);
        int s;
        real cap, rate, i_x, e0, e1, area, phase, drift;
        s = index(swap_held, chop_held);
        cap = c1 * (1.0 + 1.0 / a2_gain);
        rate = 1.0 / (a2_gain * r2 * cap);
        i_x = current_x(s);
        e0 = v1 - vref;
        phase = rate * seconds;
        drift = (i_x / cap + e0 * rate) * seconds;
        e1 = e0 - drift * (1.0 - phase / 2.0 + phase * phase / 6.0);
        area = e0 * seconds - drift * seconds * (0.5 - phase / 6.0 + phase * phase / 24.0);
        if (vref + e1 <= v1_max && vref + e1 >= v1_min
                && vref - (z + area / int2_tau) - int2_zero * e1 <= v2_max
                && vref - (z + area / int2_tau) - int2_zero * e1 >= v2_min
                && vref - z - int2_zero * e0 <= v2_max && vref - z - int2_zero * e0 >= v2_min) begin
            v1 = vref + e1;
            z = z + area / int2_tau;
            v2 = vref - z - int2_zero * e1;
        end else
            integrate_steps(seconds, s, cap);
    endtask

    task automatic integrate_steps(input real seconds, input int s, input real cap);
        int steps;
        real h, i_x, e_old, e_new;
        steps = $rtoi(seconds * 1.0e9 / STEP_NS) + 1;
        h = seconds / steps;
        for (int n = 0; n < steps; n++) begin
            i_x = current_x(s) + (v1 - vref) / (a2_gain * r2);
            e_old = v1 - vref;
            v1 = v1 - h * i_x / cap;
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
        half = -1;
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
        hold_reset();
        v1_strobe = v1;
    end

    always @(clk or swap or rst_n) begin
        if (run_held && $realtime > t_last) integrate(($realtime - t_last) * 1.0e-9);
        t_last = $realtime;

        if (rst_n !== 1'b1) begin
            // latch cleared and both DAC switches closed
            hold_reset();
            bit_held = 1'b1;
            run_held = 1'b0;
        end else if (!run_held) begin
            // released: the cleared latch steers the DAC to X until the first strobe
            run_held = 1'b1;
            bit_held = 1'b0;
        end else if (clk === 1'b1 && chop_held !== 1'b1) begin
            bit_held = (v2 > vref);
            v1_strobe = v1;
            cycle = cycle + 1;
            half = half + 1;
        end else if (clk !== 1'b1 && chop_held === 1'b1 && half >= 0) begin
            half = half + 1;
        end

        chop_held = (clk === 1'b1);
        swap_held = (swap === 1'b1);
    end

    assign bs = bit_held;

endmodule

// ============================================================================
// logic_bench.sv  Self-checking bench of escat_dig around the model
// ============================================================================

`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD_NS  = 10000.0;
    localparam int  MAX_CYCLES = 20000;
    localparam int  FAST_N     = 32;
    localparam int  PRECISE_N  = 256;

    // Words that the stimulus below must produce
    localparam int  MIN_FAST_WORDS    = 15;
    localparam int  MIN_PRECISE_WORDS = 5;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        range = 1'b0;
    logic        bs;
    logic        swap;
    logic [23:0] dout;
    logic        done;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    escat_modulator modulator (.clk(clk), .rst_n(rst_n), .swap(swap), .bs(bs));

    escat_dig dig (.clk(clk), .rst_n(rst_n), .range(range), .bs(bs), .swap(swap),
                   .dout(dout), .done(done));

    // ------------------------------------------------------------------------
    // Reference window
    // ------------------------------------------------------------------------

    // Written from the definition: a box of N convolved with itself (sinc2),
    // then with a box of 2N (the average of 2N successive sinc2 outputs).

    longint fast_weights[0:4*FAST_N-3];
    longint precise_weights[0:4*PRECISE_N-3];

    task automatic make_weights(input int n, output longint total, output int length);
        longint triangle[0:2*PRECISE_N-2];
        longint window[0:4*PRECISE_N-3];

        for (int k = 0; k <= 2 * n - 2; k++) begin
            triangle[k] = 0;
            for (int i = 0; i < n; i++)
                if (k - i >= 0 && k - i < n)
                    triangle[k] += 1;
        end

        length = 4 * n - 2;
        total = 0;
        for (int m = 0; m < length; m++) begin
            window[m] = 0;
            for (int k = 0; k <= 2 * n - 2; k++)
                if (m - k >= 0 && m - k < 2 * n)
                    window[m] += triangle[k];
            total += window[m];
        end

        for (int m = 0; m < length; m++)
            if (n == FAST_N)
                fast_weights[m] = window[m];
            else
                precise_weights[m] = window[m];
    endtask

    // ------------------------------------------------------------------------
    // Records and counters
    // ------------------------------------------------------------------------

    int     failures = 0;
    int     unknown_outputs = 0;
    int     fast_words = 0;
    int     precise_words = 0;

    // cycle counts rising edges from the start, so cycle g runs from edge g
    // to edge g + 1. bits[g] is the decision made on edge g.
    int     cycle = -1;
    bit     bits[0:MAX_CYCLES];
    bit     swap_seen[0:MAX_CYCLES];
    bit     watching = 1'b0;

    // A segment starts on the first rising edge after reset is released or
    // after RANGE changes, and lasts until reset or the next segment's
    // restart edge, one edge after that segment's start.
    bit current_valid = 1'b0;
    bit current_from_reset = 1'b0;
    int current_origin = 0;
    bit current_precise = 1'b0;
    bit previous_valid = 1'b0;
    int previous_origin = 0;
    bit previous_precise = 1'b0;

    logic [23:0] expected_word = 24'd0;
    logic [23:0] held_word = 24'd0;
    bit          expected_swap = 1'b0;
    bit          pending_start = 1'b0;
    bit          pending_reset = 1'b0;

    task automatic fail(input string text);
        failures++;
        $display("FAIL cycle %0d: %s", cycle, text);
    endtask

    // ------------------------------------------------------------------------
    // Expected results
    // ------------------------------------------------------------------------

    function automatic bit previous_swap(input int g);
        int age;
        age = g - previous_origin;
        return age[6];
    endfunction

    function automatic int window_length(input bit precise);
        return precise ? 4 * PRECISE_N : 4 * FAST_N;
    endfunction

    // True when a full window of segment ends with the bit of cycle g - 1,
    // so that its word is due on edge g.
    function automatic bit result_due(input bit valid, input bit precise, input int origin,
                                      input int g);
        int span;
        int age;
        if (!valid)
            return 1'b0;
        span = window_length(precise);
        age = g - origin;
        return age >= span - 1 && (age - (span - 1)) % span == 0;
    endfunction

    function automatic logic [23:0] reference_word(input bit precise, input int g);
        longint total = 0;
        int first;
        int length;
        length = window_length(precise) - 2;
        first = g - length;
        for (int n = 0; n < length; n++)
            if (bits[first + n])
                total += precise ? precise_weights[n] : fast_weights[n];
        if (precise)
            total = total >> 1;
        else
            total = total << 8;
        return total > 24'hffffff ? 24'hffffff : total[23:0];
    endfunction

    // ------------------------------------------------------------------------
    // Edge bookkeeping
    // ------------------------------------------------------------------------

    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (pending_start) begin
            previous_valid <= current_valid;
            previous_origin <= current_origin;
            previous_precise <= current_precise;
            current_valid <= 1'b1;
            current_from_reset <= pending_reset;
            current_origin <= cycle + 1;
            current_precise <= range;
            pending_start <= 1'b0;
            pending_reset <= 1'b0;
        end
        if (cycle + 1 > MAX_CYCLES) begin
            $display("FAIL bench ran past %0d cycles", MAX_CYCLES);
            $finish;
        end
    end

    // ------------------------------------------------------------------------
    // Mid-cycle checks
    // ------------------------------------------------------------------------

    always @(negedge clk) begin
        bit due;
        bit precise;
        int age;

        if (watching) begin
            unknown_outputs += $isunknown(swap) + $isunknown(dout) + $isunknown(done);
            bits[cycle] = bs;
            swap_seen[cycle] = swap;

            if (!rst_n || !current_valid) begin
                expected_swap = 1'b0;
                if (done !== 1'b0)
                    fail("done during reset");
                if (!rst_n && dout !== 24'd0)
                    fail($sformatf("dout %h during reset", dout));
                else if (rst_n && dout !== held_word)
                    fail("dout changed without done");
            end else begin
                // SWAP is low in the segment's first cycle after reset and
                // from the restart edge on, then bit 6 of the cycle count
                age = cycle - current_origin;
                if (age >= 1 || current_from_reset)
                    expected_swap = age[6];
                else if (previous_valid)
                    expected_swap = previous_swap(cycle);
                if (swap !== expected_swap)
                    fail($sformatf("swap %b, expected %b", swap, expected_swap));

                if (current_origin < cycle) begin
                    due = result_due(current_valid, current_precise, current_origin, cycle);
                    precise = current_precise;
                end else begin
                    due = result_due(previous_valid, previous_precise, previous_origin, cycle);
                    precise = previous_precise;
                end
                if (due) begin
                    expected_word = reference_word(precise, cycle);
                    if (dout !== expected_word)
                        fail($sformatf("dout %h, expected %h", dout, expected_word));
                    if (precise)
                        precise_words++;
                    else
                        fast_words++;
                    $display("word on edge %0d: %s %h", cycle, precise ? "precise" : "fast",
                             expected_word);
                    if (done !== 1'b1)
                        fail("no done at the end of a full window");
                    if (swap_seen[cycle - window_length(precise) / 2] ===
                        swap_seen[cycle - window_length(precise) / 2 + 1])
                        fail("window not centred on a swap edge");
                end else begin
                    if (done !== 1'b0)
                        fail("done without a full window");
                    if (dout !== held_word)
                        fail("dout changed without done");
                end
            end
            held_word = dout;
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Every event lands a quarter cycle after a rising edge, clear of both edges.
    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        #(PERIOD_NS / 4.0);
    endtask

    task automatic release_reset();
        rst_n = 1'b1;
        pending_start = 1'b1;
        pending_reset = 1'b1;
    endtask

    task automatic assert_reset();
        rst_n = 1'b0;
        current_valid = 1'b0;
        previous_valid = 1'b0;
        pending_start = 1'b0;
    endtask

    task automatic set_range(input bit value);
        range = value;
        pending_start = 1'b1;
        pending_reset = 1'b0;
    endtask

    // Cycles from now until the next rising edge is edge E - 1 or edge E of
    // the running segment's next result, for changes of RANGE against the
    // end of a window.
    function automatic int cycles_to_result(input int offset);
        int span;
        int ahead;
        span = window_length(current_precise);
        ahead = (span - 1 - (cycle - current_origin) % span) % span;
        if (ahead + offset <= 0)
            ahead += span;
        return ahead + offset;
    endfunction

    longint fast_total;
    longint precise_total;
    int     fast_length;
    int     precise_length;

    initial begin
        make_weights(FAST_N, fast_total, fast_length);
        make_weights(PRECISE_N, precise_total, precise_length);
        if (fast_total != 64'd65536 || fast_length != 126)
            fail($sformatf("fast reference window totals %0d over %0d", fast_total, fast_length));
        if (precise_total != 64'd33554432 || precise_length != 1022)
            fail($sformatf("precise reference window totals %0d over %0d", precise_total,
                           precise_length));

        // Reset, fast mode
        #1 rst_n = 1'b0;
        #(PERIOD_NS / 4.0);
        watching = 1'b1;
        wait_cycles(3);
        release_reset();
        wait_cycles(4 * 128 + 40);

        // Fast to precise in mid-window, then back in mid-window
        set_range(1'b1);
        wait_cycles(2 * 1024 + 300);
        set_range(1'b0);
        wait_cycles(3 * 128 + 10);

        // Changes next to the end of a window: the first drops the window
        // whose last bit is taken on the restart edge, the second keeps the
        // window that ends on the sampling edge
        wait_cycles(cycles_to_result(-2));
        set_range(1'b1);
        wait_cycles(300);
        wait_cycles(cycles_to_result(-1));
        set_range(1'b0);
        wait_cycles(2 * 128 + 20);

        // Two changes close together
        set_range(1'b1);
        wait_cycles(5);
        set_range(1'b0);
        wait_cycles(2 * 128 + 20);

        // Reset in mid-conversion, RANGE raised during reset
        assert_reset();
        wait_cycles(1);
        range = 1'b1;
        wait_cycles(2);
        release_reset();
        wait_cycles(600);
        assert_reset();
        wait_cycles(2);
        release_reset();
        wait_cycles(2 * 1024 + 40);

        // Precise to fast, then reset in mid-window in fast mode
        set_range(1'b0);
        wait_cycles(2 * 128 + 70);
        assert_reset();
        wait_cycles(1);
        release_reset();
        wait_cycles(2 * 128 + 10);

        if (fast_words < MIN_FAST_WORDS || precise_words < MIN_PRECISE_WORDS)
            fail($sformatf("%0d fast and %0d precise words checked", fast_words, precise_words));
        $display("fast_words = %0d", fast_words);
        $display("precise_words = %0d", precise_words);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

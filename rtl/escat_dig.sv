// ============================================================================
// escat_dig.sv  Swap sequencer and sinc2 decimator
// ============================================================================

module escat_dig (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        range,
    input  logic        bs,
    output logic        swap,
    output logic [23:0] dout,
    output logic        done
);

    // ------------------------------------------------------------------------
    // Window shape
    // ------------------------------------------------------------------------

    // Every window is a sinc2 of ratio N averaged over 2N outputs (N = 32 in
    // fast mode, 256 in precise mode), 4N - 2 cycles long and followed by two
    // cycles of zero weight. Its weights are the double sum of a step that is
    // +1 in the first and last quarter of the 4N-cycle period and -1 in the
    // two middle ones, so slope and weight return to their start values at
    // the end of every period. cycle holds the index of the current CLK cycle.
    // BS then carries the bit decided on that cycle's opening edge, which the
    // next edge adds to the sum with the weight held in weight.

    logic [9:0]  cycle;
    logic signed [9:0] slope;
    logic [16:0] weight;
    logic [25:0] sum;
    logic        range_sampled;
    logic        precise;

    logic        restart;
    logic        rising;
    logic        last;
    logic [9:0]  cycle_next;
    logic signed [9:0] slope_next;
    logic [25:0] sum_next;
    logic [23:0] word;

    assign restart = range_sampled != precise;

    // A quarter index of 0 or 3 raises the slope
    assign rising = precise ? (cycle[9] == cycle[8]) : (cycle[6] == cycle[5]);

    // The bit taken at the next edge is the last of the window
    assign last = precise ? (cycle == 10'd1022) : (cycle[6:0] == 7'd126);

    assign cycle_next = cycle + 10'd1;
    assign slope_next = rising ? slope + 10'sd1 : slope - 10'sd1;

    assign sum_next = sum + (bs ? {9'd0, weight} : 26'd0);

    // ------------------------------------------------------------------------
    // Output scaling
    // ------------------------------------------------------------------------

    // Weights total 2^16 in fast mode and 2^25 in precise mode. A window of
    // ones reaches full scale, which is held at the largest word.

    assign word = precise ? (sum_next[25] ? 24'hffffff : sum_next[24:1])
                          : (sum_next[16] ? 24'hffffff : {sum_next[15:0], 8'd0});

    // ------------------------------------------------------------------------
    // Range sampling
    // ------------------------------------------------------------------------

    // One stage is enough, because a metastable sample has a whole 10 us
    // cycle to settle before restart acts on it.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            range_sampled <= 1'b0;
            precise       <= 1'b0;
        end else begin
            range_sampled <= range;
            precise       <= range_sampled;
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer and weight generator
    // ------------------------------------------------------------------------

    // In reset the counters stand at the cycle before cycle 0. A restart
    // loads the state that follows edge 1, so the new window starts with the
    // bit decided on the restart edge, and SWAP turns low on that same edge.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle  <= 10'h3ff;
            slope  <= -10'sd1;
            weight <= 17'd0;
            swap   <= 1'b0;
        end else if (restart) begin
            cycle  <= 10'd1;
            slope  <= 10'sd1;
            weight <= 17'd1;
            swap   <= 1'b0;
        end else begin
            cycle  <= cycle_next;
            slope  <= slope_next;
            weight <= weight + {{7{slope_next[9]}}, slope_next};
            swap   <= cycle_next[6];
        end
    end

    // ------------------------------------------------------------------------
    // Window sum and result
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum  <= 26'd0;
            dout <= 24'd0;
            done <= 1'b0;
        end else if (restart) begin
            sum  <= 26'd0;
            done <= 1'b0;
        end else if (last) begin
            sum  <= 26'd0;
            dout <= word;
            done <= 1'b1;
        end else begin
            sum  <= sum_next;
            done <= 1'b0;
        end
    end

endmodule

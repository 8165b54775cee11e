// ============================================================================
// model_count_top.sv  Modulator model counted over fast-mode cycles
// ============================================================================
//
// The stimulus of the agreement deck: reset released 3 us before the first
// counted CLK edge and SWAP raised with the edge that opens cycle 64.
// Plusargs: +params=FILE (the model's), +cycles=N.

`timescale 1ns/1ps

module model_count_top;

    localparam real HALF_NS    = 5000.0;
    localparam real RELEASE_NS = 7000.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic swap = 1'b0;
    logic bs;
    int   cycles, count, edges;
    real  out1_first;

    escat_modulator modulator (.clk(clk), .rst_n(rst_n), .swap(swap), .bs(bs));

    always #(HALF_NS) clk = ~clk;

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_count_top: no +cycles=N");
        count = 0;
        edges = 0;
        #(RELEASE_NS) rst_n = 1'b1;
    end

    // The model decides on the rising edge and holds BS for the cycle, so
    // the middle of a cycle reads its bit and OUT1 at its opening decision.
    always @(posedge clk) if (rst_n) begin
        if (edges == cycles / 2) swap = 1'b1;
        edges = edges + 1;
        #(HALF_NS);
        if (edges == 1) out1_first = modulator.v1_strobe;
        if (edges <= cycles) count = count + (bs === 1'b1);
        if (edges == cycles + 1) begin
            $display("count %0d", count);
            $display("out1_step %.9e", modulator.v1_strobe - out1_first);
            $finish;
        end
    end

endmodule

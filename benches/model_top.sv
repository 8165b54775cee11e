// ============================================================================
// model_top.sv  Modulator model and decimator, words to the log
// ============================================================================
//
// Plusargs: +params=FILE (the model's), +range=0|1, +words=N, and optionally
// +noise=FILE, +start_v1=V, +start_v2=V (read by the model).

`timescale 1ns/1ps

module model_top;

    localparam real HALF_NS    = 5000.0;     // 100 kHz
    localparam real RELEASE_NS = 7000.0;     // 3 us before a rising edge, as in the conversion bench

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        range_pin;
    logic        bs, bs_pin, swap, done;
    logic [23:0] dout;
    int          words, taken, limit;

    escat_modulator modulator (.clk(clk), .rst_n(rst_n), .swap(swap), .bs(bs));

    // BS reaches the decimator after the comparator's and shifter's delay
    assign #20 bs_pin = bs;

    escat_dig dig (.clk(clk), .rst_n(rst_n), .range(range_pin), .bs(bs_pin),
                   .swap(swap), .dout(dout), .done(done));

    always #(HALF_NS) clk = ~clk;

    initial begin
        int range_value;
        if (!$value$plusargs("range=%d", range_value)) $fatal(1, "model_top: no +range=0|1");
        if (!$value$plusargs("words=%d", words)) $fatal(1, "model_top: no +words=N");
        range_pin = range_value[0];
        limit = (words + 2) * (range_pin ? 1024 : 128);
        taken = 0;
        #(RELEASE_NS) rst_n = 1'b1;
    end

    always @(posedge clk) begin
        if (rst_n && done === 1'b1) begin
            $display("word %0d %0d", taken, dout);
            taken = taken + 1;
            if (taken == words) $finish;
        end
        if (rst_n && $realtime > RELEASE_NS + 2.0 * HALF_NS * limit) begin
            $display("error: %0d of %0d words after %0d cycles", taken, words, limit);
            $finish;
        end
    end

endmodule

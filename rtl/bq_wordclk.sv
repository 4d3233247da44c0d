// Lane word clock

module bq_wordclk (
    input  logic clk_1g6,
    input  logic rst_n,
    output logic rst_sync_n,
    output logic clk_word,
    output logic byte_sel
);

    logic rst_meta_n;
    logic phase;

    // Synchronise reset release to clk_1g6
    always_ff @(posedge clk_1g6 or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end
    end

    // Divide by two, once for the whole lane
    always_ff @(posedge clk_1g6 or negedge rst_sync_n) begin
        if (!rst_sync_n)
            phase <= 1'b0;
        else
            phase <= ~phase;
    end

    // Words are launched on the rising edge of clk_word, and every pin loads them
    // one clk_1g6 cycle later, while byte_sel is high. A divider per pin would lose
    // that relation whenever its reset landed in the other clk_1g6 cycle.
    assign clk_word = phase;
    assign byte_sel = phase;

endmodule

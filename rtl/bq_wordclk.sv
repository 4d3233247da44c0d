// Lane word clock

module bq_wordclk (
    input  logic clk_1g6,
    input  logic rst_n,
    output logic rst_sync_n,
    output logic clk_word,
    output logic byte_sel
);

    logic rst_meta_n;
    logic phase_n;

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

    // Divide by two, once for the whole lane. The register holds the word clock inverted,
    // so that the gate after it is an inverter, which no buffer removal takes out.
    always_ff @(posedge clk_1g6 or negedge rst_sync_n) begin
        if (!rst_sync_n)
            phase_n <= 1'b1;
        else
            phase_n <= ~phase_n;
    end

    // The word clock leaves the divider through a gate of its own, where the flow creates the
    // generated clock: a generated clock on the register's own output stops the tree builder.
    // Synthesis gets the kit's cell by name; simulation gets its function.
`ifdef SYNTHESIS
    INVx4_ASAP7_75t_R word_gate (.A(phase_n), .Y(clk_word));
`else
    assign clk_word = ~phase_n;
`endif

    // The byte select of the ten 2:1 stages has a register of its own with the same reset,
    // so it is data and never part of the word clock's net. Words are launched on the rising
    // edge of clk_word, and every pin loads them one clk_1g6 cycle later, while byte_sel is
    // high. A divider per pin would lose that relation whenever its reset landed in the other
    // clk_1g6 cycle.
    always_ff @(posedge clk_1g6 or negedge rst_sync_n) begin
        if (!rst_sync_n)
            byte_sel <= 1'b0;
        else
            byte_sel <= ~byte_sel;
    end

endmodule

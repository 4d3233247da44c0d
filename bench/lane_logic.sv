// Lane logic for mixed-signal benches

`timescale 1ps/1ps

module lane_logic (
    input  logic [1:0]  bench_in,
    output logic [23:0] bench_out
);

    logic clk_1g6, rst_n;
    logic clk_word;
    logic enable_pending;
    logic [7:0]  reg_rdata;
    logic [79:0] d8;
    logic [39:0] post_weight;
    logic [5:0]  zq_code, trim;
    logic cal, zq_clk, zq_swap, zq_half, ready, fail;

    // Split the bench vectors; d_cosim lists the most significant bit first
    assign clk_1g6 = bench_in[1];
    assign rst_n = bench_in[0];
    assign bench_out = {d8[79:72], d8[71:64], d8[7:0]};

    // Write prbs_enable on the first word clock
    // The flag is set by reset level on clk_1g6, which runs during reset, because a
    // reset edge at time zero can come before the simulator arms an edge-triggered flop.
    // It clears one clk_1g6 cycle after clk_word first rises, so exactly one write is seen.
    always_ff @(posedge clk_1g6) begin
        if (!rst_n)
            enable_pending <= 1'b1;
        else if (clk_word)
            enable_pending <= 1'b0;
    end

    bq_logic lane (
        .clk_1g6(clk_1g6), .rst_n(rst_n),
        .reg_addr(6'h00), .reg_wdata(8'h02), .reg_write(enable_pending),
        .user_word(128'd0), .check_word(128'd0), .trim_sense(1'b0), .zq_out(1'b0),
        .reg_rdata(reg_rdata), .clk_word(clk_word), .d8(d8), .zq_code(zq_code),
        .post_weight(post_weight), .trim(trim), .cal(cal), .zq_clk(zq_clk), .zq_swap(zq_swap),
        .zq_half(zq_half), .ready(ready), .fail(fail)
    );

endmodule

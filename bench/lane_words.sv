// Lane word source for mixed-signal benches

`timescale 1ps/1ps

module lane_words (
    input  logic [1:0]  bench_in,
    output logic [23:0] bench_out
);

    logic clk_1g6, rst_n;
    logic rst_sync_n, clk_word, byte_sel;
    logic [6:0]  prbs_state;
    logic [15:0] word_dq, word_dqs_t, word_dqs_c;
    logic [7:0]  d8_dq, d8_dqs_t, d8_dqs_c;

    // Split the bench vectors; d_cosim lists the most significant bit first
    assign clk_1g6 = bench_in[1];
    assign rst_n = bench_in[0];
    assign bench_out = {d8_dqs_c, d8_dqs_t, d8_dq};

    bq_wordclk wordclk (
        .clk_1g6(clk_1g6), .rst_n(rst_n), .rst_sync_n(rst_sync_n),
        .clk_word(clk_word), .byte_sel(byte_sel)
    );

    // Step PRBS7 sixteen times, first bit into bit 0
    function automatic logic [22:0] prbs7_word(input logic [6:0] state);
        logic [6:0]  s;
        logic [15:0] bits;
        logic        b;
        s = state;
        for (int i = 0; i < 16; i++) begin
            b = s[6] ^ s[5];
            s = {s[5:0], b};
            bits[i] = b;
        end
        return {s, bits};
    endfunction

    // Launch words on clk_word
    always_ff @(posedge clk_word or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            prbs_state <= 7'h7F;
            word_dq    <= 16'h0000;
            word_dqs_t <= 16'h0000;
            word_dqs_c <= 16'h0000;
        end else begin
            {prbs_state, word_dq} <= prbs7_word(prbs_state);
            word_dqs_t <= 16'hAAAA;
            word_dqs_c <= 16'h5555;
        end
    end

    bq_ser16to8 ser_dq (
        .clk_1g6(clk_1g6), .rst_n(rst_sync_n), .byte_sel(byte_sel), .word(word_dq), .d8(d8_dq)
    );
    bq_ser16to8 ser_dqs_t (
        .clk_1g6(clk_1g6), .rst_n(rst_sync_n), .byte_sel(byte_sel), .word(word_dqs_t), .d8(d8_dqs_t)
    );
    bq_ser16to8 ser_dqs_c (
        .clk_1g6(clk_1g6), .rst_n(rst_sync_n), .byte_sel(byte_sel), .word(word_dqs_c), .d8(d8_dqs_c)
    );

endmodule

// Lane logic top

module bq_logic (
    input  logic         clk_1g6,
    input  logic         rst_n,
    input  logic [5:0]   reg_addr,
    input  logic [7:0]   reg_wdata,
    input  logic         reg_write,
    input  logic [127:0] user_word,
    input  logic [127:0] check_word,
    input  logic         trim_sense,
    input  logic         zq_out,
    output logic [7:0]   reg_rdata,
    output logic         clk_word,
    output logic [79:0]  d8,
    output logic [5:0]   zq_code,
    output logic [39:0]  post_weight,
    output logic [5:0]   trim,
    output logic         cal,
    output logic         zq_clk,
    output logic         zq_swap,
    output logic         zq_half,
    output logic [5:0]   rx_delay_code,
    output logic [5:0]   vref_code,
    output logic         read_mode,
    output logic         ready,
    output logic         fail
);

    logic         rst_sync_n, byte_sel;
    logic [127:0] dq_word;
    logic [15:0]  dqs_t_word, dqs_c_word;
    logic [159:0] pin_word;

    bq_wordclk wordclk (
        .clk_1g6(clk_1g6), .rst_n(rst_n), .rst_sync_n(rst_sync_n),
        .clk_word(clk_word), .byte_sel(byte_sel)
    );

    bq_ctrl ctrl (
        .clk_word(clk_word), .rst_n(rst_sync_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
        .user_word(user_word), .dq_word(dq_word), .dqs_t_word(dqs_t_word), .dqs_c_word(dqs_c_word),
        .check_word(check_word), .zq_code(zq_code), .post_weight(post_weight), .trim(trim), .cal(cal),
        .trim_sense(trim_sense), .zq_clk(zq_clk), .zq_swap(zq_swap), .zq_half(zq_half), .zq_out(zq_out),
        .rx_delay_code(rx_delay_code), .vref_code(vref_code), .read_mode(read_mode),
        .ready(ready), .fail(fail)
    );

    // Pins 0 to 7 are DQ0 to DQ7, 8 is DQS_t and 9 is DQS_c
    assign pin_word = {dqs_c_word, dqs_t_word, dq_word};

    for (genvar k = 0; k < 10; k++) begin : pin
        bq_ser16to8 ser (
            .clk_1g6(clk_1g6), .rst_n(rst_sync_n), .byte_sel(byte_sel),
            .word(pin_word[16*k +: 16]), .d8(d8[8*k +: 8])
        );
    end

endmodule

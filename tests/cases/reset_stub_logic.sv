// Lane logic stand-in with two unknown outputs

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

    logic held;

    // Leave one flop without a reset
    always_ff @(posedge clk_1g6)
        held <= held;

    assign reg_rdata = 8'h00;
    assign clk_word = 1'b0;
    assign d8 = {9'd0, 1'bz, 70'd0};
    assign zq_code = 6'd30;
    assign post_weight = 40'd0;
    assign trim = {3'd0, held, 2'd0};
    assign {cal, zq_clk, zq_swap, zq_half, ready, fail} = 6'd0;
    assign rx_delay_code = 6'd32;
    assign vref_code = 6'd36;
    assign read_mode = 1'b0;

endmodule

// Word to byte 2:1 stage

module bq_ser16to8 (
    input  logic        clk_1g6,
    input  logic        rst_n,
    input  logic        byte_sel,
    input  logic [15:0] word,
    output logic [7:0]  d8
);

    logic [7:0] high_byte;

    // Send the low byte, then hold the high byte for the next cycle
    always_ff @(posedge clk_1g6 or negedge rst_n) begin
        if (!rst_n) begin
            d8        <= 8'h00;
            high_byte <= 8'h00;
        end else if (byte_sel) begin
            d8        <= word[7:0];
            high_byte <= word[15:8];
        end else begin
            d8 <= high_byte;
        end
    end

endmodule

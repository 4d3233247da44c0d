// Input synchroniser with a stability count

module bq_sync #(
    parameter int STABLE = 2
) (
    input  logic clk_word,
    input  logic rst_n,
    input  logic in,
    input  logic restart,
    output logic value,
    output logic stable
);

    localparam int RUN_WIDTH = $clog2(STABLE + 1);

    logic [1:0] sync;
    logic [RUN_WIDTH-1:0] run;

    // Two flops into the word clock
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], in};
    end

    // Count equal samples since the last restart or change
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            run   <= '0;
            value <= 1'b0;
        end else if (restart) begin
            run <= '0;
        end else if (run == 0 || sync[1] != value) begin
            run   <= RUN_WIDTH'(1);
            value <= sync[1];
        end else if (run != RUN_WIDTH'(STABLE)) begin
            run <= run + 1'b1;
        end
    end

    assign stable = (run == RUN_WIDTH'(STABLE));

endmodule

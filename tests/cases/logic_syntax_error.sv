// Lane logic top with a missing semicolon

module bq_logic (
    input  logic clk_1g6,
    output logic ready
);

    assign ready = clk_1g6

endmodule

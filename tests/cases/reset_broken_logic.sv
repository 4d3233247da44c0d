// Lane logic stand-in that does not compile

module bq_logic (input logic clk_1g6

endmodule

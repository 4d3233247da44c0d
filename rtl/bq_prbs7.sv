// PRBS7 word step

module bq_prbs7 (
    input  logic [6:0]  state,
    output logic [6:0]  next_state,
    output logic [15:0] bits
);

    logic [6:0] chain [17];

    // Step x^7 + x^6 + 1 sixteen times, first bit into bit 0
    assign chain[0] = state;
    for (genvar i = 0; i < 16; i++) begin : step
        assign bits[i] = chain[i][6] ^ chain[i][5];
        assign chain[i + 1] = {chain[i][5:0], bits[i]};
    end
    assign next_state = chain[16];

endmodule

// PRBS7 checker for one pin

module bq_prbs7_check (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        clear,
    input  logic [15:0] word,
    output logic        locked,
    output logic [15:0] error_count
);

    logic [6:0]  history;
    logic [6:0]  reference, reference_next;
    logic [15:0] expected;
    logic [22:0] stream;
    logic [15:0] self_errors;
    logic [4:0]  errors;
    logic [16:0] count_sum;
    logic        confirmed;

    // Predict each bit from the two received bits seven and six places back
    assign stream = {word, history[0], history[1], history[2], history[3], history[4], history[5], history[6]};
    always_comb begin
        for (int i = 0; i < 16; i++)
            self_errors[i] = word[i] ^ stream[i] ^ stream[i + 1];
    end

    // Compare against the free-running reference while locked
    bq_prbs7 step (.state(reference), .next_state(reference_next), .bits(expected));

    always_comb begin
        errors = '0;
        for (int i = 0; i < 16; i++)
            errors = errors + 5'(expected[i] ^ word[i]);
    end

    assign count_sum = {1'b0, error_count} + 17'(errors);

    // Lock, count and relock
    // A seed of zeros is refused because idle words would then match forever. The
    // seed must be followed by two clean words, 32 bits, before the checker locks.
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            history     <= '0;
            reference   <= '0;
            confirmed   <= 1'b0;
            locked      <= 1'b0;
            error_count <= '0;
        end else if (clear) begin
            history     <= '0;
            reference   <= '0;
            confirmed   <= 1'b0;
            locked      <= 1'b0;
            error_count <= '0;
        end else begin
            history <= {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};
            if (locked) begin
                reference   <= reference_next;
                error_count <= count_sum[16] ? 16'hFFFF : count_sum[15:0];
                if (errors >= 5'd4) begin
                    locked    <= 1'b0;
                    confirmed <= 1'b0;
                end
            end else if (history != 7'd0 && self_errors == 16'd0) begin
                confirmed <= 1'b1;
                if (confirmed) begin
                    locked    <= 1'b1;
                    reference <= {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};
                end
            end else begin
                confirmed <= 1'b0;
            end
        end
    end

endmodule

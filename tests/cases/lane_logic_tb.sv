// Lane logic against the lane word source

`timescale 1ps/1ps

module lane_logic_tb;

    localparam int BYTES = 640;

    logic clk_1g6 = 1'b0;
    logic rst_n;
    logic [23:0] words_out, logic_out;
    logic [8*BYTES-1:0] words_bits, logic_bits;
    int words_start, logic_start, compared, errors, strobe_errors, unknown;

    lane_words words (.bench_in({clk_1g6, rst_n}), .bench_out(words_out));
    lane_logic logic_lane (.bench_in({clk_1g6, rst_n}), .bench_out(logic_out));

    always #312 clk_1g6 = ~clk_1g6;

    initial begin
        // Start from reset low, as the bench bridge does
        #1 rst_n = 1'b0;
        #2000 rst_n = 1'b1;
        $display("reset released");

        // Record the DQ0 bytes of both, first bit first
        errors = 0;
        strobe_errors = 0;
        unknown = 0;
        for (int n = 0; n < BYTES; n++) begin
            @(posedge clk_1g6);
            #100;
            if ($isunknown(logic_out))
                unknown++;
            if (logic_out[23:8] !== words_out[23:8])
                strobe_errors++;
            words_bits[8*n +: 8] = words_out[7:0];
            logic_bits[8*n +: 8] = logic_out[7:0];
        end
        $display("recorded %0d bytes", BYTES);

        // Compare the streams from the first one of each
        words_start = -1;
        logic_start = -1;
        for (int i = 8 * BYTES - 1; i >= 0; i--) begin
            if (words_bits[i] === 1'b1)
                words_start = i;
            if (logic_bits[i] === 1'b1)
                logic_start = i;
        end
        compared = 0;
        if (words_start >= 0 && logic_start >= 0)
            for (int i = 0; logic_start + i < 8 * BYTES && words_start + i < 8 * BYTES; i++) begin
                if (logic_bits[logic_start + i] !== words_bits[words_start + i])
                    errors++;
                compared++;
            end
        $display("DQ0 starts at bit %0d from lane_words and %0d from lane_logic", words_start, logic_start);
        $display("compared %0d bits, %0d differ, %0d strobe bytes differ, %0d unknown bytes",
                 compared, errors, strobe_errors, unknown);
        if (compared >= 4000 && errors == 0 && strobe_errors == 0 && unknown == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule

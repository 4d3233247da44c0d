// Two-pin 2:1 stage testbench

`timescale 1ps/1fs

module ser16to8_tb;

    localparam real PERIOD = 625.0;
    localparam int  WORDS  = 48;

    logic clk_1g6 = 1'b0;
    logic rst_n, rst_raw0_n, rst_raw1_n;
    logic rst_pin0_n, rst_pin1_n;
    logic split_reset = 1'b0;

    logic rst_sync_n, clk_word, byte_sel;
    logic [6:0]  index;
    logic [15:0] word0, word1;
    logic [7:0]  d8_0, d8_1;

    bq_wordclk wordclk (
        .clk_1g6(clk_1g6), .rst_n(rst_n), .rst_sync_n(rst_sync_n),
        .clk_word(clk_word), .byte_sel(byte_sel)
    );

    // Pin resets from the lane, or raw ones straddling a clock edge
    assign rst_pin0_n = split_reset ? rst_raw0_n : rst_sync_n;
    assign rst_pin1_n = split_reset ? rst_raw1_n : rst_sync_n;

    bq_ser16to8 pin0 (
        .clk_1g6(clk_1g6), .rst_n(rst_pin0_n), .byte_sel(byte_sel), .word(word0), .d8(d8_0)
    );
    bq_ser16to8 pin1 (
        .clk_1g6(clk_1g6), .rst_n(rst_pin1_n), .byte_sel(byte_sel), .word(word1), .d8(d8_1)
    );

    always #(PERIOD / 2) clk_1g6 = ~clk_1g6;

    // Number the words on clk_word; a byte carries its word index and which half it is
    always_ff @(posedge clk_word or negedge rst_sync_n) begin
        if (!rst_sync_n)
            index <= 7'd1;
        else
            index <= index + 7'd1;
    end

    assign word0 = {index, 1'b1, index, 1'b0};
    assign word1 = ~word0;

    // Watch for unknowns after the first reset
    int unknowns = 0;
    always @(clk_1g6) begin
        if ($realtime > 1.0 && (^{d8_0, d8_1, clk_word, byte_sel, rst_sync_n}) === 1'bx) begin
            if (unknowns < 5)
                $display("FAIL unknown output at %t", $realtime);
            unknowns++;
        end
    end

    int errors = 0;
    int checked = 0;

    task automatic fail(input string text);
        if (errors < 10)
            $display("FAIL %s at %t (pin0 %h, pin1 %h)", text, $realtime, d8_0, d8_1);
        errors++;
    endtask

    initial begin
        string mode;
        real release_at;
        bit started;
        bit expect_low_first;
        logic [6:0] last_index;
        logic last_half;

        // Assert reset with an edge, since the flops reset on negedge
        $timeformat(-12, 1, " ps", 0);
        rst_n = 1'b0;
        rst_raw0_n = 1'b0;
        rst_raw1_n = 1'b0;

        if (!$value$plusargs("case=%s", mode))
            mode = "early";
        expect_low_first = 1'b1;

        // Release reset at the chosen phase
        if (mode == "early") begin
            release_at = 8 * PERIOD + 100.0;
        end else if (mode == "late") begin
            release_at = 9 * PERIOD + 100.0;
        end else if (mode == "split") begin
            split_reset = 1'b1;
            release_at = 8.5 * PERIOD - 20.0;
        end else begin
            $display("FAIL unknown case %s", mode);
            $finish;
        end
        $display("case %s: rst_n released at %0.1f ps", mode, release_at);

        #(release_at);
        rst_n = 1'b1;
        rst_raw0_n = 1'b1;
        if (split_reset) begin
            #40.0;
            rst_raw1_n = 1'b1;
        end

        // Sample both pins mid-cycle
        @(posedge clk_1g6);
        started = 1'b0;
        repeat (2 * WORDS + 8) begin
            @(posedge clk_1g6);
            #(PERIOD / 4);
            if (d8_1 != ~d8_0 && (started || d8_0 != 8'h00 || d8_1 != 8'h00))
                fail("pins out of step");
            if (!started) begin
                if (d8_0 == 8'h00 && d8_1 == 8'h00)
                    continue;
                started = 1'b1;
                if (d8_0[0] != (expect_low_first ? 1'b0 : 1'b1))
                    fail("first byte is not the low byte");
            end else if (last_half == 1'b0) begin
                if (d8_0[0] != 1'b1 || d8_0[7:1] != last_index)
                    fail("high byte does not follow its low byte");
            end else begin
                if (d8_0[0] != 1'b0 || d8_0[7:1] != last_index + 7'd1)
                    fail("low byte of the next word missing");
            end
            last_half = d8_0[0];
            last_index = d8_0[7:1];
            checked++;
        end

        if (checked < 2 * WORDS)
            fail("too few bytes checked");
        $display("case %s: %0d bytes checked, %0d errors, %0d unknowns", mode, checked, errors, unknowns);
        if (errors == 0 && unknowns == 0)
            $display("PASS");
        $finish;
    end

endmodule

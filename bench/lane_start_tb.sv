// Lane word source start-up

`timescale 1ps/1ps

module lane_start_tb;

    logic clk_1g6 = 1'b0;
    logic rst_n = 1'b0;
    logic [23:0] bench_out;
    longint release_ps;

    `WORD_SOURCE words (.bench_in({clk_1g6, rst_n}), .bench_out(bench_out));

    // Clock as the lane source makes it, rising edges at 625 ps steps from 0
    always begin
        clk_1g6 = 1'b1;
        #312;
        clk_1g6 = 1'b0;
        #313;
    end

    // Release reset, then report the clock edge of the first DQ byte that is not zero
    initial begin
        if (!$value$plusargs("release_ps=%d", release_ps)) begin
            $display("lane_start_tb: no +release_ps given");
            $finish;
        end
        #(release_ps);
        rst_n = 1'b1;
        repeat (256) begin
            @(posedge clk_1g6);
            #1;
            if (bench_out[7:0] != 8'h00) begin
                $display("first_byte_ps = %0d", $time - 1);
                $finish;
            end
        end
        $display("lane_start_tb: the DQ byte stayed zero for 256 clocks");
        $finish;
    end

endmodule

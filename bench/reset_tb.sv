// Reset test of the lane logic

`timescale 1ps/1ps

module reset_tb;

    localparam int OUTPUT_BITS = 160;

    logic         clk_1g6 = 1'b0;
    logic         rst_n = 1'b1;
    logic [5:0]   reg_addr = 6'h01;
    logic [7:0]   reg_wdata = 8'h00;
    logic         reg_write = 1'b0;
    logic [127:0] user_word = {8{16'hC3A5}};
    logic [127:0] check_word = {8{16'h5A3C}};
    logic         trim_sense = 1'b0;
    logic         zq_out = 1'b0;

    logic [7:0]  reg_rdata;
    logic        clk_word;
    logic [79:0] d8;
    logic [5:0]  zq_code, trim;
    logic [39:0] post_weight;
    logic        cal, zq_clk, zq_swap, zq_half, ready, fail;
    logic [5:0]  rx_delay_code, vref_code;
    logic        read_mode;

    logic [OUTPUT_BITS-1:0] outputs, unknown;
    int count;

    bq_logic dut (
        .clk_1g6(clk_1g6), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_write(reg_write), .user_word(user_word), .check_word(check_word),
        .trim_sense(trim_sense), .zq_out(zq_out), .reg_rdata(reg_rdata), .clk_word(clk_word),
        .d8(d8), .zq_code(zq_code), .post_weight(post_weight), .trim(trim), .cal(cal),
        .zq_clk(zq_clk), .zq_swap(zq_swap), .zq_half(zq_half), .rx_delay_code(rx_delay_code),
        .vref_code(vref_code), .read_mode(read_mode), .ready(ready), .fail(fail)
    );

    always #312 clk_1g6 = ~clk_1g6;

    // Every output bit, in the order of the name table below
    assign outputs = {read_mode, vref_code, rx_delay_code, fail, ready, zq_half, zq_swap, zq_clk, cal, trim,
                      post_weight, zq_code, d8, clk_word, reg_rdata};

    function automatic string bit_name(input int index);
        if (index < 8)   return $sformatf("reg_rdata[%0d]", index);
        if (index < 9)   return "clk_word";
        if (index < 89)  return $sformatf("d8[%0d]", index - 9);
        if (index < 95)  return $sformatf("zq_code[%0d]", index - 89);
        if (index < 135) return $sformatf("post_weight[%0d]", index - 95);
        if (index < 141) return $sformatf("trim[%0d]", index - 135);
        if (index < 147) begin
            case (index)
                141: return "cal";
                142: return "zq_clk";
                143: return "zq_swap";
                144: return "zq_half";
                145: return "ready";
                default: return "fail";
            endcase
        end
        if (index < 153) return $sformatf("rx_delay_code[%0d]", index - 147);
        if (index < 159) return $sformatf("vref_code[%0d]", index - 153);
        return "read_mode";
    endfunction

    // Note every bit that is x or z now
    task automatic sample(input string moment);
        int found;
        found = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if ($isunknown(outputs[i])) begin
                unknown[i] = 1'b1;
                found++;
            end
        $display("%s: %0d unknown output bits", moment, found);
    endtask

    initial begin
        unknown = '0;

        // Run the clock with the state unknown, then assert reset between edges
        $display("clocking with reset high and the state unknown");
        repeat (4) @(posedge clk_1g6);
        #150 rst_n = 1'b0;
        repeat (12) @(posedge clk_1g6);
        #1 sample("in reset");

        // Release away from an edge and let the word clock run
        #150 rst_n = 1'b1;
        $display("reset released");
        repeat (64) @(posedge clk_1g6);
        #1 sample("32 word clocks after release");

        count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (unknown[i]) begin
                $display("unknown %s", bit_name(i));
                count++;
            end
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule

// Bring-up, registers and checkers against ideal comparators

`timescale 1ps/1ps

module ctrl_tb;

    logic         clk_1g6 = 1'b0;
    logic         rst_n;
    logic [5:0]   reg_addr = 6'h00;
    logic [7:0]   reg_wdata = 8'h00;
    logic         reg_write = 1'b0;
    logic [127:0] user_word = '0;
    logic [127:0] check_word;
    logic         trim_sense = 1'b0;
    logic         zq_out = 1'b0;

    logic [7:0]  reg_rdata;
    logic        clk_word;
    logic [79:0] d8;
    logic [5:0]  zq_code, trim;
    logic [39:0] post_weight;
    logic        cal, zq_clk, zq_swap, zq_half, ready, fail;

    bq_logic dut (
        .clk_1g6(clk_1g6), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_write(reg_write), .user_word(user_word), .check_word(check_word),
        .trim_sense(trim_sense), .zq_out(zq_out), .reg_rdata(reg_rdata), .clk_word(clk_word),
        .d8(d8), .zq_code(zq_code), .post_weight(post_weight), .trim(trim), .cal(cal),
        .zq_clk(zq_clk), .zq_swap(zq_swap), .zq_half(zq_half), .ready(ready), .fail(fail)
    );

    always #312 clk_1g6 = ~clk_1g6;

    // Ideal comparators: the op-amp balances at a real trim code, 50 ohm at a real slice count
    localparam int SENSE_NORMAL = 0, SENSE_HIGH = 1, SENSE_LOW = 2, SENSE_CHATTER = 3, ZQ_CHATTER = 4;
    real balance, n_real, zq_shift;
    int  mode;
    int  failures = 0;

    always @(negedge clk_word) begin
        int signed code;
        code = trim[5] ? -int'(trim[4:0]) : int'(trim[4:0]);
        case (mode)
            SENSE_HIGH:    trim_sense <= 1'b1;
            SENSE_LOW:     trim_sense <= 1'b0;
            SENSE_CHATTER: trim_sense <= ~trim_sense;
            default:       trim_sense <= code < balance;
        endcase
    end

    // The comparator offset moves the two searches in opposite directions
    always @(posedge zq_clk) begin
        real leg;
        logic weaker;
        leg = zq_code - (zq_half ? 0.5 : 0.0);
        weaker = leg < n_real + (zq_swap ? -zq_shift : zq_shift);
        #100 zq_out = zq_swap ? weaker : ~weaker;
    end

    always @(posedge clk_word)
        if (mode == ZQ_CHATTER && zq_half)
            zq_out <= ~zq_out;

    // Loop the DQ words back three words late, with planted errors
    logic [127:0] delay1, delay2, delay3, plant = '0;
    always @(posedge clk_word) begin
        delay1 <= dut.dq_word;
        delay2 <= delay1;
        delay3 <= delay2;
    end
    assign check_word = delay3 ^ plant;

    int cal_clocks;
    always @(posedge clk_word)
        if (cal)
            cal_clocks++;

    task automatic write(input logic [5:0] address, input logic [7:0] data);
        @(posedge clk_word);
        #10 reg_addr = address; reg_wdata = data; reg_write = 1'b1;
        @(posedge clk_word);
        #10 reg_write = 1'b0;
    endtask

    task automatic read(input logic [5:0] address, output logic [7:0] data);
        @(posedge clk_word);
        #10 reg_addr = address;
        @(posedge clk_word);
        #10 data = reg_rdata;
    endtask

    task automatic expect_equal(input string name, input int got, input int want);
        if (got != want) begin
            $display("FAIL %s: %0d, expected %0d", name, got, want);
            failures++;
        end
    endtask

    // Run one bring-up and check the status, codes and cal length
    task automatic bring_up(input string name, input real trim_balance, input real slices, input real shift,
                            input int sense_mode, input int want_cause, input int want_zq, input int want_trim);
        logic [7:0] status, code, trim_read;
        int clocks;
        balance = trim_balance;
        n_real = slices;
        zq_shift = shift;
        mode = sense_mode;
        cal_clocks = 0;
        clocks = 0;
        write(6'h00, 8'h01);
        while (!ready && !fail && clocks < 4000) begin
            @(posedge clk_word);
            clocks++;
        end
        read(6'h01, status);
        read(6'h02, code);
        read(6'h03, trim_read);
        $display("case %s: status %02h zq_code %0d trim %02h cal %0d clocks %0d", name, status, code,
                 trim_read, cal_clocks, clocks);
        expect_equal({name, " ready"}, status[0], want_cause == 0);
        expect_equal({name, " fail"}, status[1], want_cause != 0);
        expect_equal({name, " busy"}, status[2], 0);
        expect_equal({name, " cause"}, status[5:3], want_cause);
        expect_equal({name, " zq_code"}, code, want_zq);
        expect_equal({name, " trim"}, trim_read, want_trim);
        if (want_cause == 0 || want_cause == 2)
            expect_equal({name, " cal clocks"}, cal_clocks, 480);
    endtask

    logic [7:0] value, low, high;

    initial begin
        #1 rst_n = 1'b0;
        #3000 rst_n = 1'b1;
        $display("reset released");

        // Codes found within half a step
        bring_up("tt", 5.4, 30.2, 0.0, SENSE_NORMAL, 0, 30, 6'h05);
        bring_up("ss", -7.6, 39.78, 0.0, SENSE_NORMAL, 0, 40, 6'h27);
        bring_up("ff", 0.3, 22.6, 0.0, SENSE_NORMAL, 0, 23, 6'h00);
        bring_up("offset", 2.4, 30.3, 0.4, SENSE_NORMAL, 0, 31, 6'h02);
        bring_up("trim_inside", 30.9, 30.0, 0.0, SENSE_NORMAL, 0, 30, 6'h1E);

        // Trim beyond range, stuck and chattering inputs
        bring_up("trim_above", 31.5, 30.0, 0.0, SENSE_NORMAL, 1, 30, 6'h00);
        bring_up("trim_below", -31.5, 30.0, 0.0, SENSE_NORMAL, 1, 30, 6'h00);
        bring_up("sense_high", 0.0, 30.0, 0.0, SENSE_HIGH, 1, 30, 6'h00);
        bring_up("sense_low", 0.0, 30.0, 0.0, SENSE_LOW, 1, 30, 6'h00);
        bring_up("sense_chatter", 0.0, 30.0, 0.0, SENSE_CHATTER, 3, 30, 6'h00);
        bring_up("zq_chatter", 0.0, 30.0, 0.0, ZQ_CHATTER, 5, 30, 6'h00);

        // ZQ window edges and resistors outside it
        bring_up("open_pin", 0.0, 0.0, 0.0, SENSE_NORMAL, 2, 30, 6'h00);
        bring_up("n_46", 0.0, 46.0, 0.0, SENSE_NORMAL, 2, 30, 6'h00);
        bring_up("n_21_49", 0.0, 21.49, 0.0, SENSE_NORMAL, 2, 30, 6'h00);
        bring_up("n_21_51", 0.5, 21.51, 0.0, SENSE_NORMAL, 0, 22, 6'h00);
        bring_up("n_40_49", 0.5, 40.49, 0.0, SENSE_NORMAL, 0, 40, 6'h00);
        bring_up("n_40_51", 0.0, 40.51, 0.0, SENSE_NORMAL, 2, 30, 6'h00);

        // Reset in the middle of ZQ, then a clean bring-up
        balance = 0.5;
        n_real = 30.0;
        mode = SENSE_NORMAL;
        write(6'h00, 8'h01);
        wait (zq_half);
        #2000 rst_n = 1'b0;
        #3000;
        expect_equal("reset zq_code", zq_code, 30);
        expect_equal("reset outputs", {cal, zq_clk, zq_swap, zq_half, ready, fail, trim}, 0);
        rst_n = 1'b1;
        bring_up("after_reset", 0.5, 30.0, 0.0, SENSE_NORMAL, 0, 30, 6'h00);

        // Weight clamp at n = 22
        bring_up("n_22", 0.5, 22.0, 0.0, SENSE_NORMAL, 0, 22, 6'h00);
        write(6'h04, 8'h0F);
        read(6'h04, value);
        expect_equal("w 15 at n 22", value, 7);
        expect_equal("post_weight DQ0", post_weight[3:0], 7);
        write(6'h0D, 8'h05);
        read(6'h0D, value);
        expect_equal("w 5 on DQS_c", value, 5);
        expect_equal("post_weight DQS_c", post_weight[39:36], 5);

        // Enable and clear together, idle words first
        write(6'h00, 8'h06);
        repeat (40) @(posedge clk_word);
        read(6'h0E, value);
        expect_equal("lock", value, 8'hFF);
        read(6'h0F, value);
        expect_equal("strobe lock", value, 0);
        read(6'h10, low);
        read(6'h11, high);
        expect_equal("count after lock", {high, low}, 0);

        // An error inside the lock window is not counted
        write(6'h00, 8'h06);
        @(posedge clk_word);
        #10 plant = 128'h1 << 5;
        @(posedge clk_word);
        #10 plant = '0;
        repeat (20) @(posedge clk_word);
        read(6'h0E, value);
        expect_equal("relock", value, 8'hFF);
        read(6'h10, low);
        read(6'h11, high);
        expect_equal("count after error in window", {high, low}, 0);

        // A later single error is counted once, on its own pin
        @(posedge clk_word);
        #10 plant = 128'h1 << (16 * 7 + 9);
        @(posedge clk_word);
        #10 plant = '0;
        repeat (20) @(posedge clk_word);
        read(6'h1E, low);
        read(6'h1F, high);
        expect_equal("DQ7 count", {high, low}, 1);
        read(6'h10, low);
        expect_equal("DQ0 count", low, 0);
        read(6'h20, value);
        expect_equal("DQS_t count", value, 0);

        if (failures == 0)
            $display("PASS");
        else
            $display("FAIL %0d checks", failures);
        $finish;
    end

endmodule

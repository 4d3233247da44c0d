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
    logic [5:0]  rx_delay_code, vref_code;
    logic        read_mode;

    bq_logic dut (
        .clk_1g6(clk_1g6), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_write(reg_write), .user_word(user_word), .check_word(check_word),
        .trim_sense(trim_sense), .zq_out(zq_out), .reg_rdata(reg_rdata), .clk_word(clk_word),
        .d8(d8), .zq_code(zq_code), .post_weight(post_weight), .trim(trim), .cal(cal),
        .zq_clk(zq_clk), .zq_swap(zq_swap), .zq_half(zq_half), .rx_delay_code(rx_delay_code),
        .vref_code(vref_code), .read_mode(read_mode), .ready(ready), .fail(fail)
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

    // Ideal read source: PRBS7 on every DQ, with errors wherever the eye is closed
    // Sparse errors flip one bit a word on a rotating pin, so each checker locks and counts.
    // Dense ones flip a bit on every pin every other word, so no checker locks.
    localparam int ERRORS_SPARSE = 0, ERRORS_DENSE = 1;
    logic         read_source = 1'b0;
    logic         eye_open = 1'b1;
    logic [63:0]  delay_pass = '0, vref_pass = '0;
    int           read_latency = 3, error_mode = ERRORS_SPARSE;
    logic [11:0]  code_delay [2];
    logic [6:0]   source_state = 7'h55, source_next;
    logic [15:0]  source_bits;
    logic [127:0] read_word;
    int           word_index = 0;

    bq_prbs7 source (.state(source_state), .next_state(source_next), .bits(source_bits));

    always @(posedge clk_word) begin
        logic [11:0] pair;
        logic [127:0] flips;
        pair = code_delay[read_latency - 2];
        flips = '0;
        if (!(eye_open && delay_pass[pair[11:6]] && vref_pass[pair[5:0]])) begin
            if (error_mode == ERRORS_DENSE) begin
                if (word_index % 2 == 0)
                    for (int k = 0; k < 8; k++)
                        flips[16 * k + 3] = 1'b1;
            end else begin
                flips[16 * (word_index % 8) + 11] = 1'b1;
            end
        end
        code_delay[0] <= {rx_delay_code, vref_code};
        code_delay[1] <= code_delay[0];
        read_word <= {8{source_bits}} ^ flips;
        source_state <= source_next;
        word_index++;
    end

    assign check_word = (read_source ? read_word : delay3) ^ plant;

    // Hold of each code and the place of the training's checker clear in it
    logic [11:0] held_pair = '0;
    int held_clocks = 0, busy_clocks = 0;
    int delay_hold [64], delay_clear [64], vref_hold [64], vref_clear [64];
    always @(posedge clk_word) begin
        if ({rx_delay_code, vref_code} != held_pair) begin
            if (rx_delay_code != held_pair[11:6])
                delay_hold[held_pair[11:6]] = held_clocks;
            else
                vref_hold[held_pair[5:0]] = held_clocks;
            held_pair = {rx_delay_code, vref_code};
            held_clocks = 1;
        end else begin
            held_clocks++;
        end
        if (dut.ctrl.read_clear) begin
            delay_clear[rx_delay_code] = held_clocks;
            vref_clear[vref_code] = held_clocks;
        end
        if (dut.ctrl.read_busy)
            busy_clocks++;
    end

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

    function automatic logic [63:0] codes(input int first, input int last);
        logic [63:0] bits;
        bits = '0;
        for (int i = first; i <= last; i++)
            bits[i] = 1'b1;
        return bits;
    endfunction

    // Compare read_control to vref_high, given in address order
    task automatic expect_read_registers(input string name, input logic [79:0] want);
        logic [7:0] data;
        for (int i = 0; i < 10; i++) begin
            read(6'(36 + i), data);
            expect_equal($sformatf("%s register %02h", name, 36 + i), data, want[8 * (9 - i) +: 8]);
        end
    endtask

    // Start training in read mode and poll until it ends
    task automatic train(output logic [7:0] status, output int clocks);
        write(6'h24, 8'h02);
        write(6'h24, 8'h03);
        busy_clocks = 0;
        clocks = 0;
        do begin
            read(6'h25, status);
            clocks += 2;
        end while (!status[0] && !status[1] && clocks < 7000);
    endtask

    // Train on the read source and check status, codes, window and edges
    task automatic read_train(input string name, input int want_cause, input int want_first, input int want_last,
                              input int want_at_end, input int want_low, input int want_high);
        logic [7:0] status, bring_up_before, bring_up_after, delay, vref, first, last, edge_low, edge_high;
        logic [5:0] zq_before, trim_before;
        int clocks, want_delay, want_vref;
        read(6'h01, bring_up_before);
        zq_before = zq_code;
        trim_before = trim;
        train(status, clocks);
        read(6'h28, delay);
        read(6'h29, vref);
        read(6'h2A, first);
        read(6'h2B, last);
        read(6'h2C, edge_low);
        read(6'h2D, edge_high);
        read(6'h01, bring_up_after);
        $display("case %s: read_status %02h delay %0d vref %0d window %0d to %0d vref edges %0d and %0d clocks %0d",
                 name, status, delay, vref, first, last, edge_low, edge_high, busy_clocks);
        want_delay = want_cause == 0 ? (want_first + want_last) / 2 : 32;
        want_vref = want_cause == 0 ? (want_low + want_high) / 2 : 36;
        expect_equal({name, " done"}, status[0], want_cause == 0);
        expect_equal({name, " fail"}, status[1], want_cause != 0);
        expect_equal({name, " busy"}, status[2], 0);
        expect_equal({name, " cause"}, status[5:3], want_cause);
        expect_equal({name, " window_at_end"}, status[6], want_at_end);
        expect_equal({name, " rx_delay_code"}, delay, want_delay);
        expect_equal({name, " vref_code"}, vref, want_vref);
        expect_equal({name, " rx_delay_code port"}, rx_delay_code, want_delay);
        expect_equal({name, " vref_code port"}, vref_code, want_vref);
        expect_equal({name, " window_first"}, first, want_first);
        expect_equal({name, " window_last"}, last, want_last);
        expect_equal({name, " vref_low"}, edge_low, want_low);
        expect_equal({name, " vref_high"}, edge_high, want_high);
        expect_equal({name, " bring-up status"}, bring_up_after, bring_up_before);
        expect_equal({name, " zq_code"}, zq_code, zq_before);
        expect_equal({name, " trim"}, trim, trim_before);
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

        // Read training from reset, before bring-up
        rst_n = 1'b0;
        #3000 rst_n = 1'b1;
        expect_equal("reset read outputs", {rx_delay_code, vref_code, read_mode}, {6'd32, 6'd36, 1'b0});
        read_source = 1'b1;
        delay_pass = codes(0, 63);
        vref_pass = codes(0, 63);
        read_train("read_not_ready", 3, 0, 0, 0, 0, 0);

        // Started while bring-up is busy, which then finishes
        balance = 5.4;
        n_real = 30.2;
        zq_shift = 0.0;
        mode = SENSE_NORMAL;
        write(6'h00, 8'h01);
        write(6'h24, 8'h01);
        read(6'h25, value);
        $display("case read_during_bring_up: read_status %02h", value);
        expect_equal("read_during_bring_up status", value, {2'b00, 3'd3, 3'b010});
        wait (ready || fail);
        expect_equal("read_during_bring_up ready", {ready, fail}, 2'b10);
        bring_up("read_bring_up", 5.4, 30.2, 0.0, SENSE_NORMAL, 0, 30, 6'h05);

        // Normal window: the inner run wins over a longer one at code 0
        delay_pass = codes(0, 20) | codes(25, 30) | codes(38, 52);
        vref_pass = codes(31, 44);
        read_train("read_normal", 0, 38, 52, 0, 30, 45);
        expect_equal("first code hold", delay_hold[0], 110);
        expect_equal("first code clear", delay_clear[0], 90);
        expect_equal("delay code hold", delay_hold[5], 24);
        expect_equal("delay code clear", delay_clear[5], 4);
        expect_equal("VREF step hold", vref_hold[35], 38);
        expect_equal("VREF step clear", vref_clear[35], 18);
        expect_equal("VREF jump hold", vref_hold[37], 110);
        expect_equal("VREF jump clear", vref_clear[37], 90);
        expect_equal("read_normal clocks", busy_clocks, 2380);

        // Registers: read-only ones ignore writes, codes are written only while idle
        write(6'h26, 8'hEA);
        write(6'h27, 8'h05);
        write(6'h28, 8'h11);
        write(6'h29, 8'h22);
        for (int i = 0; i < 4; i++)
            write(6'(42 + i), 8'h3F);
        write(6'h24, 8'h02);
        expect_read_registers("idle", {8'h02, 8'h01, 8'h2A, 8'h05, 8'h11, 8'h22, 8'd38, 8'd52, 8'd30, 8'd45});
        expect_equal("written codes on the ports", {rx_delay_code, vref_code}, {6'h11, 6'h22});
        write(6'h26, 8'd36);
        write(6'h27, 8'd12);
        write(6'h24, 8'h03);
        write(6'h28, 8'h15);
        write(6'h29, 8'h15);
        expect_read_registers("busy", {8'h02, 8'h04, 8'd36, 8'd12, 8'd0, 8'd36, 8'd0, 8'd0, 8'd0, 8'd0});
        $display("case read_registers: written and read back");
        rst_n = 1'b0;
        #3000 rst_n = 1'b1;
        bring_up("read_bring_up_again", 5.4, 30.2, 0.0, SENSE_NORMAL, 0, 30, 6'h05);

        // Two equal runs, two words of latency and errors too dense to lock
        read_latency = 2;
        error_mode = ERRORS_DENSE;
        delay_pass = codes(8, 21) | codes(36, 49);
        vref_pass = codes(0, 40);
        read_train("read_equal_runs", 0, 8, 21, 0, 0, 41);

        // Only a run at code 63, beside an inner run below the minimum
        read_latency = 3;
        error_mode = ERRORS_SPARSE;
        delay_pass = codes(20, 29) | codes(44, 63);
        vref_pass = codes(25, 63);
        read_train("read_end_run", 0, 44, 63, 1, 24, 63);

        // A minimum run above the inner run takes the run at code 0
        write(6'h27, 8'd16);
        delay_pass = codes(0, 20) | codes(38, 52);
        vref_pass = codes(31, 44);
        read_train("read_min_run", 0, 0, 20, 1, 30, 45);
        write(6'h27, 8'd12);

        // VREF start at the top code
        write(6'h26, 8'd63);
        delay_pass = codes(10, 30);
        vref_pass = codes(40, 63);
        read_train("read_vref_start_63", 0, 10, 30, 0, 39, 63);
        write(6'h26, 8'd36);

        // Closed eye, and runs all below the minimum
        delay_pass = '0;
        read_train("read_closed_eye", 1, 0, 0, 0, 0, 0);
        delay_pass = codes(0, 10) | codes(20, 30) | codes(53, 63);
        vref_pass = codes(0, 63);
        read_train("read_short_runs", 1, 0, 0, 0, 0, 0);

        // The start code fails at the chosen delay once the sweep is over
        delay_pass = codes(10, 30);
        vref_pass = codes(31, 44);
        fork
            begin
                wait (rx_delay_code == 6'd63);
                eye_open = 1'b0;
            end
        join_none
        read_train("read_start_fails", 1, 10, 30, 0, 0, 0);
        eye_open = 1'b1;

        // Force the watchdog count near its end, because no eye takes that long
        fork
            begin
                repeat (500) @(posedge clk_word);
                force dut.ctrl.read_clocks = 6143;
                @(posedge clk_word);
                #10 release dut.ctrl.read_clocks;
            end
        join_none
        read_train("read_timeout", 4, 0, 0, 0, 0, 0);

        // Bring-up start during the sweep
        write(6'h24, 8'h03);
        repeat (800) @(posedge clk_word);
        bring_up("read_aborted_bring_up", 5.4, 30.2, 0.0, SENSE_NORMAL, 0, 30, 6'h05);
        read(6'h25, value);
        $display("case read_aborted: read_status %02h codes %0d and %0d", value, rx_delay_code, vref_code);
        expect_equal("read_aborted status", value, {2'b00, 3'd2, 3'b010});
        expect_equal("read_aborted codes", {rx_delay_code, vref_code}, {6'd32, 6'd36});

        // Read mode: all-ones words and no post weight on the ports
        write(6'h04, 8'h0F);
        write(6'h0D, 8'h03);
        write(6'h24, 8'h02);
        repeat (4) @(posedge clk_word);
        expect_equal("read mode bytes", &d8, 1);
        expect_equal("read mode words", &{dut.dq_word, dut.dqs_t_word, dut.dqs_c_word}, 1);
        expect_equal("read mode post_weight", post_weight, 0);
        read(6'h04, value);
        expect_equal("read mode weight register", value, 10);
        $display("case read_mode: d8 %020h post_weight %010h", d8, post_weight);
        write(6'h24, 8'h00);
        repeat (4) @(posedge clk_word);
        expect_equal("write mode strobe", dut.dqs_t_word, 16'hAAAA);
        expect_equal("write mode post_weight", {post_weight[39:36], post_weight[3:0]}, {4'd3, 4'd10});

        // Reset during the VREF search, then a clean training
        delay_pass = codes(0, 20) | codes(25, 30) | codes(38, 52);
        vref_pass = codes(31, 44);
        write(6'h24, 8'h03);
        wait (vref_code == 6'd33);
        #2000 rst_n = 1'b0;
        #3000;
        expect_equal("reset in training outputs", {rx_delay_code, vref_code, read_mode, ready, fail},
                     {6'd32, 6'd36, 1'b0, 1'b0, 1'b0});
        rst_n = 1'b1;
        expect_read_registers("reset", {8'h00, 8'h00, 8'd36, 8'd12, 8'd32, 8'd36, 8'd0, 8'd0, 8'd0, 8'd0});
        $display("case read_reset: registers back at reset values");
        bring_up("read_after_reset", 5.4, 30.2, 0.0, SENSE_NORMAL, 0, 30, 6'h05);
        read_train("read_after_reset_train", 0, 38, 52, 0, 30, 45);

        if (failures == 0)
            $display("PASS");
        else
            $display("FAIL %0d checks", failures);
        $finish;
    end

endmodule

// Lane bring-up and registers

module bq_ctrl (
    input  logic         clk_word,
    input  logic         rst_n,
    input  logic [5:0]   reg_addr,
    input  logic [7:0]   reg_wdata,
    input  logic         reg_write,
    output logic [7:0]   reg_rdata,
    input  logic [127:0] user_word,
    output logic [127:0] dq_word,
    output logic [15:0]  dqs_t_word,
    output logic [15:0]  dqs_c_word,
    input  logic [127:0] check_word,
    output logic [5:0]   zq_code,
    output logic [39:0]  post_weight,
    output logic [5:0]   trim,
    output logic         cal,
    input  logic         trim_sense,
    output logic         zq_clk,
    output logic         zq_swap,
    output logic         zq_half,
    input  logic         zq_out,
    output logic [5:0]   rx_delay_code,
    output logic [5:0]   vref_code,
    output logic         read_mode,
    output logic         ready,
    output logic         fail
);

    `include "bq_timing.svh"
    `include "bq_zq_window.svh"

    localparam logic [5:0] ZQ_DEFAULT = 6'd30;
    localparam logic [5:0] TRIM_DEFAULT = 6'd0;

    // Samples of zq_out are ignored for the zq_clk pulse and the two synchroniser flops,
    // because until then they hold the previous decision.
    localparam int ZQ_SYNC_CLOCKS = 3;

    localparam int STEP_LIMIT = SETTLE_WATCHDOG_CLOCKS > CAL_CLOCKS ? SETTLE_WATCHDOG_CLOCKS : CAL_CLOCKS;
    localparam int STEP_WIDTH = $clog2(STEP_LIMIT + 1);
    localparam int WAIT_LIMIT = TRIM_STEP_CLOCKS > ZQ_STEP_CLOCKS ? TRIM_STEP_CLOCKS : ZQ_STEP_CLOCKS;
    localparam int WAIT_WIDTH = $clog2(WAIT_LIMIT + 1);

    localparam logic [5:0] RX_DELAY_DEFAULT = 6'd32;
    localparam logic [5:0] VREF_DEFAULT = 6'd36;
    localparam logic [5:0] MIN_RUN_DEFAULT = 6'd12;

    // The checkers need three clean words after a clear before they lock
    localparam int CHECK_LOCK_CLOCKS = 3;

    localparam int READ_HOLD_CLOCKS = READ_LOCK_CLOCKS + READ_COUNT_CLOCKS;
    localparam int READ_MOVE_LIMIT = READ_JUMP_CLOCKS > READ_STEP_CLOCKS ? READ_JUMP_CLOCKS : READ_STEP_CLOCKS;
    localparam int READ_SETTLE_LIMIT = READ_MOVE_LIMIT > READ_LATENCY_CLOCKS ? READ_MOVE_LIMIT : READ_LATENCY_CLOCKS;
    localparam int READ_WAIT_LIMIT = READ_SETTLE_LIMIT > READ_HOLD_CLOCKS ? READ_SETTLE_LIMIT : READ_HOLD_CLOCKS;
    localparam int READ_WAIT_WIDTH = $clog2(READ_WAIT_LIMIT + 1);
    localparam int READ_WATCHDOG_WIDTH = $clog2(READ_WATCHDOG_CLOCKS + 1);
    localparam int READ_LONGEST_CLOCKS = 64 * (READ_LATENCY_CLOCKS + READ_HOLD_CLOCKS + 1)
                                       + 64 * (READ_STEP_CLOCKS + READ_HOLD_CLOCKS + 1) + 3 * READ_JUMP_CLOCKS;

    // Check the timing constants
    if (TRIM_WATCHDOG_CLOCKS >= CAL_CLOCKS) begin : trim_watchdog_check
        $error("TRIM_WATCHDOG_CLOCKS must be below CAL_CLOCKS");
    end
    if (SETTLE_WATCHDOG_CLOCKS <= SETTLE_CLOCKS) begin : settle_watchdog_check
        $error("SETTLE_WATCHDOG_CLOCKS must exceed SETTLE_CLOCKS");
    end
    if (ZQ_SYNC_CLOCKS > WAIT_LIMIT) begin : zq_sync_check
        $error("ZQ_SYNC_CLOCKS does not fit the wait counter");
    end
    if (READ_LATENCY_CLOCKS < 1 || READ_STEP_CLOCKS < 1 || READ_JUMP_CLOCKS < 1
        || READ_COUNT_CLOCKS < 1) begin : read_wait_check
        $error("read training waits must be at least one clock");
    end
    if (READ_LOCK_CLOCKS < CHECK_LOCK_CLOCKS) begin : read_lock_check
        $error("READ_LOCK_CLOCKS is shorter than the checkers' lock");
    end
    if (READ_WATCHDOG_CLOCKS <= READ_LONGEST_CLOCKS) begin : read_watchdog_check
        $error("READ_WATCHDOG_CLOCKS must exceed the longest read training");
    end

    typedef enum logic [2:0] {
        CAUSE_NONE            = 3'd0,
        CAUSE_TRIM_RANGE      = 3'd1,
        CAUSE_ZQ_WINDOW       = 3'd2,
        CAUSE_TRIM_WATCHDOG   = 3'd3,
        CAUSE_SETTLE_WATCHDOG = 3'd4,
        CAUSE_ZQ_WATCHDOG     = 3'd5
    } cause_t;

    typedef enum logic [3:0] {
        IDLE,
        TRIM_WAIT,
        TRIM_DECIDE,
        TRIM_HOLD,
        SETTLE,
        ZQ_WAIT,
        ZQ_PULSE,
        ZQ_SYNC,
        ZQ_DECIDE
    } state_t;

    typedef enum logic [2:0] {
        READ_NONE      = 3'd0,
        READ_WINDOW    = 3'd1,
        READ_ABORTED   = 3'd2,
        READ_NOT_READY = 3'd3,
        READ_TIMEOUT   = 3'd4
    } read_cause_t;

    typedef enum logic [2:0] {
        READ_IDLE,
        READ_SETTLE,
        READ_COUNT,
        READ_CHOOSE,
        READ_CENTRE,
        READ_FINISH
    } read_state_t;

    typedef enum logic [1:0] {
        SWEEP,
        VREF_START,
        VREF_DOWN,
        VREF_UP
    } read_phase_t;

    state_t state;
    cause_t cause, fail_cause;
    logic [STEP_WIDTH-1:0] step_clocks;
    logic [WAIT_WIDTH-1:0] wait_clocks;
    logic       trim_sign_known;
    logic [4:0] trim_bit;
    logic [5:0] zq_bit;
    logic [5:0] zq_first;
    logic [5:0] zq_result;
    logic [6:0] zq_sum;
    logic [5:0] zq_mean;
    logic       busy;

    logic start, check_clear, prbs_enable;
    logic [3:0] weight [10];
    logic [3:0] weight_clamped [10];
    logic [5:0] weight_limit;

    logic sense_value, sense_stable;
    logic zq_value, zq_stable;
    logic trim_go_further, trim_out_of_range;
    logic zq_keep, zq_last, zq_outside;

    logic [6:0]  prbs_state, prbs_next;
    logic [15:0] prbs_bits;
    logic [127:0] check_word_q;
    logic [7:0]  lock;
    logic [15:0] error_count [8];

    read_state_t read_state;
    read_phase_t read_phase;
    read_cause_t read_cause, read_fail_cause;
    logic [READ_WAIT_WIDTH-1:0]     read_wait;
    logic [READ_WATCHDOG_WIDTH-1:0] read_clocks;
    logic       read_start, read_busy, read_done, read_fail;
    logic       read_clear, read_judge, counts_zero, code_pass;
    logic [5:0] vref_start, min_run;
    logic [5:0] window_first, window_last, vref_low, vref_high;
    logic       window_at_end;

    logic       run_active;
    logic [5:0] run_first, run_start_code, run_end_code;
    logic [6:0] run_length;
    logic       run_closes, run_at_end;
    logic [5:0] inner_first, inner_last, edge_first, edge_last;
    logic [6:0] inner_length, edge_length;
    logic       inner_found, edge_found, chosen_found;
    logic [5:0] chosen_first, chosen_last;
    logic [6:0] chosen_sum, vref_sum;

    // Register writes
    assign start = reg_write && reg_addr == 6'h00 && reg_wdata[0];
    assign check_clear = reg_write && reg_addr == 6'h00 && reg_wdata[2];
    assign read_start = reg_write && reg_addr == 6'h24 && reg_wdata[0];

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            prbs_enable <= 1'b0;
            read_mode   <= 1'b0;
            vref_start  <= VREF_DEFAULT;
            min_run     <= MIN_RUN_DEFAULT;
            for (int k = 0; k < 10; k++)
                weight[k] <= 4'd0;
        end else if (reg_write) begin
            if (reg_addr == 6'h00)
                prbs_enable <= reg_wdata[1];
            if (reg_addr == 6'h24)
                read_mode <= reg_wdata[1];
            if (reg_addr == 6'h26)
                vref_start <= reg_wdata[5:0];
            if (reg_addr == 6'h27)
                min_run <= reg_wdata[5:0];
            for (int k = 0; k < 10; k++)
                if (reg_addr == 6'(4 + k))
                    weight[k] <= reg_wdata[3:0];
        end
    end

    // Clamp post weights to a third of the pull-up count
    assign weight_limit = zq_code / 6'd3;
    for (genvar k = 0; k < 10; k++) begin : clamp
        assign weight_clamped[k] = ({2'b00, weight[k]} > weight_limit) ? weight_limit[3:0] : weight[k];
        assign post_weight[4*k +: 4] = read_mode ? 4'd0 : weight_clamped[k];
    end

    // Synchronise the comparators
    bq_sync #(.STABLE(STABLE_CLOCKS)) sense_sync (
        .clk_word(clk_word), .rst_n(rst_n), .in(trim_sense), .restart(1'b0),
        .value(sense_value), .stable(sense_stable)
    );

    bq_sync #(.STABLE(STABLE_CLOCKS)) zq_sync (
        .clk_word(clk_word), .rst_n(rst_n), .in(zq_out), .restart(state == ZQ_PULSE || state == ZQ_SYNC),
        .value(zq_value), .stable(zq_stable)
    );

    // Decide a trial bit
    // A negative trim goes further while sense is low. The leg is weaker than the
    // resistor while out is low with the inputs straight, and while it is high swapped.
    assign trim_go_further = sense_value ^ trim[5];
    assign zq_keep = zq_value == zq_swap;
    assign zq_result = zq_keep ? zq_code : zq_code & ~zq_bit;
    assign zq_sum = {1'b0, zq_first} + {1'b0, zq_result} + 7'd1;
    assign zq_mean = zq_sum[6:1];
    assign trim_out_of_range = trim_bit[0] && trim[4:0] == 5'd31 && trim_go_further;
    assign zq_last = zq_bit[0];
    assign zq_outside = zq_mean < 6'(ZQ_CODE_MIN) || zq_mean > 6'(ZQ_CODE_MAX);

    assign busy = state != IDLE;

    // Find a failure in the current step
    always_comb begin
        fail_cause = CAUSE_NONE;
        case (state)
            TRIM_WAIT:
                if (step_clocks >= STEP_WIDTH'(TRIM_WATCHDOG_CLOCKS - 1))
                    fail_cause = CAUSE_TRIM_WATCHDOG;

            // Flag the range only when sense still points outward at the end code
            TRIM_DECIDE:
                if (sense_stable) begin
                    if (trim_sign_known && trim_out_of_range)
                        fail_cause = CAUSE_TRIM_RANGE;
                end else if (step_clocks >= STEP_WIDTH'(TRIM_WATCHDOG_CLOCKS - 1)) begin
                    fail_cause = CAUSE_TRIM_WATCHDOG;
                end

            SETTLE:
                if (step_clocks >= STEP_WIDTH'(SETTLE_WATCHDOG_CLOCKS - 1))
                    fail_cause = CAUSE_SETTLE_WATCHDOG;

            ZQ_WAIT, ZQ_PULSE, ZQ_SYNC:
                if (step_clocks >= STEP_WIDTH'(ZQ_WATCHDOG_CLOCKS - 1))
                    fail_cause = CAUSE_ZQ_WATCHDOG;

            ZQ_DECIDE:
                if (zq_stable) begin
                    if (zq_swap && zq_last && zq_outside)
                        fail_cause = CAUSE_ZQ_WINDOW;
                end else if (step_clocks >= STEP_WIDTH'(ZQ_WATCHDOG_CLOCKS - 1)) begin
                    fail_cause = CAUSE_ZQ_WATCHDOG;
                end

            default: ;
        endcase
    end

    // Bring-up sequence
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            cause           <= CAUSE_NONE;
            ready           <= 1'b0;
            fail            <= 1'b0;
            cal             <= 1'b0;
            trim            <= TRIM_DEFAULT;
            trim_sign_known <= 1'b0;
            trim_bit        <= '0;
            zq_code         <= ZQ_DEFAULT;
            zq_bit          <= '0;
            zq_first        <= '0;
            zq_clk          <= 1'b0;
            zq_swap         <= 1'b0;
            zq_half         <= 1'b0;
            step_clocks     <= '0;
            wait_clocks     <= '0;
        end else if (start) begin
            state           <= TRIM_WAIT;
            cause           <= CAUSE_NONE;
            ready           <= 1'b0;
            fail            <= 1'b0;
            cal             <= 1'b1;
            trim            <= TRIM_DEFAULT;
            trim_sign_known <= 1'b0;
            trim_bit        <= '0;
            zq_code         <= ZQ_DEFAULT;
            zq_bit          <= '0;
            zq_clk          <= 1'b0;
            zq_swap         <= 1'b0;
            zq_half         <= 1'b0;
            step_clocks     <= '0;
            wait_clocks     <= '0;
        end else if (fail_cause != CAUSE_NONE) begin
            state   <= IDLE;
            cause   <= fail_cause;
            fail    <= 1'b1;
            cal     <= 1'b0;
            trim    <= TRIM_DEFAULT;
            zq_code <= ZQ_DEFAULT;
            zq_clk  <= 1'b0;
            zq_swap <= 1'b0;
            zq_half <= 1'b0;
        end else begin
            step_clocks <= step_clocks + 1'b1;
            wait_clocks <= wait_clocks + 1'b1;

            case (state)
                IDLE: begin
                    step_clocks <= '0;
                    wait_clocks <= '0;
                end

                // Trim: sign at code 0, then the magnitude from the top bit
                TRIM_WAIT:
                    if (wait_clocks >= WAIT_WIDTH'(TRIM_STEP_CLOCKS - 1))
                        state <= TRIM_DECIDE;

                TRIM_DECIDE:
                    if (sense_stable) begin
                        wait_clocks <= '0;
                        state <= TRIM_WAIT;
                        if (!trim_sign_known) begin
                            trim_sign_known <= 1'b1;
                            trim[5]   <= ~sense_value;
                            trim[4:0] <= 5'b10000;
                            trim_bit  <= 5'b10000;
                        end else begin
                            if (trim_go_further)
                                trim[4:0] <= trim[4:0] | (trim_bit >> 1);
                            else
                                trim[4:0] <= (trim[4:0] & ~trim_bit) | (trim_bit >> 1);
                            trim_bit <= trim_bit >> 1;
                            if (trim_bit == 5'b00001)
                                state <= TRIM_HOLD;
                        end
                    end

                // Hold cal for the discharge, whatever the search took
                TRIM_HOLD:
                    if (step_clocks >= STEP_WIDTH'(CAL_CLOCKS - 1)) begin
                        cal         <= 1'b0;
                        step_clocks <= '0;
                        state       <= SETTLE;
                    end

                SETTLE:
                    if (step_clocks >= STEP_WIDTH'(SETTLE_CLOCKS - 1)) begin
                        step_clocks <= '0;
                        wait_clocks <= '0;
                        zq_half     <= 1'b1;
                        zq_code     <= 6'b100000;
                        zq_bit      <= 6'b100000;
                        state       <= ZQ_WAIT;
                    end

                // ZQ: two searches, the second with the comparator inputs swapped
                ZQ_WAIT:
                    if (wait_clocks >= WAIT_WIDTH'(ZQ_STEP_CLOCKS - 1)) begin
                        zq_clk <= 1'b1;
                        state  <= ZQ_PULSE;
                    end

                ZQ_PULSE: begin
                    zq_clk      <= 1'b0;
                    wait_clocks <= '0;
                    state       <= ZQ_SYNC;
                end

                ZQ_SYNC:
                    if (wait_clocks >= WAIT_WIDTH'(ZQ_SYNC_CLOCKS - 2))
                        state <= ZQ_DECIDE;

                ZQ_DECIDE:
                    if (zq_stable) begin
                        wait_clocks <= '0;
                        state <= ZQ_WAIT;
                        if (zq_keep)
                            zq_code <= zq_code | (zq_bit >> 1);
                        else
                            zq_code <= (zq_code & ~zq_bit) | (zq_bit >> 1);
                        zq_bit <= zq_bit >> 1;

                        // Start the swapped search, or finish on the rounded mean
                        if (zq_last && !zq_swap) begin
                            zq_first <= zq_result;
                            zq_swap  <= 1'b1;
                            zq_code  <= 6'b100000;
                            zq_bit   <= 6'b100000;
                        end else if (zq_last) begin
                            zq_swap <= 1'b0;
                            zq_half <= 1'b0;
                            zq_code <= zq_mean;
                            ready   <= 1'b1;
                            state   <= IDLE;
                        end
                    end

                default: state <= IDLE;
            endcase
        end
    end

    // Pattern words
    bq_prbs7 generator (.state(prbs_state), .next_state(prbs_next), .bits(prbs_bits));

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n)
            prbs_state <= 7'h7F;
        else if (prbs_enable)
            prbs_state <= prbs_next;
        else
            prbs_state <= 7'h7F;
    end

    // Load the words, all ones in read mode
    // Word registers have no reset, because the 2:1 stages send their own reset bytes until
    // the first word clock after reset has loaded them.
    always_ff @(posedge clk_word) begin
        if (read_mode) begin
            dqs_t_word <= 16'hFFFF;
            dqs_c_word <= 16'hFFFF;
            dq_word    <= '1;
        end else begin
            dqs_t_word <= 16'hAAAA;
            dqs_c_word <= 16'h5555;
            dq_word    <= prbs_enable ? {8{prbs_bits}} : user_word;
        end
    end

    // Register the words to check
    // The checker's error count leaves no room for the controller core's output delay at the
    // slow corner, so the words take one word clock here, as the user words do.
    always_ff @(posedge clk_word)
        check_word_q <= check_word;

    // Checkers on DQ0 to DQ7
    for (genvar k = 0; k < 8; k++) begin : dq_check
        bq_prbs7_check prbs_check (
            .clk_word(clk_word), .rst_n(rst_n), .clear(check_clear || read_clear),
            .word(check_word_q[16*k +: 16]),
            .locked(lock[k]), .error_count(error_count[k])
        );
    end

    // Judge a held code
    always_comb begin
        counts_zero = 1'b1;
        for (int k = 0; k < 8; k++)
            if (error_count[k] != 16'd0)
                counts_zero = 1'b0;
    end

    assign code_pass = &lock && counts_zero;
    assign read_busy = read_state != READ_IDLE;
    assign read_clear = read_state == READ_SETTLE && read_wait == '0;
    assign read_judge = read_state == READ_COUNT && read_wait == '0;

    // Close a run at its first failing code or at code 63
    assign run_start_code = run_active ? run_first : rx_delay_code;
    assign run_end_code = code_pass ? rx_delay_code : rx_delay_code - 6'd1;
    assign run_closes = read_judge && read_phase == SWEEP && (code_pass ? rx_delay_code == 6'd63 : run_active);
    assign run_length = {1'b0, run_end_code} - {1'b0, run_start_code} + 7'd1;
    assign run_at_end = run_start_code == 6'd0 || run_end_code == 6'd63;

    // Prefer the longest run inside the range, then the longest at an end
    assign inner_found = inner_length != 7'd0 && inner_length >= {1'b0, min_run};
    assign edge_found = edge_length != 7'd0 && edge_length >= {1'b0, min_run};
    assign chosen_found = inner_found || edge_found;
    assign chosen_first = inner_found ? inner_first : edge_first;
    assign chosen_last = inner_found ? inner_last : edge_last;
    assign chosen_sum = {1'b0, chosen_first} + {1'b0, chosen_last};
    assign vref_sum = {1'b0, vref_low} + {1'b0, vref_high};

    // Find a read training failure
    always_comb begin
        read_fail_cause = READ_NONE;
        if (read_busy) begin
            if (start)
                read_fail_cause = READ_ABORTED;
            else if (read_clocks >= READ_WATCHDOG_WIDTH'(READ_WATCHDOG_CLOCKS - 1))
                read_fail_cause = READ_TIMEOUT;
            else if (read_state == READ_CHOOSE && !chosen_found)
                read_fail_cause = READ_WINDOW;
            else if (read_judge && read_phase == VREF_START && !code_pass)
                read_fail_cause = READ_WINDOW;
        end
    end

    // Track passing runs during the sweep
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            run_active   <= 1'b0;
            run_first    <= '0;
            inner_first  <= '0;
            inner_last   <= '0;
            inner_length <= '0;
            edge_first   <= '0;
            edge_last    <= '0;
            edge_length  <= '0;
        end else if (read_start) begin
            run_active   <= 1'b0;
            inner_length <= '0;
            edge_length  <= '0;
        end else if (read_judge && read_phase == SWEEP) begin
            run_active <= code_pass;
            if (code_pass && !run_active)
                run_first <= rx_delay_code;

            // A later run must be longer to replace an earlier one
            if (run_closes && !run_at_end && run_length > inner_length) begin
                inner_first  <= run_start_code;
                inner_last   <= run_end_code;
                inner_length <= run_length;
            end
            if (run_closes && run_at_end && run_length > edge_length) begin
                edge_first  <= run_start_code;
                edge_last   <= run_end_code;
                edge_length <= run_length;
            end
        end
    end

    // Read training sequence
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            read_state    <= READ_IDLE;
            read_phase    <= SWEEP;
            read_cause    <= READ_NONE;
            read_done     <= 1'b0;
            read_fail     <= 1'b0;
            read_wait     <= '0;
            read_clocks   <= '0;
            rx_delay_code <= RX_DELAY_DEFAULT;
            vref_code     <= VREF_DEFAULT;
            window_first  <= '0;
            window_last   <= '0;
            window_at_end <= 1'b0;
            vref_low      <= '0;
            vref_high     <= '0;
        end else if (read_start && !ready) begin
            read_state    <= READ_IDLE;
            read_cause    <= READ_NOT_READY;
            read_done     <= 1'b0;
            read_fail     <= 1'b1;
            rx_delay_code <= RX_DELAY_DEFAULT;
            vref_code     <= VREF_DEFAULT;
        end else if (read_start) begin
            read_state    <= READ_SETTLE;
            read_phase    <= SWEEP;
            read_cause    <= READ_NONE;
            read_done     <= 1'b0;
            read_fail     <= 1'b0;
            read_wait     <= READ_WAIT_WIDTH'(READ_JUMP_CLOCKS - 1);
            read_clocks   <= '0;
            rx_delay_code <= 6'd0;
            vref_code     <= vref_start;
            window_first  <= '0;
            window_last   <= '0;
            window_at_end <= 1'b0;
            vref_low      <= '0;
            vref_high     <= '0;
        end else if (read_fail_cause != READ_NONE) begin
            read_state    <= READ_IDLE;
            read_cause    <= read_fail_cause;
            read_fail     <= 1'b1;
            rx_delay_code <= RX_DELAY_DEFAULT;
            vref_code     <= VREF_DEFAULT;
        end else begin
            read_wait   <= read_wait - 1'b1;
            read_clocks <= read_clocks + 1'b1;

            case (read_state)
                // Codes are written only while training is idle
                READ_IDLE: begin
                    read_wait   <= '0;
                    read_clocks <= '0;
                    if (reg_write && reg_addr == 6'h28)
                        rx_delay_code <= reg_wdata[5:0];
                    if (reg_write && reg_addr == 6'h29)
                        vref_code <= reg_wdata[5:0];
                end

                // Clear the checkers as the first word at the new code arrives
                READ_SETTLE:
                    if (read_wait == '0) begin
                        read_wait  <= READ_WAIT_WIDTH'(READ_HOLD_CLOCKS);
                        read_state <= READ_COUNT;
                    end

                READ_COUNT:
                    if (read_wait == '0) begin
                        read_state <= READ_SETTLE;
                        case (read_phase)
                            // Sweep the delay at the VREF start code
                            SWEEP:
                                if (rx_delay_code == 6'd63) begin
                                    read_state <= READ_CHOOSE;
                                end else begin
                                    rx_delay_code <= rx_delay_code + 6'd1;
                                    read_wait     <= READ_WAIT_WIDTH'(READ_LATENCY_CLOCKS - 1);
                                end

                            // Step VREF down to its first failing code
                            VREF_START, VREF_DOWN:
                                if (!code_pass || vref_code == 6'd0) begin
                                    vref_low <= vref_code;
                                    if (vref_start == 6'd63) begin
                                        vref_high  <= 6'd63;
                                        read_state <= READ_CENTRE;
                                    end else begin
                                        vref_code  <= vref_start + 6'd1;
                                        read_phase <= VREF_UP;
                                        read_wait  <= READ_WAIT_WIDTH'(READ_JUMP_CLOCKS - 1);
                                    end
                                end else begin
                                    vref_code  <= vref_code - 6'd1;
                                    read_phase <= VREF_DOWN;
                                    read_wait  <= READ_WAIT_WIDTH'(READ_STEP_CLOCKS - 1);
                                end

                            // Then up from above the start code
                            default:
                                if (!code_pass || vref_code == 6'd63) begin
                                    vref_high  <= vref_code;
                                    read_state <= READ_CENTRE;
                                end else begin
                                    vref_code <= vref_code + 6'd1;
                                    read_wait <= READ_WAIT_WIDTH'(READ_STEP_CLOCKS - 1);
                                end
                        endcase
                    end

                // Centre the delay in the run taken
                READ_CHOOSE: begin
                    rx_delay_code <= chosen_sum[6:1];
                    window_first  <= chosen_first;
                    window_last   <= chosen_last;
                    window_at_end <= !inner_found;
                    read_phase    <= VREF_START;
                    read_wait     <= READ_WAIT_WIDTH'(READ_LATENCY_CLOCKS - 1);
                    read_state    <= READ_SETTLE;
                end

                READ_CENTRE: begin
                    vref_code  <= vref_sum[6:1];
                    read_wait  <= READ_WAIT_WIDTH'(READ_JUMP_CLOCKS - 1);
                    read_state <= READ_FINISH;
                end

                READ_FINISH:
                    if (read_wait == '0) begin
                        read_done  <= 1'b1;
                        read_state <= READ_IDLE;
                    end

                default: read_state <= READ_IDLE;
            endcase
        end
    end

    // Register reads, one clock late
    // The strobes have no checker, so their lock bits in 0x0F and their counts at 0x20 to 0x23 read zero.
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= 8'h00;
        end else begin
            reg_rdata <= 8'h00;
            case (reg_addr)
                6'h00: reg_rdata <= {6'b0, prbs_enable, 1'b0};
                6'h01: reg_rdata <= {2'b0, cause, busy, fail, ready};
                6'h02: reg_rdata <= {2'b0, zq_code};
                6'h03: reg_rdata <= {2'b0, trim};
                6'h0E: reg_rdata <= lock;
                6'h24: reg_rdata <= {6'b0, read_mode, 1'b0};
                6'h25: reg_rdata <= {1'b0, window_at_end, read_cause, read_busy, read_fail, read_done};
                6'h26: reg_rdata <= {2'b0, vref_start};
                6'h27: reg_rdata <= {2'b0, min_run};
                6'h28: reg_rdata <= {2'b0, rx_delay_code};
                6'h29: reg_rdata <= {2'b0, vref_code};
                6'h2A: reg_rdata <= {2'b0, window_first};
                6'h2B: reg_rdata <= {2'b0, window_last};
                6'h2C: reg_rdata <= {2'b0, vref_low};
                6'h2D: reg_rdata <= {2'b0, vref_high};
                default: begin
                    for (int k = 0; k < 10; k++)
                        if (reg_addr == 6'(4 + k))
                            reg_rdata <= {4'b0, weight_clamped[k]};
                    for (int k = 0; k < 8; k++) begin
                        if (reg_addr == 6'(16 + 2 * k))
                            reg_rdata <= error_count[k][7:0];
                        if (reg_addr == 6'(17 + 2 * k))
                            reg_rdata <= error_count[k][15:8];
                    end
                end
            endcase
        end
    end

endmodule

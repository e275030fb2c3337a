// Master tuning loop controller

module tune_ctrl #(
    // clk_ref cycles over 128 master cycles at the target: 128 x 16 MHz / (2.5 MHz x ratio)
    parameter int TARGET_COUNT = 819,
    parameter int DEAD_BAND = 3,
    parameter int SETTLE_CYCLES = 480,
    parameter int STEP_CYCLES = 64,
    parameter int APPLY_CYCLES = 192,
    parameter int EDGE_TIMEOUT = 255,
    parameter int KICK_EDGES = 4,
    parameter int TICK_BITS = 17,
    // Bank-down tap of each code, code 7 first; code 0 never moves down.
    parameter logic [55:0] DOWN_TAP = {7'd46, 7'd49, 7'd52, 7'd56, 7'd61, 7'd68, 7'd79, 7'd127}
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       power_good,
    input  logic       self_tune,
    input  logic       master,
    output logic [2:0] trial_bank,
    output logic [6:0] trial_tap,
    output logic [2:0] bank,
    output logic [6:0] tap,
    output logic       master_en,
    output logic       kick,
    output logic       fast,
    output logic       apply,
    output logic       done,
    output logic       tune_error
);

    localparam logic [2:0] RESET_BANK = 3'd2;
    localparam logic [6:0] RESET_TAP = 7'd64;
    localparam logic signed [16:0] TARGET = TARGET_COUNT;
    localparam logic signed [16:0] BAND = DEAD_BAND;
    localparam int LONGEST_WAIT = SETTLE_CYCLES > STEP_CYCLES
        ? (SETTLE_CYCLES > APPLY_CYCLES ? SETTLE_CYCLES : APPLY_CYCLES)
        : (STEP_CYCLES > APPLY_CYCLES ? STEP_CYCLES : APPLY_CYCLES);
    localparam int WAIT_BITS = $clog2(LONGEST_WAIT + 1);
    localparam logic [WAIT_BITS-1:0] SETTLE_WAIT = SETTLE_CYCLES;
    localparam logic [WAIT_BITS-1:0] STEP_WAIT = STEP_CYCLES;
    localparam logic [WAIT_BITS-1:0] APPLY_WAIT = APPLY_CYCLES;
    localparam logic [7:0] TIMEOUT = EDGE_TIMEOUT;
    localparam logic [2:0] KICK_COUNT = KICK_EDGES;

    typedef enum logic [2:0] {
        START, IDLE, SETTLE, ARM, COUNT, DECIDE, FOLLOW
    } state_t;

    typedef enum logic [1:0] {
        BANK_SEARCH, TAP_SEARCH, TRACK
    } phase_t;

    // Reset synchroniser, asserted at once by either input
    logic reset_in_n;
    logic [1:0] reset_sync;
    logic reset_n;

    assign reset_in_n = rst_n & power_good;

    always_ff @(posedge clk_ref or negedge reset_in_n) begin
        if (!reset_in_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Synchronise the master and self_tune
    logic [2:0] master_sync;
    logic [2:0] tune_sync;
    logic master_rise;
    logic tune_on;
    logic tune_rise;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            master_sync <= 3'b000;
            tune_sync <= 3'b000;
        end else begin
            master_sync <= {master_sync[1:0], master};
            tune_sync <= {tune_sync[1:0], self_tune};
        end
    end

    assign master_rise = master_sync[1] & ~master_sync[2];
    assign tune_on = tune_sync[1];
    assign tune_rise = tune_sync[1] & ~tune_sync[2];

    // Tracking tick
    logic [TICK_BITS-1:0] tick_count;
    logic tick;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) tick_count <= '0;
        else tick_count <= tick_count + 1'b1;
    end

    assign tick = &tick_count;

    // Controller state
    state_t state;
    phase_t phase;
    logic [2:0] step;
    logic [2:0] bank_low;
    logic [6:0] tap_low;
    logic [WAIT_BITS-1:0] wait_count;
    logic [7:0] gap;
    logic [7:0] edges;
    logic [14:0] count;
    logic [16:0] first_count;
    logic [2:0] kick_edges;
    logic need_run;

    // Window length and count at the 128-cycle scale
    logic long_window;
    logic [7:0] window_edges;
    logic [16:0] scaled;
    logic slow;

    assign long_window = (phase == TRACK) || (phase == TAP_SEARCH && step <= 3'd1);
    assign window_edges = long_window ? 8'd128 : 8'd32;
    assign scaled = long_window ? {2'b00, count} : {count, 2'b00};
    assign slow = $signed(scaled) >= TARGET;

    // Last tap step: the two taps around the target and their counts
    logic [6:0] tap_base;
    logic sixth_slow;
    logic signed [16:0] count_six;
    logic signed [16:0] count_seven;
    logic signed [16:0] lower_count;
    logic signed [16:0] upper_count;
    logic [6:0] lower_tap;
    logic upper_valid;
    logic signed [16:0] lower_error;
    logic signed [16:0] upper_error;
    logic [6:0] chosen_tap;
    logic signed [16:0] chosen_count;
    logic out_of_range;

    assign tap_base = {tap_low[6:2], 2'b00};
    assign sixth_slow = tap_low[1];
    assign count_six = $signed(first_count);
    assign count_seven = $signed(scaled);

    // Extrapolate the count one tap beyond the last two when neither was rejected, or neither accepted.
    always_comb begin
        upper_valid = 1'b1;
        if (sixth_slow && slow) begin
            lower_tap = tap_base + 7'd3;
            lower_count = count_seven;
            upper_count = 2 * count_seven - count_six;
            upper_valid = tap_base != 7'd124;
        end else if (sixth_slow) begin
            lower_tap = tap_base + 7'd2;
            lower_count = count_six;
            upper_count = count_seven;
        end else if (slow) begin
            lower_tap = tap_base + 7'd1;
            lower_count = count_seven;
            upper_count = count_six;
        end else begin
            lower_tap = tap_base;
            lower_count = 2 * count_seven - count_six;
            upper_count = count_seven;
        end

        lower_error = lower_count - TARGET;
        if (lower_error < 0) lower_error = -lower_error;
        upper_error = upper_count - TARGET;
        if (upper_error < 0) upper_error = -upper_error;

        if (upper_valid && upper_error < lower_error) begin
            chosen_tap = lower_tap + 7'd1;
            chosen_count = upper_count;
        end else begin
            chosen_tap = lower_tap;
            chosen_count = lower_count;
        end

        out_of_range = (trial_bank == 3'd0 && chosen_tap == 7'd127 && chosen_count > TARGET + BAND)
            || (trial_bank == 3'd7 && chosen_tap == 7'd0 && chosen_count < TARGET - BAND);
    end

    // Tracking step: one tap toward the target, then the bank rule
    logic track_slow;
    logic track_fast;
    logic [6:0] track_tap;
    logic [6:0] down_tap;
    logic move_down;
    logic move_up;
    logic track_fail;

    assign track_slow = $signed(scaled) > TARGET + BAND;
    assign track_fast = $signed(scaled) < TARGET - BAND;
    assign down_tap = DOWN_TAP[bank*7 +: 7];

    always_comb begin
        track_tap = tap;
        if (track_slow && tap != 7'd127) track_tap = tap + 7'd1;
        if (track_fast && tap != 7'd0) track_tap = tap - 7'd1;
        move_down = bank != 3'd0 && (track_tap > down_tap || (track_slow && tap == 7'd127));
        move_up = bank != 3'd7 && track_fast && tap == 7'd0;
        track_fail = (bank == 3'd0 && track_slow && tap == 7'd127)
            || (bank == 3'd7 && track_fast && tap == 7'd0);
    end

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            state <= START;
            phase <= BANK_SEARCH;
            step <= 3'd0;
            bank_low <= 3'd0;
            tap_low <= 7'd0;
            wait_count <= '0;
            gap <= 8'd0;
            edges <= 8'd0;
            count <= 15'd0;
            first_count <= 17'd0;
            kick_edges <= 3'd0;
            need_run <= 1'b0;
            trial_bank <= RESET_BANK;
            trial_tap <= RESET_TAP;
            bank <= RESET_BANK;
            tap <= RESET_TAP;
            master_en <= 1'b0;
            kick <= 1'b0;
            fast <= 1'b0;
            apply <= 1'b1;
            done <= 1'b0;
            tune_error <= 1'b0;
        end else begin
            case (state)
                START: begin
                    start_run();
                end

                IDLE: begin
                    if (tune_rise || (tick && tune_on && need_run)) begin
                        start_run();
                    end else if (tick && tune_on) begin
                        phase <= TRACK;
                        master_en <= 1'b1;
                        kick <= 1'b1;
                        kick_edges <= 3'd0;
                        wait_count <= SETTLE_WAIT;
                        state <= SETTLE;
                    end
                end

                // Swing or DAC settling; the start-up unit runs until the first edges
                SETTLE: begin
                    if (master_rise && kick_edges != KICK_COUNT) kick_edges <= kick_edges + 3'd1;
                    if (kick_edges == KICK_COUNT) kick <= 1'b0;
                    if (wait_count == '0) begin
                        kick <= 1'b0;
                        gap <= 8'd0;
                        state <= ARM;
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end
                end

                ARM: begin
                    if (master_rise) begin
                        count <= 15'd0;
                        edges <= 8'd0;
                        gap <= 8'd0;
                        state <= COUNT;
                    end else if (gap == TIMEOUT) begin
                        fail();
                    end else begin
                        gap <= gap + 8'd1;
                    end
                end

                // A 32-cycle count that already reads slow can only stay slow, so it ends there.
                COUNT: begin
                    count <= count + 15'd1;
                    if (master_rise) begin
                        edges <= edges + 8'd1;
                        gap <= 8'd0;
                        if (edges + 8'd1 == window_edges) state <= DECIDE;
                    end else if (!long_window && slow) begin
                        state <= DECIDE;
                    end else if (gap == TIMEOUT) begin
                        fail();
                    end else begin
                        gap <= gap + 8'd1;
                    end
                end

                DECIDE: begin
                    case (phase)
                        // Keep a code when even its slowest setting runs above the target.
                        BANK_SEARCH: begin
                            if (!slow) bank_low <= trial_bank + 3'd1;
                            if (step == 3'd0) begin
                                trial_bank <= slow ? trial_bank : trial_bank + 3'd1;
                                start_tap_search();
                            end else begin
                                step <= step - 3'd1;
                                trial_bank <= (slow ? bank_low : trial_bank + 3'd1) + (3'd1 << (step - 3'd1)) - 3'd1;
                                wait_count <= STEP_WAIT;
                                state <= SETTLE;
                            end
                        end

                        // Keep a tap when the master still runs at or below the target.
                        TAP_SEARCH: begin
                            if (step == 3'd1) first_count <= scaled;
                            if (step == 3'd0) begin
                                if (out_of_range) begin
                                    fail();
                                end else begin
                                    bank <= trial_bank;
                                    tap <= chosen_tap;
                                    trial_tap <= chosen_tap;
                                    master_en <= 1'b0;
                                    apply <= 1'b1;
                                    wait_count <= APPLY_WAIT;
                                    state <= FOLLOW;
                                end
                            end else begin
                                if (slow) tap_low <= trial_tap;
                                trial_tap <= (slow ? trial_tap : tap_low) | (7'd1 << (step - 3'd1));
                                step <= step - 3'd1;
                                wait_count <= STEP_WAIT;
                                state <= SETTLE;
                            end
                        end

                        // A bank move opens the vctrl switch, and the filter holds its vctrl until the search ends.
                        default: begin
                            if (track_fail) begin
                                fail();
                            end else if (move_down || move_up) begin
                                trial_bank <= move_down ? bank - 3'd1 : bank + 3'd1;
                                fast <= 1'b1;
                                apply <= 1'b0;
                                start_tap_search();
                            end else begin
                                tap <= track_tap;
                                trial_tap <= track_tap;
                                master_en <= 1'b0;
                                state <= IDLE;
                            end
                        end
                    endcase
                end

                // Fast string on while the filter's vctrl follows the new applied tap
                FOLLOW: begin
                    if (wait_count == '0) finish();
                    else wait_count <= wait_count - 1'b1;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Full run: bank search at the bottom tap, from the settled swing
    task automatic start_run();
        phase <= BANK_SEARCH;
        step <= 3'd2;
        bank_low <= 3'd0;
        trial_bank <= 3'd3;
        trial_tap <= 7'd0;
        master_en <= 1'b1;
        kick <= 1'b1;
        kick_edges <= 3'd0;
        fast <= 1'b1;
        apply <= 1'b0;
        done <= 1'b0;
        wait_count <= SETTLE_WAIT;
        state <= SETTLE;
    endtask

    task automatic start_tap_search();
        phase <= TAP_SEARCH;
        step <= 3'd6;
        tap_low <= 7'd0;
        trial_tap <= 7'd64;
        wait_count <= STEP_WAIT;
        state <= SETTLE;
    endtask

    // The filter keeps its applied setting, and the next tick runs again.
    task automatic fail();
        trial_bank <= bank;
        trial_tap <= tap;
        master_en <= 1'b0;
        kick <= 1'b0;
        fast <= 1'b0;
        apply <= 1'b1;
        done <= 1'b0;
        tune_error <= 1'b1;
        need_run <= 1'b1;
        state <= IDLE;
    endtask

    task automatic finish();
        fast <= 1'b0;
        done <= 1'b1;
        tune_error <= 1'b0;
        need_run <= 1'b0;
        state <= IDLE;
    endtask

endmodule

// Tuning controller testbench
`timescale 1ns / 1ps

module tune_ctrl_tb;
    // The tick is 2^12 cycles (256 us) in place of 2^17 (8.2 ms), so that the drift cases fit the bench's time.
    localparam int TICK_BITS = 12;
    localparam int TARGET_COUNT = 819;
    localparam int DEAD_BAND = 3;
    localparam real CLOCK_NS = 62.5;
    localparam real TICK_NS = CLOCK_NS * (1 << TICK_BITS);

    // A code is judged within one count of a 32-cycle window, and a tap within three counts of a
    // 128-cycle window, the error of a count extrapolated one tap beyond two measured ones.
    localparam real CODE_TOLERANCE = 0.0055;
    localparam real TAP_TOLERANCE = 0.0037;
    localparam real DONE_LIMIT_US = 300.0;

    // A count must start with the trial tap within 0.1 % of its step, the DAC bench's settling band,
    // and the filter's vctrl must be within 2 mV of the applied tap (0.06 % of the centre) when fast falls.
    localparam real STEP_RESIDUAL = 0.001;
    localparam real VCTRL_TOLERANCE = 0.002;

    // Filter's vctrl through the switch: the DAC bench's applied step into 160 pF, 10.97 us to 0.1 %
    // at slow_cold on the fast string, and the slow string's 94 kOhm at mid-scale
    localparam real FILTER_FAST_TAU_NS = 1590.0;
    localparam real FILTER_SLOW_TAU_NS = 15000.0;

    // DOWN_TAP of each code must lie this many taps above the highest tap at which the code first runs
    // as fast as the code below at tap 0, over the MIM and supply ranges below.
    localparam int DOWN_MARGIN = 2;
    real mim_range [3] = '{0.9, 1.0, 1.1};
    real supply_range [3] = '{3.135, 3.3, 3.465};

    logic clk_ref = 1'b0;
    logic rst_n = 1'b0;
    logic power_good = 1'b0;
    logic self_tune = 1'b0;
    logic master;
    logic [2:0] trial_bank;
    logic [6:0] trial_tap;
    logic [2:0] bank;
    logic [6:0] tap;
    logic master_en;
    logic kick;
    logic fast;
    logic apply;
    logic done;
    logic tune_error;

    always #(CLOCK_NS / 2.0) clk_ref = ~clk_ref;

    tune_ctrl #(
        .TARGET_COUNT(TARGET_COUNT),
        .DEAD_BAND(DEAD_BAND),
        .TICK_BITS(TICK_BITS)
    ) dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .power_good(power_good), .self_tune(self_tune),
        .master(master), .trial_bank(trial_bank), .trial_tap(trial_tap), .bank(bank), .tap(tap),
        .master_en(master_en), .kick(kick), .fast(fast), .apply(apply), .done(done), .tune_error(tune_error)
    );

    master_model model (
        .enable(master_en), .fast(fast), .bank(trial_bank), .tap(trial_tap), .out(master)
    );

    int failures = 0;
    int checks = 0;
    real target_mhz;
    real longest_us = 0.0;
    real worst_error = 0.0;
    real worst_excess = 0.0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f us: %s", $realtime / 1000.0, message);
        end
    endtask

    // Exhaustive search of the model

    function automatic int lowest_code();
        lowest_code = -1;
        for (int code = 7; code >= 0; code--)
            if (model.frequency(code, 0) <= target_mhz) lowest_code = code;
    endfunction

    function automatic real error_at(input int code, input int code_tap);
        error_at = model.frequency(code, code_tap) / target_mhz - 1.0;
        if (error_at < 0.0) error_at = -error_at;
    endfunction

    function automatic int best_tap(input int code);
        best_tap = 0;
        for (int candidate = 1; candidate < 128; candidate++)
            if (error_at(code, candidate) < error_at(code, best_tap)) best_tap = candidate;
    endfunction

    function automatic int down_tap(input int code);
        down_tap = dut.DOWN_TAP[code * 7 +: 7];
    endfunction

    // A code reaches when its slowest setting is at or below the target within a count.
    function automatic bit code_reaches(input int code, input real tolerance);
        code_reaches = model.frequency(code, 0) <= target_mhz * (1.0 + tolerance);
    endfunction

    // Judge the applied setting: the lowest code that reaches, or in hold a higher one whose tap
    // has not passed its bank-down tap, and the tap nearest to the target at that code
    task automatic check_setting(input string label, input bit holding);
        int code;
        int code_tap;
        int reference;
        bit lower_reaches;
        bit code_ok;
        real error;
        real best;
        real limit;
        code = bank;
        code_tap = tap;
        reference = lowest_code();
        lower_reaches = code > 0 && model.frequency(code - 1, 0) <= target_mhz * (1.0 - CODE_TOLERANCE);
        code_ok = code_reaches(code, CODE_TOLERANCE) && (!lower_reaches || (holding && code_tap <= down_tap(code)));
        error = error_at(code, code_tap);
        best = error_at(code, best_tap(code));
        limit = best + TAP_TOLERANCE;
        if (holding && limit < (DEAD_BAND + 1.0) / TARGET_COUNT + 0.0005)
            limit = (DEAD_BAND + 1.0) / TARGET_COUNT + 0.0005;
        if (!holding && error > worst_error) worst_error = error;
        if (!holding && error - best > worst_excess) worst_excess = error - best;
        check(done && !tune_error, $sformatf("%s: done %0d, tune_error %0d", label, done, tune_error));
        check(code_ok, $sformatf("%s: code %0d, the lowest that reaches is %0d", label, code, reference));
        check(error <= limit, $sformatf("%s: code %0d tap %0d is %0.3f %% off, limit %0.3f %%",
            label, code, code_tap, 100.0 * error, 100.0 * limit));
    endtask

    task automatic set_die(input real gm_scale, input real mim_scale, input real vdd);
        model.gm_scale = gm_scale;
        model.mim_scale = mim_scale;
        model.vdd = vdd;
    endtask

    // Lowest tap at which a code runs as fast as the code below at tap 0
    function automatic int crossing_tap(input int code);
        crossing_tap = 128;
        for (int code_tap = 127; code_tap >= 0; code_tap--)
            if (model.frequency(code, code_tap) >= model.frequency(code - 1, 0)) crossing_tap = code_tap;
    endfunction

    // Check DOWN_TAP and the dead band against the DAC's taps over MIM and supply
    task automatic check_taps();
        int highest [8];
        int typical [8];
        real largest_step;
        real step;
        string expected;
        for (int code = 1; code < 8; code++) highest[code] = 0;
        largest_step = 0.0;
        for (int mim = 0; mim < 3; mim++) begin
            for (int supply = 0; supply < 3; supply++) begin
                set_die(1.0, mim_range[mim], supply_range[supply]);
                for (int code = 1; code < 8; code++) begin
                    if (crossing_tap(code) > highest[code]) highest[code] = crossing_tap(code);
                    if (mim == 1 && supply == 1) typical[code] = crossing_tap(code);
                end
                for (int code = 0; code < 8; code++) begin
                    for (int code_tap = 0; code_tap < 127; code_tap++) begin
                        step = model.frequency(code, code_tap + 1) / model.frequency(code, code_tap) - 1.0;
                        if (step > largest_step) largest_step = step;
                    end
                end
            end
        end
        set_die(1.0, 1.0, 3.3);
        expected = "7'd127";
        for (int code = 1; code < 8; code++) begin
            $display("code %0d: crossing at tap %0d at tt and 3.3 V, at most %0d, DOWN_TAP %0d",
                code, typical[code], highest[code], down_tap(code));
            check(down_tap(code) == highest[code] + DOWN_MARGIN,
                $sformatf("code %0d: DOWN_TAP %0d, the taps ask for %0d", code, down_tap(code), highest[code] + DOWN_MARGIN));
            expected = $sformatf("7'd%0d, %s", highest[code] + DOWN_MARGIN, expected);
        end
        $display("DOWN_TAP from the DAC's taps: {%s}", expected);

        // Half a tap step must lie inside the dead band, or hold toggles between two taps.
        $display("largest tap step %0.3f %%, dead band %0.3f %%", 100.0 * largest_step, 100.0 * DEAD_BAND / TARGET_COUNT);
        check(largest_step / 2.0 < 1.0 * DEAD_BAND / TARGET_COUNT,
            $sformatf("half the largest tap step, %0.3f %%, is not inside the dead band", 50.0 * largest_step));
    endtask

    // Wait for done or tune_error, at most a limit, and give the time in us
    task automatic wait_result(input real limit_us, output real elapsed_us);
        real start_ns;
        start_ns = $realtime;
        fork
            wait (done || tune_error);
            #(limit_us * 1000.0);
        join_any
        disable fork;
        elapsed_us = ($realtime - start_ns) / 1000.0;
    endtask

    // Wait for the master and the fast string to turn off at the end of a run
    task automatic wait_run(input real limit_us, output real elapsed_us);
        real start_ns;
        start_ns = $realtime;
        fork
            wait (!master_en && !fast);
            #(limit_us * 1000.0);
        join_any
        disable fork;
        elapsed_us = ($realtime - start_ns) / 1000.0;
    endtask

    // Pulse rst_n and run from its rising edge
    task automatic run_from_reset(output real elapsed_us);
        @(negedge clk_ref) rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        wait_result(2000.0, elapsed_us);
    endtask

    task automatic tuned_run(input string label, input real gm_scale, input real mim_scale, input real vdd,
        input bit verbose);
        real elapsed_us;
        set_die(gm_scale, mim_scale, vdd);
        run_from_reset(elapsed_us);
        if (elapsed_us > longest_us) longest_us = elapsed_us;
        check(elapsed_us <= DONE_LIMIT_US, $sformatf("%s: done after %0.1f us", label, elapsed_us));
        check_setting(label, 1'b0);
        if (verbose)
            $display("%-12s gm %0.3f mim %0.2f vdd %0.3f: code %0d tap %0d (search: code %0d tap %0d), %0.3f %% off, done after %0.1f us",
                label, gm_scale, mim_scale, vdd, bank, tap, lowest_code(), best_tap(lowest_code()),
                100.0 * (model.frequency(bank, tap) / target_mhz - 1.0), elapsed_us);
    endtask

    // Fine sweep of the target across every code, run as a sweep of the die against the fixed target
    task automatic sweep(input real mim_scale, input real vdd, input real ratio);
        real low;
        real high;
        real gm_scale;
        int failures_before;
        int runs;
        int per_code [8];
        set_die(1.0, mim_scale, vdd);
        low = target_mhz / model.frequency(0, 127) * 1.001;
        high = target_mhz / model.frequency(7, 0) * 0.999;
        failures_before = failures;
        runs = 0;
        for (int code = 0; code < 8; code++) per_code[code] = 0;
        gm_scale = low;
        for (int index = 0; index < 2000 && gm_scale <= high; index++) begin
            tuned_run($sformatf("sweep %0.2f", mim_scale), gm_scale, mim_scale, vdd, 1'b0);
            per_code[bank]++;
            runs++;
            gm_scale = gm_scale * ratio;
        end
        $display("sweep mim %0.2f vdd %0.3f: %0d runs from gm %0.3f to %0.3f, runs per code %0d %0d %0d %0d %0d %0d %0d %0d, %0d failed checks",
            mim_scale, vdd, runs, low, high, per_code[0], per_code[1], per_code[2], per_code[3],
            per_code[4], per_code[5], per_code[6], per_code[7], failures - failures_before);
    endtask

    // Drift the die's gm in hold, one step a tick, then let tracking settle
    int bank_moves_down = 0;
    int bank_moves_up = 0;

    task automatic drift(input string label, input real factor, input real step);
        int steps;
        int down_before;
        int up_before;
        down_before = bank_moves_down;
        up_before = bank_moves_up;
        steps = $rtoi($ln(factor) / $ln(1.0 + step) + 0.5);
        if (steps < 0) steps = -steps;
        for (int index = 0; index < steps; index++) begin
            #(TICK_NS);
            model.gm_scale = model.gm_scale * (factor > 1.0 ? 1.0 + step : 1.0 / (1.0 + step));
        end
        #(40 * TICK_NS);
        check_setting(label, 1'b1);
        $display("%-12s gm %0.3f vdd %0.3f: code %0d tap %0d (search: code %0d tap %0d), %0.3f %% off, bank moves %0d down, %0d up",
            label, model.gm_scale, model.vdd, bank, tap, lowest_code(), best_tap(lowest_code()),
            100.0 * (model.frequency(bank, tap) / target_mhz - 1.0),
            bank_moves_down - down_before, bank_moves_up - up_before);
    endtask

    // Move the supply of the DAC's string in hold, 5 mV a tick, then let tracking settle
    task automatic drift_supply(input string label, input real vdd);
        int steps;
        real start;
        start = model.vdd;
        steps = $rtoi((vdd > start ? vdd - start : start - vdd) / 0.005 + 0.5);
        for (int index = 1; index <= steps; index++) begin
            #(TICK_NS);
            model.vdd = start + (vdd - start) * index / steps;
        end
        model.vdd = vdd;
        drift(label, 1.0, 0.001);
    endtask

    // Filter's vctrl: it follows the applied tap while the switch is closed, and holds while it is open.
    real filter_from;
    real filter_to;
    real filter_change_ns = 0.0;
    real filter_tau_ns = FILTER_SLOW_TAU_NS;
    bit filter_connected = 1'b0;
    real worst_vctrl_mv = 0.0;
    int vctrl_checks = 0;
    real worst_step_residual = 0.0;

    function automatic real filter_vctrl();
        if (!filter_connected) filter_vctrl = filter_from;
        else filter_vctrl = filter_to + (filter_from - filter_to) * $exp(-($realtime - filter_change_ns) / filter_tau_ns);
    endfunction

    initial begin
        wait (model.ready);
        filter_from = model.tap_voltage(64);
        filter_to = filter_from;
    end

    always @(tap or apply or self_tune or fast or model.vdd) begin
        wait (model.ready);
        filter_from = filter_vctrl();
        filter_to = model.tap_voltage(tap);
        filter_connected = apply === 1'b1 && self_tune === 1'b1;
        filter_change_ns = $realtime;
        filter_tau_ns = fast ? FILTER_FAST_TAU_NS : FILTER_SLOW_TAU_NS;
    end

    // When fast falls at the end of a search, the filter's vctrl sits on the applied tap.
    always @(negedge fast) begin
        real error;
        #1;
        if (rst_n && power_good && !tune_error && self_tune) begin
            error = filter_vctrl() - model.tap_voltage(tap);
            if (error < 0.0) error = -error;
            if (1000.0 * error > worst_vctrl_mv) worst_vctrl_mv = 1000.0 * error;
            vctrl_checks++;
            check(filter_connected && error <= VCTRL_TOLERANCE,
                $sformatf("filter's vctrl %0.1f mV from code %0d tap %0d when fast falls", 1000.0 * error, bank, tap));
        end
    end

    // Each count of a search starts with the trial tap settled.
    always @(posedge clk_ref) begin
        real residual;
        #1;
        if (fast && dut.state == dut.COUNT && dut.count == 15'd0 && model.step_volts > 0.0) begin
            residual = model.dac_volts() - model.volts_to;
            if (residual < 0.0) residual = -residual;
            residual = residual / model.step_volts;
            if (residual > worst_step_residual) worst_step_residual = residual;
        end
    end

    // Applied setting: it moves only at the end of a search as apply rises, by one tap in hold, or
    // to its reset value. apply is low exactly while a search runs, fast stays on without the master
    // only while vctrl follows the copy, and in reset the outputs rest at their reset values.
    logic [2:0] last_bank;
    logic [6:0] last_tap;
    logic last_fast;
    logic last_apply;
    int follow_cycles = 0;
    int monitor_failures = 0;

    always @(posedge clk_ref) begin
        #1;
        if (!rst_n || !power_good) begin
            if (bank != 3'd2 || tap != 7'd64 || trial_bank != 3'd2 || trial_tap != 7'd64
                || master_en || fast || !apply || kick || done || tune_error) begin
                monitor_failures++;
                if (monitor_failures <= 10) $display("FAIL at %0.1f us: outputs not at reset values in reset", $realtime / 1000.0);
            end
        end else if (bank != last_bank || tap != last_tap) begin
            if (bank == last_bank && (tap == last_tap + 7'd1 || tap + 7'd1 == last_tap) && !last_fast && last_apply) begin
                // tracking step
            end else if (!last_apply && apply && bank == trial_bank && tap == trial_tap) begin
                if (bank > last_bank) bank_moves_up++;
                if (bank < last_bank) bank_moves_down++;
            end else begin
                monitor_failures++;
                if (monitor_failures <= 10)
                    $display("FAIL at %0.1f us: applied setting moved from code %0d tap %0d to code %0d tap %0d during a search",
                        $realtime / 1000.0, last_bank, last_tap, bank, tap);
            end
        end
        if (!master_en && kick) begin
            monitor_failures++;
            if (monitor_failures <= 10) $display("FAIL at %0.1f us: kick without the master", $realtime / 1000.0);
        end
        if (apply !== !(master_en && fast)) begin
            monitor_failures++;
            if (monitor_failures <= 10)
                $display("FAIL at %0.1f us: apply %0d with master_en %0d and fast %0d", $realtime / 1000.0, apply, master_en, fast);
        end
        follow_cycles = !master_en && fast ? follow_cycles + 1 : 0;
        if (follow_cycles > dut.APPLY_CYCLES + 1) begin
            monitor_failures++;
            if (monitor_failures <= 10) $display("FAIL at %0.1f us: fast on without the master too long", $realtime / 1000.0);
        end
        last_bank = bank;
        last_tap = tap;
        last_fast = fast;
        last_apply = apply;
    end

    initial begin
        real elapsed_us;
        real error_us;
        real tick_wait_us;
        bit started;
        string dies [9];
        real gm_scales [9];
        real mim_scales [9];
        real supplies [9];

        target_mhz = 128.0 * 16.0 / TARGET_COUNT;

        // Nine dies: gm of the gm_unit bench at -40, 27 and 85 C against tt at 27 C, MIM at the corner's
        dies = '{"tt -40 C", "tt 27 C", "tt 85 C", "ss -40 C", "ss 27 C", "ss 85 C", "ff -40 C", "ff 27 C", "ff 85 C"};
        gm_scales = '{1.253, 1.0, 0.833, 1.017, 0.825, 0.695, 1.510, 1.191, 0.983};
        mim_scales = '{1.0, 1.0, 1.0, 1.1, 1.1, 1.1, 0.9, 0.9, 0.9};
        supplies = '{3.3, 3.3, 3.3, 3.135, 3.135, 3.135, 3.465, 3.465, 3.465};

        // Bank-down taps against the DAC's taps
        wait (model.ready);
        $display("Bank-down taps and tap steps");
        check_taps();

        // Power up
        #500 power_good = 1'b1;
        #500;

        // Run each die from reset
        $display("Nine dies, target %0.4f MHz", target_mhz);
        for (int die = 0; die < 9; die++) tuned_run(dies[die], gm_scales[die], mim_scales[die], supplies[die], 1'b1);

        // Sweep the target finely over every code
        $display("Target sweeps");
        sweep(1.0, 3.3, 1.003);
        sweep(0.9, 3.465, 1.01);
        sweep(1.1, 3.135, 1.01);

        // Targets outside the range at both end codes
        $display("Targets outside the range");
        set_die(1.0, 1.0, 3.3);
        set_die(0.97 * target_mhz / model.frequency(0, 127), 1.0, 3.3);
        run_from_reset(elapsed_us);
        check(tune_error && !done && !master_en && bank == 3'd2 && tap == 7'd64,
            $sformatf("too slow a die: tune_error %0d, done %0d, code %0d tap %0d", tune_error, done, bank, tap));
        $display("too slow     gm %0.3f: tune_error %0d after %0.1f us, code %0d tap %0d", model.gm_scale, tune_error, elapsed_us, bank, tap);
        set_die(1.0, 1.0, 3.3);
        set_die(1.03 * target_mhz / model.frequency(7, 0), 1.0, 3.3);
        run_from_reset(elapsed_us);
        check(tune_error && !done && !master_en && bank == 3'd2 && tap == 7'd64,
            $sformatf("too fast a die: tune_error %0d, done %0d, code %0d tap %0d", tune_error, done, bank, tap));
        $display("too fast     gm %0.3f: tune_error %0d after %0.1f us, code %0d tap %0d", model.gm_scale, tune_error, elapsed_us, bank, tap);

        // A master that never starts times out, and the next tick runs again
        $display("Master that never starts");
        set_die(1.0, 1.0, 3.3);
        model.alive = 1'b0;
        self_tune = 1'b1;
        run_from_reset(elapsed_us);
        check(tune_error && !done && elapsed_us < 60.0 && bank == 3'd2 && tap == 7'd64,
            $sformatf("dead master: tune_error %0d after %0.1f us, code %0d tap %0d", tune_error, elapsed_us, bank, tap));
        $display("dead master: tune_error %0d after %0.1f us", tune_error, elapsed_us);
        model.alive = 1'b1;
        error_us = $realtime / 1000.0;
        wait (master_en);
        tick_wait_us = $realtime / 1000.0 - error_us;
        wait_run(1000.0, elapsed_us);
        check(tick_wait_us < TICK_NS / 1000.0 + 1.0, $sformatf("retry after %0.1f us", tick_wait_us));
        check_setting("retry", 1'b0);
        $display("retry: master on %0.1f us after the error (tick %0.1f us), done %0.1f us later, code %0d tap %0d",
            tick_wait_us, TICK_NS / 1000.0, elapsed_us, bank, tap);

        // rst_n and power_good in the middle of a run
        $display("Reset in the middle of a run");
        set_die(1.253, 1.0, 3.3);
        @(negedge clk_ref) rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        #120000;
        check(master_en && fast && !done, "a run was in progress at 120 us");
        rst_n = 1'b0;
        #2;
        check(!master_en && !fast && !done && bank == 3'd2 && tap == 7'd64 && trial_bank == 3'd2 && trial_tap == 7'd64,
            "rst_n low: master off and the reset setting");
        #2000 rst_n = 1'b1;
        wait_result(2000.0, elapsed_us);
        check_setting("after rst_n", 1'b0);
        $display("rst_n at 120 us: run again, code %0d tap %0d after %0.1f us", bank, tap, elapsed_us);
        @(negedge clk_ref) rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        #80000;
        power_good = 1'b0;
        #2;
        check(!master_en && !fast && !done && bank == 3'd2 && tap == 7'd64, "power_good low: master off and the reset setting");
        #2000 power_good = 1'b1;
        wait_result(2000.0, elapsed_us);
        check_setting("after power_good", 1'b0);
        $display("power_good at 80 us: run again, code %0d tap %0d after %0.1f us", bank, tap, elapsed_us);

        // self_tune raised during a run: the filter keeps the reset setting until the run ends
        $display("self_tune raised during a run");
        self_tune = 1'b0;
        set_die(0.833, 1.0, 3.3);
        @(negedge clk_ref) rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        #100000 self_tune = 1'b1;
        check(fast && bank == 3'd2 && tap == 7'd64, "self_tune raised in a run: reset setting applied");
        wait_result(2000.0, elapsed_us);
        check_setting("self_tune in a run", 1'b0);
        $display("self_tune at 100 us: code %0d tap %0d after %0.1f us more", bank, tap, elapsed_us);
        started = 1'b0;
        fork
            begin
                @(posedge master_en) started = 1'b1;
            end
            #(TICK_NS + 1000.0);
        join_any
        disable fork;
        check(started && !fast, "tracking count at the next tick");

        // self_tune low: no tracking; rising: a run with the applied setting kept
        #(TICK_NS);
        self_tune = 1'b0;
        #(TICK_NS / 2.0);
        started = 1'b0;
        fork
            begin
                @(posedge master_en) started = 1'b1;
            end
            #(3.0 * TICK_NS);
        join_any
        disable fork;
        check(!started, "no tracking count while self_tune is low");
        set_die(0.9, 1.0, 3.3);
        self_tune = 1'b1;
        #1000;
        check(master_en && fast && !done, "self_tune rising starts a run");
        wait_result(2000.0, elapsed_us);
        check_setting("self_tune rising", 1'b0);
        $display("self_tune rising: run, code %0d tap %0d after %0.1f us", bank, tap, elapsed_us);

        // Drift in hold both ways across bank steps
        $display("Drift in hold");
        set_die(1.0, 1.0, 3.3);
        run_from_reset(elapsed_us);
        check_setting("before drift", 1'b0);
        drift("warming", 0.80, 0.001);
        check(bank_moves_down > 0, "warming moved the bank down");
        drift("cooling", 1.6, 0.001);
        check(bank_moves_up > 0, "cooling moved the bank up");
        drift("warming", 0.75, 0.002);
        set_die(1.0, 1.1, 3.3);
        drift("mim 1.1", 0.85, 0.001);

        // Supply drift in hold, which moves every tap: the ff die at -40 C from 3.465 V down and back
        $display("Supply drift in hold");
        set_die(1.510, 0.9, 3.465);
        run_from_reset(elapsed_us);
        check_setting("before supply", 1'b0);
        drift_supply("supply falls", 3.135);
        drift_supply("supply rises", 3.465);

        // A dead master in hold keeps the applied setting, and the next tick runs again
        $display("Master lost in hold");
        begin
            logic [2:0] held_bank;
            logic [6:0] held_tap;
            held_bank = bank;
            held_tap = tap;
            model.alive = 1'b0;
            wait (tune_error);
            check(!done && bank == held_bank && tap == held_tap,
                $sformatf("dead master in hold: code %0d tap %0d kept, done %0d", bank, tap, done));
            $display("dead master in hold: tune_error, code %0d tap %0d kept", bank, tap);
            model.alive = 1'b1;
            wait (done);
            check_setting("retry in hold", 1'b0);
            $display("retry in hold: code %0d tap %0d", bank, tap);
        end

        check(monitor_failures == 0, $sformatf("%0d monitor failures", monitor_failures));
        check(worst_step_residual <= STEP_RESIDUAL,
            $sformatf("a count started with the trial tap %0.4f %% of its step away", 100.0 * worst_step_residual));
        $display("filter's vctrl judged at %0d ends of a search with self_tune high", vctrl_checks);
        $display("checks = %0d", checks);
        $display("time_to_done_us = %0.1f", longest_us);
        $display("worst_error_pct = %0.3f", 100.0 * worst_error);
        $display("worst_excess_pct = %0.3f", 100.0 * worst_excess);
        $display("step_residual_pct = %0.4f", 100.0 * worst_step_residual);
        $display("vctrl_error_mv = %0.3f", worst_vctrl_mv);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #2e9;
        $display("FAIL: the bench ran out of time");
        $display("failures = %0d", failures + 1);
        $finish;
    end
endmodule

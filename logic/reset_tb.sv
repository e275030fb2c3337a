// Tuning controller reset test
`timescale 1ns / 1ps

module reset_tb;
    localparam int OUTPUT_BITS = 26;

    logic clk_ref = 1'b0;
    logic rst_n;
    logic power_good;
    logic self_tune;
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

    always #31.25 clk_ref = ~clk_ref;

    // Parameters stay at their defaults, so that a synthesised netlist fits the same test.
    tune_ctrl dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .power_good(power_good), .self_tune(self_tune),
        .master(master), .trial_bank(trial_bank), .trial_tap(trial_tap), .bank(bank), .tap(tap),
        .master_en(master_en), .kick(kick), .fast(fast), .apply(apply), .done(done), .tune_error(tune_error)
    );

    // Master at 2.5 MHz while it runs
    bit master_running = 1'b0;

    always begin
        wait (master_running);
        master = 1'b0;
        while (master_running) #200 master = ~master;
    end

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int samples = 0;

    assign outputs = {trial_bank, trial_tap, bank, tap, master_en, kick, fast, apply, done, tune_error};

    function automatic string bit_name(input int index);
        string names [OUTPUT_BITS];
        names = '{"trial_bank[2]", "trial_bank[1]", "trial_bank[0]",
            "trial_tap[6]", "trial_tap[5]", "trial_tap[4]", "trial_tap[3]", "trial_tap[2]", "trial_tap[1]", "trial_tap[0]",
            "bank[2]", "bank[1]", "bank[0]",
            "tap[6]", "tap[5]", "tap[4]", "tap[3]", "tap[2]", "tap[1]", "tap[0]",
            "master_en", "kick", "fast", "apply", "done", "tune_error"};
        bit_name = names[OUTPUT_BITS - 1 - index];
    endfunction

    // Record every output bit that is x or z now
    task automatic sample(input string label);
        int found;
        found = 0;
        samples++;
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            if ($isunknown(outputs[index])) begin
                if (!unknown[index]) $display("unknown %s: %s", label, bit_name(index));
                unknown[index] = 1'b1;
                found++;
            end
        end
        if (found > 0) $display("%s: %0d outputs unknown at %0.1f ns", label, found, $realtime);
    endtask

    task automatic sample_cycles(input string label, input int cycles);
        repeat (cycles) begin
            @(posedge clk_ref);
            #1 sample(label);
        end
    endtask

    initial begin
        int count;

        // rst_n falls with every other input unknown, before any clock edge
        #10 rst_n = 1'b0;
        #1 sample("rst_n low, no clock edge yet");
        $display("rst_n low with the other inputs unknown");
        sample_cycles("rst_n low, inputs unknown", 8);

        // Logic supply first: rst_n high, power_good low
        power_good = 1'b0;
        #3 rst_n = 1'b1;
        #5 sample("power_good low");
        $display("power_good low, rst_n high");
        sample_cycles("power_good low", 8);

        // Release into a run, with the master running
        self_tune = 1'b0;
        master_running = 1'b1;
        #100 power_good = 1'b1;
        $display("released into a run");
        sample_cycles("run", 2000);

        // rst_n pulled between clock edges in the middle of the run
        #13 rst_n = 1'b0;
        #1 sample("rst_n low in a run");
        $display("rst_n low in the middle of a run");
        sample_cycles("rst_n low in a run", 8);
        #7 rst_n = 1'b1;
        sample_cycles("second run", 6000);

        // power_good dropping in hold, then self_tune raised after the release
        #21 power_good = 1'b0;
        #1 sample("power_good low in hold");
        $display("power_good low in hold");
        sample_cycles("power_good low in hold", 8);
        power_good = 1'b1;
        sample_cycles("after power_good", 100);
        self_tune = 1'b1;
        sample_cycles("self_tune high", 6000);

        count = 0;
        for (int index = 0; index < OUTPUT_BITS; index++) count += unknown[index];
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", count);
        $finish;
    end
endmodule

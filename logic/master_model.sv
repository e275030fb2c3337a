// Behavioural master oscillator
`timescale 1ns / 1ps

module master_model #(
    parameter int SEED = 7
) (
    input  logic       enable,
    input  logic       fast,
    input  logic [2:0] bank,
    input  logic [6:0] tap,
    output logic       out
);
    // The node holds 3.5 + code units and a fixed part, which gives code 0 a fine range of 1.36,
    // near the smallest that the tuning_range bench reads on the extracted filter (1.333 to 1.376).
    localparam real FIXED_PF = 1.2;
    localparam real MIM_PF = 0.3725;
    localparam real START_NS = 4000.0;
    localparam real SWING_TAU_NS = 5000.0;
    localparam real SWING_ERROR = 0.02;

    // Trial tap into the wells' 30 pF: the DAC bench's slowest trial step, 2.54 us to 0.1 % at
    // slow_cold, on the fast string, and the slow string's 94 kOhm at mid-scale in hold
    localparam real FAST_TAU_NS = 370.0;
    localparam real SLOW_TAU_NS = 2800.0;

    // Scale so that the typical die runs at 2.5 MHz at code 1 and 1.20 V, where the benches tune it
    localparam real SCALE_MHZ_PF = 12.756315;

    // Die: gm and MIM against typical and the supply of the DAC's string; alive clear keeps the
    // oscillator from starting
    real gm_scale = 1.0;
    real mim_scale = 1.0;
    real vdd = 3.3;
    bit alive = 1'b1;

    // Unit capacitance at tt (pF) at 0.3 to 3.0 V in 0.1 V steps, half MIM and half varactor
    // Read from the cap_unit bench: signoff sim signoff/complex_filter.toml cap_unit --corner tt (2026-12-24).
    function automatic real unit_point(input int index);
        case (index)
            0: unit_point = 0.963847;
            1: unit_point = 0.959592;
            2: unit_point = 0.954522;
            3: unit_point = 0.948406;
            4: unit_point = 0.94093;
            5: unit_point = 0.931695;
            6: unit_point = 0.920214;
            7: unit_point = 0.905963;
            8: unit_point = 0.888461;
            9: unit_point = 0.867228;
            10: unit_point = 0.84173;
            11: unit_point = 0.812285;
            12: unit_point = 0.781632;
            13: unit_point = 0.753729;
            14: unit_point = 0.730614;
            15: unit_point = 0.712018;
            16: unit_point = 0.696899;
            17: unit_point = 0.68434;
            18: unit_point = 0.673695;
            19: unit_point = 0.664518;
            20: unit_point = 0.656498;
            21: unit_point = 0.649408;
            22: unit_point = 0.64308;
            23: unit_point = 0.637386;
            24: unit_point = 0.632227;
            25: unit_point = 0.627528;
            26: unit_point = 0.623293;
            default: unit_point = 0.619992;
        endcase
    endfunction

    // DAC taps as fractions of vdd, read from the file that +dac_taps names
    // benches/logic.tcl writes that file with circuit/dac.tcl -taps, from the string's own plan.
    real tap_ratio [128];

    task automatic read_taps();
        string path;
        int file;
        int found;
        if (!$value$plusargs("dac_taps=%s", path)) $fatal(1, "master_model: no +dac_taps file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "master_model: cannot open %s", path);
        for (int index = 0; index < 128; index++) begin
            found = $fscanf(file, "%f", tap_ratio[index]);
            if (found != 1) $fatal(1, "master_model: %s holds fewer than 128 taps", path);
        end
        $fclose(file);
        for (int index = 1; index < 128; index++)
            if (tap_ratio[index] <= tap_ratio[index - 1]) $fatal(1, "master_model: tap %0d is not above the one below", index);
    endtask

    function automatic real tap_voltage(input int code_tap);
        tap_voltage = vdd * tap_ratio[code_tap];
    endfunction

    function automatic real unit_cap(input real volts);
        real position;
        int index;
        position = (volts - 0.3) / 0.1;
        if (position < 0.0) position = 0.0;
        if (position > 27.0) position = 27.0;
        index = $rtoi(position);
        if (index > 26) index = 26;
        unit_cap = unit_point(index) + (unit_point(index + 1) - unit_point(index)) * (position - index)
            + (mim_scale - 1.0) * MIM_PF;
    endfunction

    // Frequency in MHz at a code and a control voltage
    function automatic real frequency_at(input int code, input real volts);
        frequency_at = SCALE_MHZ_PF * gm_scale / ((3.5 + code) * unit_cap(volts) + FIXED_PF);
    endfunction

    function automatic real frequency(input int code, input int code_tap);
        frequency = frequency_at(code, tap_voltage(code_tap));
    endfunction

    // DAC tap voltage, settling on the fast or the hold string
    real volts_from;
    real volts_to;
    real step_volts;
    real change_ns;
    real tau_ns;
    int last_tap;
    bit ready = 1'b0;

    function automatic real dac_volts();
        dac_volts = volts_to + (volts_from - volts_to) * $exp(-($realtime - change_ns) / tau_ns);
    endfunction

    initial begin
        read_taps();
        volts_from = tap_voltage(64);
        volts_to = volts_from;
        step_volts = 0.0;
        last_tap = 64;
        change_ns = 0.0;
        tau_ns = SLOW_TAU_NS;
        ready = 1'b1;
    end

    always @(tap or fast or vdd) begin
        wait (ready);
        volts_from = dac_volts();
        volts_to = tap_voltage(tap);
        if (tap != last_tap) begin
            step_volts = volts_to - volts_from;
            if (step_volts < 0.0) step_volts = -step_volts;
            last_tap = tap;
        end
        change_ns = $realtime;
        tau_ns = fast ? FAST_TAU_NS : SLOW_TAU_NS;
    end

    // Oscillate from a random phase after start-up, a little fast until the swing settles
    integer seed = SEED;
    real on_ns;
    real now_mhz;

    initial out = 1'b0;

    always begin
        wait (enable && alive);
        on_ns = $realtime;
        #(START_NS + $dist_uniform(seed, 0, 400));
        while (enable && alive) begin
            now_mhz = frequency_at(bank, dac_volts())
                * (1.0 + SWING_ERROR * $exp(-($realtime - on_ns) / SWING_TAU_NS));
            #(500.0 / now_mhz) out = ~out;
        end
        out = 1'b0;
    end
endmodule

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
    localparam real FAST_TAU_NS = 300.0;
    localparam real SLOW_TAU_NS = 2500.0;

    // Scale so that the typical die runs at 2.5 MHz at code 1 and 1.20 V, where the benches tune it
    localparam real SCALE_MHZ_PF = 12.756315;

    // Die: gm and MIM against typical; alive clear keeps the oscillator from starting
    real gm_scale = 1.0;
    real mim_scale = 1.0;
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

    function automatic real tap_voltage(input int code_tap);
        tap_voltage = 0.3 + 2.7 * code_tap / 127.0;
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
    real change_ns;
    real tau_ns;

    function automatic real dac_volts();
        dac_volts = volts_to + (volts_from - volts_to) * $exp(-($realtime - change_ns) / tau_ns);
    endfunction

    initial begin
        volts_from = tap_voltage(64);
        volts_to = volts_from;
        change_ns = 0.0;
        tau_ns = SLOW_TAU_NS;
    end

    always @(tap or fast) begin
        volts_from = dac_volts();
        volts_to = tap_voltage(tap);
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

// Complex filter model testbench
`timescale 1ns / 1ps

module bench;
    parameter real STEP = 1.0;
    localparam real PI = 3.141592653589793;

    real in_i, in_q, vctrl, vdd, out_i, out_q;
    logic [2:0] bank;

    complex_filter #(.STEP(STEP)) filter (
        .in_i(in_i), .in_q(in_q), .vctrl(vctrl), .vdd(vdd), .bank(bank),
        .out_i(out_i), .out_q(out_q)
    );

    // Complex tones: frequency (Hz), differential peak (V), side (+1 for Q lagging I), phase (deg)
    real tone_frequency [0:255];
    real tone_peak [0:255];
    real tone_side [0:255];
    real tone_phase [0:255];
    int tones;

    // Settings and supply and control ripple
    int code;
    real vctrl_dc, vdd_dc, vctrl_ripple, vdd_ripple, ripple_frequency;
    real record_start, stop;

    task automatic read_tones(input string path);
        int file, count;
        real frequency, peak, side, phase;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "bench: cannot open tone file %s", path);
        tones = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%g %g %g %g\n", frequency, peak, side, phase);
            if (count != 4) $fatal(1, "bench: unreadable line in %s", path);
            if (tones > 255) $fatal(1, "bench: more than 256 tones in %s", path);
            tone_frequency[tones] = frequency;
            tone_peak[tones] = peak;
            tone_side[tones] = side;
            tone_phase[tones] = phase * PI / 180.0;
            tones++;
        end
        $fclose(file);
    endtask

    // Drive every input at time t (ns)
    task automatic drive(input real t);
        real seconds, angle;
        seconds = t * 1e-9;
        in_i = 0.0;
        in_q = 0.0;
        for (int k = 0; k < tones; k++) begin
            angle = 2.0 * PI * tone_frequency[k] * seconds + tone_phase[k];
            in_i += tone_peak[k] * $cos(angle);
            in_q += tone_side[k] * tone_peak[k] * $sin(angle);
        end
        vctrl = vctrl_dc + vctrl_ripple * $sin(2.0 * PI * ripple_frequency * seconds);
        vdd = vdd_dc + vdd_ripple * $sin(2.0 * PI * ripple_frequency * seconds);
    endtask

    initial begin
        string tone_path, out_path;
        int out_file;
        real t;
        if (!$value$plusargs("tones=%s", tone_path)) $fatal(1, "bench: give +tones=FILE");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "bench: give +out=FILE");
        if (!$value$plusargs("code=%d", code)) $fatal(1, "bench: give +code=N");
        if (!$value$plusargs("vctrl=%g", vctrl_dc)) $fatal(1, "bench: give +vctrl=V");
        if (!$value$plusargs("vdd=%g", vdd_dc)) $fatal(1, "bench: give +vdd=V");
        if (!$value$plusargs("start_us=%g", record_start)) $fatal(1, "bench: give +start_us=T");
        if (!$value$plusargs("stop_us=%g", stop)) $fatal(1, "bench: give +stop_us=T");
        if (!$value$plusargs("vctrl_ripple=%g", vctrl_ripple)) vctrl_ripple = 0.0;
        if (!$value$plusargs("vdd_ripple=%g", vdd_ripple)) vdd_ripple = 0.0;
        if (!$value$plusargs("ripple_hz=%g", ripple_frequency)) ripple_frequency = 0.0;
        read_tones(tone_path);
        bank = code;
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "bench: cannot write %s", out_path);
        $fdisplay(out_file, "time out_i out_q");

        // Set each input half a step ahead of the model's step, so that the model reads it settled
        t = 0.0;
        drive(t);
        #(STEP / 2.0);
        while (t < stop * 1e3) begin
            if (t >= record_start * 1e3) $fdisplay(out_file, "%.6e %.9e %.9e", t * 1e-9, out_i, out_q);
            t += STEP;
            drive(t);
            #(STEP);
        end
        $fclose(out_file);
        $finish;
    end
endmodule

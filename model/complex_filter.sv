// Complex band-pass filter, real-number model
`timescale 1ns / 1ps

module complex_filter #(
    // unit counts, as in the circuit
    parameter int PREAMP_INPUT = 10,
    parameter int PREAMP_LOAD = 1,
    parameter int B1_INPUT = 2,
    parameter int B1_DAMPING = 5,
    parameter int B1_FORWARD = 3,
    parameter int B1_FEEDBACK = 3,
    parameter int B1_CROSS1 = 8,
    parameter int B1_CROSS2 = 8,
    parameter int B2_INPUT = 3,
    parameter int B2_DAMPING = 2,
    parameter int B2_FORWARD = 4,
    parameter int B2_FEEDBACK = 5,
    parameter int B2_CROSS1 = 8,
    parameter int B2_CROSS2 = 8,

    // fixed capacitor units beside each bank; the last integrator carries a half unit for its load
    parameter real FIXED_UNITS = 3.0,
    parameter real OUTPUT_FIXED_UNITS = 2.5,
    parameter int BANK_UNITS = 7,

    // integration step (ns)
    parameter real STEP = 1.0
) (
    input real in_i,
    input real in_q,
    input real vctrl,
    input real vdd,
    input logic [2:0] bank,
    output real out_i,
    output real out_q
);

    // Node index: stage + path, path 0 for I and 1 for Q; the inputs are nodes too
    localparam int PRE = 0, B1V1 = 2, B1OUT = 4, B2V1 = 6, B2OUT = 8, IN = 10, NODES = 12;
    localparam int SUPPLIES = 3, VCTRL_POINTS = 28;
    localparam real VCTRL_FIRST = 0.3, VCTRL_PITCH = 0.1;

    // Block parameters at vdd - 50 mV, vdd and vdd + 50 mV
    real supply_at [0:SUPPLIES-1];
    real trip_at [0:SUPPLIES-1];  // plate common mode of the cu table
    real g1_at [0:SUPPLIES-1];
    real g3_at [0:SUPPLIES-1];
    real gout_at [0:SUPPLIES-1];
    real cin_at [0:SUPPLIES-1];
    real cout_at [0:SUPPLIES-1];
    real cm_at [0:SUPPLIES-1];
    real cr_at [0:SUPPLIES-1];
    real alpha_at [0:SUPPLIES-1];
    real k2_at [0:SUPPLIES-1];
    real gcmi_at [0:SUPPLIES-1];
    real gcm_at [0:SUPPLIES-1];
    real switch_on_at [0:SUPPLIES-1];
    real switch_off_at [0:SUPPLIES-1];
    real cu_at [0:SUPPLIES-1][0:VCTRL_POINTS-1];

    // Wiring and load of each node, and of each bank group when it is switched in
    real wiring [0:NODES-1];
    real group_wiring [0:NODES-1][0:2];

    // I to Q imbalance at the Q input
    real iq_gain_error;
    real iq_phase;

    // Unit two-port at the present supply: i_out = g(v_in, vcm_in) - cm dv_in/dt, i_in = -cr dv_out/dt
    real g1, g3, gout, cin, cout, cm, cr;

    // Common mode of the unit: its gm rises by alpha per volt of input common mode, and it sources
    // k2 v_in^2 + gcmi vcm_in into its outputs, which the diodes of every unit on the node sink by gcm
    real alpha, k2, gcmi, gcm;
    real cu, switch_on, switch_off;
    real cap [0:NODES-1];
    int inputs_on [0:NODES-1];
    int outputs_on [0:NODES-1];

    // Node voltages (differential), now and at the Euler trial point, with their slopes
    localparam int NOW = 0, TRIAL = 1;
    real v [0:1][0:NODES-1];
    real slope [0:1][0:NODES-1];
    real current [0:NODES-1];
    real rate [0:NODES-1];
    real vcm [0:NODES-1];
    real cm_current [0:NODES-1];
    int at;
    localparam int COUNT = 0, DIFFERENTIAL = 1, COMMON = 2;
    int mode;

    // Unit transconductance at an input common mode
    function automatic real g(input real x, input real common);
        return (g1 + alpha * common) * x + g3 * x * x * x;
    endfunction

    // One array of units from node from to node to, sign -1 for crossed outputs.
    // The transcapacitances take the slopes of the last evaluation, since they are about 1 % of each node's capacitance.
    task automatic connect(input int count, input int from, input int to, input real sign);
        case (mode)
            COUNT: begin
                outputs_on[to] += count;
                inputs_on[from] += count;
            end
            DIFFERENTIAL: begin
                current[to] += count * sign * (g(v[at][from], vcm[from]) - cm * rate[from]);
                current[from] -= count * sign * cr * rate[to];
            end
            default: cm_current[to] += count * (k2 * v[NOW][from] * v[NOW][from] + gcmi * vcm[from]);
        endcase
    endtask

    // Arrays of both paths: I receives -gx V(Q), Q receives +gx V(I)
    task automatic network;
        for (int p = 0; p < 2; p++) begin
            int q;
            real sign;
            q = 1 - p;
            sign = (p == 0) ? -1.0 : 1.0;

            // pre-amplifier: input array into a diode-connected load
            connect(PREAMP_INPUT, IN + p, PRE + p, 1.0);
            connect(PREAMP_LOAD, PRE + p, PRE + p, -1.0);

            // first biquad
            connect(B1_INPUT, PRE + p, B1V1 + p, 1.0);
            connect(B1_DAMPING, B1V1 + p, B1V1 + p, -1.0);
            connect(B1_FEEDBACK, B1OUT + p, B1V1 + p, -1.0);
            connect(B1_FORWARD, B1V1 + p, B1OUT + p, 1.0);
            connect(B1_CROSS1, B1V1 + q, B1V1 + p, sign);
            connect(B1_CROSS2, B1OUT + q, B1OUT + p, sign);

            // second biquad
            connect(B2_INPUT, B1OUT + p, B2V1 + p, 1.0);
            connect(B2_DAMPING, B2V1 + p, B2V1 + p, -1.0);
            connect(B2_FEEDBACK, B2OUT + p, B2V1 + p, -1.0);
            connect(B2_FORWARD, B2V1 + p, B2OUT + p, 1.0);
            connect(B2_CROSS1, B2V1 + q, B2V1 + p, sign);
            connect(B2_CROSS2, B2OUT + q, B2OUT + p, sign);
        end
    endtask

    // Node equations: C dv/dt is the sum of the unit currents into the node
    task automatic slopes(input int stage);
        at = stage;
        mode = DIFFERENTIAL;
        for (int n = 0; n < NODES; n++) current[n] = -outputs_on[n] * gout * v[at][n];
        network();
        for (int n = 0; n < IN; n++) slope[at][n] = current[n] / cap[n];
    endtask

    // Common mode of every node, quasi-static: its pole lies near 10 MHz, above the products of interest.
    // One relaxation sweep a step from the last values, because the loops of the common mode have gains below one.
    task automatic common_modes;
        mode = COMMON;
        for (int n = 0; n < NODES; n++) cm_current[n] = 0.0;
        network();
        for (int n = 0; n < IN; n++) vcm[n] = cm_current[n] / (outputs_on[n] * gcm);
    endtask

    // Interpolate a parameter between the three supplies
    function automatic real at_supply(input real low, input real middle, input real high, input real supply);
        if (supply < supply_at[1])
            return middle + (middle - low) * (supply - supply_at[1]) / (supply_at[1] - supply_at[0]);
        return middle + (high - middle) * (supply - supply_at[1]) / (supply_at[2] - supply_at[1]);
    endfunction

    // Capacitor unit at vctrl, held inside the measured range
    function automatic real unit_cap(input int s, input real control);
        real position;
        int k;
        position = (control - VCTRL_FIRST) / VCTRL_PITCH;
        if (position < 0.0) position = 0.0;
        if (position > VCTRL_POINTS - 1) position = VCTRL_POINTS - 1;
        k = $floor(position);
        if (k > VCTRL_POINTS - 2) k = VCTRL_POINTS - 2;
        return cu_at[s][k] + (cu_at[s][k+1] - cu_at[s][k]) * (position - k);
    endfunction

    // Parameters and node capacitances at this step
    task automatic update_parameters;
        real units;
        int on;
        g1 = at_supply(g1_at[0], g1_at[1], g1_at[2], vdd);
        g3 = at_supply(g3_at[0], g3_at[1], g3_at[2], vdd);
        gout = at_supply(gout_at[0], gout_at[1], gout_at[2], vdd);
        cin = at_supply(cin_at[0], cin_at[1], cin_at[2], vdd);
        cout = at_supply(cout_at[0], cout_at[1], cout_at[2], vdd);
        cm = at_supply(cm_at[0], cm_at[1], cm_at[2], vdd);
        cr = at_supply(cr_at[0], cr_at[1], cr_at[2], vdd);
        alpha = at_supply(alpha_at[0], alpha_at[1], alpha_at[2], vdd);
        k2 = at_supply(k2_at[0], k2_at[1], k2_at[2], vdd);
        gcmi = at_supply(gcmi_at[0], gcmi_at[1], gcmi_at[2], vdd);
        gcm = at_supply(gcm_at[0], gcm_at[1], gcm_at[2], vdd);
        switch_on = at_supply(switch_on_at[0], switch_on_at[1], switch_on_at[2], vdd);
        switch_off = at_supply(switch_off_at[0], switch_off_at[1], switch_off_at[2], vdd);
        cu = at_supply(unit_cap(0, vctrl), unit_cap(1, vctrl), unit_cap(2, vctrl), vdd);

        // units, switches and bank wiring on every integrator, then the unit ports and wiring of every node
        on = bank;
        for (int n = 0; n < IN; n++) begin
            cap[n] = wiring[n] + inputs_on[n] * cin + outputs_on[n] * cout;
            if (n >= B1V1) begin
                units = ((n >= B2OUT) ? OUTPUT_FIXED_UNITS : FIXED_UNITS) + on;
                cap[n] += units * cu + on * switch_on + (BANK_UNITS - on) * switch_off;
                for (int k = 0; k < 3; k++) if (bank[k]) cap[n] += group_wiring[n][k];
            end
        end
    endtask

    // Sample the inputs, the Q input with the imbalance
    task automatic sample_inputs(input int stage);
        v[stage][IN] = in_i;
        v[stage][IN+1] = (1.0 + iq_gain_error) * (in_q * $cos(iq_phase) - in_i * $sin(iq_phase));
    endtask

    // Read the parameter file: lines of name, three indices and a value
    task automatic read_parameters(input string path);
        int file, count, i, j, k;
        string name;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %d %d %g\n", name, i, j, k, value);
            if (count != 5) $fatal(1, "model: unreadable line in %s", path);
            if (name == "supply") supply_at[i] = value;
            else if (name == "trip") trip_at[i] = value;
            else if (name == "g1") g1_at[i] = value;
            else if (name == "g3") g3_at[i] = value;
            else if (name == "gout") gout_at[i] = value;
            else if (name == "cin") cin_at[i] = value;
            else if (name == "cout") cout_at[i] = value;
            else if (name == "cm") cm_at[i] = value;
            else if (name == "cr") cr_at[i] = value;
            else if (name == "alpha") alpha_at[i] = value;
            else if (name == "k2") k2_at[i] = value;
            else if (name == "gcmi") gcmi_at[i] = value;
            else if (name == "gcm") gcm_at[i] = value;
            else if (name == "switch_on") switch_on_at[i] = value;
            else if (name == "switch_off") switch_off_at[i] = value;
            else if (name == "cu") cu_at[i][j] = value;
            else if (name == "wiring") wiring[i] = value;
            else if (name == "group_wiring") group_wiring[i][j] = value;
            else $fatal(1, "model: unknown parameter %s in %s", name, path);
        end
        $fclose(file);
    endtask

    // Heun steps
    initial begin
        string path;
        real phase_deg;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model: give +params=FILE");
        for (int n = 0; n < NODES; n++) begin
            wiring[n] = 0.0;
            for (int k = 0; k < 3; k++) group_wiring[n][k] = 0.0;
        end
        read_parameters(path);
        if (!$value$plusargs("iq_gain_error=%g", iq_gain_error)) iq_gain_error = 0.0;
        if (!$value$plusargs("iq_phase_deg=%g", phase_deg)) phase_deg = 0.0;
        iq_phase = phase_deg * 3.141592653589793 / 180.0;

        // Count the unit ports on each node
        mode = COUNT;
        for (int n = 0; n < NODES; n++) begin
            inputs_on[n] = 0;
            outputs_on[n] = 0;
        end
        network();

        // The inputs count as zero before the first step.
        for (int n = 0; n < NODES; n++) begin
            v[NOW][n] = 0.0;
            slope[TRIAL][n] = 0.0;
            vcm[n] = 0.0;
        end
        out_i = 0.0;
        out_q = 0.0;
        forever begin
            #(STEP);
            update_parameters();
            common_modes();
            sample_inputs(TRIAL);
            for (int n = IN; n < NODES; n++) rate[n] = (v[TRIAL][n] - v[NOW][n]) / (STEP * 1e-9);
            for (int n = 0; n < IN; n++) rate[n] = slope[TRIAL][n];
            slopes(NOW);
            for (int n = 0; n < IN; n++) begin
                v[TRIAL][n] = v[NOW][n] + STEP * 1e-9 * slope[NOW][n];
                rate[n] = slope[NOW][n];
            end
            slopes(TRIAL);
            for (int n = 0; n < IN; n++) v[NOW][n] += 0.5 * STEP * 1e-9 * (slope[NOW][n] + slope[TRIAL][n]);
            v[NOW][IN] = v[TRIAL][IN];
            v[NOW][IN+1] = v[TRIAL][IN+1];
            out_i = v[NOW][B2OUT];
            out_q = v[NOW][B2OUT+1];
        end
    end

endmodule

// Complex band-pass filter, real-number model
`timescale 1ns / 1ps

module complex_filter #(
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

    // Arrays of units, each with an I and a Q copy
    localparam int PREAMP_INPUT = 0, PREAMP_LOAD = 1,
                   B1_INPUT = 2, B1_DAMPING = 3, B1_FORWARD = 4, B1_FEEDBACK = 5, B1_CROSS1 = 6, B1_CROSS2 = 7,
                   B2_INPUT = 8, B2_DAMPING = 9, B2_FORWARD = 10, B2_FEEDBACK = 11, B2_CROSS1 = 12, B2_CROSS2 = 13,
                   ARRAYS = 14;

    // Capacitor arrays on a node: the three bank groups, the fixed units and the half units
    localparam int GROUPS = 3, FIXED = 3, HALF = 4, CAP_ARRAYS = 5;

    // Curves over vctrl: capacitance and loss conductance of the unit and of the half unit, the change
    // of their capacitance per volt of plate common mode (cm) and per square volt of differential (v2),
    // and their common-mode capacitance, both plates driven together (common)
    localparam int CU = 0, GU = 1, CH = 2, GH = 3, CU_CM = 4, CU_V2 = 5, CH_CM = 6, CH_V2 = 7, CU_COMMON = 8, CH_COMMON = 9,
                   CURVES = 10;
    localparam int SUPPLIES = 3, VCTRL_POINTS = 28;
    localparam real VCTRL_FIRST = 0.3, VCTRL_PITCH = 0.1;

    // Block parameters at vdd - 50 mV, vdd and vdd + 50 mV
    real supply_at [0:SUPPLIES-1];
    real trip_at [0:SUPPLIES-1];  // plate common mode of the capacitor curves
    real g1_at [0:SUPPLIES-1];
    real g3_at [0:SUPPLIES-1];
    real gout_at [0:SUPPLIES-1];
    real cin_at [0:SUPPLIES-1];
    real cout_at [0:SUPPLIES-1];
    real cm_at [0:SUPPLIES-1];
    real cr_at [0:SUPPLIES-1];
    real alpha_at [0:SUPPLIES-1];
    real k2_at [0:SUPPLIES-1];
    real k2o_at [0:SUPPLIES-1];
    real gout3_at [0:SUPPLIES-1];
    real gcmi_at [0:SUPPLIES-1];
    real gcm_at [0:SUPPLIES-1];
    real switch_on_at [0:SUPPLIES-1];
    real switch_off_at [0:SUPPLIES-1];
    real switch_on_cm_at [0:SUPPLIES-1];
    real switch_on_v2_at [0:SUPPLIES-1];
    real switch_off_cm_at [0:SUPPLIES-1];
    real switch_off_v2_at [0:SUPPLIES-1];
    real switch_on_common_at [0:SUPPLIES-1];
    real switch_off_common_at [0:SUPPLIES-1];
    real cin_common_at [0:SUPPLIES-1];
    real cout_common_at [0:SUPPLIES-1];
    real curve_at [0:CURVES-1][0:SUPPLIES-1][0:VCTRL_POINTS-1];

    // Unit counts as the netlists hold them
    int units [0:ARRAYS-1][0:1];
    real fixed_units [0:NODES-1];
    real half_units [0:NODES-1];
    int banks [0:NODES-1];
    int group_units [0:GROUPS-1];
    int group_switches [0:GROUPS-1];

    // Wiring and load of each node, and of each bank group when it is switched in
    real wiring [0:NODES-1];
    real group_wiring [0:NODES-1][0:2];
    real common_wiring [0:NODES-1];
    real group_common_wiring [0:NODES-1][0:2];

    // Mismatch of each array: relative gm, output conductance per unit (S) and relative capacitance
    real gm_error [0:ARRAYS-1][0:1];
    real gout_error [0:ARRAYS-1][0:1];
    real cap_error [0:NODES-1][0:CAP_ARRAYS-1];

    // I to Q imbalance at the Q input
    real iq_gain_error;
    real iq_phase;

    // Unit two-port at the present supply: i_out = g(v_in, vcm_in) - gout v_out - gout3 v_out^3 - cm dv_in/dt,
    // i_in = -cr dv_out/dt
    real g1, g3, gout, gout3, cin, cout, cm, cr;

    // Common mode of the unit: its gm rises by alpha per volt of input common mode, and it sources
    // k2 v_in^2 + k2o v_out^2 + gcmi vcm_in into its outputs, which the diodes of every unit on the node sink by gcm
    real alpha, k2, k2o, gcmi, gcm;
    real cu, gu, ch, gh, switch_on, switch_off;
    real cu_cm, cu_v2, ch_cm, ch_v2, switch_on_cm, switch_on_v2, switch_off_cm, switch_off_v2;
    real cu_common, ch_common, switch_on_common, switch_off_common, cin_common, cout_common;
    real cap [0:NODES-1];
    real loss [0:NODES-1];

    // Node capacitance C + cap_cm vcm + cap_v2 v^2, whose charge also draws cap_cm v dv/dt from the common mode,
    // and the common-mode capacitance of the node
    real cap_cm [0:NODES-1];
    real cap_v2 [0:NODES-1];
    real cap_common [0:NODES-1];

    // Distortion terms of each node, zero where a plusarg turns a term or a section off
    real node_g3 [0:NODES-1];
    real node_alpha [0:NODES-1];
    real node_k2 [0:NODES-1];
    real node_k2o [0:NODES-1];
    real node_gout3 [0:NODES-1];
    real use_g3, use_alpha, use_k2, use_k2o, use_gout3, use_cap_cm, use_cap_v2;
    real distorts [0:NODES-1];
    int inputs_on [0:NODES-1];
    int outputs_on [0:NODES-1];

    // Common-mode network: units from each node into each node, its conductance G = gcm (units on the node)
    // - gcmi (units fed from each node), and the trapezoidal step vcm+ = (C/h + G/2)^-1 ((C/h - G/2) vcm- + (s- + s+)/2),
    // all kept as lists of their nonzero entries
    int feeds [0:IN-1][0:NODES-1];
    real work [0:IN-1][0:2*IN-1];
    localparam int MOST_ENTRIES = IN * NODES;
    int feed_entries, inverse_entries, conductance_entries;
    int feed_row [0:MOST_ENTRIES-1];
    int feed_node [0:MOST_ENTRIES-1];
    real feed_count [0:MOST_ENTRIES-1];
    int inverse_row [0:MOST_ENTRIES-1];
    int inverse_node [0:MOST_ENTRIES-1];
    real inverse [0:MOST_ENTRIES-1];
    int conductance_row [0:MOST_ENTRIES-1];
    int conductance_node [0:MOST_ENTRIES-1];
    real conductance [0:MOST_ENTRIES-1];
    real source [0:1][0:IN-1];
    real carried [0:IN-1];
    logic network_stale;

    // Node voltages (differential), now and at the Euler trial point, with their slopes
    localparam int NOW = 0, TRIAL = 1;
    localparam real MISSING = 1.0e300;
    real v [0:1][0:NODES-1];
    real slope [0:1][0:NODES-1];
    real current [0:NODES-1];
    real cubed [0:NODES-1];
    real mixed [0:NODES-1];
    real rate [0:NODES-1];
    real vcm [0:NODES-1];
    real vcm_state [0:NODES-1];
    real vcm_rate [0:NODES-1];
    int at;
    localparam int COUNT = 0, DIFFERENTIAL = 1;
    int mode;

    // One array of units from node from to node to, sign -1 for crossed outputs.
    // The transcapacitances take the slopes of the last evaluation, since they are about 1 % of each node's capacitance.
    task automatic connect(input int array, input int path, input int from, input int to, input real sign);
        int count;
        count = units[array][path];
        case (mode)
            COUNT: begin
                outputs_on[to] += count;
                inputs_on[from] += count;
                feeds[to][from] += count;
            end
            DIFFERENTIAL: begin
                current[to] += count * (sign * (1.0 + gm_error[array][path])
                                        * (g1 * v[at][from] + node_alpha[to] * mixed[from] + node_g3[to] * cubed[from] - cm * rate[from])
                                        - (gout + gout_error[array][path]) * v[at][to]);
                current[from] -= count * sign * cr * rate[to];
            end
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
            connect(PREAMP_INPUT, p, IN + p, PRE + p, 1.0);
            connect(PREAMP_LOAD, p, PRE + p, PRE + p, -1.0);

            // first biquad
            connect(B1_INPUT, p, PRE + p, B1V1 + p, 1.0);
            connect(B1_DAMPING, p, B1OUT + p, B1OUT + p, -1.0);
            connect(B1_FEEDBACK, p, B1OUT + p, B1V1 + p, -1.0);
            connect(B1_FORWARD, p, B1V1 + p, B1OUT + p, 1.0);
            connect(B1_CROSS1, p, B1V1 + q, B1V1 + p, sign);
            connect(B1_CROSS2, p, B1OUT + q, B1OUT + p, sign);

            // second biquad
            connect(B2_INPUT, p, B1OUT + p, B2V1 + p, 1.0);
            connect(B2_DAMPING, p, B2OUT + p, B2OUT + p, -1.0);
            connect(B2_FEEDBACK, p, B2OUT + p, B2V1 + p, -1.0);
            connect(B2_FORWARD, p, B2V1 + p, B2OUT + p, 1.0);
            connect(B2_CROSS1, p, B2V1 + q, B2V1 + p, sign);
            connect(B2_CROSS2, p, B2OUT + q, B2OUT + p, sign);
        end
    endtask

    // Node equations: d/dt of the node charge (C + cap_cm vcm + cap_v2 v^2 / 3) v is the sum of the unit currents into the node
    // The units' transfer is g(v, vcm) = (g1 + alpha vcm) v + g3 v^3, taken apart here once for every node.
    task automatic slopes(input int stage);
        at = stage;
        mode = DIFFERENTIAL;
        for (int n = 0; n < NODES; n++) begin
            cubed[n] = v[at][n] * v[at][n] * v[at][n];
            mixed[n] = vcm[n] * v[at][n];
            current[n] = -loss[n] * v[at][n] - outputs_on[n] * node_gout3[n] * cubed[n];
        end
        network();
        for (int n = 0; n < IN; n++)
            slope[at][n] = (current[n] - cap_cm[n] * v[at][n] * vcm_rate[n])
                           / (cap[n] + cap_cm[n] * vcm[n] + cap_v2[n] * v[at][n] * v[at][n]);
    endtask

    // Invert C/h + G/2 by Gauss-Jordan elimination, and list G and the feeds
    task automatic solve_common_mode;
        int pivot;
        real scale, swap, step_seconds;
        step_seconds = STEP * 1e-9;
        conductance_entries = 0;
        for (int r = 0; r < IN; r++)
            for (int c = 0; c < IN; c++) begin
                scale = -gcmi * feeds[r][c] + ((r == c) ? gcm * outputs_on[r] : 0.0);
                if (scale != 0.0) begin
                    conductance_row[conductance_entries] = r;
                    conductance_node[conductance_entries] = c;
                    conductance[conductance_entries] = scale;
                    conductance_entries++;
                end
                work[r][c] = 0.5 * scale + ((r == c) ? cap_common[r] / step_seconds : 0.0);
                work[r][IN + c] = (r == c) ? 1.0 : 0.0;
            end
        for (int c = 0; c < IN; c++) begin
            pivot = c;
            for (int r = c + 1; r < IN; r++) if (work[r][c] * work[r][c] > work[pivot][c] * work[pivot][c]) pivot = r;
            if (work[pivot][c] == 0.0) $fatal(1, "model: the common-mode network is singular");
            for (int k = 0; k < 2 * IN; k++) begin
                swap = work[c][k];
                work[c][k] = work[pivot][k];
                work[pivot][k] = swap;
            end
            scale = work[c][c];
            for (int k = 0; k < 2 * IN; k++) work[c][k] /= scale;
            for (int r = 0; r < IN; r++)
                if (r != c) begin
                    scale = work[r][c];
                    for (int k = 0; k < 2 * IN; k++) work[r][k] -= scale * work[c][k];
                end
        end
        inverse_entries = 0;
        feed_entries = 0;
        for (int r = 0; r < IN; r++) begin
            for (int c = 0; c < IN; c++)
                if (work[r][IN + c] != 0.0) begin
                    inverse_row[inverse_entries] = r;
                    inverse_node[inverse_entries] = c;
                    inverse[inverse_entries] = work[r][IN + c];
                    inverse_entries++;
                end
            for (int m = 0; m < NODES; m++)
                if (feeds[r][m] != 0) begin
                    feed_row[feed_entries] = r;
                    feed_node[feed_entries] = m;
                    feed_count[feed_entries] = feeds[r][m];
                    feed_entries++;
                end
        end
        network_stale = 1'b0;
    endtask

    // Common-mode sources of every node at a stage: the units' k2 v_in^2 and k2o v_out^2, less the plates' charge cap_cm v dv/dt
    task automatic common_sources(input int stage, input int slot);
        for (int r = 0; r < IN; r++) source[slot][r] = (outputs_on[r] * node_k2o[r] * v[stage][r] - cap_cm[r] * rate[r]) * v[stage][r];
        for (int k = 0; k < feed_entries; k++)
            source[slot][feed_row[k]] += feed_count[k] * node_k2[feed_row[k]] * v[stage][feed_node[k]] * v[stage][feed_node[k]];
    endtask

    // Common mode at the end of the step from the state and the sources at both ends.
    // The step is trapezoidal and implicit, because the preamp's common-mode pole lies within a few steps.
    task automatic common_step;
        real step_seconds;
        step_seconds = STEP * 1e-9;
        for (int r = 0; r < IN; r++) begin
            carried[r] = cap_common[r] / step_seconds * vcm_state[r] + 0.5 * (source[0][r] + source[1][r]);
            vcm[r] = 0.0;
        end
        for (int k = 0; k < conductance_entries; k++)
            carried[conductance_row[k]] -= 0.5 * conductance[k] * vcm_state[conductance_node[k]];
        for (int k = 0; k < inverse_entries; k++) vcm[inverse_row[k]] += inverse[k] * carried[inverse_node[k]];
    endtask

    // Slope of the common mode at the present vcm and the sources in a slot
    task automatic common_rates(input int slot);
        for (int r = 0; r < IN; r++) vcm_rate[r] = source[slot][r];
        for (int k = 0; k < conductance_entries; k++) vcm_rate[conductance_row[k]] -= conductance[k] * vcm[conductance_node[k]];
        for (int r = 0; r < IN; r++) vcm_rate[r] /= cap_common[r];
    endtask

    // Interpolate a parameter between the three supplies
    function automatic real at_supply(input real low, input real middle, input real high, input real supply);
        if (supply < supply_at[1])
            return middle + (middle - low) * (supply - supply_at[1]) / (supply_at[1] - supply_at[0]);
        return middle + (high - middle) * (supply - supply_at[1]) / (supply_at[2] - supply_at[1]);
    endfunction

    // Capacitor curve at vctrl, held inside the measured range
    function automatic real curve(input int kind, input int s, input real control);
        real position;
        int k;
        position = (control - VCTRL_FIRST) / VCTRL_PITCH;
        if (position < 0.0) position = 0.0;
        if (position > VCTRL_POINTS - 1) position = VCTRL_POINTS - 1;
        k = $floor(position);
        if (k > VCTRL_POINTS - 2) k = VCTRL_POINTS - 2;
        return curve_at[kind][s][k] + (curve_at[kind][s][k+1] - curve_at[kind][s][k]) * (position - k);
    endfunction

    function automatic real curve_now(input int kind);
        return at_supply(curve(kind, 0, vctrl), curve(kind, 1, vctrl), curve(kind, 2, vctrl), vdd);
    endfunction

    // Parameters and node capacitances at this step, skipped while vdd, vctrl and the bank hold still
    real updated_vdd, updated_vctrl;
    logic [2:0] updated_bank;
    logic updated;
    task automatic update_parameters;
        real full, half, closed, idle;
        if (updated && vdd == updated_vdd && vctrl == updated_vctrl && bank === updated_bank) return;
        updated = 1'b1;
        updated_vdd = vdd;
        updated_vctrl = vctrl;
        updated_bank = bank;
        g1 = at_supply(g1_at[0], g1_at[1], g1_at[2], vdd);
        g3 = at_supply(g3_at[0], g3_at[1], g3_at[2], vdd);
        gout = at_supply(gout_at[0], gout_at[1], gout_at[2], vdd);
        cin = at_supply(cin_at[0], cin_at[1], cin_at[2], vdd);
        cout = at_supply(cout_at[0], cout_at[1], cout_at[2], vdd);
        cm = at_supply(cm_at[0], cm_at[1], cm_at[2], vdd);
        cr = at_supply(cr_at[0], cr_at[1], cr_at[2], vdd);
        alpha = at_supply(alpha_at[0], alpha_at[1], alpha_at[2], vdd);
        k2 = at_supply(k2_at[0], k2_at[1], k2_at[2], vdd);
        k2o = at_supply(k2o_at[0], k2o_at[1], k2o_at[2], vdd);
        gout3 = at_supply(gout3_at[0], gout3_at[1], gout3_at[2], vdd);
        gcmi = at_supply(gcmi_at[0], gcmi_at[1], gcmi_at[2], vdd);
        gcm = at_supply(gcm_at[0], gcm_at[1], gcm_at[2], vdd);
        switch_on = at_supply(switch_on_at[0], switch_on_at[1], switch_on_at[2], vdd);
        switch_off = at_supply(switch_off_at[0], switch_off_at[1], switch_off_at[2], vdd);
        switch_on_cm = at_supply(switch_on_cm_at[0], switch_on_cm_at[1], switch_on_cm_at[2], vdd);
        switch_on_v2 = at_supply(switch_on_v2_at[0], switch_on_v2_at[1], switch_on_v2_at[2], vdd);
        switch_off_cm = at_supply(switch_off_cm_at[0], switch_off_cm_at[1], switch_off_cm_at[2], vdd);
        switch_off_v2 = at_supply(switch_off_v2_at[0], switch_off_v2_at[1], switch_off_v2_at[2], vdd);
        switch_on_common = at_supply(switch_on_common_at[0], switch_on_common_at[1], switch_on_common_at[2], vdd);
        switch_off_common = at_supply(switch_off_common_at[0], switch_off_common_at[1], switch_off_common_at[2], vdd);
        cin_common = at_supply(cin_common_at[0], cin_common_at[1], cin_common_at[2], vdd);
        cout_common = at_supply(cout_common_at[0], cout_common_at[1], cout_common_at[2], vdd);
        cu = curve_now(CU);
        gu = curve_now(GU);
        ch = curve_now(CH);
        gh = curve_now(GH);
        cu_cm = curve_now(CU_CM);
        cu_v2 = curve_now(CU_V2);
        ch_cm = curve_now(CH_CM);
        ch_v2 = curve_now(CH_V2);
        cu_common = curve_now(CU_COMMON);
        ch_common = curve_now(CH_COMMON);

        // distortion terms of each node
        for (int n = 0; n < NODES; n++) begin
            node_g3[n] = distorts[n] * use_g3 * g3;
            node_alpha[n] = distorts[n] * use_alpha * alpha;
            node_k2[n] = distorts[n] * use_k2 * k2;
            node_k2o[n] = distorts[n] * use_k2o * k2o;
            node_gout3[n] = distorts[n] * use_gout3 * gout3;
        end

        // fixed and switched-in units, switches and bank wiring, then the unit ports and wiring of every node
        for (int n = 0; n < IN; n++) begin
            full = fixed_units[n] * (1.0 + cap_error[n][FIXED]);
            half = half_units[n] * (1.0 + cap_error[n][HALF]);
            closed = 0.0;
            idle = 0.0;
            cap[n] = wiring[n] + inputs_on[n] * cin + outputs_on[n] * cout;
            cap_common[n] = common_wiring[n] + inputs_on[n] * cin_common + outputs_on[n] * cout_common;
            for (int k = 0; k < GROUPS; k++) begin
                if (bank[k]) begin
                    full += banks[n] * group_units[k] * (1.0 + cap_error[n][k]);
                    closed += banks[n] * group_switches[k];
                    cap[n] += group_wiring[n][k];
                    cap_common[n] += group_common_wiring[n][k];
                end else begin
                    idle += banks[n] * group_switches[k];
                end
            end
            cap[n] += full * cu + half * ch + closed * switch_on + idle * switch_off;
            loss[n] = full * gu + half * gh;
            cap_cm[n] = distorts[n] * use_cap_cm * (full * cu_cm + half * ch_cm + closed * switch_on_cm + idle * switch_off_cm);
            cap_v2[n] = distorts[n] * use_cap_v2 * (full * cu_v2 + half * ch_v2 + closed * switch_on_v2 + idle * switch_off_v2);
            cap_common[n] += full * cu_common + half * ch_common + closed * switch_on_common + idle * switch_off_common;
            if (cap_common[n] <= 0.0) $fatal(1, "model: node %0d has no common-mode capacitance", n);
        end
        network_stale = 1'b1;
    endtask

    // Sample the inputs, the Q input with the imbalance
    task automatic sample_inputs(input int stage);
        v[stage][IN] = in_i;
        v[stage][IN+1] = (1.0 + iq_gain_error) * (in_q * $cos(iq_phase) - in_i * $sin(iq_phase));
    endtask

    // Read a parameter or mismatch file: lines of name, three indices and a value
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
            else if (name == "k2o") k2o_at[i] = value;
            else if (name == "gout3") gout3_at[i] = value;
            else if (name == "gcmi") gcmi_at[i] = value;
            else if (name == "gcm") gcm_at[i] = value;
            else if (name == "switch_on") switch_on_at[i] = value;
            else if (name == "switch_off") switch_off_at[i] = value;
            else if (name == "switch_on_cm") switch_on_cm_at[i] = value;
            else if (name == "switch_on_v2") switch_on_v2_at[i] = value;
            else if (name == "switch_off_cm") switch_off_cm_at[i] = value;
            else if (name == "switch_off_v2") switch_off_v2_at[i] = value;
            else if (name == "switch_on_common") switch_on_common_at[i] = value;
            else if (name == "switch_off_common") switch_off_common_at[i] = value;
            else if (name == "cin_common") cin_common_at[i] = value;
            else if (name == "cout_common") cout_common_at[i] = value;
            else if (name == "cu") curve_at[CU][i][j] = value;
            else if (name == "gu") curve_at[GU][i][j] = value;
            else if (name == "ch") curve_at[CH][i][j] = value;
            else if (name == "gh") curve_at[GH][i][j] = value;
            else if (name == "cu_cm") curve_at[CU_CM][i][j] = value;
            else if (name == "cu_v2") curve_at[CU_V2][i][j] = value;
            else if (name == "ch_cm") curve_at[CH_CM][i][j] = value;
            else if (name == "ch_v2") curve_at[CH_V2][i][j] = value;
            else if (name == "cu_common") curve_at[CU_COMMON][i][j] = value;
            else if (name == "ch_common") curve_at[CH_COMMON][i][j] = value;
            else if (name == "units") units[i][j] = $rtoi(value);
            else if (name == "fixed_units") fixed_units[i] = value;
            else if (name == "half_units") half_units[i] = value;
            else if (name == "banks") banks[i] = $rtoi(value);
            else if (name == "group_units") group_units[i] = $rtoi(value);
            else if (name == "group_switches") group_switches[i] = $rtoi(value);
            else if (name == "wiring") wiring[i] = value;
            else if (name == "group_wiring") group_wiring[i][j] = value;
            else if (name == "common_wiring") common_wiring[i] = value;
            else if (name == "group_common_wiring") group_common_wiring[i][j] = value;
            else if (name == "gm_error") gm_error[i][j] = value;
            else if (name == "gout_error") gout_error[i][j] = value;
            else if (name == "cap_error") cap_error[i][j] = value;
            else $fatal(1, "model: unknown parameter %s in %s", name, path);
        end
        $fclose(file);
    endtask

    // Stop on a count that the parameter file left out, because an old file has none
    task automatic check_counts(input string path);
        for (int a = 0; a < ARRAYS; a++)
            for (int p = 0; p < 2; p++)
                if (units[a][p] < 0) $fatal(1, "model: %s gives no unit count for array %0d path %0d", path, a, p);
        for (int n = 0; n < IN; n++) begin
            if (fixed_units[n] < 0.0 || half_units[n] < 0.0 || banks[n] < 0)
                $fatal(1, "model: %s gives no capacitor counts for node %0d", path, n);
            if (common_wiring[n] == MISSING) $fatal(1, "model: %s gives no common-mode wiring for node %0d", path, n);
        end
        for (int k = 0; k < GROUPS; k++)
            if (group_units[k] < 0 || group_switches[k] < 0) $fatal(1, "model: %s gives no count for bank group %0d", path, k);
        for (int s = 0; s < SUPPLIES; s++) begin
            if (k2o_at[s] == MISSING || gout3_at[s] == MISSING || switch_on_cm_at[s] == MISSING || switch_on_v2_at[s] == MISSING
                || switch_off_cm_at[s] == MISSING || switch_off_v2_at[s] == MISSING || switch_on_common_at[s] == MISSING
                || switch_off_common_at[s] == MISSING || cin_common_at[s] == MISSING || cout_common_at[s] == MISSING)
                $fatal(1, "model: %s gives no distortion or common-mode terms of the unit or switch at supply %0d", path, s);
            for (int c = CU_CM; c < CURVES; c++)
                for (int k = 0; k < VCTRL_POINTS; k++)
                    if (curve_at[c][s][k] == MISSING) $fatal(1, "model: %s gives no distortion curve %0d of the capacitors", path, c);
        end
    endtask

    // Turn a distortion term off with +without_NAME, and keep the terms of a few sections with +sections=MASK
    // (1 preamp, 2 first biquad, 4 second biquad), for the split of IM3 by mechanism and section
    task automatic read_switches;
        int mask;
        use_g3 = $test$plusargs("without_g3") ? 0.0 : 1.0;
        use_alpha = $test$plusargs("without_alpha") ? 0.0 : 1.0;
        use_k2 = $test$plusargs("without_k2") ? 0.0 : 1.0;
        use_k2o = $test$plusargs("without_k2o") ? 0.0 : 1.0;
        use_gout3 = $test$plusargs("without_gout3") ? 0.0 : 1.0;
        use_cap_cm = $test$plusargs("without_cap_cm") ? 0.0 : 1.0;
        use_cap_v2 = $test$plusargs("without_cap_v2") ? 0.0 : 1.0;
        if (!$value$plusargs("sections=%d", mask)) mask = 7;
        for (int n = 0; n < NODES; n++) distorts[n] = 0.0;
        for (int p = 0; p < 2; p++) begin
            if (mask & 1) distorts[PRE + p] = 1.0;
            if (mask & 2) begin
                distorts[B1V1 + p] = 1.0;
                distorts[B1OUT + p] = 1.0;
            end
            if (mask & 4) begin
                distorts[B2V1 + p] = 1.0;
                distorts[B2OUT + p] = 1.0;
            end
        end
    endtask

    // Heun steps
    initial begin
        string path, mismatch_path, node_path;
        real phase_deg, node_start;
        int node_file;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model: give +params=FILE");
        for (int n = 0; n < NODES; n++) begin
            wiring[n] = 0.0;
            common_wiring[n] = (n < IN) ? MISSING : 0.0;
            fixed_units[n] = -1.0;
            half_units[n] = -1.0;
            banks[n] = -1;
            for (int k = 0; k < 3; k++) begin
                group_wiring[n][k] = 0.0;
                group_common_wiring[n][k] = 0.0;
            end
            for (int k = 0; k < CAP_ARRAYS; k++) cap_error[n][k] = 0.0;
        end
        for (int a = 0; a < ARRAYS; a++)
            for (int p = 0; p < 2; p++) begin
                units[a][p] = -1;
                gm_error[a][p] = 0.0;
                gout_error[a][p] = 0.0;
            end
        for (int k = 0; k < GROUPS; k++) begin
            group_units[k] = -1;
            group_switches[k] = -1;
        end
        for (int s = 0; s < SUPPLIES; s++) begin
            k2o_at[s] = MISSING;
            gout3_at[s] = MISSING;
            switch_on_cm_at[s] = MISSING;
            switch_on_v2_at[s] = MISSING;
            switch_off_cm_at[s] = MISSING;
            switch_off_v2_at[s] = MISSING;
            switch_on_common_at[s] = MISSING;
            switch_off_common_at[s] = MISSING;
            cin_common_at[s] = MISSING;
            cout_common_at[s] = MISSING;
            for (int c = CU_CM; c < CURVES; c++)
                for (int k = 0; k < VCTRL_POINTS; k++) curve_at[c][s][k] = MISSING;
        end
        read_parameters(path);
        check_counts(path);
        if ($value$plusargs("mismatch=%s", mismatch_path)) read_parameters(mismatch_path);
        if (!$value$plusargs("iq_gain_error=%g", iq_gain_error)) iq_gain_error = 0.0;
        if (!$value$plusargs("iq_phase_deg=%g", phase_deg)) phase_deg = 0.0;
        iq_phase = phase_deg * 3.141592653589793 / 180.0;
        read_switches();

        // Count the unit ports on each node and the units between nodes
        mode = COUNT;
        for (int n = 0; n < NODES; n++) begin
            inputs_on[n] = 0;
            outputs_on[n] = 0;
        end
        for (int r = 0; r < IN; r++)
            for (int c = 0; c < NODES; c++) feeds[r][c] = 0;
        network();
        updated = 1'b0;

        // The inputs count as zero before the first step.
        for (int n = 0; n < NODES; n++) begin
            v[NOW][n] = 0.0;
            slope[TRIAL][n] = 0.0;
            vcm[n] = 0.0;
            vcm_state[n] = 0.0;
            vcm_rate[n] = 0.0;
        end
        for (int r = 0; r < IN; r++) source[0][r] = 0.0;
        out_i = 0.0;
        out_q = 0.0;

        // Optional record of every node, differential and common mode, from +start_us
        node_file = 0;
        if ($value$plusargs("nodes=%s", node_path)) begin
            if (!$value$plusargs("start_us=%g", node_start)) node_start = 0.0;
            node_file = $fopen(node_path, "w");
            if (node_file == 0) $fatal(1, "model: cannot write %s", node_path);
            $fwrite(node_file, "time");
            for (int n = 0; n < IN; n++) $fwrite(node_file, " v%0d", n);
            for (int n = 0; n < IN; n++) $fwrite(node_file, " vcm%0d", n);
            $fwrite(node_file, "\n");
        end
        forever begin
            #(STEP);
            update_parameters();
            if (network_stale) solve_common_mode();
            sample_inputs(TRIAL);
            for (int n = IN; n < NODES; n++) rate[n] = (v[TRIAL][n] - v[NOW][n]) / (STEP * 1e-9);
            for (int n = 0; n < IN; n++) rate[n] = slope[TRIAL][n];

            // start of the step: the common mode as it was left, with the sources kept from the end of the last step
            for (int n = 0; n < IN; n++) vcm[n] = vcm_state[n];
            common_rates(0);
            slopes(NOW);

            // predictor
            for (int n = 0; n < IN; n++) begin
                v[TRIAL][n] = v[NOW][n] + STEP * 1e-9 * slope[NOW][n];
                rate[n] = slope[NOW][n];
            end
            common_sources(TRIAL, 1);
            common_step();
            common_rates(1);
            slopes(TRIAL);

            // Keep the trial stage's common mode and sources for the next step, because taking them again
            // from the corrected voltages moves IM3 by 0.01 dB and costs a fifth of the run time.
            for (int n = 0; n < IN; n++) v[NOW][n] += 0.5 * STEP * 1e-9 * (slope[NOW][n] + slope[TRIAL][n]);
            v[NOW][IN] = v[TRIAL][IN];
            v[NOW][IN+1] = v[TRIAL][IN+1];
            for (int r = 0; r < IN; r++) begin
                vcm_state[r] = vcm[r];
                source[0][r] = source[1][r];
            end
            out_i = v[NOW][B2OUT];
            out_q = v[NOW][B2OUT+1];
            if (node_file != 0 && $realtime >= node_start * 1e3) begin
                $fwrite(node_file, "%.6e", $realtime * 1e-9);
                for (int n = 0; n < IN; n++) $fwrite(node_file, " %.9e", v[NOW][n]);
                for (int n = 0; n < IN; n++) $fwrite(node_file, " %.9e", vcm_state[n]);
                $fwrite(node_file, "\n");
            end
        end
    end

endmodule

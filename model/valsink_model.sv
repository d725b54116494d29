// ----------------------------------------------------------------------------
// valsink_model.sv    real-number model of Valsink
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module valsink_model (
    input  real        vdd,          // V, analog supply
    input  real        vref,         // V, bench reference (VDD - 0.6 V in normal use)
    input  real        temp_c,       // die temperature, C
    input  real        v_led1,       // V, LED1 pin
    input  real        v_led2,       // V, LED2 pin
    input  real        v_atest,      // V, forced on ATEST by the tester (REPLICA)
    input  logic       en,
    input  logic [4:0] trim,
    input  logic       sel_rep,
    input  logic       sel_set,
    input  logic       sel_gate,
    input  logic       soft_start,   // SOFT pin: ramp the channels at enable
    output real        i_led1,       // A, into LED1
    output real        i_led2,       // A, into LED2
    output real        i_atest,      // A, into ATEST at v_atest (REPLICA, else 0)
    output real        v_atest_open, // V, ATEST unloaded (tap in SET, gate in GATE, else 0)
    output real        r_atest,      // Ohm, source resistance of ATEST in SET and GATE
    output logic       open1,        // open-LED flags
    output logic       open2
);

    // ========================================================================
    // Parameters
    // ========================================================================
    localparam int  CODES     = 32;
    localparam real TEMP_REF  = 27.0;
    localparam real PIN_MID   = 1.5;
    localparam real PIN_LOW   = 0.7;
    localparam int  SCALARS   = 28;
    localparam int  PASSES    = 6;
    localparam int  HALVINGS  = 60;
    localparam real TICK_NS   = 100.0;

    // set network, VDD to the tap, at TEMP_REF
    real set_ohm [0:CODES-1];
    real set_tc1 [0:CODES-1];
    real set_tc2 [0:CODES-1];

    // amplifier
    real amp_offset_v;
    real amp_gate_v;
    real amp_gain;
    real clamp_gate_v;

    // mirror array, unit currents with every drain at PIN_MID
    real gate_vt_v;
    real gate_k;
    real ratio_1;
    real ratio_2;
    real ratio_replica;
    real drain_slope_low;
    real drain_slope_mid;
    real drain_slope_high;
    real drain_knee_below_vdd;
    real drain_ref_a;
    real drain_power_low;
    real drain_power_mid;

    // test mux
    real mux_replica_ohm;
    real mux_set_ohm;
    real mux_gate_ohm;

    // VDD detector, soft start and open-LED detectors
    real vdd_on_v;
    real vdd_off_v;
    real vdd_delay_us;
    real ramp_delay_us;
    real ramp_rise_us;
    real open_threshold_v;
    real open_hysteresis_v;
    real open_delay_us;
    real open_release_us;

    bit loaded = 0;

    // ========================================================================
    // Parameter file
    // ========================================================================
    string scalar_names [0:SCALARS-1] = '{
        "amp_offset_v", "amp_gate_v", "amp_gain", "clamp_gate_v",
        "gate_vt_v", "gate_k_a_per_v2", "ratio_1", "ratio_2", "ratio_replica",
        "drain_slope_low_per_v", "drain_slope_mid_per_v", "drain_slope_high_per_v",
        "drain_knee_below_vdd_v", "drain_ref_a", "drain_power_low", "drain_power_mid",
        "mux_replica_ohm", "mux_set_ohm", "mux_gate_ohm",
        "vdd_on_v", "vdd_off_v", "vdd_delay_us", "ramp_delay_us", "ramp_rise_us",
        "open_threshold_v", "open_hysteresis_v", "open_delay_us", "open_release_us"};

    bit scalar_seen [0:SCALARS-1];
    bit code_seen   [0:3*CODES-1];

    function automatic void set_scalar(input int index, input real value);
        case (index)
            0:  amp_offset_v     = value;
            1:  amp_gate_v       = value;
            2:  amp_gain         = value;
            3:  clamp_gate_v     = value;
            4:  gate_vt_v        = value;
            5:  gate_k           = value;
            6:  ratio_1          = value;
            7:  ratio_2          = value;
            8:  ratio_replica    = value;
            9:  drain_slope_low      = value;
            10: drain_slope_mid      = value;
            11: drain_slope_high     = value;
            12: drain_knee_below_vdd = value;
            13: drain_ref_a          = value;
            14: drain_power_low      = value;
            15: drain_power_mid      = value;
            16: mux_replica_ohm      = value;
            17: mux_set_ohm          = value;
            18: mux_gate_ohm         = value;
            19: vdd_on_v             = value;
            20: vdd_off_v            = value;
            21: vdd_delay_us         = value;
            22: ramp_delay_us        = value;
            23: ramp_rise_us         = value;
            24: open_threshold_v     = value;
            25: open_hysteresis_v    = value;
            26: open_delay_us        = value;
            27: open_release_us      = value;
        endcase
    endfunction

    // Returns 0 for a name the model does not know.
    function automatic bit store(input string file, input int line_number,
                                 input string name, input real value);
        for (int index = 0; index < SCALARS; index++)
            if (name == scalar_names[index]) begin
                if (scalar_seen[index])
                    $fatal(1, "%s:%0d: %s given twice", file, line_number, name);
                scalar_seen[index] = 1;
                set_scalar(index, value);
                return 1;
            end
        for (int code = 0; code < CODES; code++) begin
            if (name == $sformatf("set_ohm_%0d", code)) begin
                if (code_seen[code])
                    $fatal(1, "%s:%0d: %s given twice", file, line_number, name);
                code_seen[code] = 1;
                set_ohm[code] = value;
                return 1;
            end
            if (name == $sformatf("set_tc1_%0d", code)) begin
                if (code_seen[CODES + code])
                    $fatal(1, "%s:%0d: %s given twice", file, line_number, name);
                code_seen[CODES + code] = 1;
                set_tc1[code] = value;
                return 1;
            end
            if (name == $sformatf("set_tc2_%0d", code)) begin
                if (code_seen[2*CODES + code])
                    $fatal(1, "%s:%0d: %s given twice", file, line_number, name);
                code_seen[2*CODES + code] = 1;
                set_tc2[code] = value;
                return 1;
            end
        end
        return 0;
    endfunction

    initial begin : read_parameters
        string file, line, name, text, extra;
        int    handle, line_number, count, cut;
        real   value;

        if (!$value$plusargs("params=%s", file))
            $fatal(1, "valsink_model: no +params=FILE given");
        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "valsink_model: cannot open %s", file);

        line_number = 0;
        while ($fgets(line, handle)) begin
            line_number++;
            cut = line.len();
            for (int index = 0; index < line.len(); index++)
                if (line[index] == "#") begin
                    cut = index;
                    break;
                end
            if (cut == 0)
                continue;
            line = line.substr(0, cut - 1);

            count = $sscanf(line, "%s %s %s", name, text, extra);
            if (count <= 0)
                continue;
            if (count != 2)
                $fatal(1, "%s:%0d: expected 'name value': %s", file, line_number, line);
            if ($sscanf(text, "%f%s", value, extra) != 1)
                $fatal(1, "%s:%0d: %s is not a number: %s", file, line_number, name, text);
            if (!store(file, line_number, name, value))
                $fatal(1, "%s:%0d: unknown parameter %s", file, line_number, name);
        end
        $fclose(handle);

        for (int index = 0; index < SCALARS; index++)
            if (!scalar_seen[index])
                $fatal(1, "%s: parameter %s is missing", file, scalar_names[index]);
        for (int code = 0; code < CODES; code++)
            if (!code_seen[code] || !code_seen[CODES + code] || !code_seen[2*CODES + code])
                $fatal(1, "%s: set network parameters of code %0d are missing", file, code);
        if (amp_gain <= 0.0 || gate_k <= 0.0 || drain_ref_a <= 0.0)
            $fatal(1, "%s: amp_gain, gate_k_a_per_v2 and drain_ref_a must be positive", file);
        if (ramp_rise_us <= 0.0 || vdd_off_v > vdd_on_v)
            $fatal(1, "%s: ramp_rise_us must be positive and vdd_off_v at most vdd_on_v", file);

        loaded = 1;
    end

    // ========================================================================
    // Block equations
    // ========================================================================
    function automatic real tap_ohm(input int code, input real temp);
        real delta = temp - TEMP_REF;
        return set_ohm[code] * (1.0 + set_tc1[code]*delta + set_tc2[code]*delta*delta);
    endfunction

    // Unit current at drain voltage v over that at PIN_MID, for a unit
    // carrying i_unit at PIN_MID. Above the knee the protection device,
    // gate on VDD, holds the cascode drain still. The relative slopes grow
    // with the unit current.
    function automatic real drain_gain(input real v, input real i_unit);
        real knee = vdd - drain_knee_below_vdd;
        real share = i_unit > 0.0 ? i_unit / drain_ref_a : 0.0;
        real low   = drain_slope_low  * share**drain_power_low;
        real mid   = drain_slope_mid  * share**drain_power_mid;
        real high  = drain_slope_high * share**drain_power_mid;
        if (knee < PIN_MID)
            knee = PIN_MID;
        if (v >= knee)
            return 1.0 + mid*(knee - PIN_MID) + high*(v - knee);
        if (v >= PIN_MID)
            return 1.0 + mid*(v - PIN_MID);
        if (v >= PIN_LOW)
            return 1.0 + low*(v - PIN_MID);
        // below the pin range the stack leaves saturation, taken as linear to zero
        return (1.0 + low*(PIN_LOW - PIN_MID)) * (v > 0.0 ? v : 0.0) / PIN_LOW;
    endfunction

    function automatic real unit_current(input real v_gate);
        return v_gate > gate_vt_v ? gate_k * (v_gate - gate_vt_v)**2 : 0.0;
    endfunction

    function automatic real gate_for(input real i_unit);
        return gate_vt_v + $sqrt(i_unit / gate_k);
    endfunction

    // The residual I - I_unit g(VDD - I R) rises with I, since g falls as
    // the sense drain falls, so the root lies between 0 and I_unit g(VDD).
    function automatic real clamp_current(input real i_clamp_unit, input real r);
        real low = 0.0;
        real high = i_clamp_unit * drain_gain(vdd, i_clamp_unit);
        real middle;
        for (int halving = 0; halving < HALVINGS; halving++) begin
            middle = 0.5 * (low + high);
            if (middle - i_clamp_unit * drain_gain(vdd - middle * r, i_clamp_unit) > 0.0)
                high = middle;
            else
                low = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // ========================================================================
    // VDD detector, soft start and open-LED detectors
    // ========================================================================
    // A tick of TICK_NS steps the timed parts. The internal enable follows EN
    // once VDD has stayed above vdd_on_v for vdd_delay_us, and falls below
    // vdd_off_v. With SOFT high at its rising edge the channels ramp on a
    // line through 10% at ramp_delay_us and 90% ramp_rise_us later.
    real vdd_high_since_us = -1.0;
    real enabled_at_us     = 0.0;
    real ramp_scale        = 1.0;
    real open_since_us [1:2] = '{-1.0, -1.0};
    real clear_since_us [1:2] = '{-1.0, -1.0};
    bit  vdd_ok = 0, en_ok = 0, ramping = 0;

    initial begin
        open1 = 1'b0;
        open2 = 1'b0;
    end

    function automatic logic open_flag(input int channel, input real v_pin, input logic flag,
                                       input real now_us);
        if (!en_ok) begin
            open_since_us[channel] = -1.0;
            clear_since_us[channel] = -1.0;
            return 1'b0;
        end
        if (v_pin < open_threshold_v) begin
            clear_since_us[channel] = -1.0;
            if (open_since_us[channel] < 0.0)
                open_since_us[channel] = now_us;
            return flag || now_us - open_since_us[channel] >= open_delay_us;
        end
        open_since_us[channel] = -1.0;
        if (v_pin > open_threshold_v + open_hysteresis_v) begin
            if (clear_since_us[channel] < 0.0)
                clear_since_us[channel] = now_us;
            return flag && now_us - clear_since_us[channel] < open_release_us;
        end
        clear_since_us[channel] = -1.0;
        return flag;
    endfunction

    always #(TICK_NS) if (loaded) begin : timed
        real now_us;
        now_us = $realtime / 1000.0;

        if (vdd < vdd_off_v || (vdd < vdd_on_v && !vdd_ok)) begin
            vdd_high_since_us = -1.0;
            vdd_ok = 0;
        end else if (!vdd_ok) begin
            if (vdd_high_since_us < 0.0)
                vdd_high_since_us = now_us;
            vdd_ok = now_us - vdd_high_since_us >= vdd_delay_us;
        end

        if (vdd_ok && en === 1'b1 && !en_ok) begin
            en_ok = 1;
            enabled_at_us = now_us;
            ramping = soft_start === 1'b1;
        end else if (!(vdd_ok && en === 1'b1)) begin
            en_ok = 0;
            ramping = 0;
        end

        if (!en_ok)
            ramp_scale = 0.0;
        else if (!ramping)
            ramp_scale = 1.0;
        else begin
            ramp_scale = 0.1 + 0.8 * (now_us - enabled_at_us - ramp_delay_us) / ramp_rise_us;
            ramp_scale = ramp_scale < 0.0 ? 0.0 : ramp_scale > 1.0 ? 1.0 : ramp_scale;
            ramping = ramp_scale < 1.0;
        end

        open1 <= open_flag(1, v_led1, open1, now_us);
        open2 <= open_flag(2, v_led2, open2, now_us);
    end

    // ========================================================================
    // Loop, channels and test mux
    // ========================================================================
    real r_tap, r_string, v_tap, v_gate, v_sd, v_rd, i_sense, i_unit, i_limit;
    bit  on, state_rep, state_set, state_gate;

    always @* begin
        on = loaded && en === 1'b1 && en_ok && ramp_scale > 0.0;

        // The controller's selects are one-hot or all low. Any other
        // combination is taken as OFF here.
        state_rep  = loaded && sel_rep === 1'b1 && sel_set !== 1'b1 && sel_gate !== 1'b1;
        state_set  = loaded && sel_set === 1'b1 && sel_rep !== 1'b1 && sel_gate !== 1'b1;
        state_gate = loaded && sel_gate === 1'b1 && sel_rep !== 1'b1 && sel_set !== 1'b1;

        i_sense = 0.0;
        i_unit  = 0.0;
        v_gate  = 0.0;
        r_tap   = 0.0;

        if (on && !$isunknown(trim)) begin
            r_tap    = tap_ohm(trim, temp_c);
            r_string = tap_ohm(0, temp_c);

            // Largest sense current, gate on the clamp. It solves
            // I = I_unit g(VDD - I R_string) by halving, because a fixed-point
            // pass alternates where the sense drain falls below the pin range.
            i_limit = clamp_current(unit_current(clamp_gate_v), r_string);

            // regulation: V_tap = VREF + offset + finite-gain error
            if (vdd - vref - amp_offset_v > 0.0) begin
                v_gate = amp_gate_v;
                for (int pass = 0; pass < PASSES; pass++) begin
                    v_tap   = vref + amp_offset_v + (v_gate - amp_gate_v) / amp_gain;
                    i_sense = (vdd - v_tap) / r_tap;
                    i_sense = i_sense < 0.0 ? 0.0 : i_sense > i_limit ? i_limit : i_sense;
                    v_sd    = vdd - i_sense * r_string;
                    i_unit  = i_sense / drain_gain(v_sd, i_unit);
                    v_gate  = gate_for(i_unit);
                end
            end

            // with no current to regulate the amplifier pulls the gate to VSS
            if (i_sense <= 0.0) begin
                i_sense = 0.0;
                i_unit  = 0.0;
                v_gate  = 0.0;
            end
        end

        // the ramp takes the sense current from zero to its regulated value
        i_sense = i_sense * ramp_scale;
        i_unit  = i_unit * ramp_scale;
        if (i_unit > 0.0)
            v_gate = gate_for(i_unit);
        v_tap  = vdd - i_sense * r_tap;
        i_led1 = ratio_1 * i_unit * drain_gain(v_led1, i_unit);
        i_led2 = ratio_2 * i_unit * drain_gain(v_led2, i_unit);

        // replica drain sits below ATEST by the switch drop
        i_atest = 0.0;
        if (state_rep)
            for (int pass = 0; pass < PASSES; pass++) begin
                v_rd    = v_atest - i_atest * mux_replica_ohm;
                i_atest = ratio_replica * i_unit * drain_gain(v_rd, i_unit);
            end

        v_atest_open = state_set ? v_tap : state_gate ? v_gate : 0.0;
        r_atest      = state_set ? mux_set_ohm : state_gate ? mux_gate_ohm : 0.0;
    end

endmodule

// ----------------------------------------------------------------------------
// tmc_bench.sv    Self-checking controller bench around the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tmc_bench;

    // ========================================================================
    // Tester timing and operating point
    // ========================================================================
    localparam time        PERIOD     = 1000ns;
    localparam time        TDI_LEAD   = 500ns;
    localparam logic [7:0] KEY        = 8'hA5;
    localparam real        VDD        = 3.3;
    localparam real        VREF       = VDD - 0.6;
    localparam real        TEMP_C     = 27.0;
    localparam real        PIN_V      = 1.5;
    localparam real        RATIO      = 48.0;
    localparam real        MATCH_PCT  = 2.0;
    localparam real        OPEN_A     = 1e-12;
    localparam real        TAP_DROP   = 0.6;
    localparam real        TAP_TOL    = 5e-3;
    localparam real        GATE_MIN   = 0.6;
    localparam real        GATE_MAX   = 1.2;
    localparam real        ISOLATION  = 50e3;
    localparam time        ENABLE_MAX = 1ms;

    typedef enum int {LOCKED, OFF, REPLICA, SET, GATE} state_t;

    logic tck;
    logic tdi;
    logic rst_n;
    logic pok;
    wire  sel_rep;
    wire  sel_set;
    wire  sel_gate;

    // Icarus miscounts $countones and $isunknown of a concatenation, so the
    // selects are read through this vector.
    wire [2:0] selects = {sel_rep, sel_set, sel_gate};

    real i_led1, i_led2, i_atest, v_atest_open, r_atest;

    int checks   = 0;
    int failures = 0;
    int onehot_violations = 0;

    // ========================================================================
    // Controller and model
    // ========================================================================
    valsink_tmc dut (
        .tck      (tck),
        .tdi      (tdi),
        .rst_n    (rst_n),
        .pok      (pok),
        .sel_rep  (sel_rep),
        .sel_set  (sel_set),
        .sel_gate (sel_gate)
    );

    valsink_model model (
        .vdd          (VDD),
        .vref         (VREF),
        .temp_c       (TEMP_C),
        .v_led1       (PIN_V),
        .v_led2       (PIN_V),
        .v_atest      (PIN_V),
        .en           (1'b1),
        .trim         (5'd16),
        .sel_rep      (sel_rep),
        .sel_set      (sel_set),
        .sel_gate     (sel_gate),
        .soft_start   (1'b0),
        .i_led1       (i_led1),
        .i_led2       (i_led2),
        .i_atest      (i_atest),
        .v_atest_open (v_atest_open),
        .r_atest      (r_atest),
        .open1        (),
        .open2        ()
    );

    // ========================================================================
    // Checks
    // ========================================================================
    function automatic void check(input bit passed, input string name, input string message);
        checks++;
        if (passed) begin
            $display("tmc_bench: pass %s", name);
        end else begin
            failures++;
            $display("tmc_bench: FAIL %s: %s", name, message);
        end
    endfunction

    function automatic string state_name(input state_t state);
        case (state)
            LOCKED:  return "LOCKED";
            OFF:     return "OFF";
            REPLICA: return "REPLICA";
            SET:     return "SET";
            GATE:    return "GATE";
        endcase
        return "?";
    endfunction

    // selects each state must show; LOCKED and OFF both show none
    function automatic logic [2:0] selects_of(input state_t state);
        case (state)
            REPLICA: return 3'b100;
            SET:     return 3'b010;
            GATE:    return 3'b001;
            default: return 3'b000;
        endcase
    endfunction

    task automatic check_selects(input state_t state, input string name);
        logic [2:0] wanted;
        wanted = selects_of(state);
        check(selects === wanted, name,
              $sformatf("%s wants sel_rep sel_set sel_gate = %b, found %b",
                        state_name(state), wanted, selects));
    endtask

    // Selects that are not one-hot or all low are counted as they happen
    // and judged once at the end.
    always @(selects)
        if ($isunknown(selects) && rst_n === 1'b1 && pok === 1'b1 || $countones(selects) > 1) begin
            onehot_violations++;
            $display("tmc_bench: selects %b at %0t", selects, $time);
        end

    // ========================================================================
    // Tester actions
    // ========================================================================
    // TDI changes half a period ahead of the rising TCK edge, as the tester's.
    task automatic clock_bit(input logic bit_value);
        tdi = bit_value;
        #(TDI_LEAD);
        tck = 1'b1;
        #(PERIOD - TDI_LEAD);
        tck = 1'b0;
    endtask

    task automatic shift_bits(input logic [31:0] bits, input int count);
        for (int index = count - 1; index >= 0; index--)
            clock_bit(bits[index]);
    endtask

    task automatic reset_pulse();
        #(TDI_LEAD);
        rst_n = 1'b0;
        #(PERIOD);
        rst_n = 1'b1;
        #(TDI_LEAD);
    endtask

    task automatic enter_test_mode();
        reset_pulse();
        shift_bits(KEY, 8);
    endtask

    // One TDI-high edge tells OFF from LOCKED: OFF steps to REPLICA.
    task automatic check_locked(input string name);
        check_selects(LOCKED, {name, " selects"});
        clock_bit(1'b1);
        check_selects(LOCKED, {name, " stays locked on TDI high"});
    endtask

    task automatic check_off(input string name);
        check_selects(OFF, {name, " selects"});
        clock_bit(1'b1);
        check_selects(REPLICA, {name, " steps to REPLICA"});
    endtask

    // The model gives ATEST unloaded: the tap in SET, the gate in GATE, and
    // open (0 V through 0 Ohm) in OFF and REPLICA.
    task automatic check_atest_voltage(input state_t state);
        string name = state_name(state);
        case (state)
            SET: begin
                check(v_atest_open >= VDD - TAP_DROP - TAP_TOL && v_atest_open <= VDD - TAP_DROP + TAP_TOL
                      && v_atest_open == model.v_tap,
                      "ATEST at the tap in SET",
                      $sformatf("v_atest_open %.4f V, tap %.4f V, wanted %.4f V", v_atest_open,
                                model.v_tap, VDD - TAP_DROP));
                check(r_atest >= ISOLATION && r_atest == model.mux_set_ohm,
                      "ATEST through the set path in SET",
                      $sformatf("r_atest %g Ohm, set path %g Ohm", r_atest, model.mux_set_ohm));
            end
            GATE: begin
                check(v_atest_open >= GATE_MIN && v_atest_open <= GATE_MAX
                      && v_atest_open == model.v_gate,
                      "ATEST at the gate in GATE",
                      $sformatf("v_atest_open %.4f V, gate %.4f V", v_atest_open, model.v_gate));
                check(r_atest >= ISOLATION && r_atest == model.mux_gate_ohm,
                      "ATEST through the gate path in GATE",
                      $sformatf("r_atest %g Ohm, gate path %g Ohm", r_atest, model.mux_gate_ohm));
            end
            default:
                check(v_atest_open == 0.0 && r_atest == 0.0, {"ATEST open in ", name},
                      $sformatf("v_atest_open %g V, r_atest %g Ohm", v_atest_open, r_atest));
        endcase
    endtask

    task automatic step_to(input state_t state);
        for (int step = OFF; step < state; step++)
            clock_bit(1'b1);
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================
    initial begin
        real error_1, error_2;
        logic [7:0] wrong;

        tck   = 1'b0;
        tdi   = 1'b0;
        rst_n = 1'b0;
        pok   = 1'b1;
        #(PERIOD);
        rst_n = 1'b1;
        #(TDI_LEAD);

        // The model's channels stay off until its VDD detector has timed out.
        for (time waited = 0; waited < ENABLE_MAX && !model.en_ok; waited += PERIOD)
            #(PERIOD);
        check(model.en_ok, "model enabled",
              $sformatf("no internal enable %0t after start", $time));

        // reset
        check_locked("after reset");

        // key, MSB first
        enter_test_mode();
        check_off("key A5");

        // one wrong bit
        for (int position = 7; position >= 0; position--) begin
            wrong = KEY ^ (8'h01 << position);
            reset_pulse();
            shift_bits(wrong, 8);
            check_locked($sformatf("key %h", wrong));
        end

        // key after leading bits
        reset_pulse();
        shift_bits(32'b1101, 4);
        shift_bits(KEY, 8);
        check_off("key after 1101");

        reset_pulse();
        shift_bits(32'hAA5, 12);
        check_off("key after 1010");

        // RST_N in the middle of the key
        reset_pulse();
        shift_bits(KEY[7:4], 4);
        reset_pulse();
        shift_bits(KEY[3:0], 4);
        check_locked("reset after four key bits");

        reset_pulse();
        shift_bits(KEY[7:1], 7);
        reset_pulse();
        shift_bits(KEY, 8);
        check_off("key after reset");

        // every state in turn
        enter_test_mode();
        check_selects(OFF, "OFF selects");
        for (int step = REPLICA; step <= GATE; step++) begin
            clock_bit(1'b1);
            check_selects(state_t'(step), $sformatf("%s selects", state_name(state_t'(step))));
        end
        clock_bit(1'b1);
        check_off("back to OFF");

        // exit on TDI low from every test state
        for (int state = OFF; state <= GATE; state++) begin
            enter_test_mode();
            step_to(state_t'(state));
            check_selects(state_t'(state), $sformatf("%s before exit", state_name(state_t'(state))));
            clock_bit(1'b0);
            check_locked($sformatf("exit from %s", state_name(state_t'(state))));
            shift_bits(KEY, 8);
            check_off($sformatf("key after exit from %s", state_name(state_t'(state))));
        end

        // RST_N in a test state
        enter_test_mode();
        step_to(SET);
        #(TDI_LEAD);
        rst_n = 1'b0;
        #1ns;
        check_selects(LOCKED, "RST_N in SET clears the selects at once");
        #(PERIOD);
        rst_n = 1'b1;
        #(TDI_LEAD);
        check_locked("RST_N in SET");

        // POK in a test state, RST_N high
        enter_test_mode();
        step_to(SET);
        #(TDI_LEAD);
        pok = 1'b0;
        #1ns;
        check_selects(LOCKED, "POK in SET clears the selects at once");
        #(PERIOD);
        pok = 1'b1;
        #(TDI_LEAD);
        check_locked("POK in SET");

        // ATEST current outside REPLICA, voltage in every state
        enter_test_mode();
        for (int state = OFF; state <= GATE; state++) begin
            if (state != REPLICA)
                check(i_atest == 0.0, $sformatf("no ATEST current in %s", state_name(state_t'(state))),
                      $sformatf("i_atest = %g A", i_atest));
            check_atest_voltage(state_t'(state));
            clock_bit(1'b1);
        end

        // replica against channels, ATEST and LED pins at 1.5 V
        enter_test_mode();
        step_to(REPLICA);
        #(TDI_LEAD);
        check_selects(REPLICA, "REPLICA for the match");
        error_1 = i_led1 > OPEN_A ? 100.0 * (RATIO * i_atest - i_led1) / i_led1 : 1e9;
        error_2 = i_led2 > OPEN_A ? 100.0 * (RATIO * i_atest - i_led2) / i_led2 : 1e9;
        $display("tmc_bench: i_atest %g A, i_led1 %g A, i_led2 %g A", i_atest, i_led1, i_led2);
        check(error_1 >= -MATCH_PCT && error_1 <= MATCH_PCT, "ATEST times 48 against LED1",
              $sformatf("error %g %%", error_1));
        check(error_2 >= -MATCH_PCT && error_2 <= MATCH_PCT, "ATEST times 48 against LED2",
              $sformatf("error %g %%", error_2));

        check(onehot_violations == 0, "selects one-hot or low throughout",
              $sformatf("%0d violations", onehot_violations));

        $display("tmc_bench: done checks %0d failures %0d", checks, failures);
        $finish;
    end

    // Sequence time limit, far past the end of the sequence.
    initial begin
        #10ms;
        $fatal(1, "tmc_bench: the sequence ran past 10 ms");
    end

endmodule

// ----------------------------------------------------------------------------
// model_states.sv    model enable, clamp and mux states for the unit tests
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_states;

    real        vdd = 3.3, vref = 2.7, temp_c = 27.0, v_led1 = 1.5, v_led2 = 1.5;
    real        v_atest = 1.5;
    logic       en = 1'b1;
    logic [4:0] trim = 5'd16;
    logic       sel_rep = 1'b0, sel_set = 1'b0, sel_gate = 1'b0;
    logic       soft_start = 1'b0;
    logic       open1, open2;
    real        i_led1, i_led2, i_atest, v_atest_open, r_atest;

    valsink_model dut (.*);

    initial begin
        #100us en = 1'b0;
        #1us $display("off_ma = %.6f", 1e3 * i_led1);
        en = 1'b1;
        vref = 0.0;
        #1us $display("clamp_ma = %.6f", 1e3 * i_led1);
        vref = 2.7;
        sel_rep = 1'b1;
        #1us $display("replica_ma = %.6f", 1e3 * i_atest);
        sel_rep = 1'b0;
        sel_set = 1'b1;
        #1us $display("set_v = %.6f", v_atest_open);
        $display("set_ohm = %.1f", r_atest);
        sel_set = 1'b0;
        sel_gate = 1'b1;
        #1us $display("gate_v = %.6f", v_atest_open);
        sel_set = 1'b1;
        #1us $display("two_selects_v = %.6f", v_atest_open);
        $finish;
    end

endmodule

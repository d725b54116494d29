// ----------------------------------------------------------------------------
// valsink_model_point.sv    model at one operating point
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module valsink_model_point;

    real        vdd, vref, temp_c, v_led1, v_led2, v_atest;
    logic       en;
    logic [4:0] trim;
    logic       sel_rep, sel_set, sel_gate;
    logic       soft_start = 1'b0;
    logic       open1, open2;
    real        i_led1, i_led2, i_atest, v_atest_open, r_atest;
    int         code;

    valsink_model dut (.*);

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "valsink_model_point: +%s=VALUE is missing", name);
        return value;
    endfunction

    initial begin
        vdd     = required("vdd");
        vref    = required("vref");
        temp_c  = required("temp");
        v_led1  = required("led1");
        v_led2  = required("led2");
        v_atest = 0.0;
        if (!$value$plusargs("code=%d", code) || code < 0 || code > 31)
            $fatal(1, "valsink_model_point: +code=0..31 is missing");
        trim     = code[4:0];
        en       = 1'b1;
        sel_rep  = 1'b0;
        sel_set  = 1'b0;
        sel_gate = 1'b0;

        // the VDD detector's delay and any ramp have ended by then
        #200us;
        $display("model_led1_ma = %.6f", 1e3 * i_led1);
        $display("model_led2_ma = %.6f", 1e3 * i_led2);
        $display("model_sense_ma = %.6f", 1e3 * dut.i_sense);
        $display("model_tap_v = %.6f", dut.v_tap);
        $display("model_gate_v = %.6f", dut.v_gate);
        $display("model_sd_v = %.6f", dut.v_sd);
        $finish;
    end

endmodule

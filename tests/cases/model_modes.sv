// ----------------------------------------------------------------------------
// model_modes.sv    VDD detector, ramp and open flags of the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_modes;

    real        vdd = 0.0, vref = 0.0, temp_c = 27.0, v_led1 = 1.5, v_led2 = 1.5;
    real        v_atest = 0.0;
    logic       en = 1'b1;
    logic [4:0] trim = 5'd16;
    logic       sel_rep = 1'b0, sel_set = 1'b0, sel_gate = 1'b0;
    logic       soft_start = 1'b0;
    logic       open1, open2;
    real        i_led1, i_led2, i_atest, v_atest_open, r_atest;

    valsink_model dut (.*);

    task automatic show(input string name);
        $display("%s_ma = %.6f", name, 1e3 * i_led1);
    endtask

    task automatic flags(input string name);
        $display("%s = %0d", name, 2 * open1 + open2);
    endtask

    initial begin
        // power-up at 10 us, above the threshold
        #10us vdd = 3.3;
        vref = 2.7;
        #19us show("before_delay");
        #2us  show("after_delay");

        // EN step into a ramp
        soft_start = 1'b1;
        en = 1'b0;
        #10us en = 1'b1;
        #(25us + 100) show("ramp_10");
        #50us show("ramp_50");
        #50us show("ramp_90");
        #50us show("ramp_end");

        // a 5 us dip and a lasting open on LED1
        v_led1 = 0.2;
        #5us v_led1 = 1.5;
        #20us flags("glitch_flags");
        v_led1 = 0.2;
        #14us flags("early_flags");
        #2us flags("open_flags");
        v_led1 = 0.36;
        #20us flags("inside_band_flags");
        v_led1 = 1.5;
        #9us flags("early_release_flags");
        #2us flags("released_flags");

        // EN low clears a flag at once
        v_led1 = 0.2;
        #20us flags("open_again_flags");
        en = 1'b0;
        #1us flags("disabled_flags");

        // VDD below the falling threshold drops the channels
        en = 1'b1;
        soft_start = 1'b0;
        v_led1 = 1.5;
        #30us show("restarted");
        vdd = 2.2;
        vref = 1.6;
        #1us show("brownout");
        $finish;
    end

endmodule

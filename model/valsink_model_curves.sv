// ----------------------------------------------------------------------------
// valsink_model_curves.sv    datasheet curves from the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module valsink_model_curves;

    localparam real VDD_NOMINAL = 3.3;
    localparam real DROP        = 0.6;
    localparam real PIN         = 1.5;
    localparam real TARGET_MA   = 48.0;
    localparam real TRIM_TEMP   = 27.0;

    real        vdd, vref, temp_c, v_led1, v_led2, v_atest;
    logic       en;
    logic [4:0] trim;
    logic       sel_rep, sel_set, sel_gate;
    logic       soft_start = 1'b0;
    logic       open1, open2;
    real        i_led1, i_led2, i_atest, v_atest_open, r_atest;

    valsink_model dut (.*);

    real   temps [0:2] = '{-20.0, 27.0, 90.0};
    string folder, parameters;
    int    trimmed;

    // ========================================================================
    // Helpers
    // ========================================================================
    task automatic settle(input real supply, input real temp, input real pin, input int code);
        vdd    = supply;
        vref   = supply - DROP;
        temp_c = temp;
        v_led1 = pin;
        v_led2 = pin;
        trim   = code[4:0];
        #1;
    endtask

    function automatic int open_csv(input string name, input string columns,
                                    input string conditions);
        int handle = $fopen({folder, "/", name}, "w");
        if (handle == 0)
            $fatal(1, "valsink_model_curves: cannot write %s/%s", folder, name);
        $fdisplay(handle, "# model/valsink_model_curves.sv with %s: %s; temperature acts on the set network alone",
                  parameters, conditions);
        $fdisplay(handle, "%s", columns);
        return handle;
    endfunction

    // ========================================================================
    // Sweeps
    // ========================================================================
    initial begin
        int  handle;
        real best;

        if (!$value$plusargs("out=%s", folder))
            $fatal(1, "valsink_model_curves: no +out=FOLDER given");
        if (!$value$plusargs("params=%s", parameters))
            $fatal(1, "valsink_model_curves: no +params=FILE given");
        v_atest  = 0.0;
        en       = 1'b1;
        sel_rep  = 1'b0;
        sel_set  = 1'b0;
        sel_gate = 1'b0;
        vdd      = VDD_NOMINAL;
        vref     = VDD_NOMINAL - DROP;
        temp_c   = TRIM_TEMP;
        v_led1   = PIN;
        v_led2   = PIN;
        trim     = 5'd16;

        // past the VDD detector's delay
        #200us;

        // trim as the tester does, on the sum of both channels
        trimmed = 0;
        best    = 1e9;
        for (int code = 0; code < 32; code++) begin
            settle(VDD_NOMINAL, TRIM_TEMP, PIN, code);
            if ($abs(1e3 * (i_led1 + i_led2) - TARGET_MA) < best) begin
                best    = $abs(1e3 * (i_led1 + i_led2) - TARGET_MA);
                trimmed = code;
            end
        end

        handle = open_csv("trim_code.csv", "temp_c,code,i_led_ma",
                          "LED1 current, VDD 3.3 V, VREF = VDD - 0.6 V, LED pins 1.5 V");
        foreach (temps[index])
            for (int code = 0; code < 32; code++) begin
                settle(VDD_NOMINAL, temps[index], PIN, code);
                $fdisplay(handle, "%.0f,%0d,%.5f", temps[index], code, 1e3 * i_led1);
            end
        $fclose(handle);

        handle = open_csv("led_pin.csv", "temp_c,v_led,i_led_ma",
                          $sformatf("LED1 current at code %0d (trimmed at 27 C), VDD 3.3 V, VREF = VDD - 0.6 V", trimmed));
        foreach (temps[index])
            for (int step = 0; step <= 58; step++) begin
                settle(VDD_NOMINAL, temps[index], 0.7 + 0.05 * step, trimmed);
                $fdisplay(handle, "%.0f,%.2f,%.5f", temps[index], v_led1, 1e3 * i_led1);
            end
        $fclose(handle);

        handle = open_csv("vdd.csv", "temp_c,vdd,i_led_ma",
                          $sformatf("LED1 current at code %0d (trimmed at 27 C), VREF = VDD - 0.6 V, LED pins 1.5 V", trimmed));
        foreach (temps[index])
            for (int step = 0; step <= 12; step++) begin
                settle(3.0 + 0.05 * step, temps[index], PIN, trimmed);
                $fdisplay(handle, "%.0f,%.2f,%.5f", temps[index], vdd, 1e3 * i_led1);
            end
        $fclose(handle);

        handle = open_csv("temperature.csv", "temp_c,i_led_ma",
                          $sformatf("LED1 current at code %0d (trimmed at 27 C), VDD 3.3 V, VREF = VDD - 0.6 V, LED pins 1.5 V", trimmed));
        for (int step = 0; step <= 22; step++) begin
            settle(VDD_NOMINAL, -20.0 + 5.0 * step, PIN, trimmed);
            $fdisplay(handle, "%.0f,%.5f", temp_c, 1e3 * i_led1);
        end
        $fclose(handle);

        $display("trimmed_code = %0d", trimmed);
        $finish;
    end

endmodule

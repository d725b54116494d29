// ----------------------------------------------------------------------------
// reset_test.sv    Controller outputs under RST_N from unknown
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_test;

    logic tck;
    logic tdi;
    logic rst_n;
    wire  sel_rep;
    wire  sel_set;
    wire  sel_gate;

    valsink_tmc dut (
        .tck      (tck),
        .tdi      (tdi),
        .rst_n    (rst_n),
        .sel_rep  (sel_rep),
        .sel_set  (sel_set),
        .sel_gate (sel_gate)
    );

    // Every input and register starts unknown. RST_N is asserted while TCK
    // and TDI stay unknown, so reset alone must bring every output out of X.
    initial begin
        tck   = 1'bx;
        tdi   = 1'bx;
        rst_n = 1'bx;
        #100;
        $display("reset_test: before %b %b %b", sel_rep, sel_set, sel_gate);

        rst_n = 1'b0;
        #100;
        $display("reset_test: output sel_rep %b", sel_rep);
        $display("reset_test: output sel_set %b", sel_set);
        $display("reset_test: output sel_gate %b", sel_gate);
        $display("reset_test: done 3");
        $finish;
    end

endmodule

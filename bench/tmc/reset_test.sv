// ----------------------------------------------------------------------------
// reset_test.sv    Controller outputs from unknown through reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_test;

    localparam time        PERIOD = 1000ns;
    localparam logic [3:0] BITS   = 4'b1010;

    logic tck;
    logic tdi;
    logic rst_n;
    logic pok;
    wire  [2:0] by_rst_n;
    wire  [2:0] by_pok;

    int printed = 0;

    // ========================================================================
    // Controllers
    // ========================================================================
    // One copy is cleared by RST_N with POK high, the other by POK with
    // RST_N high. Both start with every register unknown.
    valsink_tmc dut_rst_n (
        .tck      (tck),
        .tdi      (tdi),
        .rst_n    (rst_n),
        .pok      (1'b1),
        .sel_rep  (by_rst_n[2]),
        .sel_set  (by_rst_n[1]),
        .sel_gate (by_rst_n[0])
    );

    valsink_tmc dut_pok (
        .tck      (tck),
        .tdi      (tdi),
        .rst_n    (1'b1),
        .pok      (pok),
        .sel_rep  (by_pok[2]),
        .sel_set  (by_pok[1]),
        .sel_gate (by_pok[0])
    );

    // ========================================================================
    // Output print
    // ========================================================================
    task automatic show(input string step);
        $display("reset_test: output rst_n %s sel_rep %b",  step, by_rst_n[2]);
        $display("reset_test: output rst_n %s sel_set %b",  step, by_rst_n[1]);
        $display("reset_test: output rst_n %s sel_gate %b", step, by_rst_n[0]);
        $display("reset_test: output pok %s sel_rep %b",    step, by_pok[2]);
        $display("reset_test: output pok %s sel_set %b",    step, by_pok[1]);
        $display("reset_test: output pok %s sel_gate %b",   step, by_pok[0]);
        printed += 6;
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================
    // Reset is asserted while TCK and TDI are still unknown, so reset alone
    // must bring every output out of X.
    initial begin
        tck   = 1'bx;
        tdi   = 1'bx;
        rst_n = 1'bx;
        pok   = 1'bx;
        #(PERIOD);
        $display("reset_test: before %b %b", by_rst_n, by_pok);

        rst_n = 1'b0;
        pok   = 1'b0;
        #(PERIOD);
        show("reset");

        tck = 1'b0;
        tdi = 1'b0;
        #(PERIOD);
        rst_n = 1'b1;
        pok   = 1'b1;
        #(PERIOD);

        for (int edge_count = 1; edge_count <= 4; edge_count++) begin
            tdi = BITS[4 - edge_count];
            #(PERIOD / 2);
            tck = 1'b1;
            #(PERIOD / 2);
            tck = 1'b0;
            show($sformatf("edge%0d", edge_count));
        end

        $display("reset_test: done %0d", printed);
        $finish;
    end

endmodule

// ----------------------------------------------------------------------------
// tmc_unreset_pok.sv    Controller stand-in with sel_gate outside reset
// ----------------------------------------------------------------------------
module valsink_tmc (
    input  logic tck,
    input  logic tdi,
    input  logic rst_n,
    input  logic pok,
    output logic sel_rep,
    output logic sel_set,
    output logic sel_gate
);

    logic [1:0] count;
    logic       reset_n;

    assign reset_n = rst_n & pok;

    always_ff @(posedge tck or negedge reset_n) begin
        if (!reset_n) begin
            count   <= 2'd0;
            sel_rep <= 1'b0;
            sel_set <= 1'b0;
        end else begin
            count   <= tdi ? count + 2'd1 : 2'd0;
            sel_rep <= (count == 2'd1);
            sel_set <= (count == 2'd2);
        end
    end

    always_ff @(posedge tck)
        sel_gate <= (count == 2'd3);

endmodule

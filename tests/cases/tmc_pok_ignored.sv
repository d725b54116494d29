// ----------------------------------------------------------------------------
// tmc_pok_ignored.sv    Controller stand-in reset by RST_N alone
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

    always_ff @(posedge tck or negedge rst_n) begin
        if (!rst_n) begin
            count    <= 2'd0;
            sel_rep  <= 1'b0;
            sel_set  <= 1'b0;
            sel_gate <= 1'b0;
        end else begin
            count    <= tdi ? count + 2'd1 : 2'd0;
            sel_rep  <= (count == 2'd1);
            sel_set  <= (count == 2'd2);
            sel_gate <= (count == 2'd3);
        end
    end

endmodule

// ----------------------------------------------------------------------------
// valsink_tmc.sv    Test-mode key decoder and mux stepper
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

    // The key is shifted in MSB first: each new bit enters at bit 0.
    localparam logic [7:0] KEY = 8'hA5;

    typedef enum logic [2:0] {
        LOCKED  = 3'd0,
        OFF     = 3'd1,
        REPLICA = 3'd2,
        SET     = 3'd3,
        GATE    = 3'd4
    } state_t;

    state_t     state;
    state_t     state_next;
    logic [7:0] shift;
    logic [7:0] shift_next;
    logic [7:0] shifted;
    logic       reset_n;

    // ========================================================================
    // Next state
    // ========================================================================
    assign shifted = {shift[6:0], tdi};

    always_comb begin
        state_next = state;
        shift_next = shift;
        unique case (state)
            LOCKED: begin
                if (shifted == KEY) begin
                    state_next = OFF;
                    shift_next = 8'h00;
                end else begin
                    shift_next = shifted;
                end
            end
            // if and else rather than ?:, which Icarus will not assign to
            // an enum without a cast
            OFF:     if (tdi) state_next = REPLICA; else state_next = LOCKED;
            REPLICA: if (tdi) state_next = SET;     else state_next = LOCKED;
            SET:     if (tdi) state_next = GATE;    else state_next = LOCKED;
            GATE:    if (tdi) state_next = OFF;     else state_next = LOCKED;
            default: begin
                state_next = LOCKED;
                shift_next = 8'h00;
            end
        endcase
    end

    // ========================================================================
    // Registers
    // ========================================================================
    // pok comes from the VDDD detector through a down shifter. It clears the
    // registers after a VDDD drop that the chip's RST_N does not see.
    assign reset_n = rst_n & pok;

    always_ff @(posedge tck or negedge reset_n) begin
        if (!reset_n) begin
            state    <= LOCKED;
            shift    <= 8'h00;
            sel_rep  <= 1'b0;
            sel_set  <= 1'b0;
            sel_gate <= 1'b0;
        end else begin
            state    <= state_next;
            shift    <= shift_next;
            sel_rep  <= (state_next == REPLICA);
            sel_set  <= (state_next == SET);
            sel_gate <= (state_next == GATE);
        end
    end

endmodule

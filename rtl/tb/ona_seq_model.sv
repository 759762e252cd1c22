// -----------------------------------------------------------------------------
// ona_seq_model.sv  Cycle-level reference model of the pulse sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ns

module ona_seq_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    output logic       wake,
    output logic       cath,
    output logic       anod,
    output logic [3:0] seg,
    output logic [1:0] rot
);

    localparam int PULSE_CYCLES = 60;

    // Pulse state, read by the testbench to place its stimulus
    bit active;
    int position;
    int pulse_rotation;

    // -------------------------------------------------------------------------
    // Timing table
    // -------------------------------------------------------------------------

    localparam logic [1:0] NONE = 2'd0, ALL = 2'd1, ONE = 2'd2;

    function automatic void show();
        logic       w, c, a;
        logic [1:0] s;

        if (!active)              {w, c, a, s} = {3'b000, NONE};
        else if (position <= 1)   {w, c, a, s} = {3'b100, ALL};
        else if (position <= 11)  {w, c, a, s} = {3'b110, ALL};
        else if (position == 12)  {w, c, a, s} = {3'b100, ALL};
        else if (position == 13)  {w, c, a, s} = {3'b100, ONE};
        else if (position <= 53)  {w, c, a, s} = {3'b101, ONE};
        else if (position == 54)  {w, c, a, s} = {3'b100, ONE};
        else                      {w, c, a, s} = {3'b000, NONE};

        wake = w;
        cath = c;
        anod = a;
        case (s)
            ALL:     seg = 4'b1111;
            ONE:     seg = 4'b0001 << pulse_rotation;
            default: seg = 4'b0000;
        endcase

        // the counter moves on at cycle 55, before the pulse ends
        if (active && position >= 55)
            rot = (pulse_rotation + 1) % 4;
        else if (active)
            rot = pulse_rotation;
        else
            rot = 0;
    endfunction

    // -------------------------------------------------------------------------
    // Pulse steps on the clock
    // -------------------------------------------------------------------------

    // A pulse starts on the first edge that finds RUN high. At its last cycle
    // the next pulse follows unless RUN is low and the pulse was the fourth
    // of its group, so an idle sequencer always starts again at k = 0.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active         = 0;
            position       = 0;
            pulse_rotation = 0;
        end else if (!active) begin
            if (run) begin
                active   = 1;
                position = 0;
            end
        end else if (position < PULSE_CYCLES - 1) begin
            position = position + 1;
        end else if (!run && pulse_rotation == 3) begin
            active         = 0;
            position       = 0;
            pulse_rotation = 0;
        end else begin
            position       = 0;
            pulse_rotation = (pulse_rotation + 1) % 4;
        end
        show();
    end

    initial show();

endmodule

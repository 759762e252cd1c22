// -----------------------------------------------------------------------------
// ona_seq.sv  Pulse sequencer for the Onastim channel
// -----------------------------------------------------------------------------

`timescale 1ns / 1ns

module ona_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       RUN,
    output logic       WAKE,
    output logic       CATH,
    output logic       ANOD,
    output logic [3:0] SEG,
    output logic [1:0] ROT
);

    // -------------------------------------------------------------------------
    // Pulse timing in clock cycles
    // -------------------------------------------------------------------------

    localparam logic [5:0] LAST_CYCLE   = 6'd59;
    localparam logic [5:0] CATH_START   = 6'd2;
    localparam logic [5:0] CATH_END     = 6'd11;
    localparam logic [5:0] SPLIT_CYCLE  = 6'd13;
    localparam logic [5:0] ANOD_START   = 6'd14;
    localparam logic [5:0] ANOD_END     = 6'd53;
    localparam logic [5:0] SLEEP_CYCLE  = 6'd55;

    logic       busy;
    logic [5:0] cycle;
    logic       busy_next;
    logic [5:0] cycle_next;

    // Next position in the pulse
    always_comb begin
        busy_next  = busy;
        cycle_next = cycle;
        if (busy) begin
            if (cycle == LAST_CYCLE) begin
                // ROT has already stepped at cycle 55 and reads 0 here only
                // at the end of the pulse with k = 3. Stopping there alone
                // keeps every group of four whole.
                busy_next  = RUN || (ROT != 2'd0);
                cycle_next = 6'd0;
            end else begin
                cycle_next = cycle + 6'd1;
            end
        end else if (RUN) begin
            busy_next  = 1'b1;
            cycle_next = 6'd0;
        end
    end

    // Output decode of the next cycle
    logic       wake_next;
    logic       cath_next;
    logic       anod_next;
    logic       all_next;
    logic [1:0] rot_next;
    logic [3:0] seg_next;

    always_comb begin
        wake_next = busy_next && (cycle_next < SLEEP_CYCLE);
        cath_next = busy_next && (cycle_next >= CATH_START) && (cycle_next <= CATH_END);
        anod_next = busy_next && (cycle_next >= ANOD_START) && (cycle_next <= ANOD_END);
        all_next  = busy_next && (cycle_next < SPLIT_CYCLE);
        rot_next  = (busy_next && cycle_next == SLEEP_CYCLE) ? ROT + 2'd1 : ROT;

        if (!wake_next)
            seg_next = 4'b0000;
        else if (all_next)
            seg_next = 4'b1111;
        else
            seg_next = 4'b0001 << rot_next;
    end

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    // Every output is a flop loaded from the decode above, so the pins never
    // carry a decoding glitch into the level shifters.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            busy  <= 1'b0;
            cycle <= 6'd0;
            WAKE  <= 1'b0;
            CATH  <= 1'b0;
            ANOD  <= 1'b0;
            SEG   <= 4'b0000;
            ROT   <= 2'd0;
        end else begin
            busy  <= busy_next;
            cycle <= cycle_next;
            WAKE  <= wake_next;
            CATH  <= cath_next;
            ANOD  <= anod_next;
            SEG   <= seg_next;
            ROT   <= rot_next;
        end
    end

endmodule

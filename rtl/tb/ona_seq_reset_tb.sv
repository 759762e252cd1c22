// -----------------------------------------------------------------------------
// ona_seq_reset_tb.sv  Known outputs after power-on reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ns

module ona_seq_reset_tb;

    localparam int HALF_PERIOD = 5;
    localparam int IDLE_CYCLES = 4;
    localparam int RUN_CYCLES  = 4;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       run   = 1'b0;
    logic       wake, cath, anod;
    logic [3:0] seg;
    logic [1:0] rot;

    ona_seq dut (
        .CLK  (clk),
        .RST_N(rst_n),
        .RUN  (run),
        .WAKE (wake),
        .CATH (cath),
        .ANOD (anod),
        .SEG  (seg),
        .ROT  (rot)
    );

    always #HALF_PERIOD clk = ~clk;

    // X and Z bits of every output
    function automatic int unknown_bits();
        logic [8:0] outputs;
        int         count;

        outputs = {wake, cath, anod, seg, rot};
        count   = 0;
        for (int i = 0; i < 9; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        return count;
    endfunction

    int unknown_outputs = 0;

    // The registers power up unknown in Icarus, and the clock already runs
    // before the reset, as on the bench. Sampling is at the falling edge,
    // first with RUN low and then with a pulse starting.
    initial begin
        #2 $display("unknown output bits at power-up: %0d of 9", unknown_bits());

        @(posedge clk) #3 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #3 rst_n = 1'b1;

        repeat (IDLE_CYCLES) begin
            @(negedge clk);
            unknown_outputs += unknown_bits();
        end

        run = 1'b1;
        repeat (RUN_CYCLES) begin
            @(negedge clk);
            unknown_outputs += unknown_bits();
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

// -----------------------------------------------------------------------------
// ona_seq_tb.sv  Self-checking testbench of the pulse sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ns

module ona_seq_tb;

    localparam int HALF_PERIOD = 5;
    localparam int GROUP       = 4 * 60;
    localparam int MAX_CYCLES  = 4000;
    localparam int MAX_REPORTS = 20;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       run   = 1'b0;
    logic       wake, cath, anod;
    logic [3:0] seg;
    logic [1:0] rot;
    logic       want_wake, want_cath, want_anod;
    logic [3:0] want_seg;
    logic [1:0] want_rot;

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

    ona_seq_model model (
        .clk  (clk),
        .rst_n(rst_n),
        .run  (run),
        .wake (want_wake),
        .cath (want_cath),
        .anod (want_anod),
        .seg  (want_seg),
        .rot  (want_rot)
    );

    always #HALF_PERIOD clk = ~clk;

    // -------------------------------------------------------------------------
    // Failure count
    // -------------------------------------------------------------------------

    int failures = 0;
    int cycles   = 0;
    bit checking = 0;

    function automatic void fail(string what);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("FAIL cycle %0d, model at k %0d position %0d: %s",
                     cycles, model.pulse_rotation, model.position, what);
    endfunction

    function automatic void compare();
        if (wake !== want_wake) fail($sformatf("WAKE %b, model %b", wake, want_wake));
        if (cath !== want_cath) fail($sformatf("CATH %b, model %b", cath, want_cath));
        if (anod !== want_anod) fail($sformatf("ANOD %b, model %b", anod, want_anod));
        if (seg  !== want_seg)  fail($sformatf("SEG %b, model %b", seg, want_seg));
        if (rot  !== want_rot)  fail($sformatf("ROT %0d, model %0d", rot, want_rot));
    endfunction

    // -------------------------------------------------------------------------
    // Phase rules, apart from the model
    // -------------------------------------------------------------------------

    // The gap count stays at -1 until a cathodic phase is seen after reset.
    // An anodic phase with no cathodic phase before it then fails.
    int   ahead    = 0;
    int   cath_len = 0;
    int   gap      = -1;
    int   anod_len = 0;
    logic was_cath = 1'b0;
    logic was_anod = 1'b0;

    function automatic void clear_phases();
        ahead    = 0;
        cath_len = 0;
        gap      = -1;
        anod_len = 0;
        was_cath = 1'b0;
        was_anod = 1'b0;
    endfunction

    function automatic void check_phases();
        if (cath && anod)
            fail("CATH and ANOD high together");
        if (cath && seg !== 4'b1111)
            fail($sformatf("SEG %b in the cathodic phase", seg));
        if (anod && seg !== (4'b0001 << rot))
            fail($sformatf("SEG %b in the anodic phase with ROT %0d", seg, rot));

        if (cath && !was_cath && ahead != 2)
            fail($sformatf("WAKE ahead of CATH by %0d cycles", ahead));
        if (!cath && was_cath && cath_len != 10)
            fail($sformatf("cathodic phase of %0d cycles", cath_len));
        if (anod && !was_anod && gap != 2)
            fail($sformatf("interphase gap of %0d cycles", gap));
        if (!anod && was_anod && anod_len != 40)
            fail($sformatf("anodic phase of %0d cycles", anod_len));

        ahead    = (wake && !cath) ? ahead + 1 : 0;
        cath_len = cath ? cath_len + 1 : 0;
        anod_len = anod ? anod_len + 1 : 0;
        if (cath)
            gap = 0;
        else if (gap >= 0)
            gap = gap + 1;
        was_cath = cath;
        was_anod = anod;
    endfunction

    // -------------------------------------------------------------------------
    // Sampling and cycle limit
    // -------------------------------------------------------------------------

    always @(negedge clk) begin
        if (checking) begin
            compare();
            if (rst_n)
                check_phases();
            else
                clear_phases();
        end
    end

    always @(posedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES)
            $fatal(1, "no end after %0d cycles", MAX_CYCLES);
    end

    // -------------------------------------------------------------------------
    // Stimulus steps
    // -------------------------------------------------------------------------

    // Inputs move 2 ns after the rising edge, well away from both edges
    task automatic next_cycle();
        @(posedge clk);
        #2;
    endtask

    task automatic wait_for(int k, int position);
        do
            next_cycle();
        while (!(model.active && model.pulse_rotation == k && model.position == position));
    endtask

    task automatic wait_idle();
        do
            next_cycle();
        while (model.active);
    endtask

    // The reset is asserted in the middle of a cycle, and every output must
    // be low 1 ns later, long before the next clock edge.
    task automatic reset_at(int k, int position);
        wait_for(k, position);
        #1 rst_n = 1'b0;
        #1 if ({wake, cath, anod, seg, rot} !== 9'b0)
            fail("outputs not low at once on RST_N");
        repeat (2) next_cycle();
        #1 rst_n = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        // power-up reset
        #3 rst_n = 1'b0;
        checking = 1;
        repeat (3) next_cycle();
        #1 rst_n = 1'b1;
        repeat (10) next_cycle();

        // two whole groups
        run = 1'b1;
        repeat (2 * GROUP) next_cycle();

        // RUN falling inside a group
        wait_for(1, 20);
        run = 1'b0;
        wait_idle();
        repeat (30) next_cycle();

        // RUN rising again while stopping
        run = 1'b1;
        wait_for(1, 40);
        run = 1'b0;
        wait_for(3, 5);
        run = 1'b1;
        wait_for(1, 0);

        // RUN low at the last cycle of the third pulse
        wait_for(2, 59);
        run = 1'b0;
        wait_for(3, 30);
        run = 1'b1;

        // RUN falling after ROT has wrapped
        wait_for(3, 57);
        run = 1'b0;
        wait_idle();
        repeat (10) next_cycle();

        // RUN falling at the last cycle of a group
        run = 1'b1;
        wait_for(3, 59);
        run = 1'b0;
        wait_idle();
        repeat (10) next_cycle();

        // RUN high for one cycle
        run = 1'b1;
        next_cycle();
        run = 1'b0;
        wait_idle();
        repeat (10) next_cycle();

        // reset in the cathodic phase, then a clean restart
        run = 1'b1;
        reset_at(2, 6);
        repeat (2 * GROUP) next_cycle();

        // reset in the anodic phase
        reset_at(1, 30);
        repeat (GROUP) next_cycle();

        // final stop
        run = 1'b0;
        wait_idle();
        repeat (20) next_cycle();

        $display("cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

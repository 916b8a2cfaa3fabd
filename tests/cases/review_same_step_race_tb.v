// ==========================================================================
// review_same_step_race_tb.v   CLK and A rising in one time step
// ==========================================================================
`timescale 1ns/1ps

module review_same_step_race_tb;

    // ======================================================================
    // Timing
    // ======================================================================

    localparam real STEP   = 1.0;
    localparam real SAMPLE = 0.001;

    // ======================================================================
    // Cell
    // ======================================================================

    reg  clock, a, b;
    wire x;

    erdiv_domino_and2_p5k1_1 gate (
        .X   (x),
        .A   (a),
        .B   (b),
        .CLK (clock)
    );

    // ======================================================================
    // Stimulus
    // ======================================================================

    initial begin
        // The first values are applied after time zero, so the model's
        // always block is already waiting and sees them.
        #(STEP);
        clock = 1'b0;
        a     = 1'b0;
        b     = 1'b1;

        // blocking, CLK first
        #(STEP) $display("check blocking_clock_first_before %b", x);
        clock = 1'b1;
        a     = 1'b1;
        #(SAMPLE) $display("check blocking_clock_first_after %b", x);

        // blocking, A first
        #(STEP);
        clock = 1'b0;
        a     = 1'b0;
        #(STEP) $display("check blocking_input_first_before %b", x);
        a     = 1'b1;
        clock = 1'b1;
        #(SAMPLE) $display("check blocking_input_first_after %b", x);

        // non-blocking, CLK first
        #(STEP);
        clock = 1'b0;
        a     = 1'b0;
        #(STEP) $display("check nonblocking_clock_first_before %b", x);
        clock <= 1'b1;
        a     <= 1'b1;
        #(SAMPLE) $display("check nonblocking_clock_first_after %b", x);

        // non-blocking, A first
        #(STEP);
        clock = 1'b0;
        a     = 1'b0;
        #(STEP) $display("check nonblocking_input_first_before %b", x);
        a     <= 1'b1;
        clock <= 1'b1;
        #(SAMPLE) $display("check nonblocking_input_first_after %b", x);

        // end of run
        #(STEP) $display("done");
        $finish(0);
    end

endmodule

// ==========================================================================
// review_unknown_inputs_tb.v   unknown A and CLK with a known output
// ==========================================================================
`timescale 1ns/1ps

module review_unknown_inputs_tb;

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
        b     = 1'b0;

        // A unknown with B low over a precharged node
        #(STEP) clock = 1'b1;
        #(SAMPLE) $display("check a_x_precharged_before %b", x);
        a = 1'bx;
        #(SAMPLE) $display("check a_x_precharged %b", x);

        // A unknown after the node discharged
        #(STEP);
        clock = 1'b0;
        a     = 1'b1;
        b     = 1'b1;
        #(STEP) clock = 1'b1;
        #(SAMPLE) $display("check a_x_discharged_before %b", x);
        a = 1'bx;
        #(SAMPLE) $display("check a_x_discharged %b", x);

        // A floating with B low over a precharged node
        #(STEP);
        clock = 1'b0;
        a     = 1'b0;
        b     = 1'b0;
        #(STEP) clock = 1'b1;
        #(SAMPLE) $display("check a_z_precharged_before %b", x);
        a = 1'bz;
        #(SAMPLE) $display("check a_z_precharged %b", x);

        // A floating after the node discharged
        #(STEP);
        clock = 1'b0;
        a     = 1'b1;
        b     = 1'b1;
        #(STEP) clock = 1'b1;
        #(SAMPLE) $display("check a_z_discharged_before %b", x);
        a = 1'bz;
        #(SAMPLE) $display("check a_z_discharged %b", x);

        // CLK unknown with the pull-down off
        #(STEP);
        clock = 1'b0;
        a     = 1'b0;
        b     = 1'b0;
        #(STEP) $display("check clock_x_pulldown_off_before %b", x);
        clock = 1'bx;
        #(SAMPLE) $display("check clock_x_pulldown_off %b", x);

        // CLK unknown with the pull-down on
        #(STEP);
        clock = 1'b0;
        a     = 1'b1;
        b     = 1'b1;
        #(STEP) $display("check clock_x_pulldown_on_before %b", x);
        clock = 1'bx;
        #(SAMPLE) $display("check clock_x_pulldown_on %b", x);

        // end of run
        #(STEP) $display("done");
        $finish(0);
    end

endmodule

// ==========================================================================
// review_zero_time_precharge_tb.v   5 ps CLK-low pulse after a discharge
// ==========================================================================
`timescale 1ns/1ps

module review_zero_time_precharge_tb;

    // ======================================================================
    // Timing
    // ======================================================================

    localparam real STEP   = 1.0;
    localparam real SAMPLE = 0.001;

    // The cell needs tens of picoseconds with CLK low to recharge its
    // dynamic node, so after this pulse the node is unknown.
    localparam real SHORT  = 0.005;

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
        a     = 1'b1;
        b     = 1'b1;

        // evaluate and discharge
        #(STEP) clock = 1'b1;
        #(SAMPLE) $display("check evaluated %b", x);

        // inputs fall while the node holds
        a = 1'b0;
        b = 1'b0;
        #(SAMPLE) $display("check inputs_low %b", x);

        // short precharge
        #(STEP) clock = 1'b0;
        #(SHORT) clock = 1'b1;
        #(SAMPLE) $display("check short_precharge %b", x);

        // evaluate and discharge again
        #(STEP);
        clock = 1'b0;
        a     = 1'b1;
        b     = 1'b1;
        #(STEP) clock = 1'b1;
        #(SAMPLE) $display("check evaluated_again %b", x);
        a = 1'b0;
        b = 1'b0;

        // full precharge
        #(STEP) clock = 1'b0;
        #(STEP) clock = 1'b1;
        #(SAMPLE) $display("check long_precharge %b", x);

        // end of run
        #(STEP) $display("done");
        $finish(0);
    end

endmodule

// ==========================================================================
// erdiv_block.v   routed block of every ERDIV row cell
// ==========================================================================

module erdiv_block (
    input  wire PH1,
    input  wire PH2,
    input  wire PH3,
    input  wire PH1D,
    input  wire PH2D,
    input  wire PH3D,
    input  wire DOMINO_IN,
    input  wire DOE_IN,
    input  wire DIV_CLK,
    output wire DOMINO_OUT,
    output wire DOE_OUT,
    output wire DIV_OUT
);

    // ======================================================================
    // Domino AND2 chain, B held high
    // ======================================================================

    wire domino_x1, domino_x2, domino_x3, domino_x4, domino_x5, domino_x6, domino_x7, domino_x8, domino_x9;
    wire domino_b1, domino_b2, domino_b3, domino_b4, domino_b5, domino_b6, domino_b7, domino_b8, domino_b9, domino_b10;

    // stage 1 on phase 1
    sg13g2_tiehi and2_tie1 (.L_HI (domino_b1));

    erdiv_domino_and2_p5k1_1 and2_stage1 (
        .A   (DOMINO_IN),
        .B   (domino_b1),
        .CLK (PH1),
        .X   (domino_x1)
    );

    // stage 2 on phase 2
    sg13g2_tiehi and2_tie2 (.L_HI (domino_b2));

    erdiv_domino_and2_p5k1_1 and2_stage2 (
        .A   (domino_x1),
        .B   (domino_b2),
        .CLK (PH2),
        .X   (domino_x2)
    );

    // stage 3 on phase 3
    sg13g2_tiehi and2_tie3 (.L_HI (domino_b3));

    erdiv_domino_and2_p5k1_1 and2_stage3 (
        .A   (domino_x2),
        .B   (domino_b3),
        .CLK (PH3),
        .X   (domino_x3)
    );

    // stage 4 on phase 1
    sg13g2_tiehi and2_tie4 (.L_HI (domino_b4));

    erdiv_domino_and2_p5k1_1 and2_stage4 (
        .A   (domino_x3),
        .B   (domino_b4),
        .CLK (PH1),
        .X   (domino_x4)
    );

    // stage 5 on phase 2
    sg13g2_tiehi and2_tie5 (.L_HI (domino_b5));

    erdiv_domino_and2_p5k1_1 and2_stage5 (
        .A   (domino_x4),
        .B   (domino_b5),
        .CLK (PH2),
        .X   (domino_x5)
    );

    // stage 6 on phase 3
    sg13g2_tiehi and2_tie6 (.L_HI (domino_b6));

    erdiv_domino_and2_p5k1_1 and2_stage6 (
        .A   (domino_x5),
        .B   (domino_b6),
        .CLK (PH3),
        .X   (domino_x6)
    );

    // stage 7 on phase 1
    sg13g2_tiehi and2_tie7 (.L_HI (domino_b7));

    erdiv_domino_and2_p5k1_1 and2_stage7 (
        .A   (domino_x6),
        .B   (domino_b7),
        .CLK (PH1),
        .X   (domino_x7)
    );

    // stage 8 on phase 2
    sg13g2_tiehi and2_tie8 (.L_HI (domino_b8));

    erdiv_domino_and2_p5k1_1 and2_stage8 (
        .A   (domino_x7),
        .B   (domino_b8),
        .CLK (PH2),
        .X   (domino_x8)
    );

    // stage 9 on phase 3
    sg13g2_tiehi and2_tie9 (.L_HI (domino_b9));

    erdiv_domino_and2_p5k1_1 and2_stage9 (
        .A   (domino_x8),
        .B   (domino_b9),
        .CLK (PH3),
        .X   (domino_x9)
    );

    // stage 10 on phase 1
    sg13g2_tiehi and2_tie10 (.L_HI (domino_b10));

    erdiv_domino_and2_p5k1_1 and2_stage10 (
        .A   (domino_x9),
        .B   (domino_b10),
        .CLK (PH1),
        .X   (DOMINO_OUT)
    );

    // ======================================================================
    // DOE NAND2 chain, B held high, CLKD from ports
    // ======================================================================

    wire doe_y1, doe_y2, doe_y3, doe_y4, doe_y5, doe_y6, doe_y7, doe_y8, doe_y9;
    wire doe_b1, doe_b2, doe_b3, doe_b4, doe_b5, doe_b6, doe_b7, doe_b8, doe_b9, doe_b10;

    // stage 1 on phase 1
    sg13g2_tiehi nand2_tie1 (.L_HI (doe_b1));

    erdiv_doe_nand2_p5k1_1 nand2_stage1 (
        .A    (DOE_IN),
        .B    (doe_b1),
        .CLK  (PH1),
        .CLKD (PH1D),
        .Y    (doe_y1)
    );

    // stage 2 on phase 2
    sg13g2_tiehi nand2_tie2 (.L_HI (doe_b2));

    erdiv_doe_nand2_p5k1_1 nand2_stage2 (
        .A    (doe_y1),
        .B    (doe_b2),
        .CLK  (PH2),
        .CLKD (PH2D),
        .Y    (doe_y2)
    );

    // stage 3 on phase 3
    sg13g2_tiehi nand2_tie3 (.L_HI (doe_b3));

    erdiv_doe_nand2_p5k1_1 nand2_stage3 (
        .A    (doe_y2),
        .B    (doe_b3),
        .CLK  (PH3),
        .CLKD (PH3D),
        .Y    (doe_y3)
    );

    // stage 4 on phase 1
    sg13g2_tiehi nand2_tie4 (.L_HI (doe_b4));

    erdiv_doe_nand2_p5k1_1 nand2_stage4 (
        .A    (doe_y3),
        .B    (doe_b4),
        .CLK  (PH1),
        .CLKD (PH1D),
        .Y    (doe_y4)
    );

    // stage 5 on phase 2
    sg13g2_tiehi nand2_tie5 (.L_HI (doe_b5));

    erdiv_doe_nand2_p5k1_1 nand2_stage5 (
        .A    (doe_y4),
        .B    (doe_b5),
        .CLK  (PH2),
        .CLKD (PH2D),
        .Y    (doe_y5)
    );

    // stage 6 on phase 3
    sg13g2_tiehi nand2_tie6 (.L_HI (doe_b6));

    erdiv_doe_nand2_p5k1_1 nand2_stage6 (
        .A    (doe_y5),
        .B    (doe_b6),
        .CLK  (PH3),
        .CLKD (PH3D),
        .Y    (doe_y6)
    );

    // stage 7 on phase 1
    sg13g2_tiehi nand2_tie7 (.L_HI (doe_b7));

    erdiv_doe_nand2_p5k1_1 nand2_stage7 (
        .A    (doe_y6),
        .B    (doe_b7),
        .CLK  (PH1),
        .CLKD (PH1D),
        .Y    (doe_y7)
    );

    // stage 8 on phase 2
    sg13g2_tiehi nand2_tie8 (.L_HI (doe_b8));

    erdiv_doe_nand2_p5k1_1 nand2_stage8 (
        .A    (doe_y7),
        .B    (doe_b8),
        .CLK  (PH2),
        .CLKD (PH2D),
        .Y    (doe_y8)
    );

    // stage 9 on phase 3
    sg13g2_tiehi nand2_tie9 (.L_HI (doe_b9));

    erdiv_doe_nand2_p5k1_1 nand2_stage9 (
        .A    (doe_y8),
        .B    (doe_b9),
        .CLK  (PH3),
        .CLKD (PH3D),
        .Y    (doe_y9)
    );

    // stage 10 on phase 1
    sg13g2_tiehi nand2_tie10 (.L_HI (doe_b10));

    erdiv_doe_nand2_p5k1_1 nand2_stage10 (
        .A    (doe_y9),
        .B    (doe_b10),
        .CLK  (PH1),
        .CLKD (PH1D),
        .Y    (DOE_OUT)
    );

    // ======================================================================
    // divider chain, divide-by-2 and retiming flip-flop on DIV_CLK
    // ======================================================================

    wire half_rate;

    // divide-by-2
    erdiv_tspc_div2_1 divider (
        .CLK (DIV_CLK),
        .Q   (half_rate)
    );

    // retimer
    erdiv_tspc_dff_1 retimer (
        .D   (half_rate),
        .CLK (DIV_CLK),
        .Q   (DIV_OUT)
    );

endmodule

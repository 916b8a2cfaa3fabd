// ==========================================================================
// chain_combinational_doe_nand2.v   combinational DOE NAND2 foil for the chain
// ==========================================================================
`timescale 1ns/1ps

module erdiv_doe_nand2_p5k1_1 (Y, A, B, CLK, CLKD);

    output Y;
    input  A, B, CLK, CLKD;

    assign Y = CLKD & ~(A & B);

endmodule

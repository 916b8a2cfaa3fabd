// ==========================================================================
// chain_combinational_and2.v   combinational AND2 foil for the chain bench
// ==========================================================================
`timescale 1ns/1ps

module erdiv_domino_and2_p5k1_1 (X, A, B, CLK);

    output X;
    input  A, B, CLK;

    assign X = A & B & CLK;

endmodule

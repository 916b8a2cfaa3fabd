// ==========================================================================
// sta_chain.v   three DOE NAND2 and three Domino AND2 for OpenSTA
// ==========================================================================

module sta_chain (a0, b1, b2, b3, c0, d1, d2, d3, clk1, clk2, clk3, clkd1, clkd2, clkd3, yout, xout);

    input  a0, b1, b2, b3, c0, d1, d2, d3;
    input  clk1, clk2, clk3, clkd1, clkd2, clkd3;
    output yout, xout;

    wire   y1, y2, x1, x2;

    // DOE chain
    erdiv_doe_nand2_p5k1_1   doe1 (.A(a0), .B(b1), .CLK(clk1), .CLKD(clkd1), .Y(y1));
    erdiv_doe_nand2_p5k1_1   doe2 (.A(y1), .B(b2), .CLK(clk2), .CLKD(clkd2), .Y(y2));
    erdiv_doe_nand2_p5k1_1   doe3 (.A(y2), .B(b3), .CLK(clk3), .CLKD(clkd3), .Y(yout));

    // Domino chain
    erdiv_domino_and2_p5k1_1 dom1 (.A(c0), .B(d1), .CLK(clk1), .X(x1));
    erdiv_domino_and2_p5k1_1 dom2 (.A(x1), .B(d2), .CLK(clk2), .X(x2));
    erdiv_domino_and2_p5k1_1 dom3 (.A(x2), .B(d3), .CLK(clk3), .X(xout));

endmodule

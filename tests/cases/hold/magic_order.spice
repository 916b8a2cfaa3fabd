* erdiv_domino_and2_p5k1_1 ports in the order that Magic writes them, one continuation line
.subckt erdiv_domino_and2_p5k1_1 VSS VDD A
+ B CLK X
.ends

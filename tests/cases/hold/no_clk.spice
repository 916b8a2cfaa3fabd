* erdiv_domino_and2_p5k1_1 with its CLK port left out of the .subckt line
.subckt erdiv_domino_and2_p5k1_1 A B X VDD VSS
.ends

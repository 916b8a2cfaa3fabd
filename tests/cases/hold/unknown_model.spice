* erdiv_domino_and2_p5k1_1 whose one device names a model that the kit lacks
.subckt erdiv_domino_and2_p5k1_1 A B CLK X VDD VSS
XMN_out X A VSS VSS sg13_no_such_nmos w=0.3u l=0.13u
.ends

* erdiv_domino_and2_p5k1_1 whose foot device names a misspelt model
* ==========================================================================
* misspelt_model.spice   Domino AND2 with one unknown device model
* ==========================================================================
.subckt erdiv_domino_and2_p5k1_1 A B CLK X VDD VSS
Xpre  dyn CLK VDD VDD sg13_lv_pmos w=0.375u l=0.13u ng=1 m=1
Xa    dyn A   s1  VSS sg13_lv_nmos w=0.5u   l=0.13u ng=1 m=1
Xb    s1  B   s2  VSS sg13_lv_nmos w=0.5u   l=0.13u ng=1 m=1
Xfoot s2  CLK VSS VSS sg13_lv_nmso w=0.5u   l=0.13u ng=1 m=1
Xup   X   dyn VDD VDD sg13_lv_pmos w=0.45u  l=0.13u ng=1 m=1
Xdown X   dyn VSS VSS sg13_lv_nmos w=0.3u   l=0.13u ng=1 m=1
Xkeep dyn X   VDD VDD sg13_lv_pmos w=0.15u  l=0.13u ng=1 m=1
.ends

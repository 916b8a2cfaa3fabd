* bench_domino_and2 schematic, an input of the generator benchmark
* ==========================================================================
* bench_domino_and2.spice   footed Domino AND2 with keeper
* ==========================================================================

.subckt bench_domino_and2 A B CLK X VDD VSS
* precharge and keeper
XMP_pre  dyn CLK VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMP_keep dyn X   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* pull-down and foot
XMN_a    dyn A   s1  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN_b    s1  B   s2  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN_foot s2  CLK VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* output inverter
XMP_out  X   dyn VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMN_out  X   dyn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

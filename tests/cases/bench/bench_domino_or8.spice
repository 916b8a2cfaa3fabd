* bench_domino_or8 schematic, an input of the generator benchmark
* ==========================================================================
* bench_domino_or8.spice   footed Domino OR8 with keeper
* ==========================================================================

.subckt bench_domino_or8 A0 A1 A2 A3 A4 A5 A6 A7 CLK X VDD VSS
* precharge and keeper
XMP_pre  dyn CLK VDD VDD sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
XMP_keep dyn X   VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
* pull-down
XMN_a0   dyn A0  s1  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN_a1   dyn A1  s1  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN_a2   dyn A2  s1  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN_a3   dyn A3  s1  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN_a4   dyn A4  s1  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN_a5   dyn A5  s1  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN_a6   dyn A6  s1  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN_a7   dyn A7  s1  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* foot, folded
XMN_foot s1  CLK VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
* output inverter
XMP_out  X   dyn VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMN_out  X   dyn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

* bench_tspc_dff schematic, an input of the generator benchmark
* ==========================================================================
* bench_tspc_dff.spice   TSPC D flip-flop, rising edge
* ==========================================================================

.subckt bench_tspc_dff D CLK Q VDD VSS
* first stage
XMP1_d   s1 D   VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMP1_clk n1 CLK s1  VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN1_d   n1 D   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* second stage
XMP2_clk n2 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN2_n1  n2 n1  s2  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN2_clk s2 CLK VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* third stage
XMP3_n2  n3 n2  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN3_clk n3 CLK s3  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN3_n2  s3 n2  VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* output inverter
XMP_out  Q  n3  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN_out  Q  n3  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

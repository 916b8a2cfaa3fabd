* bench_tspc_prescaler23 schematic, an input of the generator benchmark
* ==========================================================================
* bench_tspc_prescaler23.spice   TSPC 2/3 prescaler, mode gate in the latch
* ==========================================================================

.subckt bench_tspc_prescaler23 CLK MC Q VDD VSS
* first flip-flop, merged mode gate
XMP1_a3  s1 a3  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMP1_q   s2 Q   s1  VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMP1_mc  s2 MC  s1  VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMP1_clk a1 CLK s2  VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN1_a3  a1 a3  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN1_q   a1 Q   s3  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN1_mc  s3 MC  VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* first flip-flop, second stage
XMP2_clk a2 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN2_a1  a2 a1  s4  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN2_clk s4 CLK VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* first flip-flop, third stage
XMP3_a2  a3 a2  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN3_clk a3 CLK s5  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN3_a2  s5 a2  VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* second flip-flop, first stage
XMP4_a3  s6 a3  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMP4_clk b1 CLK s6  VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN4_a3  b1 a3  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* second flip-flop, second stage
XMP5_clk b2 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN5_b1  b2 b1  s7  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN5_clk s7 CLK VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* second flip-flop, third stage
XMP6_b2  b3 b2  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN6_clk b3 CLK s8  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN6_b2  s8 b2  VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* output inverter
XMP_out  Q  b3  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN_out  Q  b3  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

* bench_doe_nand2 schematic, an input of the generator benchmark
* ==========================================================================
* bench_doe_nand2.spice   Delayed Output Evaluation NAND2
* ==========================================================================

.subckt bench_doe_nand2 A B CLK CLKD Y VDD VSS
* precharge and keeper
XMP_pre     dyn CLK  VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMP_keep    dyn fb   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* pull-down and foot
XMN_a       dyn A    s1  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN_b       s1  B    s2  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN_foot    s2  CLK  VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* feedback inverter
XMP_fb      fb  dyn  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_fb      fb  dyn  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* NAND2 with CLKD
XMP_nd_dyn  nd  dyn  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP_nd_clkd nd  CLKD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_nd_dyn  nd  dyn  s3  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMN_nd_clkd s3  CLKD VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* output inverter
XMP_out     Y   nd   VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMN_out     Y   nd   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

* bench_doe_adder schematic, an input of the generator benchmark
* ==========================================================================
* bench_doe_adder.spice   DOE full-adder slice, carry and sum gates
* ==========================================================================

.subckt bench_doe_adder A A_N B B_N CI CI_N CLK CLKD CO_N S_N VDD VSS
* carry gate, precharge and keeper
XMPC_pre     cdyn CLK  VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMPC_keep    cdyn cfb  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* carry gate, majority pull-down
XMNC_a       cdyn A    c1  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMNC_b       c1   B    c3  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMNC_ci      cdyn CI   c2  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMNC_ca      c2   A    c3  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMNC_cb      c2   B    c3  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMNC_foot    c3   CLK  VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* carry gate, feedback inverter
XMPC_fb      cfb  cdyn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNC_fb      cfb  cdyn VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* carry gate, NAND2 with CLKD
XMPC_nd_dyn  cnd  cdyn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPC_nd_clkd cnd  CLKD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNC_nd_dyn  cnd  cdyn c4  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMNC_nd_clkd c4   CLKD VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* carry gate, output inverter
XMPC_out     CO_N cnd  VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMNC_out     CO_N cnd  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* sum gate, precharge and keeper
XMPS_pre     sdyn CLK  VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMPS_keep    sdyn sfb  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* sum gate, XOR3 pull-down
XMNS_a       sdyn A    t1  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMNS_an      sdyn A_N  t2  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMNS_ab      t1   B    t3  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMNS_abn     t1   B_N  t4  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMNS_anb     t2   B    t4  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMNS_anbn    t2   B_N  t3  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMNS_ci      t3   CI   t5  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMNS_cin     t4   CI_N t5  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMNS_foot    t5   CLK  VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* sum gate, feedback inverter
XMPS_fb      sfb  sdyn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNS_fb      sfb  sdyn VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* sum gate, NAND2 with CLKD
XMPS_nd_dyn  snd  sdyn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPS_nd_clkd snd  CLKD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNS_nd_dyn  snd  sdyn t6  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMNS_nd_clkd t6   CLKD VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* sum gate, output inverter
XMPS_out     S_N  snd  VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMNS_out     S_N  snd  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

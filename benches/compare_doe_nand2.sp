* erdiv_doe_nand2_p5k1_1 beside sg13g2_nand2_1 into 5 fF
* ==========================================================================
* compare_doe_nand2.sp   DOE NAND2 and kit NAND2 delays in one run
* ==========================================================================

* supply and edges: 50 ps from 10 to 90%, so 62.5 ps rail to rail
.param ramp=62.5p
Vdd   vdd   0 {vdd}

* DOE: CLK rises at 1 ns and CLKD 100 ps later with A low (Y rises), both
* fall at 2 ns (Y falls), then in the next evaluation A rises (Y falls)
Vclk  clk   0 pwl(0 0 1n 0 {1n+ramp} {vdd} 2n {vdd} {2n+ramp} 0 3n 0 {3n+ramp} {vdd} 4.5n {vdd} {4.5n+ramp} 0)
Vclkd clkd  0 pwl(0 0 1.1n 0 {1.1n+ramp} {vdd} 2n {vdd} {2n+ramp} 0 3.1n 0 {3.1n+ramp} {vdd} 4.5n {vdd} {4.5n+ramp} 0)
Va    a     0 pwl(0 0 3.5n 0 {3.5n+ramp} {vdd} 4.4n {vdd} {4.4n+ramp} 0)
Xdoe  a vdd clk clkd y vdd 0 erdiv_doe_nand2_p5k1_1
Cy    y     0 5f

* kit NAND2 from A with B high
Vk    ka    0 pwl(0 0 1n 0 {1n+ramp} {vdd} 2n {vdd} {2n+ramp} 0)
Xkit  yk ka vdd vdd 0 sg13g2_nand2_1
Cyk   yk    0 5f

.tran 2p 5n

* delays, 50% to 50%, in seconds
.meas tran doe_clkd_y_rise trig v(clkd) val={vdd/2} rise=1 targ v(y) val={vdd/2} rise=1
.meas tran doe_clkd_y_fall trig v(clkd) val={vdd/2} fall=1 targ v(y) val={vdd/2} fall=1
.meas tran doe_a_y_fall    trig v(a)    val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=2
.meas tran kit_a_y_fall    trig v(ka)   val={vdd/2} rise=1 targ v(yk) val={vdd/2} fall=1
.meas tran kit_a_y_rise    trig v(ka)   val={vdd/2} fall=1 targ v(yk) val={vdd/2} rise=1

* the DOE's edges over the kit cell's edges of the same sense
.meas tran rise_ratio param='doe_clkd_y_rise/kit_a_y_rise'
.meas tran fall_ratio param='doe_a_y_fall/kit_a_y_fall'
.end

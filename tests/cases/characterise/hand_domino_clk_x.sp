* erdiv_domino_and2_p5k1_1 CLK to X delay and slew apart from the characteriser
* ==========================================================================
* hand_domino_clk_x.sp   CLK to X timing of the Domino AND2
* ==========================================================================

* corner.spice holds the kit models, temperature and vdd of the corner,
* and cell.spice the extracted netlist, both written beside this deck
.include corner.spice
.include cell.spice

* --------------------------------------------------------------------------
* supply, inputs and load
* --------------------------------------------------------------------------

vvdd  vdd  0  {vdd}
va    a    0  {vdd}
vb    b    0  {vdd}

* 0.1 ns from 20 to 80%, so 1/6 ns rail to rail on a straight ramp
vclk  clk  0  pwl(0 0 1n 0 1.16666667n {vdd} 4n {vdd} 4.16666667n 0)

xdut  a b clk x vdd 0  erdiv_domino_and2_p5k1_1
cload x 0  10f

* --------------------------------------------------------------------------
* run and measurements
* --------------------------------------------------------------------------

.param half  = {0.5 * vdd}
.param lower = {0.2 * vdd}
.param upper = {0.8 * vdd}

.tran 0.1p 7n 0 1p

.meas tran eval_delay  trig v(clk) val=half  rise=1 targ v(x) val=half  rise=1
.meas tran eval_slew   trig v(x)   val=lower rise=1 targ v(x) val=upper rise=1
.meas tran pre_delay   trig v(clk) val=half  fall=1 targ v(x) val=half  fall=1
.meas tran pre_slew    trig v(x)   val=upper fall=1 targ v(x) val=lower fall=1

.end

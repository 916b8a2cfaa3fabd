* erdiv_tspc_div2_1 parked from power-up with CLK low, apart from the study
* ==========================================================================
* div2_start_park.sp   10 us reading and settling time of the divider
* ==========================================================================

* corner.spice holds the kit models, temperature and vdd of the corner,
* cell.spice the extracted netlist, and level.spice the parameter level,
* the steady figure in watts whose 90% the power must reach
.include corner.spice
.include cell.spice
.include level.spice

* --------------------------------------------------------------------------
* supply, clock and load
* --------------------------------------------------------------------------

vvdd  vdd  0  {vdd}
vclk  clk  0  0
xdut  clk q vdd 0  erdiv_tspc_div2_1
cload q 0  1f

* the start state: n3 high, so Q low
.ic v(xdut.n3)={vdd}

* --------------------------------------------------------------------------
* run and measurements
* --------------------------------------------------------------------------

.option method=gear reltol=1e-4
.tran 1n 2m 0 200n

* supply power over the tenth microsecond, and when it first reaches 90%
* of the steady figure
.meas tran supply  avg  i(vvdd)  from=9u  to=10u
.meas tran park_watts param='-supply * vdd'
.meas tran settle  when par('-i(vvdd) * vdd')={0.9 * level} rise=1
.end

* erdiv_tspc_div2_1 leakage with CLK parked low, apart from the characteriser
* ==========================================================================
* hand_div2_leak.sp   supply power of the divider in its start state
* ==========================================================================

* corner.spice holds the kit models, temperature and vdd of the corner,
* and cell.spice the extracted netlist, both written beside this deck
.include corner.spice
.include cell.spice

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
* run and measurement
* --------------------------------------------------------------------------

* the supply power over the second microsecond of the park
.option method=gear
.tran 1n 2.0002u 0 20n
.meas tran supply avg i(vvdd) from=1.0002u to=2.0002u
.meas tran leak_watts param='-supply * vdd'
.meas tran q_end find v(q) at=2.0002u
.end

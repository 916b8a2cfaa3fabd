* TSPC cell parked for 5 ms, apart from the characteriser
* ==========================================================================
* tspc_long_park.sp   supply power of a TSPC cell after a long park
* ==========================================================================

* corner.spice holds the kit models, temperature and vdd of the corner,
* cell.spice the extracted netlist, and bench.spice the sources, the
* instance xdut, its load, any .ic line and the parameter park_at. The
* bench may measure its own sources from average_from to park_end.
.include corner.spice
.include cell.spice
.include bench.spice

* --------------------------------------------------------------------------
* supply
* --------------------------------------------------------------------------

vvdd  vdd  0  {vdd}

* --------------------------------------------------------------------------
* run and measurement
* --------------------------------------------------------------------------

.param average_from=4.5m  park_end=5m

.option method=gear reltol=1e-4
.tran 1n {park_end} 0 5u

* supply power over the last 0.5 ms
.meas tran supply     avg  i(vvdd)  from={average_from}  to={park_end}
.meas tran leak_watts param='-supply * vdd'

* Q just after the state is written, and at the end
.meas tran q_park     find v(q)     at={park_at}
.meas tran q_end      find v(q)     at={park_end}
.end

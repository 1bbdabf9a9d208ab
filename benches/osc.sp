telrix whole oscillator at code 32 from enable, disabled and enabled again
.include spice/integ.spice
.include spice/telrix_osc.spice
.include benches/fixture.spice
.param code=32 en_initial=0 t_disable=4.6u

* The first enable runs 4.5 us, enough for 8 settled periods after the start
* timer at the slowest crossing, and the second 3.6 us, enough for the timer and
* four periods. The step follows the edges.
.control
save v(en) v(clkout) v(xdut.xptat.vr) v(xdut.xptat.e8) i(vdd)
tran 1n 8.7u 0 5n
let bias = v(xdut.xptat.vr) - v(xdut.xptat.e8)
meas tran idd_avg avg i(vdd) from=3.6u to=4.6u
let idd_ma = -idd_avg * 1e3
print idd_ma
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(en) v(clkout) bias
.endc
.end

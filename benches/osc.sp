telrix whole oscillator at code 32 from enable
.include spice/integ.spice
.include spice/telrix_osc.spice
.include benches/fixture.spice
.param code=32 en_initial=0

.control
save v(en) v(clkout) v(xdut.xptat.vr) v(xdut.xptat.e8) i(vdd)
tran 0.1n 4u
let bias = v(xdut.xptat.vr) - v(xdut.xptat.e8)
meas tran idd_avg avg i(vdd) from=3u to=4u
let idd_ma = -idd_avg * 1e3
print idd_ma
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(en) v(clkout) bias
.endc
.end

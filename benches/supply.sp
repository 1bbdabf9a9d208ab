telrix whole oscillator at code 32 at both supply limits
.include spice/integ.spice
.include spice/telrix_osc.spice
.include benches/fixture.spice
.param code=32 en_initial=0 t_disable=1

.control
save v(en) v(clkout)
set wr_singlescale
set wr_vecnames
alterparam vdd=1.62
reset
tran 1n 4u 0 5n
wrdata vdd_low.txt v(en) v(clkout)
alterparam vdd=1.98
reset
tran 1n 4u 0 5n
wrdata vdd_high.txt v(en) v(clkout)
.endc
.end

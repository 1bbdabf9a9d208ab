telrix whole oscillator at codes 0 and 63
.include spice/integ.spice
.include spice/telrix_osc.spice
.include benches/fixture.spice
.param code=0 en_initial=0

.control
save v(en) v(clkout)
set wr_singlescale
set wr_vecnames
tran 0.1n 4u
wrdata code0.txt v(en) v(clkout)
alterparam code=63
reset
tran 0.1n 4u
wrdata code63.txt v(en) v(clkout)
.endc
.end

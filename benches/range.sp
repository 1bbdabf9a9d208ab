telrix whole oscillator at codes 0 and 63
.include spice/integ.spice
.include spice/telrix_osc.spice
.include benches/fixture.spice
.param code=0 en_initial=0 t_disable=1

* Each run holds the start timer and 8 settled periods at the slowest crossing
* (slow process, 125 C, 1.98 V), 3.6 MHz at code 0 and 9 MHz at code 63.
.control
save v(en) v(clkout)
set wr_singlescale
set wr_vecnames
tran 1n 5.8u 0 5n
wrdata code0.txt v(en) v(clkout)
alterparam code=63
reset
tran 1n 4.2u 0 5n
wrdata code63.txt v(en) v(clkout)
.endc
.end

* whole-oscillator fixture: references, bias, enable, code and clock load

* Keep reltol at 1e-4. At the default 1e-3 the ramps lose charge from step to
* step and single periods scatter by several percent once the step follows the
* edges; a fixed 0.1 ns bound hid this at ten times the cost.
.options reltol=1e-4 trtol=1

* supply and references
vdd vdd 0 {vdd}
vrefp_source refp_source 0 0.55
rrefp refp_source vrefp 100
vrefn_source refn_source 0 0.15
rrefn refn_source vrefn 100

* bias current with its own compliance supply
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
rbias_out bias_supply ibias 10meg
cbias_out ibias 0 1p

* enable edge and a disable at t_disable for 0.5 us
* venable_hold lies under the edge at 0 V. The model benches raise it to VDD to
* hold EN high through their dc sweep of the code.
venable_hold enable_hold 0 0
ven en_source enable_hold pwl(0 {en_initial} 100n {en_initial} 100.2n {vdd} {t_disable} {vdd}
+ {t_disable+0.2n} {en_initial} {t_disable+500n} {en_initial} {t_disable+500.2n} {vdd})
ren en_source en 1k
* code bits from one level, so that a dc sweep or an alter can step the code
vcode code_level 0 {code}
bcode5 code5 0 v = {vdd} * (floor((v(code_level) + 0.5) / 32) - 2 * floor((v(code_level) + 0.5) / 64))
bcode4 code4 0 v = {vdd} * (floor((v(code_level) + 0.5) / 16) - 2 * floor((v(code_level) + 0.5) / 32))
bcode3 code3 0 v = {vdd} * (floor((v(code_level) + 0.5) / 8) - 2 * floor((v(code_level) + 0.5) / 16))
bcode2 code2 0 v = {vdd} * (floor((v(code_level) + 0.5) / 4) - 2 * floor((v(code_level) + 0.5) / 8))
bcode1 code1 0 v = {vdd} * (floor((v(code_level) + 0.5) / 2) - 2 * floor((v(code_level) + 0.5) / 4))
bcode0 code0 0 v = {vdd} * (floor(v(code_level) + 0.5) - 2 * floor((v(code_level) + 0.5) / 2))

xdut vdd 0 vrefp vrefn ibias en code5 code4 code3 code2 code1 code0 clkout telrix_osc

* clock load
cload clkout 0 50f
xload clkout 0 0 vdd vdd load_out sky130_fd_sc_hd__clkbuf_4

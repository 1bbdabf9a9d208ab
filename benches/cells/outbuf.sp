telrix outbuf delays to Q, QB and CLKOUT and duty distortion at 8 MHz

* supply, references and bias as in the oscillator
vdd vdd 0 {vdd}
vrefp_source refp_source 0 0.55
rrefp refp_source vrefp 100
vrefn_source refn_source 0 0.15
rrefn refn_source vrefn 100
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
rbias_out bias_supply ibias 10meg
ven en 0 {vdd}
xbias ibias en ib_ota ib_cmp ib_ldo ib_ptat ib_start vdd 0 bias
vsink_ldo vdd ib_ldo 0
vsink_ptat vdd ib_ptat 0

* A comparator, overdriven by 50 mV, gives outbuf a decision of the true slew
* and drive at 8 MHz and 50% duty.
vplus plus 0 pulse(0.30 0.40 40n 0.1n 0.1n 62.4n 125n)
vminus minus 0 0.35
xcmp plus minus decision ib_cmp en vdd 0 comp
cwire_decision decision 0 5f
xbuf decision en ib_start q qb clkout vdd 0 outbuf
cwire_q q 0 30f
cwire_qb qb 0 30f
cload clkout 0 50f
xload clkout 0 0 vdd vdd load_out sky130_fd_sc_hd__clkbuf_4

* reference and threshold gates
xdiv vrefp vrefn vth_h vcmo vth_l 0 ref_div
xsw vrefp vrefn in1 in2 vth_h vth_l vth q qb vdd 0 sw_ref
cwire_in1 in1 0 20f
cwire_in2 in2 0 20f
cwire_vth vth 0 10f

* Integrator as in integ. Its enable rises after the operating point, as in
* the oscillator, so that it starts from reset and ramps freely.
xcore in1 in2 vg1 vg2 outn outp vc1 vc2 0 mrc_core
xota vg1 vg2 outp outn vcmo q qb ib_ota en_ota vdd 0 ota_fd
ven_ota en_ota 0 pwl(0 0 5n 0 5.2n {vdd})
cwire_outp outp 0 15f
cwire_outn outn 0 15f
* gate levels of code 32, the span proportional to absolute temperature
bvc1 vc1 0 v=1.516
bvc2 vc2 0 v=1.516-0.183*(temper+273.15)/300.15

.control
save v(decision) v(q) v(qb) v(clkout) v(vdd)
* Measure in the second period: the start-up hold of CLKOUT may take the
* first one, since the operating point can leave its latch in either state.
tran 20p 300n
let in_level = v(decision) / v(vdd)
let q_level = v(q) / v(vdd)
let qb_level = v(qb) / v(vdd)
let clkout_level = v(clkout) / v(vdd)
meas tran in_rise when in_level = 0.5 rise = 2
meas tran in_fall when in_level = 0.5 fall = 2
meas tran in_rise_next when in_level = 0.5 rise = 3
meas tran q_rise when q_level = 0.5 rise = 1 td = 150n
meas tran q_fall when q_level = 0.5 fall = 1 td = 150n
meas tran qb_fall when qb_level = 0.5 fall = 1 td = 150n
meas tran qb_rise when qb_level = 0.5 rise = 1 td = 150n
meas tran clkout_rise when clkout_level = 0.5 rise = 1 td = 150n
meas tran clkout_fall when clkout_level = 0.5 fall = 1 td = 150n
meas tran clkout_rise_next when clkout_level = 0.5 rise = 2 td = 150n
let q_delay_rise_ns = (q_rise - in_rise) * 1e9
let q_delay_fall_ns = (q_fall - in_fall) * 1e9
let qb_delay_fall_ns = (qb_fall - in_rise) * 1e9
let qb_delay_rise_ns = (qb_rise - in_fall) * 1e9
let clkout_delay_rise_ns = (clkout_rise - in_rise) * 1e9
let clkout_delay_fall_ns = (clkout_fall - in_fall) * 1e9
let duty_in_pct = 100 * (in_fall - in_rise) / (in_rise_next - in_rise)
let duty_clkout_pct = 100 * (clkout_fall - clkout_rise) / (clkout_rise_next - clkout_rise)
let duty_distortion_pct = duty_clkout_pct - duty_in_pct
print q_delay_rise_ns q_delay_fall_ns qb_delay_rise_ns qb_delay_fall_ns clkout_delay_rise_ns clkout_delay_fall_ns
print duty_in_pct duty_clkout_pct duty_distortion_pct
.endc
.end

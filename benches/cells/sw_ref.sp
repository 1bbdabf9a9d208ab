telrix sw_ref on-resistance at both references and break-before-make from outbuf
.param state=0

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
vsink_cmp vdd ib_cmp 0
vsink_ldo vdd ib_ldo 0
vsink_ptat vdd ib_ptat 0

* decision edges at 8 MHz into outbuf, which drives the gates and the chopper
vdecision decision 0 pulse({vdd*state} {vdd*(1-state)} 40n 0.2n 0.2n 62.3n 125n)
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

* test currents for the on-resistance
iprobe_in1 0 in1 dc 0 ac 0
iprobe_in2 0 in2 dc 0 ac 0

.control
save v(in1) v(in2) v(vrefp) v(vrefn) v(vdd)
save v(xsw.gate_n_low) v(xsw.gate_p_low) v(xsw.gate_n_high) v(xsw.gate_p_high)
* Keep the four resistances in a vector made before the first analysis: it
* lives in the constant plot, which every later plot sees.
let resistance = vector(4)
foreach level 0 1
  alterparam state = $level
  reset
  alter @iprobe_in1[acmag] = 1
  ac lin 1 1k 1k
  if $level eq 0
    let resistance[0] = mag(v(in1) - v(vrefp))
  else
    let resistance[1] = mag(v(in1) - v(vrefn))
  end
  alter @iprobe_in1[acmag] = 0
  alter @iprobe_in2[acmag] = 1
  ac lin 1 1k 1k
  if $level eq 0
    let resistance[2] = mag(v(in2) - v(vrefn))
  else
    let resistance[3] = mag(v(in2) - v(vrefp))
  end
end
let ron_in1_vrefp_ohm = resistance[0]
let ron_in1_vrefn_ohm = resistance[1]
let ron_in2_vrefn_ohm = resistance[2]
let ron_in2_vrefp_ohm = resistance[3]
print ron_in1_vrefp_ohm ron_in2_vrefp_ohm ron_in1_vrefn_ohm ron_in2_vrefn_ohm

* Break-before-make over one rising and one falling decision. A gate is off
* from the later of its NMOS gate falling and its PMOS gate rising through
* VDD/2, and on from the earlier of the reverse.
alterparam state = 0
reset
tran 20p 130n
let n_low = v(xsw.gate_n_low) / v(vdd)
let p_low = v(xsw.gate_p_low) / v(vdd)
let n_high = v(xsw.gate_n_high) / v(vdd)
let p_high = v(xsw.gate_p_high) / v(vdd)
meas tran low_n_off when n_low = 0.5 fall = 1
meas tran low_p_off when p_low = 0.5 rise = 1
meas tran high_n_on when n_high = 0.5 rise = 1
meas tran high_p_on when p_high = 0.5 fall = 1
meas tran high_n_off when n_high = 0.5 fall = 1
meas tran high_p_off when p_high = 0.5 rise = 1
meas tran low_n_on when n_low = 0.5 rise = 1
meas tran low_p_on when p_low = 0.5 fall = 1
let low_off = (low_n_off + low_p_off + abs(low_n_off - low_p_off)) / 2
let high_on = (high_n_on + high_p_on - abs(high_n_on - high_p_on)) / 2
let high_off = (high_n_off + high_p_off + abs(high_n_off - high_p_off)) / 2
let low_on = (low_n_on + low_p_on - abs(low_n_on - low_p_on)) / 2
let nonoverlap_rise_ns = (high_on - low_off) * 1e9
let nonoverlap_fall_ns = (low_on - high_off) * 1e9
print nonoverlap_rise_ns nonoverlap_fall_ns
.endc
.end

telrix comp delay on both edges from integrator-like ramps, and offset
.param overdrive=0.01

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

* Ramp OUTP through the thresholds at the integrator's rate of 2 mV/ns, 0.12 V
* in a 60 ns half period, and hold it 10 mV past each threshold. It starts
* below both thresholds, so the threshold loop has a single DC state.
vramp ramp 0 pwl(0 0.29 5n 0.29 65n {0.40+overdrive} 75n {0.40+overdrive} 135n {0.30-overdrive} 150n {0.30-overdrive})
* about 1/gm of the ota output device
rsource_outp ramp outp 1k
cwire_outp outp 0 15f

* comparator in its threshold loop through outbuf and sw_ref
xcmp outp vth decision ib_cmp en vdd 0 comp
cwire_decision decision 0 5f
xbuf decision en ib_start q qb clkout vdd 0 outbuf
cwire_q q 0 30f
cwire_qb qb 0 30f
xdiv vrefp vrefn vth_h vcmo vth_l 0 ref_div
xsw vrefp vrefn in1 in2 vth_h vth_l vth q qb vdd 0 sw_ref
cwire_vth vth 0 10f

* the quad on the reference gates, its virtual grounds held where the ota inputs sit
xcore in1 in2 vg1 vg2 outn_core outp_core vc1 vc2 0 mrc_core
vvg1 vg1 0 0.35
vvg2 vg2 0 0.35
voutn_core outn_core 0 0.35
voutp_core outp_core 0 0.35
* gate levels of code 32, the span proportional to absolute temperature
bvc1 vc1 0 v=1.516
bvc2 vc2 0 v=1.516-0.183*(temper+273.15)/300.15
cwire_in1 in1 0 20f
cwire_in2 in2 0 20f

* clock load
cload clkout 0 50f
xload clkout 0 0 vdd vdd load_out sky130_fd_sc_hd__clkbuf_4

* Offset from a second comparator on its own copy of the bias mirror, its
* minus input held at a threshold. Its output needs no load in DC.
xcmp_dc plus_dc minus_dc decision_dc ib_ota en vdd 0 comp
vplus_dc plus_dc 0 0.40
vminus_dc minus_dc 0 0.40

.control
save v(outp) v(vth) v(decision) v(vdd) v(decision_dc)
* The bisection keeps its state in vectors made before the first analysis:
* they live in the constant plot, which every later plot sees.
let bounds = vector(2)
let trips = vector(2)
let thresholds = vector(2)
let thresholds[0] = 0.40
let thresholds[1] = 0.30
let level = vector(1)
let middle = vector(1)
tran 20p 150n
let difference = v(outp) - v(vth)
let decision_level = v(decision) / v(vdd)
meas tran cross_rise when difference = 0 rise = 1
meas tran out_rise when decision_level = 0.5 rise = 1
meas tran cross_fall when difference = 0 fall = 1 td = 75n
meas tran out_fall when decision_level = 0.5 fall = 1 td = 75n
meas tran vth_high_v find v(vth) at = cross_rise
meas tran vth_low_v find v(vth) at = cross_fall
let delay_rise_ns = (out_rise - cross_rise) * 1e9
let delay_fall_ns = (out_fall - cross_fall) * 1e9
print delay_rise_ns delay_fall_ns vth_high_v vth_low_v

* Find each trip point by bisection on operating points, which is much faster
* here than a fine DC sweep.
foreach side 0 1
  let bounds[0] = thresholds[$side] - 0.05
  let bounds[1] = thresholds[$side] + 0.05
  let level[0] = thresholds[$side]
  alter vminus_dc dc = $&level
  repeat 15
    let middle[0] = (bounds[0] + bounds[1]) / 2
    alter vplus_dc dc = $&middle
    op
    if v(decision_dc) gt v(vdd) / 2
      let bounds[1] = middle
    else
      let bounds[0] = middle
    end
  end
  let trips[$side] = (bounds[0] + bounds[1]) / 2 - thresholds[$side]
end
let offset_high_mv = trips[0] * 1e3
let offset_low_mv = trips[1] * 1e3
print offset_high_mv offset_low_mv
.endc
.end

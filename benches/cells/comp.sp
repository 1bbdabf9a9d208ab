telrix comp trip points, and delays on both edges from integrator-like ramps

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
vsink_ota vdd ib_ota 0
vsink_ldo vdd ib_ldo 0
vsink_ptat vdd ib_ptat 0

* Ramp OUTP up and down through the thresholds at 2, 0.7 and 3.5 mV/ns, and
* hold it 20 mV past each trip point. The control section replaces these
* nominal levels by the sample's own trip points. It starts below both, so
* the threshold loop has a single DC state.
vramp ramp 0 dc 0.29 pwl(0 0.28 5n 0.28 75n 0.42 105n 0.42 175n 0.28 205n 0.28
+ 405n 0.42 435n 0.42 635n 0.28 665n 0.28 705n 0.42 735n 0.42 775n 0.28 805n 0.28)
* about 1/gm of the ota output device
rsource_outp ramp outp 1k
cwire_outp outp 0 15f

* comparator in its threshold loop through outbuf and sw_ref
xcmp outp vth decision ib_cmp en vdd 0 comp
cwire_decision decision 0 5f
* The operating points open the decision's path to outbuf and park outbuf's
* input low. With the chain and sw_ref mid-rail around a trip point, ngspice
* found no operating point at ff_cold and fell back on a transient one.
rpath decision buffer_in 1e-3
rpark buffer_in 0 1e12
xbuf buffer_in en ib_start q qb clkout vdd 0 outbuf
cwire_q q 0 30f
cwire_qb qb 0 30f
xdiv vrefp vrefn vth_h vcmo vth_l 0 ref_div
xsw vrefp vrefn in1 in2 vth_h vth_l vth q qb vdd 0 sw_ref
cwire_vth vth 0 10f

* The operating points force the minus input to a threshold through this tie.
* It stays open in the transient.
rtie vth vth_force 1e12
vforce vth_force 0 0.40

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

.control
set num_threads=1
save v(outp) v(vth) v(vth_h) v(vth_l) v(decision) v(vdd)
* The state lives in vectors made before the first analysis: they stay in the
* constant plot, which every later plot sees. The window is wider than the
* 50 mV bound of the offset rows.
let window = 0.08
let overdrive = 0.02
let hold = 30n
let halvings = 15
let resolution = 2 * window / 2^halvings
let thresholds = vector(2)
let trips = vector(2)
let bounds = vector(2)
let middle = vector(1)
let on_edge = 0 * vector(2)

* thresholds at the divider's taps
alter rpath = 1e12
alter rpark = 1
op
let thresholds[0] = v(vth_h)
let thresholds[1] = v(vth_l)

* trip points by bisection on operating points
alter rtie = 0.1
foreach side 0 1
  let bounds[0] = thresholds[$side] - window
  let bounds[1] = thresholds[$side] + window
  let middle[0] = thresholds[$side]
  alter vforce dc = $&middle
  repeat $&halvings
    let middle[0] = (bounds[0] + bounds[1]) / 2
    alter vramp dc = $&middle
    op
    if v(decision) gt v(vdd) / 2
      let bounds[1] = middle
    else
      let bounds[0] = middle
    end
  end
  let trips[$side] = (bounds[0] + bounds[1]) / 2
  if abs(trips[$side] - thresholds[$side]) gt window - resolution
    let on_edge[$side] = 1
  end
end
alter rtie = 1e12
alter rpath = 1e-3
alter rpark = 1e12

if vecmax(on_edge) gt 0
  echo comp: a trip point lies within the last step of the bisection window so the bench prints no figure
else
  * ramps past the sample's own trip points
  * Make the ramp's times in the constant plot, where the measures after the
  * transient still see them.
  setplot const
  let low = vecmin(trips) - overdrive
  let high = vecmax(trips) + overdrive
  let span = high - low
  let rise_mid = 5n
  let top_mid = rise_mid + span / 2e6
  let fall_mid = top_mid + hold
  let bottom_mid = fall_mid + span / 2e6
  let rise_slow = bottom_mid + hold
  let top_slow = rise_slow + span / 0.7e6
  let fall_slow = top_slow + hold
  let bottom_slow = fall_slow + span / 0.7e6
  let rise_fast = bottom_slow + hold
  let top_fast = rise_fast + span / 3.5e6
  let fall_fast = top_fast + hold
  let bottom_fast = fall_fast + span / 3.5e6
  let stop = bottom_fast + hold
  alter @vramp[pwl] = [ 0 $&low $&rise_mid $&low $&top_mid $&high $&fall_mid $&high $&bottom_mid $&low $&rise_slow $&low $&top_slow $&high $&fall_slow $&high $&bottom_slow $&low $&rise_fast $&low $&top_fast $&high $&fall_fast $&high $&bottom_fast $&low $&stop $&low ]
  tran 20p $&stop 0 50p

  * delay from the sample's own trip point to the decision at VDD/2
  let past_high = v(outp) - v(vth) - (trips[0] - thresholds[0])
  let past_low = v(outp) - v(vth) - (trips[1] - thresholds[1])
  let decision_level = v(decision) / v(vdd)
  meas tran cross_rise when past_high = 0 rise = 1 td = $&rise_mid
  meas tran out_rise when decision_level = 0.5 rise = 1 td = $&rise_mid
  meas tran cross_fall when past_low = 0 fall = 1 td = $&fall_mid
  meas tran out_fall when decision_level = 0.5 fall = 1 td = $&fall_mid
  meas tran cross_rise_slow when past_high = 0 rise = 1 td = $&rise_slow
  meas tran out_rise_slow when decision_level = 0.5 rise = 1 td = $&rise_slow
  meas tran cross_fall_slow when past_low = 0 fall = 1 td = $&fall_slow
  meas tran out_fall_slow when decision_level = 0.5 fall = 1 td = $&fall_slow
  meas tran cross_rise_fast when past_high = 0 rise = 1 td = $&rise_fast
  meas tran out_rise_fast when decision_level = 0.5 rise = 1 td = $&rise_fast
  meas tran cross_fall_fast when past_low = 0 fall = 1 td = $&fall_fast
  meas tran out_fall_fast when decision_level = 0.5 fall = 1 td = $&fall_fast
  meas tran vth_high_v find v(outp) at = cross_rise
  meas tran vth_low_v find v(outp) at = cross_fall
  let delay_rise_ns = (out_rise - cross_rise) * 1e9
  let delay_fall_ns = (out_fall - cross_fall) * 1e9
  let delay_rise_slow_ns = (out_rise_slow - cross_rise_slow) * 1e9
  let delay_fall_slow_ns = (out_fall_slow - cross_fall_slow) * 1e9
  let delay_rise_fast_ns = (out_rise_fast - cross_rise_fast) * 1e9
  let delay_fall_fast_ns = (out_fall_fast - cross_fall_fast) * 1e9
  let offset_high_mv = (trips[0] - thresholds[0]) * 1e3
  let offset_low_mv = (trips[1] - thresholds[1]) * 1e3
  let offset_difference_mv = offset_low_mv - offset_high_mv
  print offset_high_mv offset_low_mv offset_difference_mv vth_high_v vth_low_v
  print delay_rise_ns delay_fall_ns delay_rise_slow_ns delay_fall_slow_ns delay_rise_fast_ns delay_fall_fast_ns
end
.endc
.end

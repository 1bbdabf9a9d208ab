telrix ota_fd gain, bandwidth, phase margin, offset and output common mode in the integrator
.param qstate=0 drive=1
* drive=0 puts both references at 0.35 V, for the offset alone

* supply, references and bias as in the oscillator
vdd vdd 0 {vdd}
vrefp_source refp_source 0 {0.35+0.2*drive}
rrefp refp_source vrefp 100
vrefn_source refn_source 0 {0.35-0.2*drive}
rrefn refn_source vrefn 100
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
rbias_out bias_supply ibias 10meg
ven en 0 {vdd}
vq q 0 {vdd*qstate}
vqb qb 0 {vdd*(1-qstate)}

* bias, thresholds and reference gates
xbias ibias en ib_ota ib_cmp ib_ldo ib_ptat ib_start vdd 0 bias
vsink_cmp vdd ib_cmp 0
vsink_start vdd ib_start 0
vsink_ldo vdd ib_ldo 0
vsink_ptat vdd ib_ptat 0

xdiv vrefp vrefn vth_h vcmo vth_l 0 ref_div
xsw vrefp vrefn in1 in2 vth_h vth_l vth q qb vdd 0 sw_ref

* Gate levels of code 32, with the span proportional to absolute temperature
* as the string makes it. The string itself is left out because the
* operating point with it fails at ss_cold.
bvc1 vc1 0 v=1.516
bvc2 vc2 0 v=1.516-0.183*(temper+273.15)/300.15

* Integrator with its loop broken between the virtual grounds and the ota
* inputs, which are gates. The inductors close the loop for the operating
* point, each output feeding back to the input of its own capacitor.
xcore in1 in2 vg1 vg2 outn outp vc1 vc2 0 mrc_core
xota inp inn outp outn vcmo q qb ib_ota en vdd 0 ota_fd
lbreak_p vg1 inp 1e9
lbreak_n vg2 inn 1e9
* Clamp each held copy at VCMO + 0.1 V and return its current to the output, as
* the stb bench does. A plain hold also admits a state with both outputs near
* VDD and the pair cut off, which the fixed-bias loads keep.
bhold_p hold_p 0 v = min(v(outn), v(vcmo) + 0.1)
vsense_p hold_p sense_p dc 0
lhold_p sense_p inp 1e9
fcopy_p outn 0 vsense_p 1
bhold_n hold_n 0 v = min(v(outp), v(vcmo) + 0.1)
vsense_n hold_n sense_n dc 0
lhold_n sense_n inn 1e9
fcopy_n outp 0 vsense_n 1
cinject_p inp drive_p 1
cinject_n inn drive_n 1
vinject_p drive_p 0 dc 0 ac 0.5
vinject_n drive_n 0 dc 0 ac 0.5 180

* wire loads of the oscillator
cwire_in1 in1 0 20f
cwire_in2 in2 0 20f
cwire_outp outp 0 15f
cwire_outn outn 0 15f

.control
save v(inp) v(inn) v(outp) v(outn) v(vg1) v(vg2) v(vcmo)
* Keep each state's figures in vectors of the constant plot, which every
* later plot sees. A measure that fails leaves its name undefined in the new
* plot, so the line that uses it stops the run.
let offset = vector(2)
let dc_gain = vector(2)
let pole = vector(2)
let ugb = vector(2)
let pm = vector(2)
let loop_ugb = vector(2)
let loop_pm = vector(2)
let out_cm = vector(2)
let out_cm_error = vector(2)
foreach state 0 1
  alterparam qstate = $state
  alterparam drive = 0
  reset
  op
  let offset[$state] = 1e3 * (v(inp) - v(inn))

  * the references drive the quad, so the outputs carry the ramp current
  alterparam drive = 1
  reset
  op
  let out_cm[$state] = (v(outp) + v(outn)) / 2
  let out_cm_error[$state] = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcmo))
  ac dec 20 10 3g

  * ota alone into the integrator's load
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gain_db = db(gain)
  let gain_deg = 180 / pi * cph(gain)
  let droop_db = gain_db - gain_db[0]
  meas ac pole_hz when droop_db = -3 fall = 1
  meas ac ugb_hz when gain_db = 0 fall = 1
  meas ac phase_ugb_deg find gain_deg at = ugb_hz
  let margin = 180 + phase_ugb_deg
  let dc_gain[$state] = gain_db[0]
  let pole[$state] = pole_hz / 1e3
  let ugb[$state] = ugb_hz / 1e6
  let pm[$state] = margin - 360 * (margin gt 180) + 360 * (margin le -180)

  * loop gain of the whole integrator
  let loop = -(v(vg1) - v(vg2)) / (v(inp) - v(inn))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac loop_ugb_hz when loop_db = 0 fall = 1
  meas ac loop_phase_deg find loop_deg at = loop_ugb_hz
  let loop_margin = 180 + loop_phase_deg
  let loop_ugb[$state] = loop_ugb_hz / 1e6
  let loop_pm[$state] = loop_margin - 360 * (loop_margin gt 180) + 360 * (loop_margin le -180)
end
let dc_gain_q0_db = dc_gain[0]
let dc_gain_q1_db = dc_gain[1]
let pole_q0_khz = pole[0]
let pole_q1_khz = pole[1]
let ugb_q0_mhz = ugb[0]
let ugb_q1_mhz = ugb[1]
let pm_q0_deg = pm[0]
let pm_q1_deg = pm[1]
let loop_ugb_q0_mhz = loop_ugb[0]
let loop_ugb_q1_mhz = loop_ugb[1]
let loop_pm_q0_deg = loop_pm[0]
let loop_pm_q1_deg = loop_pm[1]
let offset_q0_mv = offset[0]
let offset_q1_mv = offset[1]
* The chopper reverses the pair's offset with Q, as the references reverse the
* ramp, so the half difference is the offset that moves the frequency. The mean
* is what the chopper leaves fixed, the second stage's share.
let offset_chopped_mv = (offset[0] - offset[1]) / 2
let offset_fixed_mv = (offset[0] + offset[1]) / 2
let out_cm_q0_v = out_cm[0]
let out_cm_q1_v = out_cm[1]
let out_cm_error_q0_mv = out_cm_error[0]
let out_cm_error_q1_mv = out_cm_error[1]
print dc_gain_q0_db dc_gain_q1_db pole_q0_khz pole_q1_khz ugb_q0_mhz ugb_q1_mhz pm_q0_deg pm_q1_deg
print loop_ugb_q0_mhz loop_ugb_q1_mhz loop_pm_q0_deg loop_pm_q1_deg
print offset_q0_mv offset_q1_mv offset_chopped_mv offset_fixed_mv out_cm_q0_v out_cm_q1_v out_cm_error_q0_mv out_cm_error_q1_mv
.endc
.end

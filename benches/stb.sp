telrix loop gains of the integrator, common-mode, regulator and ptat loops
.include spice/telrix_osc.spice
.include benches/fixture.spice
.param code=32 en_initial='vdd' t_disable=1

* The integrator is rebuilt here from the same two cells with its differential
* loop broken between the virtual grounds and the OTA inputs, which are gates.
* The inductors close the loop for the operating point and open it above a few
* hertz. Through the offsets the OTA holds OUTP at 0.28 V and OUTN at 0.42 V
* with the virtual grounds at 0.33 V, the state just after a falling edge.
* The B sources copy the outputs less the offsets and the F sources return
* their current to the outputs, as a direct hold would. Clamp each copy at
* VCMO + 0.1 V. Unclamped, the hold had a second state with both outputs near
* VDD and the input pair cut off, and the operating point at ss_cold found it.
.subckt integ IN1 IN2 OUTP OUTN VC1 VC2 VCMO Q QB IB EN VDD VSS
xcore IN1 IN2 vg1 vg2 OUTN OUTP VC1 VC2 VSS mrc_core
xota inp inn OUTP OUTN VCMO Q QB IB EN VDD VSS ota_fd
lbreak_p vg1 inp 1e9
lbreak_n vg2 inn 1e9
bhold_p hold_p VSS v = min(v(OUTN) - 0.09, v(VCMO) + 0.1)
vsense_p hold_p sense_p dc 0
lhold_p sense_p inp 1e9
fcopy_p OUTN VSS vsense_p 1
bhold_n hold_n VSS v = min(v(OUTP) + 0.05, v(VCMO) + 0.1)
vsense_n hold_n sense_n dc 0
lhold_n sense_n inn 1e9
fcopy_n OUTP VSS vsense_n 1
cinject_p inp drive_p 1
cinject_n inn drive_n 1
vinject_p drive_p VSS dc 0 ac 0
vinject_n drive_n VSS dc 0 ac 0
.ends integ

* Hold the comparator decision low at DC as well. OUTP lies below both
* thresholds, so the comparator agrees and the hold carries only leakage. Without
* it the operating point settled at tt with the comparator, Q and the threshold
* switches balanced halfway.
lhold_decision xdut.decision hold_decision 1e9
vhold_decision hold_decision 0 dc 0

* The other loops close inside one cell, where only shunt elements reach. Their
* gain comes from Blackman's impedance formula at a node N of the loop,
* T = Z0 / Z - 1, where Z is the impedance at N and Z0 the same with the loop
* cut further on by a 1 F capacitor at a node that feeds only gates.
* A margin is 180 degrees plus the phase of T at its falling unity crossing,
* folded into -180 to 180, so a loop that has turned positive reads negative.

* common-mode loop: inject at the sense mid-point, cut at the load gates
iinj_cm 0 xdut.xint.xota.cmsense dc 0 ac 0
ccut_cm xdut.xint.xota.cmfb 0 1e-18

* regulator: inject at vtop, cut at the follower that feeds the error pair
iinj_ldo 0 xdut.vtop dc 0 ac 0
ccut_ldo xdut.xldo.sf 0 1e-18

* ptat amplifier: inject at its output, cut at both inputs
iinj_ptat 0 xdut.xptat.pg dc 0 ac 0
ccut_ptat_a xdut.xptat.va 0 1e-18
ccut_ptat_b xdut.xptat.vb 0 1e-18

.control
save xdut.xint.vg1 xdut.xint.vg2 xdut.xint.inp xdut.xint.inn xdut.xint.xota.cmsense xdut.vtop xdut.xptat.pg
save xdut.outp xdut.outn vhold_decision#branch
op

* held state check
if abs(v(xdut.outp) - 0.28) gt 0.01 or abs(v(xdut.outn) - 0.42) gt 0.01 or abs(i(vhold_decision)) gt 1e-6
  echo error: the operating point left the held state
end

* differential
alter @v.xdut.xint.vinject_p[acmag] = 0.5
alter @v.xdut.xint.vinject_n[acmag] = 0.5
alter @v.xdut.xint.vinject_n[acphase] = 180
ac dec 20 1k 3g
let t = -(v(xdut.xint.vg1) - v(xdut.xint.vg2)) / (v(xdut.xint.inp) - v(xdut.xint.inn))
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac f_dm_hz when t_db = 0 fall = 1
meas ac phase_dm find t_deg at = f_dm_hz
let margin_dm = 180 + phase_dm
let pm_dm_deg = margin_dm - 360 * (margin_dm gt 180) + 360 * (margin_dm le -180)
print pm_dm_deg f_dm_hz
alter @v.xdut.xint.vinject_p[acmag] = 0
alter @v.xdut.xint.vinject_n[acmag] = 0

* common mode
alter @iinj_cm[acmag] = 1
ac dec 20 1k 3g
let z = v(xdut.xint.xota.cmsense)
alter ccut_cm 1
ac dec 20 1k 3g
let t = v(xdut.xint.xota.cmsense) / ac2.z - 1
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac f_cm_hz when t_db = 0 fall = 1
meas ac phase_cm find t_deg at = f_cm_hz
let margin_cm = 180 + phase_cm
let pm_cm_deg = margin_cm - 360 * (margin_cm gt 180) + 360 * (margin_cm le -180)
print pm_cm_deg f_cm_hz
alter ccut_cm 1e-18
alter @iinj_cm[acmag] = 0

* regulator
alter @iinj_ldo[acmag] = 1
ac dec 20 1k 3g
let z = v(xdut.vtop)
alter ccut_ldo 1
ac dec 20 1k 3g
let t = v(xdut.vtop) / ac4.z - 1
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac f_ldo_hz when t_db = 0 fall = 1
meas ac phase_ldo find t_deg at = f_ldo_hz
let margin_ldo = 180 + phase_ldo
let pm_ldo_deg = margin_ldo - 360 * (margin_ldo gt 180) + 360 * (margin_ldo le -180)
print pm_ldo_deg f_ldo_hz
alter ccut_ldo 1e-18
alter @iinj_ldo[acmag] = 0

* ptat amplifier
alter @iinj_ptat[acmag] = 1
ac dec 20 1k 3g
let z = v(xdut.xptat.pg)
alter ccut_ptat_a 1
alter ccut_ptat_b 1
ac dec 20 1k 3g
let t = v(xdut.xptat.pg) / ac6.z - 1
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac f_ptat_hz when t_db = 0 fall = 1
meas ac phase_ptat find t_deg at = f_ptat_hz
let margin_ptat = 180 + phase_ptat
let pm_ptat_deg = margin_ptat - 360 * (margin_ptat gt 180) + 360 * (margin_ptat le -180)
print pm_ptat_deg f_ptat_hz
.endc
.end

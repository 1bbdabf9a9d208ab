telrix loop gains of the integrator, common-mode, regulator and ptat loops
.include spice/integ.spice
.include spice/telrix_osc.spice
.include benches/fixture.spice
.param code=32 en_initial='vdd'

* Each loop gain comes from Blackman's impedance formula at a node N of the loop,
* T = Z0 / Z - 1, where Z is the impedance at N and Z0 the same with the loop cut
* further on by a 1 F capacitor to a rail. Only shunt elements reach the cells'
* inner nets, so no series break is needed and every block keeps its real load.

* hold the integrator at mid-ramp for the operating point; open above a few Hz
ldc_n xdut.outn xdut.xint.vg1 1e9
ldc_p xdut.outp xdut.xint.vg2 1e9

* differential loop: inject at the virtual grounds, cut at the outputs
iinj_dm_p 0 xdut.xint.vg1 dc 0 ac 0
iinj_dm_n xdut.xint.vg2 0 dc 0 ac 0
ccut_dm_p xdut.outp 0 1e-18
ccut_dm_n xdut.outn 0 1e-18

* common-mode loop: inject at the sense mid-point, cut at the load gates
iinj_cm 0 xdut.xint.xota.cmsense dc 0 ac 0
ccut_cm xdut.xint.xota.cmfb 0 1e-18

* regulator: inject at vtop, cut at the pass gate
iinj_ldo 0 xdut.vtop dc 0 ac 0
ccut_ldo xdut.xldo.gp vdd 1e-18

* ptat amplifier: inject at its output, cut at both inputs
iinj_ptat 0 xdut.xptat.pg dc 0 ac 0
ccut_ptat_a xdut.xptat.va 0 1e-18
ccut_ptat_b xdut.xptat.vb 0 1e-18

.control
save xdut.xint.vg1 xdut.xint.vg2 xdut.xint.xota.cmsense xdut.vtop xdut.xptat.pg
op

* differential
alter @iinj_dm_p[acmag] = 1
alter @iinj_dm_n[acmag] = 1
ac dec 20 1k 3g
let z = v(xdut.xint.vg1) - v(xdut.xint.vg2)
alter ccut_dm_p 1
alter ccut_dm_n 1
ac dec 20 1k 3g
let t = (v(xdut.xint.vg1) - v(xdut.xint.vg2)) / ac1.z - 1
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac f_dm_hz when t_db = 0 fall = 1
meas ac phase_dm find t_deg at = f_dm_hz
let pm_dm_deg = 180 + phase_dm
print pm_dm_deg f_dm_hz
alter ccut_dm_p 1e-18
alter ccut_dm_n 1e-18
alter @iinj_dm_p[acmag] = 0
alter @iinj_dm_n[acmag] = 0

* common mode
alter @iinj_cm[acmag] = 1
ac dec 20 1k 3g
let z = v(xdut.xint.xota.cmsense)
alter ccut_cm 1
ac dec 20 1k 3g
let t = v(xdut.xint.xota.cmsense) / ac3.z - 1
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac f_cm_hz when t_db = 0 fall = 1
meas ac phase_cm find t_deg at = f_cm_hz
let pm_cm_deg = 180 + phase_cm
print pm_cm_deg f_cm_hz
alter ccut_cm 1e-18
alter @iinj_cm[acmag] = 0

* regulator
alter @iinj_ldo[acmag] = 1
ac dec 20 1k 3g
let z = v(xdut.vtop)
alter ccut_ldo 1
ac dec 20 1k 3g
let t = v(xdut.vtop) / ac5.z - 1
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac f_ldo_hz when t_db = 0 fall = 1
meas ac phase_ldo find t_deg at = f_ldo_hz
let pm_ldo_deg = 180 + phase_ldo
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
let t = v(xdut.xptat.pg) / ac7.z - 1
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac f_ptat_hz when t_db = 0 fall = 1
meas ac phase_ptat find t_deg at = f_ptat_hz
let pm_ptat_deg = 180 + phase_ptat
print pm_ptat_deg f_ptat_hz
.endc
.end

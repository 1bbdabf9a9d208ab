telrix ref_div taps through the reference sources, loaded by sw_ref and the quad

* references through their 100 ohm sources
vdd vdd 0 {vdd}
vrefp_source refp_source 0 0.55
rrefp refp_source vrefp 100
vrefn_source refn_source 0 0.15
rrefn refn_source vrefn 100

xdiv vrefp vrefn vth_h vcmo vth_l 0 ref_div

* next stage: threshold gates to the comparator node, reference gates to the quad
vq q 0 {vdd*q_high}
vqb qb 0 {vdd*(1-q_high)}
.param q_high=1
xsw vrefp vrefn in1 in2 vth_h vth_l vth q qb vdd 0 sw_ref
cwire_in1 in1 0 20f
cwire_in2 in2 0 20f
cwire_vth vth 0 10f

* Hold the virtual grounds at 0.35 V and the gates at code 32, so the quad
* draws its DC current from the references as in the oscillator.
vvirtual vg 0 0.35
vc1 vc1 0 1.52
vc2 vc2 0 1.34
xcore in1 in2 vg vg vg vg vc1 vc2 0 mrc_core

.control
save vrefp vrefn vth_h vcmo vth_l vth
op
let vth_h_v = v(vth_h)
let vcmo_v = v(vcmo)
let vth_l_v = v(vth_l)
let vrefp_v = v(vrefp)
let vrefn_v = v(vrefn)
let threshold_ratio_pct = 100 * (v(vth_h) - v(vth_l)) / (v(vrefp) - v(vrefn))
let vcmo_ratio_pct = 100 * (v(vcmo) - v(vrefn)) / (v(vrefp) - v(vrefn))
let vth_q_high_v = v(vth)
print vth_h_v vcmo_v vth_l_v vrefp_v vrefn_v threshold_ratio_pct vcmo_ratio_pct vth_q_high_v

* other state
alterparam q_high = 0
reset
op
let vth_q_low_v = v(vth)
print vth_q_low_v
.endc
.end

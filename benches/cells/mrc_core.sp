telrix mrc_core conductance at codes 0, 32 and 63, on the string and at fixed gates, and triode margin at code 63
.param code=32 qstate=0 split=0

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
vcode5 code5 0 {vdd*floor(code/32)}
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vdd*(code-2*floor(code/2))}

* gate string
xbias ibias en ib_ota ib_cmp ib_ldo ib_ptat ib_start vdd 0 bias
vsink_ota vdd ib_ota 0
vsink_cmp vdd ib_cmp 0
vsink_start vdd ib_start 0
xptat ip ib_ptat en vdd 0 ptat
xldo vrefp vtop ib_ldo en vdd 0 dac_ldo
xdac code5 code4 code3 code2 code1 code0 vtop ip vc1 vc2 vdd 0 dac6
cwire_vc1 vc1 0 20f
cwire_vc2 vc2 0 20f

* reference gates held in one state
xdiv vrefp vrefn vth_h vcmo vth_l 0 ref_div
xsw vrefp vrefn in1 in2 vth_h vth_l vth q qb vdd 0 sw_ref
vq q 0 {vdd*qstate}
vqb qb 0 {vdd*(1-qstate)}

* quad with its virtual grounds held where the ota inputs sit
xcore in1 in2 vg1 vg2 outn outp vc1 vc2 0 mrc_core
vvg1 vg1 0 {0.35+split/2}
vvg2 vg2 0 {0.35-split/2}
voutn outn 0 0.35
voutp outp 0 0.35

* A second quad with its gates held at the code's nominal levels, the span
* proportional to absolute temperature, shows the quad's own spread under
* mismatch apart from the string's. It has ideal references and its own
* virtual grounds, so it loads nothing of the first.
vfixed_in1 fixed_in1 0 {0.55-0.4*qstate}
vfixed_in2 fixed_in2 0 {0.15+0.4*qstate}
vfixed_vc1 fixed_vc1 0 1.51
bfixed_vc2 fixed_vc2 0 v=1.51-{0.1072*pow(2.8925,code/63)}*(temper+273.15)/300.15
xcore_fixed fixed_in1 fixed_in2 fixed_vg1 fixed_vg2 fixed_outn fixed_outp fixed_vc1 fixed_vc2 0 mrc_core
vfixed_vg1 fixed_vg1 0 0.35
vfixed_vg2 fixed_vg2 0 0.35
vfixed_outn fixed_outn 0 0.35
vfixed_outp fixed_outp 0 0.35

* Replicas of the four quad devices, each given the terminal voltages of its
* twin through behavioural sources, so that vth carries the twin's body bias.
* They draw nothing from the quad.
bg1 rg1 0 v=v(vc1)
bs1 rs1 0 v=min(v(in1),v(vg1))
bd1 rd1 0 v=max(v(in1),v(vg1))
xrep1 rd1 rg1 rs1 0 sky130_fd_pr__nfet_01v8_lvt l=10 w=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
bg2 rg2 0 v=v(vc2)
bs2 rs2 0 v=min(v(in1),v(vg2))
bd2 rd2 0 v=max(v(in1),v(vg2))
xrep2 rd2 rg2 rs2 0 sky130_fd_pr__nfet_01v8_lvt l=10 w=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
bg3 rg3 0 v=v(vc2)
bs3 rs3 0 v=min(v(in2),v(vg1))
bd3 rd3 0 v=max(v(in2),v(vg1))
xrep3 rd3 rg3 rs3 0 sky130_fd_pr__nfet_01v8_lvt l=10 w=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
bg4 rg4 0 v=v(vc1)
bs4 rs4 0 v=min(v(in2),v(vg2))
bd4 rd4 0 v=max(v(in2),v(vg2))
xrep4 rd4 rg4 rs4 0 sky130_fd_pr__nfet_01v8_lvt l=10 w=7 ad=2.03 as=2.03 pd=14.58 ps=14.58

.control
save v(in1) v(in2) v(vc1) v(vc2) v(vg1) v(vg2) i(vvg1) i(vvg2)
save v(rg1) v(rd1) v(rg2) v(rd2) v(rg3) v(rd3) v(rg4) v(rd4)
save i(vfixed_vg1) i(vfixed_vg2)
* Keep results in vectors made before the first analysis: they live in the
* constant plot, which every later plot sees.
let g_usiemens = vector(3)
let gn_usiemens = vector(3)
let g_fixed_usiemens = vector(3)
let store = vector(5)
let index = 0
foreach code 0 32 63
  alterparam code = $code
  alterparam qstate = 0
  alterparam split = 0
  reset
  op
  let store[0] = i(vvg1) - i(vvg2)
  let store[1] = v(in1) - v(in2)
  let store[4] = i(vfixed_vg1) - i(vfixed_vg2)
  alterparam qstate = 1
  reset
  op
  let g_usiemens[index] = 1e6 * (store[0] - (i(vvg1) - i(vvg2))) / (store[1] - (v(in1) - v(in2)))
  let g_fixed_usiemens[index] = 1e6 * (store[4] - (i(vfixed_vg1) - i(vfixed_vg2))) / 0.8
  let store[2] = i(vvg1) - i(vvg2)
  let store[3] = v(in1) - v(in2)
  alterparam split = 0.01
  reset
  op
  let gn_usiemens[index] = 1e6 * (g_usiemens[index] * 1e-6 * (v(in1) - v(in2) - store[3]) - (i(vvg1) - i(vvg2) - store[2])) / 0.01
  let index = index + 1
end
let g_code0_usiemens = g_usiemens[0]
let g_code32_usiemens = g_usiemens[1]
let g_code63_usiemens = g_usiemens[2]
let gn_code0_usiemens = gn_usiemens[0]
let gn_code32_usiemens = gn_usiemens[1]
let gn_code63_usiemens = gn_usiemens[2]
print g_code0_usiemens g_code32_usiemens g_code63_usiemens
print gn_code0_usiemens gn_code32_usiemens gn_code63_usiemens
let g_fixed_code0_usiemens = g_fixed_usiemens[0]
let g_fixed_code32_usiemens = g_fixed_usiemens[1]
let g_fixed_code63_usiemens = g_fixed_usiemens[2]
print g_fixed_code0_usiemens g_fixed_code32_usiemens g_fixed_code63_usiemens

* triode margin at code 63, one state serving for both by symmetry
alterparam split = 0
reset
op
let vc_span_code63_v = v(vc1) - v(vc2)
let margin1 = v(rg1) - @m.xrep1.msky130_fd_pr__nfet_01v8_lvt[vth] - v(rd1)
let margin2 = v(rg2) - @m.xrep2.msky130_fd_pr__nfet_01v8_lvt[vth] - v(rd2)
let margin3 = v(rg3) - @m.xrep3.msky130_fd_pr__nfet_01v8_lvt[vth] - v(rd3)
let margin4 = v(rg4) - @m.xrep4.msky130_fd_pr__nfet_01v8_lvt[vth] - v(rd4)
let low12 = (margin1 + margin2 - abs(margin1 - margin2)) / 2
let low34 = (margin3 + margin4 - abs(margin3 - margin4)) / 2
let triode_margin_code63_v = (low12 + low34 - abs(low12 - low34)) / 2
print vc_span_code63_v triode_margin_code63_v
.endc
.end

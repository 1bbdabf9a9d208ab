* dac string fixture: references, bias, ptat and regulator feeding dac6 into the quad
* each deck terminates the bias outputs ib_ota, ib_cmp and ib_start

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

* Hang the enable source from VDD, so EN follows the supply in a dc sweep.
ven vdd en_source pwl(0 {vdd-en_initial} 100n {vdd-en_initial} 100.2n 0)
ren en_source en 1k

* code bits from one level that a dc sweep can step
vcode code_level 0 {code}
bcode5 code5 0 v = {vdd} * (floor((v(code_level) + 0.5) / 32) - 2 * floor((v(code_level) + 0.5) / 64))
bcode4 code4 0 v = {vdd} * (floor((v(code_level) + 0.5) / 16) - 2 * floor((v(code_level) + 0.5) / 32))
bcode3 code3 0 v = {vdd} * (floor((v(code_level) + 0.5) / 8) - 2 * floor((v(code_level) + 0.5) / 16))
bcode2 code2 0 v = {vdd} * (floor((v(code_level) + 0.5) / 4) - 2 * floor((v(code_level) + 0.5) / 8))
bcode1 code1 0 v = {vdd} * (floor((v(code_level) + 0.5) / 2) - 2 * floor((v(code_level) + 0.5) / 4))
bcode0 code0 0 v = {vdd} * (floor(v(code_level) + 0.5) - 2 * floor((v(code_level) + 0.5) / 2))

* string chain as in telrix_osc, with meters on the bias currents and the sink
vin_meter ibias ibias_pin 0
xbias ibias_pin en ib_ota ib_cmp ib_ldo_out ib_ptat_out ib_start vdd 0 bias
vldo_meter ib_ldo ib_ldo_out 0
vptat_meter ib_ptat ib_ptat_out 0
xptat ip ib_ptat en vdd 0 ptat
xldo vrefp vtop ib_ldo en vdd 0 dac_ldo
xdac code5 code4 code3 code2 code1 code0 vtop ip_string vc1 vc2 vdd 0 dac6
vip_meter ip_string ip 0
cwire_vc1 vc1 0 20f
cwire_vc2 vc2 0 20f

* Load VC1, VC2 and the references with the divider, the switches and the
* quad, its virtual grounds held at the 0.35 V that the OTA keeps them at.
xdiv vrefp vrefn vth_h vcmo vth_l 0 ref_div
vq q 0 {vdd}
vqb qb 0 0
xsw vrefp vrefn in1 in2 vth_h vth_l vth q qb vdd 0 sw_ref
cwire_in1 in1 0 20f
cwire_in2 in2 0 20f
vvirtual vg 0 0.35
xcore in1 in2 vg vg vg vg vc1 vc2 0 mrc_core

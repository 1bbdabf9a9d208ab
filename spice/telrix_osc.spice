* telrix oscillator

.subckt telrix_osc VDD VSS VREFP VREFN IBIAS EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CLKOUT

* bias and string references
xbias IBIAS EN ib_ota ib_cmp ib_ldo ib_ptat ib_start VDD VSS bias
xptat ip ib_ptat EN VDD VSS ptat
xldo VREFP vtop ib_ldo EN VDD VSS dac_ldo
xdac CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 vtop ip vc1 vc2 VDD VSS dac6

* thresholds and reference switches
xdiv VREFP VREFN vth_h vcmo vth_l VSS ref_div
xsw VREFP VREFN in1 in2 vth_h vth_l vth q qb VDD VSS sw_ref

* integrator, comparator, output
xint in1 in2 outp outn vc1 vc2 vcmo q qb ib_ota EN VDD VSS integ
xcmp outp vth decision ib_cmp EN VDD VSS comp
xbuf decision EN ib_start q qb CLKOUT VDD VSS outbuf

* estimated wire loads between blocks
cwire_in1 in1 VSS 20f
cwire_in2 in2 VSS 20f
cwire_outp outp VSS 15f
cwire_outn outn VSS 15f
cwire_vth vth VSS 10f
cwire_vc1 vc1 VSS 20f
cwire_vc2 vc2 VSS 20f
cwire_q q VSS 30f
cwire_qb qb VSS 30f
cwire_decision decision VSS 5f
.ends telrix_osc

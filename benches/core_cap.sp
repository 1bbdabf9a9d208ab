mrc_core integrating capacitance of each side, virtual grounds held, outputs driven differentially
* The virtual grounds sit at 0.35 V through zero-volt sources whose current is
* the charge the capacitors deliver. The outputs swing in antiphase, as the OTA
* drives them, so the cross coupling from the other output counts against each
* side. The quad's gates sit at code 32 of the DAC and its inputs at VREFP and
* VREFN, so its conduction adds only a real current.

xdut in1 in2 vg1 vg2 out1 out2 vc1 vc2 0 mrc_core

vin1 in1 0 dc 0.55
vin2 in2 0 dc 0.15
vc1 vc1 0 dc 1.52
vc2 vc2 0 dc 1.34
vvg1 vg1 0 dc 0.35
vvg2 vg2 0 dc 0.35
vout1 out1 0 dc 0.35 ac 0.5
vout2 out2 0 dc 0.35 ac 0.5 180

.control
set num_threads=1
ac lin 1 1meg 1meg
let c1 = imag(i(vvg1)) / (2 * pi * 1e6 * 0.5)
let c2 = imag(i(vvg2)) / (-2 * pi * 1e6 * 0.5)
let c1_pf = abs(c1) * 1e12
let c2_pf = abs(c2) * 1e12
let c_mismatch_pct = 200 * (c1_pf - c2_pf) / (c1_pf + c2_pf)
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "c_mismatch_pct = $&c_mismatch_pct"
.endc
.end

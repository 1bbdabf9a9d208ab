v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=IB}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=EN}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=VSS}
T {bias and enable} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MBIAS L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
T {IB diode, 10 uA unit of every mirror} 40 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 200 0 0 {name=MBIASOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 230 0 1 {name=l5 lab=IB}
C {devices/lab_pin.sym} 420 200 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 460 170 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 460 200 0 1 {name=l8 lab=VDD}
T {bias gates high while EN low} 480 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 200 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 1 {name=l9 lab=ENB}
C {devices/lab_pin.sym} 860 200 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 900 170 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 900 200 0 1 {name=l12 lab=VDD}
T {enable inverter} 920 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 200 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 170 0 1 {name=l13 lab=ENB}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=MXOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 170 0 1 {name=l17 lab=x}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l18 lab=ENB}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l20 lab=VSS}
T {decision node low while EN low} 1800 155 0 0 0.2 0.2 {}
T {preamplifier 1} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MTAIL11 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l21 lab=tail1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 lab=IB}
C {devices/lab_pin.sym} 20 570 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l24 lab=VDD}
T {tail 80 uA, first pole against the larger pair} 40 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 600 0 0 {name=MTAIL12 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 630 0 1 {name=l25 lab=tail1}
C {devices/lab_pin.sym} 420 600 0 0 {name=l26 lab=IB}
C {devices/lab_pin.sym} 460 570 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 460 600 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 600 0 0 {name=MTAIL13 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 630 0 1 {name=l29 lab=tail1}
C {devices/lab_pin.sym} 860 600 0 0 {name=l30 lab=IB}
C {devices/lab_pin.sym} 900 570 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 900 600 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 600 0 0 {name=MTAIL14 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 630 0 1 {name=l33 lab=tail1}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l34 lab=IB}
C {devices/lab_pin.sym} 1340 570 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1340 600 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 600 0 0 {name=MTAIL15 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 630 0 1 {name=l201 lab=tail1}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l202 lab=IB}
C {devices/lab_pin.sym} 1780 570 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 600 0 0 {name=MTAIL16 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l205 lab=tail1}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l206 lab=IB}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 600 0 0 {name=MTAIL17 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2660 630 0 1 {name=l209 lab=tail1}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l210 lab=IB}
C {devices/lab_pin.sym} 2660 570 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 2660 600 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 600 0 0 {name=MTAIL18 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3100 630 0 1 {name=l213 lab=tail1}
C {devices/lab_pin.sym} 3060 600 0 0 {name=l214 lab=IB}
C {devices/lab_pin.sym} 3100 570 0 1 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 3100 600 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MPRE1A L=0.5 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l37 lab=pa}
C {devices/lab_pin.sym} -20 800 0 0 {name=l38 lab=INN}
C {devices/lab_pin.sym} 20 770 0 1 {name=l39 lab=tail1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l40 lab=VDD}
T {60 um2 a device, 2.8 mV offset (one sigma), gain near 6} 40 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 800 0 0 {name=MPRE1B L=0.5 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 830 0 1 {name=l41 lab=pb}
C {devices/lab_pin.sym} 420 800 0 0 {name=l42 lab=INP}
C {devices/lab_pin.sym} 460 770 0 1 {name=l43 lab=tail1}
C {devices/lab_pin.sym} 460 800 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 880 800 0 0 {name=RLOAD1A W=0.69 L=14.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 770 0 0 {name=l45 lab=pa}
C {devices/lab_pin.sym} 880 830 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 860 800 0 0 {name=l47 lab=VSS}
T {7.5 kohm, 0.30 V at tt and 0.38 V at fs and 125 C, so the pair stays saturated at the lower threshold} 920 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 800 0 0 {name=RLOAD1B W=0.69 L=14.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 770 0 0 {name=l48 lab=pb}
C {devices/lab_pin.sym} 1320 830 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l50 lab=VSS}
T {preamplifier 2} 0 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MTAIL21 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l51 lab=tail2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l52 lab=IB}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l54 lab=VDD}
T {tail 40 uA} 40 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1200 0 0 {name=MTAIL22 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 1230 0 1 {name=l55 lab=tail2}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l56 lab=IB}
C {devices/lab_pin.sym} 460 1170 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 1200 0 0 {name=MTAIL23 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 1230 0 1 {name=l59 lab=tail2}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l60 lab=IB}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1200 0 0 {name=MTAIL24 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1230 0 1 {name=l63 lab=tail2}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l64 lab=IB}
C {devices/lab_pin.sym} 1340 1170 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1340 1200 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MPRE2A L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l67 lab=qa}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l68 lab=pa}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l69 lab=tail2}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l70 lab=VDD}
T {16 um2, its offset divided by the first gain} 40 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1400 0 0 {name=MPRE2B L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 1430 0 1 {name=l71 lab=qb}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l72 lab=pb}
C {devices/lab_pin.sym} 460 1370 0 1 {name=l73 lab=tail2}
C {devices/lab_pin.sym} 460 1400 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 880 1400 0 0 {name=RLOAD2A W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 1370 0 0 {name=l75 lab=qa}
C {devices/lab_pin.sym} 880 1430 0 0 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 860 1400 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1320 1400 0 0 {name=RLOAD2B W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 1370 0 0 {name=l78 lab=qb}
C {devices/lab_pin.sym} 1320 1430 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1300 1400 0 0 {name=l80 lab=VSS}
T {decision stage} 0 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MTAIL31 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l81 lab=tail3}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l82 lab=IB}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l84 lab=VDD}
T {tail 30 uA} 40 1755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1800 0 0 {name=MTAIL32 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 1830 0 1 {name=l85 lab=tail3}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l86 lab=IB}
C {devices/lab_pin.sym} 460 1770 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 460 1800 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 1800 0 0 {name=MTAIL33 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 1830 0 1 {name=l89 lab=tail3}
C {devices/lab_pin.sym} 860 1800 0 0 {name=l90 lab=IB}
C {devices/lab_pin.sym} 900 1770 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 900 1800 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MDECA L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l93 lab=m}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l94 lab=qb}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l95 lab=tail3}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l96 lab=VDD}
T {steers fully within 0.1 V, well at VDD raises VT at fs and 125 C} 40 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 2000 0 0 {name=MDECB L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 2030 0 1 {name=l97 lab=x}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l98 lab=qa}
C {devices/lab_pin.sym} 460 1970 0 1 {name=l99 lab=tail3}
C {devices/lab_pin.sym} 460 2000 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 2000 0 0 {name=MMIRA L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 1970 0 1 {name=l101 lab=m}
C {devices/lab_pin.sym} 860 2000 0 0 {name=l102 lab=m}
C {devices/lab_pin.sym} 900 2030 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 900 2000 0 1 {name=l104 lab=VSS}
T {wide and short, decision node near 0.67 V leaves the pair 0.19 V at fs and 125 C} 920 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 2000 0 0 {name=MMIRB L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1970 0 1 {name=l105 lab=x}
C {devices/lab_pin.sym} 1300 2000 0 0 {name=l106 lab=m}
C {devices/lab_pin.sym} 1340 2030 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1340 2000 0 1 {name=l108 lab=VSS}
T {output gates} 0 2200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MCSP1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l109 lab=xb}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l110 lab=IB}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l112 lab=VDD}
T {30 uA, matches the mirror copies} 40 2355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 2400 0 0 {name=MCSP2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 2430 0 1 {name=l113 lab=xb}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l114 lab=IB}
C {devices/lab_pin.sym} 460 2370 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 460 2400 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 2400 0 0 {name=MCSP3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 2430 0 1 {name=l117 lab=xb}
C {devices/lab_pin.sym} 860 2400 0 0 {name=l118 lab=IB}
C {devices/lab_pin.sym} 900 2370 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 900 2400 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 2400 0 0 {name=MCSN1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 2370 0 1 {name=l121 lab=xb}
C {devices/lab_pin.sym} 1300 2400 0 0 {name=l122 lab=x}
C {devices/lab_pin.sym} 1340 2430 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1340 2400 0 1 {name=l124 lab=VSS}
T {copies of the mirror, trips where the decision stage balances} 1360 2355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 2400 0 0 {name=MCSN2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 2370 0 1 {name=l125 lab=xb}
C {devices/lab_pin.sym} 1740 2400 0 0 {name=l126 lab=x}
C {devices/lab_pin.sym} 1780 2430 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1780 2400 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2400 0 0 {name=MXBON L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2430 0 1 {name=l129 lab=xb}
C {devices/lab_pin.sym} 2180 2400 0 0 {name=l130 lab=EN}
C {devices/lab_pin.sym} 2220 2370 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 2220 2400 0 1 {name=l132 lab=VDD}
T {OUT stays low as EN rises} 2240 2355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MNORP1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l133 lab=norp}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l134 lab=ENB}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l136 lab=VDD}
T {OUT low while EN low} 40 2555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 2600 0 0 {name=MNORP2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 2630 0 1 {name=l137 lab=OUT}
C {devices/lab_pin.sym} 420 2600 0 0 {name=l138 lab=xb}
C {devices/lab_pin.sym} 460 2570 0 1 {name=l139 lab=norp}
C {devices/lab_pin.sym} 460 2600 0 1 {name=l140 lab=VDD}
T {stacked pmos, four times the nmos width} 480 2555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2600 0 0 {name=MNORN1 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2570 0 1 {name=l141 lab=OUT}
C {devices/lab_pin.sym} 860 2600 0 0 {name=l142 lab=xb}
C {devices/lab_pin.sym} 900 2630 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 900 2600 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2600 0 0 {name=MNORN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 2570 0 1 {name=l145 lab=OUT}
C {devices/lab_pin.sym} 1300 2600 0 0 {name=l146 lab=ENB}
C {devices/lab_pin.sym} 1340 2630 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1340 2600 0 1 {name=l148 lab=VSS}
T {wire loads} 0 2800 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 3000 0 0 {name=Cwire1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l149 lab=pa}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l150 lab=VSS}
T {estimated wire load} 40 2955 0 0 0.2 0.2 {}
C {devices/capa.sym} 440 3000 0 0 {name=Cwire2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 440 2970 0 0 {name=l151 lab=pb}
C {devices/lab_pin.sym} 440 3030 0 0 {name=l152 lab=VSS}
T {estimated wire load} 480 2955 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 3000 0 0 {name=Cwire3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 880 2970 0 0 {name=l153 lab=qa}
C {devices/lab_pin.sym} 880 3030 0 0 {name=l154 lab=VSS}
T {estimated wire load} 920 2955 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 3000 0 0 {name=Cwire4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 2970 0 0 {name=l155 lab=qb}
C {devices/lab_pin.sym} 1320 3030 0 0 {name=l156 lab=VSS}
T {estimated wire load} 1360 2955 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 3000 0 0 {name=Cwire5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 2970 0 0 {name=l157 lab=x}
C {devices/lab_pin.sym} 1760 3030 0 0 {name=l158 lab=VSS}
T {estimated wire load} 1800 2955 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 3000 0 0 {name=Cwire6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 2970 0 0 {name=l159 lab=xb}
C {devices/lab_pin.sym} 2200 3030 0 0 {name=l160 lab=VSS}
T {estimated wire load} 2240 2955 0 0 0.2 0.2 {}
T {wider pull-down, moves the trip down to where the replica balances} 920 2590 0 0 0.2 0.2 {}

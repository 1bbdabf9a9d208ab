v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=VCMO}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=Q}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=QB}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=IB}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=EN}
C {devices/iopin.sym} -400 -120 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=VSS}
T {bias and enable} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MBIAS L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
T {IB diode, 10 uA unit of every mirror, lvt for bias headroom} 40 155 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=MCMOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 170 0 1 {name=l17 lab=cmfb}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l18 lab=ENB}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l20 lab=VSS}
T {first-stage loads off while EN low} 1800 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MGATEOFFP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l21 lab=gate2p}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l22 lab=ENB}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l24 lab=VSS}
T {output devices off while EN low} 2240 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MGATEOFFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 lab=gate2n}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 lab=ENB}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 400 0 0 {name=MNBIASSRC L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 370 0 1 {name=l335 lab=VDD}
C {devices/lab_pin.sym} 420 400 0 0 {name=l336 lab=IB}
C {devices/lab_pin.sym} 460 430 0 1 {name=l337 lab=nbias}
C {devices/lab_pin.sym} 460 400 0 1 {name=l338 lab=VDD}
T {10 uA for the fixed loads} 480 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 400 0 0 {name=MNBIAS L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 370 0 1 {name=l339 lab=nbias}
C {devices/lab_pin.sym} 860 400 0 0 {name=l340 lab=nbias}
C {devices/lab_pin.sym} 900 430 0 1 {name=l341 lab=VSS}
C {devices/lab_pin.sym} 900 400 0 1 {name=l342 lab=VSS}
T {unit of the fixed loads, 1 to 2} 920 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 400 0 0 {name=MNBIASOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l343 lab=nbias}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l344 lab=ENB}
C {devices/lab_pin.sym} 1340 430 0 1 {name=l345 lab=VSS}
C {devices/lab_pin.sym} 1340 400 0 1 {name=l346 lab=VSS}
T {fixed loads off while EN low} 1360 355 0 0 0.2 0.2 {}
T {input chopper} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MCHIN1 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l29 lab=INP}
C {devices/lab_pin.sym} -20 800 0 0 {name=l30 lab=Q}
C {devices/lab_pin.sym} 20 830 0 1 {name=l31 lab=gatea}
C {devices/lab_pin.sym} 20 800 0 1 {name=l32 lab=VSS}
T {about 70 ohm at 0.35 V, pole near 2 GHz with the pair gate} 40 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 800 0 0 {name=MCHIP1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 830 0 1 {name=l33 lab=INP}
C {devices/lab_pin.sym} 420 800 0 0 {name=l34 lab=QB}
C {devices/lab_pin.sym} 460 770 0 1 {name=l35 lab=gatea}
C {devices/lab_pin.sym} 460 800 0 1 {name=l36 lab=VDD}
T {off at 0.35 V, cancels part of the nmos injection} 480 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 800 0 0 {name=MCHIN2 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 1 {name=l37 lab=INN}
C {devices/lab_pin.sym} 860 800 0 0 {name=l38 lab=Q}
C {devices/lab_pin.sym} 900 830 0 1 {name=l39 lab=gateb}
C {devices/lab_pin.sym} 900 800 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 800 0 0 {name=MCHIP2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 830 0 1 {name=l41 lab=INN}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l42 lab=QB}
C {devices/lab_pin.sym} 1340 770 0 1 {name=l43 lab=gateb}
C {devices/lab_pin.sym} 1340 800 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 800 0 0 {name=MCHIN3 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 770 0 1 {name=l45 lab=INN}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l46 lab=QB}
C {devices/lab_pin.sym} 1780 830 0 1 {name=l47 lab=gatea}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=MCHIP3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l49 lab=INN}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l50 lab=Q}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l51 lab=gatea}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MCHIN4 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l53 lab=INP}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l54 lab=QB}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l55 lab=gateb}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 1000 0 0 {name=MCHIP4 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1030 0 1 {name=l57 lab=INP}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l58 lab=Q}
C {devices/lab_pin.sym} 460 970 0 1 {name=l59 lab=gateb}
C {devices/lab_pin.sym} 460 1000 0 1 {name=l60 lab=VDD}
T {input pair and first-stage loads} 0 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MTAIL1 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l61 lab=tail}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l62 lab=IB}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l64 lab=VDD}
T {tail 100 uA} 40 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1400 0 0 {name=MTAIL2 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 1430 0 1 {name=l65 lab=tail}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l66 lab=IB}
C {devices/lab_pin.sym} 460 1370 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 460 1400 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 1400 0 0 {name=MTAIL3 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 1430 0 1 {name=l69 lab=tail}
C {devices/lab_pin.sym} 860 1400 0 0 {name=l70 lab=IB}
C {devices/lab_pin.sym} 900 1370 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 900 1400 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1400 0 0 {name=MTAIL4 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1430 0 1 {name=l73 lab=tail}
C {devices/lab_pin.sym} 1300 1400 0 0 {name=l74 lab=IB}
C {devices/lab_pin.sym} 1340 1370 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1340 1400 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1400 0 0 {name=MTAIL5 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 1430 0 1 {name=l77 lab=tail}
C {devices/lab_pin.sym} 1740 1400 0 0 {name=l78 lab=IB}
C {devices/lab_pin.sym} 1780 1370 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1780 1400 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MPAIRA L=2 W=150 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l81 lab=draina}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l82 lab=gatea}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l83 lab=tail}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l84 lab=VDD}
T {300 um2 a device for offset, well at VDD keeps the drains in saturation} 40 1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1600 0 0 {name=MPAIRB L=2 W=150 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 1630 0 1 {name=l85 lab=drainb}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l86 lab=gateb}
C {devices/lab_pin.sym} 460 1570 0 1 {name=l87 lab=tail}
C {devices/lab_pin.sym} 460 1600 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MLOADA1 L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l89 lab=draina}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l90 lab=nbias}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l92 lab=VSS}
T {two fixed units of 10 uA, long so their mismatch counts little against the pair} 40 1755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 1800 0 0 {name=MLOADA2 L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 1770 0 1 {name=l93 lab=draina}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l94 lab=nbias}
C {devices/lab_pin.sym} 460 1830 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 460 1800 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 1800 0 0 {name=MLOADA3 L=2.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 1770 0 1 {name=l97 lab=draina}
C {devices/lab_pin.sym} 860 1800 0 0 {name=l98 lab=cmfb}
C {devices/lab_pin.sym} 900 1830 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 900 1800 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 1800 0 0 {name=MLOADA4 L=2.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1770 0 1 {name=l101 lab=draina}
C {devices/lab_pin.sym} 1300 1800 0 0 {name=l102 lab=cmfb}
C {devices/lab_pin.sym} 1340 1830 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1340 1800 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1800 0 0 {name=MLOADA5 L=2.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 1770 0 1 {name=l105 lab=draina}
C {devices/lab_pin.sym} 1740 1800 0 0 {name=l106 lab=cmfb}
C {devices/lab_pin.sym} 1780 1830 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1780 1800 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=MLOADB1 L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l109 lab=drainb}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l110 lab=nbias}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 2000 0 0 {name=MLOADB2 L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 1970 0 1 {name=l113 lab=drainb}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l114 lab=nbias}
C {devices/lab_pin.sym} 460 2030 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 460 2000 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 2000 0 0 {name=MLOADB3 L=2.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 1970 0 1 {name=l117 lab=drainb}
C {devices/lab_pin.sym} 860 2000 0 0 {name=l118 lab=cmfb}
C {devices/lab_pin.sym} 900 2030 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 900 2000 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 2000 0 0 {name=MLOADB4 L=2.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1970 0 1 {name=l121 lab=drainb}
C {devices/lab_pin.sym} 1300 2000 0 0 {name=l122 lab=cmfb}
C {devices/lab_pin.sym} 1340 2030 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1340 2000 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 2000 0 0 {name=MLOADB5 L=2.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 1970 0 1 {name=l125 lab=drainb}
C {devices/lab_pin.sym} 1740 2000 0 0 {name=l126 lab=cmfb}
C {devices/lab_pin.sym} 1780 2030 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1780 2000 0 1 {name=l128 lab=VSS}
T {output chopper} 0 2200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=MCHON1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l129 lab=draina}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l130 lab=Q}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l131 lab=gate2p}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l132 lab=VSS}
T {lvt, the node sits near 0.6 V} 40 2355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 2400 0 0 {name=MCHOP1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 2430 0 1 {name=l133 lab=draina}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l134 lab=QB}
C {devices/lab_pin.sym} 460 2370 0 1 {name=l135 lab=gate2p}
C {devices/lab_pin.sym} 460 2400 0 1 {name=l136 lab=VDD}
T {lvt minimum length} 480 2355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 2400 0 0 {name=MCHON2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 2370 0 1 {name=l137 lab=drainb}
C {devices/lab_pin.sym} 860 2400 0 0 {name=l138 lab=Q}
C {devices/lab_pin.sym} 900 2430 0 1 {name=l139 lab=gate2n}
C {devices/lab_pin.sym} 900 2400 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 2400 0 0 {name=MCHOP2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 2430 0 1 {name=l141 lab=drainb}
C {devices/lab_pin.sym} 1300 2400 0 0 {name=l142 lab=QB}
C {devices/lab_pin.sym} 1340 2370 0 1 {name=l143 lab=gate2n}
C {devices/lab_pin.sym} 1340 2400 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 2400 0 0 {name=MCHON3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 2370 0 1 {name=l145 lab=drainb}
C {devices/lab_pin.sym} 1740 2400 0 0 {name=l146 lab=QB}
C {devices/lab_pin.sym} 1780 2430 0 1 {name=l147 lab=gate2p}
C {devices/lab_pin.sym} 1780 2400 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 2400 0 0 {name=MCHOP3 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 2430 0 1 {name=l149 lab=drainb}
C {devices/lab_pin.sym} 2180 2400 0 0 {name=l150 lab=Q}
C {devices/lab_pin.sym} 2220 2370 0 1 {name=l151 lab=gate2p}
C {devices/lab_pin.sym} 2220 2400 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2600 0 0 {name=MCHON4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l153 lab=draina}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l154 lab=QB}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l155 lab=gate2n}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 2600 0 0 {name=MCHOP4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 2630 0 1 {name=l157 lab=draina}
C {devices/lab_pin.sym} 420 2600 0 0 {name=l158 lab=Q}
C {devices/lab_pin.sym} 460 2570 0 1 {name=l159 lab=gate2n}
C {devices/lab_pin.sym} 460 2600 0 1 {name=l160 lab=VDD}
T {second stage and miller compensation} 0 2800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3000 0 0 {name=MOUTP L=0.5 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l161 lab=OUTP}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l162 lab=gate2p}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l164 lab=VSS}
T {wide, so its gate and the pair drains sit low enough for 60 dB at fs and 125 C} 40 2955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 3000 0 0 {name=MOUTN L=0.5 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 2970 0 1 {name=l165 lab=OUTN}
C {devices/lab_pin.sym} 420 3000 0 0 {name=l166 lab=gate2n}
C {devices/lab_pin.sym} 460 3030 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 460 3000 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 3000 0 0 {name=RZP W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 2970 0 0 {name=l169 lab=OUTP}
C {devices/lab_pin.sym} 880 3030 0 0 {name=l170 lab=zerop}
C {devices/lab_pin.sym} 860 3000 0 0 {name=l171 lab=VSS}
T {about 1.4 kohm, moves the zero to the left half plane} 920 2955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 3000 0 0 {name=RZN W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 2970 0 0 {name=l172 lab=OUTN}
C {devices/lab_pin.sym} 1320 3030 0 0 {name=l173 lab=zeron}
C {devices/lab_pin.sym} 1300 3000 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 3000 0 0 {name=CCP model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 2970 0 0 {name=l175 lab=zerop}
C {devices/lab_pin.sym} 1760 3030 0 0 {name=l176 lab=gate2p}
T {about 0.7 pF against the larger gm1} 1800 2955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 3000 0 0 {name=CCN model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 2970 0 0 {name=l177 lab=zeron}
C {devices/lab_pin.sym} 2200 3030 0 0 {name=l178 lab=gate2n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3200 0 0 {name=MSRCP1 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l179 lab=OUTP}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l180 lab=IB}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l182 lab=VDD}
T {output source 150 uA, sets p2 against the integrator load} 40 3155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 3200 0 0 {name=MSRCP2 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 3230 0 1 {name=l183 lab=OUTP}
C {devices/lab_pin.sym} 420 3200 0 0 {name=l184 lab=IB}
C {devices/lab_pin.sym} 460 3170 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 460 3200 0 1 {name=l186 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 3200 0 0 {name=MSRCP3 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 3230 0 1 {name=l187 lab=OUTP}
C {devices/lab_pin.sym} 860 3200 0 0 {name=l188 lab=IB}
C {devices/lab_pin.sym} 900 3170 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 900 3200 0 1 {name=l190 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 3200 0 0 {name=MSRCP4 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 3230 0 1 {name=l191 lab=OUTP}
C {devices/lab_pin.sym} 1300 3200 0 0 {name=l192 lab=IB}
C {devices/lab_pin.sym} 1340 3170 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 1340 3200 0 1 {name=l194 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 3200 0 0 {name=MSRCP5 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 3230 0 1 {name=l195 lab=OUTP}
C {devices/lab_pin.sym} 1740 3200 0 0 {name=l196 lab=IB}
C {devices/lab_pin.sym} 1780 3170 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 1780 3200 0 1 {name=l198 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 3200 0 0 {name=MSRCP6 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 3230 0 1 {name=l199 lab=OUTP}
C {devices/lab_pin.sym} 2180 3200 0 0 {name=l200 lab=IB}
C {devices/lab_pin.sym} 2220 3170 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 2220 3200 0 1 {name=l202 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3400 0 0 {name=MSRCP7 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l203 lab=OUTP}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l204 lab=IB}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l206 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 3400 0 0 {name=MSRCP8 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 3430 0 1 {name=l207 lab=OUTP}
C {devices/lab_pin.sym} 420 3400 0 0 {name=l208 lab=IB}
C {devices/lab_pin.sym} 460 3370 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 460 3400 0 1 {name=l210 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 3400 0 0 {name=MSRCP9 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 3430 0 1 {name=l211 lab=OUTP}
C {devices/lab_pin.sym} 860 3400 0 0 {name=l212 lab=IB}
C {devices/lab_pin.sym} 900 3370 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 900 3400 0 1 {name=l214 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 3400 0 0 {name=MSRCP10 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 3430 0 1 {name=l215 lab=OUTP}
C {devices/lab_pin.sym} 1300 3400 0 0 {name=l216 lab=IB}
C {devices/lab_pin.sym} 1340 3370 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 1340 3400 0 1 {name=l218 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3600 0 0 {name=MSRCN1 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l219 lab=OUTN}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l220 lab=IB}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l222 lab=VDD}
T {output source 150 uA, sets p2 against the integrator load} 40 3555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 3600 0 0 {name=MSRCN2 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 3630 0 1 {name=l223 lab=OUTN}
C {devices/lab_pin.sym} 420 3600 0 0 {name=l224 lab=IB}
C {devices/lab_pin.sym} 460 3570 0 1 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 460 3600 0 1 {name=l226 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 3600 0 0 {name=MSRCN3 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 3630 0 1 {name=l227 lab=OUTN}
C {devices/lab_pin.sym} 860 3600 0 0 {name=l228 lab=IB}
C {devices/lab_pin.sym} 900 3570 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 900 3600 0 1 {name=l230 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 3600 0 0 {name=MSRCN4 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 3630 0 1 {name=l231 lab=OUTN}
C {devices/lab_pin.sym} 1300 3600 0 0 {name=l232 lab=IB}
C {devices/lab_pin.sym} 1340 3570 0 1 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 1340 3600 0 1 {name=l234 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 3600 0 0 {name=MSRCN5 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 3630 0 1 {name=l235 lab=OUTN}
C {devices/lab_pin.sym} 1740 3600 0 0 {name=l236 lab=IB}
C {devices/lab_pin.sym} 1780 3570 0 1 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 1780 3600 0 1 {name=l238 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 3600 0 0 {name=MSRCN6 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 3630 0 1 {name=l239 lab=OUTN}
C {devices/lab_pin.sym} 2180 3600 0 0 {name=l240 lab=IB}
C {devices/lab_pin.sym} 2220 3570 0 1 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 2220 3600 0 1 {name=l242 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3800 0 0 {name=MSRCN7 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3830 0 1 {name=l243 lab=OUTN}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l244 lab=IB}
C {devices/lab_pin.sym} 20 3770 0 1 {name=l245 lab=VDD}
C {devices/lab_pin.sym} 20 3800 0 1 {name=l246 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 3800 0 0 {name=MSRCN8 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 3830 0 1 {name=l247 lab=OUTN}
C {devices/lab_pin.sym} 420 3800 0 0 {name=l248 lab=IB}
C {devices/lab_pin.sym} 460 3770 0 1 {name=l249 lab=VDD}
C {devices/lab_pin.sym} 460 3800 0 1 {name=l250 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 3800 0 0 {name=MSRCN9 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 3830 0 1 {name=l251 lab=OUTN}
C {devices/lab_pin.sym} 860 3800 0 0 {name=l252 lab=IB}
C {devices/lab_pin.sym} 900 3770 0 1 {name=l253 lab=VDD}
C {devices/lab_pin.sym} 900 3800 0 1 {name=l254 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 3800 0 0 {name=MSRCN10 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 3830 0 1 {name=l255 lab=OUTN}
C {devices/lab_pin.sym} 1300 3800 0 0 {name=l256 lab=IB}
C {devices/lab_pin.sym} 1340 3770 0 1 {name=l257 lab=VDD}
C {devices/lab_pin.sym} 1340 3800 0 1 {name=l258 lab=VDD}
T {common-mode feedback} 0 4000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4200 0 0 {name=MCMTAIL1 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4230 0 1 {name=l259 lab=cmtail}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l260 lab=IB}
C {devices/lab_pin.sym} 20 4170 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 20 4200 0 1 {name=l262 lab=VDD}
T {cmfb tail 40 uA} 40 4155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 4200 0 0 {name=MCMTAIL2 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 4230 0 1 {name=l263 lab=cmtail}
C {devices/lab_pin.sym} 420 4200 0 0 {name=l264 lab=IB}
C {devices/lab_pin.sym} 460 4170 0 1 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 460 4200 0 1 {name=l266 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 880 4200 0 0 {name=RSENSEP W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 4170 0 0 {name=l267 lab=OUTP}
C {devices/lab_pin.sym} 880 4230 0 0 {name=l268 lab=cmsense}
C {devices/lab_pin.sym} 860 4200 0 0 {name=l269 lab=VSS}
T {about 190 kohm, light load on the output} 920 4155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 4200 0 0 {name=RSENSEN W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 4170 0 0 {name=l270 lab=OUTN}
C {devices/lab_pin.sym} 1320 4230 0 0 {name=l271 lab=cmsense}
C {devices/lab_pin.sym} 1300 4200 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 4200 0 0 {name=CSENSEP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 4170 0 0 {name=l273 lab=OUTP}
C {devices/lab_pin.sym} 1760 4230 0 0 {name=l274 lab=cmsense}
T {bypass keeps the sense pole out of the loop} 1800 4155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 4200 0 0 {name=CSENSEN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 4170 0 0 {name=l275 lab=OUTN}
C {devices/lab_pin.sym} 2200 4230 0 0 {name=l276 lab=cmsense}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4400 0 0 {name=MCMSENSE L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4430 0 1 {name=l277 lab=cmfb}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l278 lab=cmsense}
C {devices/lab_pin.sym} 20 4370 0 1 {name=l279 lab=cmtail}
C {devices/lab_pin.sym} 20 4400 0 1 {name=l280 lab=VDD}
T {wide, for headroom above the cmfb diodes} 40 4355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 4400 0 0 {name=MCMREF L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 4430 0 1 {name=l281 lab=cmref}
C {devices/lab_pin.sym} 420 4400 0 0 {name=l282 lab=VCMO}
C {devices/lab_pin.sym} 460 4370 0 1 {name=l283 lab=cmtail}
C {devices/lab_pin.sym} 460 4400 0 1 {name=l284 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 4400 0 0 {name=MCMDIODE1 L=2.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 4370 0 1 {name=l285 lab=cmfb}
C {devices/lab_pin.sym} 860 4400 0 0 {name=l286 lab=cmfb}
C {devices/lab_pin.sym} 900 4430 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 900 4400 0 1 {name=l288 lab=VSS}
T {unit of the cmfb loads, shorter for a fast cmfb node, 2 to 3} 920 4355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 4400 0 0 {name=MCMREFD1 L=2.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 4370 0 1 {name=l289 lab=cmref}
C {devices/lab_pin.sym} 1300 4400 0 0 {name=l290 lab=cmref}
C {devices/lab_pin.sym} 1340 4430 0 1 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 1340 4400 0 1 {name=l292 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 4400 0 0 {name=MCMDIODE2 L=2.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 4370 0 1 {name=l293 lab=cmfb}
C {devices/lab_pin.sym} 1740 4400 0 0 {name=l294 lab=cmfb}
C {devices/lab_pin.sym} 1780 4430 0 1 {name=l295 lab=VSS}
C {devices/lab_pin.sym} 1780 4400 0 1 {name=l296 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 4400 0 0 {name=MCMREFD2 L=2.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 4370 0 1 {name=l297 lab=cmref}
C {devices/lab_pin.sym} 2180 4400 0 0 {name=l298 lab=cmref}
C {devices/lab_pin.sym} 2220 4430 0 1 {name=l299 lab=VSS}
C {devices/lab_pin.sym} 2220 4400 0 1 {name=l300 lab=VSS}
T {reset of the integrating capacitors} 0 4600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4800 0 0 {name=MRSTN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4770 0 1 {name=l301 lab=INP}
C {devices/lab_pin.sym} -20 4800 0 0 {name=l302 lab=ENB}
C {devices/lab_pin.sym} 20 4830 0 1 {name=l303 lab=OUTN}
C {devices/lab_pin.sym} 20 4800 0 1 {name=l304 lab=VSS}
T {small, leakage only while running} 40 4755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 4800 0 0 {name=MRSTP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 4830 0 1 {name=l305 lab=INP}
C {devices/lab_pin.sym} 420 4800 0 0 {name=l306 lab=EN}
C {devices/lab_pin.sym} 460 4770 0 1 {name=l307 lab=OUTN}
C {devices/lab_pin.sym} 460 4800 0 1 {name=l308 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 4800 0 0 {name=MRSTN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 4770 0 1 {name=l309 lab=INN}
C {devices/lab_pin.sym} 860 4800 0 0 {name=l310 lab=ENB}
C {devices/lab_pin.sym} 900 4830 0 1 {name=l311 lab=OUTP}
C {devices/lab_pin.sym} 900 4800 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 4800 0 0 {name=MRSTP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 4830 0 1 {name=l313 lab=INN}
C {devices/lab_pin.sym} 1300 4800 0 0 {name=l314 lab=EN}
C {devices/lab_pin.sym} 1340 4770 0 1 {name=l315 lab=OUTP}
C {devices/lab_pin.sym} 1340 4800 0 1 {name=l316 lab=VDD}
T {wire loads} 0 5000 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 5200 0 0 {name=Cwire1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 5170 0 0 {name=l317 lab=gatea}
C {devices/lab_pin.sym} 0 5230 0 0 {name=l318 lab=VSS}
T {estimated wire load} 40 5155 0 0 0.2 0.2 {}
C {devices/capa.sym} 440 5200 0 0 {name=Cwire2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 440 5170 0 0 {name=l319 lab=gateb}
C {devices/lab_pin.sym} 440 5230 0 0 {name=l320 lab=VSS}
T {estimated wire load} 480 5155 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 5200 0 0 {name=Cwire3 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 880 5170 0 0 {name=l321 lab=draina}
C {devices/lab_pin.sym} 880 5230 0 0 {name=l322 lab=VSS}
T {estimated wire load} 920 5155 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 5200 0 0 {name=Cwire4 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 5170 0 0 {name=l323 lab=drainb}
C {devices/lab_pin.sym} 1320 5230 0 0 {name=l324 lab=VSS}
T {estimated wire load} 1360 5155 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 5200 0 0 {name=Cwire5 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 5170 0 0 {name=l325 lab=gate2p}
C {devices/lab_pin.sym} 1760 5230 0 0 {name=l326 lab=VSS}
T {estimated wire load} 1800 5155 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 5200 0 0 {name=Cwire6 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 5170 0 0 {name=l327 lab=gate2n}
C {devices/lab_pin.sym} 2200 5230 0 0 {name=l328 lab=VSS}
T {estimated wire load} 2240 5155 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 5400 0 0 {name=Cwire7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 5370 0 0 {name=l329 lab=cmsense}
C {devices/lab_pin.sym} 0 5430 0 0 {name=l330 lab=VSS}
T {estimated wire load} 40 5355 0 0 0.2 0.2 {}
C {devices/capa.sym} 440 5400 0 0 {name=Cwire8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 440 5370 0 0 {name=l331 lab=cmfb}
C {devices/lab_pin.sym} 440 5430 0 0 {name=l332 lab=VSS}
T {estimated wire load} 480 5355 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 5400 0 0 {name=Cwire9 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 880 5370 0 0 {name=l333 lab=tail}
C {devices/lab_pin.sym} 880 5430 0 0 {name=l334 lab=VSS}
T {estimated wire load} 920 5355 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 5400 0 0 {name=Cwire10 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 5370 0 0 {name=l347 lab=nbias}
C {devices/lab_pin.sym} 1320 5430 0 0 {name=l348 lab=VSS}
T {estimated wire load} 1360 5355 0 0 0.2 0.2 {}

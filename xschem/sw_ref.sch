v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VREFP}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=VREFN}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=IN1}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=IN2}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=VTH_H}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VTH_L}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=VTH}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=Q}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=QB}
C {devices/iopin.sym} -400 -120 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=nor_low_mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=Q}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {non-overlap latch, a poly resistor slows only the turn-on, so the gap follows RC and not VDD} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=nor_low_slow}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=gate_n_high}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 lab=nor_low_mid}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=nor_low}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=Q}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l13 lab=nor_low}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 lab=gate_n_high}
C {devices/lab_pin.sym} 20 330 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M5 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l17 lab=gate_p_low}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=nor_low}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 lab=VDD}
T {pmos gates, 40 fF, lvt drivers follow VDD less} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l21 lab=gate_p_low}
C {devices/lab_pin.sym} 280 100 0 0 {name=l22 lab=nor_low}
C {devices/lab_pin.sym} 320 130 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 100 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M7 L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l25 lab=gate_n_low}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=gate_p_low}
C {devices/lab_pin.sym} 320 170 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 320 200 0 1 {name=l28 lab=VDD}
T {nmos gates, 160 fF, switch off last} 360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l29 lab=gate_n_low}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 lab=gate_p_low}
C {devices/lab_pin.sym} 320 330 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l33 lab=nor_high_mid}
C {devices/lab_pin.sym} 980 0 0 0 {name=l34 lab=QB}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l37 lab=nor_high_slow}
C {devices/lab_pin.sym} 980 100 0 0 {name=l38 lab=gate_n_low}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l39 lab=nor_high_mid}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l41 lab=nor_high}
C {devices/lab_pin.sym} 980 200 0 0 {name=l42 lab=QB}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l45 lab=nor_high}
C {devices/lab_pin.sym} 980 300 0 0 {name=l46 lab=gate_n_low}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=M13 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l49 lab=gate_p_high}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l50 lab=nor_high}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 100 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l53 lab=gate_p_high}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l54 lab=nor_high}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 200 0 0 {name=M15 L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l57 lab=gate_n_high}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l58 lab=gate_p_high}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 300 0 0 {name=M16 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l61 lab=gate_n_high}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l62 lab=gate_p_high}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M17 L=0.15 W=42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l65 lab=VREFP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=gate_n_low}
C {devices/lab_pin.sym} 20 630 0 1 {name=l67 lab=IN1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l68 lab=VSS}
T {lvt nmos carries the switch, under 65 ohm at 0.55 V in ss at 125 C} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M18 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 1 {name=l69 lab=IN1}
C {devices/lab_pin.sym} 280 600 0 0 {name=l70 lab=gate_p_low}
C {devices/lab_pin.sym} 320 570 0 1 {name=l71 lab=VREFP}
C {devices/lab_pin.sym} 320 600 0 1 {name=l72 lab=VDD}
T {pmos is off below 0.6 V, sized to cancel part of the nmos feedthrough} 360 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M19 L=0.15 W=42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l73 lab=VREFN}
C {devices/lab_pin.sym} -20 800 0 0 {name=l74 lab=gate_n_low}
C {devices/lab_pin.sym} 20 830 0 1 {name=l75 lab=IN2}
C {devices/lab_pin.sym} 20 800 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=M20 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 830 0 1 {name=l77 lab=IN2}
C {devices/lab_pin.sym} 280 800 0 0 {name=l78 lab=gate_p_low}
C {devices/lab_pin.sym} 320 770 0 1 {name=l79 lab=VREFN}
C {devices/lab_pin.sym} 320 800 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M21 L=0.15 W=42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l81 lab=VREFN}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 lab=gate_n_high}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l83 lab=IN1}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=M22 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l85 lab=IN1}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l86 lab=gate_p_high}
C {devices/lab_pin.sym} 320 970 0 1 {name=l87 lab=VREFN}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M23 L=0.15 W=42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l89 lab=VREFP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l90 lab=gate_n_high}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l91 lab=IN2}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M24 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l93 lab=IN2}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l94 lab=gate_p_high}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l95 lab=VREFP}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=M25 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l97 lab=VTH_H}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l98 lab=QB}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l99 lab=VTH}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l100 lab=VSS}
T {threshold switches run on Q and QB directly, so they make before they break and VTH never floats; a floating VTH took the charge of the opening switch, dipped below OUTP and fired the comparator again} 60 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l101 lab=VTH}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l102 lab=Q}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l103 lab=VTH_H}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=M27 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l105 lab=VTH_L}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l106 lab=Q}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l107 lab=VTH}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l109 lab=VTH}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l110 lab=QB}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l111 lab=VTH_L}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l112 lab=VDD}
C {devices/capa.sym} 1000 600 0 0 {name=Cwire1 m=1 value=10f}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l113 lab=gate_n_low}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l114 lab=VSS}
T {estimated wire load} 1040 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 600 0 0 {name=Cwire2 m=1 value=10f}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l115 lab=gate_n_high}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l116 lab=VSS}
T {estimated wire load} 1240 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 600 0 0 {name=Cwire3 m=1 value=5f}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l117 lab=gate_p_low}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l118 lab=VSS}
T {estimated wire load} 1440 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 600 0 0 {name=Cwire4 m=1 value=5f}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l119 lab=gate_p_high}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l120 lab=VSS}
T {estimated wire load} 1640 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 900 0 0 {name=Cwire5 m=1 value=10f}
C {devices/lab_pin.sym} 1000 870 0 1 {name=l121 lab=VTH}
C {devices/lab_pin.sym} 1000 930 0 1 {name=l122 lab=VSS}
T {estimated wire load} 1040 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l200 lab=VTH}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l201 lab=VSS}
T {holds VTH against the comparator's kickback, about 0.2 pF} 1240 890 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 450 0 0 {name=RSLOWLOW W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 420 0 1 {name=l202 lab=nor_low}
C {devices/lab_pin.sym} 0 480 0 1 {name=l203 lab=nor_low_slow}
C {devices/lab_pin.sym} -20 450 0 0 {name=l204 lab=VSS}
T {about 6.7 kohm into the nor gate load} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 450 0 0 {name=RSLOWHIGH W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 420 0 1 {name=l205 lab=nor_high}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l206 lab=nor_high_slow}
C {devices/lab_pin.sym} 980 450 0 0 {name=l207 lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -400 -160 0 0 {name=p3 lab=Q}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=QB}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=CLKOUT}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=gated}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {enable gate, light load on the comparator} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=gated}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=gated}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=stack}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {series pair at twice the unit width} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l13 lab=stack}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l17 lab=gated}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 lab=pass}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 lab=VSS}
T {always on, delay of one inverter} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=M6 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 1 {name=l21 lab=pass}
C {devices/lab_pin.sym} 280 100 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 320 70 0 1 {name=l23 lab=gated}
C {devices/lab_pin.sym} 320 100 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M7 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l25 lab=true}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=gated}
C {devices/lab_pin.sym} 320 170 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 320 200 0 1 {name=l28 lab=VDD}
T {fanout of four to the drivers} 360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l29 lab=true}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 lab=gated}
C {devices/lab_pin.sym} 320 330 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M9 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l33 lab=Q}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 lab=pass}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l36 lab=VDD}
T {sized for 250 fF of switch and chopper gates} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l37 lab=Q}
C {devices/lab_pin.sym} 580 100 0 0 {name=l38 lab=pass}
C {devices/lab_pin.sym} 620 130 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M11 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l41 lab=QB}
C {devices/lab_pin.sym} 580 200 0 0 {name=l42 lab=true}
C {devices/lab_pin.sym} 620 170 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 620 200 0 1 {name=l44 lab=VDD}
T {same as the Q driver} 660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l45 lab=QB}
C {devices/lab_pin.sym} 580 300 0 0 {name=l46 lab=true}
C {devices/lab_pin.sym} 620 330 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M13 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l49 lab=clock_bar}
C {devices/lab_pin.sym} 880 0 0 0 {name=l50 lab=Q}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l52 lab=VDD}
T {small tap on Q, so CLKOUT keeps the duty of Q} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l53 lab=clock_bar}
C {devices/lab_pin.sym} 880 100 0 0 {name=l54 lab=Q}
C {devices/lab_pin.sym} 920 130 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 920 100 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M15 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l57 lab=CLKOUT}
C {devices/lab_pin.sym} 880 200 0 0 {name=l58 lab=clock_bar}
C {devices/lab_pin.sym} 920 170 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 920 200 0 1 {name=l60 lab=VDD}
T {drives 50 fF and a clkbuf_4 input} 960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M16 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l61 lab=CLKOUT}
C {devices/lab_pin.sym} 880 300 0 0 {name=l62 lab=clock_bar}
C {devices/lab_pin.sym} 920 330 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 920 300 0 1 {name=l64 lab=VSS}
C {devices/capa.sym} 0 500 0 0 {name=Cwire1 m=1 value=5f}
C {devices/lab_pin.sym} 0 470 0 1 {name=l65 lab=gated}
C {devices/lab_pin.sym} 0 530 0 1 {name=l66 lab=VSS}
T {estimated wire load} 40 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 500 0 0 {name=Cwire2 m=1 value=3f}
C {devices/lab_pin.sym} 200 470 0 1 {name=l67 lab=pass}
C {devices/lab_pin.sym} 200 530 0 1 {name=l68 lab=VSS}
T {estimated wire load} 240 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 500 0 0 {name=Cwire3 m=1 value=3f}
C {devices/lab_pin.sym} 400 470 0 1 {name=l69 lab=true}
C {devices/lab_pin.sym} 400 530 0 1 {name=l70 lab=VSS}
T {estimated wire load} 440 490 0 0 0.2 0.2 {}

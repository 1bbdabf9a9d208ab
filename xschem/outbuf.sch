v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=IB}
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
T {nand of Q and the held start, a light tap on Q} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l53 lab=clock_bar}
C {devices/lab_pin.sym} 880 100 0 0 {name=l54 lab=Q}
C {devices/lab_pin.sym} 920 130 0 1 {name=l55 lab=nand_mid}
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

C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MGATEP L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l72 lab=ready_sync}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l73 lab=clock_bar}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MGATEN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l75 lab=nand_mid}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l76 lab=ready_sync}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l78 lab=VSS}
T {series pair at twice the unit width} 1260 90 0 0 0.2 0.2 {}
T {start timer: IB/20 into 0.8 pF, about 1.8 us to the trip at 27 C} 1500 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MTD L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l80 lab=IB}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l81 lab=IB}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 100 0 0 {name=MTS L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l84 lab=IB}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l85 lab=timer}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l86 lab=VDD}
T {one twentieth of IB_START} 1560 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MTR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l87 lab=timer}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l88 lab=enb}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l90 lab=VSS}
T {empties the timer while disabled} 1560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 320 0 0 {name=CT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l91 lab=timer}
C {devices/lab_pin.sym} 1500 350 0 0 {name=l92 lab=VSS}
T {timer capacitor} 1540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 450 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l94 lab=EN}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l95 lab=enb}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 550 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l97 lab=enb}
C {devices/lab_pin.sym} 1480 550 0 0 {name=l98 lab=EN}
C {devices/lab_pin.sym} 1520 580 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l100 lab=VSS}
T {schmitt trigger, the timer ramps at 0.5 V/us} 1800 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l102 lab=timer}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l103 lab=schmitt_p}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l105 lab=schmitt_p}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l106 lab=timer}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l107 lab=schmitt}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l109 lab=schmitt_p}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l110 lab=schmitt}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MS4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l113 lab=schmitt}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l114 lab=timer}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l115 lab=schmitt_n}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MS5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l117 lab=schmitt_n}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l118 lab=timer}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MS6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l122 lab=schmitt}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l123 lab=schmitt_n}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MRP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l126 lab=schmitt}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l127 lab=ready}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MRN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l129 lab=ready}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l130 lab=schmitt}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l132 lab=VSS}
T {master latch, open while Q is high} 2100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MMN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l133 lab=master}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l134 lab=Q}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l135 lab=ready}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=MMP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l137 lab=master}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l138 lab=QB}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l139 lab=ready}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=MMIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l142 lab=master}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l143 lab=master_bar}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MMIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l145 lab=master_bar}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l146 lab=master}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MMKP L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l150 lab=master_bar}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l151 lab=master}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l152 lab=VDD}
T {weak keeper, the gate overrides it at ss and -40 C} 2160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=MMKN L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l153 lab=master}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l154 lab=master_bar}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MMR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l157 lab=master}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l158 lab=enb}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l160 lab=VSS}
T {cleared while disabled} 2160 590 0 0 0.2 0.2 {}
T {slave latch, open while Q is low, so the release waits for a low phase} 2400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MSN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l161 lab=slave}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l162 lab=QB}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l163 lab=master_bar}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=MSP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l165 lab=slave}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l166 lab=Q}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l167 lab=master_bar}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MSIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l170 lab=slave}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l171 lab=ready_sync}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MSIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l173 lab=ready_sync}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l174 lab=slave}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=MSKP L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l178 lab=ready_sync}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l179 lab=slave}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=MSKN L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l181 lab=slave}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l182 lab=ready_sync}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MSR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l185 lab=slave}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l186 lab=EN}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l188 lab=VDD}
T {set while disabled} 2460 590 0 0 0.2 0.2 {}

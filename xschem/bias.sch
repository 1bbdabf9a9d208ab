v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=IBIAS}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -600 -360 0 0 {name=p3 lab=IB_OTA}
C {devices/opin.sym} -600 -340 0 0 {name=p4 lab=IB_CMP}
C {devices/opin.sym} -600 -320 0 0 {name=p5 lab=IB_LDO}
C {devices/opin.sym} -600 -300 0 0 {name=p6 lab=IB_PTAT}
C {devices/opin.sym} -600 -290 0 0 {name=p9 lab=IB_START}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=VSS}
T {self-cascode mirror, long bottom device in triode} -200 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=MT0 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l2 lab=NB0}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l4 lab=VSS}
T {top W/L 12, 12x bottom, stays in saturation} -140 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -150 0 0 {name=MB0 L=3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -180 0 1 {name=l5 lab=NB0}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l6 lab=NS0}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l8 lab=VSS}
T {bottom W/L 1, small gate area for a fast start} -140 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=ME0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l9 lab=NS0}
C {devices/lab_pin.sym} -180 30 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -220 0 0 0 {name=l11 lab=EN}
C {devices/lab_pin.sym} -180 0 0 1 {name=l12 lab=VSS}
T {enable switch, 10 mV drop} -140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MT1 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l13 lab=IB_OTA}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l14 lab=NB1}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l15 lab=IBIAS}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=MB1 L=3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l17 lab=NB1}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l18 lab=NS1}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l19 lab=IBIAS}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=ME1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l21 lab=NS1}
C {devices/lab_pin.sym} 120 30 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 80 0 0 0 {name=l23 lab=EN}
C {devices/lab_pin.sym} 120 0 0 1 {name=l24 lab=VSS}
C {devices/capa.sym} 220 -300 0 0 {name=Cwire1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l25 lab=IB_OTA}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l26 lab=VSS}
T {estimated wire load} 260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 -300 0 0 {name=MT2 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -330 0 1 {name=l27 lab=IB_CMP}
C {devices/lab_pin.sym} 370 -270 0 1 {name=l28 lab=NB2}
C {devices/lab_pin.sym} 330 -300 0 0 {name=l29 lab=IBIAS}
C {devices/lab_pin.sym} 370 -300 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 -150 0 0 {name=MB2 L=3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -180 0 1 {name=l31 lab=NB2}
C {devices/lab_pin.sym} 370 -120 0 1 {name=l32 lab=NS2}
C {devices/lab_pin.sym} 330 -150 0 0 {name=l33 lab=IBIAS}
C {devices/lab_pin.sym} 370 -150 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 0 0 0 {name=ME2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -30 0 1 {name=l35 lab=NS2}
C {devices/lab_pin.sym} 370 30 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 330 0 0 0 {name=l37 lab=EN}
C {devices/lab_pin.sym} 370 0 0 1 {name=l38 lab=VSS}
C {devices/capa.sym} 470 -300 0 0 {name=Cwire2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 470 -330 0 1 {name=l39 lab=IB_CMP}
C {devices/lab_pin.sym} 470 -270 0 1 {name=l40 lab=VSS}
T {estimated wire load} 510 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MT3 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l41 lab=IB_LDO}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l42 lab=NB3}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l43 lab=IBIAS}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MB3 L=3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l45 lab=NB3}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l46 lab=NS3}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l47 lab=IBIAS}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=ME3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l49 lab=NS3}
C {devices/lab_pin.sym} 620 30 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l51 lab=EN}
C {devices/lab_pin.sym} 620 0 0 1 {name=l52 lab=VSS}
C {devices/capa.sym} 720 -300 0 0 {name=Cwire3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l53 lab=IB_LDO}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l54 lab=VSS}
T {estimated wire load} 760 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 -300 0 0 {name=MT4 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -330 0 1 {name=l55 lab=IB_PTAT}
C {devices/lab_pin.sym} 870 -270 0 1 {name=l56 lab=NB4}
C {devices/lab_pin.sym} 830 -300 0 0 {name=l57 lab=IBIAS}
C {devices/lab_pin.sym} 870 -300 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 -150 0 0 {name=MB4 L=3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -180 0 1 {name=l59 lab=NB4}
C {devices/lab_pin.sym} 870 -120 0 1 {name=l60 lab=NS4}
C {devices/lab_pin.sym} 830 -150 0 0 {name=l61 lab=IBIAS}
C {devices/lab_pin.sym} 870 -150 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 0 0 0 {name=ME4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -30 0 1 {name=l63 lab=NS4}
C {devices/lab_pin.sym} 870 30 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 830 0 0 0 {name=l65 lab=EN}
C {devices/lab_pin.sym} 870 0 0 1 {name=l66 lab=VSS}
C {devices/capa.sym} 970 -300 0 0 {name=Cwire4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 970 -330 0 1 {name=l67 lab=IB_PTAT}
C {devices/lab_pin.sym} 970 -270 0 1 {name=l68 lab=VSS}
T {estimated wire load} 1010 -320 0 0 0.2 0.2 {}
T {copies of the input branch, 1:1} 100 -380 0 0 0.2 0.2 {}
T {enable inverter} -200 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 200 0 0 {name=MP9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 230 0 1 {name=l69 lab=ENB}
C {devices/lab_pin.sym} -180 170 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} -220 200 0 0 {name=l71 lab=EN}
C {devices/lab_pin.sym} -180 200 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 330 0 0 {name=MN9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 300 0 1 {name=l73 lab=ENB}
C {devices/lab_pin.sym} -180 360 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} -220 330 0 0 {name=l75 lab=EN}
C {devices/lab_pin.sym} -180 330 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MN10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l77 lab=IBIAS}
C {devices/lab_pin.sym} 120 230 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 80 200 0 0 {name=l79 lab=ENB}
C {devices/lab_pin.sym} 120 200 0 1 {name=l80 lab=VSS}
T {takes the bench current at 20 mV while disabled, so every gate is off} 160 180 0 0 0.2 0.2 {}
C {devices/capa.sym} -450 -300 0 0 {name=Cwire5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -450 -330 0 1 {name=l81 lab=IBIAS}
C {devices/lab_pin.sym} -450 -270 0 1 {name=l82 lab=VSS}
T {estimated wire load} -410 -320 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=MT5 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l83 lab=IB_START}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l84 lab=IBIAS}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l85 lab=NB5}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -150 0 0 {name=MB5 L=3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l87 lab=NB5}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l88 lab=IBIAS}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l89 lab=NS5}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=ME5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l91 lab=NS5}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l92 lab=EN}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l94 lab=VSS}
T {start timer leg, 1:1} 1100 -380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 -300 0 0 {name=Cwire6 m=1 value=10f}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l95 lab=IB_START}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l96 lab=VSS}
T {estimated wire load} 1340 -310 0 0 0.2 0.2 {}

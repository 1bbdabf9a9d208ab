v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -600 0 0 {name=p1 lab=VREFP}
C {devices/opin.sym} -900 -580 0 0 {name=p2 lab=VTOP}
C {devices/ipin.sym} -900 -560 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -900 -540 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} -900 -520 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -900 -500 0 0 {name=p6 lab=VSS}
T {bias from IB} -900 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -400 0 0 {name=MB1 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -880 -370 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} -880 -430 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -920 -400 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} -880 -400 0 1 {name=l4 lab=VDD}
T {lvt diode, pin stays near VDD - 0.7 V at ss_cold} -840 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -250 0 0 {name=MB2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -880 -220 0 1 {name=l5 lab=VBN}
C {devices/lab_pin.sym} -880 -280 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -920 -250 0 0 {name=l7 lab=IB}
C {devices/lab_pin.sym} -880 -250 0 1 {name=l8 lab=VDD}
T {2.5 uA} -840 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -100 0 0 {name=MB3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -130 0 1 {name=l9 lab=VBN}
C {devices/lab_pin.sym} -880 -70 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -920 -100 0 0 {name=l11 lab=VBN}
C {devices/lab_pin.sym} -880 -100 0 1 {name=l12 lab=VSS}
C {devices/capa.sym} -780 -400 0 0 {name=Cwire1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -780 -430 0 1 {name=l13 lab=IB}
C {devices/lab_pin.sym} -780 -370 0 1 {name=l14 lab=VSS}
T {estimated wire load} -740 -420 0 0 0.2 0.2 {}
T {level shift} -500 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -400 0 0 {name=MF1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -370 0 1 {name=l15 lab=SR}
C {devices/lab_pin.sym} -480 -430 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} -520 -400 0 0 {name=l17 lab=IB}
C {devices/lab_pin.sym} -480 -400 0 1 {name=l18 lab=VDD}
T {1.25 uA each} -440 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -250 0 0 {name=MF2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -220 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -480 -280 0 1 {name=l20 lab=SR}
C {devices/lab_pin.sym} -520 -250 0 0 {name=l21 lab=VREFP}
C {devices/lab_pin.sym} -480 -250 0 1 {name=l22 lab=SR}
T {source follower lifts 0.55 V to the nmos pair, W/L 4 so the tail keeps its headroom at fs and 125 C} -440 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 -400 0 0 {name=MF3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -230 -370 0 1 {name=l23 lab=SF}
C {devices/lab_pin.sym} -230 -430 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} -270 -400 0 0 {name=l25 lab=IB}
C {devices/lab_pin.sym} -230 -400 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 -250 0 0 {name=MF4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -230 -220 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -230 -280 0 1 {name=l28 lab=SF}
C {devices/lab_pin.sym} -270 -250 0 0 {name=l29 lab=FB}
C {devices/lab_pin.sym} -230 -250 0 1 {name=l30 lab=SF}
T {error amplifier} 100 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=ML1 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l31 lab=LD}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l33 lab=LD}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l34 lab=VDD}
T {long load, its offset stays put across the supply at 125 C} 160 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=ML2 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l35 lab=GP}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l37 lab=LD}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l38 lab=VDD}
T {output reaches VDD - 0.1 V, so the pass gate can shut at 1.98 V} 360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -250 0 0 {name=MI1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l39 lab=LD}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l40 lab=TL}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l41 lab=SF}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l42 lab=VSS}
T {strong inversion, lower gm per uA for phase margin at the same slew} 160 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -250 0 0 {name=MI2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l43 lab=GP}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l44 lab=TL}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l45 lab=SR}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MTL L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l47 lab=TL}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l49 lab=VBN}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l50 lab=VSS}
T {5 uA tail} 260 -120 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 -250 0 0 {name=Cwire2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l51 lab=GP}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l52 lab=VSS}
T {estimated wire load} 460 -270 0 0 0.2 0.2 {}
T {pass device and feedback} 700 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=MP L=2 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l53 lab=VTOP}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l55 lab=GP}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l56 lab=VDD}
T {W/L 40 at L = 2, so the gate it needs at 125 C does not follow VDD} 760 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -400 0 0 {name=CM model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l57 lab=VTOP}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l58 lab=zero}
T {miller, about 1 pF, sets the start slew} 940 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -400 0 0 {name=CO model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=l59 lab=VTOP}
C {devices/lab_pin.sym} 1100 -370 0 1 {name=l60 lab=VSS}
T {output decoupling, about 4 pF} 1140 -420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1250 -400 0 0 {name=Cwire3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1250 -430 0 1 {name=l61 lab=VTOP}
C {devices/lab_pin.sym} 1250 -370 0 1 {name=l62 lab=VSS}
T {estimated wire load} 1290 -420 0 0 0.2 0.2 {}
T {30 equal units and a half one at the top, tap at 11, VTOP = 30.5/11 x VREFP} 700 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -200 0 0 {name=RD1 W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l63 lab=VTOP}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l64 lab=D1}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l65 lab=VSS}
T {half unit: VTOP 1.525 V, for headroom at 1.62 V and a lower g_N} 740 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 -200 0 0 {name=RD2 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -230 0 1 {name=l66 lab=D1}
C {devices/lab_pin.sym} 780 -170 0 1 {name=l67 lab=D2}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 860 -200 0 0 {name=RD3 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 860 -230 0 1 {name=l69 lab=D2}
C {devices/lab_pin.sym} 860 -170 0 1 {name=l70 lab=D3}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 940 -200 0 0 {name=RD4 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 -230 0 1 {name=l72 lab=D3}
C {devices/lab_pin.sym} 940 -170 0 1 {name=l73 lab=D4}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1020 -200 0 0 {name=RD5 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l75 lab=D4}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l76 lab=D5}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 -200 0 0 {name=RD6 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -230 0 1 {name=l78 lab=D5}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=l79 lab=D6}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1180 -200 0 0 {name=RD7 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 -230 0 1 {name=l81 lab=D6}
C {devices/lab_pin.sym} 1180 -170 0 1 {name=l82 lab=D7}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 -200 0 0 {name=RD8 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l84 lab=D7}
C {devices/lab_pin.sym} 1260 -170 0 1 {name=l85 lab=D8}
C {devices/lab_pin.sym} 1240 -200 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1340 -200 0 0 {name=RD9 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 -230 0 1 {name=l87 lab=D8}
C {devices/lab_pin.sym} 1340 -170 0 1 {name=l88 lab=D9}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 -200 0 0 {name=RD10 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l90 lab=D9}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l91 lab=D10}
C {devices/lab_pin.sym} 1400 -200 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -200 0 0 {name=RD11 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -230 0 1 {name=l93 lab=D10}
C {devices/lab_pin.sym} 1500 -170 0 1 {name=l94 lab=D11}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1580 -200 0 0 {name=RD12 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1580 -230 0 1 {name=l96 lab=D11}
C {devices/lab_pin.sym} 1580 -170 0 1 {name=l97 lab=D12}
C {devices/lab_pin.sym} 1560 -200 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1660 -200 0 0 {name=RD13 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1660 -230 0 1 {name=l99 lab=D12}
C {devices/lab_pin.sym} 1660 -170 0 1 {name=l100 lab=D13}
C {devices/lab_pin.sym} 1640 -200 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1740 -200 0 0 {name=RD14 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 -230 0 1 {name=l102 lab=D13}
C {devices/lab_pin.sym} 1740 -170 0 1 {name=l103 lab=D14}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1820 -200 0 0 {name=RD15 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l105 lab=D14}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l106 lab=D15}
C {devices/lab_pin.sym} 1800 -200 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1900 -200 0 0 {name=RD16 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -230 0 1 {name=l108 lab=D15}
C {devices/lab_pin.sym} 1900 -170 0 1 {name=l109 lab=D16}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -80 0 0 {name=RD17 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -110 0 1 {name=l111 lab=D16}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l112 lab=D17}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 -80 0 0 {name=RD18 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -110 0 1 {name=l114 lab=D17}
C {devices/lab_pin.sym} 780 -50 0 1 {name=l115 lab=D18}
C {devices/lab_pin.sym} 760 -80 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 860 -80 0 0 {name=RD19 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 860 -110 0 1 {name=l117 lab=D18}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l118 lab=D19}
C {devices/lab_pin.sym} 840 -80 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 940 -80 0 0 {name=RD20 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 -110 0 1 {name=l120 lab=D19}
C {devices/lab_pin.sym} 940 -50 0 1 {name=l121 lab=FB}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1020 -80 0 0 {name=RD21 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l123 lab=FB}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l124 lab=D21}
C {devices/lab_pin.sym} 1000 -80 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 -80 0 0 {name=RD22 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -110 0 1 {name=l126 lab=D21}
C {devices/lab_pin.sym} 1100 -50 0 1 {name=l127 lab=D22}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1180 -80 0 0 {name=RD23 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 -110 0 1 {name=l129 lab=D22}
C {devices/lab_pin.sym} 1180 -50 0 1 {name=l130 lab=D23}
C {devices/lab_pin.sym} 1160 -80 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 -80 0 0 {name=RD24 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -110 0 1 {name=l132 lab=D23}
C {devices/lab_pin.sym} 1260 -50 0 1 {name=l133 lab=D24}
C {devices/lab_pin.sym} 1240 -80 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1340 -80 0 0 {name=RD25 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 -110 0 1 {name=l135 lab=D24}
C {devices/lab_pin.sym} 1340 -50 0 1 {name=l136 lab=D25}
C {devices/lab_pin.sym} 1320 -80 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 -80 0 0 {name=RD26 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l138 lab=D25}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l139 lab=D26}
C {devices/lab_pin.sym} 1400 -80 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -80 0 0 {name=RD27 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -110 0 1 {name=l141 lab=D26}
C {devices/lab_pin.sym} 1500 -50 0 1 {name=l142 lab=D27}
C {devices/lab_pin.sym} 1480 -80 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1580 -80 0 0 {name=RD28 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1580 -110 0 1 {name=l144 lab=D27}
C {devices/lab_pin.sym} 1580 -50 0 1 {name=l145 lab=D28}
C {devices/lab_pin.sym} 1560 -80 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1660 -80 0 0 {name=RD29 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1660 -110 0 1 {name=l147 lab=D28}
C {devices/lab_pin.sym} 1660 -50 0 1 {name=l148 lab=D29}
C {devices/lab_pin.sym} 1640 -80 0 0 {name=l149 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1740 -80 0 0 {name=RD30 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 -110 0 1 {name=l150 lab=D29}
C {devices/lab_pin.sym} 1740 -50 0 1 {name=l151 lab=D30}
C {devices/lab_pin.sym} 1720 -80 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1820 -80 0 0 {name=RD31 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=l153 lab=D30}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 1800 -80 0 0 {name=l155 lab=VSS}
C {devices/capa.sym} 1250 100 0 0 {name=Cwire4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1250 70 0 1 {name=l156 lab=FB}
C {devices/lab_pin.sym} 1250 130 0 1 {name=l157 lab=VSS}
T {estimated wire load} 1290 80 0 0 0.2 0.2 {}
T {enable} -500 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 100 0 0 {name=ME1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 130 0 1 {name=l158 lab=ENB}
C {devices/lab_pin.sym} -480 70 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} -520 100 0 0 {name=l160 lab=EN}
C {devices/lab_pin.sym} -480 100 0 1 {name=l161 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -500 250 0 0 {name=ME2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 220 0 1 {name=l162 lab=ENB}
C {devices/lab_pin.sym} -480 280 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} -520 250 0 0 {name=l164 lab=EN}
C {devices/lab_pin.sym} -480 250 0 1 {name=l165 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -250 100 0 0 {name=ME3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 130 0 1 {name=l166 lab=GP}
C {devices/lab_pin.sym} -230 70 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} -270 100 0 0 {name=l168 lab=EN}
C {devices/lab_pin.sym} -230 100 0 1 {name=l169 lab=VDD}
T {pass off while disabled} -190 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 250 0 0 {name=ME4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 220 0 1 {name=l170 lab=VTOP}
C {devices/lab_pin.sym} -230 280 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} -270 250 0 0 {name=l172 lab=ENB}
C {devices/lab_pin.sym} -230 250 0 1 {name=l173 lab=VSS}
T {discharges the string top} -190 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=ME5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l174 lab=VBN}
C {devices/lab_pin.sym} 20 280 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} -20 250 0 0 {name=l176 lab=ENB}
C {devices/lab_pin.sym} 20 250 0 1 {name=l177 lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 900 -250 0 0 {name=RZ W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -280 0 1 {name=l178 lab=zero}
C {devices/lab_pin.sym} 900 -220 0 1 {name=l179 lab=GP}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l180 lab=VSS}
T {about 33 kohm nulling resistor, a zero for the large pass gate} 940 -270 0 0 0.2 0.2 {}

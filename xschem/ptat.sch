v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -900 -600 0 0 {name=p1 lab=IP_OUT}
C {devices/ipin.sym} -900 -580 0 0 {name=p2 lab=IB}
C {devices/ipin.sym} -900 -560 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -900 -540 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -900 -520 0 0 {name=p5 lab=VSS}
T {bias from IB} -900 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -400 0 0 {name=MB1 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -880 -370 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} -880 -430 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -920 -400 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} -880 -400 0 1 {name=l4 lab=VDD}
T {lvt diode, pin stays near VDD - 0.7 V at ss_cold} -840 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -250 0 0 {name=MB2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -880 -220 0 1 {name=l5 lab=VBN}
C {devices/lab_pin.sym} -880 -280 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -920 -250 0 0 {name=l7 lab=IB}
C {devices/lab_pin.sym} -880 -250 0 1 {name=l8 lab=VDD}
T {5 uA} -840 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -100 0 0 {name=MB3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -130 0 1 {name=l9 lab=VBN}
C {devices/lab_pin.sym} -880 -70 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -920 -100 0 0 {name=l11 lab=VBN}
C {devices/lab_pin.sym} -880 -100 0 1 {name=l12 lab=VSS}
C {devices/capa.sym} -780 -400 0 0 {name=Cwire1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -780 -430 0 1 {name=l13 lab=IB}
C {devices/lab_pin.sym} -780 -370 0 1 {name=l14 lab=VSS}
T {estimated wire load} -740 -420 0 0 0.2 0.2 {}
T {core} -500 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -400 0 0 {name=MA L=12 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -370 0 1 {name=l15 lab=VA}
C {devices/lab_pin.sym} -480 -430 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} -520 -400 0 0 {name=l17 lab=PG}
C {devices/lab_pin.sym} -480 -400 0 1 {name=l18 lab=VDD}
T {long for mirror matching} -440 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -400 0 0 {name=MBB L=12 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -370 0 1 {name=l19 lab=VB}
C {devices/lab_pin.sym} -280 -430 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l21 lab=PG}
C {devices/lab_pin.sym} -280 -400 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} -480 -250 0 0 {name=RSA W=2 L=121.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -480 -280 0 1 {name=l23 lab=VA}
C {devices/lab_pin.sym} -480 -220 0 1 {name=l24 lab=E1}
C {devices/lab_pin.sym} -500 -250 0 0 {name=l25 lab=VSS}
T {level shift, 0.1 V at 27 C, lifts the amplifier input above VBE. kept small, since it multiplies the mismatch of the branch sources} -440 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -280 -250 0 0 {name=RSB W=2 L=121.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -280 -280 0 1 {name=l26 lab=VB}
C {devices/lab_pin.sym} -280 -220 0 1 {name=l27 lab=VR}
C {devices/lab_pin.sym} -300 -250 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -280 -130 0 0 {name=RP W=4 L=201.83 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -280 -160 0 1 {name=l29 lab=VR}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l30 lab=E8}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l31 lab=VSS}
T {R_P 16.5 kohm, same width and length rule as the dac6 string} -240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} -500 -20 0 0 {name=Q0 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 -50 0 1 {name=l32 lab=E1}
C {devices/lab_pin.sym} -520 -20 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} -480 10 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} -350 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -330 -30 0 1 {name=l35 lab=E8}
C {devices/lab_pin.sym} -370 0 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} -330 30 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} -250 0 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -230 -30 0 1 {name=l38 lab=E8}
C {devices/lab_pin.sym} -270 0 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} -230 30 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} -150 0 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -130 -30 0 1 {name=l41 lab=E8}
C {devices/lab_pin.sym} -170 0 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} -130 30 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} -50 0 0 0 {name=Q4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -30 -30 0 1 {name=l44 lab=E8}
C {devices/lab_pin.sym} -70 0 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} -30 30 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 50 0 0 0 {name=Q5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 70 -30 0 1 {name=l47 lab=E8}
C {devices/lab_pin.sym} 30 0 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 70 30 0 1 {name=l49 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 150 0 0 0 {name=Q6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 170 -30 0 1 {name=l50 lab=E8}
C {devices/lab_pin.sym} 130 0 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 170 30 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 250 0 0 0 {name=Q7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l53 lab=E8}
C {devices/lab_pin.sym} 230 0 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 270 30 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 350 0 0 0 {name=Q8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 370 -30 0 1 {name=l56 lab=E8}
C {devices/lab_pin.sym} 330 0 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 370 30 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 450 0 0 0 {name=Q9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l167 lab=E8}
C {devices/lab_pin.sym} 430 0 0 0 {name=l168 lab=VSS}
C {devices/lab_pin.sym} 470 30 0 1 {name=l169 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 550 0 0 0 {name=Q10 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 570 -30 0 1 {name=l170 lab=E8}
C {devices/lab_pin.sym} 530 0 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 570 30 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 650 0 0 0 {name=Q11 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 670 -30 0 1 {name=l173 lab=E8}
C {devices/lab_pin.sym} 630 0 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 670 30 0 1 {name=l175 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 750 0 0 0 {name=Q12 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l176 lab=E8}
C {devices/lab_pin.sym} 730 0 0 0 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 770 30 0 1 {name=l178 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 850 0 0 0 {name=Q13 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 870 -30 0 1 {name=l179 lab=E8}
C {devices/lab_pin.sym} 830 0 0 0 {name=l180 lab=VSS}
C {devices/lab_pin.sym} 870 30 0 1 {name=l181 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 950 0 0 0 {name=Q14 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 970 -30 0 1 {name=l182 lab=E8}
C {devices/lab_pin.sym} 930 0 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 970 30 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1050 0 0 0 {name=Q15 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -30 0 1 {name=l185 lab=E8}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 1070 30 0 1 {name=l187 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1150 0 0 0 {name=Q16 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -30 0 1 {name=l188 lab=E8}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 1170 30 0 1 {name=l190 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1250 0 0 0 {name=Q17 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l191 lab=E8}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l192 lab=VSS}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l193 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1350 0 0 0 {name=Q18 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -30 0 1 {name=l194 lab=E8}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 1370 30 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1450 0 0 0 {name=Q19 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -30 0 1 {name=l197 lab=E8}
C {devices/lab_pin.sym} 1430 0 0 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 1470 30 0 1 {name=l199 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1550 0 0 0 {name=Q20 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -30 0 1 {name=l200 lab=E8}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 1570 30 0 1 {name=l202 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1650 0 0 0 {name=Q21 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -30 0 1 {name=l203 lab=E8}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l204 lab=VSS}
C {devices/lab_pin.sym} 1670 30 0 1 {name=l205 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1750 0 0 0 {name=Q22 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -30 0 1 {name=l206 lab=E8}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1770 30 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1850 0 0 0 {name=Q23 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -30 0 1 {name=l209 lab=E8}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 1870 30 0 1 {name=l211 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1950 0 0 0 {name=Q24 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1970 -30 0 1 {name=l212 lab=E8}
C {devices/lab_pin.sym} 1930 0 0 0 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 1970 30 0 1 {name=l214 lab=VSS}
T {24 unit emitters against one, so that offsets weigh less against VT ln 24} -350 50 0 0 0.2 0.2 {}
C {devices/capa.sym} -620 -250 0 0 {name=Cwire2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -620 -280 0 1 {name=l59 lab=VA}
C {devices/lab_pin.sym} -620 -220 0 1 {name=l60 lab=VSS}
T {estimated wire load} -580 -270 0 0 0.2 0.2 {}
C {devices/capa.sym} -620 -130 0 0 {name=Cwire3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -620 -160 0 1 {name=l61 lab=VB}
C {devices/lab_pin.sym} -620 -100 0 1 {name=l62 lab=VSS}
T {estimated wire load} -580 -150 0 0 0.2 0.2 {}
T {error amplifier} 300 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=ML1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l63 lab=LD}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l65 lab=LD}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l66 lab=VDD}
T {same current density as MA, no systematic offset} 360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=ML2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l67 lab=PG}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l69 lab=LD}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -250 0 0 {name=MI1 L=2 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l71 lab=LD}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l72 lab=TL}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l73 lab=VB}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l74 lab=VSS}
T {large pair, offset adds to VT ln 24} 360 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -250 0 0 {name=MI2 L=2 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l75 lab=PG}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l76 lab=TL}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l77 lab=VA}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MTL L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l79 lab=TL}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l81 lab=VBN}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l82 lab=VSS}
T {5 uA tail} 460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -380 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -410 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 700 -350 0 1 {name=l84 lab=PG}
T {dominant pole, 0.8 pF} 740 -400 0 0 0.2 0.2 {}
C {devices/capa.sym} 820 -380 0 0 {name=Cwire4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l85 lab=PG}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l86 lab=VSS}
T {estimated wire load} 860 -400 0 0 0.2 0.2 {}
T {start-up} 300 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MS1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 1 {name=l87 lab=SX}
C {devices/lab_pin.sym} 320 70 0 1 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 280 100 0 0 {name=l89 lab=PG}
C {devices/lab_pin.sym} 320 100 0 1 {name=l90 lab=VDD}
T {quarter copy of the core} 360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MS2 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l91 lab=SX}
C {devices/lab_pin.sym} 320 280 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 280 250 0 0 {name=l93 lab=VBN}
C {devices/lab_pin.sym} 320 250 0 1 {name=l94 lab=VSS}
T {about 0.6 uA, the trip point} 360 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 1 {name=l95 lab=SX}
C {devices/lab_pin.sym} 520 70 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 480 100 0 0 {name=l97 lab=EN}
C {devices/lab_pin.sym} 520 100 0 1 {name=l98 lab=VDD}
T {holds start-up off while disabled} 560 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MS4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 1 {name=l99 lab=SU}
C {devices/lab_pin.sym} 720 70 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 680 100 0 0 {name=l101 lab=SX}
C {devices/lab_pin.sym} 720 100 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=MS5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 1 {name=l103 lab=SU}
C {devices/lab_pin.sym} 720 280 0 1 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 680 250 0 0 {name=l105 lab=SX}
C {devices/lab_pin.sym} 720 250 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MS6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l107 lab=PG}
C {devices/lab_pin.sym} 920 130 0 1 {name=l108 lab=SK}
C {devices/lab_pin.sym} 880 100 0 0 {name=l109 lab=SU}
C {devices/lab_pin.sym} 920 100 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MS7 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l111 lab=SK}
C {devices/lab_pin.sym} 920 280 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 880 250 0 0 {name=l113 lab=VBN}
C {devices/lab_pin.sym} 920 250 0 1 {name=l114 lab=VSS}
T {limits the kick to 20 uA} 960 230 0 0 0.2 0.2 {}
C {devices/capa.sym} 1020 250 0 0 {name=Cwire5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l115 lab=SX}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l116 lab=VSS}
T {estimated wire load} 1060 230 0 0 0.2 0.2 {}
T {output mirror, sinks I_P at IP_OUT} -500 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 380 0 0 {name=MO L=12 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 410 0 1 {name=l117 lab=NO}
C {devices/lab_pin.sym} -480 350 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} -520 380 0 0 {name=l119 lab=PG}
C {devices/lab_pin.sym} -480 380 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -500 530 0 0 {name=MCI L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 500 0 1 {name=l121 lab=NO}
C {devices/lab_pin.sym} -480 560 0 1 {name=l122 lab=ND}
C {devices/lab_pin.sym} -520 530 0 0 {name=l123 lab=VCN}
C {devices/lab_pin.sym} -480 530 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -500 680 0 0 {name=MMI L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 650 0 1 {name=l125 lab=ND}
C {devices/lab_pin.sym} -480 710 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} -520 680 0 0 {name=l127 lab=NO}
C {devices/lab_pin.sym} -480 680 0 1 {name=l128 lab=VSS}
T {wide-swing cascode mirror, 1:1, low overdrive for 0.3 V compliance} -440 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 530 0 0 {name=MCO L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 500 0 1 {name=l129 lab=IP_OUT}
C {devices/lab_pin.sym} -230 560 0 1 {name=l130 lab=NE}
C {devices/lab_pin.sym} -270 530 0 0 {name=l131 lab=VCN}
C {devices/lab_pin.sym} -230 530 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -250 680 0 0 {name=MMO L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 650 0 1 {name=l133 lab=NE}
C {devices/lab_pin.sym} -230 710 0 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} -270 680 0 0 {name=l135 lab=NO}
C {devices/lab_pin.sym} -230 680 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 380 0 0 {name=MC1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l137 lab=VCN}
C {devices/lab_pin.sym} 20 350 0 1 {name=l138 lab=VDD}
C {devices/lab_pin.sym} -20 380 0 0 {name=l139 lab=PG}
C {devices/lab_pin.sym} 20 380 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 530 0 0 {name=MC2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 500 0 1 {name=l141 lab=VCN}
C {devices/lab_pin.sym} 20 560 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} -20 530 0 0 {name=l143 lab=VCN}
C {devices/lab_pin.sym} 20 530 0 1 {name=l144 lab=VSS}
T {cascode gate, VGS plus 0.2 V} 60 510 0 0 0.2 0.2 {}
C {devices/capa.sym} -120 380 0 0 {name=Cwire6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -120 350 0 1 {name=l145 lab=IP_OUT}
C {devices/lab_pin.sym} -120 410 0 1 {name=l146 lab=VSS}
T {estimated wire load} -80 360 0 0 0.2 0.2 {}
T {enable} 300 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=ME1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 530 0 1 {name=l147 lab=ENB}
C {devices/lab_pin.sym} 320 470 0 1 {name=l148 lab=VDD}
C {devices/lab_pin.sym} 280 500 0 0 {name=l149 lab=EN}
C {devices/lab_pin.sym} 320 500 0 1 {name=l150 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=ME2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 620 0 1 {name=l151 lab=ENB}
C {devices/lab_pin.sym} 320 680 0 1 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 280 650 0 0 {name=l153 lab=EN}
C {devices/lab_pin.sym} 320 650 0 1 {name=l154 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=ME3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 530 0 1 {name=l155 lab=PG}
C {devices/lab_pin.sym} 520 470 0 1 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 480 500 0 0 {name=l157 lab=EN}
C {devices/lab_pin.sym} 520 500 0 1 {name=l158 lab=VDD}
T {core off while disabled} 560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 650 0 0 {name=ME4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 620 0 1 {name=l159 lab=NO}
C {devices/lab_pin.sym} 520 680 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 480 650 0 0 {name=l161 lab=ENB}
C {devices/lab_pin.sym} 520 650 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 650 0 0 {name=ME5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 620 0 1 {name=l163 lab=VBN}
C {devices/lab_pin.sym} 720 680 0 1 {name=l164 lab=VSS}
C {devices/lab_pin.sym} 680 650 0 0 {name=l165 lab=ENB}
C {devices/lab_pin.sym} 720 650 0 1 {name=l166 lab=VSS}

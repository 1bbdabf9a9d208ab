v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VREFP}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VREFN}
C {devices/opin.sym} -400 -160 0 0 {name=p3 lab=VTH_H}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=VCMO}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=VTH_L}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R1 W=2.85 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 490 0 1 {name=l1 lab=string1}
C {devices/lab_pin.sym} 0 550 0 1 {name=l2 lab=VREFN}
C {devices/lab_pin.sym} -20 520 0 0 {name=l3 lab=VSS}
T {eight equal units of 4.9k, 10 uA, so the comparator input charge moves the taps little} 40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=R2 W=2.85 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 410 0 1 {name=l4 lab=string2}
C {devices/lab_pin.sym} 0 470 0 1 {name=l5 lab=string1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=R3 W=2.85 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 330 0 1 {name=l7 lab=VTH_L}
C {devices/lab_pin.sym} 0 390 0 1 {name=l8 lab=string2}
C {devices/lab_pin.sym} -20 360 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 280 0 0 {name=R4 W=2.85 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 250 0 1 {name=l10 lab=VCMO}
C {devices/lab_pin.sym} 0 310 0 1 {name=l11 lab=VTH_L}
C {devices/lab_pin.sym} -20 280 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R5 W=2.85 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l13 lab=VTH_H}
C {devices/lab_pin.sym} 0 230 0 1 {name=l14 lab=VCMO}
C {devices/lab_pin.sym} -20 200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=R6 W=2.85 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 90 0 1 {name=l16 lab=string6}
C {devices/lab_pin.sym} 0 150 0 1 {name=l17 lab=VTH_H}
C {devices/lab_pin.sym} -20 120 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 40 0 0 {name=R7 W=2.85 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 10 0 1 {name=l19 lab=string7}
C {devices/lab_pin.sym} 0 70 0 1 {name=l20 lab=string6}
C {devices/lab_pin.sym} -20 40 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -40 0 0 {name=R8 W=2.85 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l22 lab=VREFP}
C {devices/lab_pin.sym} 0 -10 0 1 {name=l23 lab=string7}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l25 lab=VTH_H}
C {devices/lab_pin.sym} 300 30 0 1 {name=l26 lab=VSS}
T {0.5 pF, 5 ns with the tap resistance, settled long before the next crossing} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l27 lab=VCMO}
C {devices/lab_pin.sym} 400 30 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l29 lab=VTH_L}
C {devices/lab_pin.sym} 500 30 0 1 {name=l30 lab=VSS}
C {devices/capa.sym} 300 200 0 0 {name=Cwire1 m=1 value=10f}
C {devices/lab_pin.sym} 300 170 0 1 {name=l31 lab=VTH_H}
C {devices/lab_pin.sym} 300 230 0 1 {name=l32 lab=VSS}
T {estimated wire load} 340 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 200 0 0 {name=Cwire2 m=1 value=10f}
C {devices/lab_pin.sym} 400 170 0 1 {name=l33 lab=VCMO}
C {devices/lab_pin.sym} 400 230 0 1 {name=l34 lab=VSS}
T {estimated wire load} 440 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 200 0 0 {name=Cwire3 m=1 value=10f}
C {devices/lab_pin.sym} 500 170 0 1 {name=l35 lab=VTH_L}
C {devices/lab_pin.sym} 500 230 0 1 {name=l36 lab=VSS}
T {estimated wire load} 540 190 0 0 0.2 0.2 {}

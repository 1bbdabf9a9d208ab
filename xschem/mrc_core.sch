v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=IN1}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=IN2}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=VG1}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=VG2}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=OUT1}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=OUT2}
C {devices/ipin.sym} -400 -80 0 0 {name=p7 lab=VC1}
C {devices/ipin.sym} -400 -60 0 0 {name=p8 lab=VC2}
C {devices/iopin.sym} -400 -40 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 0 0 0 {name=D1 L=10 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} -120 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -80 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -80 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M1 L=10 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l5 lab=VG1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=VC1}
C {devices/lab_pin.sym} 120 30 0 1 {name=l7 lab=IN1}
C {devices/lab_pin.sym} 120 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=10 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=VG2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=VC2}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=IN1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M3 L=10 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l13 lab=VG1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l14 lab=VC2}
C {devices/lab_pin.sym} 520 30 0 1 {name=l15 lab=IN2}
C {devices/lab_pin.sym} 520 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M4 L=10 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l17 lab=VG2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 lab=VC1}
C {devices/lab_pin.sym} 720 30 0 1 {name=l19 lab=IN2}
C {devices/lab_pin.sym} 720 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=D2 L=10 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 920 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 250 0 0 {name=C1a model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 220 0 0 {name=l25 lab=VG1}
C {devices/lab_pin.sym} -100 280 0 0 {name=l26 lab=OUT1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 250 0 0 {name=C1b model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 220 0 0 {name=l27 lab=VG1}
C {devices/lab_pin.sym} 100 280 0 0 {name=l28 lab=OUT1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 250 0 0 {name=C2a model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 220 0 0 {name=l29 lab=VG2}
C {devices/lab_pin.sym} 300 280 0 0 {name=l30 lab=OUT2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 250 0 0 {name=C2b model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 220 0 0 {name=l31 lab=VG2}
C {devices/lab_pin.sym} 500 280 0 0 {name=l32 lab=OUT2}
T {quad, common centroid M1 M4 on VC1, M2 M3 on VC2} -120 -120 0 0 0.3 0.3 {}
T {W 7 keeps narrow-width mobility spread off; L 10 sets G near 30 uS at code 32 and keeps the channel RC near 5 ns} -120 -90 0 0 0.2 0.2 {}
T {dummies, shorted to VSS} -120 60 0 0 0.2 0.2 {}
T {integrating capacitors, two 27 x 27 um units a side, about 3 pF; top plate on the virtual ground, since the bottom plate carries the larger substrate capacitance} -120 170 0 0 0.2 0.2 {}

* mrc-c integrator

.subckt integ IN1 IN2 OUTP OUTN VC1 VC2 VCMO Q QB IB EN VDD VSS
* the capacitors sit between INP and OUTN and between INN and OUTP, so the loop is negative
xcore IN1 IN2 vg1 vg2 OUTN OUTP VC1 VC2 VSS mrc_core
xota vg1 vg2 OUTP OUTN VCMO Q QB IB EN VDD VSS ota_fd
.ends integ

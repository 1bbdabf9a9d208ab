* The cells of bench trim
* mrc_core, extracted by Magic
.subckt mrc_core IN1 IN2 VG1 VG2 OUT1 OUT2 VC1 VC2 VSS
.ends mrc_core
* ota_fd
.subckt ota_fd INP INN OUTP OUTN VCMO Q QB IB EN VDD VSS
.ends ota_fd

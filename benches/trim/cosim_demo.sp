telrix_trim in d_cosim under Verilator against a fixed oscillator frequency
* build the shared object from the project root first:
* tclsh tcl/build_cosim.tcl build/trim_cosim
* then run from the project root: ngspice -b benches/trim/cosim_demo.sp

.param vdd=1.8 fosc=7.9meg

* sources
vclk clk_ref 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
vosc osc 0 pulse(0 {vdd} 0.1u 2n 2n {0.5/fosc - 2n} {1/fosc})
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vrst rst_n 0 pwl(0 0 2u 0 2.002u {vdd})

* search logic
aconvert [en osc rst_n clk_ref] [en_d osc_d rst_n_d clk_ref_d] threshold
.model threshold adc_bridge in_low=0.9 in_high=0.9

atrim [en_d osc_d rst_n_d clk_ref_d]
+ [done_d code5_d code4_d code3_d code2_d code1_d code0_d] trim
.model trim d_cosim simulation="build/trim_cosim/telrix_trim_cosim.so"

adrive [done_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [done code5 code4 code3 code2 code1 code0] levels
.model levels dac_bridge out_low=0 out_high=1.8

* code as a number
bcode code 0 v = (32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2)
+ + 2*v(code1) + v(code0)) / {vdd}

.control
set num_threads=1
save done code
tran 10n 125u
meas tran t_done when v(done)=0.9 rise=1
meas tran code_final find v(code) at=124u
let release_to_done_us = (t_done - 2u) * 1e6
print release_to_done_us
.endc
.end

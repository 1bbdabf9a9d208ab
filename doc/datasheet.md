# Telrix 8 MHz self-calibrating relaxation oscillator

Telrix is a relaxation oscillator for SKY130 that provides the fast system clock of automotive and industrial microcontrollers. At power-up a successive-approximation search sets its 6-bit code against a 1 MHz reference clock, and the oscillator then runs free on 1.62 to 1.98 V from -40 to 125 C.

The specification's limit on the frequency after trim is 7.76 to 8.24 MHz at every corner and mismatch seed. In the run that this datasheet reports, that row is met on the schematic, with 7.903 to 8.058 MHz from the model after trim. The transistors at the chosen code give 7.942 to 8.097 MHz, and their row is met on the schematic. The open items at the end of this datasheet are those of signoff/pending, each with its cause.

A fully differential MRC-C integrator ramps between two thresholds taken from the reference pins. A continuous-time comparator watches the positive integrator output, and at each crossing it reverses, through transmission gates, the reference applied to the MOS resistive circuit and selects the other threshold. The MOS resistive circuit is a Czarnul quad of four nfet_01v8_lvt devices whose conductance is linear in VC1 - VC2. A 6-bit res_high_po string DAC with geometric taps sets VC2, so each code step raises the frequency by a near-constant ratio. A PTAT current down the string makes VC1 - VC2 follow absolute temperature, which offsets much of the fall of the quad's mobility with temperature, and a regulator holds the top of the string at 1.525 V whatever the supply. A chopper inside the OTA turns the OTA's offset into a frequency shift, which the trim removes, instead of a duty-cycle error.

When EN is low the bias is removed, the integrating capacitors are shorted and CLKOUT is held low. After EN rises with VDD within 1.62 to 1.98 V, CLKOUT stays low while the references settle and then starts with a whole pulse at the settled rate. With EN high while VDD ramps, CLKOUT can start below 1.62 V with short periods and pulses, so EN must rise after VDD is in range wherever the first pulses are used.

Every figure here comes from `signoff run signoff/telrix.toml` at commit 4c0aba9, whose verdict was SIGNOFF PASS, and from doc/corners.md, which `make corners` writes. `make datasheet` fills this document from doc/datasheet.in.md.

## Block diagram

```
             VREFP VREFN                                   IBIAS  EN
               |     |                                       |    |
               |     +--> ref_div --VTH_H, VCMO, VTH_L        bias --> IB to every block, IB_START
               |     |                 |                       |
               +-----+--> sw_ref <-----+---- Q, QB <----+     ptat --IP--+
                     |       | IN1 IN2     VTH          |                 |
                     |       v              |           |  dac_ldo --VTOP-+--> dac6 <-- CODE[5:0]
                     |    +--------------+  |           |                        | VC1 VC2
                     |    | integ        |  v           |                        |
                     |    | mrc_core     |-OUTP-> comp -+-> outbuf --> CLKOUT    |
                     |    | ota_fd       |<----------------------------------------+
                     |    +--------------+
                     |
   clk_ref, rst_n, EN --> telrix_trim <-- CLKOUT
                            |
                            +--> CODE[5:0], done
```

| Block | Function |
| --- | --- |
| mrc_core | Czarnul quad in one common-centroid row with a dummy at each end, and the two integrating capacitors of cap_mim_m3_1, about 3 pF a side |
| ota_fd | two-stage Miller OTA with a pfet_01v8_lvt input pair, resistive-sense common-mode feedback, an input and first-stage chopper, and reset switches |
| comp | continuous-time comparator with two preamplifiers and no hysteresis |
| sw_ref | reference gates with break-before-make, and threshold gates |
| ref_div | res_high_po divider with taps at 5/8, 1/2 and 3/8 of the references |
| ptat | PTAT current source of two pnp_05v5 at 1 to 24 with an amplifier-forced loop and start-up |
| dac_ldo | regulator for the string top at 1.525 V |
| dac6 | res_high_po string with a fixed VC1 tap, 64 geometric VC2 taps and a transmission-gate tree |
| bias | IBIAS mirror to every block and to the start timer, gated by EN |
| outbuf | inverter chain to Q, QB and CLKOUT, with the start gate that holds CLKOUT low after EN |

The MRC-C core is drawn in Magic by layout/mrc_core.tcl and checked by `signoff run signoff/mrc_core.toml`. The other cells are schematics.

![Drawn MRC-C core](mrc_core_layout.png)

## Pins

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V | single 1.8 V domain |
| VREFP | in | 0.55 V | upper reference, from a 100 ohm source |
| VREFN | in | 0.15 V | lower reference, from a 100 ohm source |
| IBIAS | in | 10 uA into the pin | bias of the OTA, comparator, regulator and PTAT amplifier |
| EN | in | CMOS | high runs the oscillator, low stops it and holds CLKOUT low. The first pulse is whole and at the settled rate only when EN rises with VDD within 1.62 to 1.98 V |
| CODE[5:0] | in | CMOS | trim code, the frequency rises with the code |
| CLKOUT | out | CMOS | clock, drives 50 fF and a sky130_fd_sc_hd__clkbuf_4 input |

The trim search, telrix_trim, is a separate logic block with these ports.

| Port | Direction | Function |
| --- | --- | --- |
| clk_ref | in | 1 MHz reference clock |
| rst_n | in | reset, low active |
| en | in | the oscillator's EN, which holds the search in reset while it is low |
| osc | in | CLKOUT of the oscillator |
| code[5:0] | out | trim code to CODE[5:0], 32 during reset and the wait |
| done | out | high once the search has ended with a count in every window |

## Operating conditions

| Parameter | Value | Unit |
| --- | --- | --- |
| Supply voltage VDD | 1.62 to 1.98, 1.8 typical | V |
| Temperature | -40 to 125, 27 typical | C |
| VREFP | 0.55 | V |
| VREFN | 0.15 | V |
| Source resistance of each reference, at most | 100 | ohm |
| IBIAS | 10 | uA |
| CLKOUT load capacitance, with a sky130_fd_sc_hd__clkbuf_4 input | 50 | fF |
| Trim reference clock clk_ref | 1 | MHz |

Every row is judged at these corners of process, supply and temperature.

| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |
| --- | --- | --- | --- | --- | --- |
| tt | tt | 1.8 | 27 | typical | typical |
| ss_hot | ss | 1.62 | 125 | high | high |
| ff_cold | ff | 1.98 | -40 | low | low |
| ss_cold | ss | 1.62 | -40 | high | high |

## Electrical characteristics

The values are those of build/signoff/telrix/spec/values.csv, and the status of each row is the one in build/signoff/telrix/spec/table.md. The run of bench BENCH at corner CORNER is the folder build/signoff/telrix/spec/BENCH/CORNER, and at mismatch sample K build/signoff/telrix/spec/BENCH/CORNER_sample_K. Min and Max are the least and greatest value over every corner and sample at which the row is judged. Typ is the value at tt, or the mean of the tt samples for a row judged under mismatch. The benches load CLKOUT with 50 fF and a clkbuf_4 input, feed the references through 100 ohm, and feed IBIAS from a 10 uA source with 10 Mohm of output resistance. Stretch rows are printed and gate nothing.

The Source column says what was simulated.

| Source | Meaning |
| --- | --- |
| OpenROAD flow | the trim logic through the kit's stock OpenROAD flow |
| logic simulation | the trim logic in its own testbench, with no process corner |
| model | the Verilog-A model in ngspice, its parameters fitted from the transistor run of the same corner and seed inside the same bench |
| model against schematic, extracted mrc_core | the model's frequency error against the transistors (schematic, extracted mrc_core) of the same bench, corner and seed |
| schematic, extracted mrc_core | transistors in ngspice, mrc_core from its extracted layout and the other cells from their xschem schematics |

| Parameter | Min | Typ | Max | Unit | Limit | Status | Source | Figure |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Whole oscillator at the set code 32, typical corner | 8.057 | 8.057 | 8.057 | MHz | 7.5 to 8.5 | met on the schematic | schematic, extracted mrc_core | `osc.freq_mhz` |
| Whole oscillator at the code the trim chose, every corner and seed | 7.942 | 7.984 | 8.097 | MHz | 7.76 to 8.24 | met on the schematic | schematic, extracted mrc_core | `trim.freq_tran_mhz` |
| Frequency after trim, every corner and mismatch seed | 7.903 | 7.971 | 8.058 | MHz | 7.76 to 8.24 | met on the schematic | model | `trim.freq_model_mhz` |
| Frequency at code 0, every corner | 3.547 | 4.905 | 6.566 | MHz | at most 7.5 | met on the schematic | schematic, extracted mrc_core | `range.f_code0_mhz` |
| Frequency at code 63, every corner | 9.128 | 12.59 | 16.88 | MHz | at least 8.5 | met on the schematic | schematic, extracted mrc_core | `range.f_code63_mhz` |
| Largest frequency step between adjacent codes, all 64 codes | 1.625 | 1.630 | 1.646 | % | at most 2 | met on the schematic | model | `sweep.step_max_pct` |
| Smallest frequency step between adjacent codes, all 64 codes | 1.488 | 1.512 | 1.558 | % | at least 0 | met on the schematic | model | `sweep.step_min_pct` |
| Duty cycle at the chosen code, every corner and mismatch seed | 49.96 | 50.05 | 50.13 | % | 47 to 53 | met on the schematic | schematic, extracted mrc_core | `trim.duty_pct` |
| Supply current at 1.8 V, 27 C, near 8 MHz | 0.7445 | 0.7445 | 0.7445 | mA | at most 1.6 | met on the schematic | schematic, extracted mrc_core | `osc.idd_ma` |
| Frequency change at a fixed code from 1.62 V to 1.98 V | 1.893 | 1.893 | 1.893 | % | -2 to 2 | met on the schematic (stretch) | schematic, extracted mrc_core | `supply.dfreq_pct` |
| Oscillation within this time of enable, every corner | 1.480 | 1.807 | 2.140 | us | at most 3 | met on the schematic | schematic, extracted mrc_core | `osc.t_start_us` |
| Oscillation within this time of an enable that follows a 0.5 us disable | 1.520 | 1.762 | 2.117 | us | at most 3 | met on the schematic | schematic, extracted mrc_core | `osc.t_restart_us` |
| Shortest CLKOUT period after either enable, against the settled period | -0.1110 | -0.1110 | -0.01100 | % | at least -3 | met on the schematic | schematic, extracted mrc_core | `osc.period_min_pct` |
| Narrowest CLKOUT pulse after either enable, against the settled period | 49.90 | 49.90 | 49.95 | % | at least 33.3 | met on the schematic | schematic, extracted mrc_core | `osc.pulse_min_pct` |
| PTAT reference current settled after enable, every corner | 0.6572 | 0.7105 | 0.8944 | us | at most 3 | met on the schematic | schematic, extracted mrc_core | `osc.t_bias_us` |
| Calibration complete after reset release, every corner and seed | 113.5 | 113.5 | 113.5 | us | at most 120 | met on the schematic | model | `trim.t_cal_us` |
| Model frequency error against transistors at code 16, a prediction | -0.3812 | 0.04934 | 0.2829 | % | -2 to 1.2 | met on the schematic | model against schematic, extracted mrc_core | `agree.err_code16_pct` |
| Model frequency error against transistors at code 32, every corner | -0.3611 | -0.01345 | 0.1786 | % | -2 to 2 | met on the schematic | model against schematic, extracted mrc_core | `agree.err_mid_pct` |
| Model frequency error against transistors at code 48, a prediction | -0.1346 | -0.01355 | 0.01408 | % | -2 to 1.2 | met on the schematic | model against schematic, extracted mrc_core | `agree.err_code48_pct` |
| Model frequency error against transistors at code 32 within the trim's budget, a prediction | -0.3611 | -0.01345 | 0.1786 | % | -2 to 1.2 | met on the schematic | model against schematic, extracted mrc_core | `agree.err_mid_pct` |
| Model frequency error against transistors at the chosen code, every corner and seed | -0.6104 | -0.1593 | 0.2503 | % | -2 to 2 | met on the schematic | model against schematic, extracted mrc_core | `trim.err_chosen_pct` |
| Model frequency error against transistors at the chosen code within the trim's budget, every corner and seed | -0.6104 | -0.1593 | 0.2503 | % | -2 to 1.2 | met on the schematic | model against schematic, extracted mrc_core | `trim.err_chosen_pct` |
| Integrator OTA differential loop phase margin, every corner | 69.27 | 71.29 | 78.26 | deg | at least 45 | met on the schematic | schematic, extracted mrc_core | `stb.pm_dm_deg` |
| Integrator OTA common-mode feedback loop phase margin, every corner | 58.60 | 62.27 | 66.62 | deg | at least 45 | met on the schematic | schematic, extracted mrc_core | `stb.pm_cm_deg` |
| DAC string regulator loop phase margin, every corner | 57.08 | 58.98 | 73.17 | deg | at least 45 | met on the schematic | schematic, extracted mrc_core | `stb.pm_ldo_deg` |
| PTAT reference amplifier loop phase margin, every corner | 62.89 | 68.00 | 69.51 | deg | at least 45 | met on the schematic | schematic, extracted mrc_core | `stb.pm_ptat_deg` |
| Self-checking bench of the trim search around the oscillator model, failed checks | 0 | 0 | 0 |  | at most 0 | met | logic simulation | `sar_tb.failures` |
| Outputs still unknown after reset in Icarus | 0 | 0 | 0 |  | at most 0 | met | logic simulation | `sar_tb.unknown_outputs` |
| Routing and DRC violations after the stock OpenROAD flow | 0 | 0 | 0 |  | at most 0 | met | OpenROAD flow | `flow.violations` |
| Worst setup slack at the slow and fast corners with a 5% derate | 34.22 | 34.22 | 34.22 | ns | at least 0 | met | OpenROAD flow | `flow.setup_slack_ns` |
| Worst hold slack at the slow and fast corners with a 5% derate | 0.1210 | 0.1210 | 0.1210 | ns | at least 0 | met | OpenROAD flow | `flow.hold_slack_ns` |

## Frequency against code

The frequency rises by a near-constant ratio with each code step. In the plot the lines are the model over all 64 codes (model, bench `sweep`, the sweep.csv of each run), and the points are transistors at code 0 and code 63 (schematic, extracted mrc_core, bench `range`) and at code 32 (schematic, extracted mrc_core, bench `osc`, freq_mhz of each run's post.log). The dashed lines are the limits of the range rows, which code 0 must reach from above and code 63 from below.

![Frequency against code](datasheet_frequency_code.png)

| Corner | Model, code 0 (MHz) | Transistors, code 0 (MHz) | Model, code 32 (MHz) | Transistors, code 32 (MHz) | Model, code 63 (MHz) | Transistors, code 63 (MHz) | Largest step (%) | Smallest step (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 5.110 | 4.905 | 8.520 | 8.057 | 13.73 | 12.59 | 1.630 | 1.512 |
| ss_hot | 3.667 | 3.547 | 6.123 | 5.826 | 9.964 | 9.128 | 1.625 | 1.558 |
| ff_cold | 6.851 | 6.566 | 11.42 | 10.80 | 18.31 | 16.88 | 1.646 | 1.488 |
| ss_cold | 5.467 | 5.118 | 9.095 | 8.380 | 14.59 | 12.94 | 1.631 | 1.488 |

The model is fitted only at codes 0 and 63 and from block figures, so its frequencies at codes 16, 32 and 48 are predictions. The table gives the model's error against the transistors there (bench `agree`, model against schematic, extracted mrc_core). The specification's limit on the error at code 32 is -2 to 2 %, and that row is met on the schematic. The project's limit on the errors at codes 16, 32 and 48 is -2 to 1.2 %, and these rows are met on the schematic, met on the schematic and met on the schematic.

| Corner | Model error, code 16 (%) | Model error, code 32 (%) | Model error, code 48 (%) |
| --- | --- | --- | --- |
| tt | 0.04934 | -0.01345 | -0.01355 |
| ss_hot | -0.2307 | -0.2509 | -0.1346 |
| ff_cold | 0.2829 | 0.1786 | 0.01408 |
| ss_cold | -0.3812 | -0.3611 | -0.07649 |

## Start-up

The plot shows EN, CLKOUT and the voltage across the PTAT resistor R_P at tt from build/signoff/telrix/spec/osc/tt/osc.txt (bench `osc`, schematic, extracted mrc_core). CLKOUT stays low while the bias, the regulator and the string settle. Its first rise at the settled rate comes 1.807 us after EN, against a limit of at most 3 us. The start-up rows of the characteristics table give every corner, and an enable that follows a 0.5 us disable.

![Start-up of CLKOUT from EN](datasheet_startup.png)

## Trim

The search starts once rst_n and EN are both high, and their release passes a synchroniser on clk_ref. It then waits four reference periods for the oscillator to settle, and sets the code one bit at a time from CODE[5] down. For each bit it sets the bit, waits one reference period, counts CLKOUT rising edges over 16 reference periods and clears the bit again when the count exceeds 128, which is 8 MHz for 16 us. The count is read one reference period after its window closes. When a window counts no edge, done stays low, so a stopped oscillator never reads as trimmed.

| Step | Reference periods | Time at 1 MHz (us) |
| --- | --- | --- |
| wait before the first bit | 4 | 4 |
| settle, each bit | 1 | 1 |
| count window, each bit | 16 | 16 |
| read and decide, each bit | 1 | 1 |
| six bits | 108 | 108 |

The model with the RTL takes 113.5 to 113.5 us from reset release to done, against a limit of at most 120 us, and that row is met on the schematic.

Where the trim range reaches 8 MHz, the search keeps a code whose count is at most 128, which places the model between 8 MHz divided by one step ratio and 8 x 129/128 MHz. A sample that runs faster than that at code 0 stays at code 0. The plot shows the frequency after trim at every corner and mismatch sample, from the model and from the transistors (schematic, extracted mrc_core) at the code that the search chose, against the limits of row freq_trimmed. Every figure comes from bench `trim`, whose run for sample K at corner CORNER is build/signoff/telrix/spec/trim/CORNER_sample_K. The model's error against the transistors at the chosen code lies within -0.6104 to 0.2503 %. Against the specification's -2 to 2 % that row is met on the schematic, and against the project's -2 to 1.2 % it is met on the schematic.

![Frequency after trim](datasheet_trim.png)

| Corner | Sample | Model (MHz) | Transistors (MHz) | Model error (%) | Duty cycle (%) | Calibration time (us) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1 | 7.963 | 7.983 | -0.2535 | 50.05 | 113.5 |
| tt | 2 | 7.963 | 7.970 | -0.08573 | 50.02 | 113.5 |
| tt | 3 | 7.968 | 7.979 | -0.1420 | 50.09 | 113.5 |
| tt | 4 | 7.991 | 8.004 | -0.1558 | 50.06 | 113.5 |
| ss_hot | 1 | 7.935 | 7.949 | -0.1686 | 50.10 | 113.5 |
| ss_hot | 2 | 7.987 | 7.999 | -0.1466 | 50.10 | 113.5 |
| ss_hot | 3 | 7.989 | 7.997 | -0.1114 | 50.13 | 113.5 |
| ss_hot | 4 | 8.012 | 8.025 | -0.1691 | 50.12 | 113.5 |
| ff_cold | 1 | 8.046 | 8.033 | 0.1645 | 50.03 | 113.5 |
| ff_cold | 2 | 7.978 | 7.958 | 0.2503 | 49.96 | 113.5 |
| ff_cold | 3 | 7.985 | 7.968 | 0.2094 | 50.08 | 113.5 |
| ff_cold | 4 | 7.987 | 7.975 | 0.1497 | 50.03 | 113.5 |
| ss_cold | 1 | 7.971 | 8.020 | -0.6104 | 50.08 | 113.5 |
| ss_cold | 2 | 7.903 | 7.942 | -0.4970 | 50.03 | 113.5 |
| ss_cold | 3 | 8.058 | 8.097 | -0.4776 | 50.13 | 113.5 |
| ss_cold | 4 | 7.967 | 8.011 | -0.5455 | 50.09 | 113.5 |

The model error and the calibration time come from the model, the duty cycle from the transistors at the chosen code.

## Figures at each corner

| Parameter | tt | ss_hot | ff_cold | ss_cold | Unit | Source |
| --- | --- | --- | --- | --- | --- | --- |
| Oscillation within this time of enable, every corner | 1.807 | 2.140 | 1.480 | 1.975 | us | schematic, extracted mrc_core |
| Oscillation within this time of an enable that follows a 0.5 us disable | 1.762 | 2.117 | 1.520 | 1.992 | us | schematic, extracted mrc_core |
| Shortest CLKOUT period after either enable, against the settled period | -0.1110 | -0.01100 | -0.04600 | -0.02300 | % | schematic, extracted mrc_core |
| Narrowest CLKOUT pulse after either enable, against the settled period | 49.90 | 49.95 | 49.93 | 49.90 | % | schematic, extracted mrc_core |
| PTAT reference current settled after enable, every corner | 0.7105 | 0.8148 | 0.6572 | 0.8944 | us | schematic, extracted mrc_core |
| Integrator OTA differential loop phase margin, every corner | 71.29 | 69.27 | 71.56 | 78.26 | deg | schematic, extracted mrc_core |
| Integrator OTA common-mode feedback loop phase margin, every corner | 62.27 | 65.46 | 58.60 | 66.62 | deg | schematic, extracted mrc_core |
| DAC string regulator loop phase margin, every corner | 58.98 | 73.17 | 57.08 | 62.71 | deg | schematic, extracted mrc_core |
| PTAT reference amplifier loop phase margin, every corner | 68.00 | 67.98 | 69.51 | 62.89 | deg | schematic, extracted mrc_core |

## Crossings and mismatch

`make corners` runs every bench at the four corners and at six crossings of process, supply and temperature, and the whole oscillator under mismatch, on the schematic with the extracted mrc_core. doc/corners.md holds each run's figures with its corner, seed and folder. At the fs_hot crossing code 63 reaches 8.628 MHz, against a limit of at least 8.5 MHz. Under mismatch at tt the frequency at code 32 has a mean of 8.489 MHz and a standard deviation of 0.6360 MHz over the seeds. The regulator holds VTOP within 5 mV of its level at 1.98 V down to 1.644 V at fs_hot, against 1.567 V at tt.

These are the rows judged in the corner runs.

| Row | Limit | Least | Greatest | Unit | Worst at | Status |
| --- | --- | --- | --- | --- | --- | --- |
| largest step of VC1 - VC2 between neighbouring codes | at most 1.9 | 1.7009 | 1.7229 | % | ff_cold | met on the schematic |
| VC1 - VC2 rises at every code | at least 1 | 1 | 1 |  | tt | met on the schematic |
| VC1 - VC2 at code 63 over code 0, the f63/f0 that the trim range needs | at least 2.79 | 2.8764 | 2.9062 |  | fs_hot | met on the schematic |
| lowest supply with VTOP within 5 mV of its level at 1.98 V | at most 1.62 | 1.5513 | 1.6441 | V | fs_hot | missed on the schematic |
| I_P within 1% of its final value after EN | at most 1 | 0.47311 | 0.71629 | us | sf_cold | met on the schematic |
| first CLKOUT rise of the settled clock after enable | at most 3 | 1.4398 | 2.4871 | us | ss_hot_high | met on the schematic |
| the same after an enable that follows a 0.5 us disable | at most 3 | 1.4115 | 2.4859 | us | ss_hot_high | met on the schematic |
| shortest CLKOUT period after either enable, against the settled period | at least -3 | -0.113 | -0 | % | tt | met on the schematic |
| narrowest CLKOUT pulse after either enable, against the settled period | at least 33.3 | 49.915 | 49.989 | % | ss_cold | met on the schematic |
| integrator loop phase margin | at least 45 | 49.614 | 78.137 | deg | ss_rc_low | met on the schematic |
| OTA common-mode loop phase margin | at least 45 | 65.94 | 76.021 | deg | ss_rc_low | met on the schematic |
| regulator loop phase margin | at least 45 | 57.186 | 86.487 | deg | ff_cold | met on the schematic |
| PTAT amplifier loop phase margin | at least 45 | 71.421 | 76.042 | deg | ss_cold | met on the schematic |
| frequency at code 0 | at most 7.5 | 3.4189 | 6.4084 | MHz | ff_cold | met on the schematic |
| frequency at code 63 | at least 8.5 | 8.6278 | 16.525 | MHz | fs_hot | met on the schematic |

These are the rows judged in the mismatch runs at tt.

| Row | Limit | Least | Greatest | Unit | Worst at | Status |
| --- | --- | --- | --- | --- | --- | --- |
| first CLKOUT rise of the settled clock after enable | at most 3 | 1.7803 | 1.7803 | us | tt | met on the schematic |
| the same after an enable that follows a 0.5 us disable | at most 3 | 1.7754 | 1.7754 | us | tt | met on the schematic |
| shortest CLKOUT period after either enable, against the settled period | at least -3 | -0.113 | -0.113 | % | tt | met on the schematic |
| narrowest CLKOUT pulse after either enable, against the settled period | at least 33.3 | 49.922 | 49.922 | % | tt | met on the schematic |
| frequency at code 0 | at most 7.5 | 4.813 | 4.813 | MHz | tt | met on the schematic |
| frequency at code 63 | at least 8.5 | 12.425 | 12.425 | MHz | tt | met on the schematic |
| duty cycle at code 32 under mismatch | at least 47, at most 53 | 49.958 | 50.087 | % | tt sample 6 | met on the schematic |
| duty cycle at code 0 under mismatch | at least 47, at most 53 | 49.876 | 50.07 | % | tt sample 5 | met on the schematic |
| duty cycle at code 63 under mismatch | at least 47, at most 53 | 50.062 | 50.146 | % | tt sample 6 | met on the schematic |

These are the rows judged in the mismatch runs at ss_hot and ff_cold.

| Row | Limit | Least | Greatest | Unit | Worst at | Status |
| --- | --- | --- | --- | --- | --- | --- |
| first CLKOUT rise of the settled clock after enable | at most 3 | 1.5473 | 2.1284 | us | ss_hot | met on the schematic |
| the same after an enable that follows a 0.5 us disable | at most 3 | 1.5363 | 2.1265 | us | ss_hot | met on the schematic |
| shortest CLKOUT period after either enable, against the settled period | at least -3 | -0.013 | -0 | % | ff_cold | met on the schematic |
| narrowest CLKOUT pulse after either enable, against the settled period | at least 33.3 | 49.972 | 49.983 | % | ss_hot | met on the schematic |
| frequency at code 0 | at most 7.5 | 3.4989 | 6.4084 | MHz | ff_cold | met on the schematic |
| frequency at code 63 | at least 8.5 | 9.074 | 16.525 | MHz | ss_hot | met on the schematic |
| duty cycle at code 32 under mismatch | at least 47, at most 53 | 50.01 | 50.049 | % | ss_hot sample 1 | met on the schematic |
| duty cycle at code 0 under mismatch | at least 47, at most 53 | 49.916 | 50.021 | % | ff_cold sample 3 | met on the schematic |
| duty cycle at code 63 under mismatch | at least 47, at most 53 | 50.067 | 50.118 | % | ff_cold sample 3 | met on the schematic |

## Limitations

No period jitter or phase noise is stated. The devices are silent in ngspice's transient analysis, and ngspice has no periodic noise analysis, so no run here measures either.

The code is set once, at power-up. No background recalibration follows temperature or supply after the search ends, so the frequency after trim holds only near the conditions of the trim. At code 32 the transistors run at 8.380 MHz at ss_cold and at 5.826 MHz at ss_hot, two corners that differ in temperature alone.

## Open items

These items stand in signoff/pending, as it states them.

| Item | Reason |
| --- | --- |
| `ota_offset_sigma` | unmet: the chopped offset of ota_fd spreads by 1.03 mV (one sigma, seeds 1 to 30, ota_fd bench at tt, ss_hot, ff_cold and fs_hot) against the 0.6 mV that keeps its share of the frequency spread at code 0 near 2.5% at ff_cold. A pair of 800 um2 a device reached 0.66 mV but left code 63 at fs_hot at 8.363 MHz, and a loop fast enough to restore it cost phase margin at ss_rc_low and ff_hot_low. Sixteen recorded attempts (doc/design_notes.md, "OTA offset against the loop's bandwidth"); attempt 16 is built |
| `mismatch_sets_not_run` | not run: `make corners` as a whole was not run on the present cells, so doc/corners.md still shows the sets of the former cells, its budget table does not show the comparator before and after its repair, and the targets of the budget (sigma of at most 3% at code 0 and 2% at code 63, and the 4-sigma trim rule) are not judged. Its comp set (30 seeds at the four corners and six crossings) and its trim set at fs_hot, ss_hot and ss_cold ran alone with `signoff sim` on these cells, and their figures are in doc/design_notes.md ("Comparator bench at 30 seeds on the repaired comparator", "Trim at 8 seeds at fs_hot, ss_hot and ss_cold on the repaired comparator"), as are those of the ota_fd, ptat and dac6 benches at 30 seeds. The whole-oscillator sets and the run time of the whole on 8 cores are still to be taken |
| `trim_eight_seeds` | unmet: the trim bench at seeds 1 to 8 (make corners set, run on the present cells at commit 60bef9d, doc/design_notes.md "Trim at 8 seeds at fs_hot, ss_hot and ss_cold on the repaired comparator") trimmed every sample at ss_hot and ss_cold, with the transistors at 7.942 to 8.097 MHz and the model within -0.715% to -0.111% of them, but at fs_hot no sample passed the bench. Five samples trimmed, with the transistors at 7.888 to 7.906 MHz and the model +0.558% to +0.848% above them, yet failed the comparator check in place (0.91% to 1.12% of the half period at code 0 and -0.87% to -1.02% at code 63 against 0.5%), and three stopped on the stretch at code 63, whose last three periods spread by 0.102% to 0.127% against 0.1%. The cause of the fs_hot check is not traced, and the stretch at code 63 is to start later or hold longer. The ff_cold set was not rerun on these cells |
| `ci_cpu_budget` | unmet: the clean-clone .ci/run used 145.2 CPU minutes at commit 452d805 and 161.6 at commit 4c0aba9, on the same idle 8-core machine, against the 150 that CI aims at. The trim bench takes most of the rise over the former 142.0, through its longer stretches and the comparator's runs on its own instance, and a run's time varies by about a tenth between two runs of the same tree. On a slower 8-core machine the clean-clone .ci/run at commit cf17a60, with the same cells and benches, took 56 minutes 15 seconds and 355.7 CPU minutes, against the 30 minutes and 150 CPU minutes that CI aims at |

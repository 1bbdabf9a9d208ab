# Telrix 8 MHz self-calibrating relaxation oscillator

Telrix is a relaxation oscillator for SKY130 that provides the fast system clock of automotive and industrial microcontrollers. At power-up a successive-approximation search sets its 6-bit code against a 1 MHz reference clock, and the oscillator then runs free on 1.62 to 1.98 V from -40 to 125 C.

The specification's limit on the frequency after trim is {{freq_trimmed.limit}} {{freq_trimmed.unit}} at every corner and mismatch seed. In the run that this datasheet reports, that row is {{freq_trimmed.status}}, with {{freq_trimmed.min}} to {{freq_trimmed.max}} {{freq_trimmed.unit}} from the model after trim. The transistors at the chosen code give {{main_trimmed.min}} to {{main_trimmed.max}} {{main_trimmed.unit}}, and their row is {{main_trimmed.status}}. The open items at the end of this datasheet are those of signoff/pending, each with its cause.

A fully differential MRC-C integrator ramps between two thresholds taken from the reference pins. A continuous-time comparator watches the positive integrator output, and at each crossing it reverses, through transmission gates, the reference applied to the MOS resistive circuit and selects the other threshold. The MOS resistive circuit is a Czarnul quad of four nfet_01v8_lvt devices whose conductance is linear in VC1 - VC2. A 6-bit res_high_po string DAC with geometric taps sets VC2, so each code step raises the frequency by a near-constant ratio. A PTAT current down the string makes VC1 - VC2 follow absolute temperature, which offsets much of the fall of the quad's mobility with temperature, and a regulator holds the top of the string at 1.525 V whatever the supply. A chopper inside the OTA turns the OTA's offset into a frequency shift, which the trim removes, instead of a duty-cycle error.

When EN is low the bias is removed, the integrating capacitors are shorted and CLKOUT is held low. After EN rises with VDD within 1.62 to 1.98 V, CLKOUT stays low while the references settle and then starts with a whole pulse at the settled rate. With EN high while VDD ramps, CLKOUT can start below 1.62 V with short periods and pulses, so EN must rise after VDD is in range wherever the first pulses are used.

Every figure here comes from `{{run.command}}` at commit {{run.commit}}, whose verdict was SIGNOFF {{run.verdict}}, and from doc/corners.md, which `make corners` writes. `make datasheet` fills this document from doc/datasheet.in.md.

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

{{run.corners}}

## Electrical characteristics

The values are those of {{run.folder}}/spec/values.csv, and the status of each row is the one in {{run.folder}}/spec/table.md. The run of bench BENCH at corner CORNER is the folder {{run.folder}}/spec/BENCH/CORNER, and at mismatch sample K {{run.folder}}/spec/BENCH/CORNER_sample_K. Min and Max are the least and greatest value over every corner and sample at which the row is judged. Typ is the value at tt, or the mean of the tt samples for a row judged under mismatch. The benches load CLKOUT with 50 fF and a clkbuf_4 input, feed the references through 100 ohm, and feed IBIAS from a 10 uA source with 10 Mohm of output resistance. Stretch rows are printed and gate nothing.

The Source column says what was simulated.

{{run.sources}}

| Parameter | Min | Typ | Max | Unit | Limit | Status | Source | Figure |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
{{main_typ.row}}
{{main_trimmed.row}}
{{freq_trimmed.row}}
{{range_low.row}}
{{range_high.row}}
{{step_max.row}}
{{monotonic.row}}
{{duty.row}}
{{idd.row}}
{{supply_stretch.row}}
{{startup.row}}
{{restart.row}}
{{startup_period.row}}
{{startup_pulse.row}}
{{startup_bias.row}}
{{cal_time.row}}
{{agree_code16.row}}
{{agree_mid.row}}
{{agree_code48.row}}
{{agree_mid_budget.row}}
{{agree_chosen.row}}
{{agree_chosen_budget.row}}
{{stb_dm.row}}
{{stb_cm.row}}
{{stb_ldo.row}}
{{stb_ptat.row}}
{{logic_bench.row}}
{{logic_reset.row}}
{{flow_violations.row}}
{{flow_setup.row}}
{{flow_hold.row}}

## Frequency against code

The frequency rises by a near-constant ratio with each code step. In the plot the lines are the model over all 64 codes ({{step_max.source}}, bench `sweep`, the sweep.csv of each run), and the points are transistors at code 0 and code 63 ({{range_low.source}}, bench `range`) and at code 32 ({{main_typ.source}}, bench `osc`, freq_mhz of each run's post.log). The dashed lines are the limits of the range rows, which code 0 must reach from above and code 63 from below.

![Frequency against code](datasheet_frequency_code.png)

| Corner | Model, code 0 (MHz) | Transistors, code 0 (MHz) | Model, code 32 (MHz) | Transistors, code 32 (MHz) | Model, code 63 (MHz) | Transistors, code 63 (MHz) | Largest step (%) | Smallest step (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | {{sweep.code0@tt}} | {{range_low@tt}} | {{sweep.code32@tt}} | {{osc.freq_mhz@tt}} | {{sweep.code63@tt}} | {{range_high@tt}} | {{step_max@tt}} | {{monotonic@tt}} |
| ss_hot | {{sweep.code0@ss_hot}} | {{range_low@ss_hot}} | {{sweep.code32@ss_hot}} | {{osc.freq_mhz@ss_hot}} | {{sweep.code63@ss_hot}} | {{range_high@ss_hot}} | {{step_max@ss_hot}} | {{monotonic@ss_hot}} |
| ff_cold | {{sweep.code0@ff_cold}} | {{range_low@ff_cold}} | {{sweep.code32@ff_cold}} | {{osc.freq_mhz@ff_cold}} | {{sweep.code63@ff_cold}} | {{range_high@ff_cold}} | {{step_max@ff_cold}} | {{monotonic@ff_cold}} |
| ss_cold | {{sweep.code0@ss_cold}} | {{range_low@ss_cold}} | {{sweep.code32@ss_cold}} | {{osc.freq_mhz@ss_cold}} | {{sweep.code63@ss_cold}} | {{range_high@ss_cold}} | {{step_max@ss_cold}} | {{monotonic@ss_cold}} |

The model is fitted only at codes 0 and 63 and from block figures, so its frequencies at codes 16, 32 and 48 are predictions. The table gives the model's error against the transistors there (bench `agree`, {{agree_mid.source}}). The specification's limit on the error at code 32 is {{agree_mid.limit}} %, and that row is {{agree_mid.status}}. The project's limit on the errors at codes 16, 32 and 48 is {{agree_mid_budget.limit}} %, and these rows are {{agree_code16.status}}, {{agree_mid_budget.status}} and {{agree_code48.status}}.

| Corner | Model error, code 16 (%) | Model error, code 32 (%) | Model error, code 48 (%) |
| --- | --- | --- | --- |
| tt | {{agree_code16@tt}} | {{agree_mid@tt}} | {{agree_code48@tt}} |
| ss_hot | {{agree_code16@ss_hot}} | {{agree_mid@ss_hot}} | {{agree_code48@ss_hot}} |
| ff_cold | {{agree_code16@ff_cold}} | {{agree_mid@ff_cold}} | {{agree_code48@ff_cold}} |
| ss_cold | {{agree_code16@ss_cold}} | {{agree_mid@ss_cold}} | {{agree_code48@ss_cold}} |

## Start-up

The plot shows EN, CLKOUT and the voltage across the PTAT resistor R_P at tt from {{run.folder}}/spec/osc/tt/osc.txt (bench `osc`, {{startup.source}}). CLKOUT stays low while the bias, the regulator and the string settle. Its first rise at the settled rate comes {{startup@tt}} us after EN, against a limit of {{startup.limit}} us. The start-up rows of the characteristics table give every corner, and an enable that follows a 0.5 us disable.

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

The model with the RTL takes {{cal_time.min}} to {{cal_time.max}} us from reset release to done, against a limit of {{cal_time.limit}} us, and that row is {{cal_time.status}}.

Where the trim range reaches 8 MHz, the search keeps a code whose count is at most 128, which places the model between 8 MHz divided by one step ratio and 8 x 129/128 MHz. A sample that runs faster than that at code 0 stays at code 0. The plot shows the frequency after trim at every corner and mismatch sample, from the model and from the transistors ({{main_trimmed.source}}) at the code that the search chose, against the limits of row freq_trimmed. Every figure comes from bench `trim`, whose run for sample K at corner CORNER is {{run.folder}}/spec/trim/CORNER_sample_K. The model's error against the transistors at the chosen code lies within {{agree_chosen.min}} to {{agree_chosen.max}} %. Against the specification's {{agree_chosen.limit}} % that row is {{agree_chosen.status}}, and against the project's {{agree_chosen_budget.limit}} % it is {{agree_chosen_budget.status}}.

![Frequency after trim](datasheet_trim.png)

| Corner | Sample | Model (MHz) | Transistors (MHz) | Model error (%) | Duty cycle (%) | Calibration time (us) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1 | {{freq_trimmed@tt_sample_1}} | {{main_trimmed@tt_sample_1}} | {{agree_chosen@tt_sample_1}} | {{duty@tt_sample_1}} | {{cal_time@tt_sample_1}} |
| tt | 2 | {{freq_trimmed@tt_sample_2}} | {{main_trimmed@tt_sample_2}} | {{agree_chosen@tt_sample_2}} | {{duty@tt_sample_2}} | {{cal_time@tt_sample_2}} |
| tt | 3 | {{freq_trimmed@tt_sample_3}} | {{main_trimmed@tt_sample_3}} | {{agree_chosen@tt_sample_3}} | {{duty@tt_sample_3}} | {{cal_time@tt_sample_3}} |
| tt | 4 | {{freq_trimmed@tt_sample_4}} | {{main_trimmed@tt_sample_4}} | {{agree_chosen@tt_sample_4}} | {{duty@tt_sample_4}} | {{cal_time@tt_sample_4}} |
| ss_hot | 1 | {{freq_trimmed@ss_hot_sample_1}} | {{main_trimmed@ss_hot_sample_1}} | {{agree_chosen@ss_hot_sample_1}} | {{duty@ss_hot_sample_1}} | {{cal_time@ss_hot_sample_1}} |
| ss_hot | 2 | {{freq_trimmed@ss_hot_sample_2}} | {{main_trimmed@ss_hot_sample_2}} | {{agree_chosen@ss_hot_sample_2}} | {{duty@ss_hot_sample_2}} | {{cal_time@ss_hot_sample_2}} |
| ss_hot | 3 | {{freq_trimmed@ss_hot_sample_3}} | {{main_trimmed@ss_hot_sample_3}} | {{agree_chosen@ss_hot_sample_3}} | {{duty@ss_hot_sample_3}} | {{cal_time@ss_hot_sample_3}} |
| ss_hot | 4 | {{freq_trimmed@ss_hot_sample_4}} | {{main_trimmed@ss_hot_sample_4}} | {{agree_chosen@ss_hot_sample_4}} | {{duty@ss_hot_sample_4}} | {{cal_time@ss_hot_sample_4}} |
| ff_cold | 1 | {{freq_trimmed@ff_cold_sample_1}} | {{main_trimmed@ff_cold_sample_1}} | {{agree_chosen@ff_cold_sample_1}} | {{duty@ff_cold_sample_1}} | {{cal_time@ff_cold_sample_1}} |
| ff_cold | 2 | {{freq_trimmed@ff_cold_sample_2}} | {{main_trimmed@ff_cold_sample_2}} | {{agree_chosen@ff_cold_sample_2}} | {{duty@ff_cold_sample_2}} | {{cal_time@ff_cold_sample_2}} |
| ff_cold | 3 | {{freq_trimmed@ff_cold_sample_3}} | {{main_trimmed@ff_cold_sample_3}} | {{agree_chosen@ff_cold_sample_3}} | {{duty@ff_cold_sample_3}} | {{cal_time@ff_cold_sample_3}} |
| ff_cold | 4 | {{freq_trimmed@ff_cold_sample_4}} | {{main_trimmed@ff_cold_sample_4}} | {{agree_chosen@ff_cold_sample_4}} | {{duty@ff_cold_sample_4}} | {{cal_time@ff_cold_sample_4}} |
| ss_cold | 1 | {{freq_trimmed@ss_cold_sample_1}} | {{main_trimmed@ss_cold_sample_1}} | {{agree_chosen@ss_cold_sample_1}} | {{duty@ss_cold_sample_1}} | {{cal_time@ss_cold_sample_1}} |
| ss_cold | 2 | {{freq_trimmed@ss_cold_sample_2}} | {{main_trimmed@ss_cold_sample_2}} | {{agree_chosen@ss_cold_sample_2}} | {{duty@ss_cold_sample_2}} | {{cal_time@ss_cold_sample_2}} |
| ss_cold | 3 | {{freq_trimmed@ss_cold_sample_3}} | {{main_trimmed@ss_cold_sample_3}} | {{agree_chosen@ss_cold_sample_3}} | {{duty@ss_cold_sample_3}} | {{cal_time@ss_cold_sample_3}} |
| ss_cold | 4 | {{freq_trimmed@ss_cold_sample_4}} | {{main_trimmed@ss_cold_sample_4}} | {{agree_chosen@ss_cold_sample_4}} | {{duty@ss_cold_sample_4}} | {{cal_time@ss_cold_sample_4}} |

The model error and the calibration time come from the model, the duty cycle from the transistors at the chosen code.

## Figures at each corner

| Parameter | tt | ss_hot | ff_cold | ss_cold | Unit | Source |
| --- | --- | --- | --- | --- | --- | --- |
| {{startup.about}} | {{startup@tt}} | {{startup@ss_hot}} | {{startup@ff_cold}} | {{startup@ss_cold}} | {{startup.unit}} | {{startup.source}} |
| {{restart.about}} | {{restart@tt}} | {{restart@ss_hot}} | {{restart@ff_cold}} | {{restart@ss_cold}} | {{restart.unit}} | {{restart.source}} |
| {{startup_period.about}} | {{startup_period@tt}} | {{startup_period@ss_hot}} | {{startup_period@ff_cold}} | {{startup_period@ss_cold}} | {{startup_period.unit}} | {{startup_period.source}} |
| {{startup_pulse.about}} | {{startup_pulse@tt}} | {{startup_pulse@ss_hot}} | {{startup_pulse@ff_cold}} | {{startup_pulse@ss_cold}} | {{startup_pulse.unit}} | {{startup_pulse.source}} |
| {{startup_bias.about}} | {{startup_bias@tt}} | {{startup_bias@ss_hot}} | {{startup_bias@ff_cold}} | {{startup_bias@ss_cold}} | {{startup_bias.unit}} | {{startup_bias.source}} |
| {{stb_dm.about}} | {{stb_dm@tt}} | {{stb_dm@ss_hot}} | {{stb_dm@ff_cold}} | {{stb_dm@ss_cold}} | {{stb_dm.unit}} | {{stb_dm.source}} |
| {{stb_cm.about}} | {{stb_cm@tt}} | {{stb_cm@ss_hot}} | {{stb_cm@ff_cold}} | {{stb_cm@ss_cold}} | {{stb_cm.unit}} | {{stb_cm.source}} |
| {{stb_ldo.about}} | {{stb_ldo@tt}} | {{stb_ldo@ss_hot}} | {{stb_ldo@ff_cold}} | {{stb_ldo@ss_cold}} | {{stb_ldo.unit}} | {{stb_ldo.source}} |
| {{stb_ptat.about}} | {{stb_ptat@tt}} | {{stb_ptat@ss_hot}} | {{stb_ptat@ff_cold}} | {{stb_ptat@ss_cold}} | {{stb_ptat.unit}} | {{stb_ptat.source}} |

## Crossings and mismatch

`make corners` runs every bench at the four corners and at six crossings of process, supply and temperature, and the whole oscillator under mismatch, on the schematic with the extracted mrc_core. doc/corners.md holds each run's figures with its corner, seed and folder. At the fs_hot crossing code 63 reaches {{corners.range.f_code63_mhz@fs_hot}} MHz, against a limit of {{range_high.limit}} MHz. Under mismatch at tt the frequency at code 32 has a mean of {{corners.osc.freq_mhz@tt_mean}} MHz and a standard deviation of {{corners.osc.freq_mhz@tt_sd}} MHz over the seeds. The regulator holds VTOP within 5 mV of its level at 1.98 V down to {{corners.dac_ldo.vdd_min_v@fs_hot}} V at fs_hot, against {{corners.dac_ldo.vdd_min_v@tt}} V at tt.

These are the rows judged in the corner runs.

{{corners.corners.table}}

These are the rows judged in the mismatch runs at tt.

{{corners.mismatch_1.table}}

These are the rows judged in the mismatch runs at ss_hot and ff_cold.

{{corners.mismatch_2.table}}

## Limitations

No period jitter or phase noise is stated. The devices are silent in ngspice's transient analysis, and ngspice has no periodic noise analysis, so no run here measures either.

The code is set once, at power-up. No background recalibration follows temperature or supply after the search ends, so the frequency after trim holds only near the conditions of the trim. At code 32 the transistors run at {{osc.freq_mhz@ss_cold}} MHz at ss_cold and at {{osc.freq_mhz@ss_hot}} MHz at ss_hot, two corners that differ in temperature alone.

## Open items

These items stand in signoff/pending, as it states them.

{{pending.table}}

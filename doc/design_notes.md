# Design notes

Each note records a design failure met while building Telrix, with its cause and its fix, and the run that showed it. Runs named here are block benches on the schematic in ngspice unless stated otherwise.

## Reference switches too resistive at ss_hot

The first sw_ref used nfet_01v8_lvt switches of W = 30 um, which measured 86.6 ohm at 0.55 V at ss_hot against the 75 ohm of the plan (ss_cold gave 54 ohm). Plain nfet_01v8 of W = 20 um had already given 129 ohm at ss_cold. The mobility loss at 125 C outweighs the higher threshold at -40 C, and the PMOS half of each gate is off below 0.6 V, so ss_hot is the worst corner. The switches are now lvt NMOS of W = 42 um, 61.8 ohm at ss_hot (on-resistance bench, four corners).

## Break-before-make too short at ff_cold

The first sw_ref gave 103 ps of non-overlap at ff_cold, because turn-on waited for only one NOR and two inverter delays. The series PMOS of each NOR is now L = 0.5 um, which slows only the turn-on, and the non-overlap is 233 to 555 ps over the corners (outbuf, sw_ref and ref_div bench at ff_cold and ss_cold).

## False on-resistance difference between phases

With ideal sources and the trapezoidal method, the supply current of the on-resistance bench rang by 40 uA from one time step to the next in one phase, which showed as a 12% difference in on-resistance between the phases. The bench uses the gear method, after which both phases agree (on-resistance bench at tt).

## Measurement library summed a list as a string

`expr {[join $list +]}` returns the joined string in the way it was used, not the sum, in the settle search and in the case generator. The generator stopped before any test ran. Both use `tcl::mathop::+` now (first run of the Tcl tests).

## Wrong expectation for the exponential bias case

The case first expected tau ln 100 and failed by 1.6%, since the settle time is taken against the last sample, which lies 0.08% short of the asymptote. The generator now computes the expectation from the last sample.

## Diodes in triode at ss_cold

dac_ldo and ptat first used pfet_01v8 for the IB diode and the amplifier load. At ss_cold the diode's VSG was 1.38 V, the error pair went into triode and VTOP rose to 1.612 V. Every bias device in those cells is lvt PMOS now, with wider followers, pair and loads (regulator and string bench at ss_cold).

## Regulator phase margin of 30 degrees at ff_cold

The regulator's error pair was in weak inversion and had too much gm for its 1 pF Miller capacitor, putting the crossover at 2.2 MHz with 30 degrees at ff_cold and 35 at tt. A pair in strong inversion (W = 2 um, L = 4 um) moves the crossover to 1 MHz, with 54 to 86 degrees over the corners (regulator loop-gain bench at code 63).

## Slow VC2 settling

With 1 pF of decoupling on VC2 and tree PMOS of W = 1 um, VC1 - VC2 took 2.1 us to settle within 1% after EN. VC2 decoupling is now 0.3 pF and the tree PMOS W = 2 um. The string still takes 1.3 to 1.8 us (regulator and string bench, four corners), because the regulator start is slew-limited by its 5 uA tail into the Miller capacitor and VC2 at code 63 charges through about 67 kohm of string and tree.

## PTAT output current low at 0.3 V

With the output mirror at 4/4 under 4/1, I_P at IP_OUT = 0.3 V was 4.3% low at ss_hot. The mirror is 8/4 under 8/1 now, within 0.3% (ptat bench).

## Slow PTAT start

Large gate area (8/8) on the input branch of the ptat's bias made its outputs take about 200 ns to start. Smaller devices fixed it (ptat bench).

## OTA bias mirror without headroom at ss_cold

The OTA's bias mirror first used pfet_01v8 units. At ss_cold the IB diode sat at VDD - 1.35 V, which left the bias cell's sink no headroom. The mirror uses pfet_01v8_lvt units now, with the IB pin at 0.70 V at ss_cold and 0.91 V at ss_hot (OTA loop-gain bench).

## OTA bandwidth short at ss_hot

With a Miller capacitor of 15 um by 15 um and a 0.7 kohm nulling resistor, gm1/Cc was 78 MHz at ss_hot, below the 80 MHz of the plan. The capacitor is 13 um by 13 um and the resistor 1.9 kohm now, which gives 101 MHz and a phase margin of 61 degrees or more (OTA loop-gain bench, four corners).

## Comparator pair in triode

The first comparator had diode loads, which put the pair's drains at 0.9 V, so the pair sat in triode with a preamplifier gain of 0.9 and delays of 7 to 12 ns. res_high_po loads fixed it (comparator delay bench).

## Comparator offset and unequal delays

The output inverter of the second cut tripped near the top of the decision node's range, where the stage has little gain, which gave 9 to 25 mV of systematic offset and unequal delays. A second preamplifier and a decision stage that steers fully fixed it. An inverter threshold that follows VDD still left rise and fall delays 0.9 ns apart at ff_cold, so the output stage is a replica of the decision stage's load, which trips where the decision stage balances. Its first mirror copies (2 um by 1 um) added 17 fF to the decision node and 4.0 ns of delay at ss_hot; copies of 1 um by 0.5 um give 2.9 ns (comparator delay bench).

## Comparator glitch at enable

Pulling the replica stage's output low while EN was low made OUT rise for about 10 ns after EN rose. That node is pulled high now, by a PMOS gated by EN (comparator enable bench).

## Threshold dip fired the comparator twice

The first whole-oscillator run at tt (osc bench) measured 16.3 MHz, twice the expected rate. At each falling edge of Q the threshold node VTH floated during the break-before-make of sw_ref, took the charge of the opening switch and dipped from 0.30 V to 0.245 V, below OUTP, and the comparator fired a second time. The threshold switches of sw_ref now run on Q and QB directly, so they make before they break, and VTH carries 0.2 pF of MIM. The same run then gave 8.24 MHz with no second edge.

## Loop gain cut at the OTA outputs

The first stb bench cut the integrator loop at the OTA outputs, which also cut the OTA's own Miller loop, and read a phase margin of 22.6 degrees at tt. The loop is now broken at the OTA inputs, which are gates, inside a bench copy of integ built from the same two cells, and reads 68.4 degrees, within a degree of a separate inductor break on the integrator alone.

## Positive loop read as a large margin

A Miller capacitor on the wrong node turns the differential loop positive, and the phase of T at crossover then read +136 degrees, a margin of 316 degrees that passed. The stb bench folds every margin into -180 to 180 degrees, so that loop reads -44 degrees.

## Operating point of the stb bench

At ss_cold the operating point of the whole oscillator failed in every homotopy that ngspice offers, and its transient fallback settled into a false state with one OTA output at 1.5 V, where the PMOS input pair is cut off. The first repair loosened abstol to 0.1 nA and vntol to 10 uV, which still depended on node order, and with reltol at 1e-4 in the fixture the bench fell back to a transient again at ss_cold that ran for more than 14 minutes. Two states held themselves. The hold made the OTA's input common mode follow its output common mode, so both outputs high with the pair cut off was a solution, and the loop from Q through the thresholds to the chopper has a balanced state with Q near 0.76 V, which gmin stepping found at tt, ss_hot and ff_cold once the first state was gone. Nodesets did not steer the solver away from either. The hold is now a pair of copies of OUTN - 0.09 V and OUTP + 0.05 V, each clamped at VCMO + 0.1 V, with their current returned to the OTA outputs as the direct hold did, and the comparator's decision node is held low at DC through an inductor. The bench prints an error, which voids the run, when OUTP or OUTN lies more than 10 mV from the held state or the decision hold carries more than 1 uA. The operating point now converges by the default gmin stepping at the default tolerances at the four corners, the six crossings and with the extracted core, and every margin agrees with the former deck within 0.001 degrees (stb bench, schematic and extracted core).

## Whole oscillator at ss_cold and ss_hot

The osc bench at ss_cold and at ss_hot (`signoff sim signoff/telrix.toml osc`) oscillated at both corners with no change to the cells. At code 32 it runs at 8.38 MHz at ss_cold and 5.90 MHz at ss_hot, against 8.15 MHz at tt. The low figure at ss_hot is the spread that the trim removes, since code 63 reaches 9.29 MHz there (range bench), and the main_typ row judges code 32 at tt alone.

## Clock ran up to twice its rate after enable

After EN rose, CLKOUT at tt and code 32 gave a lone pulse, then periods of 61, 75, 93 and 110 ns before it settled at 122.5 ns, and a second enable after 0.5 us low did the same (osc bench with the string nodes saved). The oscillator starts about 0.55 us after EN, while the regulator is still slewing VTOP up at about 5 V/us. The string current that charges the quad's gate capacitance on VC2 (about 1.4 pF) then adds to I_P in the string above VC2, so VC2 lags VC1 and VC1 - VC2 reached 0.41 V against 0.185 V settled. The integrator also leaves reset at the common mode, halfway between the thresholds, so its first half period is short. The same runs at the other corners gave the last period shorter than the settled one less 3% at 1.0 us (tt), 1.45 us (ss_hot), 0.82 us (ff_cold) and 1.30 us (ss_cold) after EN. outbuf now holds CLKOUT low until a start timer has run out, while Q and QB run on: IB_START/20 charges a 20 um by 20 um MIM to a Schmitt trigger, and a master-slave latch clocked by Q releases the gate only in a low phase of Q, so the first CLKOUT pulse is whole. The first rise now comes 1.8 us after EN at tt and 2.2 us at ss_hot.

## Start latch stuck at ss_cold

The first cut of the release latch never passed the timer's edge at ss_cold. Its keeper inverter (0.42 um by 1 um) held the master node at 0.52 V against a pass gate of 0.5 um, which at -40 C and 1.62 V passes a high level poorly through either device. The keepers are 0.42 um by 4 um and the pass gates 1 um wide now, and the latch releases at every corner (osc development run at ss_cold).

## Single periods scattered with the step following the edges

With `tran 1n 3u 0 5n` and the default reltol of 1e-3, single periods at tt scattered between 105 and 123 ns, and with a 1 ns bound still between 117 and 121 ns, against 122.54 ns from a reference run (gear, reltol 1e-5, 0.05 ns bound). The ramps lose charge from one step to the next at that tolerance. The fixed 0.1 ns bound of the first benches hid this at 30,000 points for 3 us. With reltol 1e-4 and trtol 1 (trapezoidal) single periods agree with the reference within 0.01 ns at 12,400 points, and every whole-oscillator bench now runs with these options from benches/fixture.spice.

## Step settings against the fixed 0.1 ns bound

The whole oscillator at code 32 (osc bench circuit with the start timer and the extracted core, one enable, 4.6 us) was run with the former settings (`tran 0.1n 4.6u`, default tolerances) and with the present ones (`tran 1n 4.6u 0 5n`, reltol 1e-4, trtol 1) through `signoff sim` on a development configuration.

| Corner | Settings | Points | Frequency (MHz) | Duty (%) |
|---|---|---|---|---|
| tt | former | 46,645 | 7.9347 | 50.026 |
| tt | present | 13,648 | 7.9408 | 50.033 |
| ss_hot | former | 46,323 | 5.7519 | 50.025 |
| ss_hot | present | 9,014 | 5.7547 | 50.032 |

Frequency moves by 0.077% at tt and 0.049% at ss_hot, and duty by 0.007 points at both. The present settings take 123 s at tt and 77 s at ss_hot against about 220 s each.

## Substrate ring corners failed DRC

The first drawn core had metal1 vias along the whole of each side of the kit's substrate ring, which put the contacts of two sides closer than the mcon spacing at the four corners and left metal1 slivers under 0.14 um (KLayout ct.2 and m1.1, Magic mcon.2 and met1.1, eight of each). The vias now cover 90% of each side, and both decks are clean (`signoff run signoff/mrc_core.toml`).

## MIM units read 4.5% high after extraction

Magic's extraction of the kit counts the metal4 to metal3 overlap inside every cap_mim_m3_1 unit on top of the device itself, 64.3 fF for a lone 27 um unit, which the MIM's own top plate shields in silicon. Each side of the drawn core reads 3.083 pF at tt against 2.949 pF on the schematic, and the oscillator runs 2.4 to 2.8% slower on the extracted core (range bench at tt and ss_hot). The layout is unchanged, since signoff takes only an extraction that holds at least half of Magic's capacitance. The range and capacitance rows keep their margin with the extra load.

## Block benches that read wrong at first

The ota_fd bench with the real string on the quad's gates lost its operating point at ss_cold, so it drives VC1 and VC2 from sources at the code-32 levels, with the span scaled to absolute temperature. The sw_ref bench first read 117 and 128 ohm because it measured across the gate that was off, with the phase of Q taken the wrong way round. The dac_ldo bench left EN at the corner's supply during its supply sweep, which half turned on the enable pull-ups and gave a false VTOP of 1.425 V at 1.98 V, so EN now follows VDD. The ptat bench's meter current rang by 2% under the trapezoidal method while every node stood still, which read as a start-up of 2.9 us, so it runs with gear. A loop of 64 operating points in the dac6 bench cost 116 s of CPU, and one DC sweep of a code level now gives the same values in 20 s.

## Regulator lost VTOP at the hot crossings

The dac_ldo bench at the ten corners of `make corners` gave a line regulation of 38.5 mV/V at ff_hot_low and 71.5 mV/V at fs_hot, where VTOP held within 5 mV of its 1.98 V level only down to 1.737 V and 1.851 V. At 125 C the lvt pass device (W = 20 um, L = 0.5 um) carried its current at a gate drive of 0.14 to 0.2 V, so the amplifier output sat at VDD - 0.1 V, the short channel made the needed gate voltage follow VDD, and the mirror load left saturation. The pass device is W = 80 um, L = 2 um now and the mirror load W = 16 um, L = 2 um, which gives at most 11.2 mV/V and holds VTOP down to 1.608 V at every corner run (tt, ff_cold, ff_hot_low, ss_rc_low, fs_hot, ff_rc_high). The larger pass gate cut the regulator's phase margin to 48.3 degrees at ff_cold with the 22 um Miller capacitor. A 30 um Miller capacitor restored 57.5 to 86.8 degrees, but its slower start left VTOP settling when the start timer ran out, and the first CLKOUT periods after the second enable at ss_hot came 3.2% short (osc bench). The Miller capacitor is 22 um again, with a nulling resistor of W = 1 um and L = 100 um (about 33 kohm) in series, which gives 58 to 60 degrees at tt, ff_cold and ff_rc_high (stb bench), and the start at ss_hot is clean again (osc bench, 10 kohm variant).

## Frequency change with the supply

supply_stretch read +2.29% from 1.62 V to 1.98 V at code 32 and tt (schematic, supply bench settings). Each run below held one block on its own fixed 1.8 V supply, with its EN and code inputs from the same 1.8 V, so the change with that block held splits the total (`tran 1n 3u 0 5n`, reltol 1e-4, trtol 1, measured by tcl/supply_post.tcl).

| Block held at 1.8 V | Change (%) | Share (points) |
|---|---|---|
| none | 2.293 | |
| sw_ref | 1.345 | 0.95 |
| sw_ref gate drivers only | 1.356 | 0.94 |
| ota_fd | 1.410 | 0.88 |
| outbuf | 1.878 | 0.41 |
| comp | 1.931 | 0.36 |
| IBIAS source | 2.241 | 0.05 |
| bias | 2.293 | 0.00 |
| dac6 | 2.295 | 0.00 |
| ptat | 2.412 | -0.12 |
| dac_ldo | 2.515 | -0.22 |

The shares add up to 2.31 points. The sw_ref share comes from the supply of its NOR and inverter drivers, whose rail-to-rail gate swing moves the switches' on-resistance, the charge they inject into IN1 and IN2 and the break-before-make gap together. The OTA's share comes from its tail and output sources, lvt PMOS of L = 1 um whose source-drain voltage follows VDD, so gm1, the bandwidth and the loss e rise with VDD. The comparator and outbuf shares are loop delay, which counts twice in each half period.

## Regulator starved its pair at fs_hot

With the longer pass device, the osc bench at fs_hot (slow NMOS and fast PMOS in this kit's fs files, 125 C, 1.62 V) ran its first CLKOUT periods 22.8% short, because VTOP rose at about 1 V/us and settled near 2.8 us, after the start timer. The followers that lift VREFP and the feedback tap to the NMOS pair (W = 8 um, L = 0.5 um) put the pair's gates at 0.61 V there, which left the tail at 34 mV in deep triode, so the pair could not slew the large pass gate with its full tail current. Followers of W = 4 um and L = 1 um lift the gates further, and the first periods at fs_hot, ss_cold and ff_hot_low now lie within 0.3% of the settled period (osc development runs). They cost line regulation at fs_hot, 20.2 mV/V with VTOP held within 5 mV down to 1.644 V only; W = 1 um, L = 2 um gave 29 mV/V and 1.668 V, and W = 2 um, L = 1 um 23.4 mV/V and 1.654 V (dac_ldo bench). That crossing stays listed in signoff/pending.

## Supply stretch brought under 2%

The path from a threshold crossing to the reversal of IN1 shortened from 3.58 ns at 1.62 V to 3.13 ns at 1.98 V at tt (a development deck with the inner nodes saved), and most of the change sat in sw_ref, where the NOR's standard-Vt series PMOS of L = 0.5 um set the break-before-make gap at 0.6 to 1 V above its threshold, so the gap followed VDD steeply (0.415 ns at 1.62 V, 0.252 ns at 1.98 V). Each attempt below is the supply bench at tt on development netlists.

| Attempt | Change | Change from 1.62 V to 1.98 V (%) |
|---|---|---|
| 0 | none | 2.51 |
| 1 | ota_fd current sources and IB diode L = 2 um, W = 8 um (from 1 um, 4 um) | 2.28 |
| 2 | the same at L = 4 um, W = 16 um | 2.18 |
| 3 | comp current sources at L = 2 um | 2.49 |
| 4 | comp output NOR at twice its widths | 2.43 |
| 5 | sw_ref driver inverters at twice their widths | 2.60 |
| 6 | sw_ref final pull-ups at 20 um | 2.51 |
| 7 | sw_ref final inverters at twice their widths | 2.50 |
| 8 | sw_ref series PMOS at L = 0.15 um, with a 20 kohm res_high_po in each turn-on path | 2.20 |
| 9 | attempt 8 with lvt drivers and 6.7 kohm | 2.02 |
| 10 | attempts 9, 2 and 4 | 1.69 |
| 11 | attempts 9, 1 and 4 | 1.71 |

Attempt 11 is built. It puts a quarter of attempt 10's gate capacitance on the OTA's IB node, which the bias has to slew at enable. The sw_ref gap now follows the resistor's RC, and it lies between 0.31 ns (ff_cold) and 0.50 ns (ss_hot) on the sw_ref bench. On development runs the osc, stb and range benches kept every row (tt and ss_cold for osc, the four corners for stb, ss_hot and ff_cold for range). The 0.79% rise of the ramp slope with VDD that remains was not traced to a block.

## Findings of make corners

The first run of `make corners` on the cells with the final supply-stretch changes met every start-up, stability and duty row at the four corners and six crossings, and every duty row under mismatch, and left three findings. At fs_hot code 63 reached 8.476 MHz against 8.5 MHz, and the regulator held VTOP down to 1.644 V only. Under mismatch the frequency at code 32 spread with a standard deviation of 7.5% at tt, and at ff_cold seed 3 code 0 ran at 8.92 MHz, beyond the trim range. The comparator note below mends the first. The regulator's stays listed with its attempts, under "Regulator starved its pair at fs_hot". The trim range at ff_cold seed 3 is traced under "Trim range short of ff_cold sample 3".

## Comparator pairs in triode at fs_hot

This kit's fs corner files pair slow NMOS (vth0 +27 mV, mobility -5%) with fast PMOS (vth0 +155 mV for pfet_01v8_lvt, mobility +10%), the reverse of what the name suggests. At fs_hot the comparator's lvt PMOS threshold fell to 0.08 V, against 0.34 V at ss_hot, while the slow NMOS diode of the decision stage sat at 0.79 V. Every PMOS pair then ran in triode. In the first preamplifier the drain lay 0.16 V below the tail against a saturation voltage of 0.21 V, so gds reached half of gm, and the decision pair's drains sat above its gates. The comparator took 4.16 ns and 3.85 ns on its two edges, against 2.82 ns and 2.60 ns at ss_hot, with 0.83 mV and 1.60 mV of offset, and code 63 ran at 8.476 MHz (comparator delay and range benches, first run of make corners).

Each attempt below is the comparator delay bench on a development netlist at the ten corners of make corners. These decks ran with the kit's spinit (ngbehavior hsa), as signoff runs them; runs without it moved the delays by up to 0.4 ns and are not listed.

| Attempt | Change | fs_hot delays (ns) | fs_hot offsets (mV) | tt delays (ns) |
|---|---|---|---|---|
| 0 | none | 4.158, 3.850 | 0.83, 1.60 | 2.352, 2.222 |
| 1 | decision pair's well at VDD | 3.766, 3.497 | 0.76, 1.46 | 2.278, 2.206 |
| 2 | attempt 1 and second preamplifier loads L = 24 um (from 28 um) | 3.464, 3.718 | 0.40, 0.77 | 2.249, 2.145 |
| 3 | attempt 1 and second loads L = 20 um | 3.653, 4.224 | 0.21, 0.42 | 2.236, 2.106 |
| 4 | attempt 1, first loads L = 18 um (from 21 um), second 22 um | 3.447, 3.762 | 0.28, 0.47 | 2.236, 2.122 |
| 5 | attempt 1, first and second loads L = 18 um | 3.660, 4.281 | 0.08, 0.14 | 2.242, 2.109 |
| 6 | every pair pfet_01v8 | 3.695, 3.873 | 0.04, 0.04 | 3.206, 3.644 |

Attempt 2 is built. At balance at fs_hot the well at VDD raises the decision pair's threshold from -0.02 V to 0.08 V by its body effect, and the shorter second loads lower that stage's drains from 0.73 V to 0.63 V, which halves the offset there (operating points of the comparator delay bench). The decision pair still runs below its saturation voltage at balance at fs_hot, so the gain there stays short of the other corners. Shorter loads slowed ff_hot_low (3.17 ns and 3.64 ns in attempt 5), and standard-Vt pairs slowed every other corner (5.32 ns at sf_cold). In the second run of make corners (doc/corners.md) the comparator takes 3.46 ns and 3.72 ns at fs_hot and no more than 2.77 ns and 3.01 ns elsewhere, code 63 reaches 8.628 MHz at fs_hot, and every other row of that run holds but the regulator's at fs_hot.

## Model returned NaN on its first iteration

The first compiled model failed its operating point with CLKOUT at NaN. Its logic inputs were smoothed with a width of 2% of V(VDD), which is zero on the simulator's first iteration, so every bit divided by zero. The widths are now a fixed 40 mV.

## Dc sweep of the whole oscillator did not converge

The code table is taken by a dc sweep of the whole oscillator with EN held high, so that it comes from the very instances, and the same mismatch draw, that the transient then runs. Gmin and source stepping both failed at the first point and ngspice fell back to a transient operating point that ran for more than three minutes. The loop through the integrator, comparator and switches has no static state that Newton finds. For the sweep alone, 1 ohm resistors tie the decision node to ground and the two integrator outputs to 0.35 V. They are raised to 1e15 ohm before the transient. The sweep of 64 codes then takes about 30 s at tt.

## Pauses of the transient dropped after the dc sweep

The transient pauses at each code step (`stop when time = T`, `alter`, `resume`). Set after the dc sweep, ngspice warns that each pause lies before the sweep's last value and drops its breakpoint, but it keeps the pause, which falls on the first time point past T. Set before the sweep, the pauses print an error at every sweep point. They are set after it.

## ngspice's shell command took the log redirection as its own

The trim bench calls the fit and the model search from the paused transistor run with ngspice's `shell` command. A `> file` on that line was read by ngspice as a redirection of its own output and refused. The search now writes its own log, choose.log, which the bench reads.

## Comparator threshold beyond the divider taps

The model first took the thresholds from the divider taps (0.391 V and 0.308 V at tt) and ran 15% fast. The comparator's threshold node rings beyond the taps after each reversal, to 0.3986 V and 0.3014 V, and is still settling with about 20 ns when the ramp arrives. The fit now reads the threshold where OUTP meets that node.

## VC1 - VC2 higher in the running oscillator than at dc

At tt the running oscillator seemed to hold VC1 - VC2 about 3 mV above the value of the dc sweep at the same code (110.2 mV against 107.2 mV at code 0), and the first fits added that lift to the code table. The lift came from the measurement. The step follows the edges, so the samples crowd at the reversals, where the string rings by 15 mV, and a plain mean of samples weighs those spikes many times over. Taken over the middle half of each ramp with a time-weighted mean, VC1 - VC2 reads 107.02 mV at code 0, 183.79 mV at code 32 and 310.04 mV at code 63, within 0.2 mV of the dc table (agree bench development run at tt). The model now takes the dc table as it is, and every level of the running oscillator is a time-weighted mean.

## Quad fit with three collinear parameters

This note and the next describe the fit that matched the model to the transistors' periods, which the fit described under "Model fitted where it was judged" replaced.

The first fit solved the quad's scale, mobility factor and threshold from the ramp slopes at codes 0, 32 and 63. The three act almost alike on the slope, and the Newton steps drove the threshold to 1.55 V. With the scale matched at code 32 on every trial, no mobility factor and threshold within the device's range met codes 0 and 63 together (the slope per volt of VC1 - VC2 rises 4.2% from code 0 to 32 and 4.8% from 32 to 63 at tt). The threshold is now held at 0.45 V, and the mobility factor and the chopped offset are fitted. The offset acts through the output-port conductance, which is large against the signal conductance at low codes, so it sets the curvature that mobility alone could not. The fitted offset (2.7 mV on tt sample 1) therefore includes what the EKV form leaves out, and the virtual grounds' own offset is printed beside it.

## Comparator fit stopped at its start at ff_cold

At ff_cold the fitted model first missed the transistors by +1.7% at code 0 and +5.3% at code 63, with the comparator's lag still at its starting 3 ns. The model's period moves little and unevenly with the overdrive, so the first derivative taken over a 2% step was noise and no damped step improved the fit. The lag is now first set by secant steps at code 32, the derivatives are taken over 10% steps, and the model runs at reltol 1e-5. The misses at codes 0, 32 and 63 fell to -0.06%, -0.01% and +0.04% at ff_cold, and stay within 0.2% at the other corners.

## Fit stretch at code 63 taken before the start had settled

At ss_hot the first fit stretch, at code 63 from 1.7 us, still carried the overshoot of VC1 - VC2 at enable (415 mV falling to 407 mV), and its periods spread by 1.05%. The lift of VC1 - VC2 over the dc table that it gave was interpolated into codes 33 to 62, and the model then missed the transistors by +0.9% at the chosen code 52 of ss_hot sample 1. The stretches now start 2 us after enable and 0.8 us after each upward step.

## Trim range short of ff_cold sample 3

On the trim bench at ff_cold, sample 3 runs at 8.92 MHz already at code 0, so the search ends there with the model at 8.85 MHz, above the 8.24 MHz that the specification allows. The other 15 samples trim within 7.90 to 8.04 MHz (model) with the transistors within 1.1% of the model. The sample draws a chopped OTA offset of 5.3 mV, read from the virtual grounds, which the chopper turns into a frequency shift of about 16% at code 0, where the quad's output-port conductance is twelve times its signal conductance. It also draws 11% more VC1 - VC2 than the nominal corner (97.3 mV against 87.6 mV at code 0), from the PTAT core and its mirrors. The same seed draws the same offset at every corner (5.3 to 5.4 mV), and so do the others (3.7, 1.4 and -0.9 mV for seeds 1, 2 and 4).

Three attempts were run on a copy of the cells, each with the trim bench at ff_cold (samples 1 to 3) and the osc or stb bench.

| Attempt | Change | ff_cold sample 3 | Other rows |
|---|---|---|---|
| 1 | ota_fd first-stage loads at 16 times their area (L = 4 um, W = 8 um from 1 um, 2 um) | offset 2.06 mV, code 0 at 7.21 MHz | code 32 at tt rose to 8.655 MHz, above main_typ's 8.5 MHz; the stb operating point left its held state with the output common mode at 0.48 V; the code-63 fit stretch spread by 9.5% as the start slowed |
| 2 | the loads at 4 times their area (L = 2 um, W = 4 um) | offset 3.18 mV, code 0 at 8.242 MHz, model 8.28 MHz | code 32 at tt 7.931 MHz |
| 3 | attempt 2, with the PTAT branch sources, amplifier pair and loads, output mirror and I_P sink at 4 times their area | code 0 at 7.936 MHz, model 8.00 MHz, within the range | stb at tt: common-mode margin 38.6 degrees against 45, PTAT margin 56.0 degrees, and the held state lost with the output common mode at 0.43 V |

Attempt 3 meets the row for the sample, but the larger loads put four times the gate capacitance on the common-mode feedback node, and that loop's margin falls below the specification's 45 degrees.

Two further attempts were run after the comparator change of "Comparator pairs in triode at fs_hot", each with the trim bench at ff_cold (samples 1 to 4) on development netlists.

| Attempt | Change | ff_cold sample 3 | Other rows |
|---|---|---|---|
| 4 | DAC ratio 1.0185 from 1.017 and base 96.4 mV from 105 mV (`tcl/gen_dac6.tcl`), code 63 kept | code 0 at 8.403 MHz, model 8.344 MHz | dac6 step 1.875% against the 1.9% budget, code 32 at tt 7.650 MHz |
| 5 | attempt 4, with the OTA's first-stage loads at 4 times their area, three units a side on a fixed bias and two on the common-mode feedback, and the feedback's sense pair at W = 12 um | code 2, model 7.977 MHz, transistors 7.977 MHz | stb met at the four corners (common mode 60.9 degrees at ff_cold); sample 2 trimmed with the model at 8.052 MHz and the transistors at 7.248 MHz, 11.1% apart |

Attempt 4 shows that the DAC's range alone cannot reach the sample, since the chopped offset's share of the ramp current does not scale with VC1 - VC2. Attempt 5 trims the sample, but the model and the transistors part at sample 2, which was not traced. Neither is built, and the rows stand in signoff/pending with the sample's figures.

## Model fitted where it was judged

The model was fitted so that its period met the transistors' at codes 0, 32 and 63, and the agree bench then compared the two at code 32, the fit's own residual. The fit now takes no period. Three dc sweeps of the code on the oscillator's own instances give the string's table and the quad's G and g_N (virtual grounds forced to 0.35 V, the decision held low and then high, and the grounds split by 10 mV, as the mrc_core bench takes them), and the quad's scale and mobility factor are fitted to G over every seventh code, within 0.23% at tt. An ac analysis of the same held state gives each side's capacitance, 3.077 pF at tt against 3.083 pF from the core's own configuration. From the running oscillator the fit takes, at codes 0 and 63 alone, the virtual grounds' error (the ota's unity-gain frequency and chopped offset), the capacitance that the charge balance of each ramp gives (the two agree within 0.06% at tt), the thresholds, the applied reference and the delay from a threshold crossing to the turn of the ramp. Codes 16, 32 and 48 are then predictions. On development runs of the agree bench the model read +0.05%, -0.14% and -0.22% from the transistors at those codes at tt, and +0.25%, +0.07% and -0.05% at ff_cold.

## Delay in place that the model could not reproduce

The first comparator of the refitted model was a lag after a smooth decision, fitted to the delay from outp meeting the threshold node to the reversal of the reference across the quad. That delay was 3.52 ns at code 0 and 3.10 ns at code 63 at tt, longer on the slower ramp, while the lag gives the same delay at every slope. The model ran 1.4% to 3.5% fast. Two changes were needed. The decision now comes once outp has passed the threshold by an overdrive, so a slower ramp takes longer to decide. The delay is taken from the crossing to the turn of the ramp, where the lines through the middle of two ramps meet, because the integrator's own settling at the reversal counts in the period as much as the comparator does. The model gives the same construct from its own equations, integrated through one reversal in the fit.

## Output common mode moves with the ramp

With those delays the model still ran 3.7% to 7.2% slow at tt. On the transistors outp rose at 1.077 V/us at code 0 against half the differential slope, 1.037 V/us, and at 3.59 V/us against 3.21 V/us at code 63, because the quad's common-mode current reverses with the state and the common-mode loop follows it only slowly. The model's outp is the common mode plus half the differential ramp. The thresholds and the delays are now taken in those terms, each threshold as the common mode plus half the differential output at the instant outp meets the threshold node, after which the fitted codes agree within 0.24% (agree bench development run at tt).

## g_N of the fitted quad 10% high

At ff_cold the quad's form with one threshold, fitted to G, gave g_N 10% above the split sweep's, and under mismatch 5% to 14% above it (trim bench development run at ff_cold, samples 1 to 4). The error term g_N times the virtual grounds' error carries 5% to 15% of the ramp current at code 0, so the capacitance taken from codes 0 and 63 parted by up to 1.76% and the fit stopped. The model scales g_N by a line in VC1 - VC2 through the split sweep's ratios, which meets them within 0.5%, and the two capacitances then agree within 0.44% on the same samples.

## Chopped offset read as the mean of the chopper states

The ota_fd bench took offset_chopped_mv as the mean of the input offsets in the two states of Q. The input chopper reverses the pair's offset with Q, and the references reverse the ramp with Q, so the offset that moves the frequency is the half difference of the two states, and the mean is the share that the chopper leaves fixed. The former cell read 0.026 mV sigma on the mean over seeds 1 to 30 at tt against 3.00 mV on the half difference, which agrees with 1.6 mV from the pair and 2.6 mV that the first-stage loads add. The bench now prints the half difference as offset_chopped_mv and the mean as offset_fixed_mv, and its hold is a clamped copy of each output as in the stb bench, because with loads on a fixed bias the former hold settled every run with the pair cut off. The block bench draws other devices than the whole oscillator at one seed, so its seed 3 is not the oscillator's sample 3.

## OTA offset against the loop's bandwidth

Each attempt below is the ota_fd bench over seeds 1 to 30, the stb bench at the ten corners of make corners and the range bench at fs_hot on development netlists.

| Attempt | Change | Offset sigma at tt (mV) | stb worst dm / cm (deg) | Code 63 at fs_hot (MHz) |
|---|---|---|---|---|
| 0 | none | 3.00 | 49.6 / 65.9 | 8.628 |
| 2 | pair 400 um2, tail 100 uA, long loads, three on a fixed bias and two on the feedback, clamped bench hold | 0.81 | | |
| 8 | pair 800 um2, Miller 23 um, feedback units W = 4 um, L = 2.5 um | 0.666 | 47.8 / 69.9 | 8.363 |
| 11 | pair 400 um2, Miller 18 um, nulling L = 6.5 um | | loop 53.4 at fs_hot | 8.612 |
| 12 | pair 400 um2, output sources 150 uA, Miller 19 um | | 18.8 at ff_rc_high | 8.524 |
| 14 | pair 300 um2, Miller 18 um, nulling L = 5 um | | 54.6 / 66.5, held state lost at sf_cold | 8.534 |
| 16 | attempt 14 with two fixed units and three on the feedback a side | 1.03 | 54.9 / 57.1 | 8.596 |

Attempt 16 is built, with the tail at 100 uA, the output sources at 150 uA a side and the supply current at tt 0.70 mA against 0.52 mA. The larger pair's gate capacitance, about 2.4 pF a side at 800 um2, takes charge from the ramp at every reversal as the virtual grounds move by the OTA's error, so code 63 at fs_hot fell below 8.5 MHz until the loop was made faster, and a faster loop costs margin at ss_rc_low and ff_hot_low. Long loads also left the common-mode feedback no headroom at fs_hot (wider loads fixed it) and slowed the common-mode loop to 43.9 degrees (shorter feedback units fixed it), and three fixed units a side left the output common mode 10.5 mV off at sf_cold, outside the stb bench's held state. The offset misses its 0.6 mV aim and stands in signoff/pending.

## PTAT spread from the branch sources

I_P spread by 6.6% at tt and 7.5% at ff_cold (one sigma, seeds 1 to 30, ptat bench). A sensitivity run at tt, one operating point for each device with 1 mV in series with its gate, weighted by the kit's mismatch slopes, ranked the devices: the branch sources MBB and MA took 6.5 and 5.1 of 8.9 points. The level-shift resistors carry the branch currents, so a mismatch d between the branches shifts the loop's balance by d (VT + I R), which with I R = 0.2 V is 4.2 times d against VT ln 8. The shift is 0.1 V now and the emitter ratio 1 to 24 (R_P scaled so that the string is unchanged), which brings the factor to 1.5 and divides the amplifier's offset by 1.53. The shift cannot go lower, since the amplifier tail then loses its headroom at fs_hot.

| Attempt | Change | I_P sigma (%) | stb_ptat at tt (deg) | Start-up at tt (us) |
|---|---|---|---|---|
| 0 | none | 6.63 tt, 7.51 ff_cold | 73.5 | 0.546 |
| 1 | ratio 1 to 24, shift 0.1 V, sources and mirror 8 by 8 um, pair 64 by 4 um, sink 16 by 8 um | 1.52 tt, 1.76 ff_cold | 37.8, ringing | 1.94 |
| 3 | sources and mirror 12 by 12 um, pair 64 by 2 um | 1.76 (estimate) | 68.1 | 0.81 |
| 4 | sources and mirror 16 by 16 um, loads 6 by 12 um, sink 24 by 12 um | 1.40 (estimate) | 69.8 | 1.21 |
| 6 | attempt 3 with a start kick of 20 uA | 1.21 tt, 1.44 ff_cold | 68.0 | 0.72 |

Attempt 6 is built. The pair of attempt 1 (256 um2) loaded the amplifier's inputs, whose source impedance is the level shift and R_P, and put a pole near the 1.4 MHz crossover. The sources of attempt 4 put so much gate area on the mirror node that I_P settled only 1.2 to 1.4 us after EN. VC1 - VC2 now spreads by 0.9% to 1.5% at codes 0, 32 and 63 at tt, ss_hot, ff_cold and fs_hot (dac6 bench, seeds 1 to 30), stb_ptat lies within 60.6 to 73.1 degrees at the ten corners, and I_P settles within 0.67 to 0.98 us.

## String top lowered for headroom and a lower g_N

The top unit of the regulator's feedback divider is half a unit now, so VTOP sits at 30.5/11 of VREFP, 1.525 V, against 1.55 V. At fs_hot VTOP then holds within 5 mV of its 1.98 V level down to 1.6197 V (dac_ldo bench on a development netlist), the fourth attempt on that crossing, and g_N at code 63 falls 3.7%, which lowers the share of the OTA's offset. The quad's triode margin at code 63 falls to 0.136 V at ss_cold, 0.089 V at ss_hot and 0.080 V at fs_hot (mrc_core bench), and code 63 still reaches 8.5 MHz at ss_hot and fs_hot (range bench). A string top of 1.494 V left 58 mV at fs_hot and was not taken.

## Low threshold read 24 mV high under mismatch

At ff_cold sample 1 on the new cells the fit read the low threshold at 0.326 V against 0.302 V, took a delay in place of 11.7 ns at code 0 against 3.9 ns at the other samples, and the model ran 1.67% above the transistors at the chosen code 13 (trim bench development run at ff_cold, samples 1 to 4). The fit averaged every crossing of outp with the threshold node, and as the switches turned over at the top of a ramp the node passed outp once more, which counted as a falling crossing at about 0.40 V. Each threshold is now taken where outp first meets the node after the middle of the ramp before a turn. The same files then gave the model at +0.44% and -0.41% from the transistors at the chosen codes of samples 1 and 2.

## Dc sweeps slow under the kit's start-up file

The first clean-clone CI run of the refitted model took 194 CPU minutes against 150, and the trim bench alone 97. In it the three dc sweeps of the code took about 3 minutes of each trim run at ff_cold, while the same deck ran them in 26 s outside signoff. signoff starts ngspice with the kit's `ngbehavior=hsa`, under which the sweep over every code, each point a jump of the transmission-gate tree, took 87 s for 64 codes (a development deck at ff_cold). The string carries no current into the tree, so one operating point now gives the level of every tap, and the conductance sweeps visit every ninth code. A settling time of 0.45 us after each code step of the transient was tried as well and left the periods at ss_hot spread by up to 2% and VC1 - VC2 at the chosen code 3 mV short of its table, which the trim bench's draw check caught at all four samples (trim bench development run at ss_hot), so the steps keep their 0.7 us and only the window at the chosen code is shorter, 0.6 us.

## Trim at 8 seeds at ff_cold and fs_hot

The trim bench of signoff/corners.toml ran at seeds 1 to 8 at ff_cold and fs_hot on the cells of commit c1d76c2 (`signoff sim signoff/corners.toml trim --corner ff_cold,fs_hot --samples 8 -j 8`, 60 CPU minutes). Every ff_cold sample trimmed, with the model at 7.91 to 8.03 MHz, the transistors at 7.85 to 8.02 MHz and codes 10 to 14. Six fs_hot samples trimmed, with the model at 7.95 to 8.04 MHz, the transistors at 7.86 to 8.09 MHz and codes 51 to 59. The model read 1.31% above the transistors at ff_cold sample 5 and 1.22% at fs_hot sample 6, beyond the 1.2% of the project's budget rows, though the transistors stayed within 7.85 to 8.09 MHz. Samples 3 and 8 at fs_hot gave no figure. Their code-0 stretch of 1 us held fewer than three periods, because code 0 runs below 3 MHz there, and the bench failed as it must. Code 63 at fs_hot reached only 8.42 MHz at sample 1, which the search still met at code 59. The stretch at code 0 must grow to about 1.3 us to hold three periods at 2.5 MHz, and neither change was made in this release.

## Comparator trip points apart at fs_hot

Under mismatch the comparator's offset at the lower threshold differed from that at the upper one by 8.2 mV (one sigma, seeds 1 to 30) at fs_hot, 1.2 mV at ff_hot_low and no more than 0.3 mV at the other corners and crossings, and the offset itself spread by 6.0 to 7.2 mV there and by 9.5 and 16.6 mV at the two thresholds at fs_hot. The ramp's swing is the threshold gap plus that difference, so a sample's period moved with it, and one sample of another seed ran code 63 at 7.235 MHz at fs_hot. At fs_hot the first preamplifier's loads, 22.5 kohm at tt, read 28 kohm (high resistor corner at 125 C) and sat at 0.56 V, while this kit's fast lvt PMOS put the tail only 0.37 V above the inputs. The pair then had 0.15 V from source to drain at the upper threshold and 0.10 V at the lower one, and the stage's gain fell from 1.26 to 0.64, so the offset of the later stages reached the input undivided and twice as large at the lower threshold.

The first preamplifier now runs 80 uA into 7.5 kohm loads of twice the width, which sit at 0.30 V at tt and 0.38 V at fs_hot, and its pair is 120 um by 0.5 um (60 um2 a device) against 16 um by 0.35 um. At fs_hot the pair keeps 0.33 V and 0.25 V and a gain of 3.7 and 3.4 at the two thresholds. The second pair is 32 um by 0.5 um on 21 kohm loads, which leave its drains at 0.43 V at tt and 0.54 V at fs_hot, and the decision stage's NMOS mirror is 2 um by 0.35 um against 1 um by 0.5 um, so its diode sits at 0.67 V and the decision pair keeps 0.19 V at fs_hot. The supply current at tt rose from 0.703 to 0.745 mA (osc bench at tt on a development netlist of an earlier sizing with a 12 um2 second pair).

| Comparator | offset sigma, tt to ss_cold (mV) | offset sigma, crossings (mV) | difference sigma, worst (mV) | delay at ss_hot, rise and fall (ns) | delay at fs_hot (ns) |
|---|---|---|---|---|---|
| former | 6.0 to 6.3 | 6.0 to 7.2, and 9.5 and 16.6 at fs_hot | 8.15 (fs_hot) | 2.72, 2.17 | 3.46, 3.20 |
| first pair 40 um2, loads 0.27 V | 2.5 to 2.7 | 2.4 to 3.4 | 0.08 (fs_hot) | 2.57, 2.25 | 2.47, 2.30 |
| first pair 60 um2, second 12 um2 | 2.45 to 2.86 | 2.30 to 3.69 | 0.10 (fs_hot) | 2.76, 2.40 | 2.67, 2.52 |
| built, second pair 16 um2, loads 0.30 V | 2.25 to 2.60 | 2.13 to 3.25 | 0.16 (fs_hot), 0.01 elsewhere | 2.87, 2.52 | 2.69, 2.55 |

Each row comes from development decks of the comparator alone with its bias cell, offsets by bisection of operating points at seeds 1 to 30 and delays from a 2 mV/ns ramp with mismatch off, under the kit's hsa start-up as signoff runs it. The second row ran its offsets at tt and the three worst crossings only, and every other row at the four corners and six crossings of make corners. The built comparator's offset spreads most at fs_hot (3.11 and 3.25 mV), ff_hot_low (3.15 mV) and ss_rc_low (3.03 mV), a little above the 3 mV aim, where the hot fast or low-resistance corners lower the first stage's gain. A wider mirror of 4 um by 0.5 um added 0.5 ns at every corner, and a larger second stage current added offset without speed. With the first sizing the whole oscillator ran 8.074 MHz at code 32 at tt against 8.111 MHz, and code 63 reached 8.729 MHz at fs_hot against 8.607 MHz and 16.943 MHz at ff_cold against 17.061 MHz (osc and range benches, `signoff sim` on that development netlist).

## Comparator offset read as delay

The fit solved the comparator's lag and overdrive exactly from the delays in place at codes 0 and 63, taken from outp meeting the threshold node. An offset moves both trip points the same way and leaves the period unchanged to first order, but the fit read it as delay, and the overdrive it solved widened the swing at both thresholds. The model now carries the offset at each threshold (v_offset and v_offset_difference in model/telrix_osc.va), and the thresholds in place are taken where outp meets the trip point, the threshold node plus that offset. The offsets come from the sample's own comparator with the integrator held: slow sweeps of outp at 20 mV/us over 80 mV either side of each tap level, with the threshold node held there, read outp less the node where the decision crosses half the supply, once rising and once falling. The lag and overdrive come from ramps of outp through those trip points at 0.5, 1, 2 and 3.5 mV/ns with the threshold loop free, the delay running to the reversal of the reference across the quad, which is what the model's lag drives. At ff_cold with mismatch off these delays were 3.21, 2.90, 2.65 and 2.49 ns (mean of the two edges), and the fit left 0.08% of the half period, 0.14 ns at 0.5 mV/ns (trim bench development run). A lag and overdrive cannot meet the four delays within 0.5% of each delay, since the delay falls more slowly than the inverse of the slope, so each residual counts as its share of the half period at its slope, the share of the period that it moves.

## Operating points of the whole oscillator for the trip search

A bisection on operating points, 12 steps at each threshold within 80 mV, took 126 s at ff_cold sample 2 on a development deck. Every point needed gmin stepping, two fell back to a transient operating point, and the trips differed by 8 mV between two runs of the same draw, one with the kit's start-up file and one without. The same deck with slow sweeps in place of the bisection took 17 s, its dc steps included, and the sweeps agree between their rising and falling runs within 0.19 to 0.22 mV (trim bench runs at ff_cold and tt).

## Outp held through 1 ohm moved by 16 mV

With its inputs held and the chopper reversing with Q, the ota drives 16 to 20 mA into the hold of outp, and through 1 ohm that moved outp by 16 mV whenever the decision changed. A sweep that read the hold's own level showed a comparator trip of +11 mV rising and -5.5 mV falling, where outp itself met the trip at -5.23 and -5.31 mV (development deck at ff_cold sample 2). The holds of outp and outn are 0.01 ohm during the comparator's runs, and the trips are read on outp itself.

## Periods still moving after a code step

At ss_hot, seed 5 of the trim bench (four samples, before this change), the periods within the code-0 window spread by 0.28% to 0.51% and those within the window at the chosen code by 0.30% to 0.35%. VC1 and VC2 moved together after each step: at sample 4 VC1 fell by 4.6 mV from 0.4 us to 1.6 us after the step from code 63 to 0, while VC1 - VC2 over the middle of each ramp moved by 0.5 mV. The regulator's output and the string drift after the load step of the gates' charge, and the quad follows the gate levels as well as their difference. Every window now fails when its last three periods spread by more than 0.1%. With the code-0 window 0.8 us after its step the last three spread by 0.115% at ss_hot with mismatch off (agree bench) and by 0.109% at sample 1 of seed 5 (trim bench), so that window starts 1 us after its step and holds 1.4 us, and the window at the chosen code starts 0.9 us after its step.

## The integrator's turn after the reversal

With the comparator's lag and overdrive from its driven ramps alone, the model's delay from a trip point to the turn of the ramp fell short of the transistors' at code 63, and the model read high at high codes. The trim and agree benches now split the delay in place at codes 0 and 63 at the reversal of the reference across the quad, where IN1 - IN2 crosses zero. The comparator's part meets what its driven ramps give at the ramp's slope, and the miss lay in the part after the reversal, the integrator's turn, which the model held as the ota's one pole alone. That pole gives nearly the same delay after the reversal at every code, about 1.55 ns at ss_hot, while the transistors' delay grows from code 0 to code 63.

The fitted time constant of the turn is what the transistors add after the reversal to the ota's pole. It grows from code 0 to code 63 about as the ramp's slope does, while g_N falls and the virtual ground's capacitance stays, so the turn follows the ramp's slope as an ota that slews would. Per unit slope it is about four times larger at ss_hot than at ff_cold, where the fitted ota bandwidth is 1.8 times higher. The table gives the runs below with mismatch off (agree bench) and the trim bench's samples at ss_hot.

| Run | slope, code 0 and 63 (V/us) | delay after the reversal, code 0 and 63 (ns) | time constant, code 0 and 63 (ns) | slope ratio | G ratio | g_N ratio |
|---|---|---|---|---|---|---|
| agree, ff_cold | 2.810, 8.673 | 0.918, 1.084 | 0.093, 0.249 | 3.09 | 3.03 | 0.867 |
| agree, ss_hot | 1.537, 4.706 | 1.729, 2.073 | 0.177, 0.503 | 3.06 | 3.02 | 0.798 |
| trim, ss_hot sample 1 | 1.494, 4.632 | 1.926, 2.127 | 0.199, 0.498 | 3.10 | 3.04 | 0.801 |
| trim, ss_hot sample 2 | 1.545, 4.742 | 1.846, 2.127 | 0.202, 0.532 | 3.07 | 3.02 | 0.794 |
| trim, ss_hot seed 5 sample 1 | 1.509, 4.634 | 1.601, 1.996 | 0.143, 0.466 | 3.07 | 3.04 | 0.806 |
| trim, ss_hot seed 5 sample 2 | 1.552, 4.723 | 1.602, 2.034 | 0.160, 0.503 | 3.04 | 3.01 | 0.799 |
| trim, ss_hot seed 5 sample 3 | 1.649, 4.899 | 0.874, 1.846 | 0.067, 0.521 | 2.97 | 3.00 | 0.781 |

The model's quad current now follows each reversal through a first-order lag (tau_turn_low, tau_turn_high, g_turn_low and g_turn_high in model/telrix_osc.va), whose time constant moves linearly with g between its values at codes 0 and 63. At one reference g sets the ramp's slope, so this is the slope's form in the model's own terms. The fit finds each time constant by secant steps on the model's own delay after the reversal (proc delay_of) and fails when it sits on 0 or 20 ns, when a turn has no reversal between the trip point and itself, or when the delay after the reversal misses by more than 0.5% of the half period. The time constant stays inside ddt in the .va, since OpenVAF turns a factor outside it into an implicit equation that is singular where the time constant is zero, and the sweep bench's model, which has no turn, then failed its first time point. Seed 5 sample 3, whose ota has a chopped offset of 1.34 mV against at most 0.27 mV in the others, turned 0.874 ns after the reversal at code 0 and needed 0.067 ns, the nearest to the bound of any run here.

The model's frequency moves by about twice the shift of its turn, since the ramp runs on by the shift and then comes back. With the agree bench's card at ss_hot the turn lowered the model's frequency by 0.27% at code 0 and 1.86% at code 63, against 0.25% and 1.85% for four time constants over the period. The comparator's check is now the delay in place from the trip point to the reversal against the driven ramps' lag and overdrive at half the ramp's slope, each residual taken as its share of the half period and failing above 0.5%, which holds the comparator's own error to about 1% of the frequency. It read 0.035% and 0.048% at codes 0 and 63 at ff_cold, and 0.137% to 0.244% at code 0 and -0.177% to -0.284% at code 63 at ss_hot. A lag of twice its fitted value reads 6.9% at 2.35 mV/ns and a half period of 54 ns (tests/model_tests.tcl).

| Run | code | model against transistors (%) |
|---|---|---|
| agree, ff_cold | 0 and 63, fitted | +0.296, -0.065 |
| agree, ff_cold | 16, 32, 48 | +0.296, +0.189, -0.007 |
| agree, ss_hot | 0 and 63, fitted | -0.145, +0.717 |
| trim, ff_cold | 13 | +0.024 |
| trim, ss_hot samples 1 and 2 | 54, 53 | -0.475, -0.320 |
| trim, ss_hot seed 5 samples 1 to 3 | 54, 53, 50 | -0.197, +0.051, -0.789 |

The agree bench at ss_hot failed its own settling check at code 48, where the last three periods spread by 0.103% against 0.1%, so it gave no predicted figure. Its fitted codes and the stretches at codes 16 and 32 had settled. The same run's table, read through the bench's procs with the settling check reported and not enforced, gave -0.253%, -0.272% and -0.144% at codes 16, 32 and 48.

The trim search reads the model's frequency from a transient of 2 ns steps at the default tolerance. At seed 5 sample 3, code 50, that transient gave 7.931 MHz where one with reltol 1e-5 and steps of at most 1 ns gave 7.969 MHz, and with no turn in the card 8.031 MHz against 7.948 MHz. At seed 5 sample 2 the finer transient chose code 52 against 53. The chosen codes' errors above therefore carry up to about 1% of the search's own step error, which stands apart from the turn.

The runs were `signoff sim signoff/telrix.toml agree --corner ss_hot,ff_cold --samples 0 -j 2`, `signoff sim signoff/telrix.toml trim --corner ss_hot --samples 2 -j 3`, the same with `--samples 3 --seed 5`, and `signoff sim signoff/telrix.toml trim --corner ff_cold --samples 0 -j 1`. The sweep bench at ss_hot gave step_max 1.625% and step_min 1.558% with no turn in its model.

## Settling and the search's tolerance after the turn

Every window of the agree bench now starts 0.9 us after its step, as the window at the chosen code does, and the search's model runs at reltol 1e-5 with steps of at most 1 ns. The search then read 7.969 MHz at code 50 of seed 5 sample 3, where 0.5 ns steps at reltol 1e-6 read 7.968 MHz, and its transient took 6 s against 2 s (the search deck of that sample run alone). With both changes the agree bench at ss_hot read -0.245%, -0.271% and -0.181% at codes 16, 32 and 48, with its stretches at codes 16, 32 and 48 settled within 0.040%, 0.032% and 0.009%, and the trim bench at ss_hot seed 5 chose codes 54, 52 and 50 with the model at -0.101%, -0.095% and -0.314% from the transistors (`signoff sim signoff/telrix.toml agree --corner ss_hot --samples 0` and `trim --corner ss_hot --samples 3 --seed 5`). The stretch at code 63, then taken from 2.0 us, spread by 0.092% in the agree run and up to 0.087% in the trim run, so the first stretch now starts at 2.2 us and every later step 0.2 us later.

## Comparator bench on its own trip points

The comp bench ramped OUTP 10 mV past the nominal thresholds and took its offsets from a second comparator with its own mismatch draw, so a sample whose offset exceeded 10 mV gave no delay, and its bisection searched only the 50 mV of the offset rows' bound. It now bisects on operating points of the very instance whose delays it measures, with its minus input tied to each divider tap through 0.1 ohm and a window of 80 mV either side, prints nothing where a trip point falls within the last step of the window, and ramps 20 mV past the sample's own trip points at 2, 0.7 and 3.5 mV/ns. Each delay runs from the crossing of the sample's own trip point to the decision at VDD/2, and vth_high_v and vth_low_v are OUTP at those crossings at 2 mV/ns, so the sweep bench's thresholds now carry the sample's offsets.

At ff_cold, where the decision, outbuf and sw_ref sat mid-rail near a trip point, gmin and source stepping both failed and ngspice fell back on a transient operating point that left the comparator in a false state, at 8 of the 32 operating points of sample 1 (a development deck under ngbehavior hsa). The 30 seeds of the signoff run then read the offset difference with a standard deviation of 1.05 mV, and sample 1 a delay of -0.15 ns at 0.7 mV/ns. The operating points now open the decision's path to outbuf (1 mohm in the transient) and park outbuf's input low, which leaves the comparator's static transfer unchanged, since its output drives only gates. The same 30 seeds then read 0.042 mV, with no transient operating point in any run.

On the former comparator, before the repair under "Comparator trip points apart at fs_hot", every seed of 1 to 30 gives its delays at tt, ss_hot, ff_cold and fs_hot (`signoff sim signoff/corners.toml comp --corner C --samples 30 -j 2`).

| Corner | offset_high_mv, mean and sigma | offset_low_mv, mean and sigma | offset_difference_mv, mean and sigma | delay_rise_ns and delay_fall_ns, means |
|---|---|---|---|---|
| tt | 0.68, 6.19 | 0.69, 6.20 | 0.009, 0.061 | 2.234, 2.162 |
| ss_hot | 0.76, 6.30 | 0.79, 6.36 | 0.034, 0.280 | 2.690, 2.563 |
| ff_cold | 0.64, 6.12 | 0.64, 6.13 | 0.006, 0.042 | 1.842, 1.810 |
| fs_hot | 2.09, 9.65 | 3.11, 16.75 | 1.02, 8.10 | 3.319, 4.114 |

With that comparator the difference misses its aim of 0.5 mV at fs_hot alone, where the lower trip point spreads by 16.75 mV against 9.65 mV at the upper, and the rise delay spreads by 0.20 ns against 0.03 ns elsewhere.

## Comparator bench at 30 seeds on the repaired comparator

The comp bench on its own trip points ran at seeds 1 to 30 at the four corners and six crossings on the comparator of "Comparator trip points apart at fs_hot" (`signoff sim signoff/corners.toml comp --corner tt,ss_hot,ff_cold,ss_cold,ff_hot_low,ss_hot_high,ss_rc_low,ff_rc_high,sf_cold,fs_hot --samples 30 -j 3`). Every one of the 300 runs gave its offsets and its six delays.

| Corner | offset_high_mv sigma | offset_low_mv sigma | offset_difference_mv sigma | delay_rise_ns and delay_fall_ns, ranges |
|---|---|---|---|---|
| tt | 2.55 | 2.55 | 0.008 | 2.30 to 2.44, 2.31 to 2.47 |
| ss_hot | 2.65 | 2.65 | 0.006 | 2.80 to 2.94, 2.77 to 2.93 |
| ff_cold | 2.41 | 2.40 | 0.009 | 1.87 to 2.01, 1.91 to 2.06 |
| ss_cold | 2.30 | 2.29 | 0.012 | 2.21 to 2.37, 2.29 to 2.48 |
| ff_hot_low | 3.20 | 3.21 | 0.011 | 2.49 to 2.71, 2.63 to 2.81 |
| ss_hot_high | 2.58 | 2.59 | 0.006 | 2.69 to 2.82, 2.73 to 2.89 |
| ss_rc_low | 3.08 | 3.07 | 0.010 | 2.64 to 2.82, 2.63 to 2.80 |
| ff_rc_high | 2.17 | 2.17 | 0.007 | 1.95 to 2.06, 2.06 to 2.20 |
| sf_cold | 2.31 | 2.31 | 0.012 | 2.17 to 2.33, 2.28 to 2.48 |
| fs_hot | 3.16 | 3.30 | 0.162 | 2.71 to 2.88, 2.93 to 3.09 |

The difference of the two offsets now spreads by at most 0.162 mV against 8.10 mV before at fs_hot, and the comparator's share of the frequency spread, the difference over the 100 mV between the thresholds, falls from 8.1% to 0.16% there. The offset itself spreads by 2.2 to 3.3 mV against 6.1 to 16.8 mV. It stays above the 3 mV aim at ff_hot_low, ss_rc_low and fs_hot, where a hot fast or low-resistance corner lowers the first stage's gain, and it moves both trip points alike, which the model now carries. The slowest delay is 3.09 ns at fs_hot, within the plan's 4 ns.

## Trim at 8 seeds at fs_hot, ss_hot and ss_cold on the repaired comparator

The trim bench of signoff/corners.toml ran at seeds 1 to 8 at fs_hot, ss_hot and ss_cold on the cells and benches of commit 60bef9d, with the windows of "Settling and the search's tolerance after the turn" (`signoff sim signoff/corners.toml trim --corner fs_hot,ss_hot,ss_cold --samples 8 -j 7`). Every ss_hot and ss_cold sample trimmed and met every check. At fs_hot code 63 ran at 8.576 to 8.819 MHz at every sample, where the former comparator left one sample of another seed at 7.235 MHz, but every sample failed a check of the bench.

| Corner | chosen codes | model (MHz) | transistors (MHz) | model against transistors (%) | delay in place, code 0 (ns) | delay in place, code 63 (ns) |
|---|---|---|---|---|---|---|
| ss_hot | 52 to 54 | 7.935 to 8.012 | 7.949 to 8.025 | -0.265 to -0.111 | 6.14 to 7.33 | 6.37 to 6.84 |
| ss_cold | 27 to 31 | 7.903 to 8.058 | 7.942 to 8.097 | -0.715 to -0.478 | 4.56 to 5.37 | 4.89 to 5.19 |
| fs_hot, samples 1, 3, 4, 5 and 7 | 55 and 56 | 7.945 to 7.969 | 7.888 to 7.906 | +0.558 to +0.848 | 5.22 to 5.74 | 7.01 to 7.34 |

At those five fs_hot samples the search and the transistors ran to the end, but the comparator's check failed. Its delay in place from the trip point to the reversal of the reference read 1.3 to 1.6 ns shorter than the driven ramps predicted at code 0 and 0.5 to 0.6 ns longer at code 63, 0.91% to 1.12% and -0.87% to -1.02% of the half period against the check's 0.5%, where ss_hot and ss_cold read 0.12% to 0.40% and -0.18% to -0.35%. The in-place delay grows with the ramp's slope at fs_hot while the driven ramps' falls, so the two part by an error that a wrong threshold position of about 1 mV would give, but the cause is not traced. One lead was read from sample 1's table and not followed to its end. The bench takes the trip point's time from the line fitted to the differential ramp, and at code 63 the outputs' common mode stood 2.5 mV below its mean at the rising crossing and 2.1 mV above it at the falling one, so outp itself met the trip point about 1.1 ns and 0.9 ns later than the line says. At code 0 the same reading did not settle which crossing the comparator answered. The model's errors of opposite sign at the two codes cancel in part near code 55. At samples 2, 6 and 8 the stretch at code 63, 2.2 to 2.7 us, spread by 0.102% to 0.127% against 0.1%, and the bench stopped before the search. At ss_hot the same stretch spread by 0.062% to 0.088%.

Design review
=============

The plan was reviewed before any design work by reading the specification and the plan alone. Each finding below gives its failing case, the change made to the plan, and the bench and row that cover it. Rows named here are those of ``signoff/telrix.toml``. Where the covering bench is not built yet, the row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 10 38 30 18

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - Typical corner, code 32, OTA bandwidth 40 MHz, 1 pF. The OTA needs about 25 mV of input error to ramp, and the quad's output-port conductance ("Study and Modelling of the MRC", section 3.6, eq. 3-68) turns it into a current against the signal, so the frequency falls to about 4.4 MHz.
     - The loss e = g_N / (C w_u) is part of the frequency law and the model. The OTA is sized for at least 80 MHz unity-gain bandwidth, and the thresholds sit a quarter of the reference apart.
     - osc (main_typ), stb (stb_dm), agree (agree_mid)
   * - 2
     - serious
     - The lvt mobility and its degradation terms make G at a fixed gate 2.6 to 2.9 times larger at -40 C than at 125 C. With the MIM spread, the fixed-code spread is about 3.5, and codes 0 and 63 cannot reach 7.5 and 8.5 MHz at ff_cold and ss_hot with steps of 2%.
     - VC1 - VC2 is made PTAT by a PTAT current down the DAC string, so G follows about T^-0.8. The quad devices are at least 7 um wide.
     - range (range_low, range_high), sweep (step_max)
   * - 3
     - serious
     - Gates at VDD - 50 mV. The degradation terms make G fall 26% from 1.62 V to 1.98 V, and the supply row prints about -24%.
     - The string hangs from VTOP, regulated at 1.55 V by dac_ldo from VREFP.
     - range, supply (supply_stretch)
   * - 4
     - serious
     - ss, 1.62 V, -40 C. Standard-threshold PMOS input pairs at 0.35 to 0.6 V have no room for their tail.
     - Every PMOS input pair is pfet_01v8_lvt, with at least 150 um2 a device in the OTA against its larger mismatch.
     - osc and stb at ss_cold (startup, stb_dm, stb_cm)
   * - 5
     - serious
     - Chopping at the OTA outputs swaps the 0.30 V and 0.40 V nodes at each edge. The OTA must slew 0.4 V while the virtual grounds jump, losing about 130 fC of a 200 fC ramp, with an error that depends on the code.
     - The chopper sits inside the OTA, at the input pair and at the first-stage output.
     - trim (duty, agree_chosen)
   * - 6
     - serious
     - The specification asks for a drawn core under DRC, LVS, extraction and a planted layout fault, and the plan had only the models configuration.
     - mrc_core is drawn by a Magic script and gets a configuration of kind analog, its layout key in telrix.toml, and a layout fault.
     - mrc_core configuration (drc, lvs, pex)
   * - 7
     - moderate
     - The loop delay was counted once. The ramp overshoots during the delay, so the delay counts twice in each half period, and at ss_hot, code 63, f63/f0 falls below the needed ratio.
     - t_half = 2 C dVth (1 + e) / (G Vin) + 2 t_d in the law and the model. The comparator delay is held to 4 ns at ss_hot.
     - range, sweep, agree
   * - 8
     - moderate
     - The count is read one period after the window closes, so a bit takes 18 periods. With EN and rst_n released together the first window opens before the oscillator settles, and a true count of 133 can read 125.
     - The search waits four reference periods after reset release, then takes 18 periods a bit, 113 us in all.
     - sar_tb (logic_bench), trim (cal_time, freq_trimmed)
   * - 9
     - moderate
     - ss_cold, code 63. VC2 reaches 1.322 V and the quad's pinch-off end sits at VSB 0.6 V, where VT is 0.62 V, so the quad leaves triode.
     - References at 0.55 V and 0.15 V, VTOP 1.55 V and VC1 - VC2 from 105 mV, leaving 0.11 V of margin at ss_cold.
     - range at ss_cold and ss_hot
   * - 10
     - moderate
     - The quad draws 15 to 45 uA from VREFP. Through 1 kohm this moves VREFP while the divider on the pins keeps dVth, shifting f by 3 to 8% with corner.
     - The references are specified with a 100 ohm source and the switches are below 75 ohm. The model draws no current from VREFP or VREFN. It takes the reference applied across the quad, after the sources and switches, from the running oscillator at codes 0 and 63, and its error at codes 16, 32 and 48 holds the drop's change with code.
     - osc, agree
   * - 11
     - moderate
     - About 41 whole-oscillator runs, model benches refitting, and faults on long benches give 25 to 56 minutes of CI on 8 cores.
     - One osc run a corner gives startup, main_typ and idd. The supply bench runs at tt only. Faults go on short benches.
     - the whole CI run
   * - 12
     - moderate
     - A static integrator-slope bench with the switches fixed does not hold the virtual grounds, and fits G about 45% low.
     - The model's slope bench toggles the switches and the chopper at the oscillator's rate.
     - agree (agree_mid)
   * - 13
     - serious
     - Typical corner, clk_ref running, EN low. Reset is released and EN rises 150 us later. With CLKOUT low every window counts 0, so each bit is kept, and the search ends at code 63 with done high, about 12 MHz at tt and near 20 MHz at ff_cold. With EN 30 us after reset, the search ends at code 48 or above with done high.
     - telrix_trim takes EN. The search is held in reset while EN is low and starts its four-period wait once EN and rst_n are both high, and done stays low when any window counts zero.
     - sar_tb (logic_bench): the cases enable_late_25 (EN 150 us after reset), enable_dropped_38 and enable_dropped_late_9 end at the expected code with done high, and dead_oscillator keeps done low
   * - 14
     - serious
     - ngspice draws mismatch in netlist order, so at one seed the OTA's own bench and the whole oscillator simulate different samples. A difference of 1.4 mV in OTA offset moves f by 2.2% at 1.6% a mV, beyond agree_chosen, and 1 mV of PTAT amplifier offset adds 1.9%.
     - Every figure that the model's fit needs is measured on the whole oscillator's own instances, in the same ngspice run that then runs the transistors at the chosen code. The run takes the code table by a dc sweep, visits codes 63, 32 and 0 in one transient, pauses while the fit and the search with the model pick the code, and resumes at that code. The bench prints VC1 - VC2 at the chosen code from the fit (dv_chosen_fit_mv) and from the resumed transient (dv_chosen_tran_mv).
     - trim (agree_chosen, main_trimmed) at every corner and seed; in the clean-clone CI run at tt the two figures read 173.96 and 174.08 mV at sample 1, against 184.14 and 184.26 mV at sample 2
   * - 15
     - serious
     - Typical corner, code 32, EN rising. A lone pulse came 0.11 us after the edge, then periods of 61, 75, 93 and 110 ns before the settled 122.5 ns, and an enable after 0.5 us low gave periods down to 55 ns. VC1 - VC2 ran to twice its settled value while the regulator slewed VTOP up, and the integrator left reset halfway between the thresholds.
     - outbuf holds CLKOUT low until a start timer (IB_START/20 into a MIM, a Schmitt trigger) has run out, and a latch clocked by Q releases it in a low phase, so the first pulse is whole. Q and QB run on for the switches and the chopper.
     - osc (startup, startup_period, startup_pulse, restart)
   * - 16
     - moderate
     - Whole-oscillator transients with a 0.1 ns step bound took 40,000 points and 7 to 9 minutes each, and range ended its code-0 run at slow process, 125 C and 1.98 V with 7 settled periods, one short of what its measurement needs.
     - The step follows the edges (reltol 1e-4, trtol 1, 5 ns bound), which moved frequency by 0.08% and duty by 0.01 points at tt and ss_hot. Each run is sized for the start timer and 8 settled periods at the slowest crossing.
     - the whole CI run, osc and range at every corner
   * - 17
     - moderate
     - The stb bench's operating point at ss_cold converged only with abstol and vntol loosened, depended on node order, and with reltol at 1e-4 fell back to a transient that ran for more than 14 minutes. Its hold let both OTA outputs sit high with the input pair cut off, and the loop through Q, the thresholds and the chopper has a balanced state of its own.
     - The hold copies are clamped at VCMO + 0.1 V and return their current to the OTA outputs, and the comparator's decision is held low at DC. The bench voids its run when the held state is missed. The default tolerances serve at every corner, crossing and with the extracted core, with margins unchanged.
     - stb (stb_dm, stb_cm, stb_ldo, stb_ptat) at every corner, and at the crossings in make corners
   * - 18
     - minor
     - supply_stretch reads about +2.3% from 1.62 V to 1.98 V at code 32 against 2%.
     - The reference switches' drivers and the OTA's current sources took about 0.9 points each and the comparator and outbuf 0.8 together (the split is in the design notes). sw_ref's gap is now set by a poly resistor with lvt drivers, the OTA's current sources are L = 2 um and the comparator's NOR is twice as wide, which gave +1.69%, and +1.77% with the comparator of the fs_hot fix (clean-clone CI run).
     - supply (supply_stretch, a stretch row that gates nothing)
   * - 19
     - serious
     - The model was fitted so that its period met the transistors' at codes 0, 32 and 63, and the agree bench compared the two at code 32, the fit's own residual (0.03% at ff_cold). The trim's chosen code at ff_cold sample 3 was code 0, also a fitted point.
     - The fit takes no period or frequency. The quad, the string and the capacitance come from dc and ac analyses of the oscillator's own instances, and the ota's error, the thresholds, the applied reference and the delay in place come from the running oscillator at codes 0 and 63 alone. Codes 16, 32 and 48 and every chosen code but 0 and 63 are predictions.
     - agree (agree_mid, agree_code16, agree_mid_budget, agree_code48), trim (agree_chosen, agree_chosen_budget) at every corner and seed
   * - 20
     - serious
     - A failed fit still printed figures: the fits returned whatever they reached, the mobility factor and the offset were clamped (the offset at 5 mV against 5.3 mV read at ff_cold sample 3), the slope residuals were never printed, an ngspice run with a log counted as run whatever its exit status, and nothing checked the code that the transistors resumed at.
     - Every bench fails when a fit residual exceeds 0.5%, a fitted parameter sits on its bound, ngspice exits with an error or logs one, the transistors run at another code than the search chose, or VC1 - VC2 at the chosen code differs by more than 1 mV between the fit and the running transistors. The first run of the new fit at ff_cold failed on an out-of-range model parameter that the former check would have passed.
     - tests/model_tests.tcl (one case for each path, with truncated, garbled and short dc sweeps and transient tables), trim and agree at every corner and seed
   * - 21
     - serious
     - At ff_cold, one sample of a seed that the configuration does not run fitted with residuals of +19.3% and -15.3% and a comparator lag of 19 ns, and the transistors ran 16.3% from the model at its chosen code.
     - The period fit that split them is gone. Its stand-in faults are traced in the design notes: VC1 - VC2 taken as a plain mean of samples, which crowd at the reversals, the output common mode that moves with the ramp, and the quad's g_N, which the form with one threshold misses by up to 14% under mismatch.
     - trim at every corner and seed, and at 8 seeds at ff_cold and fs_hot in make corners
   * - 22
     - moderate
     - Measured alone at ff_cold the osc, sweep and trim runs took 318 s, 370 s and 347 s against time-outs of 15, 20 and 25 minutes, and on a busy machine CI failed after 1 h 40 min with four time-outs.
     - The sweep runs no transient, the DAC fault runs on it, the agree transient visits codes 63, 0, 16, 32 and 48 after one start, and every time-out is at least four times its bench's run measured alone at its slowest corner (README, Run time).
     - the whole CI run
   * - 23
     - moderate
     - The datasheet stated fixed text that its own table contradicted, named a temporary folder and listed open items other than the committed ones.
     - The datasheet is a written document, doc/datasheet.in.md, whose figures, statuses and open items tcl/datasheet.tcl fills from the run and from signoff/pending, naming the run by its command and commit.
     - tests/datasheet_tests.tcl (a missed row reads as missed, the open items equal signoff/pending)
   * - 24
     - serious
     - The OTA's input pair of 150 um2 a device gives about 1.6 mV of offset, one sigma, and its first-stage loads more. Through g_N / G the chopped offset moves f by 12 times Vos / Vin at code 0 at tt and 15 times at ff_cold, so the frequency at code 0 spread by 15% at ff_cold and sample 3 lay beyond the trim range.
     - The mismatch budget in doc/corners.md gives each block's share of the spread, and the OTA and the PTAT core are sized to it (design notes, "Trim range short of ff_cold sample 3").
     - make corners (budget table), trim (freq_trimmed, main_trimmed) at every corner and seed, stb
   * - 25
     - serious
     - The search leaves the model between 8/(1 + step) and 8 x 129/128 MHz, so a model that reads 1.9% above the transistors puts them at 7.73 MHz at ff_cold while the model's own rows pass.
     - The model's error at codes 16, 32 and 48 and at the chosen code is held to -2% and +1.2% by rows of the project's own configuration.
     - agree (agree_code16, agree_mid_budget, agree_code48), trim (agree_chosen_budget)
   * - 26
     - moderate
     - The whole-oscillator transients asked for add up to about 160 CPU minutes at the benches' former cost, and a separate enable bench about 40 more, against 150.
     - A table of each bench's transient and CPU time at its slowest corner stands in the README (Run time) before any bench is added. The sweep runs no transient, and the agree bench takes its fit and its three predicted codes from one start-up.
     - the whole CI run
   * - 27
     - serious
     - fs_hot, 30 seeds. The comparator's offset at the lower threshold less that at the upper spread by 8.1 mV (one sigma) against 0.3 mV or less at the other corners, so the ramp's swing moved with the draw, and one sample of another seed ran code 63 at 7.235 MHz, which no code trims. The first preamplifier's loads sat at 0.56 V while the fast lvt PMOS put its tail 0.37 V above the inputs, so its pair ran in triode with a gain of 1.26 at the upper threshold and 0.64 at the lower.
     - The first preamplifier runs 80 uA into loads at 0.30 V (0.38 V at fs_hot) with a pair of 60 um2 a device, the second pair is 16 um2 on lower loads, and the decision stage's mirror is wider and shorter. The difference now spreads by 0.162 mV at fs_hot and 0.012 mV or less elsewhere, the offset by 2.2 to 3.3 mV, and code 63 reaches 8.72 MHz at fs_hot (design notes, "Comparator trip points apart at fs_hot").
     - comp bench at 30 seeds at every corner and crossing in make corners (comp_offset_difference_sigma), range at fs_hot, trim at 8 seeds at fs_hot, ss_hot and ss_cold
   * - 28
     - serious
     - ss_hot and ss_cold, samples of another seed. The model read -3.38% and -2.65% from the transistors at the chosen code. The fit solved the comparator's lag and overdrive exactly from the delays in place at codes 0 and 63, and read offsets of about 22 mV, which move both trip points alike, as delay.
     - The model carries the comparator's offset at each threshold, and its lag and overdrive are fitted to ramps driven through the trip points of the sample's own comparator, so the delays in place become a check with a printed residual. The comparator's offset is 2.2 to 3.3 mV (one sigma) against 6.1 to 16.8 mV before.
     - trim (agree_chosen, agree_chosen_budget) at every corner and seed, agree, trim at 8 seeds at ss_hot and ss_cold in make corners, tests/model_tests.tcl
   * - 29
     - moderate
     - The comp bench ramped 10 mV past the nominal thresholds against an offset spread of 7.4 mV, so 4 of 30 seeds at tt and 12 at fs_hot gave no delay, and its bisection window equalled the offset rows' 50 mV bound, so a clipped offset passed.
     - The bench bisects the trip points of the very comparator whose delays it measures over 80 mV either side, prints nothing for a trip within the last step of that window, and ramps 20 mV past the sample's own trip points at three slopes. All 300 runs at ten corners gave every figure.
     - comp bench at 30 seeds at every corner and crossing in make corners
   * - 30
     - moderate
     - A sample whose code 63 ran below 7.76 MHz stopped the trim bench with a message about a fit step.
     - The bench prints the transistors' frequency at codes 0 and 63 before any fit step and fails with those figures when the sample lies outside the trim's range. Each stretch holds three periods at 2.5 MHz and fails when its last three periods spread by more than 0.1%.
     - tests/model_tests.tcl, trim
   * - 31
     - minor
     - The datasheet named a run of "commit 4640b77 plus uncommitted changes", and the README claimed every row at every seed where the run holds seeds 1 to 4.
     - The datasheet is filled in the clean clone of the CI run, at its committed tree, and the README names the seeds.
     - tests/datasheet_tests.tcl, README
   * - 32
     - moderate
     - make corners started its five sets side by side at two jobs each, and its last set ran on two cores alone for more than an hour.
     - The sets run one after another on every core.
     - make corners-reduced (a reduced copy of the configuration)
   * - 33
     - minor
     - With EN tied to VDD on a 20 us ramp, CLKOUT started below 1.62 V with short pulses.
     - The documents require EN to rise with VDD in range for a whole first pulse.
     - no bench, the documents alone

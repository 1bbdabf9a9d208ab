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

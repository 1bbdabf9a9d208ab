| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency after trim, every corner and mismatch seed (model) | at least 7.76, at most 8.24 | 8.9 | MHz | ff_cold sample 3 | 7.85 | 8.9 | missed on the schematic |
| Frequency at code 0, every corner (transistors, extracted core) | at most 7.5 | 6.4 | MHz | ff_cold | 3.5 | 6.4 | met on the schematic |
| Frequency at code 63, every corner (transistors, extracted core) | at least 8.5 | 9 | MHz | ss_hot | 9 | 16.4 | met on the schematic |
| Largest frequency step between adjacent codes, all 64 codes (model) | at most 2 | 1.7125 | % | tt | 1.6979 | 1.7125 | met on the schematic |
| Smallest frequency step between adjacent codes, all 64 codes (model) | at least 0 | 1.3091 | % | ss_cold | 1.3091 | 1.3237 | met on the schematic |
| Duty cycle at the chosen code, every corner and mismatch seed (transistors) | at least 47, at most 53 | 50.24 | % | ff_cold sample 4 | 49.81 | 50.24 | met on the schematic |
| Oscillation within this time of enable, every corner (transistors) | at most 3 | 2.1 | us | ss_hot | 1.55 | 2.1 | met on the schematic |
| PTAT reference current settled after enable, every corner (transistors) | at most 3 | 0.596 | us | ss_cold | 0.445 | 0.596 | met on the schematic |
| Calibration complete after reset release, every corner and seed (model) | at most 120 | 113.14 | us | ss_cold sample 4 | 112.91 | 113.14 | met on the schematic |
| Supply current at 1.8 V, 27 C, near 8 MHz (transistors) | at most 1.6 | 0.517 | mA | tt | 0.517 | 0.517 | met on the schematic |
| Model frequency error against transistors at code 32, every corner | at least -2, at most 2 | -1.2 | % | ss_cold | -1.2 | 1 | met on the schematic |
| Model frequency error against transistors at the chosen code, every corner and seed | at least -2, at most 2 | 0.75472 | % | ss_hot sample 2 | -0.63291 | 0.75472 | met on the schematic |
| Whole oscillator at the set code 32, typical corner (transistors) | at least 7.5, at most 8.5 | 7.9 | MHz | tt | 7.9 | 7.9 | met on the schematic |
| Whole oscillator at the code the trim chose, every corner and seed (transistors) | at least 7.76, at most 8.24 | 8.95 | MHz | ff_cold sample 3 | 7.9 | 8.95 | missed on the schematic |
| Integrator OTA differential loop phase margin, every corner | at least 45 | 62.6 | deg | ss_hot | 62.6 | 73.8 | met on the schematic |
| Integrator OTA common-mode feedback loop phase margin, every corner | at least 45 | 66.7 | deg | ff_cold | 66.7 | 73.3 | met on the schematic |
| DAC string regulator loop phase margin, every corner | at least 45 | 57.2 | deg | ff_cold | 57.2 | 80.2 | met on the schematic |
| PTAT reference amplifier loop phase margin, every corner | at least 45 | 71.4 | deg | ss_cold | 71.4 | 74.2 | met on the schematic |
| Self-checking bench of the trim search around the oscillator model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs still unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 34.2 | ns | tt | 34.2 | 34.2 | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.121 | ns | tt | 0.121 | 0.121 | met |
| Frequency change at a fixed code from 1.62 V to 1.98 V (transistors) | at least -2, at most 2 | 1.69 | % | tt | 1.69 | 1.69 | met on the schematic (stretch) |
| Shortest CLKOUT period after either enable, against the settled period (transistors) | at least -3 | -0.11 | % | tt | -0.11 | 0 | met on the schematic |
| Narrowest CLKOUT pulse after either enable, against the settled period (transistors) | at least 33.3 | 49.91 | % | ss_cold | 49.91 | 49.98 | met on the schematic |
| Oscillation within this time of an enable that follows a 0.5 us disable (transistors) | at most 3 | 2.13 | us | ss_hot | 1.54 | 2.13 | met on the schematic |
| Model frequency error against transistors at code 16, a prediction, every corner | at least -2, at most 1.2 | 0.9 | % | ff_cold | -1.1 | 0.9 | met on the schematic |
| Model frequency error against transistors at code 32 within the trim's budget, every corner | at least -2, at most 1.2 | 1 | % | ff_cold | -1.2 | 1 | met on the schematic |
| Model frequency error against transistors at code 48, a prediction, every corner | at least -2, at most 1.2 | 1.5 | % | ff_cold | -0.9 | 1.5 | missed on the schematic |
| Model frequency error against transistors at the chosen code within the trim's budget, every corner and seed | at least -2, at most 1.2 | 0.75472 | % | ss_hot sample 2 | -0.63291 | 0.75472 | met on the schematic |

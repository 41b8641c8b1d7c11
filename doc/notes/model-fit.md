# Behavioural model against the extracted transistors

## Sample instants moved with the signal

The first THD sweep of the model over frequency (`make datasheet`) rose from -70 dBc at 12 MHz to -51 dBc at 496 MHz at tt, although a static cubic ahead of a pole pair cannot distort more at a higher tone. Sampling the same run on a fixed 1 ns grid gave -70.1 dBc at 97.66 MHz and -71.6 dBc at 496 MHz. The sampler found each instant from the fall of its own switch gate, and the switch couples the signal back onto that gate, so each crossing moved by a signal-dependent fraction of a picosecond. The error grows with the slope of the tone, and at 97.66 MHz it was worth about 0.6 dB on the model (-69.4 against -70.05 dBc).

Fix: the detected edges are put on their best-fit periodic grid before the 20 ps sample offset is taken off, and an edge more than a tenth of a period off the grid fails the measurement. Every THD figure (the thd bench, the model bench and the datasheet sweeps) uses the same function, so the sign-off figures after this change come from the new instants.

## Optimistic away from tt

The model's THD came within 1.80 dB of the extracted transistors at tt and 0.30 dB at sf_hot, but it was 5.40, 3.94 and 4.41 dB optimistic at ss_cold, ss_hot and ff_cold (`make model`, with the sample instants on the clock grid; before that fix the figures were 1.37, 0.28, 5.07, 3.68 and 4.20 dB). The cubic is fitted from one period of a 10 MHz tone, where the buffer is quasi-static. At 97.66 MHz the follower also carries the capacitive load current and the output is still settling from the start of the track phase at the slow corners, so the transistors' distortion grows with frequency while the model's does not. A model with a frequency-dependent term would close the gap. It is not part of the specified model structure, so the corner figures are recorded and listed as open.

## Output stage: the load current through the followers

The model now has an output stage on each pin: the ideal output behind a drop of rout i + r2 i^2 + r3 i^3, where i is the current drawn out of the pin, and the pole pairs are fitted with the samplers held off, so the bench's own switch and capacitor draw the current. The model bench reads rout as the mean real part of each pin's impedance from 10 MHz to 1 GHz (a current of 0.5 A ac drawn out of each output in antiphase, inputs held, samplers off) and r2 and r3 from the in-phase harmonics of a 0.4 mA, 97.66 MHz current tone drawn out of OUTP. The impedance is flat at 27 to 36 ohm up to 250 MHz, falls to 19 to 26 ohm at 1 GHz and rises again near 2 GHz. The same rout (31.9 ohm at tt) follows from the loaded and unloaded responses with the switch's own impedance, so the two readings agree.

With the samplers off, the first fit at ss_cold stopped on an operating point that needed source stepping, because the hold nodes had no DC path. The fit's probes now tie each hold node to its output through 1 GOhm, as the stab testbench does.

THD at 97.66 MHz, model against the extracted transistors in the same bench (`make model`, every corner at its trimmed codes), and the same fitted records run with the output stage taken out (rout, r2 and r3 set to zero, a scratch run of the model deck):

| Corner | Transistors (dBc) | Model (dBc) | Error (dB) | Without the output stage (dBc) | rout (ohm) |
| --- | ---: | ---: | ---: | ---: | ---: |
| tt | -69.24 | -66.57 | 2.67 | -68.65 | 31.5 |
| ss_cold | -62.94 | -58.58 | 4.36 | -64.48 | 26.8 |
| ss_hot | -59.31 | -59.90 | 0.59 | -64.18 | 35.2 |
| ff_cold | -74.01 | -71.79 | 2.22 | -71.63 | 29.3 |
| sf_hot | -61.72 | -62.00 | 0.28 | -64.20 | 38.6 |

The stage brings the hot corners within 0.6 dB, where the note "THD of -62 dBc at the slow corners" found that the followers' recovery from the track-start step sets THD, and it makes tt and ss_cold pessimistic. At tt the model follows the transistors within 0.2 dB at 19.5 and 175.8 MHz (-68.06 against -68.23 dBc, -64.83 against -64.93 dBc), and misses only the dip that the transistors show at 97.66 MHz. There the transistors' HD3 turns from 170 deg at 19.5 MHz to 139 deg at 97.66 MHz against the fundamental while the model's turns from 182 to 187 deg, so the part that grows with frequency has nearly the opposite phase in the two (a scratch harmonic read-out of the same runs).

Attempts on the stage, each a scratch run of the fitted tt record in the model bench's deck:

1. rout swept: 10, 20, 31.5 and 45 ohm give -68.17, -67.53, -66.57 and -65.33 dBc. Any positive rout moves the model away from the transistors at tt, and rout = 0 is static (-68.65 dBc at 19.5, 97.66 and 175.8 MHz alike).
2. An output capacitance of 150, 300 and 600 fF on each pin moved THD by at most 0.3 dB (-66.87, -66.86, -66.72 dBc).
3. The output polynomial from a 2 mA tone (r2 = -1177 V/A^2, r3 = 2.99e6 V/A^3) or r3 raised to 1e7 V/A^3 moved THD at 97.66 MHz by at most 0.1 dB. At 496 MHz r3 = 1e7 gave -54.6 dBc against -60.1 dBc fitted, and the transistors read -43.4 dBc.

The model therefore cannot follow the transistors within 1 dB at every corner with this structure. The current tone shows why: the harmonics of the drop are three times larger in quadrature than in phase (output_polynomial_quadrature in the model bench's log), so the followers' distortion under load depends on how fast the current changes and not only on its value, and the recovery after the track-start step has a tail slower than rout and 1 pF (the impedance dip near 1 GHz) that a static polynomial cannot carry. Above 250 MHz the transistors' THD rises to -49 and -43 dBc at 355 and 496 MHz at tt with the distortion at X following (-55 and -49 dBc), which no output stage of the model reaches. The datasheet draws the transistor points beside the model's curves and says where the two part by more than 2 dB. The figures stay in signoff/pending as model_corners.

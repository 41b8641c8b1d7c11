# Behavioural model against the extracted transistors

## Sample instants moved with the signal

The first THD sweep of the model over frequency (`make datasheet`) rose from -70 dBc at 12 MHz to -51 dBc at 496 MHz at tt, although a static cubic ahead of a pole pair cannot distort more at a higher tone. Sampling the same run on a fixed 1 ns grid gave -70.1 dBc at 97.66 MHz and -71.6 dBc at 496 MHz. The sampler found each instant from the fall of its own switch gate, and the switch couples the signal back onto that gate, so each crossing moved by a signal-dependent fraction of a picosecond. The error grows with the slope of the tone, and at 97.66 MHz it was worth about 0.6 dB on the model (-69.4 against -70.05 dBc).

Fix: the detected edges are put on their best-fit periodic grid before the 20 ps sample offset is taken off, and an edge more than a tenth of a period off the grid fails the measurement. Every THD figure (the thd bench, the model bench and the datasheet sweeps) uses the same function, so the sign-off figures after this change come from the new instants.

## Optimistic away from tt

The model's THD came within 1.80 dB of the extracted transistors at tt and 0.30 dB at sf_hot, but it was 5.40, 3.94 and 4.41 dB optimistic at ss_cold, ss_hot and ff_cold (`make model`, with the sample instants on the clock grid; before that fix the figures were 1.37, 0.28, 5.07, 3.68 and 4.20 dB). The cubic is fitted from one period of a 10 MHz tone, where the buffer is quasi-static. At 97.66 MHz the follower also carries the capacitive load current and the output is still settling from the start of the track phase at the slow corners, so the transistors' distortion grows with frequency while the model's does not. A model with a frequency-dependent term would close the gap. It is not part of the specified model structure, so the corner figures are recorded and listed as open.

## First output stage: the load current through the followers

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

The model therefore cannot follow the transistors within 1 dB at every corner with this structure. The current tone shows why: the harmonics of the drop are three times larger in quadrature than in phase (output_polynomial_quadrature in the model bench's log), so the followers' distortion under load depends on how fast the current changes and not only on its value, and the recovery after the track-start step has a tail slower than rout and 1 pF (the impedance dip near 1 GHz) that a static polynomial cannot carry. Above 250 MHz the transistors' THD rises to -49 and -43 dBc at 355 and 496 MHz at tt, with the distortion at X following (-55 and -49 dBc). An earlier version of this note put the distortion at X beyond the reach of an output stage. That is not so: it is the same step seen through the current loops, as the next section shows, and the stage below is fitted to it.

## The track-start step

Each time a switch closes, its 1 pF still holds the previous sample, so the buffer delivers a current pulse of about C (V(t) - V(t - T)), nearly C T dV/dt, and what is left of the recovery at the sample instant depends on the signal. The pulse flows through M2 and, through the positive loop, through M9, and the negative loop carries it on to M5B and so to X. The distortion at X therefore arrives through the current loops, and it reaches OUT again through M2. The source and the devices' nonlinear capacitances are worth under 1 dB. Besides the signal's step, each clock edge draws a common pulse of about 0.6 to 0.8 mA out of both pins through the switch's gate charge, which the loops also answer.

The four mechanism runs at ss_hot, 175.8 MHz (tone bin 45), merged extracted core, codes 10 and 15 as trimmed, each sampled at OUT's own instants:

| Run | OUT (dBc) | X (dBc) | IN (dBc) | Wall time |
| --- | ---: | ---: | ---: | ---: |
| As landed | -55.46 | -74.11 | -76.00 | 2 min 30 s |
| 50 ohm source at 1 mOhm | -55.66 | -73.77 | -133.59 | 2 min 43 s |
| Switch replaced by a fixed 40 ohm | -66.38 | -70.40 | -87.63 | 2 min 16 s |
| Both loops held at DC | -62.42 | -64.52 | -82.05 | 2 min 12 s |

The commands are `build/venv/bin/python -m beige.bench thd_nodes --extracted --corner ss_hot --tone-bin 45`, the first trimming and the others adding `--codes 10 15` and, in turn, `--source-ohm 1e-3`, `--netlist F` and `--held`. F is a copy of netlist/ whose load.spice puts a 40 ohm resistor in place of each track switch (`rsw OUT HOLD 40`). As at 355.5 MHz at tt, the switch's step sets OUT (10.9 dB) and the source does not (0.2 dB). At ss_hot, unlike tt, holding both loops at DC helps OUT by 7 dB while X loses 9.6 dB, so the loops move the step's distortion from OUT to X there and do not remove it.

## Output stage fitted in the clocked load

This section describes the fit at the trimmed code alone on bins 25, 91 and 127 of the 256-sample record, with its figures. The fit now runs at three bias codes on tones that no judged figure uses, and its figures are in the design note "The behavioural model over the bias code".

Each pin's drop is a resistance, a linear recovery node and three nonlinear recovery nodes:

    drop = rout i + w + w1 + w2 + w3
    w + trec dw/dt = rrec i
    wk + trec_k dwk/dt = r2_k b^2 + r3_k b^3 + rv_k e b + rvv_k e^2 b,  b = imax tanh(i / imax)

where i is the current out of the pin and e the pin's own ideal signal. The nodes' time constants are fixed at 100 ps, 300 ps and 1 ns, which span the track phase and the loops' tail. No nonlinear term acts at once. An earlier form with instantaneous polynomial terms in i could fold a pin's voltage against its current: at tt the model then latched at -0.93 V on OUTP within 2 ns, and at ss_cold and ff_cold the transient stopped with a time step too small. The bound imax keeps each node's drive finite for currents beyond the fit's (1.5 times the largest current out of a pin in the transistors' runs).

The model bench fits the stage in two parts. rout, rrec and trec come from each pin's impedance from 10 MHz to 1 GHz with the samplers off (a fit of rout + rrec / (1 + s trec), 20 to 33% from the sweep near 1 GHz, where the loops peak). The nonlinear terms come from clocked thd runs of the transistors at 97.66, 355.5 and 496.1 MHz (tone bins 25, 91 and 127), so that no tone of the datasheet draws a larger step than the fit has seen. The model is put in the transistors' place in the same bench, with the same switches and capacitors, and run at the same three bins. Each step of the fit solves for the terms that give the model's sampled output the transistors' harmonics 2, 3 and 5 against the fundamental, with the model's own currents held, and moves the terms 30% of the way there, because the currents move with the terms. A ridge of 0.3 (in units of each term's largest column) pulls every term toward zero. Six steps follow the start with the terms at zero, and the step whose worst bin is nearest the transistors is kept. A step whose model run stalls ends the search. The bin of 97.66 MHz is one of the fit's, so the model's figure there is in-sample; 19.5, 175.8 and 253.9 MHz are not fitted.

A fit of the same terms to the transistors' own drop, with their currents, matched all three bins within 0.6 dB but missed by 2.3 dB at tt and 7.2 dB at ss_hot once the model drew its own current, so the fit is now done in the closed loop.

### Results at 97.66 MHz

The first run of this stage, on the circuit before the bias reference was compensated and with a ridge of 0.1, gave 1.63, 3.52, 1.21, 2.55 and 0.41 dB at tt, ss_cold, ss_hot, ff_cold and sf_hot. The same fit on the compensated circuit (`make model JOBS=5`, 15 min 41 s) gave 2.77, 3.59, 1.16, 2.85 and 1.25 dB. The worst bin at tt went 17.4, 6.9, 6.7, 3.3, 9.0, 9.2 and 6.0 dB over the seven steps: the search wandered, and the kept step depended on where it happened to stop. Four scratch runs of the model bench at tt (copies of the project with the fit's settings changed, each 16 to 20 min) then gave:

| Relaxation | Ridge | Steps | Worst bin, step by step (dB) | Error at 97.66 MHz (dB) |
| ---: | ---: | ---: | --- | ---: |
| 0.15 | 0.1 | 10 | 17.4, 28.4, 12.0, 18.9, 23.7, 20.0, 16.6, 12.0, 9.1, 8.2, 8.3 | 0.49 |
| 0.5 | 0.1 | 6 | 17.4, 6.9, 4.7, 7.8, 7.2, 10.0, 9.5 | 4.51 |
| 0.3 | 0.3 | 6 | 17.4, 13.6, 9.8, 3.5, 3.6, 1.2, 0.6 | 0.55 |
| 0.15 | 0.3 | 10 | 17.4, 26.6, 19.4, 12.5, 8.0, 5.0, 3.5, 2.4, 1.6, 0.9, 0.4 | 0.21 |

With a ridge of 0.3 the search closes on the transistors at all three bins, and the six steps of the landed bench are kept with it. `make model JOBS=5` (17 min 55 s, every corner at its trimmed codes, each corner's log in build/model) then gives, as THD of the model less THD of the transistors in the same bench:

| Corner | Transistors (dBc) | Model (dBc) | Error (dB) | Error with the first stage (dB) | Step kept, its worst bin (dB) | rout, rrec (ohm) | trec (ps) | imax (mA) |
| --- | ---: | ---: | ---: | ---: | --- | ---: | ---: | ---: |
| tt | -69.34 | -68.78 | 0.55 | 2.67 | 6, 0.62 | 26.8, 6.7 | 774 | 3.27 |
| ss_cold | -63.01 | -60.40 | 2.62 | 4.36 | 5, 2.82 | 23.0, 5.2 | 582 | 2.88 |
| ss_hot | -59.33 | -58.65 | 0.68 | 0.59 | 4, 4.88 | 31.1, 6.6 | 1275 | 2.59 |
| ff_cold | -74.25 | -73.04 | 1.21 | 2.22 | 6, 2.47 | 24.1, 6.7 | 542 | 4.77 |
| sf_hot | -61.76 | -61.82 | 0.06 | 0.28 | 6, 3.32 | 34.0, 7.7 | 1471 | 3.05 |

The first stage's errors are those of the earlier revision's `make model`. The model_thd row (3 dB at tt) keeps 2.45 dB to spare. The 1 dB target of the model_corners row is missed at ss_cold and ff_cold, where the search had not closed at its sixth step (worst bins 2.8 and 2.5 dB), and the row stays open. More steps would cost about 1.2 min each at every corner and in the sign-off model bench.

### Over frequency

The model's sweeps come from `make datasheet JOBS=7` (6 min 16 s, each corner's sweep 5.1 to 5.8 min, `python -m beige.datasheet --measure model` on the records of `make model` above), and `build/venv/bin/python -m beige.datasheet compare` sets them beside the transistors' records of this revision (doc/records/thd_frequency.json, `make thd-frequency JOBS=3`, 23 min 14 s). Model less transistors, in dB:

| Corner | 19.5 MHz | 97.66 MHz | 175.8 MHz | 253.9 MHz | 355.5 MHz | 496.1 MHz |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | -0.68 | +0.55 | -0.95 | -0.48 | +0.62 | -0.20 |
| ss_cold | -0.19 | +2.61 | +0.88 | -4.14 | -2.82 | -2.61 |
| ss_hot | +0.98 | +0.68 | -2.12 | -4.95 | -3.62 | -4.90 |
| ff_cold | +1.23 | +1.21 | +0.75 | -2.30 | -2.47 | +0.20 |
| sf_hot | +0.55 | -0.06 | -0.83 | -0.77 | -3.34 | -1.90 |

At tt the model follows the transistors within 1 dB over the whole band, the fitted bins and the three that were not fitted alike. The 2 dB target of the model_frequency row is met at every corner at 19.5 MHz and at every corner but ss_hot at 175.8 MHz. It is missed above 250 MHz at ss_cold, ss_hot and ff_cold and at 355.5 MHz at sf_hot, where the model is optimistic by 2.3 to 5.0 dB, and at ss_cold at 97.66 MHz (2.6 dB pessimistic). At those corners the search had not closed at its sixth step, and the row stays open.

### Attempts

Attempts 1 and 2 were model bench runs of those stages (`make model JOBS=4`, and the bench at tt and sf_hot). Attempts 3 and 4 were scratch runs on clocked records of the transistors and of the model, in the model bench's deck.

1. Terms fitted to the transistors' own drop. Static and lagged polynomial terms in i and e i (16 terms) were fitted to the harmonics of the transistors' sampled drop (clocked output less the output with the samplers held off), driven by the transistors' own currents. They matched 97.66, 355.5 and 496.1 MHz within 0.6 dB on those currents, but `make model` then gave -66.90 against -69.24 dBc at tt (2.35 dB) and -52.14 against -59.31 dBc at ss_hot (7.17 dB), and the model's transient stopped at ss_cold and ff_cold. The model draws its own current, which the fit never saw, and the instantaneous cubic folded the pin's voltage against its current. This is why the fit now runs in the closed loop and no term acts at once.
2. An inductance in series. rout + s lout + rrec / (1 + s trec) follows the impedance within 5.8% to 1 GHz at tt (1.49 nH), against 27% without lout. The model's transient then stopped at the first clock edge at tt and sf_hot (time step too small at 0.59 ns), since the switch's gate pulse met an undamped series inductance, so lout was taken out.
3. Terms fed from the ideal signal's slope instead of the current. Cubes and products of de/dt and e, static and through the recovery nodes, need no current and cannot fold the output. Fitted to 97.66, 355.5 and 496.1 MHz at ss_hot on the transistors' drop, each of six sets of terms and recovery times still missed one of the fitted bins by 2.9 to 7.6 dB, because no term without a delay follows V(t) - V(t - T) near half the clock rate.
4. The closed-loop fit without relaxation. The first full step took the model to -17.8 dBc at 355.5 MHz at ss_hot and -27 dBc at tt, so each step now goes 30% of the way with a ridge of 0.1. Even so the search wanders: the worst bin at tt over the seven steps was 17.5, 6.8, 7.0, 2.8, 17.1, 8.8 and 5.4 dB, and at ss_cold, ss_hot and ff_cold no step beat the start. A fit that follows the change of the model's currents with its terms, rather than holding them, would be the next step. On the compensated circuit the same settings gave 2.77 dB at tt, and a ridge of 0.3 then made the search close (section "Results at 97.66 MHz").

The earlier stage's figures and its three attempts are in the section above. The stage here is kept because it holds tt within 1 dB from 19.5 to 496.1 MHz, where the earlier stage missed by -13.14 and -16.65 dB at 355.5 and 496.1 MHz, and because it brings every corner closer at 97.66 MHz but ss_hot (0.68 against 0.59 dB).

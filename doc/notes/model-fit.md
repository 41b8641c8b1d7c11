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

Each pin's drop is a resistance, a linear recovery node and three nonlinear recovery nodes:

    drop = rout i + w + w1 + w2 + w3
    w + trec dw/dt = rrec i
    wk + trec_k dwk/dt = r2_k b^2 + r3_k b^3 + rv_k e b + rvv_k e^2 b,  b = imax tanh(i / imax)

where i is the current out of the pin and e the pin's own ideal signal. The nodes' time constants are fixed at 100 ps, 300 ps and 1 ns, which span the track phase and the loops' tail. No nonlinear term acts at once. An earlier form with instantaneous polynomial terms in i could fold a pin's voltage against its current: at tt the model then latched at -0.93 V on OUTP within 2 ns, and at ss_cold and ff_cold the transient stopped with a time step too small. The bound imax keeps each node's drive finite for currents beyond the fit's (1.5 times the largest current out of a pin in the transistors' runs).

The model bench fits the stage in two parts. rout, rrec and trec come from each pin's impedance from 10 MHz to 1 GHz with the samplers off (a fit of rout + rrec / (1 + s trec), 20 to 33% from the sweep near 1 GHz, where the loops peak). The nonlinear terms come from clocked thd runs of the transistors at 97.66, 355.5 and 496.1 MHz (tone bins 25, 91 and 127), so that no tone of the datasheet draws a larger step than the fit has seen. The model is put in the transistors' place in the same bench, with the same switches and capacitors, and run at the same three bins. Each step of the fit solves for the terms that give the model's sampled output the transistors' harmonics 2, 3 and 5 against the fundamental, with the model's own currents held, and moves the terms 30% of the way there, because the currents move with the terms. Six steps follow the start with the terms at zero, and the step whose worst bin is nearest the transistors is kept. A step whose model run stalls ends the search.

A fit of the same terms to the transistors' own drop, with their currents, matched all three bins within 0.6 dB but missed by 2.3 dB at tt and 7.2 dB at ss_hot once the model drew its own current, so the fit is now done in the closed loop.

### Results at 97.66 MHz

`make model JOBS=4` (each corner's log in build/model), THD of the model less THD of the transistors in the same bench:

| Corner | Transistors (dBc) | Model (dBc) | Error (dB) | Error with the earlier stage (dB) | Step kept | rout, rrec (ohm) | trec (ps) | imax (mA) | Wall time |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | -69.24 | -67.61 | 1.63 | 2.67 | 3 | 26.8, 6.7 | 774 | 3.27 | 15 min 40 s |
| ss_cold | -62.94 | -59.42 | 3.52 | 4.36 | 0 | 23.0, 5.2 | 582 | 2.88 | 15 min 49 s |
| ss_hot | -59.31 | -60.51 | 1.21 | 0.59 | 0 | 31.2, 6.7 | 1275 | 2.59 | 14 min 48 s |
| ff_cold | -74.01 | -71.46 | 2.55 | 2.22 | 0 | 24.4, 6.6 | 582 | 4.79 | 11 min 32 s |
| sf_hot | -61.72 | -61.31 | 0.41 | 0.28 | 6 | 34.2, 7.8 | 1471 | 3.04 | 14 min 44 s |

The run took 26 min with four corners at once. Its ff_cold bench stopped because the model's run at the first step lost its clock edges, which ended the bench before a stalled step could end only the search. ff_cold was then run alone with the same bench after that change (`build/venv/bin/python -m beige.bench model --extracted --corner ff_cold --folder build/model/ff_cold`); it stopped at step 1 and kept step 0. Step 0 is the stage with its nonlinear terms at zero, so at ss_cold, ss_hot and ff_cold the kept model is the resistance and the linear recovery node alone.

The tt error of 1.63 dB keeps the model_thd row (3 dB) with 1.37 dB to spare. The 1 dB target of the model_corners row is met at sf_hot only, and the row stays open.

### Over frequency

The model's sweeps come from `build/venv/bin/python -m beige.datasheet --measure model --corner C --record build/model/C/model_record.json --folder build/datasheet/thd/C` at each corner, and `build/venv/bin/python -m beige.datasheet compare` sets them beside the transistors' records (doc/records/thd_frequency.json, make thd-frequency). Model less transistors, in dB:

| Corner | 19.5 MHz | 97.66 MHz | 175.8 MHz | 253.9 MHz | 355.5 MHz | 496.1 MHz |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | +0.20 | +1.63 | -4.53 | -5.74 | -1.87 | -2.76 |
| ss_cold | -0.72 | +3.52 | +1.65 | -1.88 | -4.58 | -2.20 |
| ss_hot | +0.11 | -1.21 | -2.95 | -4.18 | -4.96 | -3.73 |
| ff_cold | +0.55 | +2.56 | -3.33 | -12.79 | -20.55 | -24.28 |
| sf_hot | +0.88 | +0.41 | -0.80 | -1.49 | -3.30 | -3.73 |

Each sweep took 4 min 10 s to 5 min 8 s. The sweep repeats the bench's point at 97.66 MHz within 0.01 dB. The 2 dB target of the model_frequency row is met at every corner at 19.5 MHz, at ss_cold and sf_hot at 175.8 and 253.9 MHz, and at tt at 355.5 MHz. Every miss above 150 MHz is optimistic. At ff_cold the kept stage has no nonlinear terms, so the model stays near its unloaded distortion (-70 dBc) while the transistors rise to -43.5 dBc, and the row stays open.

### Attempts

Attempts 1 and 2 were model bench runs of those stages (`make model JOBS=4`, and the bench at tt and sf_hot). Attempts 3 and 4 were scratch runs on clocked records of the transistors and of the model, in the model bench's deck.

1. Terms fitted to the transistors' own drop. Static and lagged polynomial terms in i and e i (16 terms) were fitted to the harmonics of the transistors' sampled drop (clocked output less the output with the samplers held off), driven by the transistors' own currents. They matched 97.66, 355.5 and 496.1 MHz within 0.6 dB on those currents, but `make model` then gave -66.90 against -69.24 dBc at tt (2.35 dB) and -52.14 against -59.31 dBc at ss_hot (7.17 dB), and the model's transient stopped at ss_cold and ff_cold. The model draws its own current, which the fit never saw, and the instantaneous cubic folded the pin's voltage against its current. This is why the fit now runs in the closed loop and no term acts at once.
2. An inductance in series. rout + s lout + rrec / (1 + s trec) follows the impedance within 5.8% to 1 GHz at tt (1.49 nH), against 27% without lout. The model's transient then stopped at the first clock edge at tt and sf_hot (time step too small at 0.59 ns), since the switch's gate pulse met an undamped series inductance, so lout was taken out.
3. Terms fed from the ideal signal's slope instead of the current. Cubes and products of de/dt and e, static and through the recovery nodes, need no current and cannot fold the output. Fitted to 97.66, 355.5 and 496.1 MHz at ss_hot on the transistors' drop, each of six sets of terms and recovery times still missed one of the fitted bins by 2.9 to 7.6 dB, because no term without a delay follows V(t) - V(t - T) near half the clock rate.
4. The closed-loop fit without relaxation. The first full step took the model to -17.8 dBc at 355.5 MHz at ss_hot and -27 dBc at tt, so each step now goes 30% of the way with a ridge of 0.1. Even so the search wanders: the worst bin at tt over the seven steps was 17.5, 6.8, 7.0, 2.8, 17.1, 8.8 and 5.4 dB, and at ss_cold, ss_hot and ff_cold no step beat the start. A fit that follows the change of the model's currents with its terms, rather than holding them, would be the next step.

The earlier stage's figures and its three attempts are in the section above. The stage here is kept because it holds tt under 2 dB and cuts the misses at 355.5 and 496.1 MHz at tt from -13.14 and -16.65 dB to -1.87 and -2.76 dB. It loses 175.8 MHz at tt (-4.53 dB, +0.10 dB before), where the kept step's terms go the wrong way, and the other corners are close to the earlier figures at 97.66 MHz.

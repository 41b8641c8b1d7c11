# Recovery from the track-start step

Above about 100 MHz the THD of the buffer is set by the closed loops' recovery from the sampler's track-start step. Each track start connects a 1 pF capacitor that still holds the previous sample, so the output delivers a pulse of about C (V(t) - V(t - T)), and the part of the recovery that is left when the track phase ends depends on the signal (design note "THD of -62 dBc at the slow corners", section "The track-start step"). This note measures that recovery on the landed core at the five corners and separates the mechanisms that could limit it: the second follower (M2) by its fT and its current, the loops by the speed of G and N12, and the mirror output (M9) by its headroom at the OUT trough.

Every run holds the codes that the trim gave each die in the sign-off run, so that only the circuit moves:

| Corner | Bias code | Offset code |
| --- | ---: | ---: |
| tt | 8 | 16 |
| ss_cold | 10 | 16 |
| ss_hot | 10 | 16 |
| ff_cold | 6 | 16 |
| sf_hot | 7 | 16 |

## The recovery rings

The step was measured once per corner on the merged extracted core at 355.5 MHz (bin 91) with a scratch probe script, not kept in the project. It loads the thd bench's deck through beige.bench with the sensing sources on OUT, runs the clocked transient, and then runs the same tone again with both switches held on, which gives the settled output at every instant. The error is the clocked OUT less the settled OUT. In each period it is regressed on the step that the track start imposes (what the capacitor holds less the settled output), as a cubic in the step, at fixed times after the gate's mid-rise and at the bench's sample instant. The track phase lasts 451 to 466 ps from the gate's mid-rise to the sample instant.

| Corner | Largest step (mV) | Peak sampler current (mA) | M2 DC, least and most (mA) | M9 least and most (mA) | Linear part left at 150 ps | Linear part left at the sample | Cubic term at 150 ps (mV) | Cubic term at the sample (mV) |
| --- | ---: | ---: | --- | --- | ---: | ---: | ---: | ---: |
| tt | 175 | 1.70 | 0.91, 0.12, 1.93 | 0.54, 1.55 | 19.0% | 2.2% | 10.7 | -4.2 |
| ss_cold | 171 | 1.57 | 0.92, 0.10, 2.06 | 0.46, 1.62 | 20.2% | 2.4% | 10.9 | -1.5 |
| ss_hot | 167 | 1.38 | 1.01, 0.25, 1.92 | 0.62, 1.61 | 25.4% | -2.0% | 5.7 | -2.0 |
| ff_cold | 193 | 2.54 | 0.82, 0.04, 1.88 | 0.49, 1.45 | 18.0% | 3.5% | 24.5 | -4.5 |
| sf_hot | 167 | 1.58 | 0.89, 0.16, 1.81 | 0.53, 1.48 | 25.1% | -2.2% | 7.2 | -3.0 |

The step is single-ended, and the cubic term is given at the largest step. Only the cubic term reaches the differential THD. M2 swings from near cut-off to twice its bias current in every period, while M7 keeps at least 0.16 mA at every corner, so the sensor never turns off. The recovery is not an exponential tail. The linear part crosses zero 200 to 280 ps after the track start, overshoots by 3.4 to 5.0% at 300 to 350 ps and comes back within 3.5% at the sample, and the cubic term changes sign between 280 and 360 ps. The sample therefore sees the second lobe of a ringing recovery, and where that lobe is at the sample instant decides THD as much as how fast it decays.

The same traces, sampled at other instants before the gate's fall (the bench's lead is 20 ps), show how strongly THD at OUT depends on the instant:

| Corner | Lead 0 ps | 20 ps | 60 ps | 100 ps | 120 ps | 160 ps | Worst over 0 to 100 ps | Switches held on |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | -49.9 | -49.2 | -48.6 | -50.6 | -53.1 | -62.1 | -48.6 | -69.8 |
| ss_cold | -53.5 | -50.7 | -45.6 | -44.7 | -45.3 | -49.8 | -44.7 | -57.0 |
| ss_hot | -51.6 | -52.6 | -52.7 | -58.1 | -63.2 | -53.2 | -51.6 | -61.1 |
| ff_cold | -52.7 | -48.9 | -45.4 | -44.2 | -44.6 | -47.5 | -44.2 | -70.0 |
| sf_hot | -50.8 | -53.3 | -58.5 | -57.7 | -52.7 | -46.3 | -50.8 | -69.5 |

THD in dBc. The step costs 16 to 21 dB at tt, ff_cold and sf_hot against the switches held on. At ss_cold and ss_hot the buffer is already at -57 and -61 dBc with the switches held on, so part of their distortion at 355 MHz is not the step. The cold corners are the least settled over the last 100 ps of the track (-44.2 and -44.7 dBc), and the bench's instant happens to sit 4 to 6 dB better than that at both.

Near 175 MHz the ringing has no null close to the end of the track. THD at OUT falls steadily towards the gate's fall (ss_hot, extracted core, 171.9 MHz short record described below: -53.8 dBc at a lead of 100 ps, -55.7 dBc at 20 ps, -58.4 dBc at 0 ps), so a comparison at the bench's instant is sound there.

## Schematic and extracted core

The variant runs below are on the schematic, because every netlist variant is a changed copy of the netlist folder. The as-landed core was run on both at every corner at 355.5 MHz:

| Corner | Extracted OUT | X | IN | Schematic OUT | X | IN | Schematic less extracted (dB) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | -49.23 | -55.71 | -65.37 | -49.89 | -68.99 | -58.55 | -0.66 |
| ss_cold | -50.72 | -63.53 | -60.79 | -57.44 | -55.73 | -56.70 | -6.73 |
| ss_hot | -52.64 | -55.15 | -76.56 | -51.85 | -56.80 | -71.26 | +0.79 |
| ff_cold | -48.93 | -57.86 | -56.11 | -59.27 | -48.63 | -52.85 | -10.35 |
| sf_hot | -53.34 | -50.31 | -69.92 | -49.05 | -50.92 | -78.10 | +4.29 |

THD in dBc, OUT, X and IN from one clocked run each. At 175.8 MHz the schematic reads -56.97 dBc at ss_hot against -55.51 dBc on the extracted core (X -68.83 and -74.43 dBc). The extracted figures at 175.8 MHz at the other corners are those of `make thd-frequency` (OUT and X): tt -65.17 and -70.94, ss_cold -58.70 and -65.33, ff_cold -68.01 and -68.35, sf_hot -58.88 and -66.84 dBc.

The large offsets at the cold corners come from cancellation between two parts of the output's distortion. A probe run at ff_cold that also saves X splits the HD3 at OUT into the part at X and the second follower's own part (OUT less X), each referred to the phase of OUT's tone:

| ff_cold, 355.5 MHz | HD3 at OUT | HD3 at X | HD3 of OUT less X |
| --- | --- | --- | --- |
| extracted core | -48.93 dBc at 9 deg | -56.71 dBc at 169 deg | -46.07 dBc at 3 deg |
| schematic | -59.64 dBc at 8 deg | -47.16 dBc at 179 deg | -45.32 dBc at 1 deg |

The second follower's own HD3 is within 0.8 dB on both netlists. The negative loop moves X against it, by 9.5 dB more on the schematic, which cancels most of it there. A 4 to 10 dB difference between the schematic and the extracted core at 355 MHz is therefore a difference in the balance of the loop's correction, not in the follower, and a variant's change at a cold corner on the schematic can be a change of that balance. The deltas below are read against the schematic reference of the same corner, and the cold corners' deltas are the least reliable.

## Runs on the schematic

Each variant is a full copy of netlist/ with the one change below, passed with `--netlist FOLDER`. None of these changes is in the project.

| Variant | Change against netlist/ | What it moves |
| --- | --- | --- |
| M2 L = 0.25 um | xm2 at l=0.25u, w=600u, ng=120 | fT of M2 |
| M2 current | an ideal 0.25 mA source from VDD into D2 and an ideal 0.25 mA sink from OUT, in each half | I2 by 25 to 30% (0.913 to 1.160 mA at tt) with I7 (0.523 to 0.527 mA) and K unchanged; OUT 10 mV lower |
| core current | bias code raised by 5 (`--codes 15 16` at ss, `12 16` at sf_hot), no netlist change | every core current by 22 to 25%, and the replica levels with it |
| M5A 420 um | xm5a at w=420u, ng=84 | I1 by 22% alone (1.61 to 1.97 mA at sf_hot) |
| G +100 fF | an ideal 100 fF from G to VSS in each half | slower G; the node holds about 150 fF of device capacitance at tt |
| G -40 fF | an ideal -40 fF from G to VSS in each half | faster G |
| N12 +500 fF | an ideal 500 fF from N12 to VSS in each half | slower N12; the node holds about 760 fF at tt |
| loops held | `--held`, the mirror gates held at their DC level through 1 GOhm and 1 uF | both loops open |
| M9 4/3 | xm9 180u/36, xm4 and xm14 120u/24, K held | lower Vdsat of M9 |

All runs use `build/venv/bin/python -m beige.bench thd_nodes --corner C --tone-bin B --codes BIAS OFFSET` with the options named in the table, one run folder each, three at once on a machine shared with other simulations. Time is the wall time of the run.

| Run | Corner | Codes | Bin | OUT (dBc) | X (dBc) | IN (dBc) | Against reference (dB) | Time |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| extracted, `--extracted` | tt | 8 16 | 91 | -49.23 | -55.71 | -65.37 | | 158 s |
| extracted | ss_cold | 10 16 | 91 | -50.72 | -63.53 | -60.79 | | 163 s |
| extracted | ss_hot | 10 16 | 91 | -52.64 | -55.15 | -76.56 | | 163 s |
| extracted | ss_hot | 10 16 | 45 | -55.51 | -74.43 | -75.97 | | 142 s |
| extracted | ff_cold | 6 16 | 91 | -48.93 | -57.86 | -56.11 | | 173 s |
| extracted | sf_hot | 7 16 | 91 | -53.34 | -50.31 | -69.92 | | 160 s |
| reference | tt | 8 16 | 91 | -49.89 | -68.99 | -58.55 | | 143 s |
| reference | ss_cold | 10 16 | 91 | -57.44 | -55.73 | -56.70 | | 144 s |
| reference | ss_hot | 10 16 | 91 | -51.85 | -56.80 | -71.26 | | 139 s |
| reference | ss_hot | 10 16 | 45 | -56.97 | -68.83 | -72.53 | | 147 s |
| reference | ff_cold | 6 16 | 91 | -59.27 | -48.63 | -52.85 | | 155 s |
| reference | sf_hot | 7 16 | 91 | -49.05 | -50.92 | -78.10 | | 143 s |
| M2 L = 0.25 um | tt | 8 16 | 91 | -51.04 | -64.12 | -57.26 | +1.15 | 140 s |
| M2 L = 0.25 um | ss_cold | 10 16 | 91 | -63.93 | -54.66 | -56.61 | +6.49 | 135 s |
| M2 L = 0.25 um | ss_hot | 10 16 | 91 | -52.58 | -57.98 | -67.97 | +0.73 | 131 s |
| M2 L = 0.25 um | ff_cold | 6 16 | 91 | -67.60 | -47.78 | -53.68 | +8.33 | 160 s |
| M2 L = 0.25 um | sf_hot | 7 16 | 91 | -48.19 | -52.76 | -67.43 | -0.87 | 136 s |
| M2 current | tt | 8 16 | 91 | -51.17 | -67.54 | -59.23 | +1.28 | 144 s |
| M2 current | ss_cold | 10 16 | 91 | -59.15 | -54.38 | -58.46 | +1.71 | 133 s |
| M2 current | ss_hot | 10 16 | 91 | -54.92 | -56.28 | -70.03 | +3.07 | 129 s |
| M2 current | ss_hot | 10 16 | 45 | -60.25 | -66.93 | -72.59 | +3.28 | 137 s |
| M2 current | sf_hot | 7 16 | 91 | -49.23 | -50.84 | -81.86 | +0.18 | 133 s |
| core current | ss_hot | 15 16 | 91 | -59.03 | -61.33 | -65.25 | +7.18 | 143 s |
| core current | ss_hot | 15 16 | 45 | -60.83 | -70.48 | -73.85 | +3.86 | 151 s |
| core current | sf_hot | 12 16 | 91 | -56.59 | -61.82 | -65.90 | +7.54 | 143 s |
| M5A 420 um | ss_hot | 10 16 | 91 | -51.48 | -60.74 | -68.21 | -0.37 | 138 s |
| M5A 420 um | sf_hot | 7 16 | 91 | -49.70 | -52.69 | -75.75 | +0.65 | 138 s |
| G +100 fF | ss_cold | 10 16 | 91 | -54.51 | -58.25 | -57.22 | -2.93 | 139 s |
| G +100 fF | ss_hot | 10 16 | 91 | -51.57 | -55.06 | -72.93 | -0.28 | 134 s |
| G +100 fF | sf_hot | 7 16 | 91 | -50.14 | -49.62 | -74.95 | +1.09 | 137 s |
| G -40 fF | ss_hot | 10 16 | 91 | -52.25 | -57.94 | -69.69 | +0.40 | 131 s |
| G -40 fF | sf_hot | 7 16 | 91 | -48.99 | -51.76 | -72.87 | -0.06 | 132 s |
| N12 +500 fF | ss_cold | 10 16 | 91 | -54.94 | -56.61 | -57.30 | -2.50 | 136 s |
| N12 +500 fF | ss_hot | 10 16 | 91 | -51.80 | -59.34 | -71.22 | +0.05 | 133 s |
| N12 +500 fF | sf_hot | 7 16 | 91 | -49.87 | -51.71 | -86.09 | +0.82 | 135 s |
| loops held | ss_cold | 10 16 | 91 | -44.19 | -62.26 | -64.58 | -13.25 | 140 s |
| loops held | ss_hot | 10 16 | 91 | -45.72 | -62.76 | -67.27 | -6.13 | 137 s |
| loops held | ff_cold | 6 16 | 91 | -35.50 | -58.30 | -63.44 | -23.77 | 170 s |
| loops held | sf_hot | 7 16 | 91 | -41.68 | -63.19 | -66.25 | -7.37 | 138 s |
| M9 4/3 | ss_hot | 10 16 | 91 | -51.47 | -54.88 | -73.97 | -0.38 | 135 s |
| M9 4/3 | sf_hot | 7 16 | 91 | -48.97 | -49.55 | -76.93 | +0.08 | 144 s |

A positive figure against the reference is a lower THD at OUT than the schematic reference of the same corner and bin. The extracted rows are the reference for the offset above and carry no delta.

Because the recovery rings, each variant was also run as a short record, 64 samples with the tone on bin 23 of 64 (359.4 MHz) or bin 11 of 64 (171.9 MHz), from a second scratch script that samples one clocked run at leads from 0 to 200 ps. At a lead of 20 ps and 359.4 MHz it reads within 0.1 dB of the 256-sample bench at 355.5 MHz on the extracted core at ss_hot (-52.6 against -52.64 dBc). A change that lowers THD at the bench's instant but leaves the worst value over the last 100 ps of the track where it was has moved the ringing rather than damped it. Each short record took 43 to 61 s.

| Variant, 359.4 MHz | ss_hot at 20 ps | ss_hot worst | sf_hot at 20 ps | sf_hot worst | ss_cold at 20 ps | ss_cold worst |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| extracted | -52.6 | -51.5 | | | | |
| reference | -51.8 | -49.5 | -48.9 | -48.0 | -57.5 | -43.4 |
| M2 L = 0.25 um | -52.5 | -49.2 | -48.0 | -47.9 | -64.0 | -43.9 |
| M2 current | -54.8 | -50.5 | -49.0 | -48.6 | -59.1 | -45.3 |
| core current | -59.2 | -50.3 | -56.3 | -52.7 | -51.9 | -48.7 |
| M5A 420 um | -51.5 | -48.9 | -49.5 | -48.7 | -53.9 | -43.2 |
| G +100 fF | -51.5 | -50.3 | -50.0 | -48.1 | -54.5 | -43.4 |
| G -40 fF | -52.2 | -49.3 | -48.8 | -48.3 | -57.9 | -43.5 |
| N12 +500 fF | -51.8 | -49.7 | -49.7 | -48.5 | -55.0 | -43.5 |
| M9 4/3 | -51.4 | -50.0 | -48.8 | -47.4 | | |

| Variant, ss_hot, 171.9 MHz | Lead 0 ps | 20 ps | 60 ps | 100 ps |
| --- | ---: | ---: | ---: | ---: |
| extracted | -58.4 | -55.7 | -54.5 | -53.8 |
| reference | -61.8 | -57.1 | -54.5 | -52.9 |
| M2 L = 0.25 um | -63.9 | -59.0 | -55.4 | -53.4 |
| M2 current | -66.6 | -60.4 | -56.2 | -53.8 |
| core current | -69.0 | -61.0 | -56.8 | -53.7 |
| G +100 fF | -59.8 | -56.0 | -53.9 | -52.8 |
| G -40 fF | -62.8 | -57.8 | -54.8 | -53.1 |
| N12 +500 fF | -61.0 | -56.5 | -54.1 | -52.7 |
| loops held | -65.8 | -62.3 | -65.5 | -65.3 |

THD at OUT in dBc, worst over leads 0 to 100 ps.

The quasi-static OUT trough (each input 0.15 V off its common mode, operating point on the schematic) gives M9 these margins above Vdsat:

| Point | M9 margin | M9 Vdsat | M4 margin | OUT at the trough |
| --- | ---: | ---: | ---: | ---: |
| sf_hot, as landed | 23.4 mV | 178.5 mV | 33.8 mV | 0.202 V |
| sf_hot, M9 4/3 | 30.5 mV | 172.5 mV | 38.0 mV | 0.203 V |
| sf_hot, core current (code 12) | 18.3 mV | 184.0 mV | 35.0 mV | 0.202 V |
| sf_hot, M5A 420 um | 36.4 mV | 178.2 mV | 34.6 mV | 0.215 V |
| ss_hot, as landed | 66.2 mV | 176.0 mV | 56.7 mV | 0.242 V |
| ss_hot, M9 4/3 | 73.6 mV | 169.5 mV | 61.4 mV | 0.243 V |

## What limits each corner

### ss_hot

Near its -56 dBc crossing (175.8 MHz) the loops' recovery tail sets THD. With the loops held the short record reads -62.3 dBc at the bench's instant and stays below -62 dBc at every lead up to 160 ps, while the closed loops read -61.8 dBc at a lead of 0 ps and -52.9 dBc at 100 ps. The current in M2 shortens that tail most. M2's current alone gives +3.3 dB at 175.8 MHz, nearly the +3.9 dB of the whole core's current. In the short records at 171.9 MHz M2 at L = 0.25 um gives +1.9 dB, the speed of G about 1 dB either way (+0.7 dB for 40 fF less, -1.1 dB for 100 fF more) and N12 0.6 dB. At 355.5 MHz the single changes keep that order at the bench's instant (M2 current +3.1 dB, fT +0.7 dB, G ±0.4 dB), but no change moves the worst value over the last 100 ps by more than 1.0 dB. Holding the loops costs 6.1 dB there, so the loops help at 355 MHz and hurt at 175 MHz. M9's trough does not limit ss_hot (66 mV of margin).

### sf_hot

At 355.5 MHz only the whole core's current helps, by 7.5 dB at the bench's instant and by 4.7 dB over the last 100 ps of the track. M2's current alone (+0.2 dB), M2's fT (-0.9 dB), M1's current (+0.7 dB), the speed of G and of N12 (within ±1.1 dB, slower being slightly better) and M9's width (+0.1 dB) each move THD by about a dB or less. M9's trough does not limit sf_hot at 355 MHz. A 4/3 wider M9 gains 7 mV of margin and nothing in THD, and the core current run gains 7.5 dB with 5 mV less margin. X carries as much distortion as OUT at sf_hot (-50.9 dBc on the schematic, -50.3 dBc extracted) and falls to -61.8 dBc with the core current, so the gain comes with a quieter X, which neither M2's nor M1's current alone gives. The runs here do not separate the loop currents (I7 and I14) from the replica levels, which the bias code moves together.

### ss_cold

On the extracted core ss_cold is the least settled corner over the last 100 ps of the track (-44.7 dBc), and the buffer reaches only -57.0 dBc with the switches held on. On the schematic M2 at L = 0.25 um gains 6.5 dB at the bench's instant but 0.5 dB over the last 100 ps, so that gain is a shift of the ringing. The whole core's current lowers the worst value by 5.3 dB but raises THD at the bench's instant by 5.6 dB (short records). Slowing G or N12 costs 2.9 and 2.5 dB at the bench's instant and nothing over the last 100 ps. Holding the loops costs 13.3 dB. Because the schematic is 6.7 dB off the extracted core here, no variant result at ss_cold should be taken without an extracted run.

### tt and ff_cold

Both ring like the slow corners, and both sit where the negative loop's correction at X cancels part of the second follower's HD3 (ff_cold above). M2 at L = 0.25 um gains 1.2 dB at tt and 8.3 dB at ff_cold on the schematic, and M2's current 1.3 dB at tt. The ff_cold figure is a change in the cancellation, from a schematic that already reads 10 dB better than the extracted core. Holding the loops costs 23.8 dB at ff_cold, and 7.3 dB at tt on the extracted core (beige-driver design review, row F2).

## A faster output stage

The recovery is a large-signal, underdamped response of the closed loops, in which M2 swings from 5 to 25% of its bias current to about twice it in every period. What is left at the sample instant is the second lobe of that response, so a change is worth keeping only when it lowers THD both at the bench's instant and over the last 100 ps of the track, and at 175.8 MHz as well as 355.5 MHz.

- Current is worth more than fT. M2's current alone is the best single change at ss_hot, and the whole core's current is the only change that lowers the worst value at sf_hot and ss_cold. M2 at L = 0.25 um gives a quarter to a half of the gain of M2's current at ss_hot and loses at sf_hot.
- The loop's speed at G and N12 is worth about a dB at the hot corners for changes of a quarter to two thirds of the node capacitance, so narrower mirror or cascode devices are not a lever. The loops themselves are needed at 355 MHz at every corner, although at ss_hot they cost 5 dB at 175.8 MHz.
- M9's trough does not limit sf_hot at 355 MHz. A wider M9 is not needed for THD, though its quasi-static margin (23 mV) stays under the 30 mV that the mirror devices are checked against.
- The schematic is not a sound stand-in at 355 MHz at the cold corners. Any output-stage change must be judged on the extracted core, with the sample instant moved as well.

The core current here was raised with the bias code, which also moves the trim's gain ratio. A circuit that carries the current at the trimmed code (the whole core scaled in width, ratios held) was not run, and neither were the power, the M5A headroom at the X peak at ss_cold, the loop margins and the model rows that such a circuit must keep. The stage that followed from these runs, with a quarter more current at every bias code and M2 at L = 0.25 um, was judged on the extracted core and is described in design note "The faster output stage".

## Failures met

- The first probe took the sampler current less C dV/dt of the hold node as what was left of the step. During the track phase that difference is only the switch's own charge, so it measured nothing about the recovery. The settled reference is now a second run of the same tone with both switches held on.
- The schematic reads up to 10.4 dB away from the extracted core at 355.5 MHz (ff_cold), in both directions, because the loop's correction at X cancels part of the second follower's HD3 by a different amount on each. Variant deltas at the cold corners are read against the schematic's own reference and carry that caveat.

## What was run

41 runs of the thd_nodes bench (6 on the extracted core, 35 on the schematic), 8 probe runs of two clocked transients each (the five corners on the extracted core, tt on the schematic, and ff_cold on both with X saved, 284 to 369 s each), one 20-period trial of the probe, 37 short records and 9 operating points of the reference and the variants. No sign-off row, no model run and no extracted variant was run.

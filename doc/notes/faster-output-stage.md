# The faster output stage

The output stage runs M2 at L = 0.25 um and the core at a quarter more current for every bias code. The bias DAC's units are 10 elements in place of 8, so code 8 gives 210 elements (75 uA) in place of 168. M5A is 360 um in 72 fingers at 12:1 to a VBP1 diode of six 5 um fingers, so the first follower keeps the current it had and gains a lower Vdsat at the X peak. The trim targets were measured again on the new circuit at tt, code 8 (`python3 -m beige.bench ratios --corner tt`, with and without `--extracted`): 0.99113 on the merged extracted core and 1.00293 on the schematic, each with about half a code step of tolerance.

The recovery from the sampler's track-start step sets THD above 100 MHz and, at ss_hot and sf_hot, at 97.66 MHz too (design note "Recovery from the track-start step"). M2 carries the step's current pulse, so its fT and its current set how much of the recovery is left at the sample instant. The shorter M2 gives the fT, and the extra current goes to M2 and to the loops, whose currents follow I3. The model row had kept this stage out before (design note "THD of -62 dBc at the slow corners"). The model is now fitted to the clocked records at three codes (design note "The behavioural model over the bias code"), and at tt it reads 1.31 dB from the transistors at the trimmed code and 0.80 dB at codes 0 and 15 on this circuit (`MODEL_WORKERS=3 signoff sim signoff/beige_driver.toml model --corner tt`, schematic periphery, extracted core, 450 s).

## Candidates on the schematic

Bias and offset codes held at the trimmed codes of each candidate (`python3 -m beige.bench trim --target T` with the candidate's own target, then `thd --codes B O --netlist FOLDER`), THD at OUT in dBc at 97.66 MHz, power at tt in mW. The runs used copies of the netlist folder outside the project.

| Candidate | ss_hot | sf_hot | ss_cold | tt | Power at tt |
| --- | ---: | ---: | ---: | ---: | ---: |
| landed core (trimmed, codes 11 and 16 at ss_hot) | -61.33 | | | | 9.69 (CI) |
| M2 L = 0.25 um, units of 10, M5A 450 um at 15:1 to a 30 um diode | -64.60 | -65.51 | -66.68 | -73.18 | 11.96 |
| the same with M5A 360 um at 12:1 (kept) | -65.37 | -64.90 | -67.55 | -72.90 | 11.43 |
| the same with M5A 300 um at 10:1 | -65.71 | -64.37 | | | |

At 15:1 M5A carries a quarter more current as well, which costs 0.5 mW at tt and buys nothing at ss_hot or ss_cold. At 10:1 the first follower carries less than before and sf_hot loses 0.5 dB. The kept candidate holds M5A's current and spends the extra power on M2 and the loops.

## The kept stage on the merged extracted core

`python3 -m beige.bench thd --extracted --corner C`, trimmed, 97.66 MHz:

| Corner | Bias code | THD (dBc) | X (dBc) | Power (mW) | Landed core (dBc) |
| --- | ---: | ---: | ---: | ---: | ---: |
| tt | 8 | -72.00 | -76.93 | 11.43 | -69.34 |
| ss_cold | 11 | -67.93 | -67.80 | 10.89 | -63.02 |
| ss_hot | 11 | -62.74 | -68.92 | 11.84 | -59.34 |
| ff_cold | 6 | -75.10 | -75.00 | 12.20 | -74.25 |
| sf_hot | 7 | -62.99 | -70.52 | 10.87 | -61.76 |

At the crossings, each die trimmed at 27 C and 1.2 V on its own process and passives (`... thd --extracted --corner C --process P --passives X --temp T --vdd V`):

| Crossing | Options | THD (dBc) |
| --- | --- | ---: |
| ss, -40 C, 1.14 V, bcs | `--corner ss_cold --passives bcs` | -68.88 |
| ss, 125 C, 1.14 V, bcs | `--corner ss_hot --passives bcs` | -65.04 |
| fs, -40 C, 1.14 V, wcs | `--corner ss_cold --process fs` | -70.70 |
| fs, 125 C, 1.14 V, wcs | `--corner sf_hot --process fs` | -65.48 |
| ff, 125 C, 1.14 V, bcs | `--corner ff_cold --temp 125 --vdd 1.14` | -67.18 |
| ff, -40 C, 1.32 V, wcs | `--corner ff_cold --passives wcs` | -78.57 |

The -62 dBc stretch row is met at every corner and crossing, with least margin at ss_hot (0.74 dB) and sf_hot (0.99 dB).

## Near Nyquist and the sample instant

At 355.5 MHz (bin 91), codes as trimmed (`... thd --extracted --corner C --codes B O --tone-bin 91`), the kept stage reads -58.77, -56.34, -61.09, -60.98 and -54.92 dBc at tt, ss_cold, ss_hot, ff_cold and sf_hot, where the landed core read -49.23, -50.70, -52.63, -48.92 and -53.32 dBc (`make thd-frequency` of the landed core). sf_hot misses -56 dBc by 1.1 dB. Two more candidates were drawn, extracted and run for it, each with its own trim target and codes:

| Attempt | Target | sf_hot, bin 91 | ss_hot, bin 25 | ss_hot, bin 91 |
| --- | ---: | ---: | ---: | ---: |
| 1. kept stage | 0.99113 | -54.92 | -62.74 | -61.09 |
| 2. M2 720 um (144 fingers), the landed gate area at L = 0.25 um, to lift OUT over M9 at the trough | 0.98761 | -55.75 | -61.65 | -56.66 |
| 3. mirror 4/3 wider (M4 and M14 120 um, M9 180 um, M8 240 um) and the VBNC replica current cut to match, for a lower Vdsat at M9 | 0.99550 | -53.46 | -62.62 | -59.54 |

The wider M2 gains 0.8 dB at sf_hot, where M9's trough limits, but its wider bandwidth trims the ss dies one code lower (10), and ss_hot then misses the stretch row. The wider mirror lowers G with VGS9, so M9 gains no margin, and its larger gate slows the loop. Neither was kept, so thd_frequency stays listed in signoff/pending with the kept stage's figures.

With the sample taken 10 ps earlier (`--lead 30e-12`, codes as trimmed), the kept stage moves from -67.93 to -67.20 dBc at ss_cold (0.73 dB) and from -62.74 to -62.03 dBc at ss_hot (0.71 dB), against 0.5 dB allowed and 1.07 dB for the landed core at ss_cold. The two other candidates move as much at ss_hot, at their own trimmed codes: the wider M2 from -61.65 to -60.98 dBc (0.67 dB) and the wider mirror from -62.62 to -61.90 dBc (0.72 dB). OUT is closer to settled at the end of the track phase, but none of the three is close enough, so sample_instant stays listed.

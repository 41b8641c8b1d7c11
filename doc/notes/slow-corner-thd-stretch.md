# THD of -62 dBc at the slow corners

The extracted core read -59.63 dBc at ss_cold and -60.39 dBc at ss_hot (CI run of 304fba3), short of the -62 dBc stretch row. This note records what set THD there, the runs that showed it, and the change that was kept.

## What set THD

The runs below hold the codes that the trim gave the slow dies (bias 13, offset 16) so that only the circuit moves. Each prints THD at OUT and at X from the same 256 samples.

| Run (extracted core, ss_cold) | THD at OUT (dBc) | THD at X (dBc) |
| --- | ---: | ---: |
| trimmed, loops closed (`python3 -m beige.bench thd --extracted --corner ss_cold`) | -59.63 | -62.67 |
| loops held at DC (`... --held --codes 13 16`) | -56.14 | -62.62 |
| bias code 15 (`... --codes 15 16`) | -59.44 | -60.91 |

The loops remove 3.5 dB, so the mirror is not the cause. More current made X worse and OUT no better, which points at headroom in the first stage. A probe run on the schematic (the thd bench's transient, also saving VDS, Vdsat and current of each device of the positive half, from a scratch script) showed the two mechanisms:

- At ss_cold M5A kept only 20 mV above Vdsat at the X peak (27 mV at the sample instants), and HD3 at X was -60.9 dBc. X sits at VCMI + VSG1, and VSG1 is largest for slow PMOS at -40 C.
- At ss_hot and sf_hot X was clean (-64.6 and -70.4 dBc) and the second stage added the distortion. M2's current swings from 0.5 to 1.3 mA in every period, far more than the 1 pF load current of the tone (about 70 uA), because the sampler connects a capacitor that still holds the previous sample at each track start. What the sample sees is how far M2 has recovered from that step when the track phase ends, so M2's speed (fT) and current set THD there. The quasi-static load current through M2 gives less than -90 dBc.

## Attempts

Schematic, codes 13 and 16 at ss_cold and ss_hot, 7 and 16 at sf_hot, THD at OUT in dBc. Each run used a scratch probe script, not kept in the project, on a copy of the netlist folder with the change (the thd bench's transient and sampling through beige.bench), so the table is design data, not sign-off.

| Change against the landed core | ss_cold | ss_hot | sf_hot |
| --- | ---: | ---: | ---: |
| none | -60.34 | -61.51 | -63.45 |
| M5A 450 um alone (its current rose with the ratio to the VBP1 diode) | -56.51 | | |
| M1 600 um | -63.79 | -63.41 | -61.21 |
| M1 800 um | -65.76 | | |
| M1 L = 0.2 um at 400 um | -59.20 | | |
| M1 800 um, M2 600 um | -64.10 | -63.91 | -63.34 |
| M1 800 um, M2 600 um at L = 0.2 um | -67.47 | | -61.22 |
| M1 800 um, M2 900 um | -60.49 | | -63.39 |
| M1 800 um, M2 450 um at L = 0.5 um, M5A 450 um | -51.51 | | |
| offset change (M1 L = 0.2 um, M5B, M12 and M3 at L = 0.3 um), M2 600 um | -68.55 | -62.20 | -62.90 |
| the same with M2 at L = 0.25 um | -68.37 | -63.29 | -62.87 |
| the same, mirror 4/3 wider and VBNC higher | | -62.98 | -63.02 |
| the same with M2 at L = 0.25 um, 25% more core current | -63.01 | -63.18 | -65.24 |
| the same with 11% more core current | -66.49 | -63.72 | -64.16 |
| the same with 11% more current and M5A 450 um | -67.80 | -64.61 | -64.34 |

A wider M1 lowers VSG1 and so X, which gives M5 room at the X peak, and a wider M2 gives back the drop of OUT that M9 needs at sf_hot. A long M2 is slow: at L = 0.5 um its fT is near 3 GHz and the recovery from the charge step costs 12 dB. More current helps the recovery at sf_hot and ss_hot but raises X at ss_cold, so the current rise is paired with a wider M5A (and its VBP1 diode) for a lower Vdsat. Raising VBNC gave M4 more room without changing THD, so M4 did not limit the slow corners.

## The model row decided the last step

The best circuit, the last row of the table with 25% more current in place of 11%, read -62.03 dBc at ss_hot, -63.38 dBc at sf_hot and -66.99 dBc at ss_cold on the extracted core, trimmed, but failed the model_thd row: `signoff sim signoff/beige_driver.toml model --corner tt` read the model 4.72 dB pessimistic against 3 dB allowed (-67.43 against -72.15 dBc). The model's cubic comes from a 10 MHz record and holds the followers' static distortion. In the clocked bench at 97.66 MHz part of that distortion is cancelled by the dynamic part, which the model does not have, and the faster M2 made the cancellation deeper while its DIBL raised the static cubic (c3 from -0.0164 at L = 0.3 um to -0.0180 at L = 0.25 um, `python3 -m beige.bench model_fit --corner tt --codes 8 16` on the schematic). Fitting the cubic at 97.66 MHz with the samplers held on gave the same c3 (-0.0188), and a series output resistance in the model made its THD worse (-65.1 dBc at 40 ohm), so neither closes the gap. With M2 back at L = 0.3 um and 25% more current the model still missed by 4.08 dB on the extracted core.

## Kept

M1 800 um at L = 0.2 um, M2 600 um at L = 0.3 um, and M5B, M12 and M3 at L = 0.3 um for the offset (design note "Offset drift after the 27 C trim"), with the core current of the landed design. On the extracted core, trimmed, the thd bench reads -69.24, -62.94, -59.31, -74.01 and -61.72 dBc at tt, ss_cold, ss_hot, ff_cold and sf_hot (`python3 -m beige.bench thd --extracted --corner C`), against -72.11, -59.63, -60.39, -78.93 and -62.33 dBc before. With that circuit the model without an output stage was 0.57 dB from the transistors at tt, and the model with its first output stage (rout and a polynomial in the output current) 2.67 dB (`make model`). The stretch row is missed at ss_hot and sf_hot and stays listed in signoff/pending.

## The track-start step

The mechanism above was measured again at ss_hot and 175.8 MHz on the merged extracted core at the trimmed codes (10 and 15), with THD read at OUT, X and IN from one clocked run (`build/venv/bin/python -m beige.bench thd_nodes --extracted --corner ss_hot --tone-bin 45`, about 2.5 min a run):

| Run | OUT (dBc) | X (dBc) | IN (dBc) |
| --- | ---: | ---: | ---: |
| as landed | -55.46 | -74.11 | -76.00 |
| 50 ohm source at 1 mOhm (`--source-ohm 1e-3`) | -55.66 | -73.77 | -133.59 |
| switch replaced by a fixed 40 ohm (a netlist folder whose load.spice holds `rsw OUT HOLD 40`) | -66.38 | -70.40 | -87.63 |
| both loops held at DC (`--held`) | -62.42 | -64.52 | -82.05 |

The sampler's step sets THD at OUT above 150 MHz (10.9 dB between the clocked switch and a fixed 40 ohm), while the 50 ohm source is worth 0.2 dB. Each track start connects a capacitor that still holds the previous sample, so the buffer delivers a current pulse of about C (V(t) - V(t - T)), nearly C T dV/dt, and the part of its recovery that is left at the sample instant depends on the signal. The pulse flows through M2 and, through the positive loop, through M9, and the negative loop carries it to M5B and X, so the distortion at X arrives through the current loops. At ss_hot holding the loops gains 7 dB at OUT and loses 9.6 dB at X, so there the loops move the step's distortion from OUT to X. The model's output stage is now fitted to the transistors' clocked records (design note "Behavioural model against the extracted transistors"), so that the faster output stage above can be judged against a model that carries the step.

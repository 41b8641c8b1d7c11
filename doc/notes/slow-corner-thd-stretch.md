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
| the same with 11% more current and M5A 450 um (kept) | -67.80 | -64.61 | -64.34 |

A wider M1 lowers VSG1 and so X, which gives M5 room at the X peak, and a wider M2 gives back the drop of OUT that M9 needs at sf_hot. A long M2 is slow: at L = 0.5 um its fT is near 3 GHz and the recovery from the charge step costs 12 dB. More current helps the recovery at sf_hot and ss_hot but raises X at ss_cold, so the current rise is paired with a wider M5A (and its VBP1 diode) for a lower Vdsat. Raising VBNC gave M4 more room without changing THD, so M4 did not limit the slow corners.

## Kept

M1 800 um at L = 0.2 um, M5A 450 um (VBP1 diode 30 um, ratio unchanged), M2 600 um at L = 0.25 um, M5B, M12 and M3 at L = 0.3 um for the offset (design note "Offset shares"), and the VBP diode of replica_bias at 18 um against 20 um of equal fingers, which puts 11% more current into every branch. Power at tt rose from 9.1 to 10.7 mW (`python3 -m beige.bench op --corner tt --codes 8 16`, 8.89 mA). The figures on the extracted core are in the README and doc/datasheet.md.

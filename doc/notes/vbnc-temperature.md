# VBNC that tracks G

M8's gate is set to 1.5 times a replica of G. In replica_bias a column of M8 and M4 at one ninth of their width, in the same 5 um fingers, carries 0.7 of the VBP reference current, and its M4 gate sits at two thirds of VBNC. Three equal PMOS diodes between VBNC and VSS, each with its well at its source, set that two thirds. The column returns VGS4 at its gate, so VBNC is 1.5 VGS4 and M4's VDS in the core (VBNC - VGS8) stays near G/2. Because the replica M4 sits under its own cascode, its VDS and DIBL match those of M4. M4 and M8 then share the slack VGS4 - Vdsat4 - Vdsat8 at every process and temperature, and no VBNC level is tied to one corner.

## Failure

VBNC came from a narrow, strongly inverted diode. From 27 to 125 C it fell 34 mV while G fell 61 mV, so at fast NMOS and 125 C M8 sat 51 to 64 mV below its Vdsat (review of the drawn core and the model, D5). The five sign-off corners did not include that case.

## Limit

In weak inversion the model's Vdsat stays near 5 kT/q, about 170 mV per device at 125 C. At ff, 125 C the slack is only 19 mV at code 0 and 43 mV at code 15, and at fs, 125 C it is 44 and 69 mV. No VBNC gives both devices 40 mV there. That needs a higher G, which is a change to csf_core, not to its bias.

## Margins

Margin is |VDS| minus Vdsat in mV, positive half, offset code 15, from `build/venv/bin/python -m beige.bench op --corner CORNER --codes BIAS 15` with `--process`, `--temp` and `--vdd` for the crossings (ff and fs at 125 C from ff_cold and sf_hot, fs at -40 C from ss_cold).

| Condition | Bias code | M4 before | M8 before | M4 after | M8 after |
| --- | ---: | ---: | ---: | ---: | ---: |
| tt | 0 | 86.1 | 114.4 | 88.3 | 112.0 |
| tt | 15 | 104.6 | 113.3 | 87.0 | 131.9 |
| ss_cold | 0 | 95.5 | 251.2 | 149.6 | 194.9 |
| ss_cold | 15 | 110.6 | 247.0 | 144.8 | 211.2 |
| ss_hot | 0 | 81.4 | 71.2 | 61.7 | 92.0 |
| ss_hot | 15 | 106.6 | 67.2 | 63.6 | 112.9 |
| ff_cold | 0 | 100.0 | 118.3 | 104.1 | 114.0 |
| ff_cold | 15 | 116.0 | 114.4 | 100.3 | 130.9 |
| sf_hot | 0 | 76.5 | 41.8 | 40.6 | 79.9 |
| sf_hot | 15 | 100.6 | 39.1 | 41.8 | 101.9 |
| ff, 125 C, 1.14 V | 0 | 66.2 | -51.5 | 3.4 | 15.9 |
| ff, 125 C, 1.14 V | 15 | 89.3 | -52.4 | 5.2 | 38.7 |
| ff, 125 C, 1.32 V | 0 | 76.3 | -61.9 | 9.9 | 9.5 |
| ff, 125 C, 1.32 V | 15 | 100.4 | -63.7 | 11.2 | 33.2 |
| fs, 125 C, 1.14 V | 0 | 69.4 | -28.5 | 19.6 | 24.6 |
| fs, 125 C, 1.14 V | 15 | 93.3 | -29.4 | 22.4 | 46.9 |
| fs, -40 C, 1.14 V | 0 | 90.0 | 155.1 | 110.8 | 133.3 |
| fs, -40 C, 1.14 V | 15 | 104.9 | 153.8 | 107.4 | 151.1 |

M7 loses at most 6.6 mV (ff, 125 C, code 15, where it keeps 132 mV) and 4.1 mV at sf_hot, code 15, where it keeps 68 mV. M3 moves by less than 2 mV. The operating-point tables (Operating point) now hold ff_hot, fs_hot and fs_cold as well.

The margins above were measured with the bias DAC of 20 fixed units of 6 elements. The final DAC of 13 units of 8 elements (design note "Bias range for slow dies over mismatch") runs code 0 at 104 elements and code 15 at 224 in place of 120 and 210, and `make optable` with it gives M4 and M8 2 and 10 mV at ff, 125 C, 1.14 V, code 0, 5 and 41 mV at code 15, 19 and 19 mV at fs, 125 C, code 0, and 40 and 74 mV at sf_hot, code 0. Both stay saturated everywhere, with little to spare at fast NMOS and 125 C, where the trimmed ff die takes code 4.

## THD

Extracted core with the codes held, `build/venv/bin/python -m beige.bench thd --extracted --corner CORNER --codes BIAS 16`.

| Corner | Codes | Before (dBc) | After (dBc) |
| --- | --- | ---: | ---: |
| tt | 8, 16 | -72.114 | -72.108 |
| ss_cold | 14, 16 | -59.932 | -59.651 |
| ss_hot | 14, 16 | -60.313 | -60.408 |
| ff_cold | 3, 16 | -78.907 | -78.902 |
| sf_hot | 6, 16 | -62.371 | -62.254 |

At ff, 125 C, 1.14 V and codes 3 and 16 (`--corner ff_cold --temp 125 --vdd 1.14`) the loops closed read -66.241 dBc against -66.173 dBc with `--held`. Before the change the same pair read -66.289 and -66.252 dBc.

## Variants not kept

A replica fed with 0.8 and 0.9 of the VBP current split the slack more evenly at ff and fs, 125 C (M8 no lower than -0.4 and -9.3 mV, M4 no lower than 12.4 and 20.5 mV), but the higher VBNC cost THD at ss_cold (-59.593 and -59.540 dBc against -59.932 dBc). A plain diode at M4's density, without the replica cascode, came out 20 mV below G because of its larger VDS. A divider of kit rhigh resistors was dropped because with the sign-off options (noopiter) the operating point at ff, 125 C, code 0 came back with the resistor's internal node unsolved, VBNC at 618 mV where the divider gives 516 mV.

# Offset drift after the 27 C trim

With one mismatch draw a device, the sigma after the 27 C trim was about 0.9 mV at 125 C on the schematic (200 samples) and 1.0 mV on the merged extracted core, against the 0.6 mV that the plan budgets, and the offset row failed at 2.021 mV (sample 17, 125 C, CI run of 304fba3).

## Cause

The per-device shares (design note "Offset shares") separate the untrimmed offset from what the trim leaves at the temperature ends. The mirror devices M9, M14 and M4 carry more than a quarter of the untrimmed variance, but they reach the input as a current ratio over gm1, exactly like the trim's own correction, so their part follows the trim and leaves under 0.06 mV at either end. The drift after trim came from M1, M5B, M3, M12 and M2. Each of the four PMOS devices sat at L = 0.13 um, where the kit's absolute dL draw (2 nm, not divided by area or fingers) is 1.5% of the length and shifts the threshold through the steep length dependence of VT there. That part acts like a VT offset, which does not grow with temperature as the correction does. M2's part reaches the input through gm2, whose temperature coefficient differs from gm1's.

## Fix

| Device | Before | After |
| --- | --- | --- |
| M1 | 400 um, L = 0.13 um | 800 um, L = 0.2 um |
| M5B, M12 | 100 um, L = 0.13 um | 200 um, L = 0.3 um |
| M3 | 250 um, L = 0.13 um | 500 um, L = 0.3 um (VBP diode and its copies in replica_bias at the same length) |
| M2 | 300 um, L = 0.3 um | 600 um, L = 0.3 um |

The widths keep each device's current density near its old value, so the headroom at the X peak and at the OUT trough is not spent on the offset (design note "THD of -62 dBc at the slow corners"). A wider M1 at L = 0.13 um alone had lowered the step to 0.62 mV on the schematic (more gm1 for the same current), under the 0.68 mV of the model_offset_lsb row; at L = 0.2 um its gm/ID falls back and the step on the extracted core is 0.735 mV (`signoff sim signoff/beige_driver.toml model --corner tt`, inside 0.68 to 0.90 mV).

A scratch run on copies of the netlist (30 samples, ideal continuous trim at 27 C, seeds 1 to 30) followed each step. The residual sigma at 125 C went from 0.85 mV (landed core) to 0.56 mV (M5B and M12 longer), 0.50 mV (M3 too) and 0.37 mV (M1 at L = 0.2 um).

## Result

`signoff sim signoff/beige_driver.toml offset --corner tt --samples 200 --schematic` and `python3 -m beige.mismatch` (tt, seeds 1 to 200, each die trimmed at 27 C and 1.2 V), final circuit:

| Condition | Sigma (mV) | Over 2 mV | Worst (mV) |
| --- | ---: | ---: | ---: |
| 27 C, before trim | 2.712 | 101 | 7.850 |
| -40 C | 0.309 | 0 | 0.942 |
| 27 C | 0.201 | 0 | 0.381 |
| 125 C | 0.433 | 0 | 1.375 |

The trim range is 31 steps of about 0.74 mV, 4.2 times the untrimmed sigma each way.

The merged extracted core was run with 200 samples on an intermediate circuit (M2 at L = 0.25 um, 25% more core current, the previous bias DAC), where it gave a sigma after trim of 0.349, 0.220 and 0.467 mV at -40, 27 and 125 C, none over 2 mV (worst 1.406 mV), and the schematic 0.377, 0.218 and 0.453 mV. On the final circuit the merged extracted core gives 0.307, 0.220 and 0.479 mV, none of 200 over 2 mV (worst 1.337 mV at 125 C, untrimmed sigma 2.61 mV; `signoff sim signoff/beige_driver.toml offset --corner tt --samples 200 -j 4` and `python -m beige.mismatch`, the second half of `make mismatch`). On the project's 30 seeds the offset row of the final circuit reads 0.968 mV on the extracted core (`signoff sim signoff/beige_driver.toml offset --corner tt --samples 30`).

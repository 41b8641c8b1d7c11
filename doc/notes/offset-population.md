# Offset population after the mirror change

`make mismatch` ran the offset bench on 200 fixed-seed mismatch samples at tt (seeds 1 to 200, schematic with the mirror at L = 0.13 um). Each sample was trimmed at 27 C and 1.2 V and then measured at -40, 27 and 125 C.

| Condition | Sigma (mV) | Over 2 mV | Worst (mV) |
| --- | ---: | ---: | ---: |
| 27 C, before trim | 3.51 | 111 of 200 | 11.98 |
| -40 C, after trim | 0.67 | 1 of 200 | -2.08 |
| 27 C, after trim | 0.24 | 0 of 200 | 0.45 |
| 125 C, after trim | 0.92 | 6 of 200 | 3.29 |

The untrimmed sigma rose from about 2.4 mV to 3.5 mV when M4, M9 and M14 went from L = 0.3 um to L = 0.13 um, because most of the offset is mirror mismatch and the mirror area fell from 27 to 11.7 um² per device. The trim removes it at 27 C, but the correction is a current over gm1 and the mirror part drifts with temperature, so 7 of the 200 samples leave the 2 mV limit at a temperature end. The 30 samples of the offset row all stay inside (worst 1.68 mV, sample 5), so the row is met while the population is not, and offset_drift stays open.

A wider mirror at the same length would restore the area, at the cost of G's level (about 25 mV for twice the width in weak inversion) and of G's capacitance in the current loop. That trade has not been run.

The offset row of the sign-off run on the extracted core gave a worst of 0.68 mV over the same 30 seeds (CI run of this revision), against 1.68 mV on the schematic. The extracted core draws an independent mismatch sample for every finger, where the schematic draws one for each multi-finger device, so the two disagree on the mismatch of the same layout. Which one the kit intends for ng was not settled here. The 200-sample run above was made before csf_core had its layout key, so on the schematic. `make mismatch` now runs the extracted core and has not been rerun, so offset_drift stays open on the schematic figures.

With the extracted fingers merged with m (design note "Run time with the extracted core"), the extracted core draws one mismatch sample a device, as the schematic does, and the offset row of the CI run of 304fba3 reads 2.021 mV at tt, sample 17, 125 C, with sample 22 at 2.000 mV, so the row is open in signoff/pending. That run also has the bias DAC of 13 units of 8 elements, whose larger core current lowers the trim step to 0.746 mV. `make mismatch` was not rerun.

The population was mended by longer channels in M1, M5B, M12 and M3 (design note "Offset drift after the 27 C trim"): `make mismatch` on the schematic then gives a sigma after trim of 0.309, 0.201 and 0.433 mV at -40, 27 and 125 C with none of 200 samples over 2 mV, and offset_drift is closed.

# Bias trim ratio is flat and not monotonic

The bias trim searches the code for the 1 GHz to 10 MHz gain ratio nearest the typical die's ratio at code 8. In the first cut it returned code 1 on the typical die. A scan of all sixteen codes at tt (27 C, 1.2 V) gave 0.9685 at code 0, a minimum of 0.9634 at codes 8 and 9, and 0.9645 at code 15, so the ratio was U-shaped and spanned less than 0.6%. Slow dies railed at 15 and the typical die landed on code 1.

## Attempt 1: mirror headroom

Most of the flat and U-shaped behaviour came from M4 and M8 sitting at the edge of triode (design note "Wide-swing mirror without headroom"). With the mirror at L = 0.13 um the ratio now rises with the code at four of the five process corners (`python3 -m beige.bench ratios --corner tt --process P`, 27 C and 1.2 V, typical passives).

| Process | Code 0 | Code 8 | Code 15 | Smallest step | Trimmed code |
| --- | ---: | ---: | ---: | ---: | ---: |
| tt | 0.9282 | 0.9360 | 0.9438 | +0.00062 | 8 |
| ss | 0.9247 | 0.9303 | 0.9378 | +0.00017 | 13 |
| ff | 0.9283 | 0.9390 | 0.9476 | +0.00112 | 6 |
| sf | 0.9176 | 0.9309 | 0.9408 | +0.00127 | 12 |
| fs | 0.9400 | 0.9413 | 0.9468 | -0.00060 | 1 |

The target is now the typical die's ratio at code 8, 0.9359. The fs die falls from code 0 to code 3 before it rises, and lies above the target at every code, so it trims to code 1 only because the residual there is inside the tolerance. The slow corners of the sign-off configuration carry worst-case capacitors as well, which lower the ratio, so the ss_cold and ss_hot dies still rail at code 15 with a "trim:" line (0.9278 against 0.9359).

The tests `test_trim_reaches_the_typical_codes` and `test_every_process_trims_inside_the_range` (tt, ss, ff and sf) pass. The fs case stays a listed known miss, and the item trim_typical_code stays open with these figures.

## Attempts 2 and 3: the fs die

The fs die dips from code 0 to code 2 or 3. Its ratio was scanned on the schematic (`python3 -m beige.bench ratios --corner tt --process fs --netlist FOLDER`) with the two replica levels that set the mirror and sensor headroom moved each way.

| Variant | Code 0 | Code 3 | Code 15 | Smallest step |
| --- | ---: | ---: | ---: | ---: |
| as built (VCASP diode 0.75 um, VBNC diode 1 um) | 0.9394 | 0.9390 | 0.9474 | -0.00042 |
| D2 higher (VCASP diode 1.2 um) | 0.9409 | 0.9393 | 0.9457 | -0.00085 |
| VBNC lower (VBNC diode 1.5 um) | 0.9466 | 0.9446 | 0.9505 | -0.00102 |
| attempt 2: D2 lower (VCASP diode 0.6 um) | 0.9386 | 0.9388 | 0.9482 | -0.00018 |
| attempt 3: VBNC higher (VBNC diode 0.8 um) | 0.9354 | 0.9358 | 0.9457 | -0.00009 |

Both directions that help shrink the dip without removing it, and each spends headroom that the slow hot corners need (M7 keeps 55 mV at sf_hot with the 0.6 um diode, and a higher VBNC takes room from M8, which has 41 mV there as built). Neither was kept, and the fs case stays a listed known miss with the figures of the first table.

## Closed

The ratio above was read with the sampling switches on, so the 1 pF capacitors set most of it. The bias search now runs with the switches open, and the ratio rises with the code at all five process corners, fs included (design note "Bias trim that read the sampling capacitor").

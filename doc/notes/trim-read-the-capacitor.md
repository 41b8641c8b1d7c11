# Bias trim that read the sampling capacitor

The bias search picks the code whose 1 GHz to 10 MHz gain ratio lies nearest the typical die's ratio at code 8. With the sampling switches on, the 1 pF MIM capacitors sat inside that ratio, and their 10% corner moved it by about 0.02 while the whole code range moved it by about 0.01. An ss die with best-case passives then trimmed to code 2 on the extracted core and read THD -55.90 dBc at -40 C and 1.14 V, while the ss dies of the sign-off corners, with worst-case capacitors, railed at code 15 (review of the drawn core and the model, D1). The fs die's ratio also fell from code 0 to 3 (design note "Bias trim ratio is flat and not monotonic").

## Fix

The tester holds the samplers in hold during the bias search, so the switch gates sit at 0 V and the ratio reads the buffer with only the switches' own junctions as load. Die.ratio opens the switches for each reading and closes them again, so the offset search and every bench after the trim see the clocked or closed switches as before. The target and tolerance were measured again on each netlist that is simulated, at 27 C and 1.2 V, and the schematic got its own target (D6).

| Netlist | Target (typical die, code 8) | Tolerance (about half a step at code 8) |
| --- | ---: | ---: |
| extracted core, fingers merged | 0.98861 | 0.0004 |
| schematic | 0.99518 | 0.0002 |

The steps shrink as the code rises (0.0024 from code 0 to 1 and 0.0004 from 14 to 15 on the typical extracted die), so a target between two low codes can leave more than the tolerance. The search therefore reports a miss only when the two codes it ends on do not lie on either side of the target, which happens at a rail or where the ratio does not rise.

## Runs

Extracted core with the final bias DAC and replica, 27 C and 1.2 V, switches open (`python3 -m beige.bench ratios --extracted --corner tt --process P` and `trim` with the same options):

| Process | Code 0 | Code 8 | Code 15 | Smallest step | Trimmed code |
| --- | ---: | ---: | ---: | ---: | ---: |
| tt | 0.97703 | 0.98861 | 0.99261 | 0.00043 | 8 |
| ss | 0.96974 | 0.98464 | 0.98980 | 0.00055 | 13 |
| ff | 0.98260 | 0.99159 | 0.99478 | 0.00034 | 4 |
| sf | 0.97875 | 0.98945 | 0.99325 | 0.00041 | 7 |
| fs | 0.97474 | 0.98747 | 0.99177 | 0.00046 | 9 |

The ratio rises with the code at all five process corners, fs included. An ss die trimmed with best-case and with worst-case passives (`trim --extracted --corner ss_cold --passives bcs` and `wcs`) takes code 13 in both cases, at ratios of 0.98864 and 0.98867. The schematic typical die trims to code 8 (`trim --corner tt`).

Before the bias range was moved (design note "Bias range for slow dies over mismatch"), the same search on the old bias DAC trimmed the process corners to ss 14, fs 10, sf 6 and ff 3, which agreed with the review's estimate.

# Run time with the extracted core

The extracted csf_core has 874 transistors, one for each drawn finger and dummy, against 22 multi-finger devices in the schematic. A tester trim of the typical die, which solves about twenty operating points, took 189 s on it (`python3 -m beige.bench trim --extracted --corner tt`), against about 20 s on the schematic. Every operating point first ran the full Newton limit (itl1 = 1000) without converging and then finished by dynamic gmin stepping, and with the extracted core each of those failed iterations costs over eight times as much.

Fix: the simulator option noopiter sends every operating point straight to gmin stepping. The same trim took 27 s and gave the same codes, ratio and residual to the last printed digit.

The thd bench, 281 ns of transient, took about 31 minutes for each corner on the extracted core, against about 2.5 minutes on the schematic. It ran past signoff's default 30-minute limit, so the bench has a 60-minute limit. The whole models run took 1,954 s of wall time on eight cores, with the five thd corners in parallel (CI run of this revision). On a two-core machine the thd corners would run two or three at a time, an estimated 90 minutes (not run), which leaves little of the 120 minutes that CI allows. Merging the extracted fingers of each device into one multi-finger device would cut that time, and has not been done.

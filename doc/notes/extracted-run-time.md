# Run time with the extracted core

The extracted csf_core has 874 transistors, one for each drawn finger and dummy, against 22 multi-finger devices in the schematic. A tester trim of the typical die, which solves about twenty operating points, took 189 s on it (`python3 -m beige.bench trim --extracted --corner tt`), against about 20 s on the schematic. Every operating point first ran the full Newton limit (itl1 = 1000) without converging and then finished by dynamic gmin stepping, and with the extracted core each of those failed iterations costs over eight times as much.

Fix: the simulator option noopiter sends every operating point straight to gmin stepping. The same trim took 27 s and gave the same codes, ratio and residual to the last printed digit.

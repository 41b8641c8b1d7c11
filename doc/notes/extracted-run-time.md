# Run time with the extracted core

Magic extracts csf_core with one transistor for each drawn finger and dummy, 874 in all, against 22 multi-finger devices in the schematic. A tester trim of the typical die, which solves about twenty operating points, took 189 s on that netlist (`python3 -m beige.bench trim --extracted --corner tt`), against about 20 s on the schematic. Every operating point first ran the full Newton limit (itl1 = 1000) without converging and then finished by dynamic gmin stepping, and with the extracted core each of those failed iterations cost over eight times as much. The simulator option noopiter sends every operating point straight to gmin stepping, and the same trim then took 27 s with the same codes, ratio and residual.

The thd bench, 281 ns of transient, still took 31 to 38 minutes a corner on the per-finger netlist, and a whole CI run took 94 minutes on 8 cores.

## Fingers merged with m

The benches now simulate build/merged/csf_core.spice, which `python3 -m beige.merge` writes from Magic's netlist in `make extract` and in every sign-off run. Fingers with the same four nets, model, width and length, in either orientation, become one instance with the multiplier m at the finger's width. Each merged instance carries the mean junction area and perimeter of its fingers on each side, so the total junction capacitance is unchanged, and every one of Magic's 154 wiring capacitors is kept. The result has 28 instances. signoff's own LVS and pex checks accept it as the core's extracted view (its pex item reads "extracted by the project", 1098 fF of wiring).

Merging into ng fingers of one instance is not equivalent, because the kit's model scales some capacitance terms with ng, while m copies the single finger exactly.

Runs at tt on the same die (before the bias unit went from 5 to 6 elements, codes 8 and 16 from the trim in both):

| Run | Per-finger netlist | Merged netlist |
| --- | ---: | ---: |
| ac, bandwidth (GHz) | 2.0192 | 2.0192 |
| ac, peaking (dB) | 0.0001 | 0.0001 |
| thd (dBc) | -68.250 | -68.250 |
| thd bench wall time | 17 min 39 s | 2 min 15 s |
| ac bench wall time | 26 s | 11 s |

Commands: `python3 -m beige.bench ac --corner tt --netlist build/perfinger` and the same for thd, where build/perfinger holds the block schematics with Magic's per-finger csf_core.spice in place of the schematic core, against `python3 -m beige.bench ac --corner tt --extracted` and the same for thd.

The merged netlist draws one mismatch sample for each device, as the schematic does, where the per-finger netlist drew one for every finger and so averaged the kit's absolute dW and dL draws away. The offset row now reads the schematic's statistics, and fails on the project's own 30 seeds (design note "Offset population after the mirror change" and the open item for the offset row).

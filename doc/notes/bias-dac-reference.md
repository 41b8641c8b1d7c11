# Bias DAC reference at the legs' VDS

Every leg of bias_dac is a switch, a cascode with its gate at vcas and a stack of mirror elements (0.36 uA each, 50 uA in 140). A leg copies the reference exactly only when its mirror elements sit at the same VDS as the reference's. Even at L = 4 um an element's current moves by about 0.3% for every 10 mV of VDS, as the previous DAC showed at ff, 125 C, 1.14 V (112 mV, 3.3%, table below). The reference is therefore built like a leg. IREF flows through a cascode at vcas, a switch that is always on and 131 elements, and an eight-element diode sets the common mirror gate (VM, tied to VMG at the top level). The diode is fed from IREF through a wide PMOS level shifter, so the mirror gate is not the reference cascode's drain.

## Design

The legs' mirror VDS is set by the cascode bias. A copy of the leg cascode, at the legs' current density and with its source at the same level, sits on a long stacked device whose gate is at vcas. The stacked device runs in triode, and its VDS (0.13 V at -40 C, 0.20 V at 125 C) is the VDS of every mirror element, the reference's included. The cascodes are 2 um by 4 um per element. In weak inversion they stay saturated with IOFS at 0.31 V at ss_hot, and the longer channel weakens the pull of each cascode's drain voltage on its source.

That pull is what the level shifter serves. At ff_cold the previous reference cascode was saturated, yet its drain 0.53 V below IBIAS left a gap of 14.6 mV, about 28 mV for each volt. The reference cascode must therefore see a drain voltage near those of the legs. The legs' drains are IBIAS, the VBP diode of replica_bias, and IOFS, the offset DAC's PMOS diode, both a PMOS VSG below VDD. IREF, the reference cascode's drain, is held at two PMOS diode drops below VDD plus one VSG of the shifter, which puts it between IOFS and IBIAS at every corner and crossing and follows them over process, supply and temperature.

| Device | Size | Role |
| --- | --- | --- |
| xcas_ref, xsw_ref, xmir_ref | 131 cascode, switch and mirror elements | reference leg, drain at IREF |
| xsense and the kick | one element with its cascode and switch, and the start-up kick | charges xcomp after power-up (design note "Bias reference start-up") |
| xdio_ref | 2 elements, diode | mirror gate VM |
| xcas_dio, xsw_dio, xmir_dio | 6 cascode, switch and mirror elements, drain at VM | rest of the diode, at the legs' VDS |
| xls | PMOS 56u/1u in 4 fingers, well at IREF | level shifter from IREF down to VM |
| xstart | NMOS diode 2u/20u in 4 fingers | start-up path from IREF to VM |
| xmir_lvl, xpd_hi, xpd_lo | 3 elements, two PMOS diodes 1.3u/1u | gate of the shifter, two VSG below VDD |
| xmir_vcas, xpd_vcas, xpm_vcas | 6 elements, PMOS 16u/0.5u diode and copy | 2.1 uA into vcas |
| xcopy_vcas, xstack_vcas | 6 cascode elements, NMOS 1.7u/4u | vcas, one cascode VGS above the legs' mirror VDS |

The diode's two plain elements sit at the mirror gate voltage rather than at the legs' VDS, which costs the legs 0.04 to 0.17% of their current. Its other six elements sit under their own cascode at the legs' VDS and cost nothing (design note "Bias DAC reference loop", section Start-up and reference step). The added branches draw about 2.5 uA from VDD. The IREF pin now sits at 0.49 to 0.74 V (0.25 to 0.42 V before), which leaves the external reference source at least 0.56 V below VDD (ff, 125 C, 1.14 V).

The law of the DAC is unchanged: (13 + code) times 8 elements at IBIAS and (20 + code) times 2 elements at IOFS, with the static bit buffers and the steered legs as before.

## Start-up

IREF is forced from outside, so no zero-current state exists. At power-up plevel, the shifter's gate, starts high and the shifter is off. IREF then rises until the start-up diode conducts into the mirror gate, the elements draw current and plevel falls, after which the shifter carries the diode current. Running, the start-up diode takes at most a third of it (ff_cold). While vcas is still low the reference cascode is off, so IREF goes into the diode and the mirror gate overshoots, up to 0.8 V at ss_cold. The wide vcas diode and copy use that overshoot to charge the large gate area of the cascodes quickly.

| Corner | settle_us | idd_ma |
| --- | ---: | ---: |
| ss_cold | 0.058 | 5.604 |
| ff_cold | 0.193 | 6.796 |

Figures from `signoff sim signoff/beige_driver.toml startup --corner CORNER --schematic` on the DAC of that revision, with the two-element diode, no compensation and an ideal IREF source. The start-up of the present DAC, with its eight-element diode, 10 pF of compensation and a PMOS mirror source, is in the design note "Bias DAC reference loop". The previous DAC settled within the ramp (0 us) in the same deck, and with 1u/2u PMOS devices at vcas the new one took 0.68 and 0.96 us. The planted fault (the fixed leg's mirror drawn with 14 elements in place of 104) gives 0.92 mA at ss_cold and 1.10 mA at ff_cold in the same deck, under the 2 mA of the start-up current row.

## Fault

Before the change the mirror gate was IREF itself, the reference cascode's drain. The reference cascode's VDS was then the mirror's VGS less the legs' VDS, and vcas set the legs at 0.19 to 0.35 V, so the reference cascode went into triode at most corners (design review E3, in "Review of the bias trim, the bias DAC and the merged core"). The reference mirror then sat well below the legs, by 112 mV at ff, 125 C, 1.14 V, where the fixed leg carried 3.3% more than its share. Even where the reference cascode was saturated (ff_cold), its drain at 0.32 V against IBIAS at 0.85 V left a 15 mV gap.

A plain diode for the reference, with vcas set by a stacked element and a cascode copy, puts every leg at the mirror's VGS. That is 0.42 V at ss_cold, above IOFS at code 15 (0.34 V), so the offset legs would have no room for their cascodes, and it was not built.

## Results

Operating points of the DAC alone at each corner and crossing, its outputs held at the levels that the whole buffer gives them at each code 0 to 15 (offset code 15), and again 0.1 V below and above those levels. A gap is a leg's mirror VDS less the reference mirror's, and an error is a leg's current over its share of IREF (elements times 50 uA / 140), less one. Only the legs that feed an output at a code are judged, which is the fixed legs and the switched legs whose bit is set. Each worst value names its leg and code. Made by `build/venv/bin/python -m tests.bias_dac_table`, the previous DAC with `--netlist` pointing at a folder that holds it beside the other blocks as they are now.

| Condition | Process | VDD (V) | Temp (C) | Passives | IBIAS (V) | IOFS (V) | IREF (V) | Mirror gate (V) | Reference VDS (V) |
| --- | --- | ---: | ---: | --- | --- | --- | --- | --- | --- |
| tt | tt | 1.2 | 27 | typ | 0.635 to 0.705 | 0.430 to 0.537 | 0.582 | 0.341 | 0.156 |
| ss_cold | ss | 1.14 | -40 | wcs | 0.514 to 0.576 | 0.343 to 0.436 | 0.505 | 0.417 | 0.128 |
| ss_hot | ss | 1.14 | 125 | wcs | 0.566 to 0.649 | 0.309 to 0.435 | 0.489 | 0.350 | 0.195 |
| ff_cold | ff | 1.32 | -40 | bcs | 0.788 to 0.849 | 0.619 to 0.713 | 0.742 | 0.317 | 0.135 |
| sf_hot | sf | 1.14 | 125 | wcs | 0.643 to 0.724 | 0.390 to 0.515 | 0.559 | 0.324 | 0.199 |
| ff_hot | ff | 1.14 | 125 | bcs | 0.669 to 0.750 | 0.417 to 0.542 | 0.577 | 0.249 | 0.197 |
| fs_hot | fs | 1.14 | 125 | wcs | 0.591 to 0.674 | 0.335 to 0.462 | 0.507 | 0.274 | 0.194 |
| fs_cold | fs | 1.14 | -40 | wcs | 0.537 to 0.599 | 0.366 to 0.460 | 0.513 | 0.342 | 0.126 |
| ss_bcs_cold | ss | 1.14 | -40 | bcs | 0.514 to 0.576 | 0.343 to 0.436 | 0.505 | 0.417 | 0.128 |
| ss_bcs_hot | ss | 1.14 | 125 | bcs | 0.566 to 0.649 | 0.309 to 0.435 | 0.489 | 0.350 | 0.195 |

| Condition | Gap before (mV) | Error before (%) | Gap (mV) | Error (%) | Gap, levels +-0.1 V (mV) | Error, levels +-0.1 V (%) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | +14.1 (bf, 0) | +0.49 (bf, 0) | -3.4 (of, 15) | -0.41 (of, 15) | -6.0 (of, 15) | -0.65 (of, 15) |
| ss_cold | +5.0 (bf, 0) | +0.21 (bf, 0) | -3.5 (of, 15) | -0.56 (of, 15) | -5.9 (of, 15) | -0.85 (of, 15) |
| ss_hot | +33.7 (bf, 0) | +0.93 (bf, 0) | -7.8 (of, 15) | -0.79 (of, 15) | -36.8 (of, 15) | -4.77 (of, 15) |
| ff_cold | +14.6 (bf, 0) | +0.61 (bf, 0) | -1.9 (of, 15) | -0.25 (of, 15) | -3.7 (of, 15) | -0.39 (of, 15) |
| sf_hot | +52.6 (bf, 0) | +1.45 (bf, 0) | -4.9 (of, 15) | -0.46 (of, 15) | -12.5 (of, 15) | -1.15 (of, 15) |
| ff_hot | +111.6 (bf, 0) | +3.34 (bf, 0) | -4.3 (of, 15) | -0.37 (of, 15) | -8.7 (of, 15) | -0.75 (of, 15) |
| fs_hot | +85.7 (b0, 1) | +2.47 (b0, 1) | -5.6 (of, 15) | -0.54 (of, 15) | -24.2 (of, 15) | -2.68 (of, 15) |
| fs_cold | +8.2 (b0, 1) | +0.35 (b0, 1) | -3.0 (of, 15) | -0.46 (of, 15) | -5.3 (of, 15) | -0.73 (of, 15) |
| ss_bcs_cold | +5.0 (bf, 0) | +0.21 (bf, 0) | -3.5 (of, 15) | -0.56 (of, 15) | -5.9 (of, 15) | -0.85 (of, 15) |
| ss_bcs_hot | +33.7 (bf, 0) | +0.93 (bf, 0) | -7.8 (of, 15) | -0.79 (of, 15) | -36.8 (of, 15) | -4.77 (of, 15) |

At the outputs' own levels every leg is within 7.8 mV and 0.79% of the reference at every corner, crossing and code. The requirement (10 mV and 1%) also holds 0.1 V above the levels everywhere and 0.1 V below them at the cold corners, tt and ff, 125 C. It fails 0.1 V below the levels for the offset legs at 125 C with slow NMOS or PMOS, at ss_hot from code 5, at fs_hot from code 8 and at sf_hot from code 13, which is wherever IOFS is held below about 0.29 to 0.30 V. The mirror at 0.195 V and a saturated cascode then no longer fit under IOFS, which reaches 0.21 V at ss_hot, code 15.

`build/venv/bin/python -m pytest -q tests/test_dacs.py` holds the same check at the outputs' levels at tt, ss_cold and ff, 125 C, 1.14 V, codes 0, 8 and 15.

## Trim targets

The bias current at code 8 at tt, with IBIAS at its own level (0.66 V), is 60.021 uA against 60.269 uA before, a change of -0.41% (nominal 60.000 uA). The ratio at code 8 on the schematic moves from 1.00460 to 1.00449 (`build/venv/bin/python -m beige.bench ratio --corner tt --codes 8 15`, the previous DAC through `--netlist`), under the trim tolerance of 0.0002, so the ratio targets are not measured again for this change.

# Offset shares

The input-referred offset of a die is the sum of what each transistor's mismatch draw puts there, so the variance over many dies splits into one share per device. `python3 -m beige.shares` (`make shares`) measures each share on the schematic at tt, bias code 8. For each group of devices it copies the netlist folder and keeps the mismatch of that group only, with mm_ok=0 on every other sg13_lv transistor of csf_core, replica_bias, bias_dac and offset_dac. A group is one device of one half, one whole block, or every device. In the copy, csf_core calls the two halves as separate subcircuits (csf_loop_p and csf_loop_n), so that a device of one half can be selected. Device names and sizes are read from the netlist, so the run follows any change of the circuit. It runs at most two simulations at once (`--jobs`) and writes its tables to build/shares/shares.md and build/shares/shares.json.

Every sample runs in its own ngspice session with the kit's mismatch libraries and its own seed, and reads the offset at offset codes 15 and 16 at 27, -40 and 125 C. The untrimmed offset is the code-15 value at 27 C. The residual at a temperature T is what an ideal continuous trim at 27 C leaves:

residual(T) = off15(T) - off15(27) * step(T) / step(27), with step = off15 - off16 of the same die.

The residual therefore holds the drift of the device's offset against the trim's correction, and no quantisation of the trim code. A share is a group's variance over the sum of the groups' variances.

Note that the kit draws no random number for a device with mm_ok=0, so a lone device takes the first numbers of its seed. On one list of seeds for every group, M1 of the positive and of the negative half drew exactly the same numbers (a correlation of -1.000), and every group carried the same sampling error. Each group therefore draws its own 30 seeds. The group with every device on takes seeds 1 to 30, as the offset row does, and each other group takes the next 30 in turn.

## Measured shares

The table is from `build/venv/bin/python -m beige.shares --netlist DIR`, with DIR holding the netlist folder of commit ad3da60, on the schematic at tt with 30 samples a group. The sigma is that of one half, pooled over the positive and the negative half, and the share is that of both halves. The two halves agree within about two sampling errors. The rows are ordered by the share at 125 C.

| Device | L (um) | Untrimmed sigma (mV) | Share | Residual sigma at -40 C (mV) | Share | Residual sigma at 125 C (mV) | Share |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| M1 | 0.13 | 1.706 | 39.1% | 0.323 | 44.0% | 0.405 | 31.2% |
| M5B | 0.13 | 0.497 | 3.3% | 0.220 | 20.3% | 0.381 | 27.6% |
| M3 | 0.13 | 0.569 | 4.3% | 0.214 | 19.2% | 0.363 | 25.0% |
| M12 | 0.13 | 0.477 | 3.1% | 0.132 | 7.4% | 0.207 | 8.1% |
| M2 | 0.3 | 0.455 | 2.8% | 0.113 | 5.3% | 0.174 | 5.8% |
| M7 | 0.13 | 0.104 | 0.1% | 0.042 | 0.8% | 0.079 | 1.2% |
| M5A | 0.3 | 0.227 | 0.7% | 0.039 | 0.6% | 0.050 | 0.5% |
| M9 | 0.13 | 1.483 | 29.5% | 0.063 | 1.7% | 0.045 | 0.4% |
| M14 | 0.13 | 0.951 | 12.1% | 0.038 | 0.6% | 0.026 | 0.1% |
| M4 | 0.13 | 0.601 | 4.9% | 0.018 | 0.1% | 0.022 | 0.1% |
| M8 | 0.13 | 0.046 | 0.0% | 0.009 | 0.0% | 0.021 | 0.1% |
| replica_bias, bias_dac, offset_dac | | 0.011 at most | 0.0% | 0.000 | 0.0% | 0.000 | 0.0% |

Summed over every group, both halves, the sigma is 3.86 mV untrimmed and 0.69 and 1.03 mV after the trim at -40 and 125 C. The group with every device on reads 2.94, 0.53 and 0.87 mV on its 30 samples, which is 2.3, 2.1 and 1.4 sampling errors below the sum. The hand estimate below also adds up to 3.84 mV, so the 30 samples with every device on sit at the low side of their spread.

The same run draws each device of both halves 2 nm longer (the kit's dL sigma) with no mismatch and reads what the offset moves and what the 27 C trim leaves of it. The trim step of the nominal die is 0.669, 0.745 and 0.848 mV at -40, 27 and 125 C. Values for the positive half are given below. The negative half gives the same values with the opposite sign.

| Device | At -40 C (mV) | At 27 C (mV) | At 125 C (mV) | Left at -40 C (mV) | Left at 125 C (mV) |
| --- | ---: | ---: | ---: | ---: | ---: |
| M1 | 1.115 | 1.597 | 2.216 | -0.319 | 0.400 |
| M3 | 0.220 | 0.460 | 0.847 | -0.193 | 0.324 |
| M5B | -0.205 | -0.436 | -0.818 | 0.186 | -0.323 |
| M12 | 0.250 | 0.429 | 0.699 | -0.135 | 0.211 |
| M2 | 0.413 | 0.333 | 0.203 | 0.113 | -0.176 |
| M7 | 0.044 | 0.091 | 0.174 | -0.038 | 0.070 |
| M5A | -0.111 | -0.162 | -0.228 | 0.035 | -0.044 |
| M14 | 0.742 | 0.861 | 0.958 | -0.031 | -0.021 |
| M9 | -1.261 | -1.469 | -1.690 | 0.058 | -0.018 |
| M8 | 0.027 | 0.039 | 0.062 | -0.008 | 0.018 |
| M4 | 0.509 | 0.581 | 0.668 | -0.013 | 0.007 |

The value left by the 2 nm step matches each device's residual sigma within the sampling error (M1 0.400 against 0.405 mV, M5B 0.323 against 0.381 mV, M2 0.176 against 0.174 mV at 125 C). Nearly all of the drift after the trim is therefore the kit's dL draw, and not its VT draw.

## Hand estimate

Each device is reduced to one gate-voltage error, which is the VT draw A/sqrt(W·L) (3.9 mV·um NMOS, 2.2 mV·um PMOS) plus the dL draw. The dL draw changes the current factor by 2 nm/L, which is worth (2 nm/L)/(gm/ID) at the gate, and it also moves the threshold, because VT depends steeply on L at 0.13 um. The gate error reaches the input by one of three paths:

- A shift of VSG1 or VGS2 at a fixed current moves the input-referred offset by about the same amount (M1, M2).
- An error current at the M12 node reaches the input exactly as the trim's correction does. At code 16 the op run puts 16 units of 9.96 uA into that node (I14 - I12), and one unit moves the input by half the step (0.373 mV), so the node refers a current at 37.4 mV/mA. M14 adds its error current there directly. M12 and M5B (1:1 mirror) and M5A act at X, at about the same 38.8 mV/mA.
- M9 and M4 set G with a/(1+a) and 1/(1+a) of a gate error, where a = gm9/gm4 = 1.65. G moves the current of M14, and the split of I3 moves I2 = I9 and with it VGS2. The two paths add for M9 and oppose for M4 and M3.

The operating point is from `build/venv/bin/python -m beige.bench op --corner tt --netlist DIR --codes 8 16` on the same netlist, and from the same command with `--temp -40` and `--temp 125` for the temperatures below.

| Device | W/L (um) | gm/ID (1/V) | VT draw (mV) | Current-factor part of dL (mV) | Path to the input | Estimate, VT and current factor (mV) | Estimate with the measured 2 nm step (mV) | Measured (mV) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| M1 | 400/0.13 | 14.58 | 0.305 | 1.055 | 1 | 1.10 | 1.63 | 1.71 |
| M9 | 135/0.13 | 15.15 | 0.931 | 1.015 | 0.56 | 0.78 | 1.56 | 1.48 |
| M14 | 90/0.13 | 13.61 | 1.140 | 1.130 | 0.38 | 0.61 | 0.96 | 0.95 |
| M4 | 90/0.13 | 15.87 | 1.140 | 0.969 | 0.18 | 0.27 | 0.62 | 0.60 |
| M3 | 250/0.13 | 12.54 | 0.386 | 1.227 | 0.39 | 0.51 | 0.48 | 0.57 |
| M5B | 100/0.13 | 12.44 | 0.610 | 1.237 | 0.27 | 0.37 | 0.47 | 0.50 |
| M12 | 100/0.13 | 12.32 | 0.610 | 1.249 | 0.27 | 0.38 | 0.46 | 0.48 |
| M2 | 300/0.3 | 17.54 | 0.411 | 0.380 | 1 | 0.56 | 0.53 | 0.46 |
| M5A | 300/0.3 | 10.84 | 0.232 | 0.615 | 0.42 | 0.27 | 0.19 | 0.23 |
| M7, M8 | cascodes | | | | none at first order | 0 | | 0.10, 0.05 |

From the VT draw and the current factor alone, the estimate falls short by a factor of 1.6 to 2.2 for the NMOS devices at L = 0.13 um (M9, M14 and M4), and for M1. There the threshold part of the dL draw is as large as the rest. The column "with the measured 2 nm step" replaces the whole dL part with the measured step of the table above and keeps the VT draw by hand. It matches every device within the sampling error, and both halves add up to 3.84 mV against the 3.86 mV measured.

## Drift after the 27 C trim

The trim's correction is a fixed unit current, set from IREF, at the M12 node, referred through gm1. From the op runs at -40, 27 and 125 C, gm/ID of M1 is 17.11, 14.58 and 11.92, while I1 rises from 1.43 to 1.55 and 1.76 mA, so gm1 falls only 7% from 27 to 125 C. The step of the nominal die grows by 13.8% from 27 to 125 C and falls by 10.2% to -40 C. A share drifts against the trim by as much as its own offset departs from that scaling.

- **Tracking.** M9, M14 and M4 put their error as a current into the M12 node, the node and path of the correction. Their 2 nm step grows 11 to 15% to 125 C, like the trim step. They hold 46% of the untrimmed variance and 0.6% of the variance at 125 C after the trim.
- **Current factor of M1.** This part is a current ratio referred through gm1, and it scales with 1/(gm/ID) of M1 (0.899, 1.055 and 1.290 mV at -40, 27 and 125 C by hand). Because I1 rises with temperature while the unit current does not, it grows 22% against the step's 14% and leaves 0.09 mV at 125 C.
- **Threshold part of the dL draw, PMOS at L = 0.13 um.** For M1 this is the measured 2 nm step less the current factor: 0.22, 0.54 and 0.93 mV at -40, 27 and 125 C. It acts at the gate like a VT shift but grows by 71% to 125 C, so the trim leaves 0.31 mV of it. A plain VT draw would not grow at all, and the trim would leave 14% of it (0.04 mV for M1). M5B, M12 and M3 are current sources whose dL draw moves both their current factor and their threshold. Their step grows 63 to 88% to 125 C, partly because I5B, I12 and I3 rise by 29%, 21% and 11% against the fixed unit current. Their untrimmed shares are small (11% together) but their drift is not (61% of the variance at 125 C).
- **Through gm2.** M2's share is a shift of VGS2, not a current at the M12 node. Its 2 nm step falls from 0.41 to 0.20 mV between -40 and 125 C while the trim step rises, which leaves 0.18 mV at 125 C.

The drift after the trim comes from the dL draw of M1, M5B, M3 and M12, all PMOS at L = 0.13 um, with M2 next. The change that cuts it most is longer channels for these devices. At a longer L, the 2 nm draw is a smaller fraction of the length, and the threshold depends less on L. M5B, M12 and M3 are current sources with headroom to spare (M3 keeps 0.18 V above Vdsat at tt) and carry 61% of the variance at 125 C. M1 needs more width at a longer L, to keep VSG1 low enough for M5 at the X peak at ss_cold. A trim step that followed the drift cannot do the same job, because the drifting shares grow 40 to 90% to 125 C while the mirror shares, 46% of the untrimmed variance, follow today's step. A correction scaled to the former would leave a residual on the latter.

## After the longer channels

`make shares` on commit bed59ec, whose netlist has M1 at 800/0.2 um, M5B and M12 at 200/0.3 um, M3 at 500/0.3 um and M2 at 600/0.3 um (design note "Offset drift after the 27 C trim") reads a summed sigma of 2.53 mV untrimmed and of 0.27 and 0.37 mV after the trim at -40 and 125 C. With every device on, the same run reads 2.17, 0.27 and 0.40 mV. The 2 nm step of M1 falls from 1.60 to 0.34 mV, and that of M5B, M12 and M3 falls to 0.10 mV or less. M1 (47% of the variance at 125 C) and M2 (27%) now carry most of what the trim leaves. M9 and M14 carry 84% of the untrimmed variance, and the trim removes it.

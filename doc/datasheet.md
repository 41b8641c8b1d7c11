# beige-driver datasheet

beige-driver is a fully differential input buffer for a 10-bit, 1 GS/s ADC, delivered as a hard macro on IHP SG13G2 with sg13_lv devices only. Each half is a cascade source follower with no output cascode. A positive current loop through a common-gate sensor and a wide-swing 1:1.5 mirror lowers the output resistance and extends the bandwidth, and a negative loop from the mirror gate into the input follower's current cancels the peaking that the positive loop would bring. A 4-bit bias-current DAC and a 5-bit offset DAC are trimmed once, at test, and their codes are pins.

The buffer drives the ADC's sampling network directly: an NMOS sampling switch and a 1 pF MIM capacitor on each output, clocked at 1 GS/s. Every figure in this datasheet is for that load and a 50 ohm source on each input.

## Pins

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| VDD | supply | 1.14 to 1.32 V | core supply |
| VSS | ground | 0 V | ground and substrate |
| INP, INN | input | 0.25 V common mode | signal, each from a 50 ohm source |
| OUTP, OUTN | output | about 0.35 V common mode at tt | to the sampling switches |
| IREF | input | 50 uA into the pin | reference current |
| BIAS3 to BIAS0 | input | CMOS, VDD or VSS | bias trim code, binary, BIAS3 is the MSB |
| OFST4 to OFST0 | input | CMOS, VDD or VSS | offset trim code, binary, OFST4 is the MSB |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
| --- | --- | --- | --- | --- |
| Supply VDD | 1.14 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Input common mode | | 0.25 | | V |
| Differential input swing | | 0.6 | 1.2 | Vppd |
| Source resistance, each input | | 50 | | ohm |
| Reference current | | 50 | | uA |
| Load, each output | NMOS switch and 1 pF | | | |
| Sample clock | | 1 | | GS/s |

The sign-off corners are tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C), ss_hot (1.14 V, 125 C), ff_cold (1.32 V, -40 C) and sf_hot (1.14 V, 125 C). The slow and sf corners use worst-case resistors and capacitors, the fast corner best-case ones. The input common mode stays at 0.25 V over the supply range. Above 0.6 Vppd the figures come from the model's cubic, which was fitted at 0.6 Vppd.

## Start-up

The buffer needs no enable. Once VDD and the reference current have ramped, the supply current settles within 2% of its operating point in at most 0.83 us at every corner and at the crossings of `make crossings`, from a PMOS mirror or an ideal source with 10 pF at IREF, and with the reference arriving 4 us after VDD. A start-up kick in the bias DAC drives IREF while it sits more than about 30 to 40 mV below its running level after power-up and is off in operation, where it leaks at most 7.3 nA into IREF (ff, 125 C, 1.32 V).

## Trim

The trim is done once per die at 27 C and 1.2 V, as a tester does it, and the codes are then held for life.

1. The bias code is chosen from the gain at 1 GHz relative to the gain at 10 MHz, measured with the sampling switches held open, as a tester holds the sampler in hold. The ratio then reads the buffer's own speed and not the 1 pF capacitors, whose 10% corner would move it further than the whole code range. A binary search finds the highest code whose ratio stays at or below the target, and the nearer of that code and the next one is kept. The target is the ratio of the typical die at code 8 on the netlist that is simulated: 0.98861 for the drawn and extracted core and 0.99518 for the schematic, each with a tolerance of about half a code step (0.0004 and 0.0002). A die whose ratio stays below the target at every code takes code 15, a fast one code 0, and the trim prints a line starting "trim:" when it stops at a rail outside the tolerance.
2. The offset code is then chosen, with the switches on again, from the input-referred offset, measured as the output at zero input divided by the 10 MHz gain. A binary search over the 32 codes finds the sign change, and the code with the smaller residual is kept. The trim is flagged when the residual stays above 0.45 mV at a rail.

The process corners trim as below at 27 C and 1.2 V (extracted core, `python3 -m beige.bench trim --extracted --corner tt --process P`, and `--passives` for the capacitor corner).

| Process | Passives | Bias code | Ratio | Ratio at code 0 | Ratio at code 15 |
| --- | --- | ---: | ---: | ---: | ---: |
| tt | typ | 8 | 0.98861 | 0.97703 | 0.99261 |
| ss | typ | 13 | 0.98865 | 0.96974 | 0.98980 |
| ss | bcs | 13 | 0.98864 | | |
| ss | wcs | 13 | 0.98867 | | |
| ff | typ | 4 | 0.98837 | 0.98260 | 0.99478 |
| sf | typ | 7 | 0.98865 | 0.97875 | 0.99325 |
| fs | typ | 9 | 0.98828 | 0.97474 | 0.99177 |

Mismatch moves the code too. Sixty mismatch samples of an ss die trim to codes 11 to 15 (sigma 0.95 codes, `signoff sim signoff/beige_driver.toml offset --corner ss_cold --samples 60`), and held at code 11 the extracted core still reads -59.28 dBc at ss_cold.

`make trim CORNER=C` runs the procedure on one die and prints both codes. The tables below give the model's gain and pole pair for every bias code and the offset for every offset code, at tt.

<!-- generated: codes -->
*Generated by `make datasheet` (beige/sheet.py) from build/model/tt/model_record.json, written by `make model`.*

| Bias code | Gain (dB) | f0 (GHz) | q | Model -3 dB bandwidth (GHz) |
|---|---|---|---|---|
| 0 | -1.817 | 2.461 | 0.639 | 2.200 |
| 1 | -1.826 | 2.535 | 0.648 | 2.305 |
| 2 | -1.834 | 2.603 | 0.656 | 2.402 |
| 3 | -1.842 | 2.667 | 0.664 | 2.494 |
| 4 | -1.850 | 2.726 | 0.671 | 2.580 |
| 5 | -1.857 | 2.782 | 0.678 | 2.662 |
| 6 | -1.864 | 2.834 | 0.684 | 2.739 |
| 7 | -1.871 | 2.884 | 0.690 | 2.813 |
| 8 | -1.878 | 2.930 | 0.696 | 2.884 |
| 9 | -1.885 | 2.975 | 0.701 | 2.951 |
| 10 | -1.891 | 3.017 | 0.707 | 3.015 |
| 11 | -1.897 | 3.058 | 0.712 | 3.076 |
| 12 | -1.903 | 3.097 | 0.716 | 3.135 |
| 13 | -1.908 | 3.134 | 0.721 | 3.192 |
| 14 | -1.913 | 3.169 | 0.725 | 3.247 |
| 15 | -1.918 | 3.204 | 0.729 | 3.300 |

| Offset codes | Input-referred offset at each code (mV) |
|---|---|
| 0 to 7 | +11.41 +10.68 +9.94 +9.20 +8.47 +7.73 +6.99 +6.26 |
| 8 to 15 | +5.52 +4.79 +4.05 +3.31 +2.58 +1.84 +1.10 +0.37 |
| 16 to 23 | -0.37 -1.10 -1.84 -2.58 -3.31 -4.05 -4.79 -5.52 |
| 24 to 31 | -6.26 -6.99 -7.73 -8.47 -9.20 -9.94 -10.68 -11.41 |

The typical die trims to bias code 8 and offset code 15.
<!-- end: codes -->

## Performance

Each figure below was made by `signoff run signoff/beige_driver.toml` or `signoff run signoff/csf_core.toml` at the corners listed, after the trim, in the CI run (`.ci/run` on a clean clone) of commit 6696789, whose build/signoff folder was copied into the work tree's build/signoff and the tables generated from it. The model_thd figure compares the behavioural model with the extracted transistors in the same bench at the trimmed code, model_code does the same at bias codes 0 and 15, and model_offset_lsb is the model's fitted offset step. startup_whole_range and model_code are rows of the project's own, tighter than or beside the specification's. csf_core is simulated as drawn, extracted by Magic (capacitance only) and with the parallel fingers of each device merged with m, and replica_bias, bias_dac and offset_dac as schematics with their estimated wire loads. The sign-off tool labels every figure of the buffer's configuration "schematic" in its own table because that configuration mixes the two, so the Netlist column here says which one each bench used. Noise is an estimate from .noise, because ngspice devices are noiseless in transient.

THD is taken at OUT, sampled 20 ps before each switch gate starts to fall, with the instants put on the clock's periodic grid. The THD of the voltage held on the capacitor is printed beside it as a record and is much worse at ss_cold, because the plain NMOS switch of the sampling network has only tens of millivolts of overdrive at the output peak there. At that corner the switch, not the buffer, limits the held sample.


<!-- generated: results -->
A cell holds the figure at that corner, and for a row with mismatch samples the worst sample against the limit. A blank cell is a corner at which the row is not judged. The netlist column is the one that the file names.

Made by `build/venv/bin/python -m beige.datasheet tables`.

#### beige_driver

From build/signoff/beige_driver/spec/values.csv.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | sf_hot | Netlist |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| function_tt | at least 56 | dB | 69.344 |  |  |  |  | schematic |
| function | at least 56 | dB | 69.344 | 63.019 | 59.335 | 74.252 | 61.756 | schematic |
| bandwidth | at least 1 | GHz | 1.9385 | 2.1307 | 1.635 | 2.2037 | 1.5786 | schematic |
| bandwidth_stretch | at least 1.5 | GHz | 1.9385 | 2.1307 | 1.635 | 2.2037 | 1.5786 | schematic |
| peaking | at most 1 | dB | 0.0001 | 0.0001 | 0.0002 | 0.4522 | 0.0002 | schematic |
| thd | at most -56 | dBc | -69.344 | -63.019 | -59.335 | -74.253 | -61.756 | schematic |
| thd_stretch | at most -62 | dBc | -69.344 | -63.019 | -59.335 | -74.253 | -61.756 | schematic |
| noise | at most 150 | uVrms | 76.239 | 65.739 | 93.339 | 64.063 | 94.055 | schematic |
| offset | at most 2 | mV | 1.0799 (sample 23, worst of 30) |  |  |  |  | schematic |
| power | at most 15 | mW | 9.6909 |  |  |  |  | schematic |
| model_thd | at most 3 | dB | 0.565 |  |  |  |  | schematic |
| switch_bw | at least 3 | GHz |  | 4.9429 |  |  |  | schematic |
| loop_phase_margin | at least 45 | deg | 87.655 | 96.144 | 89.047 | 86.283 | 88.471 | schematic |
| loop_gain_margin | at least 10 | dB | 14.939 | 18.335 | 17.678 | 12.757 | 15.485 | schematic |
| bias_loop_phase_margin | at least 45 | deg | 76.051 | 76.823 | 77.787 | 74.577 | 77.207 | schematic |
| bias_loop_gain_margin | at least 10 | dB | 16.398 | 16.406 | 16.739 | 15.991 | 16.676 | schematic |
| startup | at most 2 | us | 0.825 | 0.7276 | 0.7276 | 0.5922 | 0.6707 | schematic |
| startup_current | at least 2 | mA | 5.2855 | 4.5912 | 5.1865 | 5.6513 | 5.5885 | schematic |
| model_offset_lsb | 0.68 to 0.9 | mV | 0.7363 |  |  |  |  | schematic |
| startup_whole_range | at most 1.5 | us | 0.825 | 0.7276 | 0.7276 | 0.5922 | 0.6707 | schematic |
| model_code | at most 2 | dB | 0.774 |  |  |  |  | schematic |

#### csf_core

From build/signoff/csf_core/spec/values.csv.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | sf_hot | Netlist |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| core_bandwidth | at least 1 | GHz | 1.938463 | 2.023393 |  | 2.335219 |  | layout |
<!-- end: results -->

### Rows not met

Every item below is in signoff/pending, printed by each sign-off run.

<!-- generated: pending -->
*Generated by `make datasheet` (beige/sheet.py) from signoff/pending.*

| Item | State |
|---|---|
| thd_stretch | stretch goal of -62 dBc; on the extracted core (sign-off run of this revision on a clean clone) ss_hot reads -59.34 dBc and sf_hot -61.76 at their trimmed codes (ss_cold -63.02, tt -69.34, ff_cold -74.25), and ss at 125 C with bcs passives -61.89 (previous revision's bias DAC); a faster M2 with 25% more current reached -62.03 at ss_hot, but its static cubic rose and the model then missed the transistors by 4.1 dB at tt against the 3 dB row, so it was not kept; the attempts are in the design note on THD at the slow corners |
| thd_frequency | THD under -56 dBc up to 496 MHz is not reached: on the extracted core (make thd-frequency) the landed circuit, this revision without the start-up kick, whose THD at the five corners reads as this revision's, crosses -56 dBc near 267 MHz at tt, 222 at ss_cold, 166 at ss_hot, 274 at ff_cold and 282 at sf_hot and reads -43.55 to -53.48 dBc at 496 MHz, lower than the previous circuit (about 350 MHz at tt, 310 at ss_cold), because its wider followers carry the landed current; the intermediate circuit with M2 at L = 0.25 um and 25% more current crossed near 423 MHz at tt but failed the model row |
| sample_instant | thd on the extracted core at ss_cold moved by 1.07 dB (-62.94 to -61.87 dBc, codes as trimmed, previous revision's bias DAC, not rerun) when the sample was taken 10 ps earlier, against 0.5 dB allowed; OUT is still recovering from the sampler's charge step at the end of the track phase |
| model_corners | the model with its output stage fitted at bias codes 0, the trimmed code and 15 on 64-sample clocked records at 109.4, 359.4 and 484.4 MHz, so that 97.66 MHz is out of sample (make model JOBS=2 WORKERS=4 on the extracted core, this revision), misses the transistors at 97.66 MHz at the trimmed code by +1.27 dB at tt, +3.59 at ss_cold, -1.17 at ss_hot and +1.76 at ff_cold against 1 dB (+0.01 at sf_hot); at codes 0 and 15 it is within 2 dB at tt (-0.03, -0.00) and ss_hot (-0.80, +0.57) but off by +2.13 at ss_cold (code 15), +2.74 at ff_cold (code 0) and -3.04 and +2.87 at sf_hot; the closed-loop search of the output stage does not close at the slow corners (at ss_cold the trimmed code keeps its start with no nonlinear terms), and its result moves with the fifth digit of the extracted capacitances (model_thd at tt 0.565 dB in the CI run of 6696789, 1.273 dB in the work tree on the same commit); the attempts are in the design notes on the behavioural model and on the model over the bias code |
| model_frequency | the model is not within 2 dB of the extracted transistors over frequency at every corner, every point out of sample: model less transistors at 19.5, 97.66, 175.8, 253.9, 355.5 and 496.1 MHz is -0.80, +1.26, -1.42, -1.24, -0.24 and -0.60 dB at tt (met), -0.73, +3.59, +1.76, -1.77, -4.43 and -1.90 at ss_cold, +0.08, -1.17, -2.91, -4.15, -4.93 and -3.70 at ss_hot, +1.01, +1.77, -1.03, -4.06, -7.02 and -1.02 at ff_cold, +0.60, +0.01, -0.76, -1.08, -3.58 and -2.24 at sf_hot (make datasheet JOBS=7 on the records of make model JOBS=2 WORKERS=4, this revision, against the records of make thd-frequency on the landed circuit, whose THD at the five corners reads as this revision's); where the closed-loop fit of the output stage does not close the model is optimistic above 250 MHz; the attempts are in the design note on the model over the bias code |
| mirror_slack_hot | M4 and M8 share a slack G - Vdsat4 - Vdsat8 that is too small hot on fast NMOS: on the 0.6 Vppd swing M4 keeps -7.8 mV and M8 12.9 mV at ff, 125 C, 1.14 V, code 3, and M4 11.1 mV at fs, 125 C, code 6, against 30 mV (make optable, schematic); three attempts (VBNC higher, a wider mirror, more core current) are in the design review, E2 |
| output_trough_sf_hot | M9 keeps 20.5 mV above Vdsat at the OUT trough at sf_hot, code 10, on the 0.6 Vppd swing, against 30 mV (make optable, schematic); three attempts (M2 wider, M2 shorter, a wider mirror) are in the design review, E1 |
| crossing_ff_hot | ff at 125 C and 1.14 V with bcs passives, trimmed to code 6, reads THD -65.52 dBc on the extracted core, worse than ff_cold (-74.01 dBc) though inside the thd row by 9.5 dB; it is not a corner of the configuration, which keeps its five |
| power_down | not built yet: PD pin, bias and replica pull-downs, the VBNC string opened at both ends, supply current with PD high and wake-up rows (beige-driver architecture, section Power-down) |
| offset_calibration | not built yet: comparator, chopper, half-weight offset unit, SAR logic with its Icarus benches and OpenROAD flow, calibration bench (beige-driver architecture, section Offset calibration) |
| whole_macro_drawn | not built yet: replica_bias, bias_dac, offset_dac, comparator and chopper drawn as leaves, and the macro's LEF abstract (beige-driver architecture, section Whole macro drawn) |
| second_channel | not built yet: I and Q buffers sharing the bias, crosstalk and channel matching rows (beige-driver architecture, section Second channel) |
<!-- end: pending -->

## Curves

<!-- generated: curves -->
### THD of the behavioural model

The behavioural model (model/beige_driver.va, compiled by OpenVAF) takes the place of the transistors in the thd bench's deck, with the same 50 ohm sources, sampling switches, clock and 1 pF loads. Each corner runs with its own fitted record and holds the trim codes that the record names. OUT is sampled 20 ps before each fall of the switch gate, 256 coherent samples at 1 GS/s, and THD counts harmonics 2 to 5 folded into the first Nyquist zone.

Made by `build/venv/bin/python -m beige.datasheet all --jobs 7`.

| Corner | Record | Bias code | Offset code | c2 (1/V) | c3 (1/V^2) | rout (ohm) | thd_run, 0.6 Vppd, bin 25 (dBc) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | build/model/tt/model_record.json | 8 | 15 | -2.99e-05 | -0.0164 | 26.8 | -68.07 |
| ss_cold | build/model/ss_cold/model_record.json | 10 | 15 | -5.84e-05 | -0.0266 | 23 | -59.42 |
| ss_hot | build/model/ss_hot/model_record.json | 10 | 15 | -6.57e-05 | -0.0276 | 31.1 | -60.50 |
| ff_cold | build/model/ff_cold/model_record.json | 6 | 15 | -1.55e-05 | -0.0116 | 24.1 | -72.48 |
| sf_hot | build/model/sf_hot/model_record.json | 7 | 15 | -4.94e-05 | -0.0275 | 34 | -61.74 |

Over amplitude, the tone is on bin 25 (97.656 MHz). The sweep ends at 0.68 Vppd, the largest input at which every core device stays saturated at every corner (schematic, `python3 -m beige.optable --amplitude A --corners tt,ss_cold,ss_hot,ff_cold,sf_hot`). The cubic was fitted at 0.6 Vppd, so the 0.68 Vppd row, marked (e), is an extrapolation of the polynomial. The diamonds and the last row are the transistors at 0.6 Vppd, the thd row of the sign-off run (`signoff run signoff/beige_driver.toml`, build/signoff/beige_driver/spec/values.csv).

![THD over amplitude](figures/thd_amplitude.png)

| Input (Vppd) | tt (dBc) | ss_cold (dBc) | ss_hot (dBc) | ff_cold (dBc) | sf_hot (dBc) |
| ---: | ---: | ---: | ---: | ---: | ---: |
| 0.1 | -98.22 | -92.27 | -93.16 | -101.27 | -91.17 |
| 0.2 | -85.05 | -77.86 | -79.59 | -90.76 | -80.16 |
| 0.3 | -79.86 | -72.01 | -72.86 | -84.42 | -73.77 |
| 0.4 | -75.27 | -67.11 | -67.83 | -79.43 | -68.82 |
| 0.5 | -71.50 | -62.99 | -63.82 | -75.73 | -64.94 |
| 0.6 | -68.07 | -59.42 | -60.50 | -72.48 | -61.74 |
| 0.68 (e) | -65.79 | -56.86 | -58.17 | -70.25 | -59.54 |
| 0.6, transistors | -69.34 | -63.02 | -59.34 | -74.25 | -61.76 |

Over frequency, the input is 0.6 Vppd. Every tone is on an odd bin k of the record (k times 1e9/256 Hz), so no harmonic from 2 to 5 folds onto the tone or DC. The row of bin 25 agrees with thd_run within 0.01 dB at every corner. The squares are the merged extracted core at bins 5, 25, 45, 65, 91, 127, made by `python3 -m beige.sweep --jobs 3 --folder build/thd_frequency --record doc/records/thd_frequency.json` (doc/records/thd_frequency.json).

![THD over frequency](figures/thd_frequency.png)

At ss_cold the model differs from the transistors by more than 2 dB at 97.66 and 355.47 MHz, so the transistor points are the figures to use there. At ss_hot the model differs from the transistors by more than 2 dB at 175.78, 253.91, 355.47 and 496.09 MHz, so the transistor points are the figures to use there. At ff_cold the model differs from the transistors by more than 2 dB at 253.91 and 355.47 MHz, so the transistor points are the figures to use there. At sf_hot the model differs from the transistors by more than 2 dB at 355.47 and 496.09 MHz, so the transistor points are the figures to use there.

The model is read at the transistors' own bin, and the difference is the model's figure less the transistors'.

| Corner | Frequency (MHz) | Model THD (dBc) | Transistor THD (dBc) | Difference (dB) |
| --- | ---: | ---: | ---: | ---: |
| tt | 19.53 | -69.02 | -68.22 | -0.80 |
| tt | 97.66 | -68.07 | -69.33 | +1.26 |
| tt | 175.78 | -66.59 | -65.17 | -1.42 |
| tt | 253.91 | -58.25 | -57.01 | -1.24 |
| tt | 355.47 | -49.46 | -49.23 | -0.24 |
| tt | 496.09 | -44.14 | -43.55 | -0.60 |
| ss_cold | 19.53 | -63.95 | -63.22 | -0.73 |
| ss_cold | 97.66 | -59.42 | -63.01 | +3.59 |
| ss_cold | 175.78 | -56.94 | -58.70 | +1.76 |
| ss_cold | 253.91 | -55.86 | -54.09 | -1.77 |
| ss_cold | 355.47 | -55.13 | -50.70 | -4.43 |
| ss_cold | 496.09 | -54.30 | -52.40 | -1.90 |
| ss_hot | 19.53 | -63.54 | -63.62 | +0.08 |
| ss_hot | 97.66 | -60.50 | -59.33 | -1.17 |
| ss_hot | 175.78 | -58.41 | -55.51 | -2.91 |
| ss_hot | 253.91 | -57.67 | -53.52 | -4.15 |
| ss_hot | 355.47 | -57.56 | -52.63 | -4.93 |
| ss_hot | 496.09 | -57.18 | -53.48 | -3.70 |
| ff_cold | 19.53 | -71.22 | -72.23 | +1.01 |
| ff_cold | 97.66 | -72.48 | -74.25 | +1.77 |
| ff_cold | 175.78 | -69.03 | -68.01 | -1.03 |
| ff_cold | 253.91 | -61.79 | -57.73 | -4.06 |
| ff_cold | 355.47 | -55.94 | -48.92 | -7.02 |
| ff_cold | 496.09 | -44.82 | -43.80 | -1.02 |
| sf_hot | 19.53 | -63.37 | -63.97 | +0.60 |
| sf_hot | 97.66 | -61.74 | -61.76 | +0.01 |
| sf_hot | 175.78 | -59.64 | -58.88 | -0.76 |
| sf_hot | 253.91 | -58.13 | -57.05 | -1.08 |
| sf_hot | 355.47 | -56.91 | -53.32 | -3.58 |
| sf_hot | 496.09 | -48.70 | -46.47 | -2.24 |

The whole sweep of the model, made by `build/venv/bin/python -m beige.datasheet all --jobs 7`:

| Bin | Frequency (MHz) | tt (dBc) | ss_cold (dBc) | ss_hot (dBc) | ff_cold (dBc) | sf_hot (dBc) |
| ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 3 | 11.72 | -69.60 | -64.02 | -63.61 | -71.05 | -63.37 |
| 5 | 19.53 | -69.02 | -63.95 | -63.54 | -71.22 | -63.37 |
| 7 | 27.34 | -68.51 | -63.73 | -63.23 | -71.32 | -63.28 |
| 9 | 35.16 | -68.06 | -62.94 | -62.96 | -71.12 | -63.18 |
| 11 | 42.97 | -67.76 | -62.38 | -62.69 | -71.30 | -63.05 |
| 17 | 66.41 | -67.61 | -60.98 | -61.74 | -72.10 | -62.52 |
| 25 | 97.66 | -68.07 | -59.42 | -60.50 | -72.48 | -61.74 |
| 33 | 128.91 | -68.55 | -58.20 | -59.46 | -71.82 | -60.90 |
| 45 | 175.78 | -66.59 | -56.94 | -58.41 | -69.03 | -59.64 |
| 65 | 253.91 | -58.25 | -55.86 | -57.67 | -61.79 | -58.13 |
| 91 | 355.47 | -49.46 | -55.13 | -57.56 | -55.94 | -56.91 |
| 127 | 496.09 | -44.14 | -54.30 | -57.18 | -44.82 | -48.70 |

### Frequency response of the extracted core

The whole buffer runs with csf_core from build/merged/csf_core.spice, after its own 27 C trim, from the 50 ohm sources to OUTP - OUTN with the switches on (`ac dec 40 1e6 20e9`). The curves are in build/datasheet/ac.

Made by `build/venv/bin/python -m beige.datasheet all --jobs 7`.

![Extracted frequency response](figures/ac_extracted.png)

| Corner | Bias code | Offset code | Gain at 10 MHz (dB) | -3 dB bandwidth (GHz) | Peaking (dB) |
| --- | ---: | ---: | ---: | ---: | ---: |
| tt | 8 | 15 | -1.88 | 1.938 | 0.0001 |
| ss_cold | 10 | 15 | -1.75 | 2.131 | 0.0001 |
| ss_hot | 10 | 15 | -2.16 | 1.635 | 0.0002 |
| ff_cold | 6 | 15 | -1.63 | 2.204 | 0.4521 |
| sf_hot | 7 | 15 | -2.15 | 1.579 | 0.0002 |

### Current loops closed and held

With the loops held, the mirror gates of the schematic sit at their own DC level through 1 Gohm and 1 uF, which opens both current loops at every frequency of the runs. Each corner is trimmed once with the loops closed, and every run of that corner holds the same codes.

Made by `build/venv/bin/python -m beige.datasheet all --jobs 7`, which runs these commands, each in its own folder under build/datasheet/loops:

- `build/venv/bin/python -m beige.bench ac --corner tt`
- `build/venv/bin/python -m beige.bench ac --corner tt --held --codes 8 16`
- `build/venv/bin/python -m beige.bench thd --corner tt --codes 8 16`
- `build/venv/bin/python -m beige.bench thd --corner tt --held --codes 8 16`
- `build/venv/bin/python -m beige.bench ac --corner ss_hot`
- `build/venv/bin/python -m beige.bench ac --corner ss_hot --held --codes 11 16`
- `build/venv/bin/python -m beige.bench thd --corner ss_hot --codes 11 16`
- `build/venv/bin/python -m beige.bench thd --corner ss_hot --held --codes 11 16`
- `build/venv/bin/python -m beige.bench ac --corner sf_hot`
- `build/venv/bin/python -m beige.bench ac --corner sf_hot --held --codes 7 16`
- `build/venv/bin/python -m beige.bench thd --corner sf_hot --codes 7 16`
- `build/venv/bin/python -m beige.bench thd --corner sf_hot --held --codes 7 16`

![Loops closed and held](figures/loops_closed_held.png)

| Corner | Bias code | Offset code | Bandwidth closed (GHz) | Bandwidth held (GHz) | THD closed (dBc) | THD held (dBc) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | 8 | 16 | 2.221 | 1.490 | -69.25 | -66.14 |
| ss_hot | 11 | 16 | 1.938 | 1.245 | -61.33 | -59.25 |
| sf_hot | 7 | 16 | 1.823 | 1.162 | -62.84 | -62.22 |
<!-- end: curves -->

## Behavioural model

model/beige_driver.va is a Verilog-A model compiled by OpenVAF, with the same pins as the transistor macro. It applies the input-referred offset, a third-order polynomial and a pole pair, and drives each output through an output stage, so the testbench's own switch and capacitor draw the load current:

| Step | Equation |
| --- | --- |
| offset | x = V(INP, INN) + offset0 + offset_step * OFST |
| polynomial | u = gain(BIAS) * (x + c2 x^2 + c3 x^3) |
| pole pair | y = u / (1 + s / (w0 q) + s^2 / w0^2), w0 = 2 pi f0(BIAS) |
| outputs | V(OUTP) = vocm + e_P - d_P, V(OUTN) = vocm + e_N - d_N, with e_P = y / 2 and e_N = -y / 2 |
| output stage | d = rout i + w + w1 + w2 + w3, i the current out of the pin |
| linear recovery | w + trec dw/dt = rrec i |
| nonlinear recovery, k = 1, 2, 3 | wk + trec_k dwk/dt = r2_k b^2 + r3_k b^3 + rv_k e b + rvv_k e^2 b, b = imax tanh(i / imax), trec_k = 100 ps, 300 ps, 1 ns |
| bias code | p = (ibias(BIAS) - ibias_middle) / (ibias_middle - ibias_low) for ibias(BIAS) at or below ibias_middle, else (ibias(BIAS) - ibias_middle) / (ibias_high - ibias_middle) |
| each of c2, c3, rout, rrec, trec, r2_k, r3_k, rv_k, rvv_k | T = T_middle + p (T_middle - T_low) for p < 0, else T_middle + p (T_high - T_middle) |

The bias code selects gain, f0 and q from a table of sixteen, and the offset code adds its step. Every other term of the polynomial and the output stage is fitted at three anchor codes (0, the trimmed code and 15, with code 8 as the middle anchor of a die trimmed to a rail) and placed between them by the code's own supply current, so the model's THD follows the trim as the buffer's does. The pole pair is the buffer's own, fitted with the samplers held off, and the testbench's switch and capacitor draw their current through the output stage, whose recovery nodes carry the buffer's recovery from the sampler's track-start step. The inputs draw no current, so the pole of the 50 ohm source and the input capacitance is part of the fitted pair. VDD draws the measured supply current and IREF looks like the resistance that the reference input showed at the operating point. The fitted q lies between 0.655 and 0.735 on the extracted core at the trimmed codes (`make model`), so the poles are a complex pair.

The parameters of one corner come from the model bench (`python3 -m beige.bench model`), which trims the die, then fits the transistors at the corner:

| Parameter | Run |
| --- | --- |
| gain, f0, q for each bias code | AC from 1 MHz to 1 GHz with the samplers held off, relative-error fit of a second-order response |
| ibias for each bias code | supply current at the operating point of the code |
| rout, rrec, trec, at each anchor code | impedance of each output pin from 10 MHz to 1 GHz (0.5 A ac drawn out of each output in antiphase, inputs held, samplers off), relative-error fit of rout + rrec / (1 + s trec) |
| c2, c3, at each anchor code | one period of a 10 MHz, 0.6 Vppd tone with the switches on, from the in-phase parts of harmonics 2 and 3 |
| imax | 1.5 times the largest current out of a pin in the transistors' clocked runs of the three anchor codes |
| r2_k, r3_k, rv_k, rvv_k, at each anchor code | closed-loop fit: the model runs in the testbench's clocked load on 64-sample records at 109.4, 359.4 and 484.4 MHz, and six steps, each 30% of the way with a ridge of 0.3, bring its harmonics 2, 3 and 5 to the transistors'; the step nearest the transistors on its worst tone is kept |
| offset0, offset_step | input-referred offset at each of the 32 offset codes, straight-line fit |
| vocm, idd, riref | operating point |

The same bench then puts the model in the die's place, with the same sources, switches, clock and capacitors, and prints the THD of both at the trimmed code, and thd_error_db, their difference, and the same at codes 0 and 15, and code_error_db, the worse of those two. The sign-off row model_thd holds thd_error_db to 3 dB at tt, and the project's row model_code holds code_error_db to 2 dB. The fit tones are even bins of the 256-sample record (28, 92 and 124), so no tone at which the model is judged (bins 5, 25, 45, 65, 91 and 127) is fitted, and only the bench's output_fit and output_loop lines are in sample. The clocked runs go to worker processes, one ngspice session each, and the three anchors' searches run side by side. `make model` runs the bench at every corner on the extracted core and writes each parameter set to build/model/CORNER/. model_fit, the short bench that the sign-off offset-step row reads, fits everything above but the clocked terms.

At tt the model follows the transistors within 1.5 dB from 19.5 to 496.1 MHz, and within 0.03 dB at codes 0 and 15 (`make model JOBS=2 WORKERS=4`, 24 min 48 s, every point out of sample). At ss_cold it is 3.6 dB pessimistic at 97.66 MHz and 4.4 dB optimistic at 355.5 MHz, at ss_hot optimistic by 2.9 to 4.9 dB from 175.8 MHz up, at ff_cold optimistic by 4.1 and 7.0 dB at 253.9 and 355.5 MHz, and at sf_hot within 2 dB but for 355.5 and 496.1 MHz (table below). Away from tt the code dependence is looser: at codes 0 and 15 the model is within 0.8 dB at ss_hot, and off by up to 2.1 dB at ss_cold, 2.7 dB at ff_cold and 3.0 dB at sf_hot. The closed-loop fit of the output stage does not settle at the slow corners, and its result moves with the fifth digit of the extracted capacitances: model_thd read 0.565 dB at tt in the CI run and 1.273 dB in the work tree on the same commit. Where the model parts from the transistors by more than 2 dB, the transistor points of the THD curves are the figures to use.

<!-- generated: model -->
*Generated by `make datasheet` (beige/sheet.py) from the logs of `make model` in build/model.*

| Figure | tt | ss_cold | ss_hot | ff_cold | sf_hot |
|---|---|---|---|---|---|
| bias and offset codes | 8, 15 | 10, 15 | 10, 15 | 6, 15 | 7, 15 |
| THD, model (dBc) | -68.06 | -59.42 | -60.50 | -72.48 | -61.74 |
| THD, extracted transistors (dBc) | -69.34 | -63.01 | -59.33 | -74.25 | -61.76 |
| thd_error_db (dB) | 1.27 | 3.59 | 1.17 | 1.76 | 0.01 |
| THD at codes 0 and 15, model (dBc) | -64.98, -72.49 | -55.03, -63.24 | -60.07, -59.73 | -63.07, -71.80 | -65.14, -61.19 |
| THD at codes 0 and 15, extracted transistors (dBc) | -64.96, -72.48 | -55.65, -65.37 | -59.27, -60.30 | -65.81, -72.17 | -62.10, -64.06 |
| code_error_db (dB) | 0.03 | 2.13 | 0.80 | 2.74 | 3.04 |
| bandwidth, model (GHz) | 2.265 | 2.375 | 1.815 | 2.715 | 1.793 |
| bandwidth, extracted transistors (GHz) | 1.938 | 2.131 | 1.635 | 2.204 | 1.579 |
| f0 (GHz), q | 2.930, 0.696 | 3.196, 0.698 | 2.693, 0.656 | 3.143, 0.736 | 2.591, 0.668 |
| c2, c3 (1/V, 1/V^2) | -0.0000, -0.0164 | -0.0001, -0.0266 | -0.0001, -0.0276 | -0.0000, -0.0117 | -0.0001, -0.0275 |
| offset step (mV) | 0.736 | 0.689 | 0.892 | 0.614 | 0.840 |
| largest pair fit error | 0.026 | 0.016 | 0.053 | 0.014 | 0.050 |
| 10 MHz gain over AC gain | 1.0001 | 1.0002 | 1.0002 | 1.0001 | 1.0002 |
| power, model and transistors (mW) | 9.69, 9.69 | 8.84, 8.83 | 9.73, 9.73 | 10.39, 10.39 | 9.25, 9.25 |

### Using the model

The module beige_driver_va has the pins of the transistor top in the same order. Each output is the ideal value e behind a drop of rout i + w + w1 + w2 + w3, where i is the current out of the pin, the recovery node w follows rrec i with the time constant trec, and each node wk follows r2_k b^2 + r3_k b^3 + rv_k e b + rvv_k e^2 b with the time constant trec_k, for b = imax tanh(i / imax).

c2, c3 and the output stage's terms follow the bias code. Each is fitted at three anchor codes (code 0, the trimmed code and code 15, or code 8 for a die trimmed to an end) and taken linearly in the code's supply current between the two anchors on either side of it. The parameters without a suffix belong to the middle anchor.

| Pin | Model |
|---|---|
| vdd, vss | supply, draws idd |
| inp, inn | input, draws no current |
| outp, outn | vocm + y/2 and vocm - y/2 behind the output stage |
| iref | reference input, riref to vss |
| b3, b2, b1, b0 | bias code, a bit is set above VDD/2 |
| o4, o3, o2, o1, o0 | offset code, a bit is set above VDD/2 |

The model bench (`python3 -m beige.bench model`) trims the die and sets every parameter from the runs below. `make model` runs it at every corner and writes the record to build/model/CORNER/model_record.json and the .model card to build/model/CORNER/model_card.spice.

| Parameter | Unit | Set from |
|---|---|---|
| gain0 to gain15 | V/V | small-signal response with the samplers held off, one fit for each bias code |
| f0_0 to f0_15 | Hz | the same fits |
| q0 to q15 |  | the same fits |
| c2 | 1/V | 10 MHz tone record of OUT at the middle anchor code |
| c3 | 1/V^2 | 10 MHz tone record of OUT at the middle anchor code |
| rout | ohm | impedance of each output pin from 10 MHz to 1 GHz, samplers off |
| rrec | ohm | the same impedance |
| trec | s | the same impedance |
| imax | A | 1.5 times the largest current out of a pin in the transistors' clocked runs at 109.4, 359.4 and 484.4 MHz at the three anchor codes |
| r2_1, r2_2, r2_3 | V/A^2 | closed-loop fit of the model in the bench's clocked load to the harmonics of the same transistor runs at the middle anchor code |
| r3_1, r3_2, r3_3 | V/A^3 | the same fit |
| rv_1, rv_2, rv_3 | ohm/V | the same fit |
| rvv_1, rvv_2, rvv_3 | ohm/V^2 | the same fit |
| trec_1, trec_2, trec_3 | s | fixed at 100 ps, 300 ps and 1 ns |
| c2_low, c3_low, rout_low, rrec_low, trec_low, r2_1_low, r3_1_low, rv_1_low, rvv_1_low, r2_2_low, r3_2_low, rv_2_low, rvv_2_low, r2_3_low, r3_3_low, rv_3_low, rvv_3_low | as above | the same fits at bias code 0, the low anchor |
| c2_high, c3_high, rout_high, rrec_high, trec_high, r2_1_high, r3_1_high, rv_1_high, rvv_1_high, r2_2_high, r3_2_high, rv_2_high, rvv_2_high, r2_3_high, r3_3_high, rv_3_high, rvv_3_high | as above | the same fits at bias code 15, the high anchor |
| ibias0 to ibias15 | A | supply current at each bias code, operating point |
| ibias_low, ibias_middle, ibias_high | A | the same currents at the three anchor codes |
| offset0 | V | input-referred offset at the 32 offset codes |
| offset_step | V | input-referred offset at the 32 offset codes |
| vocm | V | operating point |
| idd | A | operating point |
| riref | ohm | operating point |

The model is compiled by OpenVAF and loaded in ngspice before the deck is parsed, with the card of one corner:

```
openvaf model/beige_driver.va -o build/model/beige_driver.osdi
```

```
beige-driver model at tt
.control
pre_osdi build/model/beige_driver.osdi
.endc
.include build/model/tt/model_card.spice
ndut vdd vss inp inn outp outn iref b3 b2 b1 b0 o4 o3 o2 o1 o0 beige_model
```

ngspice takes a relative path after pre_osdi from the deck's own folder, not from the working directory, so the paths above hold for a deck in the project's root. The instance name must begin with N.

The model has no noise, no start-up and no supply rejection, and it holds no sampler, so the switches and capacitors stay in the testbench. Temperature and supply are not parameters, and each corner has its own card.
<!-- end: model -->

## Comparison with the reference buffer

The buffer follows the topology of Leonardo and Goes, "An Energy-Efficient Wideband Input-Buffer for High-Speed CMOS ADCs" (section 3), whose Table 1 gives simulated figures in a 1.2 V, 130 nm standard CMOS process. The figure of merit is that paper's FOM-W, power / (2^((SNDR - 1.76) / 6.02) * 2 * BW). The processes, the source and load and the input tone differ, and the paper's SNDR includes transient noise while here the SINAD of the transient run (distortion only) is combined with the .noise estimate across the sampling capacitors, so the comparison is indicative only.

<!-- generated: comparison -->
*Generated by `make datasheet` (beige/sheet.py) from the thd, ac and noise runs at tt in build/signoff/beige_driver (`python3 -m beige.fom`).*

| Figure | Reference buffer (Table 1) | beige-driver |
|---|---|---|
| Process | 130 nm CMOS, 1.2 V | IHP SG13G2 sg13_lv, 1.2 V |
| Input tone (MHz) | 109 | 97.65625 |
| Bandwidth at 1 pF (GHz) | 2.2 | 1.94 |
| THD (dBc) | -69.0 (HD2 and HD3) | -69.3 (harmonics 2 to 5) |
| SNDR (dB) | 60 (transient noise) | 65.0 (SINAD 69.3 with 76 uVrms .noise) |
| Power (mW) | 6.60 | 9.69 |
| FOM-W (fJ) | 1.83 (recomputed 1.84) | 1.72 |
<!-- end: comparison -->

## Layout

![csf_core layout](figures/csf_core_layout.png)

csf_core, both halves and their mirrors, is 97.8 um by 140.1 um over every shape (`python3 layout/csf_core.py`). The M1 and M2 pairs are common-centroid (M1 over four rows), M4, M9 and M14 of each half are interdigitated in one row with end dummies, M12 and M5B share two rows, each half is the mirror image of the other, and guard rings surround each group. The PMOS rows form two n-well bands, each with its own ring. The mirror-diode and mirror-gate nodes of each half come out as separate ports (GP and GMP, GN and GMN), which the top level ties so that the loop can be opened in the stability bench. The bias DACs, the replica bias and the offset DAC are not drawn yet.

# beige-driver datasheet

beige-driver is a fully differential input buffer for a 10-bit, 1 GS/s ADC, delivered as a hard macro on IHP SG13G2 with sg13_lv devices only. Each half is a cascade source follower with no output cascode. A positive current loop through a common-gate sensor and a wide-swing 1:1.5 mirror lowers the output resistance and extends the bandwidth, and a negative loop from the mirror gate into the input follower's current cancels the peaking that the positive loop would bring. A 4-bit bias-current DAC and a 5-bit offset DAC are trimmed once, at test, and their codes are pins.

The buffer drives the ADC's sampling network directly: an NMOS sampling switch and a 1 pF MIM capacitor on each output, clocked at 1 GS/s. Every figure in this datasheet is for that load and a 50 ohm source on each input.

## Pins

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| VDD | supply | 1.14 to 1.32 V | core supply |
| VSS | ground | 0 V | ground and substrate |
| INP, INN | input | 0.25 V common mode | signal, each from a 50 ohm source |
| OUTP, OUTN | output | about 0.34 V common mode at tt | to the sampling switches |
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

The sign-off corners are tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C), ss_hot (1.14 V, 125 C), ff_cold (1.32 V, -40 C) and sf_hot (1.14 V, 125 C). The slow and sf corners use worst-case resistors and capacitors, the fast corner best-case ones. The input common mode stays at 0.25 V over the supply range. 0.6 Vppd is also the largest input at which every core device stays saturated at every corner: M9 keeps 0.8 mV above Vdsat at the OUT trough at sf_hot, code 10, and leaves saturation at 0.62 Vppd (`python3 -m beige.optable --amplitude A`). Above 0.6 Vppd M9 leaves saturation on the OUT troughs at sf_hot and no THD is specified there.

## Start-up

The buffer needs no enable. Once VDD and the reference current have ramped together over 1 us, the supply current settles within 2% of its operating point in at most 0.86 us after the end of the ramp at every corner and at the crossings of `make crossings`, from a PMOS mirror or an ideal source with 10 pF at IREF, and with the reference arriving 4 us after VDD, over its own 1 us ramp. The figure holds for that 1 us ramp only: a faster supply ramp leaves more of the settling after its end, and with a 10 ns ramp the settling exceeds 0.86 us (a copy of the startup deck with that ramp, run once at tt outside the sign-off), so a system that ramps VDD faster must allow more time before it samples. A start-up kick in the bias DAC drives IREF while it sits more than about 30 to 40 mV below its running level after power-up and is off in operation, where it leaks at most 7.3 nA into IREF (ff, 125 C, 1.32 V).

## Trim

The trim is done once per die at 27 C and 1.2 V, as a tester does it, and the codes are then held for life.

1. The bias code is chosen from the gain at 1 GHz relative to the gain at 10 MHz, measured with the sampling switches held open, as a tester holds the sampler in hold. The ratio then reads the buffer's own speed and not the 1 pF capacitors, whose 10% corner would move it further than the whole code range. A binary search finds the highest code whose ratio stays at or below the target, and the nearer of that code and the next one is kept. The target is the ratio of the typical die at code 8 on the netlist that is simulated: 0.99113 for the drawn and extracted core and 1.00293 for the schematic, each with a tolerance of about half a code step (0.0011 and 0.0006). A die whose ratio stays below the target at every code takes code 15, a fast one code 0, and the trim prints a line starting "trim:" when it stops at a rail outside the tolerance.
2. The offset code is then chosen, with the switches on again, from the input-referred offset, measured as the output at zero input divided by the 10 MHz gain. A binary search over the 32 codes finds the sign change, and the code with the smaller residual is kept. The trim is flagged when the residual stays above 0.45 mV at a rail.

The process corners trim as below at 27 C and 1.2 V (extracted core, `python3 -m beige.bench trim --extracted --corner tt --process P`, and `--passives` for the capacitor corner; the ratios at codes 0 and 15 from `python3 -m beige.bench ratios --extracted --corner tt --process P`).

| Process | Passives | Bias code | Ratio | Ratio at code 0 | Ratio at code 15 |
| --- | --- | ---: | ---: | ---: | ---: |
| tt | typ | 8 | 0.99113 | 0.95723 | 1.00140 |
| ss | typ | 11 | 0.99162 | 0.94844 | 0.99718 |
| ss | bcs | 11 | 0.99160 | | |
| ss | wcs | 11 | 0.99164 | | |
| ff | typ | 6 | 0.99198 | 0.96606 | 1.00520 |
| sf | typ | 7 | 0.99100 | 0.96173 | 1.00272 |
| fs | typ | 9 | 0.99110 | 0.95245 | 0.99996 |

Mismatch moves the code too. On an earlier circuit, with bias units of 8 elements, sixty mismatch samples of an ss die trimmed to codes 11 to 15 (sigma 0.95 codes, `signoff sim signoff/beige_driver.toml offset --corner ss_cold --samples 60`); that run was not repeated on this circuit, whose ss die trims to code 11 with four codes above it.

`make trim CORNER=C` runs the procedure on one die and prints both codes. The tables below give the model's gain and pole pair for every bias code and the offset for every offset code, at tt.

<!-- generated: codes -->
*Generated by `make datasheet` (beige/sheet.py) from build/model/tt/model_record.json, written by `make model`.*

| Bias code | Gain (dB) | f0 (GHz) | q | Model -3 dB bandwidth (GHz) |
|---|---|---|---|---|
| 0 | -1.859 | 2.697 | 0.644 | 2.434 |
| 1 | -1.868 | 2.769 | 0.653 | 2.539 |
| 2 | -1.878 | 2.835 | 0.661 | 2.638 |
| 3 | -1.887 | 2.896 | 0.669 | 2.730 |
| 4 | -1.896 | 2.954 | 0.676 | 2.818 |
| 5 | -1.904 | 3.007 | 0.683 | 2.901 |
| 6 | -1.912 | 3.058 | 0.689 | 2.979 |
| 7 | -1.920 | 3.105 | 0.696 | 3.053 |
| 8 | -1.927 | 3.151 | 0.701 | 3.124 |
| 9 | -1.934 | 3.194 | 0.707 | 3.192 |
| 10 | -1.940 | 3.235 | 0.712 | 3.257 |
| 11 | -1.946 | 3.274 | 0.717 | 3.319 |
| 12 | -1.951 | 3.312 | 0.722 | 3.378 |
| 13 | -1.956 | 3.348 | 0.726 | 3.435 |
| 14 | -1.961 | 3.383 | 0.730 | 3.490 |
| 15 | -1.965 | 3.416 | 0.734 | 3.543 |

| Offset codes | Input-referred offset at each code (mV) |
|---|---|
| 0 to 7 | +10.70 +10.01 +9.32 +8.63 +7.94 +7.25 +6.56 +5.87 |
| 8 to 15 | +5.18 +4.49 +3.80 +3.11 +2.42 +1.73 +1.04 +0.35 |
| 16 to 23 | -0.35 -1.04 -1.73 -2.42 -3.11 -3.80 -4.49 -5.18 |
| 24 to 31 | -5.87 -6.56 -7.25 -7.94 -8.63 -9.32 -10.01 -10.70 |

The typical die trims to bias code 8 and offset code 16.
<!-- end: codes -->

## Performance

Each figure below was made by `signoff run signoff/beige_driver.toml` or `signoff run signoff/csf_core.toml` at the corners listed, after the trim, in the CI run (`.ci/run` on a clean clone) of commit 87a8242, whose build/signoff folder was copied into the work tree's build/signoff and the tables generated from it. The model_thd figure compares the behavioural model with the extracted transistors in the same bench at the trimmed code, model_code does the same at bias codes 0 and 15, and model_offset_lsb is the model's fitted offset step. startup_whole_range and model_code are rows of the project's own, tighter than or beside the specification's. csf_core is simulated as drawn, extracted by Magic (capacitance only) and with the parallel fingers of each device merged with m, and replica_bias, bias_dac and offset_dac as schematics with their estimated wire loads. The sign-off tool labels every figure of the buffer's configuration "schematic" in its own table because that configuration mixes the two, so the Netlist column here says which one each bench used. Noise is an estimate from .noise, because ngspice devices are noiseless in transient.

THD is taken at OUT, sampled 20 ps before each switch gate starts to fall, with the instants put on the clock's periodic grid. The THD of the voltage held on the capacitor is printed beside it as a record and is much worse at ss_cold, because the plain NMOS switch of the sampling network has only tens of millivolts of overdrive at the output peak there. At that corner the switch, not the buffer, limits the held sample.


<!-- generated: results -->
A cell holds the figure at that corner, and for a row with mismatch samples the worst sample against the limit. A blank cell is a corner at which the row is not judged. The netlist column is the one that the file names.

Made by `build/venv/bin/python -m beige.datasheet tables`.

#### beige_driver

From build/signoff/beige_driver/spec/values.csv.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | sf_hot | Netlist |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| function_tt | at least 56 | dB | 72.001 |  |  |  |  | schematic |
| function | at least 56 | dB | 72.001 | 67.93 | 62.741 | 75.105 | 62.99 | schematic |
| bandwidth | at least 1 | GHz | 2.2414 | 2.4804 | 1.937 | 2.5372 | 1.8389 | schematic |
| bandwidth_stretch | at least 1.5 | GHz | 2.2414 | 2.4804 | 1.937 | 2.5372 | 1.8389 | schematic |
| peaking | at most 1 | dB | 0.0001 | 0.0001 | 0.0002 | 0.3107 | 0.0002 | schematic |
| thd | at most -56 | dBc | -72.001 | -67.932 | -62.741 | -75.106 | -62.99 | schematic |
| thd_stretch | at most -62 | dBc | -72.001 | -67.932 | -62.741 | -75.106 | -62.99 | schematic |
| noise | at most 150 | uVrms | 73.168 | 63.189 | 88.19 | 62.02 | 88.941 | schematic |
| offset | at most 2 | mV | 0.9517 (sample 8, worst of 30) |  |  |  |  | schematic |
| power | at most 15 | mW | 11.4256 |  |  |  |  | schematic |
| model_thd | at most 3 | dB | 1.213 |  |  |  |  | schematic |
| switch_bw | at least 3 | GHz |  | 5.4177 |  |  |  | schematic |
| loop_phase_margin | at least 45 | deg | 89.828 | 97.314 | 91.515 | 87.792 | 90.756 | schematic |
| loop_gain_margin | at least 10 | dB | 16.648 | 20.167 | 21.031 | 13.791 | 17.406 | schematic |
| bias_loop_phase_margin | at least 45 | deg | 78.197 | 78.935 | 79.145 | 76.847 | 79.25 | schematic |
| bias_loop_gain_margin | at least 10 | dB | 17.388 | 17.4 | 17.734 | 16.983 | 17.66 | schematic |
| startup | at most 2 | us | 0.7593 | 0.7984 | 0.7984 | 0.5376 | 0.7002 | schematic |
| startup_current | at least 2 | mA | 6.2218 | 5.4483 | 6.1083 | 6.6155 | 6.566 | schematic |
| model_offset_lsb | 0.68 to 0.9 | mV | 0.6906 |  |  |  |  | schematic |
| startup_whole_range | at most 1.5 | us | 0.7593 | 0.7984 | 0.7984 | 0.5376 | 0.7002 | schematic |
| model_code | at most 2 | dB | 0.783 |  |  |  |  | schematic |

#### csf_core

From build/signoff/csf_core/spec/values.csv.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | sf_hot | Netlist |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| core_bandwidth | at least 1 | GHz | 2.240308 | 2.311498 |  | 2.680673 |  | layout |
<!-- end: results -->

### Rows not met

Every item below is in signoff/pending, printed by each sign-off run.

<!-- generated: pending -->
*Generated by `make datasheet` (beige/sheet.py) from signoff/pending.*

| Item | State |
|---|---|
| thd_frequency | THD under -56 dBc up to 496 MHz is not reached at every corner: on the extracted core at the trimmed codes (make thd-frequency, this revision) the faster output stage reads -58.77, -56.34, -61.09, -60.98 and -54.91 dBc at 355.5 MHz and -52.16, -55.64, -59.91, -56.59 and -47.52 dBc at 496.1 MHz at tt, ss_cold, ss_hot, ff_cold and sf_hot, and crosses -56 dBc near 414 MHz at tt, 424 at ss_cold and 339 at sf_hot (above 496 MHz at ss_hot and ff_cold); sf_hot misses at 355.5 MHz by 1.1 dB; three attempts (this stage, M2 at 720 um, the mirror 4/3 wider) are in the design note on the faster output stage |
| sample_instant | thd on the extracted core moves by 0.73 dB at ss_cold (-67.93 to -67.20 dBc) and 0.71 dB at ss_hot (-62.74 to -62.03 dBc) when the sample is taken 10 ps earlier, codes as trimmed, against 0.5 dB allowed; the recovery from the sampler's charge step rings and is not settled at the end of the track phase; three attempts (this stage, M2 at 720 um: 0.67 dB, the mirror 4/3 wider: 0.72 dB, at ss_hot) are in the design note on the faster output stage |
| model_corners | the model with its output stage fitted at bias codes 0, the trimmed code and 15 on 64-sample clocked records at 109.4, 359.4 and 484.4 MHz, so that 97.66 MHz is out of sample (make model JOBS=2 WORKERS=3 on the extracted core, this revision), reads more THD than the transistors at 97.66 MHz at the trimmed code by 1.31 dB at tt, 1.50 at ss_cold, 2.55 at ss_hot, 2.73 at ff_cold and 1.98 at sf_hot against 1 dB; at codes 0 and 15 it is within 2 dB at tt (-0.47, +0.80), ff_cold (-1.07, +0.40) and sf_hot (-1.05, +1.48) but off by -4.69 at ss_cold (code 0) and by -4.21 and +3.11 at ss_hot; the closed-loop search of the output stage does not close at the slow corners, and its result moves with the fifth digit of the extracted capacitances; the attempts are in the design notes on the behavioural model and on the model over the bias code |
| model_frequency | the model is not within 2 dB of the extracted transistors over frequency at every corner, every point out of sample: model less transistors at 19.5, 97.66, 175.8, 253.9, 355.5 and 496.1 MHz is -0.70, +1.31, +3.97, -0.08, +1.16 and -1.64 dB at tt, -0.90, +1.50, +2.72, -6.42, -1.98 and +2.93 at ss_cold, -0.06, +2.55, +2.96, +1.71, +2.93 and +1.89 at ss_hot, -0.04, +2.72, +3.75, +2.53, +4.00 and +6.09 at ff_cold, -0.16, +1.98, +2.40, +2.09, +0.00 and -2.59 at sf_hot (python -m beige.datasheet compare on the sweeps of make datasheet JOBS=7 and the records of make model JOBS=2 WORKERS=3 and make thd-frequency JOBS=4, this revision); with the faster output stage the model is pessimistic at most points above 97 MHz; the attempts are in the design note on the model over the bias code |
| mirror_slack_hot | M4 and M8 share a slack G - Vdsat4 - Vdsat8 that is too small hot on fast NMOS: on the 0.6 Vppd swing M4 keeps -6.9 mV and M8 20.1 mV at ff, 125 C, 1.14 V, code 2, and M4 12.3 mV at fs, 125 C, code 6, against 30 mV (make optable, schematic, this revision); the attempts are in the design review, E2 |
| output_trough_sf_hot | M9 keeps 0.8 mV above Vdsat at the OUT trough at sf_hot, code 10, on the 0.6 Vppd swing, against 30 mV (make optable, schematic, this revision), because the faster M2 needs a larger VGS2; at 355.5 MHz the trough does not set THD at sf_hot (design note on the recovery from the track-start step); the attempts are in the design review, E1 |
| crossing_ff_hot | ff at 125 C and 1.14 V with bcs passives, trimmed at 27 C, reads THD -67.18 dBc on the extracted core, worse than ff_cold (-75.10 dBc) though inside the stretch row by 5.2 dB; it is not a corner of the configuration, which keeps its five |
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
| tt | build/model/tt/model_record.json | 8 | 16 | 3.48e-05 | -0.0193 | 22.5 | -70.69 |
| ss_cold | build/model/ss_cold/model_record.json | 11 | 16 | 7.68e-05 | -0.0322 | 19.1 | -66.43 |
| ss_hot | build/model/ss_hot/model_record.json | 11 | 16 | 8.81e-05 | -0.0348 | 25 | -60.19 |
| ff_cold | build/model/ff_cold/model_record.json | 6 | 15 | -1.72e-05 | -0.0136 | 20.5 | -72.38 |
| sf_hot | build/model/sf_hot/model_record.json | 7 | 16 | 6.33e-05 | -0.0361 | 27.8 | -61.01 |

Over amplitude, the tone is on bin 25 (97.656 MHz). The sweep ends at 0.6 Vppd, the largest input at which every core device stays saturated at every corner (schematic, `python3 -m beige.optable --amplitude A --corners tt,ss_cold,ss_hot,ff_cold,sf_hot`). The cubic was fitted at 0.6 Vppd, so no row is an extrapolation. The diamonds and the last row are the transistors at 0.6 Vppd, the thd row of the sign-off run (`signoff run signoff/beige_driver.toml`, build/signoff/beige_driver/spec/values.csv).

![THD over amplitude](figures/thd_amplitude.png)

| Input (Vppd) | tt (dBc) | ss_cold (dBc) | ss_hot (dBc) | ff_cold (dBc) | sf_hot (dBc) |
| ---: | ---: | ---: | ---: | ---: | ---: |
| 0.1 | -105.87 | -92.05 | -91.58 | -100.48 | -91.21 |
| 0.2 | -90.60 | -88.63 | -79.02 | -91.69 | -79.74 |
| 0.3 | -82.23 | -80.83 | -72.31 | -85.11 | -73.18 |
| 0.4 | -77.90 | -74.67 | -67.38 | -80.05 | -68.20 |
| 0.5 | -73.87 | -69.88 | -63.45 | -75.87 | -64.24 |
| 0.6 | -70.69 | -66.43 | -60.19 | -72.38 | -61.01 |
| 0.6, transistors | -69.34 | -63.02 | -59.34 | -74.25 | -61.76 |

Over frequency, the input is 0.6 Vppd. Every tone is on an odd bin k of the record (k times 1e9/256 Hz), so no harmonic from 2 to 5 folds onto the tone or DC. The row of bin 25 agrees with thd_run within 0.01 dB at every corner. The squares are the merged extracted core at bins 5, 25, 45, 65, 91, 127, made by `python3 -m beige.sweep --jobs 4 --folder build/thd_frequency --record doc/records/thd_frequency.json` (doc/records/thd_frequency.json).

![THD over frequency](figures/thd_frequency.png)

At tt the model differs from the transistors by more than 2 dB at 175.78 MHz, so the transistor points are the figures to use there. At ss_cold the model differs from the transistors by more than 2 dB at 175.78, 253.91 and 496.09 MHz, so the transistor points are the figures to use there. At ss_hot the model differs from the transistors by more than 2 dB at 97.66, 175.78 and 355.47 MHz, so the transistor points are the figures to use there. At ff_cold the model differs from the transistors by more than 2 dB at 97.66, 175.78, 253.91, 355.47 and 496.09 MHz, so the transistor points are the figures to use there. At sf_hot the model differs from the transistors by more than 2 dB at 175.78, 253.91 and 496.09 MHz, so the transistor points are the figures to use there.

The model is read at the transistors' own bin, and the difference is the model's figure less the transistors'.

| Corner | Frequency (MHz) | Model THD (dBc) | Transistor THD (dBc) | Difference (dB) |
| --- | ---: | ---: | ---: | ---: |
| tt | 19.53 | -67.95 | -67.25 | -0.70 |
| tt | 97.66 | -70.69 | -72.00 | +1.31 |
| tt | 175.78 | -71.17 | -75.14 | +3.97 |
| tt | 253.91 | -67.40 | -67.31 | -0.08 |
| tt | 355.47 | -57.60 | -58.77 | +1.16 |
| tt | 496.09 | -53.80 | -52.16 | -1.64 |
| ss_cold | 19.53 | -63.29 | -62.39 | -0.90 |
| ss_cold | 97.66 | -66.43 | -67.93 | +1.50 |
| ss_cold | 175.78 | -66.99 | -69.71 | +2.72 |
| ss_cold | 253.91 | -66.59 | -60.17 | -6.42 |
| ss_cold | 355.47 | -58.32 | -56.34 | -1.98 |
| ss_cold | 496.09 | -52.71 | -55.64 | +2.93 |
| ss_hot | 19.53 | -61.77 | -61.71 | -0.06 |
| ss_hot | 97.66 | -60.19 | -62.74 | +2.55 |
| ss_hot | 175.78 | -58.90 | -61.86 | +2.96 |
| ss_hot | 253.91 | -58.39 | -60.10 | +1.71 |
| ss_hot | 355.47 | -58.16 | -61.09 | +2.93 |
| ss_hot | 496.09 | -58.02 | -59.91 | +1.89 |
| ff_cold | 19.53 | -70.60 | -70.56 | -0.04 |
| ff_cold | 97.66 | -72.38 | -75.10 | +2.72 |
| ff_cold | 175.78 | -67.38 | -71.12 | +3.75 |
| ff_cold | 253.91 | -60.56 | -63.09 | +2.53 |
| ff_cold | 355.47 | -56.98 | -60.98 | +4.00 |
| ff_cold | 496.09 | -50.50 | -56.59 | +6.09 |
| sf_hot | 19.53 | -62.00 | -61.84 | -0.16 |
| sf_hot | 97.66 | -61.01 | -62.99 | +1.98 |
| sf_hot | 175.78 | -60.71 | -63.10 | +2.40 |
| sf_hot | 253.91 | -59.46 | -61.54 | +2.09 |
| sf_hot | 355.47 | -54.91 | -54.91 | +0.00 |
| sf_hot | 496.09 | -50.11 | -47.52 | -2.59 |

The whole sweep of the model, made by `build/venv/bin/python -m beige.datasheet all --jobs 7`:

| Bin | Frequency (MHz) | tt (dBc) | ss_cold (dBc) | ss_hot (dBc) | ff_cold (dBc) | sf_hot (dBc) |
| ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 3 | 11.72 | -67.81 | -62.97 | -61.82 | -70.62 | -62.14 |
| 5 | 19.53 | -67.95 | -63.29 | -61.77 | -70.60 | -62.00 |
| 7 | 27.34 | -68.15 | -63.82 | -61.77 | -70.65 | -61.83 |
| 9 | 35.16 | -68.48 | -64.12 | -61.56 | -70.87 | -61.64 |
| 11 | 42.97 | -68.68 | -64.57 | -61.38 | -71.18 | -61.50 |
| 17 | 66.41 | -69.63 | -65.17 | -60.87 | -72.46 | -61.22 |
| 25 | 97.66 | -70.69 | -66.43 | -60.19 | -72.38 | -61.01 |
| 33 | 128.91 | -71.34 | -67.08 | -59.58 | -70.50 | -60.89 |
| 45 | 175.78 | -71.17 | -66.99 | -58.90 | -67.38 | -60.71 |
| 65 | 253.91 | -67.40 | -66.59 | -58.39 | -60.56 | -59.46 |
| 91 | 355.47 | -57.60 | -58.32 | -58.16 | -56.98 | -54.91 |
| 127 | 496.09 | -53.80 | -52.71 | -58.02 | -50.50 | -50.11 |

### Frequency response of the extracted core

The whole buffer runs with csf_core from build/merged/csf_core.spice, after its own 27 C trim, from the 50 ohm sources to OUTP - OUTN with the switches on (`ac dec 40 1e6 20e9`). The curves are in build/datasheet/ac.

Made by `build/venv/bin/python -m beige.datasheet all --jobs 7`.

![Extracted frequency response](figures/ac_extracted.png)

| Corner | Bias code | Offset code | Gain at 10 MHz (dB) | -3 dB bandwidth (GHz) | Peaking (dB) |
| --- | ---: | ---: | ---: | ---: | ---: |
| tt | 8 | 16 | -1.93 | 2.241 | 0.0001 |
| ss_cold | 11 | 16 | -1.79 | 2.480 | 0.0001 |
| ss_hot | 11 | 16 | -2.20 | 1.937 | 0.0002 |
| ff_cold | 6 | 16 | -1.67 | 2.537 | 0.3107 |
| sf_hot | 7 | 15 | -2.20 | 1.839 | 0.0002 |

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
| tt | 8 | 16 | 2.561 | 1.695 | -72.90 | -66.01 |
| ss_hot | 11 | 16 | 2.246 | 1.438 | -65.37 | -58.58 |
| sf_hot | 7 | 16 | 2.128 | 1.348 | -64.90 | -60.65 |
<!-- end: curves -->

On the extracted core at the trimmed codes (`make thd-frequency`, records in doc/records/thd_frequency.json) the transistor THD stays under -56 dBc up to about 414 MHz at tt, 424 MHz at ss_cold and 339 MHz at sf_hot, and up to 496.1 MHz, the highest recorded bin, at ss_hot and ff_cold:

| Corner | 97.66 MHz (dBc) | 355.5 MHz (dBc) | 496.1 MHz (dBc) | -56 dBc crossed near |
| --- | ---: | ---: | ---: | --- |
| tt | -72.00 | -58.77 | -52.16 | 414 MHz |
| ss_cold | -67.93 | -56.34 | -55.64 | 424 MHz |
| ss_hot | -62.74 | -61.09 | -59.91 | above 496 MHz |
| ff_cold | -75.10 | -60.98 | -56.59 | above 496 MHz |
| sf_hot | -62.99 | -54.91 | -47.52 | 339 MHz |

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

At tt the model follows the transistors within 1.7 dB from 19.5 to 496.1 MHz but for 175.8 MHz, where it is 4.0 dB pessimistic, and within 0.8 dB at codes 0 and 15 (`make model JOBS=2 WORKERS=3`, 25 min 37 s, every point out of sample). With the faster output stage the model reads more THD than the transistors at most points above 97 MHz: at the trimmed code by 1.5 to 2.7 dB at 97.66 MHz at the other corners and by up to 6.1 dB at ff_cold at 496.1 MHz, while at ss_cold it is 6.4 dB optimistic at 253.9 MHz (table below). Away from tt the code dependence is looser: at codes 0 and 15 the model is within 1.5 dB at ff_cold and sf_hot, and off by up to 4.7 dB at ss_cold (code 0) and 4.2 dB at ss_hot. The closed-loop fit of the output stage does not settle at the slow corners, and its result moves with the fifth digit of the extracted capacitances: model_thd read 1.213 dB at tt in the CI run and 1.309 dB in the work tree on the same circuit. Where the model parts from the transistors by more than 2 dB, the transistor points of the THD curves are the figures to use.

<!-- generated: model -->
*Generated by `make datasheet` (beige/sheet.py) from the logs of `make model` in build/model.*

| Figure | tt | ss_cold | ss_hot | ff_cold | sf_hot |
|---|---|---|---|---|---|
| bias and offset codes | 8, 16 | 11, 16 | 11, 16 | 6, 15 | 7, 16 |
| THD, model (dBc) | -70.69 | -66.43 | -60.19 | -72.37 | -61.01 |
| THD, extracted transistors (dBc) | -72.00 | -67.93 | -62.74 | -75.10 | -62.99 |
| thd_error_db (dB) | 1.31 | 1.50 | 2.55 | 2.73 | 1.98 |
| THD at codes 0 and 15, model (dBc) | -65.93, -68.49 | -63.89, -63.68 | -63.43, -59.63 | -71.15, -66.22 | -61.91, -61.60 |
| THD at codes 0 and 15, extracted transistors (dBc) | -65.46, -69.29 | -59.20, -64.72 | -59.22, -62.74 | -70.08, -66.62 | -60.85, -63.08 |
| code_error_db (dB) | 0.80 | 4.69 | 4.21 | 1.07 | 1.48 |
| bandwidth, model (GHz) | 2.498 | 2.662 | 2.082 | 2.950 | 2.025 |
| bandwidth, extracted transistors (GHz) | 2.241 | 2.480 | 1.937 | 2.537 | 1.839 |
| f0 (GHz), q | 3.151, 0.701 | 3.437, 0.708 | 2.970, 0.664 | 3.345, 0.742 | 2.831, 0.673 |
| c2, c3 (1/V, 1/V^2) | 0.0000, -0.0193 | 0.0001, -0.0322 | 0.0001, -0.0348 | -0.0000, -0.0136 | 0.0001, -0.0361 |
| offset step (mV) | 0.691 | 0.654 | 0.842 | 0.578 | 0.785 |
| largest pair fit error | 0.015 | 0.009 | 0.027 | 0.008 | 0.026 |
| 10 MHz gain over AC gain | 1.0001 | 1.0002 | 1.0002 | 1.0000 | 1.0002 |
| power, model and transistors (mW) | 11.42, 11.43 | 10.89, 10.89 | 11.84, 11.84 | 12.19, 12.20 | 10.85, 10.87 |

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
| Bandwidth at 1 pF (GHz) | 2.2 | 2.24 |
| THD (dBc) | -69.0 (HD2 and HD3) | -72.0 (harmonics 2 to 5) |
| SNDR (dB) | 60 (transient noise) | 66.0 (SINAD 72.0 with 73 uVrms .noise) |
| Power (mW) | 6.60 | 11.43 |
| FOM-W (fJ) | 1.83 (recomputed 1.84) | 1.57 |
<!-- end: comparison -->

## Layout

![csf_core layout](figures/csf_core_layout.png)

csf_core, both halves and their mirrors, is 97.8 um by 140.1 um over every shape (`python3 layout/csf_core.py`). The M1 and M2 pairs are common-centroid (M1 over four rows), M4, M9 and M14 of each half are interdigitated in one row with end dummies, M12 and M5B share two rows, each half is the mirror image of the other, and guard rings surround each group. The PMOS rows form two n-well bands, each with its own ring. The mirror-diode and mirror-gate nodes of each half come out as separate ports (GP and GMP, GN and GMN), which the top level ties so that the loop can be opened in the stability bench. The bias DACs, the replica bias and the offset DAC are not drawn yet.

# beige-driver

beige-driver is a trimmed, fully differential input buffer for the 10-bit, 1 GS/s ADC of an automotive radar receiver, delivered as a hard macro on IHP SG13G2. It runs from the 1.2 V core supply (1.14 to 1.32 V, -40 to 125 C) with sg13_lv devices only and drives an NMOS sampling switch and 1 pF on each side.

Each half is a cascade source follower with no output cascode (after Leonardo and Goes, "An Energy-Efficient Wideband Input-Buffer for High-Speed CMOS ADCs", section 3). A common-gate sensor and a wide-swing 1:1.5 mirror form a positive current loop that lowers the output resistance, and a tap on the mirror gate feeds a negative loop into the input follower's current that cancels the peaking. A 4-bit binary DAC trims the bias current and a 5-bit DAC trims the offset. Both codes are pins, set after a tester trim at 27 C.

## Block diagram

```
                         VDD
                          |
 50R   +------------------+-----------------+
INP ---| csf_core, positive half            |--- OUTP --[NMOS switch]--+-- 1 pF
INN ---| csf_core, negative half            |--- OUTN --[NMOS switch]--+-- 1 pF
 50R   +---^--------^--------^---------^----+        (bench load)
           | VBP    | VBP1   | VCASP   | NP, NN (M12 diode nodes)
           |        | VBNC   |         |
     +-----+--------+--------+--+  +---+--------+
     |        replica_bias      |  | offset_dac |<-- OFST4..0
     +-----^--------------------+  +---^--------+
           | VBP (sink)                | IOFS (sink)
     +-----+---------------------------+--+
IREF-|             bias_dac               |<-- BIAS3..0
     +------------------------------------+
```

| Block | File | Contents |
| --- | --- | --- |
| csf_core | netlist/csf_core.spice, layout/csf_core.py | both halves (M1, M5A, M5B, M12, M14, M2, M3, M7, M8, M4, M9), drawn and extracted |
| replica_bias | netlist/replica_bias.spice | VBP, VBP1, VCASP and VBNC from the bias current |
| bias_dac | netlist/bias_dac.spice | IREF mirror with its reference built like a leg, 13 fixed units plus 1, 2, 4 and 8 |
| offset_dac | netlist/offset_dac.spice | 31 units of 10 uA steered between NP and NN |
| beige_driver | netlist/beige_driver.spice | top level, wires the four blocks |

## Pins

| Pin | Direction | Level | Description |
| --- | --- | --- | --- |
| VDD | supply | 1.14 to 1.32 V | core supply |
| VSS | ground | 0 V | ground and substrate |
| INP, INN | input | 0.25 V common mode, 0.15 V peak each | from a 50 ohm source on each side |
| OUTP, OUTN | output | 0.35 V common mode at tt, 0.29 V at sf_hot | each drives an NMOS sampling switch and 1 pF |
| IREF | input | 50 uA into the pin, which sits at 0.49 to 0.74 V | reference current; the source must work to within 0.56 V of VDD, with at most 10 pF at the pin |
| BIAS3..BIAS0 | input | CMOS | bias trim code, 8 is nominal |
| OFST4..OFST0 | input | CMOS | offset trim code, 15 and 16 straddle zero, a higher code lowers OUTP - OUTN |

## Results

The reference manual, with pins, trim tables, every row at every corner, the model and its curves, is doc/datasheet.md. Its curves, trim tables, model section and layout picture were redrawn for this revision by `make model JOBS=2 WORKERS=4` (24 min 48 s) and `make datasheet JOBS=7` (7 min 40 s) with the build/signoff of the CI run named below, with the transistor THD over frequency from `make thd-frequency` drawn beside the model's curves.

The figures below come from `signoff run signoff/beige_driver.toml`, the run inside `make test`, in `.ci/run` on a clean clone of commit 6696789 with an empty HOME (the sign-off tables of the datasheet were generated from that run's build/signoff, copied into the work tree), at the corners tt, ss_cold, ss_hot, ff_cold and the project's sf_hot. The circuit and the model of that commit are the ones described here; later commits change documents only. csf_core is simulated as drawn, extracted by Magic (capacitance only) and with the parallel fingers of each device merged with m (build/merged/csf_core.spice), and replica_bias, bias_dac and offset_dac as schematics with their estimated wire loads. Each die is trimmed at 27 C and 1.2 V in its own session, with the samplers held open during the bias search, and then moved to the corner. IREF comes from a PMOS mirror with 3 pF at the pin, not from an ideal source. The startup deck starts five times at every corner: from the mirror with 10 pF at the pin, with the reference 4 us late, from an ideal source with 10 pF, and from both sources again at 1.32 V and 125 C.

| Row | Limit | Worst | Where | Netlist | Status |
| --- | --- | --- | --- | --- | --- |
| function_tt: SINAD at tt | at least 56 dB | 69.34 dB | tt | extracted core | met |
| function: SINAD at every corner | at least 56 dB | 59.34 dB | ss_hot | extracted core | met |
| bandwidth | at least 1.0 GHz | 1.58 GHz | sf_hot | extracted core | met |
| bandwidth_stretch | at least 1.5 GHz | 1.58 GHz | sf_hot | extracted core | met |
| peaking | at most 1.0 dB | 0.45 dB | ff_cold | extracted core | met |
| thd | at most -56 dBc | -59.34 dBc | ss_hot | extracted core | met |
| thd_stretch | at most -62 dBc | -59.34 dBc | ss_hot and sf_hot miss it | extracted core | missed (stretch, gates nothing) |
| noise (.noise estimate, across the capacitors) | at most 150 uVrms | 94.1 uVrms | sf_hot | extracted core | met |
| offset, 30 mismatch samples, -40/27/125 C | at most 2 mV | 1.08 mV | tt, sample 23 | extracted core, one draw a device | met |
| power (with the current into IREF) | at most 15 mW | 9.69 mW | tt | extracted core | met |
| model_thd: model THD against the transistors (model figure, out of sample) | at most 3 dB | 0.565 dB | tt | model with its output stage against extracted core | met |
| model_code: the same at bias codes 0 and 15 (project row) | at most 2 dB | 0.774 dB | tt | model with its output stage against extracted core | met |
| model_offset_lsb: offset trim step of the model (model figure) | 0.68 to 0.90 mV | 0.736 mV | tt | model fitted to extracted core | met |
| switch_bw | at least 3 GHz | 4.94 GHz | ss_cold | extracted core | met |
| loop_phase_margin | at least 45 deg | 86.3 deg | ff_cold | extracted core | met |
| loop_gain_margin | at least 10 dB | 12.76 dB | ff_cold | extracted core | met |
| bias_loop_phase_margin: bias DAC reference loop | at least 45 deg | 74.6 deg | ff_cold | extracted core, bias_dac schematic | met |
| bias_loop_gain_margin | at least 10 dB | 15.99 dB | ff_cold | extracted core, bias_dac schematic | met |
| startup, worst of five starts | at most 2 us | 0.825 us | tt (ideal source at 1.32 V, 125 C) | extracted core | met |
| startup_whole_range (project row) | at most 1.5 us | 0.825 us | tt | extracted core | met |
| startup_current | at least 2 mA | 4.59 mA | ss_cold | extracted core | met |

| Corner | Bias code | THD (dBc) | THD at X (dBc) | Held-sample THD (dBc) | Bandwidth (GHz) | Noise (uVrms) | Power (mW) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | 8 | -69.34 | -74.26 | -68.86 | 1.94 | 76.2 | 9.69 |
| ss_cold | 10 | -63.02 | -67.58 | -51.21 | 2.13 | 65.7 | 8.83 |
| ss_hot | 10 | -59.34 | -69.11 | -52.09 | 1.64 | 93.3 | 9.73 |
| ff_cold | 6 | -74.25 | -82.53 | -76.84 | 2.20 | 64.1 | 10.39 |
| sf_hot | 7 | -61.76 | -69.87 | -57.96 | 1.58 | 94.1 | 9.25 |

The held-sample THD is a recorded figure. At ss_cold the plain NMOS switch, not the buffer, limits the held value. The sign-off verdict is SIGNOFF PASS for the buffer (spec 19 of 19, all four planted faults caught) and for the core. The stretch THD row is missed at ss_hot and sf_hot and is listed in signoff/pending. The whole of .ci/run took 10 min 41 s on 8 cores, with the buffer's spec check 445 s, its faults 118 s and pytest 43 s on six workers (664 passed). The model bench took 357 s of the spec check, its clocked runs in worker processes whose run times add up to 2447 s (worker_cpu_s, which sums each worker's wall time), and each thd corner about 3 min. The THD, bandwidth, noise and power figures read as the previous landing's to the last digit, because the start-up kick is off in operation. The offset samples differ from the previous landing's (worst 1.08 mV against 0.769 mV), because ngspice draws other mismatch for a netlist that holds other kit devices, and the kick adds twelve.

The planted circuit faults of the buffer's configuration are caught: the fixed bias leg's mirror written with 14 elements in place of 104, by the start-up current row; the offset DAC's reference diode drawn one unit wide in place of two, which doubles the trim step, by the model's offset-step row; the bias DAC's reference loop without its compensation capacitor, by the reference loop's phase margin row; and the bias DAC's start-up kick held off, by the project's start-up row of 1.5 us (1.95 us at tt without the kick).

The analog configuration of the core, `signoff run signoff/csf_core.toml` in the same CI run, passes DRC with no error, LVS with a match, and its own row, the bandwidth of the whole buffer with the extracted core and bias code 8 held. Its planted fault, M9 of the positive half drawn with two extra fingers, is caught by LVS.

![csf_core layout](doc/figures/csf_core_layout.png)

The core is 97.8 um by 140.1 um over every shape (`python3 layout/csf_core.py`, and the title of the picture, which `make layout-plot` draws from the same GDS). The M1 and M2 pairs are common-centroid (M1 over four rows), M4, M9 and M14 of each half are interdigitated in one row, M12 and M5B share two rows, and each half is the mirror image of the other. The PMOS rows form two n-well bands, each with its own ring, for the latch-up spacing rule. The picture above is the core of this revision: `make layout-plot` redrew it from a fresh `make layout` and gave the committed file byte for byte.

Runs outside CI, each recorded in its design note and in doc/design_review.rst. "This revision" is the circuit as it stands, with the faster output stage (design note "The faster output stage"). "Landed" is the previous landing's circuit, with M2 at L = 0.3 um and bias units of 8 elements. "Previous" is an earlier circuit, named in the row's design note, whose runs were not repeated.

| Run | Circuit | Result |
| --- | --- | --- |
| `make mismatch SAMPLES=200 JOBS=3` (14 min 53 s, both parts) | this revision | schematic: untrimmed sigma 2.76 mV; after the 27 C trim 0.327, 0.202 and 0.499 mV at -40, 27 and 125 C, none of 200 over 2 mV, worst 1.589 mV (sample 196, 125 C). Merged extracted core: untrimmed 2.93 mV; after the trim 0.352, 0.192 and 0.489 mV, none over 2 mV, worst 1.203 mV (sample 47, 125 C) |
| `make optable JOBS=3` (0.6 Vppd swing, trimmed code windows, 35 s) | this revision | M9 0.8 mV at sf_hot (code 10, trough), M4 -6.9 mV and M8 20.1 mV at ff, 125 C, 1.14 V (code 2), M4 12.3 mV at fs, 125 C (code 6); every other device above 0 mV |
| Largest input with every core device saturated at the five corners (`python3 -m beige.optable --amplitude A --corners tt,ss_cold,ss_hot,ff_cold,sf_hot`) | this revision | 0.6 Vppd (0.15 V a side), set by M9 at the sf_hot trough, code 10: 0.8 mV left, -3.2 mV at 0.155 V |
| `make thd-frequency JOBS=4` (24 min 11 s) | this revision | THD at 19.5, 97.7, 175.8, 253.9, 355.5 and 496.1 MHz: tt -67.25, -72.00, -75.14, -67.31, -58.77, -52.16; ss_cold -62.39, -67.93, -69.71, -60.17, -56.34, -55.64; ss_hot -61.71, -62.74, -61.86, -60.10, -61.09, -59.91; ff_cold -70.56, -75.10, -71.12, -63.09, -60.98, -56.59; sf_hot -61.84, -62.99, -63.10, -61.54, -54.91, -47.52 dBc. -56 dBc is crossed near 414 MHz at tt, 424 at ss_cold and 339 at sf_hot, and not below 496 MHz at ss_hot and ff_cold (the landed circuit crossed near 267, 222, 166, 274 and 282 MHz) |
| Crossings, extracted core, trimmed (`python3 -m beige.bench thd --extracted` with --process, --passives, --temp, --vdd) | this revision | THD -68.88 and -65.04 dBc for ss with bcs passives at -40 C and 125 C, -70.70 and -65.48 dBc for fs at -40 C and 125 C, -67.18 dBc for ff at 125 C and 1.14 V, -78.57 dBc for ff at -40 C and 1.32 V with wcs passives |
| Sample instant 10 ps earlier (`--lead 30e-12`), extracted core, codes as trimmed | this revision | -67.93 to -67.20 dBc at ss_cold (0.73 dB) and -62.74 to -62.03 dBc at ss_hot (0.71 dB), against 0.5 dB allowed |
| Candidates near Nyquist, each drawn, extracted and trimmed to its own target | this revision and two candidates | sf_hot at 355.5 MHz: -54.92 dBc as kept, -55.75 with M2 at 720 um (ss_hot then -61.65 dBc at 97.66 MHz), -53.46 with the mirror 4/3 wider (design note "The faster output stage") |
| Track-start recovery at the five corners, 355.5 and 175.8 MHz (`python3 -m beige.bench thd_nodes`, 41 runs, with a probe of the step) | landed | the recovery overshoots by 3 to 5% near 300 ps, so the sample sees its second lobe; the whole core's current is the only change that helps both at the sample and over the last 100 ps of the track phase, and M9's trough does not set THD at sf_hot at 355 MHz (design note "Recovery from the track-start step") |
| `make model JOBS=2 WORKERS=3` (25 min 37 s, extracted core, trimmed, output stage fitted at 109.4, 359.4 and 484.4 MHz) | this revision | model less transistors at 97.66 MHz at the trimmed code +1.31, +1.50, +2.55, +2.73 and +1.98 dB at tt, ss_cold, ss_hot, ff_cold and sf_hot, out of sample, against 1 dB; at codes 0 and 15 -0.47 and +0.80 dB at tt, -4.69 and +1.04 at ss_cold, -4.21 and +3.11 at ss_hot, -1.07 and +0.40 at ff_cold, -1.05 and +1.48 at sf_hot |
| `make crossings` (3 min 57 s at two jobs): startup and bias_stab at ss at -40 C and 1.32 V (wcs and bcs), ff at 125 C and 1.14 V, fs at -40 C and 125 C, and ff and fs at 125 C and 1.32 V with both passive corners | this revision | settle_us, the worst of the five starts, at most 0.856 us (fs, 125 C, 1.32 V, bcs, from the ideal source); 0.826 us at ff, 125 C, 1.32 V, bcs; reference loop at least 70.25 deg and 17.01 dB |
| `make shares` (offset share of each device, schematic, 30 samples a group) | previous | the drift after trim came from M1, M5B, M3 and M12 at L = 0.13 um and from M2 before those devices were lengthened (design note "Offset shares") |
| Bias DAC reference (`python3 -m tests.bias_dac_table`) | landed | leg VDS within 7.8 mV of the reference and leg current within 0.79% of its share at every corner, crossing and code, and the kick leaks at most 1.3 nA from the mirror gate and 7.3 nA into IREF (ff, 125 C, 1.32 V; design notes "Bias DAC reference at the legs' VDS" and "Bias reference start-up") |

Every item that is not met is in signoff/pending with its best figure.

## Use

The project needs ngspice 45, Magic, netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), Python 3 with its venv module, GNU make, and `signoff`, the project's sign-off command. `make setup` makes a virtual environment in build/venv and installs numpy, matplotlib, pytest, pytest-xdist, gdstk and pillow there, and every target runs that interpreter. A run is signed off only when the last line that `signoff run` prints reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do everything on a fresh machine:

```
make setup typ     # installs the Python packages, then every bench at the typical corner
make setup test    # installs them, draws csf_core, runs both sign-off configurations and the unit tests
```

Other targets:

| Target | What it does |
| --- | --- |
| `make layout` | draws csf_core into build/gds/csf_core.gds |
| `make extract` | extracts it with Magic to build/extracted/csf_core.spice and merges its parallel fingers with m into build/merged/csf_core.spice, the netlist that the sign-off benches and `--extracted` simulate |
| `make layout-plot` | writes doc/figures/csf_core_layout.png |
| `make corners` | every bench at every corner and the 30-sample offset run |
| `make crossings` | startup and bias_stab at the nine crossings that the corners do not reach, from a configuration that beige/crossings.py writes to build/crossings.toml (3 min 57 s at two jobs) |
| `make trim CORNER=ss_cold` | the tester trim of one die at 27 C and 1.2 V, printing both codes and any "trim:" line, and failing when it prints one |
| `make op CORNER=tt` | operating point after the trim |
| `make optable` | doc/operating_point.md: each device's smallest VDS - Vdsat at the DC point and at the peak and trough of the 0.6 Vppd swing, every corner and crossing, over the bias codes within 3 of each process's trimmed code |
| `make thd-frequency` | transistor THD at bins 5, 25, 45, 65, 91 and 127 at every corner on the extracted core, and the frequency where it crosses -56 dBc (build/thd_frequency/summary.md); the records are kept in doc/records/thd_frequency.json, which the file names as its generator's output (24 min 11 s at four jobs in this revision) |
| `make mismatch SAMPLES=200` | the offset bench on fixed-seed mismatch samples at tt, on the schematic and then on the merged extracted core, with the sigma and the count over 2 mV at each temperature (14 min 53 s for both parts at three jobs in this revision) |
| `make shares` | each device's share of the untrimmed offset and of the drift after the 27 C trim, schematic at tt (build/shares/shares.md) |
| `make gmid` | gm/ID tables, doc/gmid.md |
| `make model` | the model bench at every corner on the extracted core, JOBS corners at once, each bench's clocked runs on WORKERS worker processes (2 unless set): parameter sets in build/model/CORNER/, and the model's THD error against the transistors' at 97.66 MHz at the trimmed code and at codes 0 and 15 printed for each corner (25 min 37 s at two jobs and three workers) |
| `make datasheet` | after `make model` and a sign-off run, the model's THD sweeps, the extracted AC curves and the closed and held loop runs, the figures in doc/figures and the generated tables of doc/datasheet.md, with the transistor points of doc/records/thd_frequency.json (7 min 40 s at seven jobs) |


## Files

| Folder | Contents |
| --- | --- |
| netlist/ | one block a file, hand-written SPICE |
| layout/ | the gdstk script that draws csf_core and the script that plots it |
| benches/ | the stab, bias_stab, startup and core_ac decks and the bench load (switch, kit clock buffer, 1 pF, the PMOS mirror that feeds IREF) |
| beige/ | gm/ID tables, the ngspice session, the trim and the command benches, the measurements |
| model/ | the Verilog-A behavioural model, compiled by OpenVAF |
| signoff/ | the models configuration of the whole buffer, the analog configuration of csf_core, the copy of the locked limits, the open items |
| tests/ | unit tests and planted faults (tests/faults) |
| doc/ | design review, operating point, gm/ID summary, design notes, figures |

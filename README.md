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
| bias_dac | netlist/bias_dac.spice | IREF mirror, 13 fixed units plus 1, 2, 4 and 8 |
| offset_dac | netlist/offset_dac.spice | 31 units of 10 uA steered between NP and NN |
| beige_driver | netlist/beige_driver.spice | top level, wires the four blocks |

## Pins

| Pin | Direction | Level | Description |
| --- | --- | --- | --- |
| VDD | supply | 1.14 to 1.32 V | core supply |
| VSS | ground | 0 V | ground and substrate |
| INP, INN | input | 0.25 V common mode, 0.15 V peak each | from a 50 ohm source on each side |
| OUTP, OUTN | output | 0.35 V common mode at tt, 0.29 V at sf_hot | each drives an NMOS sampling switch and 1 pF |
| IREF | input | 50 uA into the pin | reference current |
| BIAS3..BIAS0 | input | CMOS | bias trim code, 8 is nominal |
| OFST4..OFST0 | input | CMOS | offset trim code, 15 and 16 straddle zero, a higher code lowers OUTP - OUTN |

## Results

The reference manual, with pins, trim tables, every row at every corner, the model and its curves, is doc/datasheet.md.

The figures below come from `signoff run signoff/beige_driver.toml`, the run inside `make test`, in the CI run of commit 304fba3 on a clean clone, at the corners tt, ss_cold, ss_hot, ff_cold and the project's sf_hot. csf_core is simulated as drawn, extracted by Magic (capacitance only) and with the parallel fingers of each device merged with m (build/merged/csf_core.spice), and replica_bias, bias_dac and offset_dac as schematics with their estimated wire loads. Each die is trimmed at 27 C and 1.2 V in its own session, with the samplers held open during the bias search, and then moved to the corner.

| Row | Limit | Worst | Where | Netlist | Status |
| --- | --- | --- | --- | --- | --- |
| function_tt: SINAD at tt | at least 56 dB | 72.11 dB | tt | extracted core | met |
| function: SINAD at every corner | at least 56 dB | 59.63 dB | ss_cold | extracted core | met |
| bandwidth | at least 1.0 GHz | 1.89 GHz | sf_hot | extracted core | met |
| bandwidth_stretch | at least 1.5 GHz | 1.89 GHz | sf_hot | extracted core | met |
| peaking | at most 1.0 dB | 0.0001 dB | every corner | extracted core | met |
| thd | at most -56 dBc | -59.63 dBc | ss_cold | extracted core | met |
| thd_stretch | at most -62 dBc | -59.63 dBc | ss_cold and ss_hot miss it | extracted core | missed (stretch, gates nothing) |
| noise (.noise estimate, across the capacitors) | at most 150 uVrms | 95.6 uVrms | sf_hot | extracted core | met |
| offset, 30 mismatch samples, -40/27/125 C | at most 2 mV | 2.021 mV | tt, sample 17, 125 C | extracted core, one draw a device | missed, open in signoff/pending |
| power | at most 15 mW | 9.14 mW | tt | extracted core | met |
| model_thd: model THD against the transistors | at most 3 dB | 2.87 dB | tt | model against extracted core | met |
| model_offset_lsb: offset trim step of the model | 0.68 to 0.90 mV | 0.746 mV | tt | model fitted to extracted core | met |
| switch_bw | at least 3 GHz | 4.73 GHz | ss_cold | extracted core | met |
| loop_phase_margin | at least 45 deg | 107.3 deg | tt | extracted core | met |
| loop_gain_margin | at least 10 dB | 12.26 dB | ff_cold | extracted core | met |
| startup | at most 2 us | 0 us | every corner | extracted core | met |
| startup_current | at least 2 mA | 3.70 mA | ss_cold | extracted core | met |

| Corner | Bias code | THD (dBc) | THD at X (dBc) | Held-sample THD (dBc) | Bandwidth (GHz) | Noise (uVrms) | Power (mW) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | 8 | -72.11 | -72.55 | -67.94 | 2.26 | 79.6 | 9.14 |
| ss_cold | 13 | -59.63 | -62.67 | -49.96 | 2.42 | 68.9 | 8.09 |
| ss_hot | 13 | -60.39 | -65.77 | -55.38 | 2.01 | 95.1 | 9.89 |
| ff_cold | 4 | -78.93 | -75.22 | -72.91 | 2.43 | 68.1 | 9.46 |
| sf_hot | 7 | -62.33 | -72.26 | -60.32 | 1.89 | 95.6 | 9.33 |

The held-sample THD is a recorded figure. At ss_cold the plain NMOS switch, not the buffer, limits the held value. At tt the model gives -69.25 dBc against -72.11 dBc for the transistors in the same bench. The sign-off verdict is SIGNOFF OPEN for the buffer (spec 14 of 15, the offset row listed in signoff/pending, both planted faults caught) and SIGNOFF PASS for the core. The whole of .ci/run took 9 min 45 s on 8 cores: csf_core's configuration about 30 s, the buffer's spec check 349 s (each thd corner 163 to 202 s, the model bench 234 s, model_fit 38 s, the 30 offset samples 247 s of one core in all, each ac, noise, stab and startup run under 12 s) and its faults 39 s, then pytest 149 s (268 passed).

The planted circuit faults of the buffer's configuration are caught: the fixed bias leg's mirror written with 10 elements in place of 100, by the start-up current row, and the offset DAC's reference diode drawn one unit wide in place of two, which doubles the trim step (1.65 to 1.74 mV on the schematic, `python3 -m beige.bench steps`), by the model's offset-step row.

The analog configuration of the core, `signoff run signoff/csf_core.toml` in the same CI run, passes DRC with no error, LVS with a match, and its own row: the bandwidth of the whole buffer with the extracted core and bias code 8 held is 2.26 GHz at tt, 2.13 GHz at ss_cold and 2.77 GHz at ff_cold (at least 1.0 GHz). Its planted fault, M9 of the positive half drawn with two extra fingers, is caught by LVS.

![csf_core layout](doc/figures/csf_core_layout.png)

The core is 97.5 um by 80.1 um (figure from `make layout-plot`). The M1 and M2 pairs are common-centroid, M4, M9 and M14 of each half are interdigitated in one row, M12 and M5B share an island, and each half is the mirror image of the other. The extracted wire load per half is 180 fF at X, 107 fF at D2, 72 fF at OUT and G and 55 fF at the M12 node (design note "Extracted wire loads of csf_core").

Runs outside CI, each recorded in its design note and in doc/design_review.rst:

| Run | Result |
| --- | --- |
| Loops closed against held, schematic (`make datasheet`, which runs `python3 -m beige.bench thd --held` and `ac --held`) | bandwidth closed 2.54, 2.31 and 2.13 GHz against held 1.43, 1.28 and 1.17 GHz, THD closed -75.41, -61.35 and -63.45 dBc against held -68.53, -58.63 and -63.27 dBc at tt, ss_hot and sf_hot |
| Model against extracted transistors at every corner (`make model` on 304fba3) | thd_error_db 2.87, 2.39, 1.39, 6.18 and 0.31 dB at tt, ss_cold, ss_hot, ff_cold and sf_hot; the model is optimistic at the slow corners and pessimistic at tt and ff_cold |
| Trim at 27 C and 1.2 V with the samplers held open, extracted core (`python3 -m beige.bench trim --extracted --corner tt --process P`) | the ratio rises with the code at tt, ss, ff, sf and fs, which trim to codes 8, 13, 4, 7 and 9; an ss die takes code 13 with best-case and with worst-case passives |
| Mismatch spread of the slow die (`signoff sim signoff/beige_driver.toml offset --corner ss_cold --samples 60`), then thd at the lowest code | codes 11 to 15, sigma 0.95 codes; at code 11 THD -59.28 dBc at ss_cold and -60.27 dBc at ss_hot, extracted core |
| Crossings, extracted core, trimmed (ss with bcs passives at -40 C and 125 C, fs at -40 C and 125 C, ff at 125 C, all 1.14 V) | THD -62.87, -62.48, -66.93, -64.25 and -66.09 dBc, bandwidth at least 1.91 GHz (doc/design_review.rst) |
| ac and thd at tt on the merged against the per-finger extracted netlist | 2.0192 GHz and -68.250 dBc on both, before the bias change (design note "Run time with the extracted core") |
| `make mismatch`, 200 samples at tt, schematic, before the bias and replica changes | untrimmed sigma 3.51 mV; after the 27 C trim 0.67, 0.24 and 0.92 mV at -40, 27 and 125 C, with 1, 0 and 6 samples over 2 mV |
| Sample instant 10 ps earlier at ss_cold, schematic, before the sample grid and the bias change | -60.57 to -59.74 dBc, 0.83 dB against 0.5 dB allowed |

Every item that is not met is in signoff/pending with its best figure.

## Use

The project needs ngspice 45, Magic, netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), Python 3 with its venv module, GNU make, and `signoff`, the project's sign-off command. `make setup` makes a virtual environment in build/venv and installs numpy, matplotlib, pytest and gdstk there, and every target runs that interpreter. A run is signed off only when the last line that `signoff run` prints reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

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
| `make trim CORNER=ss_cold` | the tester trim of one die at 27 C and 1.2 V, printing both codes and any "trim:" line, and failing when it prints one |
| `make op CORNER=tt` | operating point after the trim |
| `make optable` | doc/operating_point.md, every corner and the crossings ff and fs at 125 C and fs at -40 C, at bias codes 0 and 15 |
| `make mismatch SAMPLES=200` | the offset bench on fixed-seed mismatch samples at tt, with the sigma and the count over 2 mV at each temperature (about 35 minutes at four jobs) |
| `make gmid` | gm/ID tables, doc/gmid.md |
| `make model` | the model bench at every corner on the extracted core: parameter sets in build/model/CORNER/, and the model's THD against the transistors' (about 45 minutes at five jobs) |
| `make datasheet` | after `make model` and a sign-off run, the model's THD sweeps, the extracted AC curves and the closed and held loop runs, the figures in doc/figures and the generated tables of doc/datasheet.md (about 25 minutes at three jobs) |


## Files

| Folder | Contents |
| --- | --- |
| netlist/ | one block a file, hand-written SPICE |
| layout/ | the gdstk script that draws csf_core and the script that plots it |
| benches/ | the stab, startup and core_ac decks and the bench load (switch, kit clock buffer, 1 pF) |
| beige/ | gm/ID tables, the ngspice session, the trim and the command benches, the measurements |
| model/ | the Verilog-A behavioural model, compiled by OpenVAF |
| signoff/ | the models configuration of the whole buffer, the analog configuration of csf_core, the copy of the locked limits, the open items |
| tests/ | unit tests and planted faults (tests/faults) |
| doc/ | design review, operating point, gm/ID summary, design notes, figures |

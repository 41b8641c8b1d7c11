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

The figures below come from `signoff run signoff/beige_driver.toml`, the run inside `make test` (CI run of this revision on a clean clone), at the corners tt, ss_cold, ss_hot, ff_cold and the project's sf_hot. csf_core is simulated as drawn and extracted (Magic, capacitance only), and replica_bias, bias_dac and offset_dac as schematics with their estimated wire loads. Each die is trimmed at 27 C and 1.2 V in its own session and then moved to the corner.

| Row | Limit | Worst | Where | Netlist | Status |
| --- | --- | --- | --- | --- | --- |
| function_tt: SINAD at tt | at least 56 dB | 68.3 dB | tt | extracted core | met |
| function: SINAD at every corner | at least 56 dB | 58.7 dB | ss_cold | extracted core | met |
| bandwidth | at least 1.0 GHz | 1.80 GHz | ss_hot | extracted core | met |
| bandwidth_stretch | at least 1.5 GHz | 1.80 GHz | ss_hot | extracted core | met |
| peaking | at most 1.0 dB | 0.0002 dB | ss_hot | extracted core | met |
| thd | at most -56 dBc | -58.7 dBc | ss_cold | extracted core | met |
| thd_stretch | at most -62 dBc | -58.7 dBc | ss_cold and ss_hot miss it | extracted core | missed (stretch, gates nothing) |
| noise (.noise estimate, across the capacitors) | at most 150 uVrms | 98.5 uVrms | ss_hot | extracted core | met |
| offset, 30 mismatch samples, -40/27/125 C | at most 2 mV | 0.68 mV | tt, sample 3 | extracted core | met |
| power | at most 15 mW | 7.76 mW | tt | extracted core | met |
| model_thd: model THD against the transistors | at most 3 dB | 1.80 dB | tt | model against extracted core | met |
| model_offset_lsb: offset trim step of the model | 0.68 to 0.90 mV | 0.84 mV | tt | model fitted to extracted core | met |
| switch_bw | at least 3 GHz | 4.73 GHz | ss_cold | extracted core | met |
| loop_phase_margin | at least 45 deg | 105.8 deg | tt | extracted core | met |
| loop_gain_margin | at least 10 dB | 12.2 dB | ff_cold | extracted core | met |
| startup | at most 2 us | 0 us | every corner | extracted core | met |
| startup_current | at least 2 mA | 3.60 mA | ss_cold | extracted core | met |

THD by corner is -68.3 dBc at tt, -58.7 at ss_cold, -59.9 at ss_hot, -68.8 at ff_cold and -62.4 at sf_hot, with trimmed bias codes 8, 15, 15, 0 and 15. Recorded figures of the same run: THD at X from -67.8 dBc (ss_cold) to -82.8 dBc (tt), and held-sample THD down to -49.4 dBc at ss_cold, where the plain NMOS switch and not the buffer limits the held value. At tt the model gives -70.05 dBc against -68.25 dBc for the transistors in the same bench. The sign-off verdict is SIGNOFF PASS for both configurations (spec 15 of 15 and both planted faults caught for the buffer). The CI run took 94 minutes on 8 cores.

The sample instants of every THD figure are put on the best-fit periodic grid of the switch-gate edges (design note "Behavioural model against the extracted transistors"). Against the previous CI run, THD moved by 0.1 to 0.2 dB at each corner (-68.0 to -68.3 dBc at tt).

The planted circuit faults of the buffer's configuration are caught: the fixed bias leg's mirror written with 10 elements in place of 100, by the start-up current row, and the offset DAC's reference diode drawn one unit wide in place of two, which doubles the trim step (1.65 to 1.74 mV on the schematic, `python3 -m beige.bench steps`), by the model's offset-step row.

The analog configuration of the core, `signoff run signoff/csf_core.toml` in the same CI run, passes DRC with no error, LVS with a match, and its own row: the bandwidth of the whole buffer with the extracted core and bias code 8 held is 2.02 GHz at tt, 1.92 GHz at ss_cold and 2.48 GHz at ff_cold (at least 1.0 GHz). Its planted fault, M9 of the positive half drawn with two extra fingers, is caught by LVS.

![csf_core layout](doc/figures/csf_core_layout.png)

The core is 97.5 um by 80.1 um (figure from `make layout-plot`). The M1 and M2 pairs are common-centroid, M4, M9 and M14 of each half are interdigitated in one row, M12 and M5B share an island, and each half is the mirror image of the other. The extracted wire load per half is 180 fF at X, 107 fF at D2, 72 fF at OUT and G and 55 fF at the M12 node (design note "Extracted wire loads of csf_core").

Runs outside CI, each recorded in its design note and in doc/design_review.rst:

| Run | Result |
| --- | --- |
| Loops closed against held, schematic (`make datasheet`, which runs `python3 -m beige.bench thd --held` and `ac --held`) | bandwidth closed 2.07, 2.02 and 2.19 GHz against held 1.17, 1.12 and 1.21 GHz, THD closed -66.2, -61.1 and -63.3 dBc against held -62.7, -61.1 and -62.7 dBc at tt, ss_hot and sf_hot |
| Model against extracted transistors at every corner (`make model`) | thd_error_db 1.80, 5.40, 3.94, 4.41 and 0.30 dB at tt, ss_cold, ss_hot, ff_cold and sf_hot; the model is optimistic away from tt |
| Trim ratio at 27 C and 1.2 V, extracted core (`python3 -m beige.bench ratios --extracted --process P`) | rises with the code at tt, ss, ff and sf; the typical die trims to code 8; the fs die dips from code 0 to 3 |
| Crossings, schematic (ff 125 C 1.14 V, ss with bcs passives, ff with wcs passives, fs at -40 C and 125 C) | every row of the ac, stab and startup benches held; bandwidth at least 1.62 GHz, gain margin at least 11.0 dB |
| `make mismatch`, 200 samples at tt, schematic | untrimmed sigma 3.51 mV; after the 27 C trim 0.67, 0.24 and 0.92 mV at -40, 27 and 125 C, with 1, 0 and 6 samples over 2 mV |
| Sample instant 10 ps earlier at ss_cold, schematic | -60.57 to -59.74 dBc, 0.83 dB against 0.5 dB allowed |

The trim now acts on the bandwidth as intended on four of the five process corners. Slow dies with worst-case capacitors still rail at bias code 15, and the fs die sits on a shallow dip at the low codes (design note "Bias trim ratio is flat and not monotonic"). Every item that is not met is in signoff/pending with its best figure.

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

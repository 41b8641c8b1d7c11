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
| csf_core | netlist/csf_core.spice | both halves (M1, M5A, M5B, M12, M14, M2, M3, M7, M8, M4, M9) |
| replica_bias | netlist/replica_bias.spice | VBP, VBP1, VCASP and VBNC from the bias current |
| bias_dac | netlist/bias_dac.spice | IREF mirror, 20 fixed units plus 1, 2, 4 and 8 |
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

The figures below come from `signoff run signoff/beige_driver.toml` (the run inside `make test`) on the schematics with estimated wire loads, at the corners tt, ss_cold, ss_hot, ff_cold and the project's sf_hot, each die trimmed at its own corner before it is measured. No layout is drawn yet, so no figure is from an extracted netlist, and the model row is not measured.

| Row | Limit | Worst | Where | Status |
| --- | --- | --- | --- | --- |
| function_tt: SINAD at tt | at least 56 dB | 63.4 dB | tt | met, schematic |
| function: SINAD at every corner | at least 56 dB | 57.3 dB | sf_hot | met, schematic |
| bandwidth | at least 1.0 GHz | 1.70 GHz | tt (code 1) | met, schematic |
| bandwidth_stretch | at least 1.5 GHz | 1.70 GHz | tt | met, schematic |
| peaking | at most 1.0 dB | 0.0001 dB | every corner | met, schematic |
| thd | at most -56 dBc | -57.3 dBc | sf_hot | met, schematic |
| thd_stretch | at most -62 dBc | -57.3 dBc | sf_hot | missed (stretch, gates nothing) |
| noise (.noise estimate, across the capacitors) | at most 150 uVrms | 99.7 uVrms | ss_hot | met, schematic |
| offset, 30 mismatch samples, -40/27/125 C | at most 2 mV | 1.71 mV | tt, sample 21 | met, schematic |
| power | at most 15 mW | 5.98 mW | tt | met, schematic |
| switch_bw | at least 3 GHz | 4.84 GHz | ss_cold | met, schematic |
| loop_phase_margin | at least 45 deg | 100.6 deg | ff_cold | met, schematic |
| loop_gain_margin | at least 10 dB | 10.2 dB | ff_cold | met, schematic |
| startup | at most 2 us | 0 us | every corner | met, schematic |
| startup_current | at least 2 mA | 3.64 mA | ss_cold | met, schematic |
| model_thd | at most 3 dB | not measured | | open, the model is not built |

Recorded figures printed beside the rows in the same run: THD at X from -65.8 dBc (ss_hot) to -75.5 dBc (ff_cold), held-sample THD down to -49.6 dBc at ss_cold, where the plain NMOS switch and not the buffer limits the held value, switch track bandwidth at the output peak of 1.23 GHz at ss_cold, and noise at OUT from 67 to 95 uVrms. The sign-off verdict of that run is SIGNOFF OPEN: everything that failed is on the open-items list (signoff/pending). The operating point of every core device at tt is in doc/operating_point.md. The planted fault of the same run, M9 drawn with twice its fingers (a 1:3 mirror), was caught by the peaking row.

The trim acts mainly as a corner detector: slow dies rail at bias code 15 and the typical die lands on code 1, because the 1 GHz to 10 MHz gain ratio spans less than 0.6% over the code range and is lowest near code 8 (design note "Bias trim ratio is flat and not monotonic").

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), Python 3.11 with numpy, matplotlib and pytest, GNU make, and `signoff`, the project's sign-off command. A run is signed off only when the last line that `signoff run` prints reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do everything on a fresh machine:

```
make setup typ     # installs the Python packages, then every bench at the typical corner
make setup test    # installs them, then the whole sign-off run and the unit tests
```

Other targets: `make corners` (every bench at every corner and the 30-sample offset run), `make trim CORNER=ss_cold` (the tester trim of one die, printing both codes and any "trim:" line, and failing when it prints one), `make op CORNER=tt` (operating point after trim), `make gmid` (gm/ID tables, doc/gmid.md). The targets `layout`, `model` and `datasheet` exit with an error, because those parts are not built yet.

## Files

| Folder | Contents |
| --- | --- |
| netlist/ | one block a file, hand-written SPICE |
| benches/ | the stab and startup decks and the bench load (switch, kit clock buffer, 1 pF) |
| beige/ | gm/ID tables, the ngspice session, the trim and the command benches, the measurements |
| signoff/ | sign-off configuration, the copy of the locked limits, the open items |
| tests/ | unit tests and planted faults (tests/faults) |
| doc/ | design review, operating point, gm/ID summary, design notes |

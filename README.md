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
| OUTP, OUTN | output | 0.33 V common mode at tt | each drives an NMOS sampling switch and 1 pF |
| IREF | input | 50 uA into the pin | reference current |
| BIAS3..BIAS0 | input | CMOS | bias trim code, 8 is nominal |
| OFST4..OFST0 | input | CMOS | offset trim code, 15 and 16 straddle zero, a higher code lowers OUTP - OUTN |

## Results

RESULTS_TABLE

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), Python 3.11 with numpy, matplotlib and pytest, GNU make, and `signoff`, the project's sign-off command. A run is signed off only when the last line that `signoff run` prints reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do everything on a fresh machine:

```
make setup typ     # installs the Python packages, then every bench at the typical corner
make setup test    # installs them, then the whole sign-off run and the unit tests
```

Other targets: `make corners` (every bench at every corner and the 30-sample offset run), `make trim CORNER=ss_cold` (the tester trim of one die, printing both codes and any "trim:" line), `make op CORNER=tt` (operating point after trim), `make gmid` (gm/ID tables, doc/gmid.md). The targets `layout`, `model` and `datasheet` exit with an error, because those parts are not built yet.

## Files

| Folder | Contents |
| --- | --- |
| netlist/ | one block a file, hand-written SPICE |
| benches/ | the stab and startup decks and the bench load (switch, kit clock buffer, 1 pF) |
| beige/ | gm/ID tables, the ngspice session, the trim and the command benches, the measurements |
| signoff/ | sign-off configuration, the copy of the locked limits, the open items |
| tests/ | unit tests, planted faults (tests/faults) and project-written inputs (tests/cases) |
| doc/ | design review, operating point, gm/ID summary, design notes |

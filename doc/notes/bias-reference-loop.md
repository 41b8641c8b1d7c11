# Bias DAC reference loop

The reference of bias_dac is a local loop. IREF drives the level shifter xls, whose drain current sets the mirror gate through the eight-element diode, and the mirror gate sets the current that the reference mirror xmir_ref (131 elements) draws from IREF through its switch and the cascode xcas_ref. The diode is two plain elements (xdio_ref) and six elements under their own cascode and switch (xcas_dio, xsw_dio, xmir_dio) with their drain at the mirror gate. The loop has two low poles, one at the mirror gate, which carries the gates of every leg (several pF) on the diode's 2.9 uA, and one at IREF, whose only conductance is the shifter's, the cascode's and the source's. Without compensation it has a negative margin at every corner (figures below).

A 10 pF cap_cmim (xcomp, 81.6 by 81.6 um) from IREF to the mirror gate compensates it. It acts as a Miller capacitor across the reference mirror, from its gate to its cascoded drain, so the pole at IREF moves up and the one at the mirror gate moves down. The capacitor carries no DC current.

## Ports

The mirror gate is brought out of bias_dac as two ports, in the way that csf_core brings out GP and GMP. beige_driver ties them, and the bias_stab deck opens them.

| Port | Node | Devices |
| --- | --- | --- |
| VM | diode side | drain of xls, source of xstart, xdio_ref (drain and gate), drain of xcas_dio, gate of xmir_dio, bottom plate of xcomp, drain of the kick's switch xpull_sw |
| VMG | mirror gates | xmir_ref, xmir_lvl, xmir_vcas, the mirror elements of every leg, and the kick's sense element and sinks (xmir_sense, xpull, xpush_n) |

The capacitor sits on the diode side. Opening VM from VMG then breaks every path around the loop, the capacitor's included, and the double injection reads the whole return ratio.

## Sizing

IREF cannot rise faster than the shifter's standing current charges xcomp, because while IREF climbs the loop holds the mirror gate at its level and the shifter turns off. The diode's current sets that rate, and with the compensation's zero at the shifter's gm over xcomp, the rate and the zero scale together. The diode therefore carries 8 elements (2.9 uA) in place of 2, and xls and xstart are four fingers each, so that each finger runs at its former current and IREF keeps its level. With 4 times the diode conductance the 5 pF that served 2 elements left 29.3 deg at tt with 10 pF at the pin, so the capacitor was raised. Each figure below is the worst over the eight cases of the bias_stab deck, from the generated bias_stab deck of `signoff sim signoff/beige_driver.toml bias_stab` rerun in ngspice with the capacitor edited (about 5 s a run), with a plain 8-element diode.

| xcomp | Phase margin, tt (deg) | Phase margin, ff_cold (deg) | Phase margin, ss, -40 C, 1.32 V, bcs (deg) |
| --- | ---: | ---: | ---: |
| 5 pF (57.7 um) | 29.3 | 24.8 | not run |
| 8 pF (73 um) | not run | 56.5 | 49.6 |
| 10 pF (81.6 um) | 74.1 | 72.0 | 66.0 |

A plain 8-element diode sits at the mirror gate voltage, not at the legs' VDS, and cost the legs up to 0.5 percentage points of current (-1.00% at ss_cold against -0.48%, `build/venv/bin/python -m tests.bias_dac_table` with that netlist, 34 s). Six of the eight elements therefore sit under their own cascode and switch at the reference's VDS, as the reference mirror does. The two plain elements stay, because they are the only path that holds the mirror gate before vcas is up. The cascoded elements carry slightly less than plain ones, which lowered IREF by 2 mV, so the shifter's fingers are 14 um in place of 16 um.

## Reference source in the benches

A real reference is a PMOS mirror with its own output capacitance, and with an ideal source the loop's worst case is never simulated. The bench load therefore holds reference_mirror, a 1:1 PMOS mirror (80 um by 2 um, 16 fingers a side) whose diode takes an ideal 50 uA, with its output capacitance as the parameter cout (3 pF unless set, 10 pF in the startup deck). The command benches (through die_deck), the stab, startup and core_ac decks and the DAC tests all feed IREF from it. The mirror runs from its own supply, vddref, at the deck's VDD, so the supply current of the deck is the macro's alone. The fitted model's idd is read from vdd alone and its riref from the pin current, which is the mirror's supply current less the 50 uA reference. The thd bench's power figure adds the current into the IREF pin (the mirror's supply current less the 50 uA reference) to the supply current, because the system draws it from VDD, as the ideal source did.

With IREF held at 0.74 V from 1.14 V, the mirror keeps its VDS 0.179 V (ss_hot) to 0.249 V (ff_cold) above Vdsat and gives 49.4 to 49.9 uA at every corner and crossing (`build/venv/bin/python -m pytest tests/test_reference_source.py`, 2 s). In the bias_stab deck, IREF sits at 0.491 to 0.741 V, and the headroom is at least 0.345 V (ff, 125 C, 1.14 V).

## The bias_stab deck

The deck holds the bias DAC with its real loads (replica_bias, offset_dac and the extracted core with its samplers). A series voltage source between VM and VMG and a shunt current source into VMG each get their own AC run, from 10 Hz to 10 GHz at 20 points a decade, for each source and code. Each case writes its own pair of files, bias_stab_SOURCE_codeCODE_voltage.dat and _current.dat.

| Source | Connection |
| --- | --- |
| ideal | 50 uA from VDD, the mirror left on 1 TOhm |
| mirror0, mirror3, mirror10 | reference_mirror through 1 ohm with cout at 0, 3 and 10 pF, the ideal source at zero |

Each case runs at bias codes 0 and 15. The post prints the margins and unity crossing of each case and the worst, pm_deg and gm_db, which the rows bias_loop_phase_margin (at least 45 deg) and bias_loop_gain_margin (at least 10 dB) judge. A missing or garbled file, a loop that never crosses unity or a loop with its sign inverted stops the post with an error. The deck also prints iref_v and, for the mirror cases, source_headroom_v (VDS less Vdsat of the mirror's output device).

## Failure without the capacitor

Without xcomp the worst margin at the five corners is -59.5 to -30.8 deg (`signoff run build/fault_check.toml --only faults -j 2`, 36 s, where build/fault_check.toml is a scratch configuration with the limits, the bias_stab bench, the sf_hot corner and this fault alone, so that the other faults were not rerun). With the 2-element diode and no capacitor, the startup deck at tt showed a limit cycle at 1.56 MHz after the reference step, with IREF swinging from 0.147 to 0.737 V. That run was not repeated with the 8-element diode.

## Results

bias_stab at the five corners of the configuration and at the crossings comes from one run of `signoff sim build/crossings.toml bias_stab` over the fourteen conditions (-j 2, 50 s), where build/crossings.toml is the configuration that `make crossings` writes (beige/crossings.py): it includes signoff/beige_driver.toml and adds each crossing as a corner. ss, -40 C, 1.32 V is run with both capacitor corners, because bcs gives the smallest xcomp. The figures are those of the circuit with the start-up kick (design note "Bias reference start-up", section The reference loop, which also gives the figures before it).

| Condition | Process | VDD (V) | Temp (C) | Passives |
| --- | --- | ---: | ---: | --- |
| ss_cold_high | ss | 1.32 | -40 | wcs |
| ss_cold_high_bcs | ss | 1.32 | -40 | bcs |
| ff_hot | ff | 1.14 | 125 | bcs |
| fs_cold | fs | 1.14 | -40 | wcs |
| fs_hot | fs | 1.14 | 125 | wcs |
| ff_hot_high | ff | 1.32 | 125 | wcs |
| ff_hot_high_bcs | ff | 1.32 | 125 | bcs |
| fs_hot_high | fs | 1.32 | 125 | wcs |
| fs_hot_high_bcs | fs | 1.32 | 125 | bcs |

| Condition | Phase margin (deg) | Worst case | Gain margin (dB) | Worst case | IREF (V) |
| --- | ---: | --- | ---: | --- | ---: |
| tt | 76.05 | ideal, code 0 | 16.40 | ideal, code 0 | 0.583 |
| ss_cold | 76.82 | ideal, code 0 | 16.41 | ideal, code 0 | 0.505 |
| ss_hot | 77.79 | ideal, code 0 | 16.74 | ideal, code 15 | 0.491 |
| ff_cold | 74.58 | ideal, code 0 | 15.99 | ideal, code 0 | 0.740 |
| sf_hot | 77.21 | ideal, code 0 | 16.68 | ideal, code 0 | 0.561 |
| ss_cold_high | 74.66 | ideal, code 0 | 16.02 | ideal, code 0 | 0.658 |
| ss_cold_high_bcs | 74.71 | mirror10, code 15 | 16.08 | ideal, code 0 | 0.658 |
| ff_hot | 78.68 | ideal, code 0 | 17.32 | ideal, code 0 | 0.578 |
| fs_cold | 76.18 | ideal, code 0 | 16.40 | ideal, code 0 | 0.512 |
| fs_hot | 78.32 | ideal, code 0 | 17.12 | ideal, code 0 | 0.509 |
| ff_hot_high | 77.39 | ideal, code 0 | 17.04 | ideal, code 0 | 0.729 |
| ff_hot_high_bcs | 77.71 | ideal, code 0 | 17.09 | ideal, code 0 | 0.729 |
| fs_hot_high | 77.12 | ideal, code 0 | 16.83 | ideal, code 0 | 0.669 |
| fs_hot_high_bcs | 77.46 | ideal, code 0 | 16.89 | ideal, code 0 | 0.669 |

The post fails on a margin above 180 deg and on a case whose phase does not reach -180 deg within the sweep. The unity crossing lies at 8.1 to 14.3 MHz with the ideal source and falls to 1.8 to 3.4 MHz with 10 pF at the pin.

## Start-up and reference step

The startup deck ramps VDD and the reference mirror's supply and reference current together in 1 us at bias code 0, and steps the reference by 1 uA at 8 us. It also starts with the reference 4 us late, from an ideal source, and at 1.32 V and 125 C from both sources, and a start-up kick charges xcomp after power-up. Both, with the post's checks and the figures at every corner and crossing, are in the design note "Bias reference start-up". settle_us and idd_ma keep their meaning, because the supply current includes the current into the IREF pin, as it did when an ideal source fed the pin from VDD.

### Before the start-up kick

While vcas is still low, xls is fully on and the mirror gate overshoots. Once the cascodes conduct, the reference mirror draws more than the source gives and pulls IREF down, to 0.28 to 0.48 V at the conditions below. From there IREF climbs as fast as the diode's 2.9 uA charges the 10 pF, and settles within 2% at most 1.30 us after the ramp. With the 2-element diode and 5 pF, IREF fell to 0.09 to 0.20 V and climbed at 0.7 uA into 5 pF, so it settled 2.0 to 3.9 us after the ramp, with the reference cascode in triode meanwhile. VBP is within 2% when the ramp ends, and 0.01 us later at ss_hot with 10 pF at the pin. At ff, 125 C, 1.32 V, which these conditions did not hold, the climb took 2.02 us (design review, "Review of the compensated bias reference and the model fitted in the clocked load", G1).

The table gives the deck of that revision (one start, a step, no kick) with 3 pF at the pin from `signoff sim signoff/beige_driver.toml bias_stab startup` at the five corners and the five crossings of that revision (43 s and 41 s), and the same deck with 10 pF at the pin. The 10 pF figures come from the generated decks of those runs rerun in ngspice with cout = 10p on the reference mirror and read by the post of that revision (about 10 s a run). `signoff sim signoff/beige_driver.toml startup --corner ff_cold` with 10 pF in the deck gave settle_us 1.3266 us and iref_settle_us 1.2736 us (12 s).

| Condition | settle_us | idd_ma | iref_settle_us | vbp_settle_us | vbp_step_mv | step_settle_us | settle_us, 10 pF | iref_settle_us, 10 pF | step_settle_us, 10 pF |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | 0.027 | 5.285 | 0.84 | 0 | -1.44 | 0.190 | 0.876 | 0.82 | 0.340 |
| ss_cold | 0.016 | 4.591 | 0.33 | 0 | -1.25 | 0.050 | 0.360 | 0.31 | 0.254 |
| ss_hot | 0.033 | 5.186 | 0.73 | 0 | -1.73 | 0.216 | 0.726 | 0.72 | 0.430 |
| ff_cold | 0.028 | 5.651 | 1.30 | 0 | -1.24 | 0.049 | 1.327 | 1.27 | 0.277 |
| sf_hot | 0.043 | 5.588 | 1.05 | 0 | -1.71 | 0.217 | 1.046 | 1.06 | 0.438 |
| ss_cold_high | 0.022 | 5.071 | 0.85 | 0 | -1.25 | 0.149 | 0.880 | 0.81 | 0.287 |
| ss_cold_high_bcs | 0.020 | 5.071 | 0.66 | 0 | -1.25 | 0.170 | 0.726 | 0.63 | 0.279 |
| ff_hot | 0.069 | 5.713 | 1.22 | 0 | -1.70 | 0.224 | 1.243 | 1.24 | 0.433 |
| fs_cold | 0.021 | 4.763 | 0.79 | 0 | -1.25 | 0.050 | 0.779 | 0.74 | 0.279 |
| fs_hot | 0.061 | 5.318 | 1.15 | 0 | -1.72 | 0.219 | 1.106 | 1.14 | 0.442 |

The ripple of VBP and IREF over the last 1 us is at most 0.0017 mV with 3 pF and 0.0009 mV with 10 pF. With 10 pF at the pin, settle_us follows IREF, because the pin current charges the pin's capacitance as IREF climbs. With the 2-element diode the same 10 pF deck gave settle_us of 2.62 us at tt and 3.53 us at ff_cold, over the 2 us of the start-up row. The step now settles in 0.05 to 0.44 us, against 0.05 to 0.08 us with 3 pF and the 2-element diode.

idd_ma moves by at most 0.004 mA from the 2-element diode (5.7130 against 5.7092 mA at ff_hot). With the reference ramped 4 us after VDD (the same deck with the reference mirror's supply and current ramped from 4 to 5 us), idd_ma equals that of the ordinary start to 0.1 uA at tt, ss_cold, ss_hot, ff_cold, sf_hot, ss_cold_high, ff_hot, fs_cold and fs_hot, so the loop has one operating point, and IREF settles 0.46 to 1.25 us after the reference ramp ends.

## Buffer

The mirror source does not move the buffer. At tt the ac bench trims to the same codes (bias 8, offset 15) and gives 1.9383 GHz and 0.0001 dB of peaking, against 1.9324 GHz and 0.0001 dB on the parent commit with the ideal source (`signoff sim signoff/beige_driver.toml ac --corner tt`, 8 s each). The stab deck keeps 86.28 deg and 12.76 dB at ff_cold, its worst corner (`signoff sim signoff/beige_driver.toml stab --corner tt,ss_cold,ss_hot,ff_cold,sf_hot -j 2`, 9 s).

The DAC's levels and ratios are unchanged. `build/venv/bin/python -m tests.bias_dac_table` (44 s) gives the same IBIAS, IOFS, mirror gate and reference VDS as with the 2-element diode to within 1 mV at every corner and crossing, and IREF within -1 to +3 mV (0.506 against 0.509 V at fs_hot). The largest current error keeps its size to within 0.07 percentage points (ff_hot, +0.35% on the fixed leg at code 0, against -0.28% on the offset leg at code 15). `build/venv/bin/python -m pytest tests/test_dacs.py` passes (65 tests, 7 s). Each leg's current is now compared with its share of the current measured into the pin, because the mirror's current depends on the pin's level (49.4 to 49.9 uA at 0.74 V from 1.14 V, 50.27 uA at tt in the buffer, from the riref that `signoff sim signoff/beige_driver.toml model_fit --corner tt` fits, 40 s).

## Not run

Mismatch samples of the loop, the loop on an extracted bias_dac (the DAC is a schematic with its wire loads) and start-up with a slow supply ramp were not run. The ac and stab benches of the buffer were not rerun with the 8-element diode and 10 pF.

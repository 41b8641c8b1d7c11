# Bias DAC reference loop

The reference of bias_dac is a local loop. IREF drives the level shifter xls, whose drain current sets the mirror gate through the two-element diode xdio_ref, and the mirror gate sets the current that the reference mirror xmir_ref draws from IREF through its switch and the cascode xcas_ref. The loop has 34.7 to 36.0 dB of gain at 10 Hz at the five corners and two low poles, one at the mirror gate, which carries the gates of every leg (several pF) on a diode of 0.7 uA, and one at IREF, whose only conductance is the cascode's and the source's. Without compensation it keeps 22.6 to 28.9 deg with an ideal source and has a negative margin with a PMOS mirror source and 3 pF or more at the pin (figures below).

A 5 pF cap_cmim (xcomp, 57.7 by 57.7 um) from IREF to the mirror gate compensates it. It acts as a Miller capacitor across the reference mirror, from its gate to its cascoded drain, so the pole at IREF moves up and the one at the mirror gate moves down. The capacitor carries no DC current, so every DC level is unchanged.

## Ports

The mirror gate is brought out of bias_dac as two ports, in the way that csf_core brings out GP and GMP. beige_driver ties them, and the bias_stab deck opens them.

| Port | Node | Devices |
| --- | --- | --- |
| VM | diode side | drain of xls, source of xstart, xdio_ref (drain and gate), bottom plate of xcomp |
| VMG | mirror gates | xmir_ref, xmir_lvl, xmir_vcas and the mirror elements of every leg |

The capacitor sits on the diode side. Opening VM from VMG then breaks every path around the loop, the capacitor's included, and the double injection reads the whole return ratio.

## Sizing

The case that needs the capacitor is the largest source capacitance, 10 pF at the pin. The capacitor was swept at tt and at ss, -40 C, 1.32 V (wcs passives), where the uncompensated loop was weakest. Each figure is the worst over the eight cases of the bias_stab deck, from `signoff sim signoff/beige_driver.toml bias_stab --corner tt` and `signoff sim signoff/beige_driver.toml bias_stab --corner ss_cold --at vdd=1.32`, with the capacitor's side edited in the netlist (about 10 s a run).

| xcomp | Phase margin, tt (deg) | Phase margin, ss, 1.32 V (deg) | Gain margin, tt (dB) | Gain margin, ss, 1.32 V (dB) |
| --- | ---: | ---: | ---: | ---: |
| 2 pF (36.5 um) | 39.2 | 40.5 | 16.6 | 16.1 |
| 3 pF (44.7 um) | 57.1 | 59.1 | 16.2 | 15.8 |
| 5 pF (57.7 um) | 72.6 | 71.4 | 15.9 | 15.5 |
| 8 pF (73 um) | 71.9 | 70.7 | 15.7 | 15.4 |

Below 5 pF the 10 pF source sets the worst case, and above it the ideal source does, whose margin falls slowly as the capacitor grows. Of the values swept, 5 pF is the smallest at which the ideal source is the worst case at both conditions. At the bcs capacitor corner (0.9 times) the 10 pF source is the worst case again, with 70.2 deg. The gain margin, near 15.5 dB for every value, is set by the ideal and 0 pF cases above the unity crossing and hardly depends on the capacitor.

## Reference source in the benches

A real reference is a PMOS mirror with its own output capacitance, and with an ideal source the loop's worst case is never simulated. The bench load therefore holds reference_mirror, a 1:1 PMOS mirror (80 um by 2 um, 16 fingers a side) whose diode takes an ideal 50 uA, with its output capacitance as the parameter cout (3 pF unless set). The command benches (through die_deck), the stab, startup and core_ac decks and the DAC tests all feed IREF from it. The mirror runs from its own supply, vddref, at the deck's VDD, so the supply current of the deck is the macro's alone. The fitted model's idd is read from vdd alone and its riref from the pin current, which is the mirror's supply current less the 50 uA reference. The thd bench's power figure adds the current into the IREF pin (the mirror's supply current less the 50 uA reference) to the supply current, because the system draws it from VDD, as the ideal source did.

With IREF held at 0.74 V from 1.14 V, the mirror keeps its VDS 0.179 V (ss_hot) to 0.249 V (ff_cold) above Vdsat and gives 49.4 to 49.9 uA at every corner and crossing (`build/venv/bin/python -m pytest tests/test_reference_source.py`, 2 s). In the bias_stab deck, IREF sits at 0.489 to 0.742 V, and the headroom is at least 0.347 V (ff, 125 C, 1.14 V).

## The bias_stab deck

The deck holds the bias DAC with its real loads (replica_bias, offset_dac and the extracted core with its samplers). A series voltage source between VM and VMG and a shunt current source into VMG each get their own AC run, from 10 Hz to 10 GHz at 20 points a decade, for each source and code. Each case writes its own pair of files, bias_stab_SOURCE_codeCODE_voltage.dat and _current.dat.

| Source | Connection |
| --- | --- |
| ideal | 50 uA from VDD, the mirror left on 1 TOhm |
| mirror0, mirror3, mirror10 | reference_mirror through 1 ohm with cout at 0, 3 and 10 pF, the ideal source at zero |

Each case runs at bias codes 0 and 15. The post prints the margins and unity crossing of each case and the worst, pm_deg and gm_db, which the rows bias_loop_phase_margin (at least 45 deg) and bias_loop_gain_margin (at least 10 dB) judge. A missing or garbled file, a loop that never crosses unity or a loop with its sign inverted stops the post with an error. The deck also prints iref_v and, for the mirror cases, source_headroom_v (VDS less Vdsat of the mirror's output device).

## Failure without the capacitor

At tt without xcomp the margins are 22.6 deg with the ideal source, 24.2 deg with the mirror alone, -9.2 deg with 3 pF and -21.8 deg with 10 pF at the pin. At the five corners the 3 pF case has -9.2 to -0.5 deg and the 10 pF case -21.8 to -9.0 deg (from the clean and the planted runs of `signoff run build/fault_check.toml --only faults -j 2`, 37 s, where build/fault_check.toml is a scratch copy of the configuration with the bias_stab bench and this fault alone, so that the other faults were not rerun). In the startup deck at tt, IREF then never settles. A limit cycle at 1.56 MHz swings it from 0.147 to 0.737 V, and VBP by 41.7 mV peak to peak (`signoff sim signoff/beige_driver.toml startup --corner tt` with the planted patch applied, 18 s).

## Results

bias_stab and startup at the five corners of the configuration come from `signoff sim signoff/beige_driver.toml bias_stab startup --corner tt,ss_cold,ss_hot,ff_cold,sf_hot -j 2` (39 s). The crossings come from one run of a scratch configuration under build/ that includes signoff/beige_driver.toml and adds each crossing as a corner, `signoff sim build/crossings.toml bias_stab startup --corner ss_cold_high,ss_cold_high_bcs,ff_hot,fs_cold,fs_hot -j 2` (54 s). ss, -40 C, 1.32 V was run with both capacitor corners, because bcs gives the smallest xcomp.

| Condition | Process | VDD (V) | Temp (C) | Passives |
| --- | --- | ---: | ---: | --- |
| ss_cold_high | ss | 1.32 | -40 | wcs |
| ss_cold_high_bcs | ss | 1.32 | -40 | bcs |
| ff_hot | ff | 1.14 | 125 | bcs |
| fs_cold | fs | 1.14 | -40 | wcs |
| fs_hot | fs | 1.14 | 125 | wcs |

| Condition | Phase margin (deg) | Worst case | Gain margin (dB) | Worst case | IREF (V) |
| --- | ---: | --- | ---: | --- | ---: |
| tt | 72.65 | ideal, code 0 | 15.91 | ideal, code 0 | 0.582 |
| ss_cold | 72.55 | ideal, code 0 | 15.90 | ideal, code 0 | 0.505 |
| ss_hot | 73.77 | ideal, code 0 | 16.22 | ideal, code 15 | 0.489 |
| ff_cold | 71.24 | ideal, code 0 | 15.51 | ideal, code 0 | 0.742 |
| sf_hot | 73.14 | ideal, code 0 | 16.05 | ideal, code 0 | 0.559 |
| ss_cold_high | 71.38 | ideal, code 0 | 15.51 | ideal, code 0 | 0.659 |
| ss_cold_high_bcs | 70.21 | mirror10, code 15 | 15.60 | ideal, code 0 | 0.659 |
| ff_hot | 73.31 | ideal, code 0 | 16.11 | ideal, code 0 | 0.577 |
| fs_cold | 72.58 | ideal, code 0 | 15.89 | ideal, code 0 | 0.513 |
| fs_hot | 73.58 | ideal, code 0 | 16.18 | ideal, code 0 | 0.507 |

The unity crossing lies at 8.1 to 14.2 MHz with the ideal source and falls to 1.8 to 3.1 MHz with 10 pF at the pin.

## Start-up and reference step

The startup deck ramps VDD and the reference mirror's supply and reference current together in 1 us at bias code 0, and steps the reference by 1 uA at 8 us. settle_us and idd_ma keep their meaning, because the supply current includes the current into the IREF pin, as it did when an ideal source fed the pin from VDD. Both are read before the step. After the step, VBP must come within a tenth of its step of its final value. The peak-to-peak ripple of VBP and IREF over the last 1 us is printed first, so that a limit cycle shows even when nothing settles.

| Condition | settle_us | idd_ma | iref_settle_us | vbp_step_mv | step_settle_us | Ripple of VBP and IREF (mV) |
| --- | ---: | ---: | ---: | ---: | ---: | --- |
| tt | 0.296 | 5.284 | 3.10 | -1.44 | 0.064 | 0 and 0.0002 |
| ss_cold | 0.023 | 4.590 | 1.98 | -1.25 | 0.055 | 0 and 0 |
| ss_hot | 0.459 | 5.186 | 2.70 | -1.73 | 0.081 | 0 and 0.0009 |
| ff_cold | 0.289 | 5.649 | 3.91 | -1.24 | 0.054 | 0 and 0 |
| sf_hot | 0.542 | 5.587 | 3.31 | -1.71 | 0.080 | 0.0001 and 0.0017 |
| ss_cold_high | 0.035 | 5.070 | 3.17 | -1.25 | 0.052 | 0 and 0 |
| ss_cold_high_bcs | 0.034 | 5.070 | 2.75 | -1.25 | 0.053 | 0 and 0 |
| ff_hot | 0.924 | 5.709 | 3.54 | -1.70 | 0.083 | 0 and 0.0023 |
| fs_cold | 0.316 | 4.762 | 3.05 | -1.25 | 0.054 | 0 and 0 |
| fs_hot | 0.994 | 5.316 | 3.57 | -1.72 | 0.081 | 0.0001 and 0.0018 |

IREF settles slowly after power-up. While vcas is still low, xls is fully on and the mirror gate overshoots. Once the cascodes conduct, the reference mirror then draws far more than the source gives and pulls IREF down to 0.09 to 0.20 V. From there the loop holds the mirror gate at its working level, and IREF climbs only as fast as the diode's 0.7 uA charges the 5 pF, 0.11 to 0.18 V/us, so it settles within 2% 2.0 to 3.9 us after the ramp. The reference cascode sits in triode until IREF has climbed. The supply current settles well before, but later than with the ideal source and no capacitor at the hot corners and crossings (table below). A step taken before IREF settles reads the climb, not the loop, so the step is at 8 us.

The parent commit's figures come from the same configurations run in an export of that commit, `signoff sim build/crossings.toml startup --corner tt,ss_cold,ss_hot,ff_cold,sf_hot,ss_cold_high,ss_cold_high_bcs,ff_hot,fs_cold,fs_hot -j 2` (29 s). idd_ma is 0.3 to 0.7% higher with the mirror because the mirror gives slightly more than 50 uA at the pin's level (50.27 uA at tt), and every leg follows it.

| Condition | settle_us, ideal source, no xcomp | settle_us | idd_ma, ideal source, no xcomp | idd_ma |
| --- | ---: | ---: | ---: | ---: |
| tt | 0.259 | 0.296 | 5.259 | 5.284 |
| ss_cold | 0.059 | 0.023 | 4.576 | 4.590 |
| ss_hot | 0.077 | 0.459 | 5.162 | 5.186 |
| ff_cold | 0.192 | 0.289 | 5.617 | 5.649 |
| sf_hot | 0 | 0.542 | 5.555 | 5.587 |
| ss_cold_high | 0.275 | 0.035 | 5.049 | 5.070 |
| ff_hot | 0.356 | 0.924 | 5.672 | 5.709 |
| fs_cold | 0.513 | 0.316 | 4.743 | 4.762 |
| fs_hot | 0.520 | 0.994 | 5.288 | 5.316 |

## Buffer

The mirror source does not move the buffer. At tt the ac bench trims to the same codes (bias 8, offset 15) and gives 1.9383 GHz and 0.0001 dB of peaking, against 1.9324 GHz and 0.0001 dB on the parent commit with the ideal source (`signoff sim signoff/beige_driver.toml ac --corner tt`, 8 s each). The stab deck keeps 86.28 deg and 12.76 dB at ff_cold, its worst corner (`signoff sim signoff/beige_driver.toml stab --corner tt,ss_cold,ss_hot,ff_cold,sf_hot -j 2`, 9 s).

The DAC's levels and ratios are unchanged. `build/venv/bin/python -m tests.bias_dac_table` (54 s) gives the same IREF, mirror gate and reference VDS as on the parent commit to within 1 mV at every corner and crossing, and the largest current error moves by at most 0.07 percentage points. Each leg's current is now compared with its share of the current measured into the pin, because the mirror's current depends on the pin's level (49.4 to 49.9 uA at 0.74 V from 1.14 V, 50.27 uA at tt in the buffer, from the riref that `signoff sim signoff/beige_driver.toml model_fit --corner tt` fits, 40 s).

## Not run

Mismatch samples of the loop, the loop on an extracted bias_dac (the DAC is a schematic with its wire loads) and start-up with a slow supply ramp were not run.

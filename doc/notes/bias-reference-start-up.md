# Bias reference start-up

The reference loop of bias_dac (design note "Bias DAC reference loop") holds IREF at plevel plus the shifter's VSG and the mirror gate VM where the reference mirror takes its share of the 50 uA. The 10 pF compensation capacitor xcomp sits between IREF and VM, so in operation it holds IREF less VM, from 0.09 V (ss, -40 C) to 0.48 V (ff, 125 C, 1.32 V). After power-up it holds nothing, and a start-up kick charges it while IREF sits far below its level. The kick is off in operation.

## The slow climb

While the supply ramps, plevel (VDD less two PMOS diodes) stays near VSS, so the shifter xls is fully on and IREF sits about 15 mV above VM. vcas is still low, so the reference cascode carries nothing, the source current flows through xls into the eight-element diode, and VM overshoots (0.44 V at ff, 125 C, 1.32 V, against 0.25 V in operation). Once the cascodes conduct, the reference mirror at this gate draws more than the source gives and pulls IREF down to 0.24 V, and VM falls to its level.

IREF must then climb to its level while VM stays where it is, so xcomp must gain up to 0.48 V. The shifter is off during the climb, and the only current that charges xcomp is the diode's own 2.9 uA, which leaves the VM side of the capacitor while the source feeds the IREF side. That is 0.29 V/us, and IREF climbed at about 0.25 V/us. At ff, 125 C, 1.32 V with wcs passives the supply current came within 2% only 2.02 us after the ramp, and 2.12 us with an ideal source and 10 pF to ground at the pin (bcs passives), over the 2 us of the start-up row. During the climb the reference mirror also gets less than the source gives, so the supply current sits about 4% low (5.92 against 6.15 mA at 1.4 us, ff, 125 C, 1.32 V).

## The kick

| Device | Size | Connection | Reason |
| --- | --- | --- | --- |
| xsense | PMOS 28u/1u, 2 fingers | source and well IREF, gate plevel, drain sense | two of the shifter's four fingers, at its current density |
| xcas_sense, xsw_sense, xmir_sense | 1 element with its cascode and switch | sense to VSS, gate VMG | one element of the reference, at the reference's VDS |
| xkick_up | PMOS 2u/0.5u | VDD to kick, gate pbias | an eighth of the vcas diode, 0.37 to 0.43 uA in operation |
| xkick_dn | NMOS 4u/0.5u | kick to VSS, gate sense | holds kick within 1 mV of VSS with sense at IREF |
| xpull_sw, xpull | NMOS 0.5u/0.13u over NMOS 5u/1u | VM to VSS, gates kick and VMG | the W/L of 40 elements, drawn from VM |
| xpush_sw, xpush_n | NMOS 0.5u/0.13u over NMOS 15u/1u | push_g to VSS, gates kick and VMG | the W/L of 120 elements |
| xpush_dio, xpush | PMOS 4u/0.5u, 1:1 | VDD to IREF | feeds the 120 elements' current into IREF |

xsense compares IREF with plevel, as the shifter does. In operation the shifter carries 1.45 uA (ff, 125 C, 1.32 V, where xstart takes the rest of the diode's current) to 2.94 uA (ss, -40 C), from scratch operating points, so xsense could carry two to four times the element under it. Sense then sits at IREF and xkick_dn holds kick low. Once the shifter's current has fallen to a half or a quarter, which in weak inversion is about 30 to 40 mV of IREF below its level, xsense carries less than the element, sense falls, and xkick_up pulls kick to VDD. The sense element is one of the 140 over which the reference takes IREF, so the reference mirror has 131 elements in place of 132.

With kick high, xpull draws current from VM, which reaches it from IREF through xcomp, and xpush feeds three times that current into IREF. At ff, 125 C, 1.32 V the kick is on for 0.28 us in all, in bursts between 0.87 and 1.30 us after the start of the ramp. It draws 14.9 uA on average (22 uA at most) and feeds 52 uA (80 uA at most), and moves 4.2 pC through xcomp. The supply current peaks at 10.2 mA. At ss, -40 C it is on for 0.085 us.

Both kick currents follow the mirror gate, so they scale with the reference over process and temperature and fall as VM falls. The push is three times the pull because the 50 uA source must charge the 10 pF at the pin as well as xcomp. Without it VM falls during the kick, and because plevel hangs from mirror elements at VMG, plevel rises and the threshold rises with it. Each sink sits under a short switch at its drain. The kit's NMOS at VGS = 0 leaks tens of nA per um at ff, 125 C (1u/0.5u, VDS = 1 V: 40 nA), so no sink is switched at its gate.

## Off in operation

`build/venv/bin/python -m tests.bias_dac_table` (1 min 43 s) now also prints the kick's operating point at every corner and crossing, with the worst over bias codes 0 to 15 and outputs moved by ±0.1 V. tests/test_dacs.py judges it at tt, ss_cold and ff, 125 C, 1.14 V (kick under 5 mV, the two currents together under 20 nA, the sense element within 1% of a reference element) and passes (71 tests, 10 s).

| Condition | kick (mV) | From VM (nA) | Into IREF (nA) | Sense element against a reference element (%) |
| --- | ---: | ---: | ---: | ---: |
| tt | 0.454 | 0.005 | 0.024 | -0.016 |
| ss_cold | 0.850 | 0.000 | 0.000 | -0.014 |
| ss_hot | 0.976 | 0.036 | 0.496 | -0.026 |
| ff_cold | 0.220 | 0.001 | 0.006 | -0.012 |
| sf_hot | 0.690 | 0.111 | 2.685 | -0.023 |
| ff_hot | 0.527 | 1.339 | 7.025 | -0.026 |
| fs_hot | 0.662 | 0.653 | 2.006 | -0.027 |
| fs_cold | 0.474 | 0.000 | 0.001 | -0.014 |
| ss_bcs_cold, ss_bcs_hot | as ss_cold, ss_hot | | | |
| ss_cold_high (both passives) | 0.351 | 0.000 | 0.000 | -0.010 |
| ff_hot_high (both passives) | 0.399 | 1.335 | 7.287 | -0.035 |
| fs_hot_high (both passives) | 0.440 | 0.650 | 2.132 | -0.025 |

The largest leak, 7.3 nA into IREF, is 0.015% of the reference. IBIAS, IOFS, IREF, the mirror gate and the reference VDS print the same as on the parent revision at every condition of the parent's table, and the largest leg current error moves by at most 0.01 percentage points (ff_hot +0.36% against +0.35%, ss_hot -0.48% against -0.49%). IBIAS at tt, code 8 is 60.367 uA on both. The parent's figures come from its own files (`git archive` of the parent into build/, then the same command, 61 s).

## Start-up figures

The startup deck starts five times at each corner: the nominal start with the reference step at 8 us, the reference arriving 4 us after the supply, an ideal 50 uA source with 10 pF to ground in place of the mirror, and both sources again at 1.32 V and 125 C (the deck's own `vdd_high` and `temp_hot`) at the corner's process and passives. ff_cold therefore covers ff, 125 C, 1.32 V with bcs passives in every CI run. The late start counts from the end of the reference's ramp (5 us), the others from the end of the supply ramp. settle_us is the worst of the five, and idd_ma is the nominal start's current before the step.

The five corners come from `signoff sim signoff/beige_driver.toml startup --corner tt,ss_cold,ss_hot,ff_cold,sf_hot -j 2` (2 min 5 s, about 50 s a corner). The crossings come from `make crossings` (3 min 46 s), which writes build/crossings.toml from beige/crossings.py and runs startup and bias_stab at each crossing. Its 1.32 V, 125 C conditions run the same deck, so their nominal and hot starts coincide.

| Condition | Nominal (us) | Late (us) | Ideal (us) | 1.32 V, 125 C (us) | 1.32 V, 125 C, ideal (us) | settle_us |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | 0.319 | 0.444 | 0.444 | 0.451 | 0.825 | 0.825 |
| ss_cold | 0.098 | 0.247 | 0.230 | 0.670 | 0.728 | 0.728 |
| ss_hot | 0.285 | 0.296 | 0.284 | 0.670 | 0.728 | 0.728 |
| ff_cold | 0.303 | 0.329 | 0.367 | 0.399 | 0.592 | 0.592 |
| sf_hot | 0.548 | 0.647 | 0.618 | 0.520 | 0.671 | 0.671 |
| ss_cold_high | 0.435 | 0.348 | 0.411 | 0.670 | 0.728 | 0.728 |
| ss_cold_high_bcs | 0.396 | 0.340 | 0.316 | 0.549 | 0.612 | 0.612 |
| ff_hot | 0.593 | 0.722 | 0.681 | 0.399 | 0.592 | 0.722 |
| fs_cold | 0.210 | 0.265 | 0.165 | 0.418 | 0.549 | 0.549 |
| fs_hot | 0.603 | 0.682 | 0.682 | 0.418 | 0.549 | 0.682 |
| ff_hot_high | 0.416 | 0.470 | 0.553 | 0.416 | 0.553 | 0.553 |
| ff_hot_high_bcs | 0.399 | 0.710 | 0.592 | 0.399 | 0.592 | 0.710 |
| fs_hot_high | 0.418 | 0.485 | 0.549 | 0.418 | 0.549 | 0.549 |
| fs_hot_high_bcs | 0.535 | 0.754 | 0.770 | 0.535 | 0.770 | 0.770 |

Before the kick the same conditions read 2.023 us (ff_hot_high), 1.798 us (ff_hot_high_bcs), 1.738 us (fs_hot_high) and 1.511 us (fs_hot_high_bcs) from the mirror, and 2.124 us from the ideal source with 10 pF to ground at ff_hot_high_bcs. idd_ma moves by at most 0.001 mA (tt 5.2855 against 5.2851, ff_hot_high 6.1463 against 6.1453 mA). Over the fourteen conditions every start ends within 0.68% of its pair (the ideal source gives 50 uA where the mirror gives about 50.4 uA), the step moves VBP by -1.24 to -1.73 mV and settles within a tenth of that in 0.28 to 0.53 us, and the ripple of VBP and IREF over the last 1 us is at most 0.0008 and 0.0063 mV.

Four mismatch samples at ff_cold (`signoff sim signoff/beige_driver.toml startup --corner ff_cold --samples 4 -j 2`, 2 min 18 s) read settle_us 0.454 to 0.670 us, and their starts end within 0.86% of each other.

With 100 us supply and reference ramps (ff, -40 C, 1.32 V and ff, 125 C, 1.32 V, scratch decks) the kick never fires and the supply current ends at the operating point of the 1 us ramp to 0.1 uA. With 0 and 3 pF at the pin in place of 10 pF (ff_cold, ff_hot_high, tt, ss_cold, scratch decks of the nominal start) the start settles in at most 0.51 us, and the ripple of IREF after the step is at most 0.0028 mV.

## The reference loop

bias_stab at the five corners and every crossing of make crossings (`signoff sim build/crossings.toml bias_stab` over the fourteen conditions, 50 s) keeps every margin at or above the parent's. xsense adds its gate from plevel to IREF and the kick's sinks about 20 um² of gate to the mirror gate, and the first raises the margin with 10 pF at the pin, where the parent was lowest (ss_cold_high_bcs, mirror10, code 15: 74.71 against 67.93 deg, and 75.85 deg with xsense alone).

| Condition | Phase margin (deg) | Parent (deg) | Gain margin (dB) | Parent (dB) |
| --- | ---: | ---: | ---: | ---: |
| tt | 76.05 | 74.47 | 16.40 | 16.13 |
| ss_cold | 76.82 | 76.22 | 16.41 | 16.14 |
| ss_hot | 77.79 | 76.20 | 16.74 | 16.48 |
| ff_cold | 74.58 | 74.06 | 15.99 | 15.71 |
| sf_hot | 77.21 | 76.77 | 16.68 | 16.41 |
| ss_cold_high | 74.66 | 74.21 | 16.02 | 15.74 |
| ss_cold_high_bcs | 74.71 | 67.93 | 16.08 | 15.79 |
| ff_hot | 78.68 | 75.07 | 17.32 | 17.05 |
| fs_cold | 76.18 | 75.74 | 16.40 | 16.13 |
| fs_hot | 78.32 | 77.91 | 17.12 | 16.86 |
| ff_hot_high | 77.39 | 76.86 | 17.04 | 16.77 |
| ff_hot_high_bcs | 77.71 | 77.15 | 17.09 | 16.82 |
| fs_hot_high | 77.12 | 76.65 | 16.83 | 16.56 |
| fs_hot_high_bcs | 77.46 | 76.96 | 16.89 | 16.61 |

The kick closes a loop of its own only while it fires, so its stability runs are transient ones: the five starts at every corner and crossing, from the mirror and from the ideal source, and the nominal start with 0 and 3 pF at the pin. Every one settles, the starts of a condition end within 0.68% of each other, no ripple is left after the step, and in the scratch runs of the same circuit the kick node stays under 2.5 mV once the start is over. With the kick off, bias_stab above is the reference loop's run with every source impedance of the pin.

## Checks of the startup and bias_stab posts

The startup post compares the starts in pairs (late and ideal against nominal, ideal against mirror at 1.32 V and 125 C) over the last 0.2 us before the step or the record's end, and fails when supply current, IREF or VBP differ by more than 2%. At the step, VBP must fall by at least 0.4 mV (a 2% current step moves a diode's gate by at least 2% of n·Ut) and the supply current must rise by at least 1%. VBP must settle within a tenth of its step before the last 1 us of the record, over which the ripple of VBP and of IREF must stay under a tenth of each one's step. Every failure is printed in one error, after the figures.

The bias_stab post fails on a phase margin above 180 deg, which the shared margin code now rejects for every loop, and on a reference loop whose phase does not reach -180 deg within the sweep. The core stab bench still passes at tt (`signoff sim signoff/beige_driver.toml stab --corner tt`, 87.66 deg and 14.94 dB, 7 s).

tests/test_post.py holds the posts' tests (53 tests, 15 s). The real records are this revision's tt runs, decimated, in tests/cases/startup_tt and tests/cases/bias_stab_tt. The held state (supply current at 60%, VBP 80 mV high and IREF at 0.25 V from 1.2 us), the limit cycle (10 mV peak to peak at 1.6 MHz on IREF) and the step that never reaches VBP are made from the real nominal record in the tests and fail, and so does the inverted loop with |T| = 1e4 and poles at 1 Hz, 1 Hz and 1 MHz.

## Fault

tests/faults/start_up_kick.patch puts the gate of xkick_up on VDD, so the kick never fires. With it settle_us reads 2.10 us at ff_cold and 2.05 us at sf_hot (the ideal source at 1.32 V and 125 C) and 1.95 us at tt. The locked start-up row (2 us) would catch it by a few percent only, so the fault is aimed at the project's own row startup_whole_range, which holds every start of the deck to 1.5 us at every corner and misses by 0.45 us at tt (`signoff run build/fault_check.toml --only faults -j 1`, 7 min 24 s, a scratch configuration with the limits, sf_hot, the startup bench and this fault alone). tests/faults/bias_loop_compensation.patch was made again from the new netlist, and every patch in tests/faults applies (`git apply --check`).

## Failures met

Kicks whose pull from VM outweighed their push into IREF (a pull alone, or a push through a PMOS mirror that turned off slowly) let VM fall by up to 68 mV at ff, -40 C. plevel, which hangs from elements at the mirror gate, rose by up to 0.27 V, IREF overshot to 0.84 to 1.24 V before the kick stopped, and the loop then pulled it far below its level again. At ff_cold that became a relaxation oscillation with a period of 0.45 to 0.7 us and a supply current swinging between 1.5 and 17 mA. A push of three times the pull, both from sinks at the mirror gate, holds VM during the kick and fixed it.

Sinks switched at their gates leaked. A sink of 25 fingers of 1u/0.5u with its gate at 0.7 mV drew 1.06 uA at ff, 125 C, 1.32 V, which put the push mirror's gate 0.26 V below VDD and fed 2.2 uA into IREF, and the supply current ended 2.7% high. The sinks now hang from the mirror gate under short switches at their drains.

An uncascoded sense element, its drain near IREF, carried 0.43 uA against 0.359 uA for a reference element at ff_cold, and the supply current ended 0.12% low. It now has the reference's cascode and switch.

ngspice restores the corner's temperature at each reset, and a vector that held the hot temperature was lost once the next run's plot was current, so the last start ran at 27 C. The temperature and supply are now kept in shell variables and set after each reset. Current sources take no td, so the late reference carries its delay in every PWL point.

The ideal source with 10 pF at the pin of the design review ("Review of the compensated bias reference and the model fitted in the clocked load", G1) is reproduced only with the capacitor to ground (2.124 us at ff_hot_high_bcs). With the capacitor to the reference supply, which ramps with VDD, the same start read 1.795 us, so the deck uses ground.

## Not run

Mismatch samples at corners other than ff_cold, the kick on an extracted bias_dac and supply ramps other than 1 us and 100 us were not run.

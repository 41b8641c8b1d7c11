Design review
=============

The plan was reviewed once before design work (R1 to R11), and a second reading of the plan and the specification added S1 and S2. Each finding names the failing case, its severity, what was done, and the test or run that covers it. The column "ran" says whether that test or run was executed in the first-cut runs, where the figures came from.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Ran
   * - R1
     - An offset current into D2 moves M1 and M2 together and the step nearly cancels.
     - serious
     - offset_dac steers between the two M12 diode nodes (NP, NN), which move only M1's current.
     - ``tests/test_bench.py::test_offset_step`` (code 0 to 31 at tt: step 0.75 mV within 20%, monotonic, falling with code), then the offset row.
     - yes
   * - R2
     - X's peak at ss_cold, 1.14 V and code 15 drives M5 into triode.
     - serious
     - M1 at 400 um (gm/ID near 19 at ss_cold), M5A at 300 um and M2 at 300 um with L = 0.3 um, its VGS checked against OUT's trough. A longer M2 (L = 0.5 um) lifted OUT by only 8 mV and cost bandwidth, so it was not kept.
     - ``make op CORNER=ss_cold`` prints each device's VDS minus Vdsat, and the thd rows at ss_cold and ss_hot.
     - yes
   * - R3
     - Three internal poles of similar size around the current loop give little phase margin and several dB of peaking.
     - serious
     - K = 1.5, faster D2 (M3 and M7 at L = 0.13 um, M7's bulk at VDD), M12 and M5B at L = 0.13 um, M1's current split into M5A and M5B.
     - stab and ac rows at every corner.
     - yes
   * - R4
     - Double injection at the wrong node, stale values between codes, and the hold state not checked.
     - serious
     - The stab bench opens the positive half between the M4 diode (G) and the M9 and M14 gates (GM), sweeps to 200 GHz, and writes each code and switch state to its own file, which the margin script reads, failing on any missing file.
     - stab rows; ``tests/test_post.py`` (known loop, worst case in both orders, missing and garbled files).
     - yes
   * - R5
     - The trim correction scales with 1/gm1 while the threshold part of the offset does not.
     - serious
     - A resistor-drop correction was tried and made the drift worse, because most of the offset is mirror mismatch that scales with 1/gm too (design note "Offset trim through a gate resistor made the drift worse"). The DAC stays on the M12 nodes. The offset bench prints each sample's correction and its offset at -40, 27 and 125 C.
     - offset row, 30 samples.
     - yes
   * - R6
     - Switch noise read at OUT is too low, and M12 and M14 noise is multiplied by the M12:M5B ratio.
     - serious
     - Noise is read across the two sampling capacitors, M12:M5B is 1:1.
     - noise row at every corner, OUT noise and the five largest contributors printed beside it (at ss_hot: M2 10% and M1 9.4% on each side, then each switch 7.3%).
     - yes
   * - R7
     - The plain NMOS switch is nearly off at the output peak at ss_cold.
     - moderate
     - Kept as the specification states. The ac bench prints the track bandwidth at the output peak and the thd bench the held-sample THD, as recorded figures.
     - ac and thd benches.
     - yes
   * - R8
     - Sampling inside the switch kickback.
     - moderate
     - OUT is sampled 20 ps before the switch gate starts to fall, found from the gate waveform of the same run.
     - ``tests/test_measure.py`` (edge detection), and ``python3 -m beige.bench thd --lead 30e-12`` against the 20 ps default: 0.17 dB at tt (-63.37 to -63.20 dBc) but 0.83 dB at ss_cold (-58.58 to -57.74 dBc), so at ss_cold OUT is still settling from the start of the track phase. Still open, listed in signoff/pending.
     - yes
   * - R9
     - A negative settle time, a clocked supply current, and negative peaking.
     - moderate
     - settle_us counts from the ramp end and is never negative, the switches are static in the start-up deck, and peaking includes 10 MHz so it is never below zero.
     - ``tests/test_measure.py``, ``tests/test_post.py``; startup rows.
     - yes
   * - R10
     - A trim that stops at a rail code says nothing.
     - moderate
     - The trim prints both codes, and a line starting "trim:" with the residual when the two codes that the search ends on do not lie on either side of the target and the residual is above the tolerance (about half a code step), saying "at a rail" at code 0 or 15.
     - ``tests/test_bench.py::test_trim_rail`` (targets out of reach above and below, extracted core), and the search on stand-in ratios in ``test_bias_search_*`` (rails in and out of tolerance, a falling ratio, both neighbours).
     - yes
   * - R11
     - The CPU table left out runs.
     - moderate
     - Trim by binary search, THD started from the operating point, switches static in start-up. With the extracted core the thd bench takes about 31 minutes a corner (design note "Run time with the extracted core"). The model-moving fault is aimed at the offset step, a short DC figure, but the model bench also repeats the clocked transistor run to compare the model's THD, so the fault costs a whole model bench (about 40 minutes on one core). CI time is listed as open.
     - Bench times recorded from the CI run.
     - yes
   * - S1
     - A slow-NMOS, fast-PMOS die lowers OUT, and no corner or trim covers it.
     - moderate
     - Confirmed in part: at sf, 125 C and 1.14 V, OUT falls to 0.286 V and M9 keeps only 0.089 V above Vdsat at code 15, but the trimmed THD there is -57.3 dBc. The corner sf_hot is added to the project's configuration so that every row is checked there.
     - every row at sf_hot in each sign-off run.
     - yes
   * - S2
     - The drift of the 1/gm1 correction is 33 to 49%, so the 1.8 mV sigma bound is too loose.
     - serious
     - Confirmed in kind: the untrimmed sigma is 2.4 mV and the 125 C sigma after trim 0.77 mV, so the worst of the fixed 30 samples (1.73 mV) passes with little margin while the population does not clearly do so. A resistor-drop correction was tried and was worse. Still open.
     - offset row (30 samples); listed in signoff/pending.
     - yes

Review of the first cut
-----------------------

The first cut on transistors was read as netlists, benches and waveforms, with a few schematic runs at five corners. Its findings C1 to C9 are below, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Ran
   * - C1
     - Each bench trimmed its die at the corner's own temperature and supply instead of the tester's 27 C and 1.2 V.
     - serious
     - The die is moved to 27 C and 1.2 V in its own session (temperature, supply, clock levels and code pins), trimmed, and moved back to the corner before it is measured. The trim prints the conditions it ran at.
     - ``tests/test_bench.py::test_trim_runs_at_tester_conditions`` (an ss_cold die against the same die at ss, 27 C and 1.2 V: equal codes, ratio and residual).
     - yes
   * - C2
     - The bias code had no authority over the 1 GHz to 10 MHz gain ratio, so the typical die trimmed to code 1 and slow dies railed at 15.
     - serious
     - With the mirror headroom of C3 the ratio rose with the code at tt, ss, ff and sf (design note "Bias trim ratio is flat and not monotonic"). With the samplers in hold during the bias search (D1) it rises at fs too, and the process corners trim to ss 13, fs 9, tt 8, sf 7 and ff 4 on the extracted core.
     - ``test_trim_reaches_the_typical_codes`` (extracted and schematic) and ``test_every_process_trims_inside_the_range`` at tt, ss, ff, sf and fs pass; ``python3 -m beige.bench ratios --extracted --corner tt --process P``.
     - yes
   * - C3
     - M4 and M8 had no headroom, so at ss_hot the loops added distortion.
     - serious
     - M4, M9 and M14 at L = 0.13 um lift G by about 85 mV, M8 is twice as wide at L = 0.13 um, the VBNC and VCASP diodes were resized (design note "Wide-swing mirror without headroom"). M4 keeps at least 70 mV and M8 41 mV over every corner at codes 0 and 15.
     - ``make optable`` (doc/operating_point.md); thd with the loops closed and held at tt, ss_hot and sf_hot, recorded in that note: the closed loops are better at all three.
     - yes
   * - C4
     - THD and gain margin were too thin to survive extraction.
     - moderate
     - The schematic read -70.1, -60.9 and -63.2 dBc at tt, ss_hot and sf_hot with held trim codes, and a gain margin of at least 11.0 dB, before drawing. On the extracted core every locked row but model_thd is met: the worst THD is -58.6 dBc (ss_cold), the gain margin 12.2 dB (ff_cold) and the bandwidth 1.80 GHz (ss_hot).
     - Every row of ``signoff run signoff/beige_driver.toml`` on the extracted csf_core.
     - yes
   * - C5
     - ``pip install`` into a distribution's own Python fails (externally managed environment).
     - moderate
     - ``make setup`` makes build/venv with ``python3 -m venv`` and installs requirements.txt there. Every target and every sign-off bench runs that interpreter.
     - .ci/run on a clean clone with an empty HOME and only the system Python on PATH.
     - yes
   * - C6
     - Two decks named the standard cells by an absolute kit path.
     - moderate
     - The decks include no kit file. signoff supplies the kit cell that a deck instantiates, and the command benches take the kit from PDK_ROOT.
     - ``signoff sim signoff/beige_driver.toml startup`` and ``stab``, and every sign-off run.
     - yes
   * - C7
     - The operating-point document named the wrong codes and showed one corner.
     - minor
     - doc/operating_point.md shows every corner at bias codes 0 and 15 and names the command that wrote it.
     - ``make optable``.
     - yes
   * - C8
     - The crossings that the specification's ranges allow were not run.
     - moderate
     - Run once at ff with 125 C and 1.14 V, ss with best-case passives at -40 C, ff with worst-case passives at -40 C and 1.32 V, and fs at 1.14 V and -40 C and 125 C. Every row held there, so no corner was added. See the crossing table below.
     - ``python3 -m beige.bench ac --corner C --process P --passives X --temp T --vdd V``, and stab and startup through ``signoff sim`` on a scratch copy of the configuration with those corners.
     - yes
   * - C9
     - The offset row held on 30 fixed samples with little margin, and the yield of the population was unknown.
     - moderate
     - ``make mismatch`` runs the offset bench on 200 fixed-seed samples at tt. See the mismatch table below.
     - ``make mismatch`` (outside CI).
     - yes

Crossings
---------

Schematic runs, each die trimmed at 27 C and 1.2 V on its own process and passives.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bias code
     - Bandwidth (GHz)
     - Peaking (dB)
     - Phase margin (deg)
     - Gain margin (dB)
     - Start-up current (mA)
   * - ff, 125 C, 1.14 V, bcs
     - 0
     - 1.75
     - 0.0002
     - 112.9
     - 12.5
     - 5.87
   * - ss, -40 C, 1.14 V, bcs
     - 1
     - 1.90
     - 0.0001
     - 110.8
     - 12.6
     - 3.60
   * - ff, -40 C, 1.32 V, wcs
     - 12
     - 2.86
     - 0.0001
     - 105.7
     - 11.0
     - 5.54
   * - fs, -40 C, 1.14 V, typ
     - 1
     - 1.89
     - 0.0001
     - 104.6
     - 12.6
     - 3.95
   * - fs, 125 C, 1.14 V, typ
     - 1
     - 1.62
     - 0.0002
     - 105.3
     - 12.8
     - 5.01

The trim follows the capacitor corner more than the transistors: an ss die with best-case capacitors trims to code 1 and an ff die with worst-case capacitors to code 12.

Review of the drawn core and the model
--------------------------------------

The landing with csf_core drawn and extracted, the behavioural model and the datasheet was read and run again on conditions and mismatch seeds that the project does not use. Its findings D1 to D10 are below. D8 belongs to the later model work and says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Ran
   * - D1
     - The bias search read the 1 pF sampling capacitors more than the transistors, so an ss die with best-case passives trimmed to code 2 and failed THD at -40 C and 1.14 V.
     - serious
     - The samplers are held open during the bias search, and the target and tolerance were measured again on each netlist (design note "Bias trim that read the sampling capacitor"). The ss die takes code 13 with best-case and with worst-case passives.
     - ``test_slow_die_trims_alike_with_either_capacitor_corner`` and ``test_every_process_trims_inside_the_range``; trimmed thd on the extracted core at ss with bcs passives, 1.14 V: -62.87 dBc at -40 C and -62.48 dBc at 125 C (crossing table below).
     - yes
   * - D2
     - The offset row fails on held-out seeds, and on the project's own seeds once the extracted core has one mismatch draw a device.
     - serious
     - The shares of each device were found first (design note "Offset shares"). The drift after the 27 C trim came from M1, M5B, M3 and M12 at L = 0.13 um and from M2, so M1 went to L = 0.2 um and M5B, M12 and M3 to L = 0.3 um at the same current density, and the offset DAC's unit was raised to keep the trim step at 0.753 mV (design note "Offset drift after the 27 C trim").
     - ``make mismatch SAMPLES=200``: schematic sigma after trim 0.309, 0.201 and 0.433 mV at -40, 27 and 125 C, none of 200 over 2 mV (worst 1.375 mV); the merged extracted core 0.307, 0.220 and 0.479 mV, none of 200 over 2 mV (worst 1.337 mV); the offset row in CI 0.968 mV.
     - yes
   * - D3
     - Mismatch moves the bias code nearly as much as process, and a slow die trimmed low loses THD.
     - moderate
     - With the switches open, 60 ss dies trim to codes 11 to 15 (sigma 0.95 codes). The first bias DAC left the code-11 die only 0.87 dB inside the limit, so the bias unit and the fixed leg were changed to 13 units of 8 elements (design note "Bias range for slow dies over mismatch").
     - ``signoff sim signoff/beige_driver.toml offset --corner ss_cold --samples 60``, then ``python3 -m beige.bench thd --extracted --corner ss_cold --codes 11 16``: -59.28 dBc (ss_hot -60.27 dBc).
     - yes
   * - D4
     - The datasheet's maximum input of 1.2 Vppd takes M9 out of saturation.
     - moderate
     - The maximum input is 0.68 Vppd, the largest amplitude at which every core device of the positive half stays saturated at the five sign-off corners over each process's trimmed code window (quasi-static points, schematic). M9 at the OUT trough at sf_hot, code 10, sets it (4.7 mV left at 0.17 V a side, -3.2 mV at 0.18 V). At the ff, 125 C, 1.14 V crossing M4 is below Vdsat already at 0.6 Vppd (E2).
     - ``python3 -m beige.optable --amplitude 0.17 --corners tt,ss_cold,ss_hot,ff_cold,sf_hot``; transistor thd at 0.17 V a side on the extracted core (``python3 -m beige.bench thd --extracted --amplitude 0.17``): -59.40, -56.69 and -59.11 dBc at ss_cold, ss_hot and sf_hot.
     - yes
   * - D5
     - M8 was out of saturation at fast NMOS and 125 C, a crossing that the configuration does not hold.
     - moderate
     - VBNC is 1.5 times a replica of G, so it follows G over temperature (design note "VBNC that tracks G"). M4 and M8 stay saturated at every corner and crossing, with little margin at ff, 125 C, where the slack that they share is small. That remainder is listed in signoff/pending as mirror_slack_hot.
     - ``make optable`` (doc/operating_point.md, now with ff_hot, fs_hot and fs_cold); thd with the loops closed and held at ff, 125 C, 1.14 V: -66.24 against -66.17 dBc.
     - yes
   * - D6
     - Schematic runs trimmed against the extracted core's target, so the schematic typical die took code 4.
     - moderate
     - Each netlist has its own target, chosen from whether csf_core is the schematic's hierarchy or a flat extraction.
     - ``test_trim_reaches_the_typical_codes[schematic]``: bias code 8.
     - yes
   * - D7
     - CI took about 90 minutes, because each finger of the extracted core was its own instance.
     - serious
     - ``python3 -m beige.merge`` merges the parallel fingers with m in every build (design note "Run time with the extracted core"). The model bench is split into model_fit, which the offset-step fault reruns, and model, the clocked comparison.
     - ac and thd at tt on both netlists: 2.0192 GHz on both, -68.250 dBc on both; the CI run's time is in the README.
     - yes
   * - D8
     - The model's THD has no frequency dependence and is optimistic away from tt.
     - moderate
     - The model's outputs drive the bench's load through an output stage, and the pole pairs are fitted without the load. The stage is now a resistance and a linear recovery node from each pin's impedance, and three nonlinear recovery nodes fitted in a closed loop to the transistors' clocked records at 97.66, 355.5 and 496.1 MHz (F2). At 97.66 MHz the model is 0.55, 2.62, 0.68, 1.21 and 0.06 dB from the transistors at tt, ss_cold, ss_hot, ff_cold and sf_hot (97.66 MHz is one of the fit's bins). Over frequency it follows tt within 1 dB from 19.5 to 496.1 MHz, and misses 2 dB above 250 MHz at ss_cold, ss_hot and ff_cold and at 355.5 MHz at sf_hot, by up to 5.0 dB (optimistic). The attempts are in the design note "Behavioural model against the extracted transistors"; the datasheet draws the transistor points beside the model's curves and names every point more than 2 dB apart. Listed in signoff/pending as model_corners and model_frequency.
     - ``make model`` (every corner, extracted core), then the model's sweeps (``python -m beige.datasheet --measure model``) against the records of ``make thd-frequency``; the model_thd row in every sign-off run.
     - yes
   * - D9
     - The stab deck's switch-off runs had no DC path at the hold nodes.
     - minor
     - The deck ties each hold node to its output through 1 GOhm, part of the testbench load (design note "Hold nodes in the stab testbench"). At ss_cold the runs reached their operating point without the fallback before and after, with the same margins to the printed digit.
     - ``signoff sim signoff/beige_driver.toml stab --corner ss_cold``.
     - yes
   * - D10
     - THD falls apart above 100 MHz, and no document shows it.
     - serious
     - On an intermediate circuit (the wider M1 and M2, M2 at L = 0.25 um and 25% more core current) the -56 dBc crossing moved from about 350 to 423 MHz at tt, from 310 to 340 MHz at ss_cold and from 306 to 347 MHz at sf_hot, with ss_hot and ff_cold under -56 dBc up to 496 MHz. That circuit failed the model row and was not kept. The final circuit crosses near 267 MHz at tt, 222 at ss_cold, 166 at ss_hot, 274 at ff_cold and 282 at sf_hot (``make thd-frequency`` on the circuit with the compensated bias reference and its PMOS mirror source, 23 min at three jobs), below the previous circuit, because its wider followers run at the landed current. What sets the crossing is the recovery of OUT from the sampler's charge step in each track phase, a step that grows as 2A sin(pi f / fs), so M2's speed and current set it. At ss_hot and 175.8 MHz a fixed 40 ohm in place of the switch takes THD at OUT from -55.46 to -66.38 dBc, the 50 ohm source at 1 mOhm moves it by 0.2 dB, and holding the loops gains 7 dB at OUT while X loses 9.6 dB: the step's distortion reaches X through the current loops (design note "THD of -62 dBc at the slow corners", section "The track-start step"). -56 dBc up to 496 MHz is not reached, and is listed in signoff/pending as thd_frequency.
     - ``make thd-frequency`` (``python3 -m beige.sweep``, bins 5, 25, 45, 65, 91 and 127 at every corner, extracted core, trimmed), on the intermediate and the final circuit; table in the README.
     - yes

Crossings on the extracted core
-------------------------------

Each die is trimmed at 27 C and 1.2 V on its own process and passives, then moved to the crossing: ``python3 -m beige.bench thd --extracted --corner C --process P --passives X --temp T --vdd V``, and ``ac`` with the same options. The stab and startup decks need no trim (stab runs codes 0 and 15, startup code 0); they were run on the merged extracted core as ``signoff sim signoff/beige_driver.toml stab --corner ff_cold`` writes them, with the header's process, passives, temperature and supply changed by a scratch script, and read by ``python -m beige.post``. Circuit of this revision; phase and gain margins are the worse of codes 0 and 15, switches on and off.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bias code
     - THD (dBc)
     - Bandwidth (GHz)
     - Peaking (dB)
     - Phase margin (deg)
     - Gain margin (dB)
     - Start-up (us)
     - Start-up current (mA)
   * - ss, -40 C, 1.14 V, bcs
     - 10
     - -69.09
     - 2.19
     - 0.0001
     - 97.8
     - 18.1
     - 0.06
     - 4.58
   * - ss, 125 C, 1.14 V, bcs
     - 10
     - -61.89
     - 1.68
     - 0.0002
     - 90.5
     - 17.6
     - 0.08
     - 5.16
   * - fs, -40 C, 1.14 V, typ
     - 9
     - -69.90
     - 2.12
     - 0.0001
     - 89.0
     - 16.2
     - 0.51
     - 4.74
   * - fs, 125 C, 1.14 V, typ
     - 9
     - -63.08
     - 1.64
     - 0.0002
     - 80.2
     - 15.7
     - 0.52
     - 5.29
   * - ff, 125 C, 1.14 V, bcs
     - 6
     - -65.52
     - 1.59
     - 0.0002
     - 80.7
     - 14.4
     - 0.36
     - 5.67
   * - ff, -40 C, 1.32 V, wcs
     - 6
     - -70.22
     - 2.15
     - 0.47
     - 83.9
     - 12.3
     - 0.19
     - 5.62

Every crossing meets the thd row with at least 5.9 dB to spare, and the bandwidth (at least 1.59 GHz), peaking (at most 0.47 dB), loop margins (at least 80.2 deg and 12.3 dB) and start-up rows (at most 0.52 us, at least 4.58 mA) with margin. ss at 125 C with best-case passives misses the stretch row (-61.89 dBc) like ss_hot itself, and the fs crossings are better than sf_hot. The ff crossing at 125 C and 1.14 V is worse than ff_cold on THD and bandwidth, so it stays listed in signoff/pending as crossing_ff_hot.

Review of the bias trim, the bias DAC and the merged core
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Ran
   * - E1
     - M9 leaves saturation at the output trough at sf_hot on the 0.6 Vppd swing.
     - moderate
     - Not mended. The faster output stage (M2 at L = 0.25 um and a quarter more current) raises VGS2, so M9 keeps 0.8 mV at the sf_hot trough at code 10, the top of the sf window (20.5 mV with the previous stage), and the largest input with every device saturated is 0.6 Vppd (-3.2 mV at 0.62 Vppd). Attempts: M2 at 900 um, M2 at L = 0.2 um and a mirror 4/3 wider on the previous stage (design note "THD of -62 dBc at the slow corners"), and on this stage M2 at 720 um (9.8 mV, but the ss dies then trim a code lower and ss_hot reads -61.65 dBc) and the mirror 4/3 wider with the VBNC replica cut to match (9.6 mV, M4 -10.2 mV at ff, 125 C, 1.14 V), each drawn, extracted and run (design note "The faster output stage"). Listed in signoff/pending as output_trough_sf_hot. THD at sf_hot is -62.99 dBc on the extracted core at 97.66 MHz, inside the stretch row.
     - ``make optable`` (doc/operating_point.md): trough, peak and DC points at every corner and crossing over each process's trimmed code window; ``python3 -m beige.optable --amplitude A --corners tt,ss_cold,ss_hot,ff_cold,sf_hot`` for the largest input; thd at sf_hot.
     - yes
   * - E2
     - M4 leaves saturation on the signal at ff, 125 C, 1.14 V.
     - moderate
     - Not mended. The slack that M4 and M8 share is VGS4 - Vdsat4 - Vdsat8, about 13 mV at ff, 125 C, 1.14 V at code 2 with the faster output stage (M4 -6.9 mV, M8 20.1 mV; fs, 125 C, code 6: M4 12.3 mV), so no split of it gives both 30 mV. Attempts on the previous stage: VBNC higher, the mirror 4/3 wider with VBNC higher, and 25% more core current. On this stage the mirror 4/3 wider gave M4 -10.2 mV and M8 10.3 mV, and M2 at 720 um M4 -5.9 mV and M8 21.8 mV (design note "The faster output stage"). Listed in signoff/pending as mirror_slack_hot with the figures of doc/operating_point.md.
     - ``make optable``; thd at ff, 125 C, 1.14 V: -67.18 dBc on the extracted core (design note "The faster output stage").
     - yes
   * - E3
     - The bias DAC's reference cascode is in triode, so the reference mirror sits at a lower VDS than the legs.
     - minor
     - The reference is built like a leg (cascode, always-on switch, 138 elements) with its drain at IREF, and the common mirror gate comes from a two-element diode fed through a PMOS level shifter that holds IREF between the IBIAS and IOFS levels. vcas comes from a cascode copy over a stacked element, which puts every mirror element at 0.13 to 0.20 V (design note "Bias DAC reference at the legs' VDS"). With the outputs 0.1 V below their own levels the offset legs still lose up to 4.8% at ss, 125 C, code 15, where IOFS would sit at 0.21 V; at their own levels they hold.
     - ``python3 -m tests.bias_dac_table`` at every corner and crossing, codes 0 to 15, outputs at the levels the buffer gives them: largest VDS gap 7.8 mV, largest current error 0.79% (112 mV and 3.3% before, ff, 125 C, 1.14 V); ``tests/test_dacs.py`` holds tt, ss_cold and ff, 125 C, 1.14 V at codes 0, 8 and 15 to 10 mV and 1%.
     - yes

Review of the offset fix, the bias DAC reference and the model's output stage
-----------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Ran
   * - F1
     - The bias DAC's reference loop has two low poles and about 35 dB of gain, and oscillates near 1.6 MHz when IREF comes from a PMOS mirror with 3 pF at the pin.
     - serious
     - A 10 pF cap_cmim from IREF to the diode side of the mirror gate splits the poles, and the gate diode carries 8 elements (6 of them under their own cascode and switch) in place of 2, so that IREF settles within 1.3 us of power-up where 5 pF and 2 elements took up to 3.9 us (design note "Bias DAC reference loop"). The mirror gate is brought out as VM and VMG so that the loop can be opened. Every bench feeds IREF from a PMOS mirror with its capacitance (3 pF, 10 pF in the startup deck), and the pin table allows at most 10 pF.
     - Rows bias_loop_phase_margin and bias_loop_gain_margin (bias_stab deck: ideal source and mirrors with 0, 3 and 10 pF, codes 0 and 15) at every corner, and at the crossings ss at -40 C and 1.32 V (wcs and bcs), ff at 125 C and 1.14 V, fs at -40 C and 125 C: at least 67.9 deg and 15.7 dB. The startup deck with a 1 uA step of the source at every corner and crossing. Planted fault ``tests/faults/bias_loop_compensation.patch``, caught by the phase margin row.
     - yes
   * - F2
     - Above 150 MHz the sampler's track-start step sets THD, and the model's output stage, fitted from a small sine with the samplers off, never sees it.
     - moderate
     - The output stage is a resistance and a linear recovery node from each pin's impedance, and three nonlinear recovery nodes (100 ps, 300 ps, 1 ns) in the pin current and the pin's own signal, fitted with the model in the bench's own switches and capacitors to the transistors' clocked records at 97.66, 355.5 and 496.1 MHz (design note "Behavioural model against the extracted transistors"). The four mechanism runs were repeated at ss_hot, 175.8 MHz (design note "THD of -62 dBc at the slow corners"), and D10's row and that note carry the mechanism. The fit closes with a ridge of 0.3 on the terms. At 97.66 MHz the model is 0.55, 2.62, 0.68, 1.21 and 0.06 dB from the transistors at tt, ss_cold, ss_hot, ff_cold and sf_hot, so model_thd keeps 2.45 dB to spare, while model_corners (1 dB at every corner) and model_frequency (2 dB from 19.5 to 496.1 MHz) stay open with their attempts recorded.
     - ``make model`` at every corner; the model's sweeps against the records of ``make thd-frequency``; ``python -m beige.bench thd_nodes --extracted --corner ss_hot --tone-bin 45`` with ``--source-ohm 1e-3``, a 40 ohm switch netlist and ``--held``; model_thd in every sign-off run.
     - yes
   * - F3
     - The faster output stage (M2 at L = 0.25 um, 25% more current) was set aside because the model missed the transistors by 4.1 dB.
     - moderate
     - Taken back: M2 at L = 0.25 um, bias units of 10 elements in place of 8 so the core runs a quarter more current at every code, and M5A 360 um at 12:1 to a six-finger VBP1 diode so the first follower keeps its current (design note "The faster output stage"). Power at tt is 11.43 mW. The model, fitted to the clocked records at three codes, is 1.213 dB from the transistors at tt at the trimmed code and 0.783 dB at codes 0 and 15 in the CI run of 87a8242 (1.31 and 0.80 dB in a design run of ``signoff sim signoff/beige_driver.toml model --corner tt``), and the stretch row reads -62.74 dBc at worst (ss_hot) in that run. On the extracted core at 97.66 MHz the stage reads -72.00, -67.93, -62.74, -75.10 and -62.99 dBc at tt, ss_cold, ss_hot, ff_cold and sf_hot, and -65.04 dBc at worst over six crossings. At 355.5 MHz it reads -54.92 dBc at sf_hot, where two more candidates were drawn and run, so thd_frequency stays listed; sample_instant stays listed at 0.73 dB.
     - thd_stretch in every sign-off run; ``make thd-frequency``; ``make model``; the thd bench at the six crossings with ``--process``, ``--passives``, ``--temp`` and ``--vdd``.
     - yes
   * - F4
     - Documents quoted runs that did not make their figures, named a CI run by an absolute folder, and gave a wrong layout size.
     - minor
     - The datasheet's sign-off tables are generated from one named CI run copied into build/signoff, and beige.datasheet refuses a sign-off folder outside the project. The layout script prints the size over every shape, as the picture's title does (97.8 by 140.1 um), and README and the datasheet say so. The slow-corner note gives the model's figure with and without its first output stage.
     - ``tests/test_datasheet.py::test_signoff_run_outside_the_project_is_refused``; the datasheet regenerated from the CI run named in its text.
     - yes

Review of the compensated bias reference and the model fitted in the clocked load
---------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Ran
   * - G1
     - At ff, 125 C, 1.32 V the start-up row failed inside the specified range (2.02 us from the PMOS mirror with wcs passives, 2.12 us from an ideal source with 10 pF at the pin and bcs passives). After the cascodes conduct, IREF climbs back only at the gate diode's 2.9 uA into the 10 pF compensation.
     - serious
     - A start-up kick in bias_dac (design note "Bias reference start-up"): a copy of two shifter fingers against one reference element senses IREF 30 to 40 mV below its level, and then a sink of 40 elements' current draws charge from the diode side of the compensation while three times that current is fed into IREF. In operation the kick node sits within 1 mV of VSS and leaks at most 1.3 nA from the mirror gate and 7.3 nA into IREF (ff, 125 C, 1.32 V). The reference mirror has 131 elements, so IREF is still taken over 140. The threshold lies 5 to 8% below the running level, nearer than the review's "far below", because a wider sense device would load the shifter's gate and slow the end of the climb.
     - The startup deck starts five times at every corner in every sign-off run (nominal, reference 4 us late, ideal source with 10 pF, and both sources at 1.32 V and 125 C), so ff_cold holds ff, 125 C, 1.32 V with bcs passives. The project's row startup_whole_range holds the worst start to 1.5 us. ``make crossings`` runs startup and bias_stab at the nine crossings the corners do not reach (fs and ff at 125 C and 1.32 V with both passive corners among them): settle_us at most 0.825 us over fourteen conditions, reference loop at least 74.58 deg and 15.99 dB, at or above the parent's margins. Planted fault ``tests/faults/start_up_kick.patch`` (kick held off, 1.95 us at tt), caught by startup_whole_range.
     - yes
   * - G2
     - The startup post judged settling against its own record's end, so a held wrong state, a limit cycle on IREF and a step that never reached VBP passed.
     - moderate
     - The post compares the starts in pairs (late and ideal against nominal, ideal against mirror at 1.32 V and 125 C) and fails when supply current, IREF or VBP end more than 2% apart. It fails on a reference step that is missing or has the wrong sign (VBP must fall by at least 0.4 mV and the supply current rise by at least 1%), on a step that has not settled before the last 1 us, and on ripple of VBP or IREF over that 1 us above a tenth of the step.
     - ``tests/test_post.py``: this revision's tt records (tests/cases/startup_tt) pass, and the held state, the limit cycle and the missing step made from them fail. The startup bench at every corner in every sign-off run.
     - yes
   * - G3
     - The model's distortion ignored the bias code: at tt the transistors read -64.96, -69.34 and -72.49 dBc at codes 0, 8 and 15, and the model -68.87, -68.91 and -68.93 dBc.
     - moderate
     - c2, c3 and every term of the output stage are fitted at codes 0, the trimmed code and 15 and interpolated linearly in each code's supply current, read at the operating point of every code (design note "The behavioural model over the bias code"). A power law of the followers was tried on the fitted terms and not kept, because the terms change sign between codes. At tt the model moves by 8.6 dB from code 0 to 15, the transistors by 7.5 dB.
     - The project's row model_code (model.code_error_db, the worse of codes 0 and 15, at most 2 dB at tt) in every sign-off run. ``make model`` at the five corners: within 2 dB at tt (1.04 and 0.03 dB) and ss_hot (0.71 and 0.57 dB), 2.14 dB off at ss_cold and 2.85 dB at sf_hot (code 15), which stand in the model_corners open item.
     - yes
   * - G4
     - The model row was in sample: 97.66 MHz was one of the output stage's fit bins.
     - moderate
     - The output stage is fitted on 64-sample clocked records at 109.4, 359.4 and 484.4 MHz, which are even bins of the 256-sample record, so no tone at which the model is judged (bins 5, 25, 45, 65, 91 and 127) is fitted. The bench prints the fit tones, and only its output_fit and output_loop lines are in sample. model_thd reads 1.23 dB out of sample at tt, against 0.44 dB in sample before.
     - model_thd in every sign-off run; tests of the fit tones in ``tests/test_model.py``; ``make model`` and the model sweeps at five corners against ``make thd-frequency``. model_corners and model_frequency stay open with this revision's figures.
     - yes
   * - G5
     - The model bench held CI's critical path with one core busy for about 17 minutes.
     - moderate
     - Every clocked run of the model bench runs in a worker process of its own (one ngspice thread, its own run folder, the trimmed codes held), and the three codes' searches run side by side. A worker's transistor run reads the main session's THD to 0.0000 dB (``python -m beige.bench worker_check --extracted --corner tt``). The unit tests run on six pytest-xdist workers (51 s against 3 min 23 s on one).
     - Timed CI on a clean clone (``.ci/run`` with an empty HOME, commit 6696789): 10 min 41 s on 8 cores, the buffer's spec check 445 s, the model bench 357 s of wall time with 2447 s in its workers, faults 118 s, pytest 43 s. ``tests/test_workers.py`` holds a failing, silent and overrunning worker to a failed bench.
     - yes
   * - G6
     - The bias_stab post took the loop's sign from the phase at 10 Hz alone, so an inverted loop with poles at 1 Hz, 1 Hz and 1 MHz read 181 deg and passed.
     - minor
     - The shared margin code rejects a phase margin above 180 deg for every loop, and the bias_stab post rejects a reference loop whose phase does not reach -180 deg within its sweep.
     - Inverted-loop cases in ``tests/test_post.py`` and ``tests/test_measure.py``; this revision's tt records (tests/cases/bias_stab_tt) pass. The core stab bench still passes at tt (87.66 deg, 14.94 dB).
     - yes

Review of the modes beyond the specification
--------------------------------------------

Power-down, the on-chip offset search, the whole macro drawn and the second channel are planned and not built yet. Each finding below is held in the plan, and none of its tests or runs exists or has run. The modes stand in signoff/pending as power_down, offset_calibration, whole_macro_drawn and second_channel.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Ran
   * - X1
     - VCASP pulled to VSS in power-down turns on the VCASP reference device at full VSG and the PMOS M7.
     - serious
     - Planned: VCASP goes to VDD in power-down. Not built.
     - Power-down bench at tt and at ff, 125 C, 1.32 V, printing every off device's VGS. Not written.
     - no
   * - X2
     - The VBNC diode string restarts from zero after power-down, and a 2 us wake-up fails at ss_cold.
     - serious
     - Planned: the string is opened at both ends in power-down so that its nodes keep their charge. Not built.
     - Wake-up deck after 100 us of power-down, at least 8 us after PD falls, every corner. Not written.
     - no
   * - X3
     - A comparator offset of 3 mV pushes one chopped search onto a rail for a die at -12.8 mV.
     - serious
     - Planned: a PMOS-input comparator sized for about 1 mV sigma, an offset range covering the buffer's and the comparator's offset at -40 C, CAL_ERR at a rail. Not built.
     - Calibration bench at -12.8 mV with comparator offsets of +3 and -3 mV; model population at -40 C. Not written.
     - no
   * - X4
     - A search that never sees its decision change returns mid scale with CAL_DONE high.
     - moderate
     - Planned: the trial code drives offset_dac during a search whatever CAL_EN is, equal decisions end in CAL_ERR, the result resets to 32. Not built.
     - Cases of the self-checking logic testbench. Not written.
     - no
   * - X5
     - Two 5-bit searches resolve the ideal code to one step only, about 1.07 mV at 125 C.
     - moderate
     - Planned: a half-weight unit driven only by the search, so each search is 6 bits. Not built.
     - Model testbench sweeping the ideal code across one step. Not written.
     - no
   * - X6
     - 90 transistor calibration transients and clocked samplers take about an hour on 8 cores.
     - serious
     - Planned: the population runs on the model, one transistor run a corner with the samplers held, drawn leaves merged by m. Not built.
     - Timed CI on a clean clone with run times and instance counts. Not run.
     - no
   * - X7
     - The I/Q pair draws about 17 mW at tt, twice the single-channel budget.
     - moderate
     - Planned: each channel held to 15 mW with the shared bias split evenly, and the pair's total printed. Not built.
     - thd.power_mw of the pair at tt. Not run.
     - no

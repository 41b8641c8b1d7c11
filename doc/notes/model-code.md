# The behavioural model over the bias code

## Terms that follow the code

The polynomial (c2, c3) and every term of the output stage (rout, rrec, trec and the twelve nonlinear terms of the three recovery nodes) are fitted at three anchor codes: code 0, the trimmed code and code 15. A die trimmed to code 0 or 15 takes code 8 as its middle anchor. Each code is placed between the anchors by its own bias current, read as the supply current at the operating point of that code (ibias0 to ibias15 in the model card). With I the code's current and I_low, I_middle and I_high the anchors' currents, its position is

    p = (I - I_middle) / (I_middle - I_low)     for I <= I_middle
    p = (I - I_middle) / (I_high - I_middle)    for I > I_middle

and each term is middle + p (middle - low) below the middle anchor and middle + p (high - middle) above it, so a run at an anchor code takes that anchor's terms exactly. The gain and the pole pair keep their table of all 16 codes. At tt the supply current is 5.235, 8.023 and 10.381 mA at codes 0, 8 and 15 and rises by 0.34 to 0.36 mA a code, as the bias DAC's 13 + code units predict, so the interpolation is nearly linear in the code at tt and follows the DAC's own steps where they are uneven.

A power law of the followers in the bias current was not used. At tt the 10 MHz cubic moves against the transistors' THD at 97.66 MHz: c3 is -0.0146, -0.0164 and -0.0187 1/V^2 at codes 0, 8 and 15, while the transistors read -64.96, -69.34 and -72.49 dBc. The code acts through the followers' recovery from the track-start step, and the closed-loop fit describes that recovery by terms that change sign between codes (r3_2 is +4.2e6, -1.06e6 and -4.5e5 V/A^3 at codes 0, 8 and 15, rv_1 84, 5.6 and -67 ohm/V), which no single power of the current can carry.

## Fit tones and what is in sample

The output stage's nonlinear terms are fitted to clocked records of 64 samples with the tone on bins 7, 23 and 31 of 64 (109.375, 359.375 and 484.375 MHz). In the 256-sample record of the thd bench these are the even bins 28, 92 and 124, so no tone at which the model is judged is fitted: the model_thd and model_code rows (bin 25), the datasheet's sweep over frequency (bins 5, 25, 45, 65, 91 and 127) and the model_corners and model_frequency rows are all out of sample. The step that the sampler draws, 2 A sin(pi f T) for a tone f and a 1 ns period T, is 0.9987 of its largest at 484.375 MHz, against 0.9999 at 496.1 MHz (bin 127), the highest tone of the datasheet. The nearest fitted tone to the judged 97.66 MHz is 109.375 MHz. The model bench prints the fit's tones (output_fit_tone1_mhz to output_fit_tone3_mhz), and its in-sample figures are the output_fit_* and output_loop_* lines alone.

Each anchor is fitted as before (six relaxed steps of 30% with a ridge of 0.3, the step with the nearest worst bin kept), side by side: a run at an anchor code takes only that anchor's terms, so the three searches do not interact. The current bound imax is 1.5 times the largest current out of a pin over the nine transistor records of the three anchors. The gain and pole pair, the offset, c2, c3 and the output impedance come from the same runs as before (samplers off or held), now at each anchor code.

## Parallel workers

The model bench trims the die in its own ngspice session and then hands every clocked run to worker processes, each with one ngspice session of its own, one thread, its own run folder under workers/ and the codes that the bench trimmed held from the start. The bench's session meanwhile fits the block runs (pole pairs, offset, polynomials and impedances at the anchors). The runs are:

| Runs | Count | Each, one core (tt) |
| --- | ---: | ---: |
| transistors, 256 samples on bin 25, at codes 0, trimmed and 15 | 3 | 141 s |
| transistors, 64-sample fit records at three tones and three anchors | 9 | 45 s |
| model, 64-sample fit records, seven steps of the search | 63 | 6 to 9 s |
| model, 256 samples on bin 25, at codes 0, trimmed and 15 | 3 | about 20 s |

The longest runs are queued first. MODEL_WORKERS sets the number of workers (one a core up to 8 if unset). A worker that exits with an error or leaves no result fails the bench, and one that runs longer than 20 minutes is stopped and fails it too. The bench prints its wall time (model_bench_wall_s), the workers' summed time (worker_cpu_s) and its own processor time (main_cpu_s).

A worker loads the same header and netlist as the bench's session and holds the trimmed codes without trimming. `build/venv/bin/python -m beige.bench worker_check --extracted --corner tt` runs the thd bench's record in the bench's session after the trim and again in a worker: both read -69.3358 dBc (difference 0.0000 dB, 5 min 36 s), so a worker's transistor run is the run of the bench's own session.

## Results at tt

`build/venv/bin/python -m beige.bench model --extracted --corner tt` with MODEL_WORKERS=2 (the same circuit and trim as sign-off at tt, bias code 8, offset code 15):

| Code | Transistors (dBc) | Model (dBc) | Model less transistors (dB) | Kept step, its worst fit tone (dB) |
| ---: | ---: | ---: | ---: | --- |
| 0 | -64.956 | -63.916 | +1.04 | 1, 1.50 |
| 8 (trimmed) | -69.336 | -68.110 | +1.23 | 5, 0.70 |
| 15 | -72.485 | -72.512 | -0.03 | 4, 1.52 |

The model now follows the code: it moves by 8.6 dB from code 0 to 15 where the transistors move by 7.5 dB, and by 0.06 dB before. thd_error_db (the locked model_thd row) is 1.23 dB, out of sample, against 0.44 dB in sample with the earlier fit on bins 25, 91 and 127 (the same command before this change, 17 min 41 s on one core). code_error_db, the worse of codes 0 and 15, is 1.04 dB against the model_code row's 2 dB. The run took 12 min 32 s of wall time with two workers beside another simulation, 1401 s in the workers and 75 s in the bench's own session.

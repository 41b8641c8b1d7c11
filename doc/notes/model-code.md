# The behavioural model over the bias code

## Terms that follow the code

The polynomial (c2, c3) and every term of the output stage (rout, rrec, trec and the twelve nonlinear terms of the three recovery nodes) are fitted at three anchor codes: code 0, the trimmed code and code 15. A die trimmed to code 0 or 15 takes code 8 as its middle anchor. Each code is placed between the anchors by its own bias current, read as the supply current at the operating point of that code (ibias0 to ibias15 in the model card). With I the code's current and I_low, I_middle and I_high the anchors' currents, its position is

    p = (I - I_middle) / (I_middle - I_low)     for I <= I_middle
    p = (I - I_middle) / (I_high - I_middle)    for I > I_middle

and each term is middle + p (middle - low) below the middle anchor and middle + p (high - middle) above it, so a run at an anchor code takes that anchor's terms exactly. The gain and the pole pair keep their table of all 16 codes. At tt the supply current is 5.235, 8.023 and 10.381 mA at codes 0, 8 and 15 and rises by 0.33 to 0.36 mA a code, as the bias DAC's 13 + code units predict, so the interpolation is nearly linear in the code at tt and follows the DAC's own steps where they are uneven.

A power law of the followers in the bias current was not used. At tt the 10 MHz cubic moves against the transistors' THD at 97.66 MHz: c3 is -0.0146, -0.0164 and -0.0187 1/V^2 at codes 0, 8 and 15, while the transistors read -64.96, -69.34 and -72.49 dBc. The code acts through the followers' recovery from the track-start step, and the closed-loop fit describes that recovery by terms that change sign between codes (r3_2 is +4.2e6, -1.06e6 and -4.5e5 V/A^3 at codes 0, 8 and 15, rv_1 84, 5.6 and -67 ohm/V), which no single power of the current can carry.

## Fit tones and what is in sample

The output stage's nonlinear terms are fitted to clocked records of 64 samples with the tone on bins 7, 23 and 31 of 64 (109.375, 359.375 and 484.375 MHz). In the 256-sample record of the thd bench these are the even bins 28, 92 and 124, so no tone at which the model is judged is fitted: the model_thd and model_code rows (bin 25), the datasheet's sweep over frequency (bins 5, 25, 45, 65, 91 and 127) and the model_corners and model_frequency rows are all out of sample. The step that the sampler draws, 2 A sin(pi f T) for a tone f and a 1 ns period T, is 0.9987 of its largest at 484.375 MHz, against 0.9999 at 496.1 MHz (bin 127), the highest tone of the datasheet. The nearest fitted tone to the judged 97.66 MHz is 109.375 MHz. The model bench prints the fit's tones (output_fit_tone1_mhz to output_fit_tone3_mhz), and its in-sample figures are the output_fit_* and output_loop_* lines alone.

Each anchor is fitted as before (six relaxed steps of 30% with a ridge of 0.3, the step with the nearest worst bin kept), side by side: a run at an anchor code takes only that anchor's terms, so the three searches do not interact. The current bound imax is 1.5 times the largest current out of a pin over the nine transistor records of the three anchors. The gain and pole pair, the offset, c2, c3 and the output impedance come from the same runs as before (samplers off or held), now at each anchor code.

## Parallel workers

The model bench trims the die in its own ngspice session and then hands every clocked run to worker processes, each with one ngspice session of its own, one thread, its own run folder under workers/ and the codes that the bench trimmed held from the start. The bench's session meanwhile fits the block runs (pole pairs, offset, polynomials and impedances at the anchors). The three anchors' searches run side by side, each waiting only for its own three runs of a step, so no step waits for the slowest run of another anchor. The runs, with their time on one core each in the sign-off run at tt below (four processes busy on eight cores):

| Runs | Count | Each |
| --- | ---: | ---: |
| transistors, 256 samples on bin 25, at codes 0, trimmed and 15 | 3 | 157 to 168 s |
| transistors, 64-sample fit records at three tones and three anchors | 9 | 57 to 68 s |
| model, 64-sample fit records, seven steps of the search | 63 | 6 to 14 s |
| model, 256 samples on bin 25, at codes 0, trimmed and 15 | 3 | 27 to 31 s |

The longest runs are queued first. MODEL_WORKERS sets the number of workers (one a core up to 8 if unset), and `make model` passes its WORKERS (2 if unset). A worker that exits with an error or leaves no result fails the bench, and one that runs longer than 20 minutes is stopped and fails it too. The bench prints its wall time (model_bench_wall_s), the workers' summed wall time (worker_cpu_s, which reads as processor time only while every worker has a core of its own) and its own processor time (main_cpu_s).

A worker loads the same header and netlist as the bench's session and holds the trimmed codes without trimming. `build/venv/bin/python -m beige.bench worker_check --extracted --corner tt` runs the thd bench's record in the bench's session after the trim and again in a worker: both read -69.3358 dBc (difference 0.0000 dB, 5 min 36 s), so a worker's transistor run is the run of the bench's own session.

The figures below for the model bench's time come from runs with three workers, because the design runs shared the machine with other work and were held to four ngspice processes. `MODEL_WORKERS=3 signoff sim signoff/beige_driver.toml model --corner tt` took 9 min 54 s (model_bench_wall_s 588 s, worker_cpu_s 1683 s, main_cpu_s 101 s, 29 min 47 s of user time), against 17 min 41 s on one core for the bench before these changes (`build/venv/bin/python -m beige.bench model --extracted --corner tt`). The bench now costs about 1790 s of processor time at tt, against about 1050 s before, because it fits and judges three codes. With eight workers its wall time is estimated at 4.8 min, from the run times of that sign-off run queued as the bench queues them (a scratch schedule, which gives 10.4 min for three workers against the 9.8 min measured). The bench has not been run with eight workers. `signoff sim signoff/beige_driver.toml model_fit --corner tt`, which the planted offset fault runs, has no clocked run and still takes 36 s.

## Results at 97.66 MHz

`make model JOBS=1 WORKERS=3` (49 min 24 s, the five corners one after another, each at its trimmed codes; each corner's log in build/model) gives the model's THD less the transistors' in the same bench, all out of sample:

| Corner | Trimmed code | Transistors, trimmed (dBc) | Error, trimmed (dB) | Transistors, code 0 and 15 (dBc) | Error, code 0 and 15 (dB) | Kept step at codes 0, trimmed, 15 | Wall time |
| --- | ---: | ---: | ---: | --- | --- | --- | ---: |
| tt | 8 | -69.34 | +1.23 | -64.96, -72.49 | +1.04, -0.03 | 1, 5, 4 | 607 s |
| ss_cold | 10 | -63.01 | +3.59 | -55.65, -65.37 | +0.64, +2.14 | 2, 0, 6 | 551 s |
| ss_hot | 10 | -59.33 | -1.17 | -59.27, -60.30 | -0.71, +0.57 | 3, 0, 0 | 543 s |
| ff_cold | 6 | -74.25 | +1.74 | -65.81, -72.17 | +1.01, +0.39 | 6, 6, 2 | 634 s |
| sf_hot | 7 | -61.76 | +0.05 | -62.11, -64.06 | -0.13, +2.85 | 4, 6, 6 | 624 s |

A positive error is a model more pessimistic than the transistors. At tt the model_thd row (3 dB) keeps 1.78 dB to spare and the model_code row (2 dB) 0.96 dB. `MODEL_WORKERS=3 signoff sim signoff/beige_driver.toml model --corner tt` gives the same figures (model_thd 1.225 dB, model_code 1.041 dB), but for code 15, which reads 0.002 dB there against 0.027 dB. That run's searches ran side by side and each card held only its own anchor's terms, so the two runs differ only in the rounding of middle + (high - middle) at code 15, and the figure at code 15 moves by that much through the search's seven steps. The model now follows the code at tt: it moves by 8.6 dB from code 0 to 15 where the transistors move by 7.5 dB, and by 0.06 dB before. At ss_hot, as a design run of the code dependence away from tt, both ends stay within 0.72 dB.

The earlier fit, with bin 25 among its records, gave 0.55, 2.62, 0.68, 1.21 and 0.06 dB at the trimmed codes of the five corners. Those figures were in sample, and the ones above are not. The model_corners target (1 dB at every corner) is met only at sf_hot, and model_code's 2 dB is missed at ss_cold (2.14 dB at code 15) and sf_hot (2.85 dB at code 15).

## Over frequency

The model's sweeps of each corner's record come from `build/venv/bin/python -m beige.datasheet --measure model --corner C --record build/model/C/model_record.json --folder build/datasheet/thd/C`, the datasheet's own sweep of one corner (five corners three at a time, 14 min 44 s), and `build/venv/bin/python -m beige.datasheet compare` sets them beside the transistors' records of make thd-frequency in doc/records (the circuit is the one those records were made on). Model less transistors, in dB, every point out of sample:

| Corner | 19.5 MHz | 97.66 MHz | 175.8 MHz | 253.9 MHz | 355.5 MHz | 496.1 MHz |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | -0.70 | +1.22 | -1.97 | -1.45 | -0.18 | -0.53 |
| ss_cold | -0.73 | +3.59 | +1.76 | -1.77 | -4.43 | -1.90 |
| ss_hot | +0.08 | -1.17 | -2.91 | -4.15 | -4.93 | -3.70 |
| ff_cold | +1.02 | +1.73 | -1.46 | -4.53 | -6.79 | -2.32 |
| sf_hot | +0.63 | +0.05 | -0.90 | -1.27 | -3.61 | -2.30 |

At tt the model stays within 2 dB of the transistors over the whole band, so the model_frequency target is met there. Of the row's points, it is missed at 355.5 MHz at every other corner, at 175.8 and 496.1 MHz at ss_hot and at 496.1 MHz at ff_cold and sf_hot, where the model is optimistic by 2.3 to 6.8 dB. The earlier fit, with 355.5 and 496.1 MHz among its records, missed at the same corners by 2.3 to 5.0 dB above 250 MHz (design note "Behavioural model against the extracted transistors", section "Over frequency").

## Searches that do not close

At tt every anchor's search closes within six steps (worst fit tone 0.70 to 1.52 dB at its kept step). At the slow corners some do not: at ss_cold the trimmed code's search never beat its start with the nonlinear terms at zero (worst tone 4.47 dB at step 0, 10.2 dB after the first step, 6.0 dB at the sixth), and at ss_hot neither code 10 nor code 15 beat its start. The first relaxed step holds the model's currents of the run before and overshoots, and the five steps left do not bring the search back, as with the earlier fit at ss_cold and ff_cold (design note "Behavioural model against the extracted transistors", section "Results at 97.66 MHz"). The largest miss is the trimmed code at ss_cold, where the model keeps no nonlinear term and is 3.6 dB pessimistic at bin 25. A search that follows the change of the model's currents with its terms, or more steps at the slow corners (each step costs nine model runs of 6 to 14 s), is the next step. Neither was run.

The impedance fit at code 0 at tt stops on the shortest recovery time of its grid (10 ps, rout 95.7 ohm and rrec -53.8 ohm, fit error 0.41 against 0.27 at code 8): the pin's impedance there rises with frequency up to 1 GHz, which rout + rrec / (1 + s trec) follows only with a negative rrec. The model at code 0 still comes within 1.04 dB of the transistors at bin 25.

## This revision and the spread between trees

The figures above were made on the circuit without the bias DAC's start-up kick. On this revision, with the kick, `make model JOBS=2 WORKERS=4` (24 min 48 s, 470 to 587 s a corner with four workers) and `make datasheet JOBS=7` (7 min 40 s) gave the following, model less transistors in dB:

| Corner | Trimmed code | Code 0 | Code 15 | 175.8 MHz | 355.5 MHz | 496.1 MHz |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | +1.27 | -0.03 | -0.00 | -1.42 | -0.24 | -0.60 |
| ss_cold | +3.59 | +0.62 | +2.13 | +1.76 | -4.43 | -1.90 |
| ss_hot | -1.17 | -0.80 | +0.57 | -2.91 | -4.93 | -3.70 |
| ff_cold | +1.76 | +2.74 | +0.37 | -1.03 | -7.02 | -1.02 |
| sf_hot | +0.01 | -3.04 | +2.87 | -0.76 | -3.58 | -2.24 |

The CI run of the same commit on a clean clone (`.ci/run`, 6696789) read model_thd 0.565 dB and model_code 0.774 dB at tt, where the work tree read 1.273 and 0.027 dB. The two trees' merged extracted cores differ only in the fifth digit of a few coupling capacitances (Cw20, Cw21, Cw33 and Cw34, for example 1.17435 against 1.17446 fF), and the transistors' THD agrees within 0.03 dB between the two (-69.344 against -69.336 dBc at code 8, -72.510 against -72.485 dBc at code 15), which also holds the difference between the sign-off header and the bench's own. The closed-loop search carries that difference through its steps: at code 0 its first step reached a worst tone of 1.51 dB in the work tree and 2.22 dB in CI, and the searches then took different paths. The rows keep their margin in both trees (model_thd at most 1.27 dB against 3 dB, model_code at most 1.04 dB against 2 dB over the tt runs recorded in this note), but a figure of the model at tt is known only to about 0.7 dB until the search is made to converge. The search's lack of convergence also sets the misses at ss_cold, ff_cold and sf_hot at codes 0 and 15.

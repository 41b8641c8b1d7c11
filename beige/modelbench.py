import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic, process_time

import numpy as np

from beige import measure
from beige import model as beige_model
from beige.die import CLOCK, MODEL_DUT, SAMPLES, TONE_BIN, die_deck
from beige.modelfit import ANCHOR_NAMES, fit_anchors, fitted_model, set_nonlinear
from beige.ngspice import SpiceError
from beige.workers import Pool, default_workers, worker_job

# clocked records of the output stage's fit, 64 samples each: odd bins of 64, so that no tone of a 256-sample
# record that the model is judged at is fitted, and up to 484 MHz, whose step is within 0.2% of the largest
# that a tone of the datasheet draws
OUTPUT_FIT_BINS = (7, 23, 31)
OUTPUT_FIT_SAMPLES = 64
# the model's currents move with its terms, so each step of the closed-loop fit goes only part of the way to
# its solution, and the step whose worst bin is nearest the transistors is kept
OUTPUT_LOOP_STEPS = 6
OUTPUT_LOOP_RELAXATION = 0.3


def compile_model(folder):
    """The model compiled by OpenVAF into folder, so that no run shares a build with another."""
    target = Path(folder) / "beige_driver.osdi"
    result = subprocess.run(["openvaf", str(beige_model.SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise SpiceError(f"openvaf failed on {beige_model.SOURCE}:\n{result.stdout}{result.stderr}")
    return target


def load_model(die, card):
    """The model in the die's place, in the same session: same sources, switches, clock, load and probes."""
    die.session.load(die_deck(die.header, None, card, die.load, MODEL_DUT, "beige-driver model", probes=True))
    die.move(*die.corner_conditions)


def judged_codes(bias):
    return sorted({0, bias, beige_model.CODES - 1})


def submit_transistor_runs(die, pool):
    """The transistors' runs, longest first: THD on the thd bench's tone at both ends of the code range and at
    the trimmed code, then the output stage's fit records at each anchor code."""
    bias = die.bias_code
    judged = {code: pool.submit(f"transistors_code{code}_thd", worker_job(die, "thd", code, TONE_BIN, SAMPLES))
              for code in judged_codes(bias)}
    fits = {(code, tone_bin): pool.submit(f"transistors_code{code}_bin{tone_bin}",
                                          worker_job(die, "record", code, tone_bin, OUTPUT_FIT_SAMPLES))
            for code in beige_model.anchor_codes(bias) for tone_bin in OUTPUT_FIT_BINS}
    return judged, fits


def output_targets(fits, anchors):
    """The current bound imax over every fit record, and the transistors' loaded harmonics at each fit bin of
    each anchor code."""
    records = {key: future.result() for key, future in fits.items()}
    targets = {code: {tone_bin: beige_model.loaded_harmonics(records[code, tone_bin]) for tone_bin in OUTPUT_FIT_BINS}
               for code in anchors}
    return beige_model.current_bound(list(records.values())), targets


def anchor_search(die, record, anchor, targets, pool, osdi):
    """One anchor's closed-loop search, run beside the others: the printed lines and its best step as (worst
    bin in dB, nonlinear terms, figures of each bin, step)."""
    own = dict(record)
    code = record["anchor_codes"][ANCHOR_NAMES.index(anchor)]
    lines, best = [], None
    for step in range(OUTPUT_LOOP_STEPS + 1):
        # each step has a card of its own, so that no worker reads a card that the next step rewrites
        card = die.folder / "cards" / f"code{code}_step{step}.spice"
        card.write_text(beige_model.model_card(own))
        runs = [pool.submit(f"model_step{step}_code{code}_bin{tone_bin}",
                            worker_job(die, "record", code, tone_bin, OUTPUT_FIT_SAMPLES, card, osdi))
                for tone_bin in OUTPUT_FIT_BINS]
        # a step whose terms stall the model's run ends the search; the best step so far is kept
        try:
            records = [run.result() for run in runs]
        except (SpiceError, measure.MeasureError) as error:
            lines.append(f"output_loop_code{code}_step{step}: stopped, {str(error).splitlines()[0]}")
            break
        stage = {**beige_model.anchor_terms(own, anchor), "imax": own["imax"]}
        fit = beige_model.fit_output_loop(records, targets, stage)
        errors = {tone_bin: figures["model_thd_dbc"] - figures["transistor_thd_dbc"]
                  for tone_bin, figures in fit["bins"].items()}
        worst = max(abs(error) for error in errors.values())
        lines.append(f"output_loop_code{code}_step{step}_worst_db = {worst:.3f}")
        lines += [f"output_loop_code{code}_step{step}_bin{tone_bin}_error_db = {error:.3f}"
                  for tone_bin, error in errors.items()]
        if best is None or worst < best[0]:
            best = (worst, {key: stage[key] for key in beige_model.NONLINEAR_KEYS}, fit["bins"], step)
        set_nonlinear(own, anchor, {key: stage[key] + OUTPUT_LOOP_RELAXATION * (fit[key] - stage[key])
                                    for key in beige_model.NONLINEAR_KEYS})
    if best is None:
        raise measure.MeasureError(f"the model's first run at code {code} stalled")
    return lines, best


def output_loop(die, record, targets, pool, osdi):
    """The nonlinear terms of the output stage at each anchor code, fitted with the model in the bench's clocked
    load. A run at an anchor code takes that anchor's terms alone, so the three searches run side by side and
    none waits for another's step."""
    (die.folder / "cards").mkdir(exist_ok=True)
    with ThreadPoolExecutor(len(ANCHOR_NAMES)) as searches:
        futures = {anchor: searches.submit(anchor_search, die, record, anchor, targets[code], pool, osdi)
                   for anchor, code in zip(ANCHOR_NAMES, record["anchor_codes"])}
        results = {anchor: future.result() for anchor, future in futures.items()}
    for anchor, code in zip(ANCHOR_NAMES, record["anchor_codes"]):
        lines, (_, terms, bins, step) = results[anchor]
        print("\n".join(lines))
        set_nonlinear(record, anchor, terms)
        print(f"output_loop_code{code}_kept_step = {step}")
        for tone_bin, figures in bins.items():
            print(f"output_fit_code{code}_bin{tone_bin}_model_thd_dbc = {figures['model_thd_dbc']:.3f}")
            print(f"output_fit_code{code}_bin{tone_bin}_transistor_thd_dbc = {figures['transistor_thd_dbc']:.3f}")
    card = die.folder / "model_card.spice"
    card.write_text(beige_model.model_card(record))
    beige_model.write_record(die.folder / "model_record.json", record)
    for key in beige_model.NONLINEAR_KEYS:
        print(f"model_{key} = {record[key]:.5g}")
    return card


def compared_thd(label, model, transistors):
    print(f"model_{label}thd_dbc = {model['thd_dbc']:.3f}")
    print(f"transistor_{label}thd_dbc = {transistors['thd_dbc']:.3f}")
    return model["thd_dbc"] - transistors["thd_dbc"]


def bench_model(die):
    start = monotonic()
    die.prepare()
    bias = die.bias_code
    count = default_workers()
    print(f"model_workers = {count}")
    pool = Pool(die.folder / "workers", count)
    try:
        judged, fits = submit_transistor_runs(die, pool)
        record = fitted_model(die)
        fit_anchors(die, record)
        die.session.command("ac dec 40 1e6 20e9")
        freq = np.real(die.session.vector("frequency"))
        transistor_bw, _ = measure.bandwidth(freq, die.session.vector("v(outp)") - die.session.vector("v(outn)"))
        unloaded_bw, _ = measure.bandwidth(freq, beige_model.pair_response(freq, record["gain"][bias],
                                                                           record["f0"][bias], record["q"][bias]))

        record["imax"], targets = output_targets(fits, record["anchor_codes"])
        print(f"model_imax_ma = {record['imax'] * 1e3:.4f}")
        for index, tone_bin in enumerate(OUTPUT_FIT_BINS, 1):
            print(f"output_fit_tone{index}_mhz = {tone_bin / (OUTPUT_FIT_SAMPLES * CLOCK) / 1e6:.4f}")
        print(f"fit tones: bins {', '.join(map(str, OUTPUT_FIT_BINS))} of {OUTPUT_FIT_SAMPLES}-sample records, "
              f"judged on bin {TONE_BIN} of {SAMPLES}")
        osdi = compile_model(die.folder)
        card = output_loop(die, record, targets, pool, osdi)
        models = {code: pool.submit(f"model_code{code}_thd", worker_job(die, "thd", code, TONE_BIN, SAMPLES, card, osdi))
                  for code in judged_codes(bias)}
        model = {code: future.result() for code, future in models.items()}
        transistors = {code: future.result() for code, future in judged.items()}
    finally:
        pool.close()

    # the model's own response into the bench's load
    die.session.command(f"osdi {osdi}")
    load_model(die, card)
    die.session.command("ac dec 40 1e6 20e9")
    freq = np.real(die.session.vector("frequency"))
    model_bw, _ = measure.bandwidth(freq, die.session.vector("v(outp)") - die.session.vector("v(outn)"))
    print(f"model_unloaded_bw_ghz = {unloaded_bw / 1e9:.4f}")
    print(f"model_bw_ghz = {model_bw / 1e9:.4f}")
    print(f"transistor_bw_ghz = {transistor_bw / 1e9:.4f}")
    print(f"model_power_mw = {model[bias]['power_mw']:.4f}")
    print(f"transistor_power_mw = {transistors[bias]['power_mw']:.4f}")
    code_errors = [abs(compared_thd(f"code{code}_", model[code], transistors[code])) for code in (0, 15)]
    for code, error in zip((0, 15), code_errors):
        print(f"code{code}_error_db = {error:.3f}")
    print(f"code_error_db = {measure.worst(code_errors, 'max')[1]:.3f}")
    error = abs(compared_thd("", model[bias], transistors[bias]))
    print(f"model_sinad_db = {model[bias]['sinad_db']:.3f}")
    print(f"transistor_sinad_db = {transistors[bias]['sinad_db']:.3f}")
    print(f"thd_error_db = {error:.3f}")
    print(f"worker_cpu_s = {sum(pool.seconds.values()):.1f}")
    print(f"main_cpu_s = {process_time():.1f}")
    print(f"model_bench_wall_s = {monotonic() - start:.1f}")

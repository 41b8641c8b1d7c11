import json
import math
from pathlib import Path

import numpy as np

from beige import measure, sweep
from beige import model as beige_model
from beige.die import (AMPLITUDE, CLOCK, LEAD, MODEL_DUT, OSDI, ROOT, SAMPLES, TONE, TONE_BIN, die_deck, set_code,
                       set_supply, standalone_header)
from beige.modelbench import compile_model
from beige.ngspice import Session
from beige.runs import (COST, CORNERS, MODEL_FOLDER, RUN_FOLDER, DatasheetError, Task, read_json, relative,
                        run_process)
from beige.sampling import set_tone, thd_run
from beige.tables import markdown_table

# sweeps of the model
FIT_VPPD = 4 * AMPLITUDE
# largest input with every core device saturated at every corner, from the schematic runs of
# python -m beige.optable --amplitude
MAX_INPUT_VPPD = 0.6
AMPLITUDES_VPPD = tuple(sorted({round(0.1 * step, 2) for step in range(1, 7)} | {MAX_INPUT_VPPD}))
FREQUENCY_RANGE = (10e6, 500e6)
FREQUENCY_POINTS = 12
HARMONICS = range(2, 6)
# the sweep repeats the thd bench's own point, so both must agree to this much
AGREEMENT_DB = 0.01

# transistor points beside the model
TRANSISTOR_BINS = sweep.BINS
DIFFERENCE_DB = 2.0
OUTPUT_KEYS = tuple(key for key in ("rout", "r2", "r3") if key in beige_model.RECORD_KEYS)


# coherent tones of the 256-sample record

def bin_frequency(tone_bin, samples=SAMPLES, clock=CLOCK):
    return tone_bin / (samples * clock)


def check_bin(tone_bin, samples=SAMPLES, harmonics=HARMONICS):
    if tone_bin % 2 == 0:
        raise DatasheetError(f"bin {tone_bin} is even")
    if not 0 < tone_bin < samples / 2:
        raise DatasheetError(f"bin {tone_bin} lies outside 1..{samples // 2 - 1}")
    folded = []
    for order in harmonics:
        place = order * tone_bin % samples
        place = min(place, samples - place)
        if place in (0, tone_bin) or place in folded:
            raise DatasheetError(f"harmonic {order} of bin {tone_bin} folds onto bin {place}")
        folded.append(place)
    return tone_bin


def frequency_bin(frequency, samples=SAMPLES, clock=CLOCK):
    """The bin of a tone that must sit exactly on an odd bin of the record."""
    exact = frequency * samples * clock
    tone_bin = round(exact)
    if abs(exact - tone_bin) > 1e-6:
        raise DatasheetError(f"{frequency:.6g} Hz lies between bins {math.floor(exact)} and {math.ceil(exact)}")
    return check_bin(tone_bin, samples)


def coherent_bins(low, high, count, samples=SAMPLES, clock=CLOCK, keep=TONE_BIN):
    """About count odd bins spread evenly in log frequency over low..high Hz, always holding bin keep."""
    first = math.ceil(low * samples * clock)
    last = min(math.floor(high * samples * clock), samples // 2 - 1)
    first += 1 - first % 2
    last -= 1 - last % 2
    if first > last:
        raise DatasheetError(f"no odd bin between {low:.6g} and {high:.6g} Hz")

    bins = []
    for target in np.geomspace(first, last, count):
        nearest = 2 * round((target - 1) / 2) + 1
        nearest = max(nearest, bins[-1] + 2) if bins else nearest
        if nearest <= last:
            bins.append(nearest)
    if keep not in bins and first <= keep <= last:
        closest = min(range(len(bins)), key=lambda index: abs(math.log(bins[index] / keep)))
        bins[closest] = keep
    return [check_bin(tone_bin, samples) for tone_bin in sorted(set(bins))]


def model_bins():
    """The spread of coherent bins with every bin of the transistor records added."""
    spread = coherent_bins(*FREQUENCY_RANGE, FREQUENCY_POINTS)
    return sorted(set(spread) | {check_bin(tone_bin) for tone_bin in TRANSISTOR_BINS})


def check_tone(samples, tone_bin):
    """Fails unless the largest bin above DC is the tone bin, which catches a tone set at the wrong frequency."""
    power = measure.coherent_spectrum(samples)
    peak = int(np.argmax(power[1:])) + 1
    if peak != tone_bin:
        raise DatasheetError(f"the record peaks in bin {peak}, the tone was set on bin {tone_bin}")


# transistor THD over frequency

def read_transistor_points(path, corners, bins=TRANSISTOR_BINS):
    """THD of the extracted core at every bin of every corner, from the records of make thd-frequency."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{relative(path)} is missing, make thd-frequency writes it")
    try:
        records = sweep.read_records(path)
    except sweep.SweepError as error:
        raise DatasheetError(str(error)) from None
    header = json.loads(path.read_text())
    if not isinstance(header, dict) or not all(isinstance(header.get(key), str) and header[key].strip()
                                               for key in ("generated_by", "core")):
        raise DatasheetError(f"{relative(path)} does not name the command and the core that made it")

    found = {}
    for record in records:
        corner, tone_bin, value = record["corner"], record["bin"], record["thd_dbc"]
        number = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
        whole = isinstance(tone_bin, int) and not isinstance(tone_bin, bool)
        if corner not in CORNERS or not whole or not number:
            raise DatasheetError(f"{relative(path)}: garbled record {record!r}")
        if "frequency_hz" in record and not (isinstance(record["frequency_hz"], (int, float)) and math.isclose(
                record["frequency_hz"], bin_frequency(tone_bin), rel_tol=1e-6)):
            raise DatasheetError(f"{relative(path)}: {corner} bin {tone_bin} is recorded at "
                                 f"{record['frequency_hz']!r} Hz, not {bin_frequency(tone_bin):.6g} Hz")
        if (corner, tone_bin) in found:
            raise DatasheetError(f"{relative(path)} holds {corner} bin {tone_bin} twice")
        found[(corner, tone_bin)] = float(value)
    missing = [f"{corner} bin {tone_bin}" for corner in corners for tone_bin in bins
               if (corner, tone_bin) not in found]
    if missing:
        raise DatasheetError(f"{relative(path)} holds no record for {', '.join(missing)}")
    return {"record": relative(path), "command": header["generated_by"], "core": header["core"],
            "points": [{"corner": corner, "bin": tone_bin, "thd_dbc": found[(corner, tone_bin)]}
                       for corner in corners for tone_bin in bins]}


def compare_points(entries, transistor):
    """Each transistor point beside the model's THD at the same corner and bin."""
    sweeps = {entry["corner"]: entry["frequency"] for entry in entries}
    rows = []
    for point in transistor["points"]:
        corner, tone_bin = point["corner"], point["bin"]
        if corner not in sweeps:
            raise DatasheetError(f"the model was not swept at {corner}")
        model = [entry["thd_dbc"] for entry in sweeps[corner] if entry["bin"] == tone_bin]
        if len(model) != 1:
            raise DatasheetError(f"{corner}: the model sweep holds {len(model)} points at bin {tone_bin}")
        rows.append({"corner": corner, "bin": tone_bin, "hz": bin_frequency(tone_bin), "model_dbc": model[0],
                     "transistor_dbc": point["thd_dbc"], "difference_db": model[0] - point["thd_dbc"]})
    return rows


def print_comparison(corners, records):
    """The model's sweep of each corner, as the thd part leaves it, beside the transistor records."""
    entries = [read_json(RUN_FOLDER / "thd" / corner / "thd.json") for corner in corners]
    for corner, entry in zip(corners, entries):
        if entry.get("corner") != corner:
            raise DatasheetError(f"the sweep in build/datasheet/thd/{corner} was run at {entry.get('corner')!r}")
    rows = compare_points(entries, read_transistor_points(records, corners))
    far = flagged(rows)
    print("corner, MHz, model dBc, transistors dBc, model less transistors dB")
    for row in rows:
        mark = " *" if row in far else ""
        print(f"{row['corner']}, {row['hz'] / 1e6:.2f}, {row['model_dbc']:.2f}, {row['transistor_dbc']:.2f}, "
              f"{row['difference_db']:+.2f}{mark}")
    print(" ".join(difference_sentences(rows)))


def flagged(rows, limit=DIFFERENCE_DB):
    return [row for row in rows if abs(row["difference_db"]) > limit]


def difference_sentences(rows, limit=DIFFERENCE_DB):
    far = flagged(rows, limit)
    if not far:
        return [f"The model stays within {limit:g} dB of the transistors at every recorded bin."]
    sentences = []
    for corner in dict.fromkeys(row["corner"] for row in far):
        frequencies = [f"{row['hz'] / 1e6:.2f}" for row in far if row["corner"] == corner]
        listed = frequencies[0] if len(frequencies) == 1 else f"{', '.join(frequencies[:-1])} and {frequencies[-1]}"
        sentences.append(f"At {corner} the model differs from the transistors by more than {limit:g} dB at "
                         f"{listed} MHz, so the transistor points are the figures to use there.")
    return sentences


# one corner of the model, in its own process

def set_conditions(session, vdd, temp, bias_code, offset_code):
    session.set_temp(temp)
    set_supply(session, vdd)
    set_code(session, vdd, "vb", 4, bias_code)
    set_code(session, vdd, "vo", 5, offset_code)


def sampled_thd(session, vdd, tone_bin):
    """THD and SINAD of OUT sampled as the thd bench samples it, with the tone on any bin."""
    figures = thd_run(session, vdd, LEAD, tone_bin=tone_bin)
    check_tone(figures["samples"], tone_bin)
    return {"thd_dbc": figures["thd_dbc"], "sinad_db": figures["sinad_db"],
            "output_vppd": 2 * figures["output_amplitude_v"]}


def measure_model(corner, record_path, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = beige_model.read_record(record_path)
    if record["corner"] != corner:
        raise DatasheetError(f"{record_path} was fitted at {record['corner']}, not at {corner}")
    card = folder / "model_card.spice"
    card.write_text(beige_model.model_card(record))
    osdi = compile_model(folder)
    header, _, vdd, temp = standalone_header(corner, folder)

    session = Session(osdi=OSDI + [osdi])
    session.log_to(folder / "ngspice.log")
    session.load(die_deck(header, None, card, ROOT / "benches/load.spice", MODEL_DUT, "beige-driver model"))
    set_conditions(session, vdd, temp, record["bias_code"], record["offset_code"])
    reference = thd_run(session, vdd, LEAD)

    # thd_run saves the nodes that the sweeps read
    amplitude = []
    for vppd in AMPLITUDES_VPPD:
        set_tone(session, vppd / 4, TONE)
        amplitude.append(dict(sampled_thd(session, vdd, frequency_bin(TONE)), vppd=vppd))
    frequency = []
    for hz in [bin_frequency(tone_bin) for tone_bin in model_bins()]:
        set_tone(session, FIT_VPPD / 4, hz)
        frequency.append(dict(sampled_thd(session, vdd, frequency_bin(hz)), bin=frequency_bin(hz), hz=hz))

    for sweep, key, value in ((amplitude, "vppd", FIT_VPPD), (frequency, "bin", TONE_BIN)):
        point = next(point for point in sweep if math.isclose(point[key], value))
        if abs(point["thd_dbc"] - reference["thd_dbc"]) > AGREEMENT_DB:
            raise DatasheetError(f"{corner}: the sweep gives {point['thd_dbc']:.3f} dBc at {FIT_VPPD} Vppd on bin "
                                 f"{TONE_BIN}, thd_run {reference['thd_dbc']:.3f} dBc")
    result = {"corner": corner, "record": relative(record_path), "bias_code": record["bias_code"],
              "offset_code": record["offset_code"], "c2": record["c2"], "c3": record["c3"],
              **{key: record[key] for key in OUTPUT_KEYS},
              "reference_thd_dbc": reference["thd_dbc"], "amplitude": amplitude, "frequency": frequency}
    (folder / "thd.json").write_text(json.dumps(result, indent=1) + "\n")


# the thd part

def model_tasks(corners, records):
    tasks = []
    for corner in corners:
        record = records.get(corner, MODEL_FOLDER / corner / "model_record.json")
        folder = RUN_FOLDER / "thd" / corner

        def action(results, corner=corner, record=record, folder=folder):
            (folder / "thd.json").unlink(missing_ok=True)
            _, seconds = run_process(["-m", "beige.datasheet", "--measure", "model", "--corner", corner,
                                      "--record", str(record), "--folder", str(folder)], folder)
            return read_json(folder / "thd.json"), seconds
        tasks.append(Task(f"model {corner}", "thd", COST["model"], action))
    return tasks


def collect_model(results, corners, command, transistor, signoff):
    entries = [results[f"model {corner}"] for corner in corners]
    # fails here on a transistor bin that the model sweep missed, before the figures are drawn
    compare_points(entries, transistor)
    return {"command": command, "corners": entries, "transistor": transistor, "signoff_thd": signoff}


# model section of the tables file

def extrapolated(vppd):
    return vppd > FIT_VPPD + 1e-9


def extrapolation_sentence():
    beyond = [vppd for vppd in AMPLITUDES_VPPD if extrapolated(vppd)]
    if not beyond:
        return f"The cubic was fitted at {FIT_VPPD:g} Vppd, so no row is an extrapolation."
    rows = ", ".join(f"{vppd:g}" for vppd in beyond)
    return (f"The cubic was fitted at {FIT_VPPD:g} Vppd, so the rows above it ({rows} Vppd), marked (e), are an "
            "extrapolation of the polynomial.")


def model_section(data):
    absent = [key for key in ("transistor", "signoff_thd") if key not in data]
    if absent:
        raise DatasheetError(f"{relative(RUN_FOLDER / 'thd.json')} holds no {' or '.join(absent)}, run the thd part")
    corners = data["corners"]
    names = [entry["corner"] for entry in corners]
    transistor, signoff = data["transistor"], data["signoff_thd"]
    lines = ["## THD of the behavioural model", "",
             "The behavioural model (model/beige_driver.va, compiled by OpenVAF) takes the place of the transistors "
             "in the thd bench's deck, with the same 50 ohm sources, sampling switches, clock and 1 pF loads. Each "
             "corner runs with its own fitted record and holds the trim codes that the record names. OUT is sampled "
             f"{LEAD * 1e12:g} ps before each fall of the switch gate, 256 coherent samples at 1 GS/s, and THD "
             "counts harmonics 2 to 5 folded into the first Nyquist zone.", "",
             f"Made by `{data['command']}`.", ""]
    output_columns = {"rout": "rout (ohm)", "r2": "r2 (V/A^2)", "r3": "r3 (V/A^3)"}
    for entry in corners:
        missing = [key for key in OUTPUT_KEYS if key not in entry]
        if missing:
            raise DatasheetError(f"{entry['corner']}: the model run holds no {', '.join(missing)}, run the thd part")
    lines += markdown_table(
        ["Corner", "Record", "Bias code", "Offset code", "c2 (1/V)", "c3 (1/V^2)",
         *(output_columns[key] for key in OUTPUT_KEYS), f"thd_run, {FIT_VPPD:g} Vppd, bin {TONE_BIN} (dBc)"],
        [[entry["corner"], entry["record"], entry["bias_code"], entry["offset_code"], f"{entry['c2']:.3g}",
          f"{entry['c3']:.3g}", *(f"{entry[key]:.3g}" for key in OUTPUT_KEYS),
          f"{entry['reference_thd_dbc']:.2f}"] for entry in corners],
        ["---", "---", "---:", "---:", "---:", "---:"] + ["---:"] * len(OUTPUT_KEYS) + ["---:"])

    lines += ["", f"Over amplitude, the tone is on bin {TONE_BIN} "
              f"({bin_frequency(TONE_BIN) / 1e6:.5g} MHz). The sweep ends at {MAX_INPUT_VPPD:g} Vppd, the "
              "largest input at which every core device stays saturated at every corner (schematic, "
              "`python3 -m beige.optable --amplitude A --corners tt,ss_cold,ss_hot,ff_cold,sf_hot`). "
              f"{extrapolation_sentence()} The diamonds and the last row are the transistors at {FIT_VPPD:g} Vppd, "
              f"the thd row of the sign-off run (`{signoff['command']}`, {signoff['values']}).", ""]
    rows = []
    for index, vppd in enumerate(AMPLITUDES_VPPD):
        mark = " (e)" if extrapolated(vppd) else ""
        rows.append([f"{vppd:g}{mark}"] + [f"{entry['amplitude'][index]['thd_dbc']:.2f}" for entry in corners])
    rows.append([f"{FIT_VPPD:g}, transistors"] + [f"{signoff['points'][name]:.2f}" for name in names])
    lines += ["![THD over amplitude](figures/thd_amplitude.png)", ""]
    lines += markdown_table(["Input (Vppd)"] + [f"{name} (dBc)" for name in names], rows,
                            ["---:"] * (len(names) + 1))

    comparison = compare_points(corners, transistor)
    recorded = ", ".join(str(tone_bin) for tone_bin in TRANSISTOR_BINS)
    lines += ["", f"Over frequency, the input is {FIT_VPPD:g} Vppd. Every tone is on an odd bin k of the record "
              "(k times 1e9/256 Hz), so no harmonic from 2 to 5 folds onto the tone or DC. The row of bin "
              f"{TONE_BIN} agrees with thd_run within {AGREEMENT_DB} dB at every corner. The squares are the "
              f"{transistor['core']} at bins {recorded}, made by `{transistor['command']}` "
              f"({transistor['record']}).", ""]
    lines += ["![THD over frequency](figures/thd_frequency.png)", ""]
    lines += [" ".join(difference_sentences(comparison)), ""]
    lines += ["The model is read at the transistors' own bin, and the difference is the model's figure less the "
              "transistors'.", ""]
    lines += markdown_table(
        ["Corner", "Frequency (MHz)", "Model THD (dBc)", "Transistor THD (dBc)", "Difference (dB)"],
        [[row["corner"], f"{row['hz'] / 1e6:.2f}", f"{row['model_dbc']:.2f}", f"{row['transistor_dbc']:.2f}",
          f"{row['difference_db']:+.2f}"] for row in comparison],
        ["---", "---:", "---:", "---:", "---:"])
    bins = [point["bin"] for point in corners[0]["frequency"]]
    rows = [[tone_bin, f"{bin_frequency(tone_bin) / 1e6:.2f}"]
            + [f"{entry['frequency'][index]['thd_dbc']:.2f}" for entry in corners]
            for index, tone_bin in enumerate(bins)]
    lines += ["", f"The whole sweep of the model, made by `{data['command']}`:", ""]
    lines += markdown_table(["Bin", "Frequency (MHz)"] + [f"{name} (dBc)" for name in names], rows,
                            ["---:"] * (len(names) + 2))
    return lines

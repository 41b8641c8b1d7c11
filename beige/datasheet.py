import argparse
import csv
import io
import json
import math
import os
import shlex
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import matplotlib
import numpy as np
from PIL import Image, PngImagePlugin

from beige import bench, fom, measure, sheet, sweep
from beige import model as beige_model
from beige.ngspice import Session, SpiceError

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = bench.ROOT
RUN_FOLDER = ROOT / "build" / "datasheet"
MODEL_FOLDER = ROOT / "build" / "model"
SIGNOFF_FOLDER = ROOT / "build" / "signoff"
FIGURES = ROOT / "doc" / "figures"
DATASHEET = ROOT / "doc" / "datasheet.md"
FREQUENCY_RECORDS = ROOT / "doc" / "records" / "thd_frequency.json"
CONFIGURATIONS = {"beige_driver": bench.CONFIGURATIONS,
                  "csf_core": (ROOT / "signoff" / "csf_core.toml",)}

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "sf_hot")
LOOP_CORNERS = ("tt", "ss_hot", "sf_hot")
SOURCES = ("ac", "thd")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# sweeps of the model
FIT_VPPD = 4 * bench.AMPLITUDE
# largest input with every core device saturated at every corner, from the schematic runs of
# python -m beige.optable --amplitude
MAX_INPUT_VPPD = 0.68
AMPLITUDES_VPPD = tuple(round(0.1 * step, 2) for step in range(1, 7)) + (MAX_INPUT_VPPD,)
FREQUENCY_RANGE = (10e6, 500e6)
FREQUENCY_POINTS = 12
HARMONICS = range(2, 6)
# the sweep repeats the thd bench's own point, so both must agree to this much
AGREEMENT_DB = 0.01

# transistor points beside the model
TRANSISTOR_BINS = sweep.BINS
DIFFERENCE_DB = 2.0
SIGNOFF_COMMAND = "signoff run signoff/beige_driver.toml"
OUTPUT_KEYS = tuple(key for key in ("rout", "r2", "r3") if key in beige_model.RECORD_KEYS)

# rough minutes a run, to start the longest chains first
COST = {"model": 11, "core_ac": 1, "loop_ac": 1, "loop_thd": 7}

FIGURE_SIZE = (8, 5)
DPI = 100


class DatasheetError(RuntimeError):
    pass


# coherent tones of the 256-sample record

def bin_frequency(tone_bin, samples=bench.SAMPLES, clock=bench.CLOCK):
    return tone_bin / (samples * clock)


def check_bin(tone_bin, samples=bench.SAMPLES, harmonics=HARMONICS):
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


def frequency_bin(frequency, samples=bench.SAMPLES, clock=bench.CLOCK):
    """The bin of a tone that must sit exactly on an odd bin of the record."""
    exact = frequency * samples * clock
    tone_bin = round(exact)
    if abs(exact - tone_bin) > 1e-6:
        raise DatasheetError(f"{frequency:.6g} Hz lies between bins {math.floor(exact)} and {math.ceil(exact)}")
    return check_bin(tone_bin, samples)


def coherent_bins(low, high, count, samples=bench.SAMPLES, clock=bench.CLOCK, keep=bench.TONE_BIN):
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


# figures printed by the benches

def read_figures(text, names):
    try:
        return fom.parse_figures(text, names)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


# sign-off results

def read_values(path):
    """Rows of a sign-off values.csv, each checked for its five fields and a finite value."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, make signoff writes it")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path} does not start with the columns {','.join(VALUE_COLUMNS)}")
    entries = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUE_COLUMNS) or not all(field.strip() for field in fields):
            raise DatasheetError(f"{path}, line {number}: {','.join(fields)!r} is garbled")
        entry = dict(zip(VALUE_COLUMNS, (field.strip() for field in fields)))
        try:
            value = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: value {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: value {entry['value']!r} is not finite")
        corner, _, sample = entry["where"].partition(" sample ")
        if corner not in CORNERS or (sample and not sample.isdigit()):
            raise DatasheetError(f"{path}, line {number}: {entry['where']!r} names no corner")
        entries.append(dict(entry, number=value, corner=corner))
    if not entries:
        raise DatasheetError(f"{path} holds no row")
    return entries


def read_limits(configurations):
    limits = {}
    for path in configurations:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"{path}: row {spec['name']} has no limit")
            limits[spec["name"]] = spec
    return limits


def worst_entry(entries, spec):
    """The entry with the least margin to its limit, or to the nearer limit of a window."""
    margins = [min(entry["number"] - spec.get("min", -math.inf), spec.get("max", math.inf) - entry["number"])
               for entry in entries]
    index, _ = measure.worst(margins, "min")
    return entries[index]


def results_table(entries, limits):
    """Per row: limit, unit, worst entry at each corner with its sample count, and the netlists named."""
    rows = {}
    for entry in entries:
        if entry["row"] not in limits:
            raise DatasheetError(f"row {entry['row']} has no limit in the sign-off configuration")
        rows.setdefault(entry["row"], []).append(entry)
    table = []
    for name, group in rows.items():
        spec = limits[name]
        units = {entry["unit"] for entry in group}
        if len(units) != 1:
            raise DatasheetError(f"row {name} is given in {', '.join(sorted(units))}")
        cells = {}
        for corner in CORNERS:
            here = [entry for entry in group if entry["corner"] == corner]
            if here:
                cells[corner] = (worst_entry(here, spec), len(here))
        netlists = sorted({entry["netlist"] for entry in group})
        table.append({"row": name, "spec": spec, "unit": units.pop(), "cells": cells, "netlists": netlists})
    return table


def signoff_thd(folder, corners):
    """The sign-off thd row at each corner, the transistors' figure at the thd bench's own input."""
    path = Path(folder) / "beige_driver" / "spec" / "values.csv"
    points = {}
    for entry in read_values(path):
        if entry["row"] != "thd":
            continue
        if entry["unit"] != "dBc" or entry["corner"] in points or entry["where"] != entry["corner"]:
            raise DatasheetError(f"{relative(path)}: thd row {entry['where']!r} in {entry['unit']} is garbled")
        points[entry["corner"]] = entry["number"]
    missing = [corner for corner in corners if corner not in points]
    if missing:
        raise DatasheetError(f"{relative(path)} holds no thd figure at {', '.join(missing)}")
    return {"values": relative(path), "command": SIGNOFF_COMMAND,
            "points": {corner: points[corner] for corner in corners}}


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
    bench.set_supply(session, vdd)
    bench.set_code(session, vdd, "vb", 4, bias_code)
    bench.set_code(session, vdd, "vo", 5, offset_code)


def sampled_thd(session, vdd, tone_bin):
    """THD and SINAD of OUT sampled as the thd bench samples it, with the tone on any bin."""
    figures = bench.thd_run(session, vdd, bench.LEAD, tone_bin=tone_bin)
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
    osdi = bench.compile_model(folder)
    header, _, vdd, temp = bench.standalone_header(corner, folder)

    session = Session(osdi=bench.OSDI + [osdi])
    session.log_to(folder / "ngspice.log")
    dut = "ndut vdd 0 inp inn outp outn iref b3 b2 b1 b0 o4 o3 o2 o1 o0 beige_model"
    session.load(bench.die_deck(header, None, card, ROOT / "benches/load.spice", dut, "beige-driver model"))
    set_conditions(session, vdd, temp, record["bias_code"], record["offset_code"])
    reference = bench.thd_run(session, vdd, bench.LEAD)

    # thd_run saves the nodes that the sweeps read
    amplitude = []
    for vppd in AMPLITUDES_VPPD:
        bench.set_tone(session, vppd / 4, bench.TONE)
        amplitude.append(dict(sampled_thd(session, vdd, frequency_bin(bench.TONE)), vppd=vppd))
    frequency = []
    for hz in [bin_frequency(tone_bin) for tone_bin in model_bins()]:
        bench.set_tone(session, FIT_VPPD / 4, hz)
        frequency.append(dict(sampled_thd(session, vdd, frequency_bin(hz)), bin=frequency_bin(hz), hz=hz))

    for sweep, key, value in ((amplitude, "vppd", FIT_VPPD), (frequency, "bin", bench.TONE_BIN)):
        point = next(point for point in sweep if math.isclose(point[key], value))
        if abs(point["thd_dbc"] - reference["thd_dbc"]) > AGREEMENT_DB:
            raise DatasheetError(f"{corner}: the sweep gives {point['thd_dbc']:.3f} dBc at {FIT_VPPD} Vppd on bin "
                                 f"{bench.TONE_BIN}, thd_run {reference['thd_dbc']:.3f} dBc")
    result = {"corner": corner, "record": relative(record_path), "bias_code": record["bias_code"],
              "offset_code": record["offset_code"], "c2": record["c2"], "c3": record["c3"],
              **{key: record[key] for key in OUTPUT_KEYS},
              "reference_thd_dbc": reference["thd_dbc"], "amplitude": amplitude, "frequency": frequency}
    (folder / "thd.json").write_text(json.dumps(result, indent=1) + "\n")


# one corner of the extracted core, in its own process

def measure_core(corner, folder):
    folder = Path(folder)
    die = bench.Die(corner, folder, extracted=True)
    die.prepare()
    die.session.command("ac dec 40 1e6 20e9")
    freq = np.real(die.session.vector("frequency"))
    gain = die.session.vector("v(outp)") - die.session.vector("v(outn)")
    bw, peaking = measure.bandwidth(freq, gain)
    np.savez(folder / "ac.npz", frequency=freq, gain=gain)
    result = {"corner": corner, "bias_code": die.bias_code, "offset_code": die.offset_code, "bw_hz": bw,
              "peaking_db": peaking, "gain_10mhz_db": 20 * math.log10(abs(np.interp(1e7, freq, np.abs(gain))))}
    (folder / "ac.json").write_text(json.dumps(result, indent=1) + "\n")


# subprocesses

def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def inside_project(path):
    """A sign-off folder that generated lines may name: an absolute folder of one machine means nothing on another."""
    path = Path(path).resolve()
    if not path.is_relative_to(ROOT):
        raise DatasheetError(f"{path} is outside the project, copy the run into build/signoff and name that")
    return path


def run_process(arguments, folder, log_name="run.log"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # a sign-off header in the environment would give every corner the same models
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    start = time.monotonic()
    result = subprocess.run([sys.executable, *arguments], cwd=ROOT, env=environment, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    (folder / log_name).write_text(f"$ {shlex.join(['python', *arguments])}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
        raise DatasheetError(f"{shlex.join(arguments)} exited with {result.returncode}, see "
                             f"{relative(folder / log_name)}\n{tail}")
    return result.stdout, time.monotonic() - start


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{relative(path)} is missing")
    return json.loads(path.read_text())


class Task:
    def __init__(self, name, part, cost, action, after=()):
        self.name, self.part, self.cost, self.action, self.after = name, part, cost, action, tuple(after)


def run_tasks(tasks, jobs):
    """Runs every task at most jobs at a time, the ready task with the longest chain behind it first."""
    chain = {}
    for task in reversed(tasks):
        chain[task.name] = task.cost + sum(chain[other.name] for other in tasks if task.name in other.after)
    pending = sorted(tasks, key=lambda task: -chain[task.name])
    results, failures, running, seconds = {}, {}, {}, {}
    with ThreadPoolExecutor(jobs) as pool:
        while pending or running:
            for task in list(pending):
                if any(name in failures for name in task.after):
                    pending.remove(task)
                    failures[task.name] = "not run, an earlier run failed"
                elif len(running) < jobs and all(name in results for name in task.after):
                    pending.remove(task)
                    running[pool.submit(task.action, results)] = task
            if not running:
                break
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                task = running.pop(future)
                try:
                    results[task.name], seconds[task.name] = future.result()
                    print(f"{task.name}: done in {seconds[task.name] / 60:.1f} min", flush=True)
                except (DatasheetError, OSError, ValueError) as error:
                    failures[task.name] = str(error)
                    print(f"{task.name}: failed", flush=True)
    return results, failures, seconds


# parts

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


def core_tasks(corners):
    tasks = []
    for corner in corners:
        folder = RUN_FOLDER / "ac" / corner

        def action(results, corner=corner, folder=folder):
            (folder / "ac.json").unlink(missing_ok=True)
            _, seconds = run_process(["-m", "beige.datasheet", "--measure", "ac", "--corner", corner,
                                      "--folder", str(folder)], folder)
            return read_json(folder / "ac.json"), seconds
        tasks.append(Task(f"core {corner}", "ac", COST["core_ac"], action))
    return tasks


def loop_tasks(corners):
    """Closed-loop ac first, since it trims; the held runs and both thd runs then hold its codes."""
    tasks = []
    for corner in corners:
        for source in SOURCES:
            for loops in ("closed", "held"):
                name = f"{source} {loops} {corner}"
                folder = RUN_FOLDER / "loops" / f"{source}_{loops}_{corner}"
                first = source == "ac" and loops == "closed"
                after = () if first else (f"ac closed {corner}",)

                def action(results, corner=corner, source=source, loops=loops, folder=folder, first=first):
                    arguments = ["-m", "beige.bench", source, "--corner", corner]
                    if loops == "held":
                        arguments.append("--held")
                    if not first:
                        trimmed = results[f"ac closed {corner}"]
                        arguments += ["--codes", str(trimmed["bias_code"]), str(trimmed["offset_code"])]
                    stdout, seconds = run_process(arguments + ["--folder", str(folder)], folder, "stdout.txt")
                    names = ["bias_code", "offset_code"] + (["bw_ghz", "peaking_db"] if source == "ac" else
                                                            ["thd_dbc", "sinad_db"])
                    figures = read_figures(stdout, names)
                    figures = dict(figures, bias_code=int(figures["bias_code"]),
                                   offset_code=int(figures["offset_code"]),
                                   command=shlex.join(["build/venv/bin/python", *arguments]))
                    return figures, seconds
                cost = COST["loop_ac" if source == "ac" else "loop_thd"]
                tasks.append(Task(name, "loops", cost, action, after))
    return tasks


def collect_model(results, corners, command, transistor, signoff):
    entries = [results[f"model {corner}"] for corner in corners]
    # fails here on a transistor bin that the model sweep missed, before the figures are drawn
    compare_points(entries, transistor)
    return {"command": command, "corners": entries, "transistor": transistor, "signoff_thd": signoff}


def collect_core(results, corners, command):
    return {"command": command, "corners": [results[f"core {corner}"] for corner in corners]}


def collect_loops(results, corners, command):
    runs = []
    for corner in corners:
        entry = {"corner": corner}
        for source in SOURCES:
            for loops in ("closed", "held"):
                entry[f"{source}_{loops}"] = results[f"{source} {loops} {corner}"]
        codes = {(entry[key]["bias_code"], entry[key]["offset_code"]) for key in entry if key != "corner"}
        if len(codes) != 1:
            raise DatasheetError(f"{corner}: the closed and held runs hold different codes {sorted(codes)}")
        runs.append(entry)
    return {"command": command, "corners": runs}


# figures

def caption(figure, source, command):
    text = textwrap.fill(f"Source: {source}. Target make datasheet, command {command}.", 150)
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")
    return text.count("\n") + 1


def save(figure, name, title, source, command):
    path = FIGURES / name
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = caption(figure, source, command)
    figure.tight_layout(rect=(0, 0.01 + 0.022 * lines, 1, 1))
    rendered = io.BytesIO()
    figure.savefig(rendered, format="png", dpi=DPI)
    plt.close(figure)

    # a palette of 256 colours keeps a figure of many sloped lines under the size limit
    info = PngImagePlugin.PngInfo()
    for key, value in (("Title", title), ("Description", f"Source: {source}. Target make datasheet, command "
                                                         f"{command}."), ("Software", "beige/datasheet.py")):
        info.add_text(key, value)
    Image.open(rendered).convert("RGB").quantize(256).save(path, pnginfo=info, optimize=True)
    size = path.stat().st_size
    if size > 80_000:
        raise DatasheetError(f"{relative(path)} is {size // 1000} kB, more than 80 kB")
    print(f"{relative(path)}: {size // 1000} kB", flush=True)


def model_sources(data):
    corners = data["corners"]
    records = {entry["record"] for entry in corners}
    if records == {relative(MODEL_FOLDER / entry["corner"] / "model_record.json") for entry in corners}:
        records = {relative(MODEL_FOLDER / "CORNER" / "model_record.json")}
    return ", ".join(sorted(records))


def plot_model(data):
    corners = data["corners"]
    records = model_sources(data)
    signoff = data["signoff_thd"]
    transistor = data["transistor"]

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for entry in corners:
        points = entry["amplitude"]
        line, = axes.plot([point["vppd"] for point in points], [point["thd_dbc"] for point in points], marker="o",
                          markersize=3, label=entry["corner"])
        axes.plot(FIT_VPPD, signoff["points"][entry["corner"]], linestyle="none", marker="D", markersize=6,
                  markerfacecolor="none", color=line.get_color())
    axes.plot([], [], linestyle="none", marker="D", markerfacecolor="none", color="0.2",
              label="transistors, sign-off thd")
    left, right = AMPLITUDES_VPPD[0] - 0.04, MAX_INPUT_VPPD + 0.04
    axes.axvspan(FIT_VPPD, right, color="0.9", zorder=0)
    axes.axvline(FIT_VPPD, color="0.5", linestyle="--", linewidth=0.8)
    axes.text(FIT_VPPD - 0.01, 0.97, f"cubic fitted at {FIT_VPPD:g} Vppd, extrapolated to the right", fontsize=8,
              transform=axes.get_xaxis_transform(), va="top", ha="right")
    axes.set_xlim(left, right)
    axes.set_xlabel("input amplitude (Vppd)")
    axes.set_ylabel("THD, harmonics 2 to 5 (dBc)")
    title = (f"Model THD over amplitude up to {MAX_INPUT_VPPD:g} Vppd at {bin_frequency(bench.TONE_BIN) / 1e6:.5g} "
             "MHz, 1 GS/s, 256 samples")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower right")
    source = (f"lines, behavioural model, {records}; diamonds, sign-off thd row in {signoff['values']} "
              f"({signoff['command']})")
    save(figure, "thd_amplitude.png", title, source, data["command"])

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for entry in corners:
        points = entry["frequency"]
        line, = axes.plot([point["hz"] / 1e6 for point in points], [point["thd_dbc"] for point in points],
                          marker="o", markersize=3, label=entry["corner"])
        here = [point for point in transistor["points"] if point["corner"] == entry["corner"]]
        axes.plot([bin_frequency(point["bin"]) / 1e6 for point in here], [point["thd_dbc"] for point in here],
                  linestyle="none", marker="s", markersize=6, markerfacecolor="none", color=line.get_color())
    axes.plot([], [], linestyle="none", marker="s", markerfacecolor="none", color="0.2",
              label=f"transistors, {transistor['core']}")
    axes.set_xscale("log")
    axes.set_xticks([10, 20, 50, 100, 200, 500], ["10", "20", "50", "100", "200", "500"])
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("THD, harmonics 2 to 5 (dBc)")
    title = f"Model and transistor THD over frequency at {FIT_VPPD:g} Vppd, 1 GS/s, 256 samples, odd bins"
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(fontsize=8)
    source = (f"lines, behavioural model, {records}; squares, {transistor['core']}, {transistor['record']} "
              f"({transistor['command']})")
    save(figure, "thd_frequency.png", title, source, data["command"])


def plot_core(data):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for entry in data["corners"]:
        curve = np.load(RUN_FOLDER / "ac" / entry["corner"] / "ac.npz")
        level = 20 * np.log10(np.abs(curve["gain"]))
        level -= np.interp(math.log(1e7), np.log(curve["frequency"]), level)
        axes.plot(curve["frequency"] / 1e9, level, label=f"{entry['corner']}, {entry['bw_hz'] / 1e9:.2f} GHz")
    axes.axhline(-10 * math.log10(2), color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xticks([1e-3, 1e-2, 0.1, 1, 10], ["0.001", "0.01", "0.1", "1", "10"])
    axes.set_xlim(1e-3, 20)
    axes.set_ylim(-20, 3)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain over the gain at 10 MHz (dB)")
    title = "Differential gain, extracted csf_core, switches on, 1 pF loads, after the trim"
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(fontsize=8, loc="lower left", title="corner, -3 dB", title_fontsize=8)
    save(figure, "ac_extracted.png", title, "extracted csf_core (build/merged/csf_core.spice)", data["command"])


def plot_loops(data):
    corners = [entry["corner"] for entry in data["corners"]]
    positions = np.arange(len(corners))
    width = 0.38
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for axes, source, key, label in ((left, "ac", "bw_ghz", "-3 dB bandwidth (GHz)"),
                                     (right, "thd", "thd_dbc", "THD, harmonics 2 to 5 (dBc)")):
        for shift, loops, colour in ((-width / 2, "closed", "tab:blue"), (width / 2, "held", "tab:orange")):
            values = [entry[f"{source}_{loops}"][key] for entry in data["corners"]]
            bars = axes.bar(positions + shift, values, width, label=f"loops {loops}", color=colour)
            axes.bar_label(bars, fmt="%.2f" if source == "ac" else "%.1f", fontsize=7)
        axes.set_xticks(positions, corners)
        axes.set_xlabel("corner")
        axes.set_ylabel(label)
        axes.grid(True, axis="y", linewidth=0.4)
        axes.margins(y=0.15)
    left.legend(fontsize=8, loc="lower left")
    title = "Current loops closed and held, schematic, codes of the closed-loop trim"
    figure.suptitle(title, fontsize=10)
    save(figure, "loops_closed_held.png", title, "schematic (netlist/), beige.bench ac and thd", data["command"])


# the tables file

def markdown_table(header, rows, align):
    lines = ["| " + " | ".join(header) + " |", "| " + " | ".join(align) + " |"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    return f"at least {spec['min']:g}" if "min" in spec else f"at most {spec['max']:g}"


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
             f"{bench.LEAD * 1e12:g} ps before each fall of the switch gate, 256 coherent samples at 1 GS/s, and THD "
             "counts harmonics 2 to 5 folded into the first Nyquist zone.", "",
             f"Made by `{data['command']}`.", ""]
    output_columns = {"rout": "rout (ohm)", "r2": "r2 (V/A^2)", "r3": "r3 (V/A^3)"}
    for entry in corners:
        missing = [key for key in OUTPUT_KEYS if key not in entry]
        if missing:
            raise DatasheetError(f"{entry['corner']}: the model run holds no {', '.join(missing)}, run the thd part")
    lines += markdown_table(
        ["Corner", "Record", "Bias code", "Offset code", "c2 (1/V)", "c3 (1/V^2)",
         *(output_columns[key] for key in OUTPUT_KEYS), f"thd_run, {FIT_VPPD:g} Vppd, bin {bench.TONE_BIN} (dBc)"],
        [[entry["corner"], entry["record"], entry["bias_code"], entry["offset_code"], f"{entry['c2']:.3g}",
          f"{entry['c3']:.3g}", *(f"{entry[key]:.3g}" for key in OUTPUT_KEYS),
          f"{entry['reference_thd_dbc']:.2f}"] for entry in corners],
        ["---", "---", "---:", "---:", "---:", "---:"] + ["---:"] * len(OUTPUT_KEYS) + ["---:"])

    lines += ["", f"Over amplitude, the tone is on bin {bench.TONE_BIN} "
              f"({bin_frequency(bench.TONE_BIN) / 1e6:.5g} MHz). The sweep ends at {MAX_INPUT_VPPD:g} Vppd, the "
              "largest input at which every core device stays saturated at every corner (schematic, "
              "`python3 -m beige.optable --amplitude A --corners tt,ss_cold,ss_hot,ff_cold,sf_hot`). The cubic was "
              f"fitted at {FIT_VPPD:g} Vppd, so the {MAX_INPUT_VPPD:g} Vppd row, marked (e), is an extrapolation of "
              f"the polynomial. The diamonds and the last row are the transistors at {FIT_VPPD:g} Vppd, the thd row "
              f"of the sign-off run (`{signoff['command']}`, {signoff['values']}).", ""]
    rows = []
    for index, vppd in enumerate(AMPLITUDES_VPPD):
        mark = " (e)" if vppd > FIT_VPPD + 1e-9 else ""
        rows.append([f"{vppd:g}{mark}"] + [f"{entry['amplitude'][index]['thd_dbc']:.2f}" for entry in corners])
    rows.append([f"{FIT_VPPD:g}, transistors"] + [f"{signoff['points'][name]:.2f}" for name in names])
    lines += ["![THD over amplitude](figures/thd_amplitude.png)", ""]
    lines += markdown_table(["Input (Vppd)"] + [f"{name} (dBc)" for name in names], rows,
                            ["---:"] * (len(names) + 1))

    comparison = compare_points(corners, transistor)
    recorded = ", ".join(str(tone_bin) for tone_bin in TRANSISTOR_BINS)
    lines += ["", f"Over frequency, the input is {FIT_VPPD:g} Vppd. Every tone is on an odd bin k of the record "
              "(k times 1e9/256 Hz), so no harmonic from 2 to 5 folds onto the tone or DC. The row of bin "
              f"{bench.TONE_BIN} agrees with thd_run within {AGREEMENT_DB} dB at every corner. The squares are the "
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


def core_section(data):
    lines = ["## Frequency response of the extracted core", "",
             "The whole buffer runs with csf_core from build/merged/csf_core.spice, after its own 27 C trim, from "
             "the 50 ohm sources to OUTP - OUTN with the switches on (`ac dec 40 1e6 20e9`). The curves are in "
             "build/datasheet/ac.", "", f"Made by `{data['command']}`.", "",
             "![Extracted frequency response](figures/ac_extracted.png)", ""]
    lines += markdown_table(
        ["Corner", "Bias code", "Offset code", "Gain at 10 MHz (dB)", "-3 dB bandwidth (GHz)", "Peaking (dB)"],
        [[entry["corner"], entry["bias_code"], entry["offset_code"], f"{entry['gain_10mhz_db']:.2f}",
          f"{entry['bw_hz'] / 1e9:.3f}", f"{entry['peaking_db']:.4f}"] for entry in data["corners"]],
        ["---", "---:", "---:", "---:", "---:", "---:"])
    return lines


def loops_section(data):
    lines = ["## Current loops closed and held", "",
             "With the loops held, the mirror gates of the schematic sit at their own DC level through 1 Gohm and "
             "1 uF, which opens both current loops at every frequency of the runs. Each corner is trimmed once with the loops "
             "closed, and every run of that corner holds the same codes.", "",
             f"Made by `{data['command']}`, which runs these commands, each in its own folder under "
             "build/datasheet/loops:", ""]
    for entry in data["corners"]:
        for key in ("ac_closed", "ac_held", "thd_closed", "thd_held"):
            lines.append(f"- `{entry[key]['command']}`")
    lines += ["", "![Loops closed and held](figures/loops_closed_held.png)", ""]
    lines += markdown_table(
        ["Corner", "Bias code", "Offset code", "Bandwidth closed (GHz)", "Bandwidth held (GHz)",
         "THD closed (dBc)", "THD held (dBc)"],
        [[entry["corner"], entry["ac_closed"]["bias_code"], entry["ac_closed"]["offset_code"],
          f"{entry['ac_closed']['bw_ghz']:.3f}", f"{entry['ac_held']['bw_ghz']:.3f}",
          f"{entry['thd_closed']['thd_dbc']:.2f}", f"{entry['thd_held']['thd_dbc']:.2f}"]
         for entry in data["corners"]],
        ["---", "---:", "---:", "---:", "---:", "---:", "---:"])
    return lines


def signoff_section(folder, command):
    lines = ["## Sign-off results", "",
             "A cell holds the figure at that corner, and for a row with mismatch samples the worst sample against "
             "the limit. A blank cell is a corner at which the row is not judged. The netlist column is the one "
             "that the file names.", "", f"Made by `{command}`.", ""]
    for name in ("beige_driver", "csf_core"):
        path = Path(folder) / name / "spec" / "values.csv"
        limits = read_limits(CONFIGURATIONS[name])
        table = results_table(read_values(path), limits)
        lines += [f"### {name}", "", f"From {relative(path)}.", ""]
        rows = []
        for entry in table:
            cells = []
            for corner in CORNERS:
                if corner not in entry["cells"]:
                    cells.append("")
                    continue
                worst, count = entry["cells"][corner]
                cells.append(worst["value"] if count == 1 else
                             f"{worst['value']} ({worst['where'].partition(' ')[2]}, worst of {count})")
            rows.append([entry["row"], limit_text(entry["spec"]), entry["unit"]] + cells
                        + [", ".join(entry["netlists"])])
        lines += markdown_table(["Row", "Limit", "Unit", *CORNERS, "Netlist"], rows,
                                ["---", "---", "---"] + ["---:"] * len(CORNERS) + ["---"])
        absent = [spec for spec in limits if spec not in {entry["row"] for entry in table}]
        if absent:
            lines += ["", f"The file holds no figure for {', '.join(absent)}."]
        lines.append("")
    return lines[:-1]


def demoted(lines):
    return [f"#{line}" if line.startswith("##") else line for line in lines]


def write_tables(signoff_folder, command):
    inside_project(signoff_folder)
    curves = []
    for section in (model_section(read_json(RUN_FOLDER / "thd.json")), core_section(read_json(RUN_FOLDER / "ac.json")),
                    loops_section(read_json(RUN_FOLDER / "loops.json"))):
        curves += demoted(section) + [""]
    results = demoted(signoff_section(signoff_folder, command)[2:])
    sections = {
        "codes": sheet.codes_section(MODEL_FOLDER / "tt" / "model_record.json"),
        "results": "\n".join(results) + "\n",
        "pending": sheet.pending_section(ROOT / "signoff" / "pending"),
        "curves": "\n".join(curves[:-1]) + "\n",
        "model": sheet.model_section(MODEL_FOLDER) + "\n" + sheet.usage_section(),
        "comparison": sheet.comparison_section(relative(Path(signoff_folder) / "beige_driver")),
    }
    sheet.fill(DATASHEET, sections)
    print(f"{relative(DATASHEET)}: written", flush=True)


def write_signoff_tables(signoff_folder, command):
    """The sign-off results, the open items and the comparison alone, without the model's records."""
    inside_project(signoff_folder)
    sheet.fill(DATASHEET, {
        "results": "\n".join(demoted(signoff_section(signoff_folder, command)[2:])) + "\n",
        "pending": sheet.pending_section(ROOT / "signoff" / "pending"),
        "comparison": sheet.comparison_section(relative(Path(signoff_folder) / "beige_driver")),
    })
    print(f"{relative(DATASHEET)}: sign-off sections written", flush=True)


# command line

def parse_records(values):
    records = {}
    for value in values:
        corner, equals, path = value.partition("=")
        if not equals or corner not in CORNERS:
            raise DatasheetError(f"--record takes CORNER=PATH, got {value!r}")
        records[corner] = Path(path)
    return records


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m beige.datasheet")
    # no choices here: Python 3.11's argparse checks an empty list against them and refuses it
    parser.add_argument("parts", nargs="*", metavar="PART",
                        help="thd, ac, loops, tables, signoff, compare or all; all, the default, is every one of them "
                             "but signoff, which writes the sign-off sections of tables alone, and compare, which "
                             "prints the model's sweeps in build/datasheet/thd beside the transistor records")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    parser.add_argument("--model-corners", default=",".join(CORNERS),
                        help="corners of the model sweeps, with commas between them")
    parser.add_argument("--record", action="append", default=[], metavar="CORNER=PATH",
                        help="model record of one corner in place of build/model/CORNER/model_record.json")
    parser.add_argument("--signoff", default=str(SIGNOFF_FOLDER), help="folder of the sign-off runs")
    parser.add_argument("--frequency-records", default=str(FREQUENCY_RECORDS),
                        help="transistor THD over frequency, as make thd-frequency writes it")
    parser.add_argument("--measure", choices=["model", "ac"], help=argparse.SUPPRESS)
    parser.add_argument("--corner", help=argparse.SUPPRESS)
    parser.add_argument("--folder", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    unknown = sorted(set(args.parts) - {"thd", "ac", "loops", "tables", "signoff", "compare", "all"})
    if unknown:
        parser.error(f"not a part of the datasheet: {', '.join(unknown)}")
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")
    unknown = [corner for corner in args.model_corners.split(",") if corner not in CORNERS]
    if unknown:
        parser.error(f"not a corner: {', '.join(unknown)}")
    args.parts = args.parts or ["all"]
    return args


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = parse_arguments(argv)

    try:
        if args.measure == "model":
            measure_model(args.corner, parse_records([f"{args.corner}={args.record[0]}"])[args.corner], args.folder)
            return 0
        if args.measure == "ac":
            measure_core(args.corner, args.folder)
            return 0
    except (DatasheetError, SpiceError, measure.MeasureError) as error:
        print(f"error: {args.measure} at {args.corner}: {error}", file=sys.stderr)
        return 1

    model_corners = args.model_corners.split(",")
    if args.parts == ["compare"]:
        try:
            print_comparison(model_corners, args.frequency_records)
        except (DatasheetError, measure.MeasureError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    if "compare" in args.parts:
        print("error: compare runs alone", file=sys.stderr)
        return 1
    command = shlex.join(["build/venv/bin/python", "-m", "beige.datasheet", *argv])
    parts = {"thd", "ac", "loops"} & set(args.parts) if "all" not in args.parts else {"thd", "ac", "loops"}

    try:
        records = parse_records(args.record)
        if {"signoff", "tables", "all"} & set(args.parts):
            inside_project(args.signoff)
        tasks = []
        if "thd" in parts:
            tasks += model_tasks(model_corners, records)
        if "ac" in parts:
            tasks += core_tasks(CORNERS)
        if "loops" in parts:
            tasks += loop_tasks(LOOP_CORNERS)
        # every record is read before any simulation starts
        transistor = signoff = None
        if "thd" in parts:
            transistor = read_transistor_points(args.frequency_records, model_corners)
            signoff = signoff_thd(args.signoff, model_corners)
        for corner in model_corners if "thd" in parts else ():
            beige_model.read_record(records.get(corner, MODEL_FOLDER / corner / "model_record.json"))
        if "ac" in parts and not (bench.EXTRACTED / "csf_core.spice").is_file():
            raise DatasheetError("build/merged/csf_core.spice is missing, run make extract first")
    except (DatasheetError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # a part that fails must not leave the figures of an earlier run for the tables
    RUN_FOLDER.mkdir(parents=True, exist_ok=True)
    for part in parts:
        (RUN_FOLDER / f"{part}.json").unlink(missing_ok=True)
    results, failures, seconds = run_tasks(tasks, args.jobs)

    def collect_thd(results, corners, command):
        return collect_model(results, corners, command, transistor, signoff)

    steps = (("thd", model_corners, collect_thd, plot_model), ("ac", CORNERS, collect_core, plot_core),
             ("loops", LOOP_CORNERS, collect_loops, plot_loops))
    for part, corners, collect, plot in steps:
        if part not in parts or any(task.part == part and task.name in failures for task in tasks):
            continue
        try:
            data = collect(results, corners, command)
            data["minutes"] = {task.name: round(seconds[task.name] / 60, 2) for task in tasks if task.part == part}
            (RUN_FOLDER / f"{part}.json").write_text(json.dumps(data, indent=1) + "\n")
            plot(data)
        except DatasheetError as error:
            failures[part] = str(error)
    if failures:
        for name, reason in failures.items():
            print(f"error: {name}: {reason}", file=sys.stderr)
        return 1

    if "signoff" in args.parts and not {"tables", "all"} & set(args.parts):
        try:
            write_signoff_tables(args.signoff, command)
        except (DatasheetError, measure.MeasureError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    if {"tables", "all"} & set(args.parts):
        try:
            write_tables(args.signoff, command)
        except (DatasheetError, measure.MeasureError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

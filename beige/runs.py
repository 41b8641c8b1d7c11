import json
import math
import os
import shlex
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from beige import fom, measure
from beige.die import ROOT, Die

RUN_FOLDER = ROOT / "build" / "datasheet"
MODEL_FOLDER = ROOT / "build" / "model"
SIGNOFF_FOLDER = ROOT / "build" / "signoff"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "sf_hot")
LOOP_CORNERS = ("tt", "ss_hot", "sf_hot")
SOURCES = ("ac", "thd")

# rough minutes a run, to start the longest chains first
COST = {"model": 11, "core_ac": 1, "loop_ac": 1, "loop_thd": 7}


class DatasheetError(RuntimeError):
    pass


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


# figures printed by the benches

def read_figures(text, names):
    try:
        return fom.parse_figures(text, names)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


# one corner of the extracted core, in its own process

def measure_core(corner, folder):
    folder = Path(folder)
    die = Die(corner, folder, extracted=True)
    die.prepare()
    die.session.command("ac dec 40 1e6 20e9")
    freq = np.real(die.session.vector("frequency"))
    gain = die.session.vector("v(outp)") - die.session.vector("v(outn)")
    bw, peaking = measure.bandwidth(freq, gain)
    np.savez(folder / "ac.npz", frequency=freq, gain=gain)
    result = {"corner": corner, "bias_code": die.bias_code, "offset_code": die.offset_code, "bw_hz": bw,
              "peaking_db": peaking, "gain_10mhz_db": 20 * math.log10(abs(np.interp(1e7, freq, np.abs(gain))))}
    (folder / "ac.json").write_text(json.dumps(result, indent=1) + "\n")


# core and loop runs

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

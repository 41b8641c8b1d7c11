import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from beige import measure
from beige.die import CLOCK, MODEL_DUT, MODEL_IDEAL, OSDI, ROOT, SAMPLES, die_deck, set_code, set_supply
from beige.ngspice import Session, SpiceError
from beige.sampling import clocked_record, set_tone, thd_run

# a worker that has not finished in this time fails the bench; the longest run, a 256-sample transistor
# record at a slow corner, takes under 4 minutes on one core
TIMEOUT = 1200
JOB_KEYS = ("kind", "header", "netlist", "top", "load", "vdd", "temp", "bias_code", "offset_code", "tone_bin",
            "samples", "amplitude", "lead", "card", "osdi")
KINDS = ("record", "thd")
RECORD_ARRAYS = ("instants", "current", "loaded", "unloaded")


def default_workers():
    """Workers of one model bench: MODEL_WORKERS if set, else one a core up to 8."""
    text = os.environ.get("MODEL_WORKERS")
    if text is None:
        return min(8, os.cpu_count() or 1)
    try:
        count = int(text)
    except ValueError:
        raise SystemExit(f"MODEL_WORKERS={text!r} is not a whole number") from None
    if count < 1:
        raise SystemExit(f"MODEL_WORKERS={count} must be at least 1")
    return count


# one worker

def read_job(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"job {path} is missing")
    try:
        job = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SpiceError(f"job {path} is not readable: {error}") from error
    missing = [key for key in JOB_KEYS if key not in job]
    if missing:
        raise SpiceError(f"job {path} lacks {', '.join(missing)}")
    if job["kind"] not in KINDS:
        raise SpiceError(f"job {path}: kind {job['kind']!r} is not one of {', '.join(KINDS)}")
    if bool(job["card"]) != bool(job["osdi"]):
        raise SpiceError(f"job {path}: a model run needs both its card and its compiled module")
    return job


def open_session(job, folder):
    """The loaded deck of a job at its corner and codes: the transistors, or the model when the job names a card."""
    if job["card"]:
        session = Session(osdi=[*OSDI, job["osdi"]])
        deck = die_deck(job["header"], None, job["card"], job["load"], MODEL_DUT, "beige-driver model", probes=True)
    else:
        session = Session(osdi=OSDI)
        deck = die_deck(job["header"], job["netlist"], job["top"], job["load"], probes=True)
    session.log_to(folder / "ngspice.log")
    session.load(deck)
    session.set_temp(job["temp"])
    set_supply(session, job["vdd"])
    set_code(session, job["vdd"], "vb", 4, job["bias_code"])
    set_code(session, job["vdd"], "vo", 5, job["offset_code"])
    return session


def run_job(path):
    path = Path(path)
    job = read_job(path)
    folder = path.parent
    start = time.monotonic()
    session = open_session(job, folder)
    if job["kind"] == "record":
        ideal = MODEL_IDEAL if job["card"] else None
        record = clocked_record(session, job["amplitude"], job["lead"], job["tone_bin"], job["samples"], ideal)
        np.savez(folder / "record.npz", **{key: record[key] for key in RECORD_ARRAYS if key in record})
        result = {"tone_bin": record["tone_bin"], "step": record["step"]}
    else:
        if job["samples"] != SAMPLES:
            raise SpiceError(f"a thd job takes {SAMPLES} samples, not {job['samples']}")
        set_tone(session, job["amplitude"], job["tone_bin"] / (SAMPLES * CLOCK))
        figures = thd_run(session, job["vdd"], job["lead"], tone_bin=job["tone_bin"])
        result = {key: float(figures[key]) for key in ("thd_dbc", "sinad_db", "power_mw")}
    result["seconds"] = time.monotonic() - start
    # written last, so that a result file means a finished run
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m beige.workers FOLDER/job.json", file=sys.stderr)
        return 2
    try:
        run_job(argv[0])
    except (SpiceError, measure.MeasureError) as error:
        print(f"error: worker {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


# the pool in the bench's own process

def worker_job(die, kind, bias_code, tone_bin, samples, card=None, osdi=None):
    """A clocked run of the die at its corner and offset code, held at bias_code: the transistors, or the model
    of card."""
    temp, vdd = die.corner_conditions
    return {"kind": kind, "header": die.header, "netlist": die.netlist_path, "top": die.top, "load": die.load,
            "vdd": vdd, "temp": temp, "bias_code": bias_code, "offset_code": die.offset_code, "tone_bin": tone_bin,
            "samples": samples, "amplitude": die.amplitude, "lead": die.lead, "card": card, "osdi": osdi}


def read_result(folder, kind):
    """What a finished worker left in its folder; a missing or short result fails."""
    folder = Path(folder)
    path = folder / "result.json"
    if not path.is_file():
        raise SpiceError(f"worker {folder} left no result")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SpiceError(f"worker {folder} left a result that is not readable: {error}") from error
    if not isinstance(result, dict) or "seconds" not in result:
        raise SpiceError(f"worker {folder} left a result without its time")
    if kind == "record":
        if "tone_bin" not in result or "step" not in result:
            raise SpiceError(f"worker {folder} left a record without its tone bin and time step")
        if not (folder / "record.npz").is_file():
            raise SpiceError(f"worker {folder} left no record")
        arrays = np.load(folder / "record.npz")
        missing = [key for key in ("instants", "current", "loaded") if key not in arrays]
        if missing:
            raise SpiceError(f"worker {folder} left a record without {', '.join(missing)}")
        result.update({key: arrays[key] for key in arrays.files})
        result["tone_bin"] = int(result["tone_bin"])
    else:
        missing = [key for key in ("thd_dbc", "sinad_db", "power_mw") if key not in result]
        if missing:
            raise SpiceError(f"worker {folder} left no {', '.join(missing)}")
    return result


class Pool:
    """Parallel workers under one folder; each job runs in its own sub-folder."""

    def __init__(self, folder, workers, timeout=TIMEOUT, command=(sys.executable, "-m", "beige.workers")):
        self.folder = Path(folder)
        self.timeout = timeout
        self.command = list(command)
        self.executor = ThreadPoolExecutor(workers)
        self.seconds = {}

    def submit(self, name, job):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for stale in ("result.json", "record.npz"):
            (folder / stale).unlink(missing_ok=True)
        job = {key: str(value) if isinstance(value, Path) else value for key, value in job.items()}
        (folder / "job.json").write_text(json.dumps(job, indent=1) + "\n")
        return self.executor.submit(self._run, name, folder, job["kind"])

    def _run(self, name, folder, kind):
        command = [*self.command, str(folder / "job.json")]
        with open(folder / "worker.log", "w") as log:
            try:
                result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                        stdin=subprocess.DEVNULL, timeout=self.timeout)
            except subprocess.TimeoutExpired:
                raise SpiceError(f"worker {name} did not finish within {self.timeout} s") from None
        if result.returncode != 0:
            tail = (folder / "worker.log").read_text().strip().splitlines()[-3:]
            raise SpiceError(f"worker {name} failed (exit {result.returncode}): {' '.join(tail)}")
        outcome = read_result(folder, kind)
        self.seconds[name] = outcome["seconds"]
        return outcome

    def close(self):
        self.executor.shutdown(wait=True, cancel_futures=True)


if __name__ == "__main__":
    sys.exit(main())

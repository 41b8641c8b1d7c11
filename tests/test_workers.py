import json
import sys

import numpy as np
import pytest

from beige import workers
from beige.ngspice import SpiceError


def job(**changes):
    entry = {"kind": "thd", "header": "header.spice", "netlist": "cells.spice", "top": "beige_driver.spice",
             "load": "load.spice", "vdd": 1.2, "temp": 27, "bias_code": 8, "offset_code": 15, "tone_bin": 25,
             "samples": 256, "amplitude": 0.15, "lead": 20e-12, "card": None, "osdi": None}
    entry.update(changes)
    return entry


# the job file

def test_a_whole_job_is_read_back(tmp_path):
    path = tmp_path / "job.json"
    path.write_text(json.dumps(job()))
    assert workers.read_job(path) == job()


@pytest.mark.parametrize("damage", ["missing", "garbled", "key", "kind", "card"])
def test_a_missing_or_garbled_job_fails(tmp_path, damage):
    path = tmp_path / "job.json"
    entry = job()
    if damage == "garbled":
        path.write_text('{"kind": "thd", ')
    elif damage != "missing":
        if damage == "key":
            del entry["offset_code"]
        elif damage == "kind":
            entry["kind"] = "noise"
        else:
            entry["card"] = "model_card.spice"
        path.write_text(json.dumps(entry))
    with pytest.raises(SpiceError):
        workers.read_job(path)


# what a worker leaves

def write_record(folder, keys=("instants", "current", "loaded")):
    arrays = {"instants": np.arange(64) * 1e-9, "current": np.zeros((2, 100)), "loaded": np.ones((2, 100))}
    np.savez(folder / "record.npz", **{key: arrays[key] for key in keys})


def test_a_finished_record_is_read_with_its_arrays(tmp_path):
    (tmp_path / "result.json").write_text(json.dumps({"tone_bin": 7, "step": 2.5e-12, "seconds": 40.0}))
    write_record(tmp_path)
    result = workers.read_result(tmp_path, "record")
    assert result["tone_bin"] == 7 and result["step"] == 2.5e-12
    assert result["instants"].size == 64 and result["loaded"].shape == (2, 100)


@pytest.mark.parametrize("damage", ["no result", "garbled", "no time", "no arrays", "no loaded", "no bin"])
def test_a_worker_that_left_too_little_fails(tmp_path, damage):
    result = {"tone_bin": 7, "step": 2.5e-12, "seconds": 40.0}
    if damage == "no time":
        del result["seconds"]
    elif damage == "no bin":
        del result["tone_bin"]
    if damage == "garbled":
        (tmp_path / "result.json").write_text('{"tone_bin": 7')
    elif damage != "no result":
        (tmp_path / "result.json").write_text(json.dumps(result))
    if damage == "no loaded":
        write_record(tmp_path, ("instants", "current"))
    elif damage != "no arrays":
        write_record(tmp_path)
    with pytest.raises(SpiceError):
        workers.read_result(tmp_path, "record")


def test_a_thd_result_needs_its_figures(tmp_path):
    (tmp_path / "result.json").write_text(json.dumps({"thd_dbc": -69.3, "sinad_db": 69.0, "power_mw": 9.6,
                                                      "seconds": 170.0}))
    assert workers.read_result(tmp_path, "thd")["thd_dbc"] == -69.3
    (tmp_path / "result.json").write_text(json.dumps({"thd_dbc": -69.3, "seconds": 170.0}))
    with pytest.raises(SpiceError):
        workers.read_result(tmp_path, "thd")


# the pool

def fake_worker(code):
    """A worker command that runs code with the job file as sys.argv[1]."""
    return (sys.executable, "-c", f"import json, pathlib, sys\nfolder = pathlib.Path(sys.argv[1]).parent\n{code}")


def test_the_pool_returns_each_workers_result(tmp_path):
    pool = workers.Pool(tmp_path, 2, command=fake_worker(
        "job = json.loads(pathlib.Path(sys.argv[1]).read_text())\n"
        "(folder / 'result.json').write_text(json.dumps({'thd_dbc': -60.0 - job['bias_code'], 'sinad_db': 60.0,"
        " 'power_mw': 9.0, 'seconds': 1.5}))"))
    try:
        futures = {code: pool.submit(f"code{code}", job(bias_code=code)) for code in (0, 8, 15)}
        results = {code: future.result() for code, future in futures.items()}
    finally:
        pool.close()
    assert {code: result["thd_dbc"] for code, result in results.items()} == {0: -60.0, 8: -68.0, 15: -75.0}
    assert pool.seconds == {"code0": 1.5, "code8": 1.5, "code15": 1.5}
    assert json.loads((tmp_path / "code8" / "job.json").read_text())["bias_code"] == 8


def test_a_failing_worker_fails_the_pool(tmp_path):
    pool = workers.Pool(tmp_path, 1, command=fake_worker("print('error: timestep too small'); sys.exit(1)"))
    try:
        with pytest.raises(SpiceError, match="timestep too small"):
            pool.submit("broken", job()).result()
    finally:
        pool.close()


def test_a_worker_that_exits_without_a_result_fails(tmp_path):
    pool = workers.Pool(tmp_path, 1, command=fake_worker("sys.exit(0)"))
    try:
        with pytest.raises(SpiceError, match="no result"):
            pool.submit("silent", job()).result()
    finally:
        pool.close()


def test_a_worker_that_runs_too_long_fails(tmp_path):
    pool = workers.Pool(tmp_path, 1, timeout=0.5, command=fake_worker("import time\ntime.sleep(30)"))
    try:
        with pytest.raises(SpiceError, match="did not finish"):
            pool.submit("slow", job()).result()
    finally:
        pool.close()


def test_a_stale_result_is_not_taken_for_a_new_one(tmp_path):
    (tmp_path / "again").mkdir()
    (tmp_path / "again" / "result.json").write_text(json.dumps({"thd_dbc": -99.0, "sinad_db": 99.0,
                                                                 "power_mw": 1.0, "seconds": 1.0}))
    pool = workers.Pool(tmp_path, 1, command=fake_worker("sys.exit(0)"))
    try:
        with pytest.raises(SpiceError, match="no result"):
            pool.submit("again", job()).result()
    finally:
        pool.close()


@pytest.mark.parametrize("text, count", [(None, None), ("3", 3), ("1", 1)])
def test_worker_count_from_the_environment(monkeypatch, text, count):
    if text is None:
        monkeypatch.delenv("MODEL_WORKERS", raising=False)
        assert 1 <= workers.default_workers() <= 8
    else:
        monkeypatch.setenv("MODEL_WORKERS", text)
        assert workers.default_workers() == count


@pytest.mark.parametrize("text", ["0", "three", "-2"])
def test_a_bad_worker_count_is_refused(monkeypatch, text):
    monkeypatch.setenv("MODEL_WORKERS", text)
    with pytest.raises(SystemExit):
        workers.default_workers()

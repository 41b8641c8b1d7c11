import os
import re
from pathlib import Path

import numpy as np
import pytest

from beige import gmid

# the tables are written to one folder, so these tests share a pytest-xdist worker
pytestmark = pytest.mark.xdist_group("gmid")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"


@pytest.fixture(scope="module")
def tables():
    return {kind: gmid.read_table(gmid.simulate(kind, 0.5)) for kind in gmid.DEVICES}


def curve(table, vds):
    rows = np.isclose(table["vds"], vds)
    return {name: values[rows] for name, values in table.items()}


def operating_current(vgs, vds):
    deck = gmid.RUN_FOLDER / "test_operating_point.sp"
    deck.write_text(
        "* nmos operating point\n"
        f".lib {MODELS} mos_tt\n"
        ".temp 27\n"
        f"vgate g 0 {vgs:.6f}\n"
        f"vdrain d 0 {vds:g}\n"
        "xm d g 0 0 sg13_lv_nmos w=10u l=0.5u ng=2\n"
        ".control\n"
        "op\n"
        "let current = -i(vdrain)\n"
        "print current\n"
        ".endc\n"
        ".end\n"
    )
    match = re.search(r"^current\s*=\s*(\S+)\s*$", gmid.run_ngspice(deck), re.MULTILINE)
    assert match, "operating point current missing from the ngspice output"
    return float(match.group(1))


# tables

def test_nmos_gm_id_falls_above_threshold(tables):
    sweep = curve(tables["nmos"], 0.6)
    strong = sweep["vgs"] > sweep["vth"]
    assert np.count_nonzero(strong) > 50
    assert np.all(np.diff(sweep["gm_id"][strong]) < 0)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_weak_inversion_gm_id_is_physical(tables, kind):
    bound = CHARGE / (BOLTZMANN * (27 + 273.15))
    sweep = curve(tables[kind], 0.3)
    weak = sweep["vgs"] < sweep["vth"] - 0.1
    assert np.all(sweep["gm_id"][weak] > 15)
    assert np.all(sweep["gm_id"] < bound)


# lookup

def test_nmos_lookup_matches_operating_point():
    point = gmid.lookup("nmos", 0.5, 10)
    assert 0.3 < point["vgs"] < 0.8

    direct = operating_current(point["vgs"], 0.3) / gmid.WIDTH
    assert 0.5 < point["id_per_w"] / direct < 2


def test_pmos_lookup_gives_magnitudes():
    point = gmid.lookup("pmos", 0.5, 10)
    assert point["id_per_w"] > 0
    assert 0.3 < point["vgs"] < 0.9
    assert point["vdsat"] > 0
    assert point["ft"] > 0


def test_lookup_rejects_points_outside_the_sweep():
    with pytest.raises(ValueError):
        gmid.lookup("nmos", 0.4, 10)
    with pytest.raises(ValueError):
        gmid.lookup("nmos", 0.5, 100)
    with pytest.raises(ValueError):
        gmid.lookup("nmos", 0.5, 10, vds=0.45)


# failures

def test_truncated_table_raises(tables, tmp_path):
    text = gmid.table_path("nmos", 0.5).read_text()
    path = tmp_path / "nmos_L0.5.csv"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(gmid.TableError):
        gmid.read_table(path)


def test_truncated_sweep_output_raises(tables, tmp_path):
    text = gmid.sweep_path("nmos", 0.5, 0.3).read_text()
    path = tmp_path / "sweep.txt"
    path.write_text(text[: len(text) - 40])
    with pytest.raises(gmid.TableError):
        gmid.parse_sweep(path, "nmos", 0.3)


def test_simulator_error_raises():
    deck = gmid.RUN_FOLDER / "test_error.sp"
    deck.write_text(
        "* unknown device\n"
        f".lib {MODELS} mos_tt\n"
        "vgate g 0 0.5\n"
        "xm g g 0 0 sg13_lv_nothing w=10u l=0.5u\n"
        ".control\n"
        "op\n"
        ".endc\n"
        ".end\n"
    )
    with pytest.raises(RuntimeError):
        gmid.run_ngspice(deck)


def test_missing_ngspice_raises(tables, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError):
        gmid.run_ngspice(gmid.table_path("nmos", 0.5).with_suffix(".sp"))

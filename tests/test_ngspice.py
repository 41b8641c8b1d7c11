import json
import math
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# one run folder a pytest-xdist worker, because the decks keep their names from test to test
RUN_FOLDER = ROOT / "build" / "ngspice_test" / os.environ.get("PYTEST_XDIST_WORKER", "main")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models" / "cornerMOSlv.lib"
OSDI = [str(KIT / "osdi" / name) for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
LIMIT = 60

PRELUDE = """
import json
import numpy as np
from beige.ngspice import Session, SpiceError

def failed(action):
    try:
        action()
    except SpiceError as error:
        return str(error)
    return None

result = {}
"""


def run(body, folder=RUN_FOLDER, **values):
    folder.mkdir(parents=True, exist_ok=True)
    script = PRELUDE + textwrap.dedent(body) + "\nprint(json.dumps(result))\n"
    for name, value in values.items():
        script = script.replace(f"@{name}@", repr(value))
    environment = dict(os.environ, PYTHONPATH=str(ROOT))

    # each case gets its own process because libngspice allows one session per process
    finished = subprocess.run(
        [sys.executable, "-c", script],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
        stdin=subprocess.DEVNULL,
        timeout=LIMIT,
    )
    assert finished.returncode == 0, finished.stderr
    assert finished.stderr == ""
    lines = finished.stdout.splitlines()
    assert len(lines) == 1, f"the library printed to the terminal:\n{finished.stdout}"
    return json.loads(lines[0])


# plain devices

def test_rc_lowpass_corner():
    result = run(
        """
        session = Session()
        session.load('''* rc lowpass
        vin in 0 dc 0 ac 1
        r1 in out 1k
        c1 out 0 1n
        .end''')
        corner = 1 / (2 * np.pi * 1e3 * 1e-9)
        session.command(f"ac lin 1 {corner} {corner}")
        response = session.vector("v(out)")
        result["complex"] = bool(np.iscomplexobj(response))
        result["frequency"] = float(session.vector("frequency")[0].real)
        result["corner"] = corner
        result["magnitude"] = float(abs(response[0]))
        result["phase"] = float(np.degrees(np.angle(response[0])))
        """
    )
    assert result["complex"]
    assert result["frequency"] == pytest.approx(result["corner"], rel=1e-9)
    assert result["magnitude"] == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert result["phase"] == pytest.approx(-45, abs=0.45)


def test_divider_op_and_alter():
    result = run(
        """
        session = Session()
        session.load('''* divider
        vsupply top 0 1.2
        r1 top mid 1k
        r2 mid 0 3k
        .end''')
        before = session.op()
        result["before"] = before["v(mid)"]
        result["current"] = before["i(vsupply)"]
        session.alter("vsupply", 2.0)
        after = session.op()
        result["after"] = after["v(mid)"]
        result["kept"] = before["v(mid)"]
        result["names"] = sorted(after.keys())
        """
    )
    assert result["before"] == pytest.approx(0.9, rel=1e-9)
    assert result["current"] == pytest.approx(-1.2 / 4e3, rel=1e-9)
    assert result["after"] == pytest.approx(1.5, rel=1e-9)
    assert result["kept"] == pytest.approx(0.9, rel=1e-9)
    assert result["names"] == ["mid", "top", "vsupply#branch"]


def test_rc_step_reaches_63_percent_at_tau():
    result = run(
        """
        session = Session()
        session.load('''* rc step
        vin in 0 pwl(0 0 1p 1)
        r1 in out 1k
        c1 out 0 1n
        .end''')
        session.command("tran 1n 5u 0 1n")
        time = session.vector("time")
        output = session.vector("v(out)")
        result["points"] = len(time)
        result["tau"] = float(np.interp(1e-6, time, output))
        result["end"] = float(output[-1])
        """
    )
    assert result["points"] > 1000
    assert result["tau"] == pytest.approx(1 - math.exp(-1), rel=0.02)
    assert result["end"] == pytest.approx(1, abs=0.01)


def test_temperature_changes_diode_voltage():
    result = run(
        """
        session = Session()
        session.load('''* diode at fixed current
        ibias 0 anode 1m
        d1 anode 0 diode
        .model diode d is=1e-14
        .end''')
        result["room"] = session.op()["v(anode)"]
        session.set_temp(100)
        result["hot"] = session.op()["v(anode)"]
        result["transcript"] = [line for line in session.output() if "TEMP =" in line]
        """
    )
    assert result["hot"] < result["room"] - 0.05
    assert "TEMP = 100.000000" in result["transcript"][-1]


# kit devices

def test_nmos_op_with_osdi():
    result = run(
        """
        session = Session(osdi=@osdi@)
        session.load('''* nmos operating point
        .lib @models@ mos_tt
        vgate g 0 0.8
        vdrain d 0 0.6
        xm d g 0 0 sg13_lv_nmos w=1u l=0.13u
        .end''')
        point = session.op()
        result["current"] = -point["i(vdrain)"]
        result["gm"] = point["@n.xm.nsg13_lv_nmos[gm]"]
        """,
        osdi=OSDI,
        models=str(MODELS),
    )
    assert 1e-6 < result["current"] < 1e-3
    assert result["gm"] > 0


def test_psp_without_osdi_fails():
    result = run(
        """
        session = Session()
        result["error"] = failed(lambda: session.load('''* nmos without osdi
        .lib @models@ mos_tt
        vgate g 0 0.8
        vdrain d 0 0.6
        xm d g 0 0 sg13_lv_nmos w=1u l=0.13u
        .end'''))
        result["op"] = failed(session.op)
        """,
        models=str(MODELS),
    )
    assert result["error"] and "psp103va" in result["error"]
    assert result["op"] and "circuit not parsed" in result["op"]


# failures

def test_unknown_subcircuit_fails_on_load():
    result = run(
        """
        session = Session()
        result["error"] = failed(lambda: session.load('''* unknown subcircuit
        vsupply top 0 1
        x1 top 0 missing_cell
        .end'''))
        """
    )
    assert result["error"] and "unknown subckt" in result["error"]


def test_missing_vector_fails():
    result = run(
        """
        session = Session()
        session.load('''* divider
        vsupply top 0 1
        r1 top 0 1k
        .end''')
        point = session.op()
        result["vector"] = failed(lambda: session.vector("v(nowhere)"))
        result["point"] = failed(lambda: point["v(nowhere)"])
        result["print"] = failed(lambda: session.command("print v(nowhere)"))
        result["contains"] = "v(nowhere)" in point
        """
    )
    assert result["vector"] and "not found" in result["vector"]
    assert result["point"] and "not found" in result["point"]
    assert result["print"] and "not available" in result["print"]
    assert result["contains"] is False


def test_second_session_fails():
    result = run(
        """
        first = Session()
        result["error"] = failed(Session)
        first.load('''* still usable
        vsupply top 0 1
        r1 top 0 1k
        .end''')
        result["value"] = first.op()["v(top)"]
        """
    )
    assert result["error"] and "already in use" in result["error"]
    assert result["value"] == pytest.approx(1)


def test_unconverged_op_fails():
    result = run(
        """
        session = Session()
        session.load('''* conflicting sources
        va top 0 1
        vb top 0 2
        r1 top 0 1k
        .end''')
        result["error"] = failed(session.op)
        """
    )
    assert result["error"] and "singular matrix" in result["error"]


def test_bad_commands_fail():
    result = run(
        """
        session = Session()
        result["unknown"] = failed(lambda: session.command("frobnicate"))
        result["unloaded"] = failed(lambda: session.set_temp(50))
        result["quit"] = failed(lambda: session.command("quit"))
        result["osdi"] = failed(lambda: Session(osdi=["/nowhere/psp103.osdi"]))
        session.load('''* divider
        vsupply top 0 1
        r1 top 0 1k
        .end''')
        result["alter"] = failed(lambda: session.alter("vmissing", 1))
        result["deck"] = failed(lambda: session.load("* no end"))
        """
    )
    assert "no such command" in result["unknown"]
    assert "no circuit loaded" in result["unloaded"]
    assert "not run" in result["quit"]
    assert "already in use" in result["osdi"]
    assert "no such device" in result["alter"]
    assert ".end" in result["deck"]


def test_exit_stops_the_session():
    result = run(
        """
        session = Session()
        session.load('''* divider
        vsupply top 0 1
        r1 top 0 1k
        .end''')
        session.library.ngSpice_Command(b"quit")
        result["exit"] = session.exit
        result["op"] = failed(session.op)
        result["vector"] = failed(lambda: session.vector("v(top)"))
        """
    )
    assert result["exit"] == 0
    assert "exited" in result["op"]
    assert "exited" in result["vector"]


def test_missing_osdi_file_fails():
    result = run(
        """
        result["error"] = failed(lambda: Session(osdi=["/nowhere/psp103.osdi"]))
        """
    )
    assert result["error"] and "not found" in result["error"]


def test_missing_library_fails():
    result = run(
        """
        import ctypes.util
        import beige.ngspice
        ctypes.util.find_library = lambda name: None
        beige.ngspice.LIBRARY = "/nowhere/libngspice.so"
        result["error"] = failed(Session)
        """
    )
    assert result["error"] and "not found" in result["error"]


# transcript

def test_transcript_is_kept_and_logged():
    log = RUN_FOLDER / "transcript.log"
    result = run(
        """
        session = Session()
        session.log_to(@log@)
        session.load('''* divider
        vsupply top 0 1
        r1 top 0 1k
        .end''')
        session.command("echo marker line")
        result["output"] = session.output()
        """,
        log=str(log),
    )
    assert "marker line" in result["output"]
    assert not any(line.startswith(("stdout ", "stderr ")) for line in result["output"])
    assert log.read_text().splitlines() == result["output"]


def test_local_spiceinit_is_ignored():
    folder = RUN_FOLDER / "spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("echo read the local spiceinit\n")
    result = run(
        """
        import os
        session = Session()
        result["output"] = session.output()
        result["folder"] = os.getcwd()
        """,
        folder=folder,
    )
    assert not any("local spiceinit" in line for line in result["output"])
    assert result["folder"] == str(folder)

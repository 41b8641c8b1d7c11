import json
import math
import shutil
import subprocess

import numpy as np
import pytest

from beige import model
from beige.measure import MeasureError

FREQ = np.logspace(6, 9, 61)
GAIN, F0, Q = 0.77, 2.9e9, 0.54
AMPLITUDE = 0.3


def two_poles(freq, gain, first, second):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def cubic_record(a1, c2, c3, amplitude=AMPLITUDE, lag_deg=0.0, points=256, cycles=1):
    phase = 2 * np.pi * cycles * np.arange(points) / points - math.radians(lag_deg)
    x = amplitude * np.sin(phase)
    return a1 * (x + c2 * x ** 2 + c3 * x ** 3)


# pole pair

def test_pair_comes_back():
    fit = model.fit_pole_pair(FREQ, model.pair_response(FREQ, GAIN, F0, Q))
    assert fit["gain"] == pytest.approx(GAIN, rel=1e-6)
    assert fit["f0"] == pytest.approx(F0, rel=1e-4)
    assert fit["q"] == pytest.approx(Q, rel=1e-4)
    assert fit["fit_error"] < 1e-6


@pytest.mark.parametrize("first, second", [(1.5e9, 6e9), (6e9, 1.5e9)])
def test_real_poles_in_either_order_give_the_dominant_one_first(first, second):
    fit = model.fit_pole_pair(FREQ, two_poles(FREQ, GAIN, first, second))
    assert fit["q"] < 0.5
    low, high = model.poles(fit["f0"], fit["q"])
    assert abs(low) == pytest.approx(1.5e9, rel=1e-3)
    assert abs(high) == pytest.approx(6e9, rel=1e-3)


def test_a_moved_pole_is_told_apart():
    fit = model.fit_pole_pair(FREQ, two_poles(FREQ, GAIN, 3e9, 6e9))
    low, _ = model.poles(fit["f0"], fit["q"])
    assert abs(low) == pytest.approx(3e9, rel=1e-3)


def test_an_unstable_pair_fails():
    with pytest.raises(MeasureError):
        model.fit_pole_pair(FREQ, model.pair_response(FREQ, GAIN, F0, -Q))


@pytest.mark.parametrize("change", ["nan", "short", "falling", "few"])
def test_a_garbled_sweep_fails(change):
    freq, response = FREQ.copy(), model.pair_response(FREQ, GAIN, F0, Q)
    if change == "nan":
        response[10] = np.nan
    elif change == "short":
        response = response[:-1]
    elif change == "falling":
        freq = freq[::-1]
    else:
        freq, response = freq[:4], response[:4]
    with pytest.raises(MeasureError):
        model.fit_pole_pair(freq, response)


# polynomial

def test_polynomial_comes_back():
    fit = model.fit_polynomial(cubic_record(0.77, 0.02, -0.05), AMPLITUDE, 1)
    assert fit["a1"] == pytest.approx(0.77, rel=1e-9)
    assert fit["c2"] == pytest.approx(0.02, rel=1e-9)
    assert fit["c3"] == pytest.approx(-0.05, rel=1e-9)


@pytest.mark.parametrize("c2, c3", [(0.02, -0.05), (0.02, 0.05), (-0.02, -0.05), (-0.02, 0.05)])
def test_signs_of_both_terms_are_kept_through_a_delay(c2, c3):
    fit = model.fit_polynomial(cubic_record(0.77, c2, c3, lag_deg=3.0, cycles=2), AMPLITUDE, 2)
    assert fit["c2"] == pytest.approx(c2, rel=1e-9)
    assert fit["c3"] == pytest.approx(c3, rel=1e-9)
    assert fit["lag_deg"] == pytest.approx(-3.0, abs=1e-9)


def test_a_doubled_amplitude_is_not_taken_for_the_right_one():
    fit = model.fit_polynomial(cubic_record(0.77, 0.02, -0.05), 2 * AMPLITUDE, 1)
    assert fit["c2"] == pytest.approx(0.01, rel=1e-2)
    assert abs(fit["c3"] + 0.05) > 0.02


@pytest.mark.parametrize("case", ["inverted", "nan", "empty", "cycles", "amplitude"])
def test_a_bad_record_fails(case):
    record, amplitude, cycles = cubic_record(0.77, 0.02, -0.05), AMPLITUDE, 1
    if case == "inverted":
        record = -record
    elif case == "nan":
        record[3] = np.nan
    elif case == "empty":
        record = record[:0]
    elif case == "cycles":
        cycles = 0.5
    else:
        amplitude = 0.0
    with pytest.raises(MeasureError):
        model.fit_polynomial(record, amplitude, cycles)


# offset steps

def test_offset_line_comes_back():
    offsets = 4e-3 - 0.3e-3 * np.arange(32)
    fit = model.fit_offset_steps(offsets)
    assert fit["offset0"] == pytest.approx(4e-3, rel=1e-9)
    assert fit["offset_step"] == pytest.approx(-0.3e-3, rel=1e-9)
    assert fit["residual"] < 1e-12


@pytest.mark.parametrize("offsets", [np.zeros(31), np.full(32, np.nan)])
def test_wrong_offset_records_fail(offsets):
    with pytest.raises(MeasureError):
        model.fit_offset_steps(offsets)


# record

def sample_record():
    return {"corner": "tt", "bias_code": 8, "offset_code": 16, "vocm": 0.31, "idd": 6.2e-3, "riref": 9e3,
            "c2": 0.001, "c3": -0.02, "rout": 30.0, "r2": -300.0, "r3": 8e5, "offset0": 4e-3, "offset_step": -0.3e-3,
            "gain": [GAIN] * 16, "f0": [F0] * 16, "q": [Q] * 16}


# output stage

OUTPUT_FREQ = np.logspace(6, 10, 81)


@pytest.mark.parametrize("rout", [12.0, 33.0])
def test_output_resistance_comes_back(rout):
    impedance = rout * (1 + 0.05j * OUTPUT_FREQ / 1e9)
    fit = model.fit_output_resistance(OUTPUT_FREQ, impedance)
    assert fit["rout"] == pytest.approx(rout, rel=1e-9)
    assert model.fit_output_resistance(OUTPUT_FREQ, 2 * impedance)["rout"] == pytest.approx(2 * rout, rel=1e-9)


@pytest.mark.parametrize("case", ["few", "nan", "negative", "shape"])
def test_a_bad_impedance_sweep_fails(case):
    freq, impedance = OUTPUT_FREQ, np.full(OUTPUT_FREQ.size, 30.0 + 0j)
    if case == "few":
        freq, impedance = freq[:22], impedance[:22]
    elif case == "nan":
        impedance[40] = np.nan
    elif case == "negative":
        impedance = -impedance
    else:
        impedance = impedance[:-1]
    with pytest.raises(MeasureError):
        model.fit_output_resistance(freq, impedance)


def pin_voltage(r1, r2, r3, current=0.4e-3, points=256, level=0.31):
    i = current * np.sin(2 * np.pi * np.arange(points) / points)
    return level - (r1 * i + r2 * i ** 2 + r3 * i ** 3)


def test_output_polynomial_comes_back():
    fit = model.fit_output_polynomial(pin_voltage(33.0, -300.0, 8e5), 0.4e-3, 1)
    assert fit["r1"] == pytest.approx(33.0, rel=1e-6)
    assert fit["r2"] == pytest.approx(-300.0, rel=1e-6)
    assert fit["r3"] == pytest.approx(8e5, rel=1e-6)


@pytest.mark.parametrize("r2, r3", [(300.0, 8e5), (-300.0, -8e5), (-600.0, 1.6e6)])
def test_a_flipped_or_doubled_output_term_is_told_apart(r2, r3):
    fit = model.fit_output_polynomial(pin_voltage(33.0, r2, r3), 0.4e-3, 1)
    assert fit["r2"] == pytest.approx(r2, rel=1e-6)
    assert fit["r3"] == pytest.approx(r3, rel=1e-6)


@pytest.mark.parametrize("case", ["nan", "empty", "rising"])
def test_a_bad_output_record_fails(case):
    voltage = pin_voltage(33.0, -300.0, 8e5)
    if case == "nan":
        voltage[7] = np.nan
    elif case == "empty":
        voltage = voltage[:0]
    else:
        voltage = 2 * 0.31 - voltage
    with pytest.raises(MeasureError):
        model.fit_output_polynomial(voltage, 0.4e-3, 1)


def test_record_round_trip(tmp_path):
    path = tmp_path / "model_record.json"
    model.write_record(path, sample_record())
    assert model.read_record(path) == sample_record()


@pytest.mark.parametrize("damage", ["missing", "garbled", "key", "short", "text", "nan"])
def test_a_missing_or_garbled_record_fails(tmp_path, damage):
    path = tmp_path / "model_record.json"
    record = sample_record()
    if damage == "garbled":
        path.write_text('{"corner": "tt", "gain": [0.77,')
    elif damage != "missing":
        if damage == "key":
            del record["c3"]
        elif damage == "short":
            record["f0"] = record["f0"][:15]
        elif damage == "text":
            record["offset_step"] = "small"
        else:
            record["q"][3] = float("nan")
        path.write_text(json.dumps(record))
    with pytest.raises(MeasureError):
        model.read_record(path)


# the compiled module against its equations

def run_model(tmp_path, record, analysis, load=""):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to check the compiled model")
    osdi = tmp_path / "beige_driver.osdi"
    built = subprocess.run(["openvaf", str(model.SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    bits = "".join(f"vb{bit} b{bit} 0 {1.2 if record['bias_code'] >> bit & 1 else 0}\n" for bit in range(4))
    bits += "".join(f"vo{bit} o{bit} 0 {1.2 if record['offset_code'] >> bit & 1 else 0}\n" for bit in range(5))
    deck = tmp_path / "check.sp"
    deck.write_text(f"""model check
{model.model_card(record)}
vdd vdd 0 1.2
vip inp 0 dc 0 ac 0.5
vin inn 0 dc 0 ac -0.5
iref vdd iref 50u
{bits}ndut vdd 0 inp inn outp outn iref b3 b2 b1 b0 o4 o3 o2 o1 o0 beige_model
{load}
.control
pre_osdi {osdi}
{analysis}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def printed(output, name):
    values = [line.split("=")[1] for line in output.splitlines() if line.strip().startswith(f"{name} =")]
    assert values, f"{name} not printed:\n{output}"
    return [float(value.split()[0]) for value in values]


def test_compiled_model_follows_the_pair_of_its_code(tmp_path):
    record = sample_record()
    record["bias_code"], record["offset_code"] = 5, 0
    record["f0"][5], record["q"][5], record["gain"][5] = 1.7e9, 0.45, 0.7
    record["offset0"] = 0.0
    output = run_model(tmp_path, record, "ac lin 1 1.2e9 1.2e9\nlet h = v(outp) - v(outn)\n"
                                         "print mag(h) ph(h)")
    expected = model.pair_response(np.array([1.2e9]), 0.7, 1.7e9, 0.45)[0]
    assert printed(output, "mag(h)")[0] == pytest.approx(abs(expected), rel=1e-4)
    assert printed(output, "ph(h)")[0] == pytest.approx(np.angle(expected), abs=1e-4)


def test_compiled_model_applies_offset_code_and_polynomial(tmp_path):
    record = sample_record()
    record["offset_code"] = 10
    output = run_model(tmp_path, record, "dc vip 0.1 0.1 0.1\nlet y = v(outp) - v(outn)\nprint y\n"
                                         "let common = (v(outp) + v(outn)) / 2\nprint common\nprint i(vdd)")
    x = 0.1 + 4e-3 - 0.3e-3 * 10
    assert printed(output, "y")[0] == pytest.approx(GAIN * (x + 0.001 * x ** 2 - 0.02 * x ** 3), rel=1e-6)
    assert printed(output, "common")[0] == pytest.approx(0.31, rel=1e-9)
    assert printed(output, "i(vdd)")[0] == pytest.approx(-(6.2e-3 + 50e-6), rel=1e-4)


@pytest.mark.parametrize("current", [1e-3, -2e-3])
def test_compiled_model_drops_its_output_stage_under_load(tmp_path, current):
    record = sample_record()
    record["offset0"], record["offset_step"], record["c2"], record["c3"] = 0.0, 0.0, 0.0, 0.0
    output = run_model(tmp_path, record, "dc vip 0.05 0.05 0.05\nprint v(outp) v(outn)",
                       load=f"iload outp 0 dc {current}")
    drop = 30.0 * current - 300.0 * current ** 2 + 8e5 * current ** 3
    assert printed(output, "v(outp)")[0] == pytest.approx(0.31 + 0.5 * GAIN * 0.05 - drop, abs=2e-5)
    assert printed(output, "v(outn)")[0] == pytest.approx(0.31 - 0.5 * GAIN * 0.05, abs=2e-5)

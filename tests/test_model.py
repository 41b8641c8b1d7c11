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

LINEAR = {"rout": 18.0, "rrec": 15.0, "trec": 200e-12}
IMAX = 2e-3
NONLINEAR = {"r2_1": -9e4, "r3_1": -1.4e7, "rv_1": -40.0, "rvv_1": -200.0, "r2_2": 3e4, "r3_2": 5e6, "rv_2": 60.0,
             "rvv_2": 100.0, "r2_3": -1e4, "r3_3": 2e6, "rv_3": -30.0, "rvv_3": 50.0}
ZERO = {key: 0.0 for key in NONLINEAR}


# supply current of each code, linear in the DAC's 13 + code units as the bias DAC has it
IBIAS = [0.74e-3 + 0.345e-3 * (13 + code) for code in range(16)]
# the anchors' terms: at code 0 every following term is twice its middle value, at code 15 half of it
LOW = {"c2": 0.002, "c3": -0.04, **{key: 2 * value for key, value in LINEAR.items()},
       **{key: 2 * value for key, value in NONLINEAR.items()}}
HIGH = {"c2": 0.0005, "c3": -0.01, **{key: 0.5 * value for key, value in LINEAR.items()},
        **{key: 0.5 * value for key, value in NONLINEAR.items()}}


def sample_record():
    return {"corner": "tt", "bias_code": 8, "offset_code": 16, "anchor_codes": [0, 8, 15], "vocm": 0.31,
            "idd": 6.2e-3, "riref": 9e3, "c2": 0.001, "c3": -0.02, **LINEAR, "imax": IMAX, **NONLINEAR,
            "offset0": 4e-3, "offset_step": -0.3e-3, **{f"{key}_low": value for key, value in LOW.items()},
            **{f"{key}_high": value for key, value in HIGH.items()}, "gain": [GAIN] * 16, "f0": [F0] * 16,
            "q": [Q] * 16, "ibias": list(IBIAS)}


# the bias code

@pytest.mark.parametrize("bias, anchors", [(8, [0, 8, 15]), (11, [0, 11, 15]), (0, [0, 8, 15]), (15, [0, 8, 15])])
def test_anchor_codes_hold_both_ends_and_the_trimmed_code(bias, anchors):
    assert model.anchor_codes(bias) == anchors


@pytest.mark.parametrize("bias", [-1, 16, 8.0, None])
def test_an_anchor_outside_the_codes_fails(bias):
    with pytest.raises(MeasureError):
        model.anchor_codes(bias)


def test_bias_position_is_linear_in_current_on_each_side():
    anchors = [0, 8, 15]
    assert model.bias_position(IBIAS, anchors, 0) == pytest.approx(-1.0, abs=1e-12)
    assert model.bias_position(IBIAS, anchors, 8) == 0.0
    assert model.bias_position(IBIAS, anchors, 15) == pytest.approx(1.0, abs=1e-12)
    # code 4 sits 4 of 8 unit steps below the middle, code 12 4 of 7 above it
    assert model.bias_position(IBIAS, anchors, 4) == pytest.approx(-0.5, rel=1e-9)
    assert model.bias_position(IBIAS, anchors, 12) == pytest.approx(4 / 7, rel=1e-9)
    # a current off the unit line moves the position with it
    uneven = list(IBIAS)
    uneven[4] = IBIAS[0] + 0.25 * (IBIAS[8] - IBIAS[0])
    assert model.bias_position(uneven, anchors, 4) == pytest.approx(-0.75, rel=1e-9)


@pytest.mark.parametrize("case", ["short", "nan", "falling", "anchors"])
def test_bad_bias_currents_fail(case):
    ibias, anchors = list(IBIAS), [0, 8, 15]
    if case == "short":
        ibias = ibias[:15]
    elif case == "nan":
        ibias[3] = float("nan")
    elif case == "falling":
        ibias = ibias[::-1]
    else:
        anchors = [0, 15]
    with pytest.raises(MeasureError):
        model.bias_position(ibias, anchors, 4)


@pytest.mark.parametrize("low, middle, high", [(2.0, 1.0, 0.5), (0.5, 1.0, 2.0), (-3.0, 1.0, 1.0)])
def test_follow_meets_every_anchor_and_splits_each_side(low, middle, high):
    assert model.follow(-1.0, low, middle, high) == pytest.approx(low)
    assert model.follow(0.0, low, middle, high) == middle
    assert model.follow(1.0, low, middle, high) == pytest.approx(high)
    assert model.follow(-0.5, low, middle, high) == pytest.approx(0.5 * (low + middle))
    assert model.follow(0.25, low, middle, high) == pytest.approx(middle + 0.25 * (high - middle))


def test_code_terms_take_each_anchor_and_the_middle_between():
    record = sample_record()
    assert model.code_terms(record, 0) == pytest.approx(LOW)
    assert model.code_terms(record, 15) == pytest.approx(HIGH)
    middle = model.code_terms(record, 8)
    assert middle["r3_1"] == NONLINEAR["r3_1"] and middle["c3"] == -0.02
    # code 4 is halfway to code 0, where every term is twice the middle's
    assert model.code_terms(record, 4)["r3_2"] == pytest.approx(1.5 * NONLINEAR["r3_2"], rel=1e-9)
    assert model.code_terms(record, 4)["trec"] == pytest.approx(1.5 * LINEAR["trec"], rel=1e-9)


def test_code_terms_of_a_record_without_an_anchor_fail():
    record = sample_record()
    del record["r3_2_high"]
    with pytest.raises(MeasureError):
        model.code_terms(record, 12)


# output stage

OUTPUT_FREQ = np.logspace(6, 10, 81)


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_output_impedance_comes_back(scale):
    impedance = model.impedance_response(OUTPUT_FREQ, *(scale * LINEAR[key] for key in ("rout", "rrec")),
                                         LINEAR["trec"])
    fit = model.fit_output_impedance(OUTPUT_FREQ, impedance, times=np.array([100e-12, 200e-12, 400e-12]))
    for key in ("rout", "rrec"):
        assert fit[key] == pytest.approx(scale * LINEAR[key], rel=1e-6)
    assert fit["trec"] == pytest.approx(200e-12, rel=1e-9)
    assert fit["fit_error"] < 1e-6


def test_a_recovery_of_the_other_sign_is_told_apart():
    impedance = model.impedance_response(OUTPUT_FREQ, 40.0, -8.0, 300e-12)
    fit = model.fit_output_impedance(OUTPUT_FREQ, impedance)
    assert fit["rrec"] == pytest.approx(-8.0, rel=0.05)
    assert fit["rout"] == pytest.approx(40.0, rel=0.02)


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
        model.fit_output_impedance(freq, impedance)


def test_recovery_node_follows_a_step():
    step, trec = 1e-12, 50e-12
    values = np.r_[0.0, np.ones(1000)]
    result = model.recovery(values, step, trec)
    time = step * np.arange(values.size)
    assert result[0] == 0.0
    # backward Euler lags the exact exponential by under a step here
    assert np.allclose(result[1:], 1 - np.exp(-time[1:] / trec), atol=0.01)


# a clocked record: each pin draws a track-start pulse of C (e(t) - e(t - T)) with a tail, plus a common pulse
# at each clock edge, and its loaded voltage is the ideal one less the drop of known terms

STEP = 10e-12
PERIOD = 1e-9
# the bins and amplitudes of the synthetic runs; a symmetric pair shows only the odd terms at its differential
# output, so the tests read r3_k and rvv_k, and r2_k and rv_k only through the fixed point
TEST_RUNS = ((5, 0.06), (25, 0.09), (45, 0.115), (65, 0.14), (91, 0.1), (127, 0.13))
ODD = [key for key in NONLINEAR if key.startswith(("r3_", "rvv_"))]


def clocked_record(tone_bin, terms, amplitude=0.115, common=0.31, samples=256):
    time = STEP * np.arange(int(8 * PERIOD / STEP) + int(samples * PERIOD / STEP) + 1)
    frequency = tone_bin / (samples * PERIOD)

    def signal(instant):
        wave = np.sin(2 * np.pi * frequency * instant)
        return amplitude * (wave - 0.05 * wave ** 3 + 0.02 * wave ** 2)

    unloaded = np.array([common + signal(time), common - signal(time)])
    since = np.mod(time, PERIOD)
    pulse = np.exp(-since / 60e-12) * (since < PERIOD / 2)
    held = np.floor(time / PERIOD) * PERIOD - PERIOD / 2
    previous = np.array([common + signal(held), common - signal(held)])
    edge = 0.5e-3 * np.exp(-np.abs(since - 0.5e-9) / 30e-12) * (1 - 3 * (unloaded - common))
    current = 1e-12 * (unloaded - previous) * pulse / 60e-12 + edge
    drop = np.zeros_like(unloaded)
    for side in (0, 1):
        columns = model.output_columns(current[side], unloaded[side] - common, STEP, terms["trec"], IMAX)
        drop[side] = sum(value * columns[key] for key, value in terms.items() if key != "trec")
    instants = 8 * PERIOD + PERIOD / 2 - 20e-12 + PERIOD * np.arange(samples)
    return {"tone_bin": tone_bin, "step": STEP, "instants": instants, "current": current,
            "unloaded": unloaded, "loaded": unloaded - drop}


def stage(terms):
    return {**LINEAR, "imax": IMAX, **terms}


def runs(terms):
    return [clocked_record(tone_bin, {**LINEAR, **terms}, amplitude) for tone_bin, amplitude in TEST_RUNS]


def targets_of(terms):
    return {record["tone_bin"]: model.loaded_harmonics(record) for record in runs(terms)}


@pytest.fixture(scope="module")
def model_records():
    """The model's runs with its nonlinear terms still zero."""
    return runs(ZERO)


@pytest.fixture(scope="module")
def fitted_records():
    """The model's runs with the terms of the synthetic transistors."""
    return runs(NONLINEAR)


def test_output_loop_keeps_terms_that_already_fit(fitted_records):
    fit = model.fit_output_loop(fitted_records, targets_of(NONLINEAR), stage(NONLINEAR), ridge=0.0)
    for key, value in NONLINEAR.items():
        assert fit[key] == pytest.approx(value, rel=1e-6), key
    for figures in fit["bins"].values():
        assert figures["model_thd_dbc"] == pytest.approx(figures["transistor_thd_dbc"], abs=1e-6)


def test_one_step_from_zero_comes_near_the_odd_terms(model_records):
    # the step holds the currents of the zero-term runs, so it lands near the answer and not on it
    fit = model.fit_output_loop(model_records, targets_of(NONLINEAR), stage(ZERO), ridge=0.0)
    for key in ODD:
        assert fit[key] == pytest.approx(NONLINEAR[key], rel=0.25), key


def test_short_records_on_their_own_bins_fit_as_the_long_ones():
    # bins 7, 23 and 31 of 64 are the tones of 109, 359 and 484 MHz that the bench fits at
    short = [clocked_record(tone_bin, {**LINEAR, **NONLINEAR}, amplitude, samples=64)
             for tone_bin, amplitude in ((7, 0.09), (23, 0.1), (31, 0.13))]
    targets = {record["tone_bin"]: model.loaded_harmonics(record) for record in short}
    fit = model.fit_output_loop(short, targets, stage(NONLINEAR), ridge=0.0)
    for key in ODD:
        assert fit[key] == pytest.approx(NONLINEAR[key], rel=1e-6), key


@pytest.mark.parametrize("samples, tone_bin", [(48, 7), (16, 7), (64, 32), (64, 33)])
def test_a_record_of_another_length_or_bin_fails(samples, tone_bin):
    record = clocked_record(7, {**LINEAR, **NONLINEAR}, samples=64)
    record["instants"] = record["instants"][:samples]
    record["tone_bin"] = tone_bin
    with pytest.raises(MeasureError):
        model.loaded_harmonics(record)
    with pytest.raises(MeasureError):
        model.clocked_terms(record, LINEAR["trec"], IMAX)


@pytest.mark.parametrize("key, factor", [("r3_1", 2.0), ("r3_2", -1.0), ("rvv_1", -1.0), ("rvv_3", 2.0)])
def test_a_doubled_or_flipped_output_term_is_told_apart(fitted_records, key, factor):
    terms = {**NONLINEAR, key: factor * NONLINEAR[key]}
    fit = model.fit_output_loop(fitted_records, targets_of(terms), stage(NONLINEAR), ridge=0.0)
    assert fit[key] == pytest.approx(factor * NONLINEAR[key], rel=0.15)


def test_current_bound_and_loaded_harmonics(model_records):
    largest = max(np.max(np.abs(record["current"])) for record in model_records)
    assert model.current_bound(model_records) == pytest.approx(model.CURRENT_MARGIN * largest, rel=1e-12)
    record = {"tone_bin": 25, "step": STEP, "instants": model_records[0]["instants"]}
    time = STEP * np.arange(model_records[0]["loaded"].shape[1])
    wave = np.sin(2 * np.pi * 25 / 256e-9 * time)
    record["loaded"] = np.array([0.3 + 0.1 * (wave - 0.04 * wave ** 3), 0.3 - 0.1 * (wave - 0.04 * wave ** 3)])
    harmonics = model.loaded_harmonics(record)
    # sin^3 = (3 sin - sin 3x) / 4: harmonic 3 is 0.01 against a fundamental of 0.97, and a sine of 3x
    # with a plus sign turns by 180 deg against the third power of the fundamental, sin^3 x being (3 sin x - sin 3x) / 4
    assert abs(harmonics[2]) / abs(harmonics[0]) == pytest.approx(0.01 / 0.97, rel=1e-3)
    assert np.real(harmonics[2] * np.conj(harmonics[0] ** 3)) < 0


@pytest.mark.parametrize("case", ["none", "nan", "short", "instants", "bin", "pins", "stage", "imax"])
def test_a_bad_clocked_record_fails(model_records, case):
    records, terms = [dict(record) for record in model_records], stage(ZERO)
    targets = targets_of(ZERO)
    if case == "none":
        records = []
    elif case == "nan":
        records[0]["current"] = records[0]["current"].copy()
        records[0]["current"][1, 500] = np.nan
    elif case == "short":
        records[1]["loaded"] = records[1]["loaded"][:, :-10]
    elif case == "instants":
        records[0]["instants"] = records[0]["instants"][:200]
    elif case == "bin":
        del targets[91]
    elif case == "pins":
        records[0]["unloaded"] = records[0]["unloaded"][0]
    elif case == "stage":
        del terms["trec"]
    else:
        terms["imax"] = 0.0
    with pytest.raises(MeasureError):
        model.fit_output_loop(records, targets, terms)


@pytest.mark.parametrize("case", ["none", "nan", "short"])
def test_a_bad_record_for_the_bound_or_the_harmonics_fails(model_records, case):
    record = dict(model_records[0])
    if case == "none":
        with pytest.raises(MeasureError):
            model.current_bound([])
        return
    if case == "nan":
        record["loaded"] = record["loaded"].copy()
        record["loaded"][0, 100] = np.nan
    else:
        record["instants"] = record["instants"][:-1]
    with pytest.raises(MeasureError):
        model.loaded_harmonics(record)


def test_record_round_trip(tmp_path):
    path = tmp_path / "model_record.json"
    model.write_record(path, sample_record())
    assert model.read_record(path) == sample_record()


@pytest.mark.parametrize("damage", ["missing", "garbled", "key", "short", "text", "nan", "anchor", "anchors",
                                    "ibias", "trec"])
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
        elif damage == "anchor":
            del record["rvv_3_low"]
        elif damage == "anchors":
            record["anchor_codes"] = [0, 15, 8]
        elif damage == "ibias":
            record["ibias"][15] = "high"
        elif damage == "trec":
            record["trec_high"] = -1e-10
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


@pytest.mark.parametrize("code, c2, c3", [(8, 0.001, -0.02), (0, 0.002, -0.04), (4, 0.0015, -0.03), (15, 0.0005, -0.01)])
def test_compiled_model_applies_offset_code_and_polynomial(tmp_path, code, c2, c3):
    record = sample_record()
    record["offset_code"], record["bias_code"] = 10, code
    output = run_model(tmp_path, record, "dc vip 0.1 0.1 0.1\nlet y = v(outp) - v(outn)\nprint y\n"
                                         "let common = (v(outp) + v(outn)) / 2\nprint common\nprint i(vdd)")
    x = 0.1 + 4e-3 - 0.3e-3 * 10
    assert printed(output, "y")[0] == pytest.approx(GAIN * (x + c2 * x ** 2 + c3 * x ** 3), rel=1e-6)
    assert printed(output, "common")[0] == pytest.approx(0.31, rel=1e-9)
    assert printed(output, "i(vdd)")[0] == pytest.approx(-(6.2e-3 + 50e-6), rel=1e-4)


@pytest.mark.parametrize("current, code", [(1e-3, 8), (-2e-3, 8), (1e-3, 0), (-2e-3, 4), (1e-3, 12), (1e-3, 15)])
def test_compiled_model_drops_its_output_stage_under_load(tmp_path, current, code):
    record = sample_record()
    record["bias_code"] = code
    record["offset0"], record["offset_step"] = 0.0, 0.0
    for suffix in ("", "_low", "_high"):
        record[f"c2{suffix}"], record[f"c3{suffix}"] = 0.0, 0.0
    output = run_model(tmp_path, record, "dc vip 0.05 0.05 0.05\nprint v(outp) v(outn)",
                       load=f"iload outp 0 dc {current}")
    # at DC every recovery node has settled
    terms = model.code_terms(record, code)
    level = 0.5 * GAIN * 0.05
    bounded = IMAX * math.tanh(current / IMAX)
    drop = (terms["rout"] + terms["rrec"]) * current
    for node in (1, 2, 3):
        drop += (terms[f"r2_{node}"] * bounded ** 2 + terms[f"r3_{node}"] * bounded ** 3
                 + terms[f"rv_{node}"] * level * bounded + terms[f"rvv_{node}"] * level ** 2 * bounded)
    assert printed(output, "v(outp)")[0] == pytest.approx(0.31 + level - drop, abs=2e-5)
    assert printed(output, "v(outn)")[0] == pytest.approx(0.31 - level, abs=2e-5)


@pytest.mark.parametrize("frequency", [50e6, 700e6, 3e9])
def test_compiled_output_impedance_follows_its_terms(tmp_path, frequency):
    record = sample_record()
    record["offset0"], record["offset_step"] = 0.0, 0.0
    output = run_model(tmp_path, record, "alter @vip[acmag] = 0\nalter @vin[acmag] = 0\n"
                        f"ac lin 1 {frequency} {frequency}\nlet z = -v(outp)\nprint real(z) imag(z)",
                       load="iload outp 0 dc 0 ac 1")
    expected = model.impedance_response(np.array([frequency]), LINEAR["rout"], LINEAR["rrec"], LINEAR["trec"])[0]
    assert printed(output, "real(z)")[0] == pytest.approx(expected.real, rel=1e-4)
    assert printed(output, "imag(z)")[0] == pytest.approx(expected.imag, rel=1e-4)

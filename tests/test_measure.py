import math

import numpy as np
import pytest

from beige.measure import (
    MeasureError,
    bandwidth,
    coherent_spectrum,
    integrated_noise,
    loop_gain_double_injection,
    loop_margins,
    noise_shares,
    sample_before_fall,
    settle_time,
    sinad_db,
    thd_dbc,
    worst,
)


def tone(count, bins_and_amplitudes, offset=0.0):
    rng = np.random.default_rng(1)
    index = np.arange(count)
    record = np.full(count, offset)
    for position, amplitude in bins_and_amplitudes:
        record += amplitude * np.sin(2 * np.pi * position * index / count + rng.uniform(0, 2 * np.pi))
    return record


def dbc(level):
    return 0.3 * 10 ** (level / 20)


# spectrum

def test_spectrum_power_and_parseval():
    record = tone(256, [(25, 0.3)], offset=0.1)
    power = coherent_spectrum(record)
    assert power.size == 129
    assert power[0] == pytest.approx(0.01, rel=1e-9)
    assert power[25] == pytest.approx(0.045, rel=1e-9)
    assert power.sum() == pytest.approx(np.mean(record ** 2), rel=1e-9)


def test_spectrum_rejects_short_or_complex_record():
    with pytest.raises(MeasureError):
        coherent_spectrum(np.ones(7))
    with pytest.raises(MeasureError):
        coherent_spectrum(np.ones(16, dtype=complex))


# distortion

def test_thd_two_harmonics():
    record = tone(256, [(25, 0.3), (50, dbc(-60)), (75, dbc(-70))], offset=0.05)
    assert thd_dbc(record, 25) == pytest.approx(10 * math.log10(1e-6 + 1e-7), abs=0.01)


def test_thd_finds_aliased_harmonic():
    record = tone(256, [(100, 0.3), (300, dbc(-60))])
    assert thd_dbc(record, 100) == pytest.approx(-60, abs=0.01)
    assert thd_dbc(record, 100, harmonics=[2, 4, 5]) < -200


def test_thd_doubled_harmonic_moves_six_db():
    single = thd_dbc(tone(256, [(25, 0.3), (75, dbc(-60))]), 25)
    doubled = thd_dbc(tone(256, [(25, 0.3), (75, 2 * dbc(-60))]), 25)
    assert doubled - single == pytest.approx(20 * math.log10(2), abs=0.01)


def test_thd_rejects_bad_bins():
    record = tone(256, [(64, 0.3), (50, dbc(-60))])
    for tone_bin in (0, 128, 129, -3, 25.0):
        with pytest.raises(MeasureError):
            thd_dbc(record, tone_bin)
    with pytest.raises(MeasureError, match="DC"):
        thd_dbc(record, 64, harmonics=[4])
    with pytest.raises(MeasureError, match="tone"):
        thd_dbc(record, 64, harmonics=[3])
    with pytest.raises(MeasureError):
        thd_dbc(record, 64, harmonics=[])


def test_sinad_with_spur_and_offset():
    record = tone(256, [(25, 0.3), (40, dbc(-60))], offset=0.2)
    assert sinad_db(record, 25) == pytest.approx(60, abs=0.01)
    spurs = tone(256, [(25, 0.3), (40, dbc(-60)), (90, dbc(-60))])
    assert sinad_db(spurs, 25) == pytest.approx(60 - 10 * math.log10(2), abs=0.01)


def test_sinad_without_other_power_fails():
    with pytest.raises(MeasureError):
        sinad_db([1.0, 0, -1, 0, 1, 0, -1, 0], 2)
    with pytest.raises(MeasureError):
        sinad_db(np.zeros(64), 5)


# sampling

def clock():
    corners = [(0.0, 0.0)]
    for period in range(4):
        corners += [(period + 0.1, 0.0), (period + 0.2, 1.2), (period + 0.6, 1.2), (period + 0.7, 0.0)]
    corners.append((4.0, 0.0))
    moments, levels = np.array(corners).T * [[1e-9], [1.0]]
    gate_time = np.linspace(0, 4e-9, 4001)
    return gate_time, np.interp(gate_time, moments, levels)


def test_sample_before_fall_uses_start_of_falling_edge():
    gate_time, gate_value = clock()
    time = np.arange(0, 4.2e-9, 7e-12)
    samples, instants = sample_before_fall(time, time * 1e9, gate_time, gate_value, lead=50e-12)
    expected = np.arange(4) + 0.6 + 0.01 - 0.05
    assert instants * 1e9 == pytest.approx(expected, abs=1e-6)
    assert samples == pytest.approx(expected, abs=1e-6)


def test_sample_instants_keep_the_clock_period_through_edge_ripple():
    gate_time, gate_value = clock()
    # edges cross 3 ps late, early, early and late, as signal coupled onto the gate does
    shifted = gate_value.copy()
    for edge, shift in ((0, 3e-12), (1, -3e-12), (2, -3e-12), (3, 3e-12)):
        window = (gate_time > (edge + 0.5) * 1e-9) & (gate_time < (edge + 0.8) * 1e-9)
        shifted[window] = np.interp(gate_time[window] - shift, gate_time, gate_value)
    time = np.arange(0, 4.2e-9, 1e-12)
    _, instants = sample_before_fall(time, time, gate_time, shifted, lead=50e-12)
    assert instants * 1e9 == pytest.approx(np.arange(4) + 0.56, abs=1e-6)
    _, raw = sample_before_fall(time, time, gate_time, shifted, lead=50e-12, periodic=False)
    assert (raw[1] - raw[0]) - 1e-9 == pytest.approx(-6e-12, abs=1e-13)


def test_an_edge_off_the_clock_grid_fails():
    gate_time, gate_value = clock()
    moved = gate_value.copy()
    window = (gate_time > 2.5e-9) & (gate_time < 2.9e-9)
    moved[window] = np.interp(gate_time[window] - 0.2e-9, gate_time, gate_value)
    time = np.arange(0, 4.2e-9, 1e-12)
    with pytest.raises(MeasureError, match="period"):
        sample_before_fall(time, time, gate_time, moved, lead=50e-12)


def test_sample_before_fall_failures():
    gate_time, gate_value = clock()
    time = np.arange(0, 4.2e-9, 7e-12)
    with pytest.raises(MeasureError):
        sample_before_fall(time, time, gate_time, gate_value, lead=0.7e-9)
    with pytest.raises(MeasureError):
        sample_before_fall(time, time, gate_time, gate_value, lead=-1e-12)
    rising = np.clip((gate_time - 1e-9) * 1e10, 0, 1.2)
    with pytest.raises(MeasureError, match="falling"):
        sample_before_fall(time, time, gate_time, rising, lead=0.0)


# frequency response

FREQUENCY = np.logspace(6, 10, 2001)


def test_bandwidth_one_pole():
    corner = 1e9
    bw_hz, peaking_db = bandwidth(FREQUENCY, 1 / (1 + 1j * FREQUENCY / corner))
    assert bw_hz == pytest.approx(corner * math.sqrt(1 + 2 * (10e6 / corner) ** 2), rel=1e-3)
    low = 10 * math.log10((1 + (10e6 / corner) ** 2) / (1 + (FREQUENCY[0] / corner) ** 2))
    assert peaking_db == pytest.approx(low, rel=1e-6)


def test_bandwidth_two_pole_peaking():
    corner = 1e9
    peak = 10 ** (2.0 / 10)
    quality = math.sqrt((peak + math.sqrt(peak ** 2 - peak)) / 2)
    ratio = FREQUENCY / corner
    response = 1 / (1 - ratio ** 2 + 1j * ratio / quality)
    reference = abs(1 / (1 - (10e6 / corner) ** 2 + 1j * (10e6 / corner) / quality))
    expected = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)) / reference)
    assert expected == pytest.approx(2.0, abs=1e-3)
    assert bandwidth(FREQUENCY, response)[1] == pytest.approx(expected, abs=0.01)


def test_flat_then_falling_has_no_peaking():
    magnitude = np.minimum(1.0, 1e9 / FREQUENCY)
    assert bandwidth(FREQUENCY, magnitude) == (pytest.approx(math.sqrt(2) * 1e9, rel=1e-9), 0.0)
    magnitude[FREQUENCY > 5e9] = 2.0
    assert bandwidth(FREQUENCY, magnitude) == (pytest.approx(math.sqrt(2) * 1e9, rel=1e-9), 0.0)


def test_bandwidth_failures():
    with pytest.raises(MeasureError, match="3 dB"):
        bandwidth(FREQUENCY, np.ones(FREQUENCY.size))
    with pytest.raises(MeasureError, match="outside"):
        bandwidth(FREQUENCY, 1 / (1 + 1j * FREQUENCY / 1e9), reference_hz=1e5)
    with pytest.raises(MeasureError):
        bandwidth(FREQUENCY[::-1], 1 / (1 + 1j * FREQUENCY / 1e9))


# noise

def test_white_noise():
    frequency = np.logspace(5, 10, 301)
    density = np.full(frequency.size, 10e-9)
    expected = 10e-9 * math.sqrt(999e6)
    assert integrated_noise(frequency, density, 1e6, 1e9) == pytest.approx(expected, rel=1e-6)
    assert integrated_noise(frequency, density ** 2, 1e6, 1e9, squared=True) == pytest.approx(expected, rel=1e-6)


def test_flicker_noise_between_grid_points():
    frequency = np.logspace(5, 10, 501)
    psd = 1e-12 / frequency
    rms = integrated_noise(frequency, psd, 1.5e6, 0.7e9, squared=True)
    assert rms == pytest.approx(math.sqrt(1e-12 * math.log(0.7e9 / 1.5e6)), rel=1e-3)


def test_noise_failures():
    frequency = np.logspace(5, 10, 51)
    density = np.full(frequency.size, 10e-9)
    with pytest.raises(MeasureError):
        integrated_noise(frequency, density, 1e4, 1e9)
    with pytest.raises(MeasureError):
        integrated_noise(frequency, density, 1e6, 2e10)
    with pytest.raises(MeasureError):
        integrated_noise(frequency, density, 1e9, 1e6)
    with pytest.raises(MeasureError):
        integrated_noise(frequency, -density, 1e6, 1e9, squared=True)


# stability

SWEEP = np.logspace(3, 10, 1401)


def test_single_pole_margins():
    pole = 1e6
    loop_gain = 100 / (1 + 1j * SWEEP / pole)
    phase_margin, gain_margin, unity_hz, phase_cross_hz = loop_margins(SWEEP, loop_gain)
    crossing = pole * math.sqrt(100 ** 2 - 1)
    assert unity_hz == pytest.approx(crossing, rel=1e-4)
    assert phase_margin == pytest.approx(180 - math.degrees(math.atan(crossing / pole)), abs=0.01)
    assert phase_cross_hz is None
    assert gain_margin == pytest.approx(-20 * math.log10(abs(loop_gain[-1])), abs=1e-9)


def test_three_pole_margins():
    pole, dc_gain = 10e6, 2.0
    loop_gain = dc_gain / (1 + 1j * SWEEP / pole) ** 3
    phase_margin, gain_margin, unity_hz, phase_cross_hz = loop_margins(SWEEP, loop_gain)
    unity_ratio = math.sqrt(dc_gain ** (2 / 3) - 1)
    assert unity_hz == pytest.approx(pole * unity_ratio, rel=1e-3)
    assert phase_margin == pytest.approx(180 - 3 * math.degrees(math.atan(unity_ratio)), abs=0.05)
    assert phase_cross_hz == pytest.approx(pole * math.sqrt(3), rel=1e-3)
    assert gain_margin == pytest.approx(20 * math.log10(8 / dc_gain), abs=0.01)


def test_margins_failures():
    with pytest.raises(MeasureError, match="above 1"):
        loop_margins(SWEEP, 0.5 / (1 + 1j * SWEEP / 1e6))
    with pytest.raises(MeasureError, match="never falls"):
        loop_margins(SWEEP, 1e9 / (1 + 1j * SWEEP / 1e3))
    with pytest.raises(MeasureError, match="sign"):
        loop_margins(SWEEP, -100 / (1 + 1j * SWEEP / 1e6))
    with pytest.raises(MeasureError, match="complex"):
        loop_margins(SWEEP, np.abs(100 / (1 + 1j * SWEEP / 1e6)))


def test_inverted_loop_that_passes_the_sign_check_fails():
    # two poles a decade under the sweep bring the phase of an inverted loop to 11 deg at its first point
    frequency = np.logspace(1, 10, 181)
    loop_gain = -1e4 / ((1 + 1j * frequency / 1.0) ** 2 * (1 + 1j * frequency / 1e6))
    with pytest.raises(MeasureError, match="above 180 deg"):
        loop_margins(frequency, loop_gain)


def test_double_injection_recovers_loaded_loop():
    frequency = np.logspace(3, 10, 71)
    s = 2j * np.pi * frequency
    amplifier = 50 / (1 + s / (2 * np.pi * 1e6))
    source = 2e3 + s * 1e-9
    load = 10e3 / (1 + s * 10e3 * 50e-15)
    tv = amplifier + source / load
    ti = (amplifier + 1) * load / source
    expected = amplifier * load / (source + load)
    loop_gain = loop_gain_double_injection(tv, ti)
    assert loop_gain == pytest.approx(expected, rel=1e-9)
    assert loop_gain[0].real > 0 and abs(loop_gain[0].imag) < 0.01 * loop_gain[0].real
    assert loop_gain_double_injection(tv[0], ti[0]) == pytest.approx(expected[0], rel=1e-9)


def test_double_injection_failures():
    with pytest.raises(MeasureError):
        loop_gain_double_injection([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        loop_gain_double_injection([-1.0], [-1.0])


# settling

TIME = np.linspace(0, 300e-9, 30001)
TAU = 10e-9


def step(sign=-1.0):
    delay = np.clip(TIME - 5e-9, 0, None)
    return 1 + sign * np.exp(-delay / TAU)


def test_settle_exponential():
    expected = TAU * math.log(1 / 0.02)
    assert settle_time(TIME, step(), 5e-9) == pytest.approx(expected, rel=1e-3)
    assert settle_time(TIME, step(+1.0), 5e-9, final=1.0) == pytest.approx(expected, rel=1e-3)
    assert settle_time(TIME, step(), 25e-9) == pytest.approx(expected - 20e-9, rel=1e-3)
    assert settle_time(TIME, step(), 5e-9, tolerance=0.01) == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settle_before_start_is_zero():
    assert settle_time(TIME, step(), 250e-9) == 0.0


def test_settle_failures():
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(TIME, TIME / TIME[-1] + 0.1, 0.0)
    late = step()
    late[-1] = 2.0
    with pytest.raises(MeasureError, match="end of the record"):
        settle_time(TIME, late, 0.0, final=1.0)
    with pytest.raises(MeasureError, match="outside the record"):
        settle_time(TIME, step(), 400e-9)
    with pytest.raises(MeasureError):
        settle_time(TIME, step(), 0.0, final=0.0)


# worst case

def test_worst_picks_in_either_order():
    assert worst([1, 3, 2]) == (1, 3.0)
    assert worst([3, 1, 2]) == (0, 3.0)
    assert worst([1, 3, 2], key="min") == (0, 1.0)
    assert worst([3, 1, 2], key="min") == (1, 1.0)
    assert worst([1.5, 2.5]) == (1, 2.5)
    assert worst([2.5, 1.5]) == (0, 2.5)
    assert worst([1.5, 2.5], key="min") == (0, 1.5)
    assert worst([2.5, 1.5], key="min") == (1, 1.5)
    with pytest.raises(MeasureError):
        worst([1, 2], key="mean")


# garbled input

SINGLE = {
    "spectrum": coherent_spectrum,
    "thd": lambda record: thd_dbc(record, 25),
    "sinad": lambda record: sinad_db(record, 25),
    "worst": worst,
}
PAIRED = {
    "sample": lambda axis, data: sample_before_fall(axis, data, axis, data, 0.0),
    "bandwidth": lambda axis, data: bandwidth(axis, data, reference_hz=1e6),
    "noise": lambda axis, data: integrated_noise(axis, data, 1e6, 1e10),
    "injection": loop_gain_double_injection,
    "margins": lambda axis, data: loop_margins(axis, data.astype(complex)),
    "settle": lambda axis, data: settle_time(axis, data, 1e6),
}
AXIS = np.logspace(6, 10, 256)
DATA = 0.5 + 10 / (1 + AXIS / 1e7)


def with_nan(array):
    broken = array.copy()
    broken[100] = np.nan
    return broken


@pytest.mark.parametrize("name", SINGLE)
def test_garbled_record_fails(name):
    measure = SINGLE[name]
    measure(DATA)
    for record in (np.array([]), with_nan(DATA), DATA.reshape(16, 16), ["a"] * 256):
        with pytest.raises(MeasureError):
            measure(record)
    if name != "worst":
        with pytest.raises(MeasureError):
            measure(DATA[:7])


@pytest.mark.parametrize("name", PAIRED)
def test_garbled_pair_fails(name):
    measure = PAIRED[name]
    measure(AXIS, DATA)
    for axis, data in [
        (np.array([]), np.array([])),
        (AXIS, with_nan(DATA)),
        (with_nan(AXIS), DATA),
        (AXIS, DATA[:-1]),
    ]:
        with pytest.raises(MeasureError):
            measure(axis, data)


@pytest.mark.parametrize("name", ["sample", "bandwidth", "noise", "margins", "settle"])
def test_non_monotonic_axis_fails(name):
    shuffled = AXIS.copy()
    shuffled[[10, 11]] = shuffled[[11, 10]]
    with pytest.raises(MeasureError):
        PAIRED[name](shuffled, DATA)


# noise shares

def test_noise_shares_rank_devices_once():
    totals = {"rsp": 3e-6, "rsp_thermal": 3e-6, "m2": 4e-6, "m2_id": 3.9e-6, "m2_igig": 0.1e-6}
    ranked = noise_shares(totals)
    assert [name for name, _ in ranked] == ["m2", "rsp"]
    assert ranked[0][1] == pytest.approx(64.0)
    assert ranked[1][1] == pytest.approx(36.0)


@pytest.mark.parametrize("totals", [{"a": 1e-6, "b": 2e-6}, {"b": 2e-6, "a": 1e-6}])
def test_noise_shares_order_does_not_matter(totals):
    assert noise_shares(totals) == [("b", pytest.approx(80.0)), ("a", pytest.approx(20.0))]


@pytest.mark.parametrize("totals", [{}, {"a": float("nan")}, {"a": -1e-6}, {"a": 0.0}, {"a": "x"}])
def test_noise_shares_fail_on_garbled_totals(totals):
    with pytest.raises(MeasureError):
        noise_shares(totals)

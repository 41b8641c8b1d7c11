import shutil
from pathlib import Path

import numpy as np
import pytest

from beige import measure, post


def write_complex(path, freq, *vectors):
    columns = []
    for vector in vectors:
        columns += [freq, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def loop_files(folder, code, switch, freq, gm, poles, return_impedance, forward_impedance, stem=None):
    # a transconductance that feeds the diode side from the mirror-gate side, both sides loaded
    s = 2j * np.pi * freq
    shape = np.ones_like(s)
    for pole in poles:
        shape = shape / (1 + s / (2 * np.pi * pole))
    drive = gm * shape
    zr, zf = return_impedance(s), forward_impedance(s)

    forward = np.ones_like(s)
    ret = -zr * (drive + 1 / zf) * forward
    current_node = 1 / (drive + 1 / zr + 1 / zf)
    series = current_node * (1 / zr + drive)

    stem = folder / (stem or f"stab_code{code}_switch{switch}")
    write_complex(f"{stem}_voltage.dat", freq, ret, forward)
    write_complex(f"{stem}_current.dat", freq, series)
    return drive * zr * zf / (zr + zf)


def resistive(value):
    return lambda s: value * np.ones_like(s)


def capacitive(value):
    return lambda s: 1 / (s * value)


FREQ = np.logspace(6, 11, 801)


def test_loop_gain_from_both_injections_matches_the_known_loop(tmp_path):
    truth = loop_files(tmp_path, 0, 1, FREQ, 4e-3, (2e8, 3e9, 5e9), resistive(1e3), capacitive(50e-15))
    pm, gm, unity, _ = post.stab_case(tmp_path, 0, 1)
    expected = measure.loop_margins(FREQ, truth)
    assert pm == pytest.approx(expected[0], abs=0.05)
    assert gm == pytest.approx(expected[1], abs=0.05)
    assert unity == pytest.approx(expected[2], rel=1e-3)


def test_voltage_run_alone_would_read_another_loop(tmp_path):
    # a low-impedance return side makes the voltage ratio alone wrong, so the current run must count
    truth = loop_files(tmp_path, 0, 1, FREQ, 4e-3, (2e8, 3e9, 5e9), resistive(1e3), resistive(2e3))
    pm, *_ = post.stab_case(tmp_path, 0, 1)
    assert pm == pytest.approx(measure.loop_margins(FREQ, truth)[0], abs=0.05)


def test_worst_case_over_codes_and_switch_states(tmp_path, capsys):
    margins = {}
    for index, (code, switch) in enumerate(post.STAB_CASES):
        poles = (2e8, 3e9 / (1 + index), 5e9)
        truth = loop_files(tmp_path, code, switch, FREQ, 4e-3, poles, resistive(1e3), capacitive(50e-15))
        margins[(code, switch)] = measure.loop_margins(FREQ, truth)
    post.stab(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(min(m[0] for m in margins.values()), abs=1e-3)
    assert float(printed["gm_db"]) == pytest.approx(min(m[1] for m in margins.values()), abs=1e-3)


def test_missing_case_fails(tmp_path):
    loop_files(tmp_path, 0, 1, FREQ, 4e-3, (2e8, 3e9), resistive(1e3), capacitive(50e-15))
    with pytest.raises(measure.MeasureError):
        post.stab(tmp_path)


def test_garbled_file_fails(tmp_path):
    loop_files(tmp_path, 0, 1, FREQ, 4e-3, (2e8, 3e9), resistive(1e3), capacitive(50e-15))
    (tmp_path / "stab_code0_switch1_current.dat").write_text("1e6 0.5\n2e6 nan x\n")
    with pytest.raises(measure.MeasureError):
        post.stab_case(tmp_path, 0, 1)


# bias reference loop

def bias_loop(folder, source, code, gain, poles=(1e6, 1e6, 1e6), return_impedance=resistive(1e3)):
    # gain is the loop gain at DC, through 1 kOhm on either side
    return loop_files(folder, code, None, FREQ_BIAS, gain / 500, poles, return_impedance, resistive(1e3),
                      stem=f"bias_stab_{source}_code{code}")


FREQ_BIAS = np.logspace(1, 10, 1801)


def printed_figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_bias_loop_of_three_equal_poles_reads_its_margins(tmp_path):
    # T = 4 / (1 + s/p)^3: the phase reaches -180 deg at sqrt(3) p, where |T| = 1/2
    bias_loop(tmp_path, "mirror3", 15, 4.0)
    pm, gm, unity, cross = post.bias_stab_case(tmp_path, "mirror3", 15)
    ratio = np.sqrt(4.0 ** (2 / 3) - 1)
    assert pm == pytest.approx(180 - 3 * np.degrees(np.arctan(ratio)), abs=0.1)
    assert gm == pytest.approx(20 * np.log10(2), abs=0.02)
    assert unity == pytest.approx(ratio * 1e6, rel=2e-3)
    assert cross == pytest.approx(np.sqrt(3) * 1e6, rel=2e-3)


def test_bias_loop_with_a_capacitive_return_side_matches_its_loop(tmp_path):
    truth = bias_loop(tmp_path, "ideal", 0, 30.0, (1e4, 3e7, 1e8), capacitive(5e-12))
    expected = measure.loop_margins(FREQ_BIAS, truth)
    pm, gm, *_ = post.bias_stab_case(tmp_path, "ideal", 0)
    assert pm == pytest.approx(expected[0], abs=0.1)
    assert gm == pytest.approx(expected[1], abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_bias_stab_takes_the_worst_case_in_either_order(tmp_path, capsys, order):
    gains = np.linspace(2.0, 6.0, len(post.BIAS_STAB_CASES))[::order]
    margins = {}
    for gain, (source, code) in zip(gains, post.BIAS_STAB_CASES):
        bias_loop(tmp_path, source, code, gain)
        margins[(source, code)] = post.bias_stab_case(tmp_path, source, code)
    post.bias_stab(tmp_path)
    printed = printed_figures(capsys)
    worst = post.BIAS_STAB_CASES[-1] if order == 1 else post.BIAS_STAB_CASES[0]
    assert printed["pm_deg"] == pytest.approx(margins[worst][0], abs=1e-3)
    assert printed["gm_db"] == pytest.approx(margins[worst][1], abs=1e-3)
    assert printed["pm_deg"] < min(pm for case, (pm, *_) in margins.items() if case != worst) - 1
    assert printed["gm_db"] == pytest.approx(20 * np.log10(8 / gains.max()), abs=0.02)


def all_bias_loops(folder, gain=4.0):
    for source, code in post.BIAS_STAB_CASES:
        bias_loop(folder, source, code, gain)


def test_bias_stab_missing_case_fails(tmp_path):
    all_bias_loops(tmp_path)
    (tmp_path / "bias_stab_mirror10_code15_voltage.dat").unlink()
    with pytest.raises(measure.MeasureError):
        post.bias_stab(tmp_path)


def test_bias_stab_garbled_file_fails(tmp_path):
    all_bias_loops(tmp_path)
    (tmp_path / "bias_stab_mirror0_code0_current.dat").write_text("1e1 0.5 0.1\n1e2 nan x\n")
    with pytest.raises(measure.MeasureError):
        post.bias_stab(tmp_path)


@pytest.mark.parametrize("gain", [0.5, 1e6])
def test_bias_stab_without_a_unity_crossing_fails(tmp_path, gain):
    # under 1 at DC, or still above 1 at the end of the sweep
    all_bias_loops(tmp_path)
    bias_loop(tmp_path, "mirror3", 0, gain, (1e6, 1e12, 1e12))
    assert post.main(["bias_stab", "--folder", str(tmp_path)]) == 1


def test_bias_stab_with_the_loop_sign_inverted_fails(tmp_path):
    all_bias_loops(tmp_path)
    bias_loop(tmp_path, "ideal", 15, -4.0)
    with pytest.raises(measure.MeasureError):
        post.bias_stab(tmp_path)


def test_bias_stab_inverted_loop_behind_two_low_poles_fails(tmp_path):
    # at 10 Hz the two 1 Hz poles have turned the inverted loop's phase back to 11 deg; its margin reads 181 deg
    all_bias_loops(tmp_path)
    bias_loop(tmp_path, "mirror10", 15, -1e4, (1.0, 1.0, 1e6))
    with pytest.raises(measure.MeasureError, match="above 180 deg"):
        post.bias_stab(tmp_path)


def test_bias_stab_without_a_phase_crossover_fails(tmp_path):
    # one pole: the phase stops at -90 deg, so the gain margin would be read at the sweep's end
    all_bias_loops(tmp_path)
    bias_loop(tmp_path, "ideal", 0, 100.0, (1e6,))
    with pytest.raises(measure.MeasureError, match="never reaches -180 deg"):
        post.bias_stab(tmp_path)


# start-up and reference step

STEP = 8e-6
# each start's record length and the end of its ramp, as the startup deck writes them
SPANS = {"nominal": (11e-6, 1e-6), "late": (8.5e-6, 5e-6), "ideal": (5e-6, 1e-6), "hot": (5e-6, 1e-6),
         "hot_ideal": (5e-6, 1e-6)}
FILES = {start: name for start, name, _ in post.STARTS}


def settling(time, start, final, tau):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def write_start(folder, start, time, current, pin=0.0, vbp=0.7, iref=0.58):
    columns = []
    for value in (-current, pin, vbp, iref):
        columns += [time, value * np.ones_like(time)]
    np.savetxt(folder / FILES[start], np.column_stack(columns))


def start_signals(start, tau=0.2e-6, idd=5e-3):
    end, arrival = SPANS[start]
    time = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    current = settling(time, arrival, idd, tau)
    vbp = 0.7 * np.ones_like(time)
    iref = 0.58 * np.ones_like(time)
    if end > STEP:
        current = current + settling(time, STEP, 0.1e-3, 0.1e-6)
        vbp = vbp - settling(time, STEP, 1.5e-3, 0.1e-6)
        iref = iref - settling(time, STEP, 2e-3, 0.1e-6)
    return time, current, vbp, iref


def startup_files(folder, taus=None, **changes):
    """All five starts, each settling from its ramp end with its own time constant; changes[start] edits one."""
    taus = taus or {}
    for start in SPANS:
        time, current, vbp, iref = start_signals(start, taus.get(start, 0.2e-6))
        if start in changes:
            current, vbp, iref = changes[start](time, current, vbp, iref)
        write_start(folder, start, time, current, vbp=vbp, iref=iref)


def test_startup_settle_counts_from_each_ramp_end(tmp_path, capsys):
    startup_files(tmp_path, {"late": 0.3e-6})
    post.startup(tmp_path)
    printed = printed_figures(capsys)
    assert printed["settle_nominal_us"] == pytest.approx(0.2 * np.log(50), rel=0.01)
    assert printed["settle_late_us"] == pytest.approx(0.3 * np.log(50), rel=0.01)
    assert printed["settle_us"] == pytest.approx(0.3 * np.log(50), rel=0.01)
    assert printed["vbp_settle_us"] == pytest.approx(0.0, abs=1e-6)
    assert printed["idd_ma"] == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_startup_settle_is_the_worst_start_in_either_order(tmp_path, capsys, order):
    taus = dict(zip(list(SPANS)[::order], (0.1e-6, 0.15e-6, 0.2e-6, 0.25e-6, 0.4e-6)))
    startup_files(tmp_path, taus)
    post.startup(tmp_path)
    printed = printed_figures(capsys)
    slowest = max(taus, key=taus.get)
    assert printed["settle_us"] == pytest.approx(0.4 * np.log(50), rel=0.01)
    assert printed[f"settle_{slowest}_us"] == printed["settle_us"]
    assert sorted(printed[f"settle_{start}_us"] for start in SPANS)[-2] == pytest.approx(0.25 * np.log(50), rel=0.01)


def test_startup_counts_the_pin_current_in_the_supply(tmp_path, capsys):
    startup_files(tmp_path)
    time, current, vbp, iref = start_signals("nominal")
    write_start(tmp_path, "nominal", time, current, pin=50e-6, vbp=vbp, iref=iref)
    post.startup(tmp_path)
    assert printed_figures(capsys)["idd_ma"] == pytest.approx(5.05, rel=1e-3)


def test_startup_reads_the_step_and_its_settling(tmp_path, capsys):
    startup_files(tmp_path)
    post.startup(tmp_path)
    printed = printed_figures(capsys)
    assert printed["vbp_step_mv"] == pytest.approx(-1.5, rel=1e-3)
    assert printed["iref_step_mv"] == pytest.approx(-2.0, rel=1e-3)
    assert printed["idd_step_ma"] == pytest.approx(0.1, rel=1e-3)
    assert printed["step_settle_us"] == pytest.approx(0.1 * np.log(10), rel=0.02)
    assert printed["vbp_ripple_mv"] == pytest.approx(0.0, abs=1e-3)


def test_startup_reads_vbp_and_iref_settling_each_from_its_own_column(tmp_path, capsys):
    def slow(time, current, vbp, iref):
        return (current, vbp - 0.7 * np.exp(-np.clip(time - 1e-6, 0, None) / 0.3e-6) * (time >= 1e-6),
                np.clip(0.1 + 0.16e6 * (time - 1e-6), 0.1, 0.58) - settling(time, STEP, 2e-3, 0.1e-6))

    startup_files(tmp_path, nominal=slow)
    post.startup(tmp_path)
    printed = printed_figures(capsys)
    assert printed["vbp_settle_us"] == pytest.approx(0.3 * np.log(50), rel=0.01)
    assert printed["iref_settle_us"] == pytest.approx((0.98 * 0.578 - 0.1) / 0.16, rel=0.01)


@pytest.mark.parametrize("start, reference", post.AGREEING)
@pytest.mark.parametrize("name", ["current", "vbp", "iref"])
def test_startup_fails_when_two_starts_end_apart(tmp_path, capsys, start, reference, name):
    def scaled(time, current, vbp, iref):
        signals = {"current": current, "vbp": vbp, "iref": iref}
        signals[name] = signals[name] * 1.03
        return signals["current"], signals["vbp"], signals["iref"]

    startup_files(tmp_path, **{start: scaled})
    with pytest.raises(measure.MeasureError, match=f"the {start} start ends 3.00% from the {reference} start in {name}"):
        post.startup(tmp_path)


def test_startup_passes_starts_within_two_percent(tmp_path, capsys):
    startup_files(tmp_path, late=lambda time, current, vbp, iref: (current * 1.015, vbp * 0.985, iref * 1.015))
    post.startup(tmp_path)
    assert printed_figures(capsys)["late_apart_pct"] == pytest.approx(1.5, rel=1e-3)


def test_startup_limit_cycle_after_the_step_shows_and_fails(tmp_path, capsys):
    def cycling(time, current, vbp, iref):
        return current, vbp, iref + np.where(time < 1.2e-6, 0.0, 5e-3 * np.sin(2 * np.pi * 1.6e6 * time))

    startup_files(tmp_path, nominal=cycling)
    with pytest.raises(measure.MeasureError, match="IREF ripples"):
        post.startup(tmp_path)
    assert printed_figures(capsys)["iref_ripple_mv"] == pytest.approx(10.0, rel=0.01)


def test_startup_ripple_under_a_tenth_of_the_step_passes(tmp_path, capsys):
    startup_files(tmp_path, nominal=lambda time, current, vbp, iref: (
        current, vbp + 0.05e-3 * np.sin(2 * np.pi * 1.6e6 * time), iref))
    post.startup(tmp_path)
    assert printed_figures(capsys)["vbp_ripple_mv"] == pytest.approx(0.1, rel=0.01)


# the fall of VBP and the rise of the supply current at the step; each case misses one or has its sign turned
@pytest.mark.parametrize("vbp_fall, current_step", [(0.0, 0.1e-3), (-1.5e-3, 0.1e-3), (1.5e-3, -0.1e-3),
                                                    (1.5e-3, 0.0)])
def test_startup_missing_or_inverted_step_fails(tmp_path, vbp_fall, current_step):
    def stepped(time, current, vbp, iref):
        return (settling(time, 1e-6, 5e-3, 0.2e-6) + settling(time, STEP, current_step, 0.1e-6),
                0.7 - settling(time, STEP, vbp_fall, 0.1e-6), iref)

    startup_files(tmp_path, nominal=stepped)
    with pytest.raises(measure.MeasureError, match="at the reference step"):
        post.startup(tmp_path)


def test_startup_step_settling_into_the_ripple_window_fails(tmp_path):
    startup_files(tmp_path, nominal=lambda time, current, vbp, iref: (
        current, 0.7 - settling(time, STEP, 1.5e-3, 1.5e-6), iref))
    with pytest.raises(measure.MeasureError, match="inside the ripple window"):
        post.startup(tmp_path)


def test_startup_that_never_settles_fails(tmp_path):
    startup_files(tmp_path, hot=lambda time, current, vbp, iref: (
        5e-3 * (1 + 0.2 * np.sin(2 * np.pi * 3e6 * time)), vbp, iref))
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


@pytest.mark.parametrize("start", list(SPANS))
def test_startup_missing_start_fails(tmp_path, start):
    startup_files(tmp_path)
    (tmp_path / FILES[start]).unlink()
    with pytest.raises(measure.MeasureError, match="was not written"):
        post.startup(tmp_path)


def test_startup_garbled_file_fails(tmp_path):
    startup_files(tmp_path)
    text = (tmp_path / "startup_late.dat").read_text().splitlines()
    text[500] = "0.5e-6 nan garbage"
    (tmp_path / "startup_late.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def test_startup_record_without_its_step_fails(tmp_path):
    startup_files(tmp_path)
    time, current, vbp, iref = start_signals("late")
    write_start(tmp_path, "nominal", time, current, vbp=vbp, iref=iref)
    with pytest.raises(measure.MeasureError, match="too short"):
        post.startup(tmp_path)


# this revision's own records at tt (tests/cases/startup_tt/README.md), and the same records doctored

CASES = Path(__file__).resolve().parent / "cases"


def test_real_startup_records_pass(capsys):
    post.startup(CASES / "startup_tt")
    printed = printed_figures(capsys)
    # the full records read 0.825 us, 5.2855 mA and -1.4424 mV
    assert printed["settle_us"] == pytest.approx(0.825, abs=0.01)
    assert printed["settle_us"] == printed["settle_hot_ideal_us"]
    assert printed["idd_ma"] == pytest.approx(5.2855, abs=1e-3)
    assert printed["vbp_step_mv"] == pytest.approx(-1.4424, abs=0.01)


def doctored(folder, change):
    """The real nominal start with change applied to its time, supply current, VBP and IREF."""
    for record in (CASES / "startup_tt").glob("*.dat"):
        shutil.copy(record, folder / record.name)
    data = np.loadtxt(folder / "startup.dat")
    time, pin = data[:, 0], data[:, 3]
    current, vbp, iref = change(time, -data[:, 1] + pin, data[:, 5].copy(), data[:, 7].copy())
    data[:, 1], data[:, 5], data[:, 7] = pin - current, vbp, iref
    np.savetxt(folder / "startup.dat", data)


def test_real_record_held_in_a_wrong_state_fails(tmp_path):
    def held(time, current, vbp, iref):
        late = time >= 1.2e-6
        return np.where(late, 0.6 * current, current), np.where(late, vbp + 0.08, vbp), np.where(late, 0.25, iref)

    doctored(tmp_path, held)
    with pytest.raises(measure.MeasureError, match="the late start ends"):
        post.startup(tmp_path)


def test_real_record_with_a_limit_cycle_fails(tmp_path, capsys):
    def cycling(time, current, vbp, iref):
        return current, vbp, iref + np.where(time < 1.2e-6, 0.0, 5e-3 * np.sin(2 * np.pi * 1.6e6 * time))

    doctored(tmp_path, cycling)
    with pytest.raises(measure.MeasureError, match="IREF ripples"):
        post.startup(tmp_path)
    assert printed_figures(capsys)["iref_ripple_mv"] == pytest.approx(10.0, rel=0.05)


def test_real_record_whose_step_never_reaches_vbp_fails(tmp_path):
    def missing(time, current, vbp, iref):
        return current, np.where(time > STEP, np.interp(STEP, time, vbp), vbp), iref

    doctored(tmp_path, missing)
    with pytest.raises(measure.MeasureError, match="VBP moves"):
        post.startup(tmp_path)


def test_real_bias_stab_records_pass(capsys):
    post.bias_stab(CASES / "bias_stab_tt")
    printed = printed_figures(capsys)
    # the full records read 76.051 deg and 16.398 dB
    assert printed["pm_deg"] == pytest.approx(76.051, abs=0.2)
    assert printed["gm_db"] == pytest.approx(16.398, abs=0.1)


def test_main_reports_failure_with_a_nonzero_exit(tmp_path):
    assert post.main(["startup", "--folder", str(tmp_path)]) == 1
    assert post.main(["bias_stab", "--folder", str(tmp_path)]) == 1

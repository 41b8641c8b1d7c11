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


# start-up and reference step

STEP = 8e-6


def startup_file(folder, time, current, pin=50e-6, vbp=0.7, iref=0.58):
    columns = []
    for value in (-current, pin, vbp, iref):
        columns += [time, value * np.ones_like(time)]
    np.savetxt(folder / "startup.dat", np.column_stack(columns))


def settling(time, start, final, tau):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


TIME = np.linspace(0, 11e-6, 11001)


def test_startup_settle_counts_from_the_ramp_end(tmp_path, capsys):
    current = settling(TIME, 1e-6, 5e-3, 0.2e-6) + settling(TIME, STEP, 0.1e-3, 0.1e-6)
    vbp = 0.7 - settling(TIME, STEP, 2e-3, 0.1e-6)
    iref = np.clip(0.1 + 0.16e6 * (TIME - 1e-6), 0.1, 0.58)
    startup_file(tmp_path, TIME, current, pin=50e-6, vbp=vbp, iref=iref)
    post.startup(tmp_path)
    printed = printed_figures(capsys)
    assert printed["settle_us"] == pytest.approx(0.2 * np.log(50), rel=0.01)
    assert printed["iref_settle_us"] == pytest.approx((0.98 * 0.58 - 0.1) / 0.16, rel=0.01)
    assert printed["vbp_settle_us"] == pytest.approx(0.0, abs=1e-6)
    # the pin current counts, as it did with the reference fed from VDD
    assert printed["idd_ma"] == pytest.approx(5.05, rel=1e-3)
    assert printed["vbp_step_mv"] == pytest.approx(-2.0, rel=1e-3)
    assert printed["step_settle_us"] == pytest.approx(0.1 * np.log(10), rel=0.02)
    assert printed["vbp_ripple_mv"] == pytest.approx(0.0, abs=1e-3)


def test_startup_reads_vbp_and_iref_settling_each_from_its_own_column(tmp_path, capsys):
    current = settling(TIME, 1e-6, 5e-3, 0.2e-6)
    vbp = settling(TIME, 1e-6, 0.7, 0.3e-6)
    iref = np.clip(0.1 + 0.16e6 * (TIME - 1e-6), 0.1, 0.58)
    startup_file(tmp_path, TIME, current, vbp=vbp, iref=iref)
    post.startup(tmp_path)
    printed = printed_figures(capsys)
    assert printed["vbp_settle_us"] == pytest.approx(0.3 * np.log(50), rel=0.01)
    assert printed["iref_settle_us"] == pytest.approx((0.98 * 0.58 - 0.1) / 0.16, rel=0.01)


def test_startup_garbled_file_fails(tmp_path):
    startup_file(tmp_path, TIME, settling(TIME, 1e-6, 5e-3, 0.2e-6))
    text = (tmp_path / "startup.dat").read_text().splitlines()
    text[500] = "0.5e-6 nan garbage"
    (tmp_path / "startup.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def test_startup_limit_cycle_after_the_step_shows_and_fails(tmp_path, capsys):
    current = settling(TIME, 1e-6, 5e-3, 0.2e-6)
    vbp = 0.7 + np.where(TIME < STEP, 0.0, 20e-3 * np.sin(2 * np.pi * 1.6e6 * (TIME - STEP)))
    iref = 0.58 + np.where(TIME < STEP, 0.0, 0.3 * np.sin(2 * np.pi * 1.6e6 * (TIME - STEP)))
    startup_file(tmp_path, TIME, current, vbp=vbp, iref=iref)
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)
    printed = printed_figures(capsys)
    assert printed["vbp_ripple_mv"] == pytest.approx(40.0, rel=0.01)
    assert printed["iref_ripple_mv"] == pytest.approx(600.0, rel=0.01)


def test_startup_that_never_settles_fails(tmp_path):
    current = 5e-3 * (1 + 0.2 * np.sin(2 * np.pi * 3e6 * TIME))
    startup_file(tmp_path, TIME, current)
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def test_startup_record_without_its_step_fails(tmp_path):
    time = np.linspace(0, 8e-6, 8001)
    startup_file(tmp_path, time, settling(time, 1e-6, 5e-3, 0.2e-6))
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def test_main_reports_failure_with_a_nonzero_exit(tmp_path):
    assert post.main(["startup", "--folder", str(tmp_path)]) == 1
    assert post.main(["bias_stab", "--folder", str(tmp_path)]) == 1

import numpy as np
import pytest

from beige import measure, post


def write_complex(path, freq, *vectors):
    columns = []
    for vector in vectors:
        columns += [freq, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def loop_files(folder, code, switch, freq, gm, poles, return_impedance, forward_impedance):
    # a transconductance that feeds the M4-diode side from the mirror-gate side, both sides loaded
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

    stem = folder / f"stab_code{code}_switch{switch}"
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


def test_startup_settle_counts_from_the_ramp_end(tmp_path, capsys):
    time = np.linspace(0, 4e-6, 4001)
    current = np.where(time < 1e-6, 0.0, 5e-3 * (1 - np.exp(-(time - 1e-6) / 0.2e-6)))
    np.savetxt(tmp_path / "startup.dat", np.column_stack([time, -current]))
    post.startup(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_us"]) == pytest.approx(0.2 * np.log(50), rel=0.01)
    assert float(printed["idd_ma"]) == pytest.approx(5.0, rel=1e-3)


def test_startup_that_never_settles_fails(tmp_path):
    time = np.linspace(0, 4e-6, 4001)
    current = 5e-3 * (1 + 0.2 * np.sin(2 * np.pi * 3e6 * time))
    np.savetxt(tmp_path / "startup.dat", np.column_stack([time, -current]))
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def test_main_reports_failure_with_a_nonzero_exit(tmp_path):
    assert post.main(["startup", "--folder", str(tmp_path)]) == 1

import math

import pytest

from beige import fom
from beige.measure import MeasureError

CASE = "tests/cases/signoff_run"


def test_reference_figure_of_merit_comes_back():
    # 5.5 mA at 1.2 V, 60 dB SNDR and 2.2 GHz give the reference's 1.83 fJ
    assert fom.walden_fj(5.5e-3 * 1.2, 60, 2.2e9) == pytest.approx(1.83, abs=0.01)


def test_bandwidth_counts_twice():
    assert fom.walden_fj(1e-3, 1.76, 1e9) == pytest.approx(0.5e3, rel=1e-12)


@pytest.mark.parametrize("power, sndr, bw", [(0.0, 60, 1e9), (1e-3, 60, -1e9), (1e-3, math.nan, 1e9)])
def test_nonsense_inputs_fail(power, sndr, bw):
    with pytest.raises(MeasureError):
        fom.walden_fj(power, sndr, bw)


def test_noise_and_distortion_add_as_powers():
    # 1 V peak is 0.5 V^2, and 60 dB SINAD leaves 0.5e-6 V^2 of distortion
    assert fom.sndr_db(60, 1.0, 0.0) == pytest.approx(60, abs=1e-9)
    assert fom.sndr_db(60, 1.0, math.sqrt(0.5e-6)) == pytest.approx(60 - 10 * math.log10(2), abs=1e-9)


def test_harmonics_add_as_powers():
    assert fom.harmonics_thd_db(-60, -60) == pytest.approx(-60 + 10 * math.log10(2), abs=1e-9)
    assert fom.harmonics_thd_db(-97, -69) == fom.harmonics_thd_db(-69, -97)


def test_comparison_from_a_run_folder():
    row = fom.comparison(CASE)
    expected_sndr = 10 * math.log10(0.02 / (0.02 * 10 ** -6.8 + (80e-6) ** 2))
    assert row["sndr_db"] == pytest.approx(expected_sndr, abs=1e-9)
    assert row["fom_fj"] == pytest.approx(7.5e-3 / (2 ** ((expected_sndr - 1.76) / 6.02) * 4e9) * 1e15, rel=1e-9)
    assert "beige-driver" in fom.table(CASE)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        fom.comparison(tmp_path)


def test_a_missing_or_garbled_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("thd_dbc = -68.0\n")
    with pytest.raises(MeasureError):
        fom.figures(log, ("thd_dbc", "sinad_db"))
    log.write_text("thd_dbc = -68.0\nsinad_db = 6S.0\n")
    with pytest.raises(MeasureError):
        fom.figures(log, ("thd_dbc", "sinad_db"))

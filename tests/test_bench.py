import subprocess
import sys

import numpy as np
import pytest

from beige import spicerun


def run_bench(tmp_path, *arguments):
    result = subprocess.run([sys.executable, "-m", "beige.bench", *arguments, "--folder", str(tmp_path)],
                            capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout, result.stderr


def test_offset_step(tmp_path):
    code, stdout, stderr = run_bench(tmp_path, "steps", "--corner", "tt")
    assert code == 0, stderr
    values = spicerun.figures(stdout, [f"offset_code{index}_mv" for index in range(32)])
    offsets = np.array([values[f"offset_code{index}_mv"] for index in range(32)])
    steps = -np.diff(offsets)
    assert np.all(steps > 0), "the offset must fall as the code rises"
    assert steps.min() >= 0.6 and steps.max() <= 0.9
    assert offsets[15] > 0 > offsets[16]


# out of reach above: every ratio is below, so the search rails at 15; out of reach below it stops at 0
@pytest.mark.parametrize("target, codes", [(2.0, (15,)), (0.5, (0,))])
def test_trim_rail(tmp_path, target, codes):
    returned, stdout, stderr = run_bench(tmp_path, "trim", "--extracted", "--corner", "tt", "--target", str(target))
    assert returned == 1, stderr
    code = int(spicerun.figures(stdout, ["bias_code"])["bias_code"])
    assert code in codes
    assert f"trim: bias code {code}" in stdout


def test_slow_die_rails_high(tmp_path):
    returned, stdout, stderr = run_bench(tmp_path, "trim", "--extracted", "--corner", "ss_cold")
    assert returned == 1, stderr
    assert spicerun.figures(stdout, ["bias_code"])["bias_code"] == 15
    assert "trim: bias code 15 at a rail" in stdout


def test_trim_reaches_the_typical_codes(tmp_path):
    code, stdout, stderr = run_bench(tmp_path, "trim", "--extracted", "--corner", "tt")
    assert code == 0, stderr
    values = spicerun.figures(stdout, ["bias_code", "offset_code", "trim_residual_mv"])
    assert values["bias_code"] == 8
    assert values["offset_code"] in (15, 16)
    assert abs(values["trim_residual_mv"]) < 0.45
    assert "trim:" not in stdout


# the fast-nmos, slow-pmos die has a ratio that falls from code 0 to 3 before it rises
@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf",
                                     pytest.param("fs", marks=pytest.mark.xfail(
                                         strict=True, reason="fs ratio is not monotonic below code 4"))])
def test_every_process_trims_inside_the_range(tmp_path, process):
    code, stdout, stderr = run_bench(tmp_path / "ratios", "ratios", "--extracted", "--corner", "tt", "--process", process)
    assert code == 0, stderr
    assert spicerun.figures(stdout, ["ratio_step_min"])["ratio_step_min"] > 0
    code, stdout, stderr = run_bench(tmp_path / "trim", "trim", "--extracted", "--corner", "tt", "--process", process)
    assert code == 0, stderr
    assert 1 <= spicerun.figures(stdout, ["bias_code"])["bias_code"] <= 14
    assert "trim:" not in stdout


def test_trim_runs_at_tester_conditions(tmp_path):
    names = ["trim_temp_c", "trim_vdd_v", "bias_code", "offset_code", "gain_ratio", "trim_residual_mv"]
    _, cold, stderr = run_bench(tmp_path / "cold", "trim", "--extracted", "--corner", "ss_cold")
    assert "bias_code" in cold, stderr
    _, tester, stderr = run_bench(tmp_path / "tester", "trim", "--extracted", "--corner", "ss_cold", "--temp", "27", "--vdd", "1.2")
    assert "bias_code" in tester, stderr
    cold, tester = spicerun.figures(cold, names), spicerun.figures(tester, names)
    assert (cold["trim_temp_c"], cold["trim_vdd_v"]) == (27, 1.2)
    for name in ("bias_code", "offset_code"):
        assert cold[name] == tester[name]
    assert cold["gain_ratio"] == pytest.approx(tester["gain_ratio"], abs=2e-5)
    assert cold["trim_residual_mv"] == pytest.approx(tester["trim_residual_mv"], abs=0.01)


def test_unknown_corner_fails(tmp_path):
    code, _, stderr = run_bench(tmp_path, "trim", "--corner", "nokit_corner")
    assert code != 0
    assert "nokit_corner" in stderr

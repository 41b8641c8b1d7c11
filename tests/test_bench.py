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


# out of reach above: every ratio is below, so the search rails at 15; out of reach below it stops at 0,
# or at 1 where the ratio still falls from 0 to 1
@pytest.mark.parametrize("target, codes", [(2.0, (15,)), (0.5, (0, 1))])
def test_trim_rail(tmp_path, target, codes):
    returned, stdout, stderr = run_bench(tmp_path, "trim", "--corner", "tt", "--target", str(target))
    assert returned == 1, stderr
    code = int(spicerun.figures(stdout, ["bias_code"])["bias_code"])
    assert code in codes
    assert f"trim: bias code {code}" in stdout


def test_slow_die_rails_high(tmp_path):
    returned, stdout, stderr = run_bench(tmp_path, "trim", "--corner", "ss_cold")
    assert returned == 1, stderr
    assert spicerun.figures(stdout, ["bias_code"])["bias_code"] == 15
    assert "trim: bias code 15 at a rail" in stdout


@pytest.mark.xfail(strict=True, reason="the gain ratio has its minimum near code 8 on the typical die, "
                                       "so the binary search lands on code 1")
def test_trim_reaches_the_typical_codes(tmp_path):
    code, stdout, stderr = run_bench(tmp_path, "trim", "--corner", "tt")
    assert code == 0, stderr
    values = spicerun.figures(stdout, ["bias_code", "offset_code", "trim_residual_mv"])
    assert values["bias_code"] == 8
    assert values["offset_code"] in (15, 16)
    assert abs(values["trim_residual_mv"]) < 0.45
    assert "trim:" not in stdout


def test_unknown_corner_fails(tmp_path):
    code, _, stderr = run_bench(tmp_path, "trim", "--corner", "nokit_corner")
    assert code != 0
    assert "nokit_corner" in stderr

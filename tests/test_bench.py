import subprocess
import sys

import numpy as np
import pytest

from beige import spicerun, sweep
from beige.die import CLOCK, SAMPLES, TONE_BIN, netlist_kind
from beige.modelbench import OUTPUT_FIT_BINS, OUTPUT_FIT_SAMPLES, judged_codes
from beige.trim import RATIO_TARGETS, trim_bias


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


class RatioDie:
    """Stands in for a die in the bias search: a ratio for every code."""

    def __init__(self, ratios):
        self.ratios = ratios
        self.code = None

    def ratio(self, code):
        return self.ratios[code]

    def set_bias(self, code):
        self.code = code


# rising and compressive like the extracted core's ratio, steps from 0.0022 down to 0.0003
RISING = [0.976 + 0.0166 * (1 - np.exp(-code / 7.0)) for code in range(16)]


@pytest.mark.parametrize("code", [0, 1, 7, 8, 14, 15])
def test_bias_search_finds_the_code_of_its_ratio(code):
    die = RatioDie(RISING)
    found, ratio, miss = trim_bias(die, RISING[code], 0.0004)
    assert (found, ratio, miss) == (code, RISING[code], False)
    assert die.code == code


@pytest.mark.parametrize("low", range(15))
def test_bias_search_takes_the_nearer_neighbour(low):
    # a quarter of the step from one code, from above and from below
    step = RISING[low + 1] - RISING[low]
    for target, expected in ((RISING[low] + 0.25 * step, low), (RISING[low + 1] - 0.25 * step, low + 1)):
        found, _, miss = trim_bias(RatioDie(RISING), target, 0.0004)
        assert (found, miss) == (expected, False)


def test_a_wide_low_step_is_no_miss():
    # half of the step from code 0 to 1 is above the tolerance, and still the nearest code
    target = 0.5 * (RISING[0] + RISING[1])
    assert RISING[1] - target > 0.0004
    found, _, miss = trim_bias(RatioDie(RISING), target, 0.0004)
    assert found in (0, 1) and not miss


@pytest.mark.parametrize("target, code", [(RISING[15] + 0.001, 15), (RISING[0] - 0.001, 0)])
def test_bias_search_out_of_range_is_a_miss(target, code):
    found, ratio, miss = trim_bias(RatioDie(RISING), target, 0.0004)
    assert (found, ratio, miss) == (code, RISING[code], True)


@pytest.mark.parametrize("target, code", [(RISING[15] + 0.0003, 15), (RISING[0] - 0.0003, 0)])
def test_a_rail_inside_the_tolerance_is_no_miss(target, code):
    assert trim_bias(RatioDie(RISING), target, 0.0004)[::2] == (code, False)


def test_a_falling_ratio_is_a_miss():
    falling = RISING[::-1]
    found, _, miss = trim_bias(RatioDie(falling), falling[5], 0.0004)
    assert found == 15 and miss


def test_netlist_kind():
    schematic = ".subckt csf_loop VDD VSS IN OUT\n.ends csf_loop\n.SUBCKT csf_core VDD VSS\n.ends csf_core\n"
    extracted = "* csf_core, extracted\n.subckt csf_core VDD VSS INP\nX1 a b c d sg13_lv_nmos\n.ends csf_core\n"
    assert netlist_kind(schematic) == "schematic"
    assert netlist_kind(extracted) == "extracted"
    with pytest.raises(SystemExit, match="no csf_core"):
        netlist_kind(".subckt csf_loop A\n.ends csf_loop\n")


# out of reach above: every ratio is below, so the search rails at 15; out of reach below it stops at 0
@pytest.mark.parametrize("target, codes", [(2.0, (15,)), (0.5, (0,))])
def test_trim_rail(tmp_path, target, codes):
    returned, stdout, stderr = run_bench(tmp_path, "trim", "--extracted", "--corner", "tt", "--target", str(target))
    assert returned == 1, stderr
    code = int(spicerun.figures(stdout, ["bias_code"])["bias_code"])
    assert code in codes
    assert f"trim: bias code {code}" in stdout


# the bias search reads the buffer with the samplers in hold, so the capacitor corner must not move the code
def test_slow_die_trims_alike_with_either_capacitor_corner(tmp_path):
    codes = {}
    for passives in ("bcs", "wcs"):
        code, stdout, stderr = run_bench(tmp_path / passives, "trim", "--extracted", "--corner", "ss_cold",
                                         "--passives", passives)
        assert code == 0, stderr
        assert "trim:" not in stdout
        codes[passives] = spicerun.figures(stdout, ["bias_code"])["bias_code"]
    assert abs(codes["bcs"] - codes["wcs"]) <= 1
    assert 1 <= min(codes.values()) and max(codes.values()) <= 14


@pytest.mark.parametrize("netlist", ["extracted", "schematic"])
def test_trim_reaches_the_typical_codes(tmp_path, netlist):
    options = ["--extracted"] if netlist == "extracted" else []
    code, stdout, stderr = run_bench(tmp_path, "trim", *options, "--corner", "tt")
    assert code == 0, stderr
    values = spicerun.figures(stdout, ["bias_code", "offset_code", "trim_residual_mv", "gain_ratio_target"])
    assert values["gain_ratio_target"] == RATIO_TARGETS[netlist][0]
    assert values["bias_code"] == 8
    assert values["offset_code"] in (15, 16)
    assert abs(values["trim_residual_mv"]) < 0.45
    assert "trim:" not in stdout


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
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


@pytest.mark.parametrize("arguments", [
    ("thd", "--tone-bin", "24"),
    ("thd", "--tone-bin", "129"),
    ("thd", "--tone-bin", "-5"),
    ("thd", "--amplitude", "0"),
    ("thd", "--amplitude", "0.3"),
    ("ac", "--tone-bin", "5"),
    ("noise", "--amplitude", "0.1"),
])
def test_tone_options_refuse_what_the_record_cannot_take(tmp_path, arguments):
    code, stdout, stderr = run_bench(tmp_path, *arguments, "--corner", "tt")
    assert code != 0
    assert "--tone-bin" in stderr or "--amplitude" in stderr
    assert "thd_dbc" not in stdout


# the model bench's tones and codes

@pytest.mark.parametrize("bias, codes", [(8, [0, 8, 15]), (11, [0, 11, 15]), (0, [0, 15]), (15, [0, 15])])
def test_the_model_is_judged_at_both_ends_and_the_trimmed_code(bias, codes):
    assert judged_codes(bias) == codes


def test_no_judged_tone_is_fitted():
    fitted = {tone_bin * SAMPLES // OUTPUT_FIT_SAMPLES for tone_bin in OUTPUT_FIT_BINS}
    assert fitted == {28, 92, 124}
    assert not fitted & {*sweep.BINS, TONE_BIN}
    for tone_bin in OUTPUT_FIT_BINS:
        assert tone_bin % 2 == 1 and tone_bin < OUTPUT_FIT_SAMPLES // 2


def test_the_fit_sees_nearly_the_largest_step_of_the_datasheet():
    def step(frequency):
        return abs(np.sin(np.pi * frequency * CLOCK))

    largest = max(step(sweep.frequency(tone_bin)) for tone_bin in sweep.BINS)
    fitted = max(step(tone_bin / (OUTPUT_FIT_SAMPLES * CLOCK)) for tone_bin in OUTPUT_FIT_BINS)
    assert largest - 0.002 < fitted <= largest

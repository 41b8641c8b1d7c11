from pathlib import Path

import pytest

from beige.spicerun import figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
RUN_FOLDER = ROOT / "build" / "dacs"
BIAS_DAC = ROOT / "netlist" / "bias_dac.spice"
OFFSET_DAC = ROOT / "netlist" / "offset_dac.spice"

IREF = 50e-6
OFFSET_UNIT = 10e-6
OFFSET_CODES = range(32)
BIAS_CODES = range(16)


def ibias_nominal(code):
    return IREF * 8 * (13 + code) / 140


def iofs_nominal(code):
    return 20e-6 * (20 + code) / 28


def bit_steps(prefix, width, code, vdd):
    return [f"alter {prefix}{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(width)]


def run_bias_dac(points, corner="tt", temp=27, vdd=1.2):
    steps = []
    for index, (code, vout) in enumerate(points):
        steps += bit_steps("vbit", 4, code, vdd)
        steps += [
            f"alter vibias dc = {vout}",
            f"alter viofs dc = {vout}",
            "op",
            f"let ibias_{index} = -i(vibias)",
            f"let iofs_{index} = -i(viofs)",
            f"let idd_{index} = -i(vsupply)",
            f"print ibias_{index} iofs_{index} idd_{index}",
        ]
    steps = "\n".join(steps)
    body = f"""
vsupply vdd 0 {vdd}
iref 0 iref {IREF}
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vibias ibias 0 0.6
viofs iofs 0 0.6
xdac vdd 0 iref bit3 bit2 bit1 bit0 ibias iofs bias_dac
.control
{steps}
.endc
"""
    stdout = run_deck(body, RUN_FOLDER, corner, temp, vdd, includes=[BIAS_DAC])
    kinds = ("ibias", "iofs", "idd")
    values = figures(stdout, [f"{kind}_{index}" for index in range(len(points)) for kind in kinds])
    return [{kind: values[f"{kind}_{index}"] for kind in kinds} for index in range(len(points))]


def run_offset_dac(codes, vout, corner="tt", temp=27, vdd=1.2):
    steps = []
    for code in codes:
        steps += bit_steps("vbit", 5, code, vdd)
        steps += [
            "op",
            f"let inp_{code} = i(vnp)",
            f"let inn_{code} = i(vnn)",
            f"print inp_{code} inn_{code}",
        ]
    steps = "\n".join(steps)
    body = f"""
vsupply vdd 0 {vdd}
iofs iofs 0 20u
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vnp np 0 {vout}
vnn nn 0 {vout}
xdac vdd 0 iofs bit4 bit3 bit2 bit1 bit0 np nn offset_dac
.control
{steps}
.endc
"""
    stdout = run_deck(body, RUN_FOLDER, corner, temp, vdd, includes=[OFFSET_DAC])
    values = figures(stdout, [f"{side}_{code}" for code in codes for side in ("inp", "inn")])
    return {code: (values[f"inp_{code}"], values[f"inn_{code}"]) for code in codes}


@pytest.fixture(scope="module")
def bias_codes():
    return run_bias_dac([(code, 0.6) for code in BIAS_CODES])


@pytest.fixture(scope="module")
def bias_swing():
    return run_bias_dac([(8, 0.4), (8, 0.8)])


@pytest.fixture(scope="module")
def offset_typical():
    return run_offset_dac(OFFSET_CODES, 0.6)


@pytest.fixture(scope="module")
def offset_slow_cold():
    return run_offset_dac(OFFSET_CODES, 0.45, corner="ss", temp=-40, vdd=1.14)


# figure parsing

def test_figures_reads_values():
    values = figures("Circuit: deck\nibias_0 = 3.571e-05\niofs_0 = 1.428571e-05\n", ["ibias_0", "iofs_0"])
    assert values == {"ibias_0": 3.571e-05, "iofs_0": 1.428571e-05}


def test_figures_missing_name_raises():
    with pytest.raises(RuntimeError, match="missing"):
        figures("ibias_0 = 3.571e-05\n", ["ibias_0", "iofs_0"])


@pytest.mark.parametrize("text", ["3.5e-0x5", "nan", "-inf", "failed"])
def test_figures_garbled_value_raises(text):
    with pytest.raises(RuntimeError, match="not a number"):
        figures(f"ibias_0 = {text}\n", ["ibias_0"])


def test_failed_run_raises():
    with pytest.raises(RuntimeError):
        run_deck("xdac a b missing_block\n.control\nop\n.endc\n", RUN_FOLDER)


# bias dac

@pytest.mark.parametrize("code", [0, 8, 15])
def test_bias_dac_code(bias_codes, code):
    point = bias_codes[code]
    assert point["ibias"] == pytest.approx(ibias_nominal(code), rel=0.03)
    assert point["iofs"] == pytest.approx(iofs_nominal(code), rel=0.03)


@pytest.mark.parametrize("kind", ["ibias", "iofs"])
def test_bias_dac_monotonic(bias_codes, kind):
    currents = [point[kind] for point in bias_codes]
    assert all(high > low for low, high in zip(currents, currents[1:]))


@pytest.mark.parametrize("kind", ["ibias", "iofs"])
def test_bias_dac_output_swing(bias_swing, kind):
    low, high = (point[kind] for point in bias_swing)
    assert abs(high - low) / low < 0.02


def test_bias_dac_supply_current(bias_codes):
    assert max(point["idd"] for point in bias_codes) < 0.3e-3


# offset dac

@pytest.mark.parametrize("code", [0, 15, 16, 31])
def test_offset_dac_np_current(offset_typical, code):
    inp, _ = offset_typical[code]
    # code 0 is judged against 3 % of one unit because its nominal current is zero
    assert abs(inp - code * OFFSET_UNIT) <= 0.03 * max(code, 1) * OFFSET_UNIT


def test_offset_dac_total(offset_typical):
    for code, (inp, inn) in offset_typical.items():
        assert inp + inn == pytest.approx(31 * OFFSET_UNIT, rel=0.02), code


def test_offset_dac_monotonic(offset_typical):
    differential = [2 * offset_typical[code][0] - 31 * OFFSET_UNIT for code in OFFSET_CODES]
    assert all(high > low for low, high in zip(differential, differential[1:]))


def test_offset_dac_total_slow_cold(offset_slow_cold):
    for code, (inp, inn) in offset_slow_cold.items():
        assert inp + inn == pytest.approx(31 * OFFSET_UNIT, rel=0.03), code

import math
import os
from pathlib import Path

import pytest

from beige import spicerun
from beige.die import VCMI, corner_settings, simulator_options, standalone_header
from beige.spicerun import figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
# one run folder a pytest-xdist worker, because the decks keep their names from test to test
RUN_FOLDER = ROOT / "build" / "dacs" / os.environ.get("PYTEST_XDIST_WORKER", "main")
BIAS_DAC = ROOT / "netlist" / "bias_dac.spice"
LOAD = ROOT / "benches" / "load.spice"
OFFSET_DAC = ROOT / "netlist" / "offset_dac.spice"

IREF = 50e-6
OFFSET_UNIT = 10e-6
OFFSET_CODES = range(32)
BIAS_CODES = range(16)

# elements of each output leg; the reference takes IREF in 140 elements
LEG_ELEMENTS = {"bf": 130, "b0": 10, "b1": 20, "b2": 40, "b3": 80, "of": 40, "o0": 2, "o1": 4, "o2": 8, "o3": 16}
REFERENCE_ELEMENTS = 140
# of the 140, the gate diode holds 8 and the start-up sense sink 1
REFERENCE_MIRROR_ELEMENTS = 131
VDS_LIMIT = 0.010
CURRENT_LIMIT = 0.01


def ibias_nominal(code):
    return IREF * 10 * (13 + code) / 140


def iofs_nominal(code):
    return 20e-6 * (20 + code) / 28


def bias_dac_deck(vdd, steps):
    """The bias DAC alone, its outputs held at 0.6 V, with the control steps given."""
    return f"""
vsupply vdd 0 {vdd}
vddref vddref 0 {vdd}
ireference ref 0 {IREF}
xreference source ref vddref reference_mirror
vpin source iref 0
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vibias ibias 0 0.6
viofs iofs 0 0.6
xdac vdd 0 iref bit3 bit2 bit1 bit0 ibias iofs vm vm bias_dac
.control
{steps}
.endc
"""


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
    body = bias_dac_deck(vdd, steps)
    stdout = run_deck(body, RUN_FOLDER, corner, temp, vdd, includes=[BIAS_DAC, LOAD])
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


# reference against the legs

def leg_bit(leg):
    if leg not in LEG_ELEMENTS:
        raise KeyError(f"no leg {leg!r}")
    return int(leg[1]) if leg[1].isdigit() else None


def delivering_legs(code):
    """Legs whose current reaches an output: the fixed legs, and each switched leg whose bit is set."""
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 15:
        raise ValueError(f"bias code {code!r} is not a code from 0 to 15")
    return [leg for leg in LEG_ELEMENTS if leg_bit(leg) is None or code >> leg_bit(leg) & 1]


def ideal_leg_current(leg, iref=IREF):
    return iref * LEG_ELEMENTS[leg] / REFERENCE_ELEMENTS


def point_value(point, name):
    value = point[name]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{name} is {value!r}, not a number")
    return value


def vds_gaps(point, code):
    """Each delivering leg's mirror VDS less the reference mirror's, in volts."""
    reference = point_value(point, "ref_vds")
    return {leg: point_value(point, f"{leg}_vds") - reference for leg in delivering_legs(code)}


def current_errors(point, code):
    """Each delivering leg's current over its share of the current into IREF, less one."""
    iref = point_value(point, "iref_a")
    return {leg: point_value(point, f"{leg}_ids") / ideal_leg_current(leg, iref) - 1 for leg in delivering_legs(code)}


def worst(values):
    if not values:
        raise ValueError("no values to judge")
    leg = max(values, key=lambda name: abs(values[name]))
    return leg, values[leg]


def worst_point(points, measure):
    """Code, leg and value of the largest magnitude that measure (vds_gaps or current_errors) finds over the points."""
    if not points:
        raise ValueError("no operating points to judge")
    rows = [(point["code"], *worst(measure(point, point["code"]))) for point in points]
    return max(rows, key=lambda row: abs(row[2]))


# the start-up kick in operation: its node, the current that it draws from VM and feeds into IREF, and the
# reference element under its sense node, which must carry what an element of the reference mirror does
KICK_NAMES = ["kick_v", "pull_a", "push_a", "sense_a", "ref_a"]


def point_names():
    return (["ref_vds", "ref_vgs", "iref_v", "iref_a", "ibias"] + [f"{leg}_{kind}" for leg in LEG_ELEMENTS for kind in ("vds", "ids")]
            + KICK_NAMES)


def read_points(stdout, count):
    names = point_names()
    values = figures(stdout, [f"{name}_{index}" for index in range(count) for name in names])
    return [{name: values[f"{name}_{index}"] for name in names} for index in range(count)]


def condition_vdd(corner, overrides):
    return float(dict(corner_settings(corner), **(overrides or {}))["vdd"])


def run_condition(body, folder, corner, overrides=None, source=ROOT / "netlist", top=False):
    """One deck at a sign-off corner or a crossing of it, with every block netlist from source."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spicerun.write_spiceinit(folder)
    header, cells, _, _ = standalone_header(corner, folder, Path(source), overrides)
    includes = [header, cells, LOAD] + ([Path(source) / "beige_driver.spice"] if top else [])
    lines = ["* bias dac reference"] + [f".include {Path(path).resolve()}" for path in includes]
    lines += [f".option {simulator_options()}", body.rstrip(), ".end"]
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    return spicerun.execute(deck, folder)


def output_levels(corner, overrides, codes, folder, source=ROOT / "netlist"):
    """IBIAS (the VBP diode) and IOFS (the offset diode) of the whole buffer at each bias code, offset code 15."""
    vdd = condition_vdd(corner, overrides)
    steps = []
    for code in codes:
        steps += bit_steps("vb", 4, code, vdd)
        steps += ["op", f"let vbp_{code} = v(xdut.vbp)", f"let iofs_{code} = v(xdut.iofs)", f"print vbp_{code} iofs_{code}"]
    steps = "\n".join(steps)
    body = f"""
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
ireference ref 0 {IREF}
xreference iref ref vddref reference_mirror
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vo4 o4 0 0
vo3 o3 0 {vdd}
vo2 o2 0 {vdd}
vo1 o1 0 {vdd}
vo0 o0 0 {vdd}
vinp inp 0 {VCMI}
vinn inn 0 {VCMI}
xdut vdd 0 inp inn outp outn iref b3 b2 b1 b0 o4 o3 o2 o1 o0 beige_driver
.control
{steps}
.endc
"""
    stdout = run_condition(body, folder, corner, overrides, source, top=True)
    values = figures(stdout, [f"{kind}_{code}" for code in codes for kind in ("vbp", "iofs")])
    return {code: (values[f"vbp_{code}"], values[f"iofs_{code}"]) for code in codes}


def reference_points(corner, overrides, codes, shifts, folder, source=ROOT / "netlist"):
    """Operating points of the bias DAC alone, its outputs held at the buffer's own levels moved by each shift."""
    folder = Path(folder)
    levels = output_levels(corner, overrides, codes, folder / "levels", source)
    vdd = condition_vdd(corner, overrides)
    cases = [(code, shift) for code in codes for shift in shifts]
    steps = []
    for index, (code, shift) in enumerate(cases):
        vbp, iofs = levels[code]
        steps += bit_steps("vbit", 4, code, vdd)
        steps += [f"alter vibias dc = {vbp + shift}", f"alter viofs dc = {iofs + shift}", "op",
                  f"let ref_vds_{index} = @n.xdac.xmir_ref.nsg13_lv_nmos[vds]",
                  f"let ref_vgs_{index} = @n.xdac.xmir_ref.nsg13_lv_nmos[vgs]",
                  f"let iref_v_{index} = v(iref)", f"let iref_a_{index} = i(vpin)", f"let ibias_{index} = -i(vibias)",
                  f"let kick_v_{index} = v(xdac.kick)",
                  f"let pull_a_{index} = abs(@n.xdac.xpull_sw.nsg13_lv_nmos[ids])",
                  f"let push_a_{index} = abs(@n.xdac.xpush.nsg13_lv_pmos[ids])",
                  f"let sense_a_{index} = abs(@n.xdac.xmir_sense.nsg13_lv_nmos[ids])",
                  f"let ref_a_{index} = abs(@n.xdac.xmir_ref.nsg13_lv_nmos[ids]) / {REFERENCE_MIRROR_ELEMENTS}"]
        for leg in LEG_ELEMENTS:
            steps += [f"let {leg}_vds_{index} = @n.xdac.xmir_{leg}.nsg13_lv_nmos[vds]",
                      f"let {leg}_ids_{index} = @n.xdac.xmir_{leg}.nsg13_lv_nmos[ids]"]
        steps.append("print " + " ".join(f"{name}_{index}" for name in point_names()))
    steps = "\n".join(steps)
    body = bias_dac_deck(vdd, steps)
    stdout = run_condition(body, folder / "dac", corner, overrides, source)
    points = read_points(stdout, len(cases))
    for point, (code, shift) in zip(points, cases):
        point.update(code=code, shift=shift, vbp_level=levels[code][0], iofs_level=levels[code][1])
    return points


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


# ss_cold at code 15 leaves the offset legs' cascodes the least room of the cold corners, and ff at 125 C and
# 1.14 V put the reference cascode in triode before the reference was moved
REFERENCE_CASES = {
    "tt": ("tt", {}),
    "ss_cold": ("ss_cold", {}),
    "ff_hot": ("ff_cold", {"process": "ff", "vdd": 1.14, "temp": 125}),
}
REFERENCE_CODES = (0, 8, 15)


@pytest.fixture(scope="module", params=sorted(REFERENCE_CASES))
def reference_case(request):
    corner, overrides = REFERENCE_CASES[request.param]
    points = reference_points(corner, overrides, REFERENCE_CODES, (0.0,), RUN_FOLDER / "reference" / request.param)
    return request.param, points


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


# reference against the legs, arithmetic

def make_point(ref_vds=0.150, **values):
    point = {"ref_vds": ref_vds, "iref_a": IREF}
    for leg in LEG_ELEMENTS:
        point[f"{leg}_vds"] = ref_vds
        point[f"{leg}_ids"] = ideal_leg_current(leg)
    point.update(values)
    return point


@pytest.mark.parametrize("code, legs", [
    (0, ["bf", "of"]),
    (5, ["bf", "b0", "b2", "of", "o0", "o2"]),
    (8, ["bf", "b3", "of", "o3"]),
    (15, list(LEG_ELEMENTS)),
])
def test_delivering_legs(code, legs):
    assert delivering_legs(code) == legs


@pytest.mark.parametrize("code", [-1, 16, 8.0, True, None])
def test_delivering_legs_refuses_a_code_that_is_not_one(code):
    with pytest.raises(ValueError):
        delivering_legs(code)


def test_ideal_leg_current_is_a_share_of_iref():
    assert ideal_leg_current("bf") == pytest.approx(46.428571e-6, rel=1e-6)
    assert ideal_leg_current("b3") == pytest.approx(28.571429e-6, rel=1e-6)
    assert ideal_leg_current("o0") == pytest.approx(0.714286e-6, rel=1e-6)
    assert sum(ideal_leg_current(leg) for leg in ("bf", "b0", "b1", "b2", "b3")) == pytest.approx(IREF * 280 / 140)


def test_vds_gaps_known_point():
    point = make_point(ref_vds=0.150, bf_vds=0.153, of_vds=0.145, b0_vds=0.190)
    gaps = vds_gaps(point, 0)
    assert gaps == pytest.approx({"bf": 0.003, "of": -0.005}, abs=1e-12)
    assert worst(gaps) == ("of", pytest.approx(-0.005, abs=1e-12))


def test_vds_gaps_count_a_leg_only_while_it_is_on():
    point = make_point(ref_vds=0.150, b0_vds=0.190)
    assert worst(vds_gaps(point, 0))[1] == pytest.approx(0.0, abs=1e-12)
    assert worst(vds_gaps(point, 1)) == ("b0", pytest.approx(0.040, abs=1e-12))


def test_current_errors_known_point():
    point = make_point(bf_ids=ideal_leg_current("bf") * 1.02, of_ids=ideal_leg_current("of") * 0.99)
    errors = current_errors(point, 0)
    assert errors == pytest.approx({"bf": 0.02, "of": -0.01}, abs=1e-12)
    assert worst(errors) == ("bf", pytest.approx(0.02, abs=1e-12))


@pytest.mark.parametrize("values, expected", [
    ({"bf": 0.003, "of": -0.005}, ("of", -0.005)),
    ({"of": -0.005, "bf": 0.003}, ("of", -0.005)),
    ({"bf": -0.005, "of": 0.003}, ("bf", -0.005)),
    ({"of": 0.003, "bf": -0.005}, ("bf", -0.005)),
    ({"bf": 0.004, "of": 0.002}, ("bf", 0.004)),
    ({"bf": 0.002, "of": 0.004}, ("of", 0.004)),
])
def test_worst_takes_the_largest_magnitude_in_either_order(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        worst({})


@pytest.mark.parametrize("missing", ["ref_vds", "of_vds", "bf_vds"])
def test_vds_gaps_missing_vector_raises(missing):
    point = make_point()
    del point[missing]
    with pytest.raises(KeyError):
        vds_gaps(point, 0)


def test_missing_leg_of_a_set_bit_raises():
    point = make_point()
    del point["b3_ids"]
    assert worst(current_errors(point, 7))[1] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(KeyError):
        current_errors(point, 8)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.15", True])
def test_garbled_value_raises(value):
    with pytest.raises(ValueError):
        vds_gaps(make_point(of_vds=value), 0)
    with pytest.raises(ValueError):
        current_errors(make_point(of_ids=value), 0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_over_codes_in_either_order(order):
    points = [dict(make_point(of_vds=0.146), code=0), dict(make_point(b3_vds=0.158), code=8),
              dict(make_point(b3_vds=0.170), code=7)]
    assert worst_point(points[::order], vds_gaps) == (8, "b3", pytest.approx(0.008, abs=1e-12))
    points[0]["of_ids"] = ideal_leg_current("of") * 0.97
    points[1]["bf_ids"] = ideal_leg_current("bf") * 1.02
    assert worst_point(points[::order], current_errors) == (0, "of", pytest.approx(-0.03, abs=1e-12))


def test_worst_point_of_nothing_raises():
    with pytest.raises(ValueError):
        worst_point([], vds_gaps)


def test_read_points_missing_vector_raises():
    text = "\n".join(f"{name}_0 = 1e-6" for name in point_names() if name != "o3_ids")
    with pytest.raises(RuntimeError, match="missing"):
        read_points(text, 1)


def test_read_points_reads_each_point():
    text = "\n".join(f"{name}_{index} = {index + 1}e-6" for index in range(2) for name in point_names())
    points = read_points(text, 2)
    assert points[0]["o3_ids"] == 1e-6 and points[1]["ref_vds"] == 2e-6


# reference against the legs, operating points at the outputs' own levels

def test_reference_vds_matches_every_leg(reference_case):
    name, points = reference_case
    assert [point["code"] for point in points] == list(REFERENCE_CODES)
    for point in points:
        leg, gap = worst(vds_gaps(point, point["code"]))
        assert abs(gap) <= VDS_LIMIT, f"{name}, code {point['code']}: {leg} mirror VDS {1e3 * gap:+.2f} mV from the reference"


def test_leg_currents_match_their_share_of_iref(reference_case):
    name, points = reference_case
    for point in points:
        leg, error = worst(current_errors(point, point["code"]))
        assert abs(error) <= CURRENT_LIMIT, f"{name}, code {point['code']}: {leg} current {100 * error:+.3f}% from its share"


def test_reference_mirror_is_not_in_triode(reference_case):
    # a reference VDS under 0.1 V would mean that the cascode bias, not the reference, sets the legs
    name, points = reference_case
    for point in points:
        assert 0.1 <= point["ref_vds"] <= 0.25, f"{name}, code {point['code']}: reference VDS {point['ref_vds']:.3f} V"


# 20 nA is 0.04% of IREF
KICK_LEAK_LIMIT = 20e-9


def test_start_up_kick_is_off_in_operation(reference_case):
    name, points = reference_case
    for point in points:
        assert point["kick_v"] < 5e-3, f"{name}, code {point['code']}: kick at {1e3 * point['kick_v']:.2f} mV"
        leak = point["pull_a"] + point["push_a"]
        assert leak < KICK_LEAK_LIMIT, f"{name}, code {point['code']}: kick currents {1e9 * leak:.2f} nA"


def test_sense_sink_carries_one_reference_element(reference_case):
    name, points = reference_case
    for point in points:
        assert point["sense_a"] == pytest.approx(point["ref_a"], rel=0.01), f"{name}, code {point['code']}"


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

import json
import math
import re

import pytest

from beige import shares
from beige.die import ROOT, netlist_kind, simulator_options

CORE = """* half circuit
.subckt csf_loop VDD VSS IN OUT
xm1 VSS IN X X sg13_lv_pmos w=4u l=0.13u ng=2
xm2 VDD X OUT VSS sg13_lv_nmos w=3u
+ l=0.3u ng=1
xm9 OUT VSS VSS VSS sg13_lv_nmos w=1u l=0.13u mm_ok=1
.ends csf_loop

.subckt csf_core VDD VSS INP INN OUTP OUTN
xp VDD VSS INP OUTP csf_loop
xn VDD VSS INN OUTN csf_loop
.ends csf_core
"""
REPLICA = """.subckt replica_bias VDD VSS VBP
xmpb VBP VBP VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
xmnb NB NB VSS VSS sg13_lv_nmos w=4u l=1u ng=1
xcbp VDD VBP cap_cmim w=18u l=18u
.ends replica_bias
"""
BIAS = """.subckt bias_dac VDD VSS IREF IBIAS
.param element_w=0.5u
xmir IREF IREF VSS VSS sg13_lv_nmos w={140*element_w} l=4u ng=140
xleg IBIAS IREF VSS VSS sg13_lv_nmos w = {8*element_w} l=4u ng=8
.ends bias_dac
"""
OFFSET = """.subckt offset_dac VDD VSS IOFS NP
xdio IOFS IOFS VDD VDD sg13_lv_pmos w=16u l=4u ng=2
.ends offset_dac
"""
HALF_DEVICES = ("M1", "M2", "M9")


def blocks(core=CORE):
    return {"csf_core": core, "replica_bias": REPLICA, "bias_dac": BIAS, "offset_dac": OFFSET}


def transistors(texts):
    """(subcircuit, instance) of every transistor, with whether it keeps its mismatch."""
    found = {}
    for text in texts.values():
        cell = None
        for line in re.sub(r"\n\+", " ", text).splitlines():
            fields = line.split()
            if fields[:1] == [".subckt"]:
                cell = fields[1]
            elif fields and fields[0].startswith("x") and re.search(r"\bsg13_lv_[np]mos\b", line):
                settings = re.findall(r"mm_ok\s*=\s*(\S+)", line)
                assert len(settings) <= 1, line
                found[(cell, fields[0])] = settings != ["0"]
    return found


# netlist rewriting

def test_groups_come_from_the_netlist():
    assert shares.groups(blocks()) == ["M1P", "M2P", "M9P", "M1N", "M2N", "M9N", "replica_bias", "bias_dac",
                                       "offset_dac", "all"]


@pytest.mark.parametrize("group, kept", [
    ("M2N", {("csf_loop_n", "xm2")}),
    ("M9P", {("csf_loop_p", "xm9")}),
    ("M1P", {("csf_loop_p", "xm1")}),
    ("bias_dac", {("bias_dac", "xmir"), ("bias_dac", "xleg")}),
    ("replica_bias", {("replica_bias", "xmpb"), ("replica_bias", "xmnb")}),
])
def test_only_the_group_keeps_its_mismatch(group, kept):
    found = transistors(shares.rewrite(blocks(), group))
    assert {key for key, keeps in found.items() if keeps} == kept
    # both halves and the four blocks are all there, each device once
    assert len(found) == 3 * len(HALF_DEVICES) + 5


def test_all_keeps_every_device_of_both_halves_and_the_blocks():
    found = transistors(shares.rewrite(blocks(), "all"))
    switched_off = {key for key, keeps in found.items() if not keeps}
    # the original half circuit is no longer called, so its devices draw nothing
    assert switched_off == {("csf_loop", f"x{name.lower()}") for name in HALF_DEVICES}


def test_the_split_keeps_both_halves_with_their_ports():
    text = shares.rewrite(blocks(), "M1P")["csf_core"]
    assert ".subckt csf_loop_p VDD VSS IN OUT" in text
    assert ".subckt csf_loop_n VDD VSS IN OUT" in text
    assert re.search(r"^xp VDD VSS INP OUTP csf_loop_p$", text, re.MULTILINE)
    assert re.search(r"^xn VDD VSS INN OUTN csf_loop_n$", text, re.MULTILINE)
    assert not re.search(r"^x[pn] .* csf_loop$", text, re.MULTILINE)
    found = transistors({"csf_core": text})
    for cell in ("csf_loop_p", "csf_loop_n"):
        assert sorted(name for place, name in found if place == cell) == ["xm1", "xm2", "xm9"]
    # the continued line stays whole, with its length
    assert re.search(r"^xm2 VDD X OUT VSS sg13_lv_nmos w=3u l=0\.3u ng=1 mm_ok=0$", text, re.MULTILINE)


def test_a_netlist_without_the_half_circuit_fails():
    flat = CORE.replace("csf_loop", "half_loop")
    with pytest.raises(shares.SharesError, match="csf_loop"):
        shares.rewrite(blocks(flat), "all")
    with pytest.raises(shares.SharesError, match="csf_loop"):
        shares.groups(blocks(flat))


@pytest.mark.parametrize("group", ["M7P", "M1X", "m1p", "csf_core", ""])
def test_an_unknown_group_fails(group):
    with pytest.raises(shares.SharesError, match="no device group"):
        shares.rewrite(blocks(), group)


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(shares.SharesError, match="never closed"):
        shares.rewrite(blocks(CORE.replace(".ends csf_core\n", "")), "all")


def test_the_project_netlist_splits_into_its_groups(tmp_path):
    source = ROOT / "netlist"
    texts = shares.read_blocks(source)
    names = shares.groups(texts)
    for half in "PN":
        assert {f"{name}{half}" for name in ("M1", "M5A", "M5B", "M12", "M14", "M2", "M3", "M7", "M8", "M4",
                                              "M9")} <= set(names)
    assert names[-4:] == ["replica_bias", "bias_dac", "offset_dac", "all"]

    netlist, cells = shares.write_netlist(source, tmp_path / "m14n" / "netlist", "M14N")
    found = transistors({"cells": cells.read_text()})
    assert [key for key, keeps in found.items() if keeps] == [("csf_loop_n", "xm14")]
    assert (netlist / "beige_driver.spice").read_text() == (source / "beige_driver.spice").read_text()
    # the benches still see a schematic core
    assert netlist_kind(cells.read_text()) == "schematic"

    netlist, cells = shares.write_netlist(source, tmp_path / "dac" / "netlist", "offset_dac")
    kept = [key for key, keeps in transistors({"cells": cells.read_text()}).items() if keeps]
    devices = re.findall(r"^x\S+ .*sg13_lv_[np]mos", (source / "offset_dac.spice").read_text(), re.MULTILINE)
    assert len(kept) == len(devices) > 0
    assert {cell for cell, _ in kept} == {"offset_dac"}


def test_the_header_selects_the_mismatch_libraries(tmp_path):
    path, vdd, temp = shares.write_header(tmp_path, 7)
    text = path.read_text()
    for library, section in (("cornerMOSlv", "mos_tt_mismatch"), ("cornerMOShv", "mos_tt_mismatch"),
                             ("cornerRES", "res_typ_mismatch"), ("cornerCAP", "cap_typ_mismatch"),
                             ("cornerHBT", "hbt_typ_mismatch")):
        assert re.search(rf"^\.lib \S+/{library}\.lib {section}$", text, re.MULTILINE)
    assert re.search(rf"^\.option seed=7 {re.escape(simulator_options())}$", text, re.MULTILINE)
    assert (vdd, temp) == (1.2, 27.0)


def test_every_group_draws_its_own_seeds():
    names = shares.groups(blocks())
    drawn = shares.seeds(names, 4)
    assert drawn["all"] == [1, 2, 3, 4]
    assert drawn["M1P"] == [5, 6, 7, 8]
    assert drawn["offset_dac"] == [4 * len(names) - 3 + offset for offset in range(4)]
    assert set(drawn) == set(names)
    every = [seed for values in drawn.values() for seed in values]
    assert len(every) == len(set(every)) == 4 * len(names)


def test_the_nominal_header_has_no_mismatch_and_no_seed(tmp_path):
    path, _, _ = shares.write_header(tmp_path, None)
    text = path.read_text()
    assert "_mismatch" not in text and "seed=" not in text
    assert re.search(r"^\.lib \S+/cornerMOSlv\.lib mos_tt$", text, re.MULTILINE)


# one device drawn longer

def test_one_half_device_is_drawn_longer():
    texts = shares.lengthened(blocks(), "M2P")
    core = texts["csf_core"]
    assert re.search(r"^xm2 VDD X OUT VSS sg13_lv_nmos w=3u l=0\.302u ng=1$",
                     core.split(".subckt csf_loop_p")[1].split(".ends")[0], re.MULTILINE)
    assert len(re.findall(r"l=0\.302u", core)) == 1
    # every other length is as drawn
    assert len(re.findall(r"l=0\.3u\b", core)) == 2
    assert len(re.findall(r"l=0\.13u\b", core)) == 6
    found = transistors(texts)
    assert all(keeps for (cell, _), keeps in found.items() if cell != "csf_loop")


def test_the_length_step_is_taken_in_nanometres():
    core = shares.lengthened(blocks(CORE.replace("l=0.13u ng=2", "l=130n ng=2")), "M1N", 5.0)["csf_core"]
    assert len(re.findall(r"l=0\.135u", core)) == 1
    assert "l=130n" in core.split(".subckt csf_loop_p")[1]


@pytest.mark.parametrize("group", ["bias_dac", "all", "M7P", "nominal"])
def test_only_a_half_device_can_be_drawn_longer(group):
    with pytest.raises(shares.SharesError, match="not a device of a half"):
        shares.lengthened(blocks(), group)


def test_a_length_that_is_not_a_number_fails():
    with pytest.raises(shares.SharesError, match="not a SPICE number"):
        shares.lengthened(blocks(CORE.replace("l=0.13u ng=2", "l={lp} ng=2")), "M1P")


@pytest.mark.parametrize("text, value", [("0.13u", 1.3e-7), ("130n", 1.3e-7), ("2MEG", 2e6), ("1e-3", 1e-3),
                                         ("-4m", -4e-3)])
def test_spice_numbers(text, value):
    assert shares.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "0.13um", "1..3", "{lp}"])
def test_a_garbled_spice_number_fails(text):
    with pytest.raises(shares.SharesError):
        shares.spice_number(text)


def test_length_offsets_against_the_nominal_die():
    nominal = record({27: (0.4, -0.35), -40: (0.3, -0.3), 125: (0.5, -0.35)}, "nominal", None)
    # the longer die's own step differs, and must not be the one that scales the trim
    longer = record({27: (1.9, 1.0), -40: (1.5, 1.0), 125: (2.6, 1.0)}, "M1P", None)
    result = shares.length_offsets(longer, nominal)
    assert result == pytest.approx({"shift_27": 1.5, "shift_m40": 1.2, "shift_125": 2.1,
                                    "residual_m40": 1.2 - 1.5 * 0.6 / 0.75, "residual_125": 2.1 - 1.5 * 0.85 / 0.75},
                                   abs=1e-12)
    # at -40 C this shift scales with the step, so the trim removes it
    longer = record({27: (1.9, 1.0), -40: (1.5, 1.0), 125: (2.1, 1.0)}, "M1P", None)
    result = shares.length_offsets(longer, nominal)
    assert result["residual_m40"] == pytest.approx(0.0, abs=1e-12)
    assert result["residual_125"] == pytest.approx(1.6 - 1.7, abs=1e-12)


def test_length_offsets_need_a_rising_step_on_the_nominal_die():
    nominal = record({27: (-0.35, 0.4), -40: (0.3, -0.3), 125: (0.5, -0.35)}, "nominal", None)
    longer = record({27: (1.9, 1.0), -40: (1.5, 1.0), 125: (2.6, 1.0)}, "M1P", None)
    with pytest.raises(shares.SharesError, match="step"):
        shares.length_offsets(longer, nominal)


# arithmetic

def record(offsets, group="M1P", seed=1):
    return {"group": group, "seed": seed, "bias_code": 8,
            "offsets_mv": {str(temperature): {"15": high, "16": low}
                           for temperature, (high, low) in offsets.items()}}


def test_untrimmed_is_code_15_at_27_c():
    entry = record({27: (2.0, 1.0), -40: (1.5, 0.7), 125: (3.0, 1.5)})
    assert shares.figures(entry)["untrimmed"] == 2.0


def test_residual_after_an_ideal_trim():
    # the step grows by half at 125 C, so an offset that is a current over gm1 grows with it and trims out
    entry = record({27: (2.0, 1.0), -40: (1.5, 0.7), 125: (3.0, 1.5)})
    assert shares.residual(entry, 125) == pytest.approx(0.0, abs=1e-12)
    assert shares.residual(entry, -40) == pytest.approx(1.5 - 2.0 * 0.8, abs=1e-12)
    # a threshold-like offset does not grow with the step
    entry = record({27: (2.0, 1.0), -40: (2.0, 1.2), 125: (4.0, 2.5)})
    assert shares.residual(entry, 125) == pytest.approx(1.0, abs=1e-12)
    assert shares.residual(entry, -40) == pytest.approx(0.4, abs=1e-12)
    assert shares.residual(entry, 27) == pytest.approx(0.0, abs=1e-12)


def test_residual_of_a_negative_offset():
    entry = record({27: (-1.0, -2.0), -40: (-1.2, -2.0), 125: (-1.0, -2.5)})
    assert shares.residual(entry, 125) == pytest.approx(-1.0 + 1.5, abs=1e-12)
    assert shares.residual(entry, -40) == pytest.approx(-1.2 + 0.8, abs=1e-12)


@pytest.mark.parametrize("temperature", [27, -40, 125])
def test_a_step_of_the_wrong_sign_fails(temperature):
    offsets = {27: (2.0, 1.0), -40: (1.5, 0.7), 125: (3.0, 1.5)}
    high, low = offsets[temperature]
    offsets[temperature] = (low, high)
    with pytest.raises(shares.SharesError, match="step"):
        shares.figures(record(offsets))


def test_sigma_of_a_known_set():
    assert shares.sigma([-3.0, -1.0, 1.0, 3.0]) == pytest.approx(math.sqrt(20 / 3), rel=1e-12)
    assert shares.sigma([5.0, 7.0]) == pytest.approx(math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, math.nan], [1.0, math.inf], [1.0, "2"], [1.0, None]])
def test_sigma_refuses_too_few_or_bad_values(values):
    with pytest.raises(shares.SharesError):
        shares.sigma(values)


def test_summary_of_a_group():
    records = [record({27: (1.0, 0.0), -40: (1.0, 0.0), 125: (1.0, 0.0)}),
               record({27: (3.0, 2.0), -40: (4.0, 3.0), 125: (2.0, 1.0)}, seed=2)]
    result = shares.summarize(records)
    # residuals 0 and 1 at -40 C, 0 and -1 at 125 C
    assert result == pytest.approx({"untrimmed": math.sqrt(2), "residual_m40": math.sqrt(0.5),
                                    "residual_125": math.sqrt(0.5)}, rel=1e-12)
    with pytest.raises(shares.SharesError):
        shares.summarize(records[:1])


def flat(value):
    return {name: value for name in shares.FIGURES}


def test_shares_of_the_summed_variance():
    result = shares.shares({"M1P": flat(3.0), "M2N": flat(4.0)})
    assert result["M1P"]["residual_125"] == pytest.approx(36.0)
    assert result["M2N"]["untrimmed"] == pytest.approx(64.0)
    with pytest.raises(shares.SharesError):
        shares.shares({"M1P": flat(0.0), "M2N": flat(0.0)})


@pytest.mark.parametrize("share, expected", [
    ({"M1P": flat(10.0), "M2N": flat(90.0)}, ["M2N", "M1P"]),
    ({"M2N": flat(90.0), "M1P": flat(10.0)}, ["M2N", "M1P"]),
    ({"M1P": flat(90.0), "M2N": flat(10.0)}, ["M1P", "M2N"]),
    ({"M2N": flat(10.0), "M1P": flat(90.0)}, ["M1P", "M2N"]),
    ({"M9P": flat(5.0), "M1P": flat(60.0), "M2N": flat(35.0)}, ["M1P", "M2N", "M9P"]),
])
def test_ranking_puts_the_largest_share_first(share, expected):
    assert shares.ranked(share, "residual_125") == expected


def test_ranking_reads_the_named_figure():
    share = {"M1P": {"untrimmed": 80.0, "residual_m40": 30.0, "residual_125": 20.0},
             "M2N": {"untrimmed": 20.0, "residual_m40": 70.0, "residual_125": 80.0}}
    assert shares.ranked(share, "untrimmed") == ["M1P", "M2N"]
    assert shares.ranked(share, "residual_125") == ["M2N", "M1P"]


def test_agreement_with_every_device_on():
    sigmas = {"M1P": flat(3.0), "M2N": flat(4.0)}
    result = shares.agreement(sigmas, flat(5.0), 3)
    assert result["untrimmed"]["sum_sigma"] == pytest.approx(5.0)
    assert result["untrimmed"]["deviations"] == pytest.approx(0.0, abs=1e-12)
    # at 3 samples a variance carries its own value as sampling error
    result = shares.agreement(sigmas, flat(10.0), 3)
    assert result["residual_125"]["deviations"] == pytest.approx(-75 / math.hypot(math.sqrt(81 + 256), 100))
    result = shares.agreement(sigmas, flat(2.0), 3)
    assert result["residual_m40"]["deviations"] == pytest.approx(21 / math.hypot(math.sqrt(81 + 256), 4))


# sample records

def test_a_good_record_loads(tmp_path):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record({27: (2.0, 1.0), -40: (1.5, 0.7), 125: (3.0, 1.5)}, "M5AN", 4)))
    assert shares.load_record(path, "M5AN", 4)["offsets_mv"]["125"]["16"] == 1.5


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(shares.SharesError, match="wrote no"):
        shares.load_record(tmp_path / "record.json", "M1P", 1)


def test_a_record_that_is_not_json_fails(tmp_path):
    path = tmp_path / "record.json"
    path.write_text('{"group": "M1P", "seed": 1, "offsets_mv": {"27": {"15": 2.0,')
    with pytest.raises(shares.SharesError, match="not JSON"):
        shares.load_record(path, "M1P", 1)


def garbled(kind):
    entry = record({27: (2.0, 1.0), -40: (1.5, 0.7), 125: (3.0, 1.5)})
    if kind == "temperature":
        del entry["offsets_mv"]["125"]
    elif kind == "code":
        del entry["offsets_mv"]["-40"]["16"]
    elif kind == "nan":
        entry["offsets_mv"]["27"]["15"] = math.nan
    elif kind == "text":
        entry["offsets_mv"]["27"]["16"] = "1.0"
    elif kind == "null":
        entry["offsets_mv"]["125"]["15"] = None
    elif kind == "offsets":
        entry["offsets_mv"] = [2.0, 1.0]
    elif kind == "list":
        entry = [entry]
    elif kind == "seed":
        entry["seed"] = 2
    elif kind == "group":
        entry["group"] = "M1N"
    return entry


@pytest.mark.parametrize("kind", ["temperature", "code", "nan", "text", "null", "offsets", "list", "seed", "group"])
def test_a_garbled_record_fails(kind):
    with pytest.raises(shares.SharesError):
        shares.check(garbled(kind), "M1P", 1)


def shifted(left):
    return {"shift_27": 1.0, "shift_m40": 0.9, "shift_125": 1.2, "residual_m40": -left / 2, "residual_125": left}


@pytest.mark.parametrize("lengths, expected", [
    ({"M1P": shifted(0.4), "M9P": shifted(-0.5)}, ["M9P", "M1P"]),
    ({"M9P": shifted(-0.5), "M1P": shifted(0.4)}, ["M9P", "M1P"]),
    ({"M1P": shifted(-0.4), "M9P": shifted(0.05)}, ["M1P", "M9P"]),
    ({"M9P": shifted(0.05), "M1P": shifted(-0.4)}, ["M1P", "M9P"]),
])
def test_the_length_table_puts_the_largest_residual_first(lengths, expected):
    text = shares.length_table(lengths, {"27": 0.745, "m40": 0.669, "125": 0.848})
    rows = [line.split("|")[1].strip() for line in text.splitlines() if line.startswith("| M")]
    assert rows == expected
    assert "0.7450 mV at 27 C, 0.6690 mV at -40 C, 0.8480 mV at 125 C" in text

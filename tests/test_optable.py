import copy
import math

import pytest

from beige import optable
from beige.die import corner_settings

# the operating-point runs are written to one folder, so these tests share a pytest-xdist worker
pytestmark = pytest.mark.xdist_group("optable")


def test_crossings_follow_the_sign_off_corners():
    rows = {corner["name"]: corner for corner in optable.corners()}
    for crossing in optable.CROSSINGS:
        row = rows[crossing["name"]]
        assert (row["process"], row["vdd"], row["temp"]) == (crossing["process"], crossing["vdd"], crossing["temp"])
        assert "corner" not in rows[crossing["corner"]]


def test_sign_off_corner_runs_without_overrides():
    assert optable.die_arguments("tt") == ("tt", {})


def test_crossing_runs_on_its_corner_with_overrides():
    corner, overrides = optable.die_arguments("ff_hot")
    assert corner == "ff_cold"
    assert overrides == {"process": "ff", "vdd": 1.14, "temp": 125}
    assert corner_settings(corner)["cap"] == "bcs"


def test_slow_crossings_take_best_case_passives():
    rows = {corner["name"]: corner for corner in optable.corners()}
    for name, temp in (("ss_bcs_cold", -40), ("ss_bcs_hot", 125)):
        corner, overrides = optable.die_arguments(name)
        assert corner_settings(corner)["cap"] == "wcs"
        assert overrides == {"process": "ss", "vdd": 1.14, "temp": temp, "res": "bcs", "cap": "bcs"}
        assert (rows[name]["res"], rows[name]["cap"]) == ("bcs", "bcs")
    assert (rows["fs_hot"]["res"], rows["fs_hot"]["cap"]) == ("wcs", "wcs")


def test_unknown_row_is_refused():
    with pytest.raises(optable.TableError):
        optable.die_arguments("xx_warm")


# codes held around the trimmed one

@pytest.mark.parametrize("trimmed, codes", [
    (8, [5, 6, 7, 8, 9, 10, 11]),
    (0, [0, 1, 2, 3]),
    (1, [0, 1, 2, 3, 4]),
    (3, [0, 1, 2, 3, 4, 5, 6]),
    (13, [10, 11, 12, 13, 14, 15]),
    (15, [12, 13, 14, 15]),
])
def test_code_window_clips_at_both_rails(trimmed, codes):
    assert optable.code_window(trimmed) == codes


@pytest.mark.parametrize("trimmed", [-1, 16, None, 8.0, True])
def test_code_window_refuses_a_code_that_is_not_one(trimmed):
    with pytest.raises(optable.TableError):
        optable.code_window(trimmed)


# signal points

def test_peak_raises_the_positive_input():
    assert optable.source_levels("peak") == {"vip": 0.15, "vin": -0.15}
    assert optable.input_levels("peak") == pytest.approx({"inp": 0.40, "inn": 0.10})


def test_trough_lowers_the_positive_input():
    assert optable.source_levels("trough") == {"vip": -0.15, "vin": 0.15}
    assert optable.input_levels("trough") == pytest.approx({"inp": 0.10, "inn": 0.40})


def test_dc_point_leaves_both_inputs_at_the_common_mode():
    assert optable.input_levels("dc") == pytest.approx({"inp": 0.25, "inn": 0.25})


def test_unknown_point_is_refused():
    with pytest.raises(optable.TableError):
        optable.source_levels("crest")


# margins, the smallest one and the flags

def test_margin_of_a_pmos_uses_the_magnitudes():
    assert optable.margin({"vds": -0.30, "vdsat": 0.12}) == pytest.approx(0.18)
    assert optable.margin({"vds": 0.20, "vdsat": 0.25}) == pytest.approx(-0.05)


@pytest.mark.parametrize("entries", [
    [(5, "dc", 0.050), (6, "trough", 0.020), (7, "peak", 0.035)],
    [(7, "peak", 0.035), (6, "trough", 0.020), (5, "dc", 0.050)],
])
def test_smallest_margin_is_picked_in_either_order(entries):
    assert optable.smallest(entries) == (6, "trough", 0.020)


def test_smallest_margin_keeps_a_negative_value():
    assert optable.smallest([(8, "dc", 0.010), (9, "trough", -0.006)]) == (9, "trough", -0.006)
    assert optable.smallest([(9, "trough", -0.006), (8, "dc", 0.010)]) == (9, "trough", -0.006)


@pytest.mark.parametrize("entries", [[], [(8, "dc", 0.02), (9, "peak", math.nan)]])
def test_smallest_margin_refuses_nothing_or_nan(entries):
    with pytest.raises(optable.TableError):
        optable.smallest(entries)


@pytest.mark.parametrize("name", optable.MIRROR_DEVICES)
def test_mirror_devices_are_flagged_just_under_30_mv(name):
    assert not optable.low(name, 0.030)
    assert optable.low(name, 0.0299)
    assert optable.low(name, -0.010)


@pytest.mark.parametrize("name", ["M1", "M2", "M3", "M5A", "M5B", "M7", "M12", "M14"])
def test_other_devices_are_flagged_just_under_0_mv(name):
    assert not optable.low(name, 0.0)
    assert not optable.low(name, 0.0299)
    assert optable.low(name, -0.0001)


# records of one row

def device(name, vds=0.30, vdsat=0.15):
    return {"name": name, "current": 5e-4, "vds": vds, "vdsat": vdsat, "gm_id": 15.0}


def record(trimmed=8, name="tt", kind="schematic"):
    points = []
    for code in optable.code_window(trimmed):
        for point in optable.POINTS:
            levels = optable.input_levels(point)
            nodes = {"INP": levels["inp"], "INN": levels["inn"], "X": 0.7, "D2": 0.85, "G": 0.5, "OUT": 0.35}
            points.append({"bias_code": code, "point": point, "devices": [device(role) for role in optable.ROLES],
                           "nodes": nodes})
    return {"row": name, "netlist": kind, "bias_code": trimmed, "offset_code": 16,
            "instances": {role: f"xp.x{role.lower()}" for role in optable.ROLES}, "points": points}


def test_complete_record_passes():
    assert optable.check("tt", record(), "schematic")["bias_code"] == 8


def test_smallest_margins_name_their_code_and_point():
    data = record(trimmed=1)
    at_code = {(point["bias_code"], point["point"]): point for point in data["points"]}
    at_code[(3, "trough")]["devices"][10] = device("M9", 0.18, 0.16)
    at_code[(0, "peak")]["devices"][10] = device("M9", 0.19, 0.16)
    at_code[(4, "dc")]["devices"][8] = device("M8", 0.20, 0.10)
    worst = optable.smallest_margins(data["points"])
    assert worst["M9"][:2] == (3, "trough") and worst["M9"][2] == pytest.approx(0.020)
    assert worst["M8"][:2] == (4, "dc") and worst["M8"][2] == pytest.approx(0.100)
    assert worst["M1"][2] == pytest.approx(0.150)
    found = optable.flags("tt", worst)
    assert [(row, name, code, point) for row, name, code, point, _ in found] == [("tt", "M9", 3, "trough")]


def garble(change):
    data = copy.deepcopy(record())
    change(data)
    return data


@pytest.mark.parametrize("change", [
    lambda data: data["points"][4]["devices"].pop(8),
    lambda data: data["points"].pop(),
    lambda data: data["points"].pop(0),
    lambda data: data["points"][2]["nodes"].pop("G"),
    lambda data: data["points"][5]["devices"][3].pop("vdsat"),
    lambda data: data["points"][5]["devices"][3].update(vdsat=math.nan),
    lambda data: data["points"][7]["nodes"].update(OUT=math.inf),
    lambda data: data["points"][1]["devices"][0].update(vds="0.3 V"),
    lambda data: data.update(points=None),
    lambda data: data.pop("bias_code"),
    lambda data: data.update(bias_code=None),
    lambda data: data.update(offset_code=32),
    lambda data: data.update(row="ss_cold"),
    lambda data: data.update(netlist="extracted"),
])
def test_missing_or_garbled_record_fails(change):
    with pytest.raises(optable.TableError):
        optable.check("tt", garble(change), "schematic")


def test_swapped_inputs_fail():
    data = record()
    for point in data["points"]:
        if point["point"] != "dc":
            point["nodes"]["INP"], point["nodes"]["INN"] = point["nodes"]["INN"], point["nodes"]["INP"]
    with pytest.raises(optable.TableError, match="INP"):
        optable.check("tt", data, "schematic")


def test_points_out_of_order_fail():
    data = record()
    data["points"][0], data["points"][1] = data["points"][1], data["points"][0]
    with pytest.raises(optable.TableError):
        optable.check("tt", data, "schematic")


# document and summary

def test_document_marks_a_low_margin_and_names_the_trimmed_code():
    settings = [corner for corner in optable.corners() if corner["name"] in ("tt", "ss_bcs_hot")]
    results = {"tt": record(8), "ss_bcs_hot": record(13, "ss_bcs_hot")}
    results["ss_bcs_hot"]["points"][-1]["devices"][9] = device("M4", 0.17, 0.15)
    text = optable.table("command", settings, results, "schematic")
    assert "## ss_bcs_hot, trimmed bias code 13" in text
    assert "| ss_bcs_hot | ss | 1.14 | 125 | bcs, bcs | crossing, at ss_hot | 13 | 16 | 10 to 15 |" in text
    assert "| M4 | mirror input | 0.500 | 15.0 | 0.150 | 150.0 | 150.0 | 150.0 | 20.0 | code 15, trough | 30 | low |" in text
    line = optable.summary(settings, results)
    assert "1 margin under its limit" in line and "ss_bcs_hot M4 20.0 mV at code 15, trough" in line


def test_summary_without_a_low_margin():
    settings = [corner for corner in optable.corners() if corner["name"] == "tt"]
    assert optable.summary(settings, {"tt": record()}).startswith("optable: every margin meets its limit")


# device names of the positive half

def test_schematic_half_names_its_devices():
    paths = optable.device_paths("schematic", "", optable.SCHEMATIC.read_text())
    assert list(paths) == list(optable.ROLES)
    assert paths["M1"] == ("xp.xm1", "p")
    assert paths["M9"] == ("xp.xm9", "n")


def extracted_core(extra=(), drop=None):
    """A flat csf_core as an extraction writes it: numbered instances, some with drain and source swapped."""
    reference = optable.reference_half(optable.SCHEMATIC.read_text())
    lines = [".subckt csf_core VDD VSS INP INN OUTP OUTN VBP VBP1 VCASP VBNC NP NN GP GMP GN GMN"]
    for index, (name, wanted) in enumerate(reference.items()):
        if name == drop:
            continue
        drain, source = (wanted["source"], wanted["drain"]) if index % 2 else (wanted["drain"], wanted["source"])
        lines.append(f"X{index * 7} {drain.upper()} {wanted['gate'].upper()} {source.upper()} {wanted['bulk'].upper()} "
                     f"{wanted['model']} w=5u l={wanted['length'] * 1e6:g}u pre_layout=0 m=4")
    lines += ["X500 xp_x xp_x xp_x xp_x sg13_lv_pmos w=5u l=0.13u m=4", "C1 GP VSS 1e-15", *extra, ".ends"]
    return "\n".join(lines) + "\n"


def test_extracted_half_is_found_by_its_terminals():
    names = optable.extracted_names(extracted_core(), optable.SCHEMATIC.read_text())
    assert names == {name: f"x{index * 7}" for index, name in enumerate(optable.ROLES)}


def test_extracted_device_with_two_candidates_fails():
    twin = "X600 OUTP GMP VSS VSS sg13_lv_nmos w=5u l=0.13u m=2"
    with pytest.raises(optable.TableError, match="M9 .* matches 2 instances"):
        optable.extracted_names(extracted_core(extra=[twin]), optable.SCHEMATIC.read_text())


def test_extracted_device_without_a_candidate_fails():
    with pytest.raises(optable.TableError, match="M4 .* matches 0 instances"):
        optable.extracted_names(extracted_core(drop="M4"), optable.SCHEMATIC.read_text())


def test_extracted_netlist_without_csf_core_fails():
    with pytest.raises(optable.TableError):
        optable.extracted_names(".subckt other A B\n.ends\n", optable.SCHEMATIC.read_text())


def test_amplitude_moves_both_inputs_and_refuses_a_swing_past_ground(monkeypatch):
    monkeypatch.setattr(optable, "swing_amplitude", 0.2)
    assert optable.source_levels("peak") == {"vip": 0.2, "vin": -0.2}
    assert optable.input_levels("trough") == pytest.approx({"inp": 0.05, "inn": 0.45})
    for value in ("0", "0.25", "-0.1"):
        with pytest.raises(SystemExit):
            optable.main(["--amplitude", value, "--corners", "tt"])

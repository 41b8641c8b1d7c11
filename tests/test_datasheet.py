import json
import math
from pathlib import Path

import numpy as np
import pytest

from beige import datasheet, die, modelsweep, runs, tables
from beige.runs import DatasheetError

CASES = Path(__file__).parent / "cases"
SAMPLES = 256


def sine(tone_bin, amplitude=0.3, count=SAMPLES):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count + 0.4)


# coherent bins

def test_bins_are_odd_and_keep_their_harmonics_clear():
    bins = modelsweep.coherent_bins(10e6, 500e6, 12)
    assert 10 <= len(bins) <= 13
    assert bins == sorted(set(bins))
    assert 25 in bins
    for tone_bin in bins:
        assert tone_bin % 2 == 1
        assert 10e6 <= modelsweep.bin_frequency(tone_bin) <= 500e6
        for order in range(2, 6):
            folded = order * tone_bin % SAMPLES
            folded = min(folded, SAMPLES - folded)
            assert folded not in (0, tone_bin)


def test_bin_frequency_round_trip():
    assert modelsweep.bin_frequency(25) == pytest.approx(97.65625e6)
    for tone_bin in modelsweep.coherent_bins(10e6, 500e6, 12):
        assert modelsweep.frequency_bin(modelsweep.bin_frequency(tone_bin)) == tone_bin


@pytest.mark.parametrize("factor", [2, 0.5])
def test_bin_taken_twice_or_half_fails(factor):
    with pytest.raises(DatasheetError):
        modelsweep.frequency_bin(factor * modelsweep.bin_frequency(25))


@pytest.mark.parametrize("tone_bin", [0, 24, 64, 128, 129])
def test_bad_bins_fail(tone_bin):
    with pytest.raises(DatasheetError):
        modelsweep.check_bin(tone_bin)


def test_tone_on_another_bin_fails():
    modelsweep.check_tone(sine(25), 25)
    with pytest.raises(DatasheetError):
        modelsweep.check_tone(sine(50), 25)
    with pytest.raises(DatasheetError):
        modelsweep.check_tone(sine(25), 51)


# printed figures

BENCH_OUTPUT = """trim_temp_c = 27
bias_code = 8
offset_code = 16
trim: bias code 8 leaves gain ratio 0.9300 against 0.9324
bw_ghz = 2.0192
peaking_db = 0.0001
"""


def test_figures_are_read():
    figures = runs.read_figures(BENCH_OUTPUT, ["bias_code", "offset_code", "bw_ghz"])
    assert figures == {"bias_code": 8, "offset_code": 16, "bw_ghz": 2.0192}


@pytest.mark.parametrize("text", [
    BENCH_OUTPUT.replace("bw_ghz = 2.0192\n", ""),
    BENCH_OUTPUT.replace("bw_ghz = 2.0192", "bw_ghz = 2.0192 GHz"),
    BENCH_OUTPUT.replace("bw_ghz = 2.0192", "bw_ghz = nan"),
    BENCH_OUTPUT.replace("bw_ghz = 2.0192", "bw_ghz ="),
    BENCH_OUTPUT + "bw_ghz = 1.5\n",
    "",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(DatasheetError):
        runs.read_figures(text, ["bias_code", "offset_code", "bw_ghz"])


# sign-off values

MAXIMUM = {"name": "offset", "max": 2.0}
MINIMUM = {"name": "bandwidth", "min": 1.0}
WINDOW = {"name": "model_offset_lsb", "min": 0.68, "max": 0.90}


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_values_are_read():
    entries = tables.read_values(CASES / "datasheet_values.csv")
    assert len(entries) == 9
    assert entries[2]["corner"] == "tt" and entries[2]["number"] == pytest.approx(0.2547)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        tables.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("line", [
    "bandwidth,tt,,GHz,schematic",
    "bandwidth,tt,2.0x,GHz,schematic",
    "bandwidth,tt,inf,GHz,schematic",
    "bandwidth,tt,2.0,GHz",
    "bandwidth,tt,2.0,GHz,schematic,extra",
    "bandwidth,nowhere,2.0,GHz,schematic",
    "bandwidth,tt sample x,2.0,GHz,schematic",
])
def test_garbled_value_row_fails(tmp_path, line):
    path = write_values(tmp_path, ["bandwidth,ss_cold,2.2,GHz,schematic", line])
    with pytest.raises(DatasheetError):
        tables.read_values(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,netlist\nbandwidth,tt,2.0,schematic\n")
    with pytest.raises(DatasheetError):
        tables.read_values(path)


@pytest.mark.parametrize("order", [(0.2547, 0.6777), (0.6777, 0.2547)])
def test_worst_against_a_maximum_is_the_highest(order):
    entries = [{"number": value, "value": str(value)} for value in order]
    assert tables.worst_entry(entries, MAXIMUM)["number"] == 0.6777


@pytest.mark.parametrize("order", [(1.796, 2.2052), (2.2052, 1.796)])
def test_worst_against_a_minimum_is_the_lowest(order):
    entries = [{"number": value, "value": str(value)} for value in order]
    assert tables.worst_entry(entries, MINIMUM)["number"] == 1.796


@pytest.mark.parametrize("order", [(0.70, 0.80), (0.80, 0.70), (0.88, 0.75), (0.75, 0.88)])
def test_worst_in_a_window_is_nearest_an_edge(order):
    entries = [{"number": value, "value": str(value)} for value in order]
    assert tables.worst_entry(entries, WINDOW)["number"] == (0.70 if 0.70 in order else 0.88)


def test_results_table_takes_the_worst_sample_of_each_corner():
    entries = tables.read_values(CASES / "datasheet_values.csv")
    table = {entry["row"]: entry for entry in
             tables.results_table(entries, {"offset": MAXIMUM, "bandwidth": MINIMUM})}
    worst, count = table["offset"]["cells"]["tt"]
    assert (worst["value"], worst["where"], count) == ("0.6777", "tt sample 2", 3)
    assert table["bandwidth"]["cells"]["ss_hot"][0]["value"] == "1.796"
    assert "sf_hot" not in table["offset"]["cells"]
    assert table["bandwidth"]["netlists"] == ["layout", "schematic"]


def test_row_without_a_limit_fails():
    entries = tables.read_values(CASES / "datasheet_values.csv")
    with pytest.raises(DatasheetError):
        tables.results_table(entries, {"offset": MAXIMUM})


def test_limits_of_the_configuration_have_a_direction():
    limits = tables.read_limits(tables.CONFIGURATIONS["beige_driver"])
    assert "max" in limits["thd"] and "min" in limits["bandwidth"]
    assert all("min" in spec or "max" in spec for spec in limits.values())
    assert not math.isnan(limits["offset"]["max"])


def test_unknown_part_is_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        datasheet.main(["thd", "nokit_part"])
    assert stop.value.code == 2
    assert "nokit_part" in capsys.readouterr().err



def test_no_part_means_every_part():
    assert datasheet.parse_arguments([]).parts == ["all"]
    assert datasheet.parse_arguments(["ac", "tables"]).parts == ["ac", "tables"]


def test_no_jobs_is_refused():
    with pytest.raises(SystemExit):
        datasheet.parse_arguments(["--jobs", "0"])


def test_unknown_model_corner_is_refused(capsys):
    with pytest.raises(SystemExit):
        datasheet.parse_arguments(["thd", "--model-corners", "tt,nokit_corner"])
    assert "nokit_corner" in capsys.readouterr().err


def test_signoff_part_alone_fails_without_a_run(tmp_path, capsys):
    assert datasheet.parse_arguments(["signoff"]).parts == ["signoff"]
    before = datasheet.DATASHEET.read_text()
    absent = die.ROOT / "build" / "absent_signoff_run"
    assert not absent.exists()
    assert datasheet.main(["signoff", "--signoff", str(absent)]) == 1
    assert "error:" in capsys.readouterr().err
    assert datasheet.DATASHEET.read_text() == before


def test_signoff_run_outside_the_project_is_refused(tmp_path, capsys):
    # the folder is refused for its place before anything in it is read
    run = tmp_path / "signoff"
    (run / "beige_driver" / "spec").mkdir(parents=True)
    before = datasheet.DATASHEET.read_text()
    assert datasheet.main(["signoff", "--signoff", str(run)]) == 1
    assert "outside the project" in capsys.readouterr().err
    assert datasheet.DATASHEET.read_text() == before
    with pytest.raises(DatasheetError):
        datasheet.write_signoff_tables(run, "command")
    assert runs.inside_project(die.ROOT / "build" / "signoff") == die.ROOT / "build" / "signoff"


# sweeps of the model

def test_amplitudes_end_at_the_largest_input_and_hold_the_fit_point():
    amplitudes = modelsweep.AMPLITUDES_VPPD
    assert amplitudes[0] == pytest.approx(0.1)
    assert amplitudes[-1] == pytest.approx(0.6)
    assert max(amplitudes) == amplitudes[-1]
    assert any(math.isclose(vppd, modelsweep.FIT_VPPD) for vppd in amplitudes)
    assert list(amplitudes) == sorted(set(amplitudes))


def test_model_bins_hold_every_transistor_bin():
    bins = modelsweep.model_bins()
    assert {5, 25, 45, 65, 91, 127} <= set(bins)
    assert set(modelsweep.coherent_bins(10e6, 500e6, 12)) <= set(bins)
    assert bins == sorted(set(bins))
    assert all(tone_bin % 2 == 1 for tone_bin in bins)


# transistor points beside the model

BINS = (5, 25, 45, 65, 91, 127)


def model_entry(corner, value, bins=BINS):
    return {"corner": corner, "frequency": [{"bin": tone_bin, "hz": modelsweep.bin_frequency(tone_bin),
                                             "thd_dbc": value(tone_bin)} for tone_bin in bins]}


def transistor_points(corner, value, bins=BINS):
    return {"points": [{"corner": corner, "bin": tone_bin, "thd_dbc": value(tone_bin)} for tone_bin in bins]}


@pytest.mark.parametrize("model_order", [1, -1])
@pytest.mark.parametrize("record_order", [1, -1])
def test_comparison_reads_the_model_at_the_transistor_bin(model_order, record_order):
    entry = model_entry("ss_hot", lambda tone_bin: -80 + tone_bin / 10, (3, 7, *BINS)[::model_order])
    points = transistor_points("ss_hot", lambda tone_bin: -50 - tone_bin / 100, BINS[::record_order])
    rows = modelsweep.compare_points([model_entry("tt", lambda tone_bin: 0.0), entry], points)
    assert [row["bin"] for row in rows] == list(BINS[::record_order])
    for row in rows:
        assert row["corner"] == "ss_hot"
        assert row["model_dbc"] == pytest.approx(-80 + row["bin"] / 10)
        assert row["transistor_dbc"] == pytest.approx(-50 - row["bin"] / 100)
        assert row["difference_db"] == pytest.approx(row["model_dbc"] - row["transistor_dbc"])
        assert row["hz"] == pytest.approx(row["bin"] * 1e9 / 256)


def test_comparison_without_the_model_bin_fails():
    entry = model_entry("tt", lambda tone_bin: -70.0, (5, 25, 45, 65, 91))
    with pytest.raises(DatasheetError, match="127"):
        modelsweep.compare_points([entry], transistor_points("tt", lambda tone_bin: -60.0))
    with pytest.raises(DatasheetError, match="sf_hot"):
        modelsweep.compare_points([entry], transistor_points("sf_hot", lambda tone_bin: -60.0, (5,)))


@pytest.mark.parametrize("difference, fires", [(2.5, True), (-2.5, True), (1.5, False), (-1.5, False)])
def test_difference_over_two_db_is_flagged(difference, fires):
    entry = model_entry("sf_hot", lambda tone_bin: -60.0)
    offsets = {65: difference}
    points = transistor_points("sf_hot", lambda tone_bin: -60.0 - offsets.get(tone_bin, 0.5))
    rows = modelsweep.compare_points([entry], points)
    assert [row["bin"] for row in modelsweep.flagged(rows)] == ([65] if fires else [])
    text = " ".join(modelsweep.difference_sentences(rows))
    if fires:
        assert "At sf_hot" in text and "253.91 MHz" in text and "transistor points are the figures to use" in text
    else:
        assert "within 2 dB" in text and "sf_hot" not in text


def test_flag_names_every_corner_and_frequency():
    entries = [model_entry("tt", lambda tone_bin: -60.0), model_entry("ss_cold", lambda tone_bin: -60.0)]
    points = {"points": transistor_points("tt", lambda tone_bin: -63.0 if tone_bin in (91, 127) else -60.0)["points"]
              + transistor_points("ss_cold", lambda tone_bin: -57.0 if tone_bin == 5 else -60.0)["points"]}
    sentences = modelsweep.difference_sentences(modelsweep.compare_points(entries, points))
    assert len(sentences) == 2
    assert "At tt" in sentences[0] and "355.47 and 496.09 MHz" in sentences[0]
    assert "At ss_cold" in sentences[1] and "19.53 MHz" in sentences[1]


# records of make thd-frequency

CORNER_OFFSETS = {"tt": 0.0, "ss_cold": 5.0, "ss_hot": 6.0, "ff_cold": -3.0, "sf_hot": 4.0}


def write_records(tmp_path, records=None, header=True):
    if records is None:
        records = [{"corner": corner, "bin": tone_bin, "frequency_hz": modelsweep.bin_frequency(tone_bin),
                    "thd_dbc": -70.0 + offset + tone_bin / 10, "x_thd_dbc": -75.0, "bias_code": 8}
                   for corner, offset in CORNER_OFFSETS.items() for tone_bin in BINS]
    body = {"generated_by": "python3 -m beige.sweep --jobs 4", "core": "merged extracted core", "records": records}
    path = tmp_path / "thd_frequency.json"
    path.write_text(json.dumps(body if header else records))
    return path


def test_comparison_prints_each_corner_and_flags_the_far_points(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(modelsweep, "RUN_FOLDER", tmp_path / "run")
    for corner, value in (("tt", -70.0), ("sf_hot", -62.0)):
        folder = tmp_path / "run" / "thd" / corner
        folder.mkdir(parents=True)
        (folder / "thd.json").write_text(json.dumps(model_entry(corner, lambda tone_bin, value=value: value)))
    modelsweep.print_comparison(["tt", "sf_hot"], write_records(tmp_path))
    lines = capsys.readouterr().out.splitlines()
    assert "tt, 97.66, -70.00, -67.50, -2.50 *" in lines
    assert "sf_hot, 19.53, -62.00, -65.50, +3.50 *" in lines
    assert len([line for line in lines if line.startswith(("tt,", "sf_hot,"))]) == 2 * len(BINS)


def test_comparison_of_a_missing_or_misplaced_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(modelsweep, "RUN_FOLDER", tmp_path / "run")
    with pytest.raises(DatasheetError, match="missing"):
        modelsweep.print_comparison(["tt"], write_records(tmp_path))
    folder = tmp_path / "run" / "thd" / "tt"
    folder.mkdir(parents=True)
    (folder / "thd.json").write_text(json.dumps(model_entry("ss_hot", lambda tone_bin: -60.0)))
    with pytest.raises(DatasheetError, match="ss_hot"):
        modelsweep.print_comparison(["tt"], write_records(tmp_path))


def test_transistor_records_are_read(tmp_path):
    found = modelsweep.read_transistor_points(write_records(tmp_path), ["ss_hot", "tt"])
    assert found["command"] == "python3 -m beige.sweep --jobs 4"
    assert found["core"] == "merged extracted core"
    assert len(found["points"]) == 12
    point = next(point for point in found["points"] if (point["corner"], point["bin"]) == ("ss_hot", 65))
    assert point["thd_dbc"] == pytest.approx(-70.0 + 6.0 + 6.5)


def test_missing_transistor_records_fail(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        modelsweep.read_transistor_points(tmp_path / "thd_frequency.json", runs.CORNERS)


def good_records():
    return [{"corner": corner, "bin": tone_bin, "frequency_hz": modelsweep.bin_frequency(tone_bin),
             "thd_dbc": -60.0} for corner in runs.CORNERS for tone_bin in BINS]


@pytest.mark.parametrize("change", [
    lambda records: records[3].update(thd_dbc="-60.1"),
    lambda records: records[3].update(thd_dbc=float("nan")),
    lambda records: records[3].pop("thd_dbc"),
    lambda records: records[3].update(corner="tt_hot"),
    lambda records: records[3].update(bin=65.0),
    lambda records: records[3].update(frequency_hz=2 * records[3]["frequency_hz"]),
    lambda records: records.append(dict(records[3])),
    lambda records: records.pop(7),
    lambda records: records.clear(),
])
def test_garbled_transistor_records_fail(tmp_path, change):
    records = good_records()
    change(records)
    with pytest.raises(DatasheetError):
        modelsweep.read_transistor_points(write_records(tmp_path, records), runs.CORNERS)


def test_transistor_records_without_their_command_fail(tmp_path):
    with pytest.raises(DatasheetError, match="command"):
        modelsweep.read_transistor_points(write_records(tmp_path, good_records(), header=False), runs.CORNERS)
    path = tmp_path / "thd_frequency.json"
    path.write_text('{"generated_by": "python3 -m beige.sweep", "records": [')
    with pytest.raises(DatasheetError):
        modelsweep.read_transistor_points(path, runs.CORNERS)


def test_thd_part_fails_on_missing_records_before_any_run(tmp_path, capsys):
    before = sorted(runs.RUN_FOLDER.glob("*.json")) if runs.RUN_FOLDER.is_dir() else []
    assert datasheet.main(["thd", "--frequency-records", str(tmp_path / "absent.json")]) == 1
    error = capsys.readouterr().err
    assert "error:" in error and "absent.json" in error
    assert (sorted(runs.RUN_FOLDER.glob("*.json")) if runs.RUN_FOLDER.is_dir() else []) == before


# sign-off thd beside the amplitude sweep

def write_signoff(tmp_path, lines):
    spec = tmp_path / "beige_driver" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return tmp_path


SIGNOFF_THD = [f"thd,{corner},{-60 - index},dBc,extracted" for index, corner in enumerate(runs.CORNERS)]


def test_signoff_thd_is_read_at_every_corner(tmp_path):
    folder = write_signoff(tmp_path, ["bandwidth,tt,1.93,GHz,extracted", *SIGNOFF_THD,
                                      "thd_stretch,tt,-69.2,dBc,extracted"])
    found = tables.signoff_thd(folder, runs.CORNERS)
    assert found["points"] == {"tt": -60, "ss_cold": -61, "ss_hot": -62, "ff_cold": -63, "sf_hot": -64}
    assert found["command"] == "signoff run signoff/beige_driver.toml"


@pytest.mark.parametrize("lines", [
    SIGNOFF_THD[:-1],
    SIGNOFF_THD + ["thd,tt,-61,dBc,extracted"],
    SIGNOFF_THD[:-1] + ["thd,sf_hot,-64,dB,extracted"],
    SIGNOFF_THD[:-1] + ["thd,sf_hot sample 1,-64,dBc,extracted"],
])
def test_missing_or_garbled_signoff_thd_fails(tmp_path, lines):
    with pytest.raises(DatasheetError):
        tables.signoff_thd(write_signoff(tmp_path, lines), runs.CORNERS)


# the model's section of the datasheet

def model_run(transistor_offset):
    corners = []
    for index, corner in enumerate(("tt", "sf_hot")):
        entry = model_entry(corner, lambda tone_bin, index=index: -70.0 + 5 * index - tone_bin / 100,
                            modelsweep.model_bins())
        amplitude = [{"vppd": vppd, "thd_dbc": -70.0 + 5 * index + 40 * math.log10(vppd / 0.6)}
                     for vppd in modelsweep.AMPLITUDES_VPPD]
        entry.update(record=f"build/model/{corner}/model_record.json", bias_code=8, offset_code=16, c2=1e-4,
                     c3=-0.02, rout=12.0, r2=300.0, r3=1e4, reference_thd_dbc=-70.0 + 5 * index, amplitude=amplitude)
        corners.append(entry)
    points = [{"corner": entry["corner"], "bin": point["bin"], "thd_dbc": point["thd_dbc"] + transistor_offset}
              for entry in corners for point in entry["frequency"] if point["bin"] in BINS]
    return {"command": "build/venv/bin/python -m beige.datasheet all", "corners": corners,
            "transistor": {"record": "doc/records/thd_frequency.json", "command": "python3 -m beige.sweep --jobs 4",
                           "core": "merged extracted core", "points": points},
            "signoff_thd": {"values": "build/signoff/beige_driver/spec/values.csv",
                            "command": "signoff run signoff/beige_driver.toml",
                            "points": {"tt": -69.2, "sf_hot": -61.7}}}


def test_model_section_marks_amplitudes_above_the_fit_point(monkeypatch):
    monkeypatch.setattr(modelsweep, "AMPLITUDES_VPPD", (0.1, 0.3, 0.6, 0.68))
    text = "\n".join(modelsweep.model_section(model_run(3.0)))
    assert "| 0.68 (e) |" in text and "| 0.6 | -70.00 | -65.00 |" in text
    assert "the rows above it (0.68 Vppd), marked (e), are an extrapolation" in text


def test_model_section_names_its_runs_and_flags_the_far_points():
    text = "\n".join(modelsweep.model_section(model_run(3.0)))
    assert "`python3 -m beige.sweep --jobs 4`" in text and "`signoff run signoff/beige_driver.toml`" in text
    assert "| 0.6 | -70.00 | -65.00 |" in text and "| 0.6, transistors | -69.20 | -61.70 |" in text
    assert "(e)" not in text and "so no row is an extrapolation" in text
    assert "| sf_hot | 253.91 | -65.65 | -62.65 | -3.00 |" in text
    assert "At tt the model differs" in text and "At sf_hot the model differs" in text
    assert "rout (ohm)" in text or "rout" not in modelsweep.OUTPUT_KEYS
    text = "\n".join(modelsweep.model_section(model_run(-1.0)))
    assert "within 2 dB of the transistors at every recorded bin" in text


def test_model_section_of_an_earlier_run_fails():
    data = model_run(0.0)
    del data["transistor"]
    with pytest.raises(DatasheetError, match="transistor"):
        modelsweep.model_section(data)

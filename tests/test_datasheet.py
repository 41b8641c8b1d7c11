import math
from pathlib import Path

import numpy as np
import pytest

from beige import datasheet
from beige.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases"
SAMPLES = 256


def sine(tone_bin, amplitude=0.3, count=SAMPLES):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count + 0.4)


# coherent bins

def test_bins_are_odd_and_keep_their_harmonics_clear():
    bins = datasheet.coherent_bins(10e6, 500e6, 12)
    assert 10 <= len(bins) <= 13
    assert bins == sorted(set(bins))
    assert 25 in bins
    for tone_bin in bins:
        assert tone_bin % 2 == 1
        assert 10e6 <= datasheet.bin_frequency(tone_bin) <= 500e6
        for order in range(2, 6):
            folded = order * tone_bin % SAMPLES
            folded = min(folded, SAMPLES - folded)
            assert folded not in (0, tone_bin)


def test_bin_frequency_round_trip():
    assert datasheet.bin_frequency(25) == pytest.approx(97.65625e6)
    for tone_bin in datasheet.coherent_bins(10e6, 500e6, 12):
        assert datasheet.frequency_bin(datasheet.bin_frequency(tone_bin)) == tone_bin


@pytest.mark.parametrize("factor", [2, 0.5])
def test_bin_taken_twice_or_half_fails(factor):
    with pytest.raises(DatasheetError):
        datasheet.frequency_bin(factor * datasheet.bin_frequency(25))


@pytest.mark.parametrize("tone_bin", [0, 24, 64, 128, 129])
def test_bad_bins_fail(tone_bin):
    with pytest.raises(DatasheetError):
        datasheet.check_bin(tone_bin)


def test_tone_on_another_bin_fails():
    datasheet.check_tone(sine(25), 25)
    with pytest.raises(DatasheetError):
        datasheet.check_tone(sine(50), 25)
    with pytest.raises(DatasheetError):
        datasheet.check_tone(sine(25), 51)


# printed figures

BENCH_OUTPUT = """trim_temp_c = 27
bias_code = 8
offset_code = 16
trim: bias code 8 leaves gain ratio 0.9300 against 0.9324
bw_ghz = 2.0192
peaking_db = 0.0001
"""


def test_figures_are_read():
    figures = datasheet.read_figures(BENCH_OUTPUT, ["bias_code", "offset_code", "bw_ghz"])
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
        datasheet.read_figures(text, ["bias_code", "offset_code", "bw_ghz"])


# sign-off values

MAXIMUM = {"name": "offset", "max": 2.0}
MINIMUM = {"name": "bandwidth", "min": 1.0}
WINDOW = {"name": "model_offset_lsb", "min": 0.68, "max": 0.90}


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_values_are_read():
    entries = datasheet.read_values(CASES / "datasheet_values.csv")
    assert len(entries) == 9
    assert entries[2]["corner"] == "tt" and entries[2]["number"] == pytest.approx(0.2547)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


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
        datasheet.read_values(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,netlist\nbandwidth,tt,2.0,schematic\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


@pytest.mark.parametrize("order", [(0.2547, 0.6777), (0.6777, 0.2547)])
def test_worst_against_a_maximum_is_the_highest(order):
    entries = [{"number": value, "value": str(value)} for value in order]
    assert datasheet.worst_entry(entries, MAXIMUM)["number"] == 0.6777


@pytest.mark.parametrize("order", [(1.796, 2.2052), (2.2052, 1.796)])
def test_worst_against_a_minimum_is_the_lowest(order):
    entries = [{"number": value, "value": str(value)} for value in order]
    assert datasheet.worst_entry(entries, MINIMUM)["number"] == 1.796


@pytest.mark.parametrize("order", [(0.70, 0.80), (0.80, 0.70), (0.88, 0.75), (0.75, 0.88)])
def test_worst_in_a_window_is_nearest_an_edge(order):
    entries = [{"number": value, "value": str(value)} for value in order]
    assert datasheet.worst_entry(entries, WINDOW)["number"] == (0.70 if 0.70 in order else 0.88)


def test_results_table_takes_the_worst_sample_of_each_corner():
    entries = datasheet.read_values(CASES / "datasheet_values.csv")
    table = {entry["row"]: entry for entry in
             datasheet.results_table(entries, {"offset": MAXIMUM, "bandwidth": MINIMUM})}
    worst, count = table["offset"]["cells"]["tt"]
    assert (worst["value"], worst["where"], count) == ("0.6777", "tt sample 2", 3)
    assert table["bandwidth"]["cells"]["ss_hot"][0]["value"] == "1.796"
    assert "sf_hot" not in table["offset"]["cells"]
    assert table["bandwidth"]["netlists"] == ["layout", "schematic"]


def test_row_without_a_limit_fails():
    entries = datasheet.read_values(CASES / "datasheet_values.csv")
    with pytest.raises(DatasheetError):
        datasheet.results_table(entries, {"offset": MAXIMUM})


def test_limits_of_the_configuration_have_a_direction():
    limits = datasheet.read_limits(datasheet.CONFIGURATIONS["beige_driver"])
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
    assert datasheet.main(["signoff", "--signoff", str(tmp_path / "absent")]) == 1
    assert "error:" in capsys.readouterr().err
    assert datasheet.DATASHEET.read_text() == before

import math

import pytest

from beige import mismatch

HEADER = """* tt sample {sample}
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.option seed={sample} reltol=1e-4
.temp 27
"""


def write_sample(folder, sample, values, header=HEADER, extra=""):
    place = mismatch.sample_folder(folder, "tt", sample)
    place.mkdir(parents=True)
    (place / "header.spice").write_text(header.format(sample=sample))
    lines = ["bias_code = 8", "offset_code = 15"] + [f"{name} = {value}" for name, value in values.items()]
    (place / "command.log").write_text("\n".join(lines) + "\n" + extra)


def record(untrimmed, cold, room, hot):
    return {"untrimmed_mv": untrimmed, "offset_m40c_mv": cold, "offset_27c_mv": room, "offset_125c_mv": hot}


# statistics

def test_sigma_of_a_known_set():
    # mean 0, squares add to 20 over 3 degrees of freedom
    assert mismatch.sigma([-3.0, -1.0, 1.0, 3.0]) == pytest.approx(math.sqrt(20 / 3), rel=1e-9)
    assert mismatch.sigma([5.0, 7.0]) == pytest.approx(math.sqrt(2), rel=1e-9)


def test_sigma_needs_two_finite_values():
    with pytest.raises(mismatch.RecordError):
        mismatch.sigma([1.0])
    with pytest.raises(mismatch.RecordError):
        mismatch.sigma([1.0, math.nan, 2.0])


def test_count_over_takes_both_signs():
    values = [-2.5, -2.0, 1.9, 2.1, 0.0, -0.3]
    assert mismatch.count_over(values, 2.0) == 2
    assert mismatch.count_over([-value for value in values], 2.0) == 2
    assert mismatch.count_over(values, 1.0) == 4


@pytest.mark.parametrize("values, expected", [([-3.0, 1.0, 2.5], (0, -3.0)), ([2.5, 1.0, -3.0], (2, -3.0)),
                                              ([0.5, 4.0, -1.0], (1, 4.0)), ([-1.0, 4.0, 0.5], (1, 4.0))])
def test_largest_keeps_sign_in_either_order(values, expected):
    assert mismatch.largest(values) == expected


def test_summary_rows():
    records = [record(3.0, -1.0, 0.1, 2.5), record(-3.0, 1.0, -0.1, -1.5), record(1.0, 0.0, 0.0, 0.5)]
    rows = {row["figure"]: row for row in mismatch.summarize(records, 2.0)}
    # mean 1/3, deviations 8/3, -10/3 and 2/3
    assert rows["untrimmed_mv"]["sigma"] == pytest.approx(math.sqrt(168 / 9 / 2), rel=1e-9)
    assert rows["untrimmed_mv"]["over"] == 2
    assert rows["offset_m40c_mv"]["sigma"] == pytest.approx(1.0)
    assert rows["offset_125c_mv"]["over"] == 1
    assert (rows["offset_125c_mv"]["worst"], rows["offset_125c_mv"]["sample"]) == (2.5, 1)
    assert (rows["untrimmed_mv"]["worst"], rows["untrimmed_mv"]["sample"]) == (3.0, 1)


# sample records

def test_collect_reads_every_sample(tmp_path):
    for sample in (1, 2, 3):
        write_sample(tmp_path, sample, record(sample, -sample, 0.1 * sample, 2.0 * sample))
    records = mismatch.collect(tmp_path, 3)
    assert [entry["untrimmed_mv"] for entry in records] == [1.0, 2.0, 3.0]
    assert records[2]["offset_125c_mv"] == 6.0


def test_missing_sample_fails(tmp_path):
    write_sample(tmp_path, 1, record(1, 1, 1, 1))
    write_sample(tmp_path, 3, record(1, 1, 1, 1))
    with pytest.raises(mismatch.RecordError, match="sample 2"):
        mismatch.collect(tmp_path, 3)


@pytest.mark.parametrize("values", [
    {"untrimmed_mv": 1.0, "offset_m40c_mv": 0.2, "offset_27c_mv": 0.1},
    {"untrimmed_mv": 1.0, "offset_m40c_mv": 0.2, "offset_27c_mv": 0.1, "offset_125c_mv": "nan"},
    {"untrimmed_mv": 1.0, "offset_m40c_mv": "0.2mV", "offset_27c_mv": 0.1, "offset_125c_mv": 0.3},
])
def test_garbled_record_fails(tmp_path, values):
    write_sample(tmp_path, 1, record(1, 1, 1, 1))
    write_sample(tmp_path, 2, values)
    with pytest.raises(mismatch.RecordError, match="sample 2"):
        mismatch.collect(tmp_path, 2)


def test_failed_run_fails(tmp_path):
    write_sample(tmp_path, 1, record(1, 1, 1, 1))
    write_sample(tmp_path, 2, record(1, 1, 1, 1), extra="error: offset at tt: timestep too small\n")
    with pytest.raises(mismatch.RecordError, match="sample 2"):
        mismatch.collect(tmp_path, 2)


@pytest.mark.parametrize("header", [HEADER.replace("seed={sample}", "seed=7"), HEADER.replace("_mismatch", "")])
def test_wrong_draw_fails(tmp_path, header):
    write_sample(tmp_path, 1, record(1, 1, 1, 1))
    write_sample(tmp_path, 2, record(1, 1, 1, 1), header=header)
    with pytest.raises(mismatch.RecordError, match="sample 2"):
        mismatch.collect(tmp_path, 2)


def test_main_writes_summary(tmp_path, capsys):
    for sample, values in enumerate([record(3.0, -1.0, 0.1, 2.5), record(-3.0, 1.0, -0.1, -1.5)], 1):
        write_sample(tmp_path, sample, values)
    summary = tmp_path / "summary.md"
    assert mismatch.main([str(tmp_path), "--samples", "2", "--summary", str(summary)]) == 0
    printed = capsys.readouterr().out
    assert "125c_over = 1" in printed
    assert f"m40c_sigma_mv = {math.sqrt(2):.4f}" in printed
    assert "| 125 C |" in summary.read_text()


def test_main_fails_on_a_missing_sample(tmp_path, capsys):
    write_sample(tmp_path, 1, record(1, 1, 1, 1))
    assert mismatch.main([str(tmp_path), "--samples", "2"]) == 1
    assert "sample 2" in capsys.readouterr().err

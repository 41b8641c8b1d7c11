import json

import pytest

from beige import sweep


def test_tone_frequencies_of_the_record():
    assert sweep.frequency(25) == pytest.approx(97.65625e6)
    assert sweep.frequency(127) == pytest.approx(496.09375e6)


def test_crossing_interpolates_in_db():
    # -60 dBc at 100 MHz and -52 dBc at 300 MHz reach -56 dBc half way
    assert sweep.crossing([(100e6, -60.0), (300e6, -52.0)]) == pytest.approx(200e6)
    # a quarter of the way when the rise is four times the distance to the limit
    assert sweep.crossing([(100e6, -57.0), (200e6, -53.0)]) == pytest.approx(125e6)


def test_crossing_is_the_first_rise_whatever_the_order():
    points = [(100e6, -70.0), (200e6, -50.0), (300e6, -60.0), (400e6, -40.0)]
    assert sweep.crossing(points) == pytest.approx(100e6 + 14 / 20 * 100e6)
    assert sweep.crossing(list(reversed(points))) == pytest.approx(100e6 + 14 / 20 * 100e6)


def test_no_crossing_and_a_start_above_the_limit():
    assert sweep.crossing([(20e6, -70.0), (500e6, -56.0)]) is None
    assert sweep.crossing([(20e6, -55.0), (500e6, -70.0)]) == 20e6


@pytest.mark.parametrize("points", [[(100e6, -60.0)], [(100e6, -60.0), (100e6, -50.0)],
                                    [(100e6, float("nan")), (200e6, -50.0)], [(100e6, "x"), (200e6, -50.0)]])
def test_crossing_refuses_what_it_cannot_judge(points):
    with pytest.raises(sweep.SweepError):
        sweep.crossing(points)


def records(values):
    return [{"corner": "tt", "bin": b, "thd_dbc": v, "bias_code": 8} for b, v in zip(sweep.BINS, values)]


def test_table_names_the_crossing_of_each_corner():
    text = sweep.table(records([-70, -68, -64, -60, -54, -50]))
    row = text.splitlines()[-1]
    assert row.startswith("| tt | 8 | -70.00")
    # between 253.9 MHz (-60) and 355.5 MHz (-54): two thirds of the way
    assert "| 322 MHz |" in row
    text = sweep.table(records([-70, -68, -64, -60, -58, -57]))
    assert "above 496 MHz" in text


def test_table_and_reader_fail_on_missing_or_garbled_records(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.table(records([-70, -68, -64, -60, -54]))
    path = tmp_path / "records.json"
    with pytest.raises(sweep.SweepError):
        sweep.read_records(path)
    path.write_text("{not json")
    with pytest.raises(sweep.SweepError):
        sweep.read_records(path)
    path.write_text(json.dumps([{"corner": "tt", "bin": 5}]))
    with pytest.raises(sweep.SweepError):
        sweep.read_records(path)
    path.write_text(json.dumps(records([-70, -68, -64, -60, -54, -50])))
    assert len(sweep.read_records(path)) == 6


def test_records_read_from_the_committed_form(tmp_path):
    path = tmp_path / "thd_frequency.json"
    path.write_text(json.dumps({"generated_by": "python3 -m beige.sweep", "records": records([-70] * 6)}))
    assert len(sweep.read_records(path)) == 6
    path.write_text(json.dumps({"generated_by": "python3 -m beige.sweep", "records": []}))
    with pytest.raises(sweep.SweepError):
        sweep.read_records(path)

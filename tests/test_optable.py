import pytest

from beige import bench, optable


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
    assert bench.corner_settings(corner)["cap"] == "bcs"


def test_unknown_row_is_refused():
    with pytest.raises(optable.TableError):
        optable.die_arguments("xx_warm")


def test_record_check_refuses_a_missing_device():
    point = {"bias_code": 0, "offset_code": optable.OFFSET_CODE, "nodes": {label: 0.5 for label, _ in optable.NODES},
             "devices": [{"name": name, "current": 1e-3, "vds": 0.3, "vdsat": 0.1, "gm_id": 15.0}
                         for name in optable.ROLES if name != "M8"]}
    with pytest.raises(optable.TableError):
        optable.check("tt", [point, dict(point, bias_code=15)])

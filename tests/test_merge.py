import subprocess
import sys

import pytest

from beige import merge

HEADER = ".subckt core A B VDD VSS\n"


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def parameters(words):
    return {key: float(value) for key, _, value in (word.partition("=") for word in words[6:]) if key != "pre_layout"
            and not value.endswith("u")}


def test_fingers_in_either_orientation_merge_with_their_junctions():
    text = HEADER + (
        "X1 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u\n"
        "X2 B G A VSS sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=5u l=0.13u\n"
        "X3 A G B VSS sg13_lv_nmos ad=5p pd=12u as=6p ps=14u w=5u l=0.13u\n"
        "Cw0 A VSS 1e-15\nCw1 A B 2.5e-16\n.ends core\n")
    merged = merge.merge(text, "core")
    cards = instances(merged)
    assert list(cards) == ["X1"]
    words = cards["X1"]
    assert words[1:6] == ["A", "G", "B", "VSS", "sg13_lv_nmos"]
    values = parameters(words)
    assert values["m"] == 3
    # X2's drain side lies on B, the first finger's source
    assert values["ad"] == pytest.approx((1 + 4 + 5) / 3 * 1e-12)
    assert values["as"] == pytest.approx((2 + 3 + 6) / 3 * 1e-12)
    assert values["pd"] == pytest.approx((4 + 10 + 12) / 3 * 1e-6)
    assert values["ps"] == pytest.approx((6 + 8 + 14) / 3 * 1e-6)
    assert "w=5u" in words and "l=0.13u" in words
    assert "Cw0 A VSS 1e-15" in merged and "Cw1 A B 2.5e-16" in merged


def test_fingers_that_differ_stay_apart():
    text = HEADER + (
        "X1 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u\n"
        "X2 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.3u\n"
        "X3 A H B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u\n"
        "X4 A G B VDD sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u\n"
        "X5 A G B VSS sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u\n"
        "X6 A G VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u\n"
        ".ends core\n")
    cards = instances(merge.merge(text, "core"))
    assert len(cards) == 6
    assert all(parameters(words)["m"] == 1 for words in cards.values())


@pytest.mark.parametrize("text, message", [
    (HEADER + "X1 A G B VSS sg13_lv_nmos w=5u l=0.13u ad=1p\n", "no .ends"),
    (HEADER + "X1 A G B sg13_lv_nmos w=5u l=0.13u\n.ends core\n", "four nets"),
    (HEADER + "X1 A G B VSS sg13_lv_nmos w=5u\n.ends core\n", "no l"),
    (HEADER + "X1 A G B VSS sg13_lv_nmos w=5u l=0.13u ad=1q\n.ends core\n", "not a number"),
    (HEADER + "X1 A G B VSS sg13_lv_nmos w=5u l=0.13u m=2\n.ends core\n", "already multiplied"),
    (HEADER + "R1 A B 1k\n.ends core\n", "only devices and capacitors"),
    (HEADER + "Cw0 A VSS\n.ends core\n", "only devices and capacitors"),
    (".subckt other A B\n.ends other\n", "one .subckt core"),
    (HEADER + ".ends core\n", "no devices"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(merge.MergeError, match=message):
        merge.merge(text, "core")


def test_missing_source_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "beige.merge", str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert not (tmp_path / "out.spice").exists()

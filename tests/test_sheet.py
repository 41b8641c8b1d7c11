import shutil

import pytest

from beige import sheet
from beige.measure import MeasureError

CASES = "tests/cases"


def test_code_tables_list_every_code():
    text = sheet.codes_section(f"{CASES}/model_record.json")
    assert "| 15 | -2.270 | 4.000 | 0.520 |" in text
    # code 0 is offset0, and each code adds the negative step
    assert "| 0 to 7 | +12.20 +11.41 " in text
    assert "| 24 to 31 |" in text and "-12.29 |" in text


def test_model_table_keeps_the_corners_apart(tmp_path):
    folder = tmp_path / "logs"
    shutil.copytree(f"{CASES}/model_logs", folder)
    (folder / "ss_cold.log").write_text((folder / "ss_cold.log").read_text().replace("-68.0", "-58.6"))
    text = sheet.model_section(folder)
    row = next(line for line in text.splitlines() if line.startswith("| THD, extracted"))
    assert row == "| THD, extracted transistors (dBc) | -68.00 | -58.60 | -68.00 | -68.00 | -68.00 |"


def test_a_missing_corner_log_fails(tmp_path):
    folder = tmp_path / "logs"
    shutil.copytree(f"{CASES}/model_logs", folder)
    (folder / "sf_hot.log").unlink()
    with pytest.raises(MeasureError):
        sheet.model_section(folder)


def test_pending_rows_need_a_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("beige_driver:spec:thd_stretch  -58.6 dBc at ss_cold\n")
    assert "| beige_driver:spec:thd_stretch | -58.6 dBc at ss_cold |" in sheet.pending_section(path)
    path.write_text("beige_driver:spec:thd_stretch\n")
    with pytest.raises(MeasureError):
        sheet.pending_section(path)


def test_sections_replace_only_their_own_markers(tmp_path):
    path = tmp_path / "sheet.md"
    path.write_text("a\n<!-- generated: one -->\nold\n<!-- end: one -->\nb\n<!-- generated: two -->\n<!-- end: two -->\n")
    sheet.fill(path, {"one": "new\n"})
    assert path.read_text() == "a\n<!-- generated: one -->\nnew\n<!-- end: one -->\nb\n<!-- generated: two -->\n<!-- end: two -->\n"
    with pytest.raises(MeasureError):
        sheet.fill(path, {"three": "x\n"})

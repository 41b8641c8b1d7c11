import re
import shutil

import pytest

from beige import model as beige_model
from beige import sheet
from beige.measure import MeasureError

CASES = "tests/cases"


def test_code_tables_list_every_code():
    # the case is the record of make model at tt
    text = sheet.codes_section(f"{CASES}/model_record.json")
    assert "| 15 | -1.918 | 3.204 | 0.729 | 3.300 |" in text
    # code 0 is offset0, and each code adds the negative step
    assert "| 0 to 7 | +11.41 +10.68 " in text
    assert "| 24 to 31 |" in text and "-11.41 |" in text


def test_model_table_keeps_the_corners_apart(tmp_path):
    folder = tmp_path / "logs"
    shutil.copytree(f"{CASES}/model_logs", folder)
    log = folder / "ss_cold.log"
    log.write_text(log.read_text().replace("transistor_thd_dbc = -63.011", "transistor_thd_dbc = -58.6"))
    text = sheet.model_section(folder)
    row = next(line for line in text.splitlines() if line.startswith("| THD, extracted"))
    assert row == "| THD, extracted transistors (dBc) | -69.34 | -58.60 | -59.33 | -74.25 | -61.76 |"
    row = next(line for line in text.splitlines() if line.startswith("| code_error_db"))
    assert row == "| code_error_db (dB) | 1.04 | 2.14 | 0.71 | 1.01 | 2.85 |"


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


def model_ports_and_parameters():
    source = beige_model.SOURCE.read_text()
    ports = re.search(r"module beige_driver_va\(([^)]*)\)", source).group(1)
    return [port.strip() for port in ports.split(",")], re.findall(r"parameter real (\w+)", source)


def test_usage_lists_every_pin_and_parameter_of_the_model():
    text = sheet.usage_section()
    rows = [line for line in text.splitlines() if line.startswith("| ")]
    listed = set()
    for row in rows:
        cell = row.split("|")[1].strip()
        if " to " in cell:
            first, last = cell.split(" to ")
            stem = first.rstrip("0123456789")
            listed |= {f"{stem}{code}" for code in range(int(first[len(stem):]), int(last[len(stem):]) + 1)}
        else:
            listed |= {name.strip() for name in cell.split(",")}
    ports, parameters = model_ports_and_parameters()
    assert set(ports) <= listed
    assert set(parameters) <= listed
    assert {"rout", "r2_1", "r3_3", "gain15", "f0_0", "q7"} <= listed


def test_usage_gives_the_units_and_the_load_commands():
    text = sheet.usage_section()
    assert "| rout | ohm |" in text and "| imax | A |" in text and "| trec | s |" in text
    assert "| c3 | 1/V^2 |" in text
    assert "openvaf model/beige_driver.va" in text
    assert "pre_osdi build/model/beige_driver.osdi" in text
    assert ".include build/model/tt/model_card.spice" in text
    ports, _ = model_ports_and_parameters()
    assert f"ndut {' '.join(ports)} beige_model" in text

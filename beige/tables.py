import csv
import math
import tomllib
from pathlib import Path

from beige import measure
from beige.die import CONFIGURATIONS as DRIVER_CONFIGURATIONS, ROOT
from beige.runs import CORNERS, DatasheetError, relative

CONFIGURATIONS = {"beige_driver": DRIVER_CONFIGURATIONS,
                  "csf_core": (ROOT / "signoff" / "csf_core.toml",)}
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
SIGNOFF_COMMAND = "signoff run signoff/beige_driver.toml"


def markdown_table(header, rows, align):
    lines = ["| " + " | ".join(header) + " |", "| " + " | ".join(align) + " |"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    return f"at least {spec['min']:g}" if "min" in spec else f"at most {spec['max']:g}"


# sign-off results

def read_values(path):
    """Rows of a sign-off values.csv, each checked for its five fields and a finite value."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, make signoff writes it")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path} does not start with the columns {','.join(VALUE_COLUMNS)}")
    entries = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUE_COLUMNS) or not all(field.strip() for field in fields):
            raise DatasheetError(f"{path}, line {number}: {','.join(fields)!r} is garbled")
        entry = dict(zip(VALUE_COLUMNS, (field.strip() for field in fields)))
        try:
            value = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: value {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: value {entry['value']!r} is not finite")
        corner, _, sample = entry["where"].partition(" sample ")
        if corner not in CORNERS or (sample and not sample.isdigit()):
            raise DatasheetError(f"{path}, line {number}: {entry['where']!r} names no corner")
        entries.append(dict(entry, number=value, corner=corner))
    if not entries:
        raise DatasheetError(f"{path} holds no row")
    return entries


def read_limits(configurations):
    limits = {}
    for path in configurations:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"{path}: row {spec['name']} has no limit")
            limits[spec["name"]] = spec
    return limits


def worst_entry(entries, spec):
    """The entry with the least margin to its limit, or to the nearer limit of a window."""
    margins = [min(entry["number"] - spec.get("min", -math.inf), spec.get("max", math.inf) - entry["number"])
               for entry in entries]
    index, _ = measure.worst(margins, "min")
    return entries[index]


def results_table(entries, limits):
    """Per row: limit, unit, worst entry at each corner with its sample count, and the netlists named."""
    rows = {}
    for entry in entries:
        if entry["row"] not in limits:
            raise DatasheetError(f"row {entry['row']} has no limit in the sign-off configuration")
        rows.setdefault(entry["row"], []).append(entry)
    table = []
    for name, group in rows.items():
        spec = limits[name]
        units = {entry["unit"] for entry in group}
        if len(units) != 1:
            raise DatasheetError(f"row {name} is given in {', '.join(sorted(units))}")
        cells = {}
        for corner in CORNERS:
            here = [entry for entry in group if entry["corner"] == corner]
            if here:
                cells[corner] = (worst_entry(here, spec), len(here))
        netlists = sorted({entry["netlist"] for entry in group})
        table.append({"row": name, "spec": spec, "unit": units.pop(), "cells": cells, "netlists": netlists})
    return table


def signoff_thd(folder, corners):
    """The sign-off thd row at each corner, the transistors' figure at the thd bench's own input."""
    path = Path(folder) / "beige_driver" / "spec" / "values.csv"
    points = {}
    for entry in read_values(path):
        if entry["row"] != "thd":
            continue
        if entry["unit"] != "dBc" or entry["corner"] in points or entry["where"] != entry["corner"]:
            raise DatasheetError(f"{relative(path)}: thd row {entry['where']!r} in {entry['unit']} is garbled")
        points[entry["corner"]] = entry["number"]
    missing = [corner for corner in corners if corner not in points]
    if missing:
        raise DatasheetError(f"{relative(path)} holds no thd figure at {', '.join(missing)}")
    return {"values": relative(path), "command": SIGNOFF_COMMAND,
            "points": {corner: points[corner] for corner in corners}}


# sections of the tables file

def core_section(data):
    lines = ["## Frequency response of the extracted core", "",
             "The whole buffer runs with csf_core from build/merged/csf_core.spice, after its own 27 C trim, from "
             "the 50 ohm sources to OUTP - OUTN with the switches on (`ac dec 40 1e6 20e9`). The curves are in "
             "build/datasheet/ac.", "", f"Made by `{data['command']}`.", "",
             "![Extracted frequency response](figures/ac_extracted.png)", ""]
    lines += markdown_table(
        ["Corner", "Bias code", "Offset code", "Gain at 10 MHz (dB)", "-3 dB bandwidth (GHz)", "Peaking (dB)"],
        [[entry["corner"], entry["bias_code"], entry["offset_code"], f"{entry['gain_10mhz_db']:.2f}",
          f"{entry['bw_hz'] / 1e9:.3f}", f"{entry['peaking_db']:.4f}"] for entry in data["corners"]],
        ["---", "---:", "---:", "---:", "---:", "---:"])
    return lines


def loops_section(data):
    lines = ["## Current loops closed and held", "",
             "With the loops held, the mirror gates of the schematic sit at their own DC level through 1 Gohm and "
             "1 uF, which opens both current loops at every frequency of the runs. Each corner is trimmed once with the loops "
             "closed, and every run of that corner holds the same codes.", "",
             f"Made by `{data['command']}`, which runs these commands, each in its own folder under "
             "build/datasheet/loops:", ""]
    for entry in data["corners"]:
        for key in ("ac_closed", "ac_held", "thd_closed", "thd_held"):
            lines.append(f"- `{entry[key]['command']}`")
    lines += ["", "![Loops closed and held](figures/loops_closed_held.png)", ""]
    lines += markdown_table(
        ["Corner", "Bias code", "Offset code", "Bandwidth closed (GHz)", "Bandwidth held (GHz)",
         "THD closed (dBc)", "THD held (dBc)"],
        [[entry["corner"], entry["ac_closed"]["bias_code"], entry["ac_closed"]["offset_code"],
          f"{entry['ac_closed']['bw_ghz']:.3f}", f"{entry['ac_held']['bw_ghz']:.3f}",
          f"{entry['thd_closed']['thd_dbc']:.2f}", f"{entry['thd_held']['thd_dbc']:.2f}"]
         for entry in data["corners"]],
        ["---", "---:", "---:", "---:", "---:", "---:", "---:"])
    return lines


def signoff_section(folder, command):
    lines = ["## Sign-off results", "",
             "A cell holds the figure at that corner, and for a row with mismatch samples the worst sample against "
             "the limit. A blank cell is a corner at which the row is not judged. The netlist column is the one "
             "that the file names.", "", f"Made by `{command}`.", ""]
    for name in ("beige_driver", "csf_core"):
        path = Path(folder) / name / "spec" / "values.csv"
        limits = read_limits(CONFIGURATIONS[name])
        table = results_table(read_values(path), limits)
        lines += [f"### {name}", "", f"From {relative(path)}.", ""]
        rows = []
        for entry in table:
            cells = []
            for corner in CORNERS:
                if corner not in entry["cells"]:
                    cells.append("")
                    continue
                worst, count = entry["cells"][corner]
                cells.append(worst["value"] if count == 1 else
                             f"{worst['value']} ({worst['where'].partition(' ')[2]}, worst of {count})")
            rows.append([entry["row"], limit_text(entry["spec"]), entry["unit"]] + cells
                        + [", ".join(entry["netlists"])])
        lines += markdown_table(["Row", "Limit", "Unit", *CORNERS, "Netlist"], rows,
                                ["---", "---", "---"] + ["---:"] * len(CORNERS) + ["---"])
        absent = [spec for spec in limits if spec not in {entry["row"] for entry in table}]
        if absent:
            lines += ["", f"The file holds no figure for {', '.join(absent)}."]
        lines.append("")
    return lines[:-1]

import argparse
import json
import math
import shlex
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from beige import measure, spicerun
from beige.die import AMPLITUDE, CONFIGURATIONS, ROOT, VCMI, Die
from beige.ngspice import SpiceError
from beige.trim import TRIM_TEMP, TRIM_VDD, trim

HALF = "xp"
SCHEMATIC = ROOT / "netlist" / "csf_core.spice"
RUN_FOLDER = ROOT / "build" / "optable"
RECORD = "points.json"

# mismatch spreads the dies of one process over about three codes either way of the nominal die's code
CODE_SPREAD = 3
CODE_RANGE = (0, 15)

# quasi-static points of the input swing, as dc levels of the sources vip and vin around VCMI
POINTS = ("dc", "peak", "trough")
POINT_LABELS = {"dc": "DC", "peak": "OUT peak", "trough": "OUT trough"}
INPUT_TOLERANCE = 1e-3

MIRROR_LIMIT = 0.030
MIRROR_DEVICES = ("M9", "M4", "M8")
DEVICE_LIMIT = 0.0

ROLES = {
    "M1": "input follower", "M5A": "fixed part of I1", "M5B": "loop part of I1", "M12": "negative-loop diode",
    "M14": "negative-loop tap", "M2": "second follower", "M3": "D2 source", "M7": "common-gate sensor",
    "M8": "mirror cascode", "M4": "mirror input", "M9": "mirror output",
}
SUMMARY_DEVICES = ("M9", "M4", "M8", "M5A", "M5B", "M3", "M7", "M2", "M1", "M12", "M14")
NODES = ("INP", "X", "D2", "G", "OUT")

# crossings outside the sign-off set, each on the passives of the corner that it names unless it sets its own
CROSSINGS = (
    {"name": "ff_hot", "corner": "ff_cold", "process": "ff", "vdd": 1.14, "temp": 125},
    {"name": "fs_hot", "corner": "sf_hot", "process": "fs", "vdd": 1.14, "temp": 125},
    {"name": "fs_cold", "corner": "ss_cold", "process": "fs", "vdd": 1.14, "temp": -40},
    {"name": "ss_bcs_cold", "corner": "ss_cold", "process": "ss", "vdd": 1.14, "temp": -40, "res": "bcs", "cap": "bcs"},
    {"name": "ss_bcs_hot", "corner": "ss_hot", "process": "ss", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs"},
)
OVERRIDES = ("process", "vdd", "temp", "res", "cap")


class TableError(RuntimeError):
    pass


def corners():
    found = []
    for path in CONFIGURATIONS:
        for corner in tomllib.loads(path.read_text()).get("corner", []):
            found.append(corner)
    if not found:
        raise TableError("the sign-off configuration names no corner")
    names = {corner["name"]: corner for corner in found}
    for crossing in CROSSINGS:
        if crossing["corner"] not in names:
            raise TableError(f"crossing {crossing['name']} names {crossing['corner']}, not a sign-off corner")
        base = names[crossing["corner"]]
        found.append(dict(crossing, res=crossing.get("res", base.get("res", "typ")),
                          cap=crossing.get("cap", base.get("cap", "typ"))))
    return found


def die_arguments(name):
    """The sign-off corner and the overrides that Die takes for one row of the table."""
    for crossing in CROSSINGS:
        if crossing["name"] == name:
            return crossing["corner"], {key: crossing[key] for key in OVERRIDES if key in crossing}
    if any(corner["name"] == name for corner in corners()):
        return name, {}
    raise TableError(f"{name} is neither a sign-off corner nor a crossing")


# codes, points and margins

def code_window(trimmed, spread=CODE_SPREAD):
    low, high = CODE_RANGE
    if not isinstance(trimmed, int) or isinstance(trimmed, bool) or not low <= trimmed <= high:
        raise TableError(f"trimmed bias code {trimmed!r} is not a code from {low} to {high}")
    return list(range(max(low, trimmed - spread), min(high, trimmed + spread) + 1))


# tone amplitude on each input; --amplitude moves it for the search of the largest input
swing_amplitude = AMPLITUDE


def source_levels(point):
    """dc levels of vip and vin; the peak puts INP above VCMI, which is the positive half's OUT peak."""
    swing = {"dc": 0.0, "peak": swing_amplitude, "trough": -swing_amplitude}
    if point not in swing:
        raise TableError(f"no signal point {point!r}")
    return {"vip": swing[point], "vin": -swing[point]}


def input_levels(point):
    levels = source_levels(point)
    return {"inp": VCMI + levels["vip"], "inn": VCMI + levels["vin"]}


def margin(device):
    return abs(device["vds"]) - abs(device["vdsat"])


def limit(name):
    return MIRROR_LIMIT if name in MIRROR_DEVICES else DEVICE_LIMIT


def low(name, value):
    return value < limit(name)


def smallest(entries):
    """The (code, point, margin) entry with the smallest margin, the first of equal ones."""
    entries = list(entries)
    if not entries:
        raise TableError("no margin to pick from")
    for entry in entries:
        if not math.isfinite(entry[2]):
            raise TableError(f"margin {entry[2]} at code {entry[0]}, {entry[1]} is not finite")
    return min(entries, key=lambda entry: entry[2])


def smallest_margins(points):
    """For each device, its smallest margin over every code and point of one row."""
    return {name: smallest((point["bias_code"], point["point"], margin(device))
                           for point in points for device in point["devices"] if device["name"] == name)
            for name in ROLES}


def flags(row, worst):
    return [(row, name, *worst[name]) for name in ROLES if low(name, worst[name][2])]


# device and node names in the simulated netlist

def spice_number(text):
    try:
        return spicerun.spice_number(text, units=True)
    except ValueError as error:
        raise TableError(str(error)) from None


def subcircuit(text, name):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = {"ports": [word.lower() for word in words[2:] if "=" not in word], "lines": []}
        elif body is not None and key == ".ends":
            return body
        elif body is not None:
            body["lines"].append(words)
    raise TableError(f"the netlist has no complete subcircuit {name}")


def transistors(body):
    found = []
    for words in body["lines"]:
        names = [word.lower() for word in words if "=" not in word]
        if not names[0].startswith("x") or names[-1] not in ("sg13_lv_nmos", "sg13_lv_pmos") or len(names) != 6:
            continue
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "l" not in parameters:
            raise TableError(f"instance {names[0]} gives no length")
        found.append({"name": names[0], "drain": names[1], "gate": names[2], "source": names[3], "bulk": names[4],
                      "model": names[5], "length": spice_number(parameters["l"])})
    return found


def reference_half(text, half=HALF):
    """The devices of one half of the schematic, with their nets as csf_core sees them (internal nets as half_net)."""
    core = subcircuit(text, "csf_core")
    instance = next((words for words in core["lines"] if words[0].lower() == half), None)
    if instance is None:
        raise TableError(f"the schematic csf_core has no half {half}")
    loop = subcircuit(text, instance[-1].lower())
    ports = dict(zip(loop["ports"], [word.lower() for word in instance[1:-1]]))
    devices = {}
    for device in transistors(loop):
        name = device["name"][1:].upper()
        for terminal in ("drain", "gate", "source", "bulk"):
            device[terminal] = ports.get(device[terminal], f"{half}_{device[terminal]}")
        devices[name] = device
    if sorted(devices) != sorted(ROLES):
        raise TableError(f"the schematic half holds {sorted(devices)}, expected {sorted(ROLES)}")
    return {name: devices[name] for name in ROLES}


def same_device(found, wanted):
    return (found["model"] == wanted["model"] and found["gate"] == wanted["gate"]
            and found["bulk"] == wanted["bulk"]
            and {found["drain"], found["source"]} == {wanted["drain"], wanted["source"]}
            and math.isclose(found["length"], wanted["length"], rel_tol=1e-6))


def extracted_names(extracted_text, schematic_text, half=HALF):
    # Magic numbers its instances (X0, X1, ...), so each device is found by its model, length and terminals
    candidates = transistors(subcircuit(extracted_text, "csf_core"))
    names = {}
    for name, wanted in reference_half(schematic_text, half).items():
        matches = [device["name"] for device in candidates if same_device(device, wanted)]
        if len(matches) != 1:
            listed = ", ".join(matches) if matches else "none"
            raise TableError(f"{name} of the positive half ({wanted['model']}, gate {wanted['gate']}, drain and "
                             f"source {wanted['drain']} and {wanted['source']}) matches {len(matches)} instances "
                             f"of the extracted csf_core ({listed}), so it cannot be told apart")
        names[name] = matches[0]
    return names


def device_paths(kind, cells_text, schematic_text):
    """ngspice instance paths inside xdut.xcore, and the model kind, of each device of the positive half."""
    reference = reference_half(schematic_text)
    if kind == "schematic":
        instances = {name: f"{HALF}.{device['name']}" for name, device in reference.items()}
    elif kind == "extracted":
        instances = extracted_names(cells_text, schematic_text)
    else:
        raise TableError(f"netlist kind {kind!r}")
    return {name: (instances[name], reference[name]["model"][-4]) for name in ROLES}


def node_vectors(kind):
    # the schematic keeps the hierarchy, an extracted core is flat with xp/x written as xp_x
    inside = f"xdut.xcore.{HALF}." if kind == "schematic" else f"xdut.xcore.{HALF}_"
    return {"INP": "v(inp)", "INN": "v(inn)", "X": f"v({inside}x)", "D2": f"v({inside}d2)", "G": "v(xdut.gp)",
            "OUT": "v(outp)"}


# one row, in its own process

def read_devices(session, paths):
    rows = []
    for name, (instance, kind) in paths.items():
        prefix = f"@n.xdut.xcore.{instance}.nsg13_lv_{kind}mos"
        value = {key: float(np.real(session.vector(f"{prefix}[{key}]")[0])) for key in ("ids", "vds", "vdss", "gm")}
        current = abs(value["ids"])
        rows.append({"name": name, "current": current, "vds": abs(value["vds"]), "vdsat": abs(value["vdss"]),
                     "gm_id": value["gm"] / current if current > 0 else math.nan})
    return rows


def measure_row(name, folder, extracted):
    corner, overrides = die_arguments(name)
    die = Die(corner, folder, overrides=overrides, extracted=extracted)
    cells = Path(folder) / "cells.spice"
    paths = device_paths(die.netlist, cells.read_text(), SCHEMATIC.read_text())
    nodes = node_vectors(die.netlist)

    if trim(die):
        raise TableError(f"row {name}: the trim at {TRIM_TEMP} C and {TRIM_VDD} V missed its tolerance, "
                         "so the row has no trimmed code")
    trimmed, offset = die.bias_code, die.offset_code

    points = []
    for code in code_window(trimmed):
        die.set_bias(code)
        for point in POINTS:
            levels = source_levels(point)
            die.session.alter("vip", levels["vip"])
            die.session.alter("vin", levels["vin"])
            die.session.command("op")
            points.append({"bias_code": code, "point": point, "devices": read_devices(die.session, paths),
                           "nodes": {label: float(np.real(die.session.vector(vector)[0]))
                                     for label, vector in nodes.items()}})
    record = {"row": name, "netlist": die.netlist, "bias_code": trimmed, "offset_code": offset,
              "instances": {device: instance for device, (instance, _) in paths.items()}, "points": points}
    (Path(folder) / RECORD).write_text(json.dumps(record, indent=1) + "\n")


def run_row(name, folder, extracted):
    folder.mkdir(parents=True, exist_ok=True)
    arguments = ["beige.optable", "--measure", name, "--folder", str(folder), "--amplitude", repr(swing_amplitude)]
    try:
        text = spicerun.run_measure(arguments + (["--extracted"] if extracted else []), folder, folder / RECORD,
                                    f"row {name}")
    except spicerun.RecordError as error:
        raise TableError(str(error)) from None
    return check(name, text, "extracted" if extracted else "schematic")


def check(name, record, kind):
    """The record of one row, refused unless every code, point, device and node is there and finite."""
    try:
        if record["row"] != name or record["netlist"] != kind:
            raise TableError(f"row {name}: the record is of row {record['row']} on the {record['netlist']} netlist")
        window = code_window(record["bias_code"])
        if not isinstance(record["offset_code"], int) or not 0 <= record["offset_code"] <= 31:
            raise TableError(f"row {name}: offset code {record['offset_code']!r}")
        held = [(point["bias_code"], point["point"]) for point in record["points"]]
        expected = [(code, point) for code in window for point in POINTS]
        if held != expected:
            raise TableError(f"row {name}: the record holds {held}, expected {expected}")
        for point in record["points"]:
            where = f"row {name}, bias code {point['bias_code']}, {point['point']}"
            if [device["name"] for device in point["devices"]] != list(ROLES) or set(point["nodes"]) != set(node_vectors(kind)):
                raise TableError(f"{where}: devices or nodes are missing")
            numbers = [float(device[key]) for device in point["devices"] for key in ("current", "vds", "vdsat", "gm_id")]
            numbers += [float(value) for value in point["nodes"].values()]
            if not all(math.isfinite(value) for value in numbers):
                raise TableError(f"{where}: a value is not finite")
            for node, level in input_levels(point["point"]).items():
                if abs(point["nodes"][node.upper()] - level) > INPUT_TOLERANCE:
                    raise TableError(f"{where}: {node.upper()} sits at {point['nodes'][node.upper()]:.4f} V, "
                                     f"expected {level:.4f} V")
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise TableError(f"row {name}: the record is garbled ({error!r})") from error
    return record


# the document

def millivolts(value):
    return f"{value * 1e3:.1f}"


def where(entry):
    return f"code {entry[0]}, {POINT_LABELS[entry[1]].replace('OUT ', '')}"


def at(record, code, point):
    return next(item for item in record["points"] if item["bias_code"] == code and item["point"] == point)


def table(command, settings, results, kind):
    netlist = ("the extracted core, fingers merged with m (build/merged/csf_core.spice)" if kind == "extracted"
               else "the schematic core")
    peak = input_levels("peak")
    lines = [
        f"<!-- generated by `{command}`, do not edit by hand -->",
        "",
        "# Operating point",
        "",
        f"The tables give the operating point of the positive half of csf_core on the {4 * swing_amplitude:.2g} Vppd input swing, simulated "
        f"with {netlist}, at corners of the sign-off configuration and at crossings that sign-off does not hold. "
        f"Each row is the nominal die of its process and passives, without mismatch. It is trimmed at "
        f"{TRIM_TEMP} C and {TRIM_VDD} V in its own ngspice session, as the tester trims, and then moved to "
        f"the row's supply and temperature. The offset code stays as trimmed. The bias code is held at the trimmed "
        f"code and at every code within {CODE_SPREAD} of it (clipped to {CODE_RANGE[0]} to {CODE_RANGE[1]}), because "
        f"mismatch spreads the dies of one process over about {CODE_SPREAD} codes either way.",
        "",
        f"Each code is solved at three quasi-static points: both inputs at {VCMI} V (DC), INP at {peak['inp']:.2f} V "
        f"and INN at {peak['inn']:.2f} V (the positive half's OUT peak), and the reverse (its OUT trough). G moves with "
        f"the point. Vdsat is the model's own saturation voltage, and the margin is |VDS| minus Vdsat. M9, M4 and M8 "
        f"need at least {MIRROR_LIMIT * 1e3:.0f} mV and every other device at least {DEVICE_LIMIT * 1e3:.0f} mV, "
        f"or the mirror gain and the loop gain move with VDS on the swing. A smallest margin under its limit is marked low.",
        "",
        "| Row | Process | Supply (V) | Temperature (C) | Passives (res, cap) | Set | Trimmed bias code | "
        "Trimmed offset code | Bias codes held |",
        "| --- | --- | ---: | ---: | --- | --- | ---: | ---: | --- |",
    ]
    for corner in settings:
        record = results[corner["name"]]
        window = code_window(record["bias_code"])
        kind_of_row = f"crossing, at {corner['corner']}" if "corner" in corner else "sign-off"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     f"{corner.get('res', 'typ')}, {corner.get('cap', 'typ')} | {kind_of_row} | {record['bias_code']} | "
                     f"{record['offset_code']} | {window[0]} to {window[-1]} |")

    lines += ["", "## Smallest margins", "",
              "Each cell is the device's smallest margin in mV over the bias codes held and the three points.", "",
              "| Row | " + " | ".join(SUMMARY_DEVICES) + " |",
              "| --- |" + " ---: |" * len(SUMMARY_DEVICES)]
    for corner in settings:
        worst = smallest_margins(results[corner["name"]]["points"])
        cells = [millivolts(worst[name][2]) + (" low" if low(name, worst[name][2]) else "") for name in SUMMARY_DEVICES]
        lines.append(f"| {corner['name']} | " + " | ".join(cells) + " |")

    lines += ["", "## Node voltages at the trimmed code", "",
              "| Row | Bias code | Point | " + " | ".join(f"{label} (V)" for label in NODES) + " |",
              "| --- | ---: | --- |" + " ---: |" * len(NODES)]
    for corner in settings:
        record = results[corner["name"]]
        for point in POINTS:
            values = " | ".join(f"{at(record, record['bias_code'], point)['nodes'][label]:.3f}" for label in NODES)
            lines.append(f"| {corner['name']} | {record['bias_code']} | {POINT_LABELS[point]} | {values} |")

    for corner in settings:
        record = results[corner["name"]]
        code = record["bias_code"]
        window = code_window(code)
        worst = smallest_margins(record["points"])
        rows = {point: {device["name"]: device for device in at(record, code, point)["devices"]} for point in POINTS}
        lines += ["", f"## {corner['name']}, trimmed bias code {code}", "",
                  "Current, gm/ID and Vdsat are at DC. The margins are at the trimmed code, then the smallest over "
                  f"codes {window[0]} to {window[-1]}.", "",
                  "| Device | Role | Current (mA) | gm/ID (1/V) | Vdsat (V) | DC (mV) | OUT peak (mV) | OUT trough (mV) | "
                  "Smallest (mV) | Where | Limit (mV) | Check |",
                  "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | ---: | --- |"]
        for name in ROLES:
            device = rows["dc"][name]
            margins = " | ".join(millivolts(margin(rows[point][name])) for point in POINTS)
            lines.append(f"| {name} | {ROLES[name]} | {device['current'] * 1e3:.3f} | {device['gm_id']:.1f} | "
                         f"{device['vdsat']:.3f} | {margins} | {millivolts(worst[name][2])} | {where(worst[name])} | "
                         f"{limit(name) * 1e3:.0f} | {'low' if low(name, worst[name][2]) else 'met'} |")
    return "\n".join(lines) + "\n"


def summary(settings, results):
    found = [flag for corner in settings
             for flag in flags(corner["name"], smallest_margins(results[corner["name"]]["points"]))]
    rule = (f"M9, M4 and M8 at least {MIRROR_LIMIT * 1e3:.0f} mV, the others at least {DEVICE_LIMIT * 1e3:.0f} mV, "
            f"over {len(settings)} rows")
    if not found:
        return f"optable: every margin meets its limit ({rule})"
    listed = "; ".join(f"{row} {name} {millivolts(value)} mV at {where((code, point, value))}"
                       for row, name, code, point, value in found)
    count = "1 margin under its limit" if len(found) == 1 else f"{len(found)} margins under their limits"
    return f"optable: {count} ({rule}): {listed}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m beige.optable")
    parser.add_argument("--corners", help="some corners or crossings, with commas between them, in place of all")
    parser.add_argument("--jobs", type=int, default=2, help="rows simulated at once")
    parser.add_argument("--output", help="file to write, in place of standard output")
    parser.add_argument("--extracted", action="store_true",
                        help="csf_core as extracted, fingers merged (build/merged), in place of its schematic")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE,
                        help="input amplitude on each side in volts, 0.15 for the 0.6 Vppd swing")
    parser.add_argument("--measure", metavar="CORNER", help=argparse.SUPPRESS)
    parser.add_argument("--folder", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if not 0 < args.amplitude < VCMI:
        parser.error(f"--amplitude {args.amplitude} must lie between 0 and the input common mode")
    global swing_amplitude
    swing_amplitude = args.amplitude

    if args.measure:
        try:
            measure_row(args.measure, args.folder, args.extracted)
        except (TableError, SpiceError, measure.MeasureError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    settings = corners()
    if args.corners:
        wanted = args.corners.split(",")
        unknown = sorted(set(wanted) - {corner["name"] for corner in settings})
        if unknown:
            parser.error(f"neither a sign-off corner nor a crossing: {', '.join(unknown)}")
        settings = [corner for corner in settings if corner["name"] in wanted]
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")

    kind = "extracted" if args.extracted else "schematic"
    base = RUN_FOLDER / kind
    names = [corner["name"] for corner in settings]
    try:
        with ThreadPoolExecutor(min(args.jobs, len(names))) as pool:
            results = dict(zip(names, pool.map(lambda name: run_row(name, base / name, args.extracted), names)))
        for name in names:
            window = code_window(results[name]["bias_code"])
            print(f"{name}: trimmed bias code {results[name]['bias_code']}, offset code "
                  f"{results[name]['offset_code']}, codes {window[0]} to {window[-1]} held", file=sys.stderr)
        text = table(f"{spicerun.interpreter()} -m beige.optable {shlex.join(argv)}".strip(), settings, results, kind)
        line = summary(settings, results)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    print(line, file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

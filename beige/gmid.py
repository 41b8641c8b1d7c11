import argparse
import math
from pathlib import Path

import numpy as np

from beige.spicerun import PDK, execute, pdk_root, write_spiceinit

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CORNERS = ("tt", "ss", "ff")
LENGTHS = (0.13, 0.2, 0.3, 0.5, 0.8, 1.0, 2.0)
DRAIN_VOLTAGES = (0.15, 0.3, 0.6)
WIDTH = 10.0
FINGERS = 2
GATE_STOP = 1.2
GATE_STEP = 0.01
SUPPLY = 1.2

PARAMETERS = ("vds", "vgs", "ids", "gm", "gds", "vth", "vdss", "cgg")
COLUMNS = ("vds", "vgs", "id_per_w", "gm_id", "gm_gds", "vth", "vdsat", "ft")
LOOKUP_COLUMNS = ("id_per_w", "vgs", "vth", "vdsat", "gm_gds", "ft")
SUMMARY_GM_ID = (8, 10, 12, 15)
SUMMARY_DRAIN_VOLTAGE = 0.3
SUMMARY_COMMAND = "python3 -m beige.gmid --summary doc/gmid.md"

RUN_FOLDER = Path(__file__).resolve().parents[1] / "build" / "gmid"


class TableError(RuntimeError):
    pass


# names and paths

def gate_points():
    return int(round(GATE_STOP / GATE_STEP)) + 1


def gate_grid():
    return np.linspace(0.0, GATE_STOP, gate_points())


def check_corner(corner):
    corner = corner.removeprefix("mos_")
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {CORNERS}")
    return corner


def check_kind(kind):
    if kind not in DEVICES:
        raise ValueError(f"unknown device kind {kind!r}, expected nmos or pmos")
    return kind


def swept_value(value, swept, name):
    for candidate in swept:
        if math.isclose(value, candidate, abs_tol=1e-9):
            return candidate
    raise ValueError(f"{name} {value} was not swept, the sweep has {swept}")


def table_folder(corner="tt", temp=27):
    return RUN_FOLDER / f"{check_corner(corner)}_{float(temp):g}"


def table_path(kind, length_um, corner="tt", temp=27):
    length = swept_value(length_um, LENGTHS, "L")
    return table_folder(corner, temp) / f"{check_kind(kind)}_L{length:g}.csv"


def sweep_path(kind, length_um, vds, corner="tt", temp=27):
    return table_folder(corner, temp) / f"{kind}_L{length_um:g}_vds{vds:g}.txt"


# deck

def instance(kind):
    return f"@n.xm.n{DEVICES[kind]}"


def deck_text(kind, length_um, corner="tt", temp=27):
    kind = check_kind(kind)
    corner = check_corner(corner)
    models = pdk_root() / PDK / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    device = f"{DEVICES[kind]} w={WIDTH:g}u l={length_um:g}u ng={FINGERS}"

    lines = [
        f"* gm/ID sweep {kind} L={length_um:g}u {corner} {float(temp):g} C",
        f".lib {models} mos_{corner}",
        f".temp {float(temp):g}",
    ]
    if kind == "nmos":
        lines += [
            "vgate g 0 0",
            f"vdrain d 0 {DRAIN_VOLTAGES[0]:g}",
            f"xm d g 0 0 {device}",
        ]
    else:
        # source and bulk sit on the supply, the sources give VSG and VSD
        lines += [
            f"vtop s 0 {SUPPLY:g}",
            "vgate s g 0",
            f"vdrain s d {DRAIN_VOLTAGES[0]:g}",
            f"xm d g s s {device}",
        ]

    vectors = " ".join(f"{instance(kind)}[{name}]" for name in PARAMETERS)
    lines += [
        ".control",
        f"save {vectors}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
    ]
    for vds in DRAIN_VOLTAGES:
        output = sweep_path(kind, length_um, vds, corner, temp).relative_to(RUN_FOLDER)
        lines += [
            f"alter vdrain dc={vds:g}",
            f"dc vgate 0 {GATE_STOP:g} {GATE_STEP:g}",
            f"wrdata {output} {vectors}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# simulation

def run_ngspice(deck):
    RUN_FOLDER.mkdir(parents=True, exist_ok=True)
    write_spiceinit(RUN_FOLDER)
    return execute(deck, RUN_FOLDER)


def parse_sweep(path, kind, vds):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"sweep output {path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TableError(f"sweep output {path} is empty")

    expected = [f"{instance(check_kind(kind))}[{name}]" for name in PARAMETERS]
    if lines[0][1:] != expected:
        raise TableError(f"sweep output {path} has the header {lines[0]}")
    rows = lines[1:]
    if len(rows) != gate_points():
        raise TableError(f"sweep output {path} has {len(rows)} rows, expected {gate_points()}")
    if any(len(row) != len(expected) + 1 for row in rows):
        raise TableError(f"sweep output {path} has a short or long row")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise TableError(f"sweep output {path} holds a non-number") from error
    if not np.all(np.isfinite(data)):
        raise TableError(f"sweep output {path} holds a non-finite value")

    sweep = dict(zip(PARAMETERS, data[:, 1:].T))
    if not np.allclose(data[:, 0], gate_grid(), atol=1e-6):
        raise TableError(f"sweep output {path} has the wrong VGS steps")
    if not np.allclose(np.abs(sweep["vgs"]), gate_grid(), atol=1e-6):
        raise TableError(f"device VGS in {path} does not follow the sweep")
    if not np.allclose(np.abs(sweep["vds"]), vds, atol=1e-6):
        raise TableError(f"device VDS in {path} is not {vds} V")
    for name in ("ids", "gm", "gds", "cgg"):
        if np.any(sweep[name] <= 0):
            raise TableError(f"{name} in {path} is not positive everywhere")
    return sweep


def derive(sweep, vds):
    return {
        "vds": np.full(gate_points(), vds),
        "vgs": gate_grid(),
        "id_per_w": sweep["ids"] / WIDTH,
        "gm_id": sweep["gm"] / sweep["ids"],
        "gm_gds": sweep["gm"] / sweep["gds"],
        "vth": sweep["vth"],
        "vdsat": sweep["vdss"],
        "ft": sweep["gm"] / (2 * math.pi * sweep["cgg"]),
    }


# tables

def write_table(path, table):
    path = Path(path)
    data = np.column_stack([table[name] for name in COLUMNS])
    partial = path.with_suffix(".partial")
    np.savetxt(partial, data, fmt="%.7e", delimiter=",", header=",".join(COLUMNS), comments="")
    partial.replace(path)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != ",".join(COLUMNS):
        raise TableError(f"table {path} does not start with the column names")

    rows = [line.split(",") for line in lines[1:] if line.strip()]
    expected = len(DRAIN_VOLTAGES) * gate_points()
    if len(rows) != expected:
        raise TableError(f"table {path} has {len(rows)} rows, expected {expected}")
    if any(len(row) != len(COLUMNS) for row in rows):
        raise TableError(f"table {path} has a short or long row")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise TableError(f"table {path} holds a non-number") from error
    if not np.all(np.isfinite(data)):
        raise TableError(f"table {path} holds a non-finite value")

    table = dict(zip(COLUMNS, data.T))
    for vds in DRAIN_VOLTAGES:
        if np.count_nonzero(np.isclose(table["vds"], vds)) != gate_points():
            raise TableError(f"table {path} lacks the sweep at VDS = {vds} V")
    return table


def simulate(kind, length_um, corner="tt", temp=27):
    length = swept_value(length_um, LENGTHS, "L")
    path = table_path(kind, length, corner, temp)
    path.parent.mkdir(parents=True, exist_ok=True)

    # stale outputs go first so a failed run can never be read back as a result
    outputs = [sweep_path(kind, length, vds, corner, temp) for vds in DRAIN_VOLTAGES]
    for stale in outputs + [path]:
        stale.unlink(missing_ok=True)

    deck = path.with_suffix(".sp")
    deck.write_text(deck_text(kind, length, corner, temp))
    run_ngspice(deck)

    parts = [derive(parse_sweep(output, kind, vds), vds) for output, vds in zip(outputs, DRAIN_VOLTAGES)]
    table = {name: np.concatenate([part[name] for part in parts]) for name in COLUMNS}
    write_table(path, table)
    return path


def build_tables(corner="tt", temp=27):
    return [simulate(kind, length, corner, temp) for kind in DEVICES for length in LENGTHS]


def load_table(kind, length_um, corner="tt", temp=27):
    path = table_path(kind, length_um, corner, temp)
    if not path.is_file():
        simulate(kind, length_um, corner, temp)
    return read_table(path)


# lookup

def falling_part(gm_id):
    # walk down from the strongest inversion while gm/ID keeps rising
    start = len(gm_id) - 1
    while start > 0 and gm_id[start - 1] > gm_id[start]:
        start -= 1
    return start


def lookup(kind, length_um, gm_id, vds=0.3, corner="tt", temp=27):
    vds = swept_value(vds, DRAIN_VOLTAGES, "VDS")
    table = load_table(kind, length_um, corner, temp)
    rows = np.isclose(table["vds"], vds)
    curve = {name: table[name][rows] for name in COLUMNS}

    start = falling_part(curve["gm_id"])
    ratio = curve["gm_id"][start:][::-1]
    if not ratio[0] <= gm_id <= ratio[-1]:
        raise ValueError(
            f"gm/ID {gm_id} is outside {ratio[0]:.2f} to {ratio[-1]:.2f} /V "
            f"for {kind} L={length_um} um at VDS={vds} V"
        )

    result = {"gm_id": float(gm_id), "vds": vds}
    for name in LOOKUP_COLUMNS:
        values = curve[name][start:][::-1]
        if name in ("id_per_w", "ft"):
            result[name] = float(np.exp(np.interp(gm_id, ratio, np.log(values))))
        else:
            result[name] = float(np.interp(gm_id, ratio, values))
    return result


# summary

def summary(corner="tt", temp=27, vds=SUMMARY_DRAIN_VOLTAGE):
    corner = check_corner(corner)
    lines = [
        f"<!-- generated by `{SUMMARY_COMMAND}`, do not edit by hand -->",
        "",
        "# gm/ID tables",
        "",
        f"The design is sized from gm/ID tables of sg13_lv_nmos and sg13_lv_pmos. "
        f"Each device is simulated at W = {WIDTH:g} um with ng = {FINGERS} and VSB = 0, "
        f"sweeping |VGS| from 0 to {GATE_STOP:g} V in {GATE_STEP * 1000:g} mV steps "
        f"at |VDS| of {', '.join(f'{value:g}' for value in DRAIN_VOLTAGES[:-1])} "
        f"and {DRAIN_VOLTAGES[-1]:g} V.",
        "",
        f"The rows below are at corner {corner}, {float(temp):g} C and |VDS| = {vds:g} V. "
        "Every value is interpolated on the falling side of gm/ID, from moderate into strong inversion. "
        "The current id/W is per um of total width, and fT is gm / (2 pi Cgg). "
        "Voltages of the PMOS are magnitudes.",
        "",
        f"The full tables are written to build/gmid/{corner}_{float(temp):g}/ as CSV, "
        "and `beige.gmid.lookup()` interpolates them at any gm/ID, L and swept VDS.",
    ]

    for kind in DEVICES:
        lines += [
            "",
            f"## {kind.upper()} ({DEVICES[kind]})",
            "",
            "| L (um) | gm/ID (1/V) | id/W (uA/um) | VGS (V) | Vdsat (V) | gm/gds | fT (GHz) |",
            "| ---: | ---: | ---: | ---: | ---: | ---: | ---: |",
        ]
        for length in LENGTHS:
            for ratio in SUMMARY_GM_ID:
                try:
                    point = lookup(kind, length, ratio, vds, corner, temp)
                except ValueError:
                    lines.append(f"| {length:g} | {ratio} | n/a | n/a | n/a | n/a | n/a |")
                    continue
                lines.append(
                    f"| {length:g} | {ratio} | {point['id_per_w'] * 1e6:.3g} | {point['vgs']:.3f} "
                    f"| {point['vdsat']:.3f} | {point['gm_gds']:.1f} | {point['ft'] / 1e9:.2f} |"
                )
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build gm/ID tables of the SG13G2 low-voltage MOS devices.")
    parser.add_argument("--corner", default="tt", help="MOS corner: tt, ss or ff")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C")
    parser.add_argument("--summary", type=Path, help="markdown summary to write")
    arguments = parser.parse_args(argv)

    corner = check_corner(arguments.corner)
    for path in build_tables(corner, arguments.temp):
        print(path)

    text = summary(corner, arguments.temp)
    if arguments.summary is None:
        print(text, end="")
    else:
        arguments.summary.parent.mkdir(parents=True, exist_ok=True)
        arguments.summary.write_text(text)
        print(f"wrote {arguments.summary}")


if __name__ == "__main__":
    main()

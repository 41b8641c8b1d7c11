import argparse
import sys
from pathlib import Path

from beige import crossings, optable
from tests.test_dacs import BIAS_CODES, RUN_FOLDER, current_errors, ibias_nominal, reference_points, vds_gaps, worst_point

SHIFTS = (-0.1, 0.0, 0.1)


def cell(row, scale, digits):
    code, leg, value = row
    return f"{scale * value:+.{digits}f} ({leg}, {code})"


def span(points, name):
    low, high = (f"{limit(point[name] for point in points):.3f}" for limit in (min, max))
    return low if low == high else f"{low} to {high}"


def level_row(corner, points):
    level = [point for point in points if point["shift"] == 0.0]
    return (f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {corner.get('res', 'typ')} | "
            f"{span(level, 'vbp_level')} | {span(level, 'iofs_level')} | {span(level, 'iref_v')} | "
            f"{span(level, 'ref_vgs')} | {span(level, 'ref_vds')} |")


def judgement_row(corner, points):
    level = [point for point in points if point["shift"] == 0.0]
    gap, error = (worst_point(level, measure) for measure in (vds_gaps, current_errors))
    wide_gap, wide_error = (worst_point(points, measure) for measure in (vds_gaps, current_errors))
    return (f"| {corner['name']} | {cell(gap, 1e3, 1)} | {cell(error, 100, 2)} | "
            f"{cell(wide_gap, 1e3, 1)} | {cell(wide_error, 100, 2)} |")


def kick_row(corner, points):
    largest = {name: max(point[name] for point in points) for name in ("kick_v", "pull_a", "push_a")}
    sense = max((point["sense_a"] / point["ref_a"] - 1 for point in points), key=abs)
    return (f"| {corner['name']} | {1e3 * largest['kick_v']:.3f} | {1e9 * largest['pull_a']:.3f} | "
            f"{1e9 * largest['push_a']:.3f} | {100 * sense:+.3f} |")


def table_corners():
    """The table's corners and crossings, then the crossings of make crossings that it does not hold already."""
    found = [(corner, optable.die_arguments(corner["name"])) for corner in optable.corners()]
    names = {corner["name"] for corner, _ in found}
    for name, process, vdd, temp, passives in crossings.CROSSINGS:
        if name not in names:
            overrides = {"process": process, "vdd": vdd, "temp": temp, "res": passives, "cap": passives}
            found.append((dict(overrides, name=name), ("tt", overrides)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tests.bias_dac_table")
    parser.add_argument("--netlist", default=str(Path(__file__).resolve().parents[1] / "netlist"),
                        help="folder of the block netlists")
    parser.add_argument("--corners", help="some corners or crossings, with commas between them, in place of all")
    args = parser.parse_args(argv)
    corners = table_corners()
    if args.corners:
        wanted = args.corners.split(",")
        corners = [(corner, arguments) for corner, arguments in corners if corner["name"] in wanted]
        if len(corners) != len(wanted):
            raise SystemExit(f"unknown corner among {args.corners}")

    results = []
    for corner, (name, overrides) in corners:
        points = reference_points(name, overrides, list(BIAS_CODES), SHIFTS, RUN_FOLDER / "table" / corner["name"],
                                  args.netlist)
        results.append((corner, points))
        if corner["name"] == "tt":
            code_8 = next(point for point in points if point["code"] == 8 and point["shift"] == 0.0)
            typical = (code_8["ibias"], code_8["vbp_level"])

    print("| Condition | Process | VDD (V) | Temp (C) | Passives | IBIAS (V) | IOFS (V) | IREF (V) "
          "| Mirror gate (V) | Reference VDS (V) |")
    print("| --- | --- | ---: | ---: | --- | --- | --- | --- | --- | --- |")
    for corner, points in results:
        print(level_row(corner, points))
    print("\n| Condition | Largest VDS gap (mV) | Largest current error (%) | Largest VDS gap, +-0.1 V (mV) "
          "| Largest current error, +-0.1 V (%) |")
    print("| --- | --- | --- | --- | --- |")
    for corner, points in results:
        print(judgement_row(corner, points))
    print("\n| Condition | kick (mV) | Drawn from VM (nA) | Fed into IREF (nA) | Sense sink against a reference element (%) |")
    print("| --- | ---: | ---: | ---: | ---: |")
    for corner, points in results:
        print(kick_row(corner, points))
    if any(corner["name"] == "tt" for corner, _ in corners):
        current, level = typical
        print(f"\ntt, code 8, IBIAS at {level:.3f} V: {current * 1e6:.3f} uA, "
              f"{100 * (current / ibias_nominal(8) - 1):+.2f}% from {ibias_nominal(8) * 1e6:.3f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import json
import shlex
import sys
from pathlib import Path

from beige import measure, sheet
from beige import model as beige_model
from beige.curves import plot_core, plot_loops, plot_model
from beige.die import EXTRACTED, ROOT
from beige.modelsweep import (collect_model, measure_model, model_section, model_tasks, print_comparison,
                              read_transistor_points)
from beige.ngspice import SpiceError
from beige.runs import (CORNERS, LOOP_CORNERS, MODEL_FOLDER, RUN_FOLDER, SIGNOFF_FOLDER, DatasheetError, collect_core,
                        collect_loops, core_tasks, inside_project, loop_tasks, measure_core, read_json, relative,
                        run_tasks)
from beige.tables import core_section, loops_section, signoff_section, signoff_thd

DATASHEET = ROOT / "doc" / "datasheet.md"
FREQUENCY_RECORDS = ROOT / "doc" / "records" / "thd_frequency.json"


# the tables file

def demoted(lines):
    return [f"#{line}" if line.startswith("##") else line for line in lines]


def write_tables(signoff_folder, command):
    inside_project(signoff_folder)
    curves = []
    for section in (model_section(read_json(RUN_FOLDER / "thd.json")), core_section(read_json(RUN_FOLDER / "ac.json")),
                    loops_section(read_json(RUN_FOLDER / "loops.json"))):
        curves += demoted(section) + [""]
    results = demoted(signoff_section(signoff_folder, command)[2:])
    sections = {
        "codes": sheet.codes_section(MODEL_FOLDER / "tt" / "model_record.json"),
        "results": "\n".join(results) + "\n",
        "pending": sheet.pending_section(ROOT / "signoff" / "pending"),
        "curves": "\n".join(curves[:-1]) + "\n",
        "model": sheet.model_section(MODEL_FOLDER) + "\n" + sheet.usage_section(),
        "comparison": sheet.comparison_section(relative(Path(signoff_folder) / "beige_driver")),
    }
    sheet.fill(DATASHEET, sections)
    print(f"{relative(DATASHEET)}: written", flush=True)


def write_signoff_tables(signoff_folder, command):
    """The sign-off results, the open items and the comparison alone, without the model's records."""
    inside_project(signoff_folder)
    sheet.fill(DATASHEET, {
        "results": "\n".join(demoted(signoff_section(signoff_folder, command)[2:])) + "\n",
        "pending": sheet.pending_section(ROOT / "signoff" / "pending"),
        "comparison": sheet.comparison_section(relative(Path(signoff_folder) / "beige_driver")),
    })
    print(f"{relative(DATASHEET)}: sign-off sections written", flush=True)


# command line

def parse_records(values):
    records = {}
    for value in values:
        corner, equals, path = value.partition("=")
        if not equals or corner not in CORNERS:
            raise DatasheetError(f"--record takes CORNER=PATH, got {value!r}")
        records[corner] = Path(path)
    return records


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m beige.datasheet")
    # no choices here: Python 3.11's argparse checks an empty list against them and refuses it
    parser.add_argument("parts", nargs="*", metavar="PART",
                        help="thd, ac, loops, tables, signoff, compare or all; all, the default, is every one of them "
                             "but signoff, which writes the sign-off sections of tables alone, and compare, which "
                             "prints the model's sweeps in build/datasheet/thd beside the transistor records")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    parser.add_argument("--model-corners", default=",".join(CORNERS),
                        help="corners of the model sweeps, with commas between them")
    parser.add_argument("--record", action="append", default=[], metavar="CORNER=PATH",
                        help="model record of one corner in place of build/model/CORNER/model_record.json")
    parser.add_argument("--signoff", default=str(SIGNOFF_FOLDER), help="folder of the sign-off runs")
    parser.add_argument("--frequency-records", default=str(FREQUENCY_RECORDS),
                        help="transistor THD over frequency, as make thd-frequency writes it")
    parser.add_argument("--measure", choices=["model", "ac"], help=argparse.SUPPRESS)
    parser.add_argument("--corner", help=argparse.SUPPRESS)
    parser.add_argument("--folder", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    unknown = sorted(set(args.parts) - {"thd", "ac", "loops", "tables", "signoff", "compare", "all"})
    if unknown:
        parser.error(f"not a part of the datasheet: {', '.join(unknown)}")
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")
    unknown = [corner for corner in args.model_corners.split(",") if corner not in CORNERS]
    if unknown:
        parser.error(f"not a corner: {', '.join(unknown)}")
    args.parts = args.parts or ["all"]
    return args


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = parse_arguments(argv)

    try:
        if args.measure == "model":
            measure_model(args.corner, parse_records([f"{args.corner}={args.record[0]}"])[args.corner], args.folder)
            return 0
        if args.measure == "ac":
            measure_core(args.corner, args.folder)
            return 0
    except (DatasheetError, SpiceError, measure.MeasureError) as error:
        print(f"error: {args.measure} at {args.corner}: {error}", file=sys.stderr)
        return 1

    model_corners = args.model_corners.split(",")
    if args.parts == ["compare"]:
        try:
            print_comparison(model_corners, args.frequency_records)
        except (DatasheetError, measure.MeasureError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    if "compare" in args.parts:
        print("error: compare runs alone", file=sys.stderr)
        return 1
    command = shlex.join(["build/venv/bin/python", "-m", "beige.datasheet", *argv])
    parts = {"thd", "ac", "loops"} & set(args.parts) if "all" not in args.parts else {"thd", "ac", "loops"}

    try:
        records = parse_records(args.record)
        if {"signoff", "tables", "all"} & set(args.parts):
            inside_project(args.signoff)
        tasks = []
        if "thd" in parts:
            tasks += model_tasks(model_corners, records)
        if "ac" in parts:
            tasks += core_tasks(CORNERS)
        if "loops" in parts:
            tasks += loop_tasks(LOOP_CORNERS)
        # every record is read before any simulation starts
        transistor = signoff = None
        if "thd" in parts:
            transistor = read_transistor_points(args.frequency_records, model_corners)
            signoff = signoff_thd(args.signoff, model_corners)
        for corner in model_corners if "thd" in parts else ():
            beige_model.read_record(records.get(corner, MODEL_FOLDER / corner / "model_record.json"))
        if "ac" in parts and not (EXTRACTED / "csf_core.spice").is_file():
            raise DatasheetError("build/merged/csf_core.spice is missing, run make extract first")
    except (DatasheetError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # a part that fails must not leave the figures of an earlier run for the tables
    RUN_FOLDER.mkdir(parents=True, exist_ok=True)
    for part in parts:
        (RUN_FOLDER / f"{part}.json").unlink(missing_ok=True)
    results, failures, seconds = run_tasks(tasks, args.jobs)

    def collect_thd(results, corners, command):
        return collect_model(results, corners, command, transistor, signoff)

    steps = (("thd", model_corners, collect_thd, plot_model), ("ac", CORNERS, collect_core, plot_core),
             ("loops", LOOP_CORNERS, collect_loops, plot_loops))
    for part, corners, collect, plot in steps:
        if part not in parts or any(task.part == part and task.name in failures for task in tasks):
            continue
        try:
            data = collect(results, corners, command)
            data["minutes"] = {task.name: round(seconds[task.name] / 60, 2) for task in tasks if task.part == part}
            (RUN_FOLDER / f"{part}.json").write_text(json.dumps(data, indent=1) + "\n")
            plot(data)
        except DatasheetError as error:
            failures[part] = str(error)
    if failures:
        for name, reason in failures.items():
            print(f"error: {name}: {reason}", file=sys.stderr)
        return 1

    if "signoff" in args.parts and not {"tables", "all"} & set(args.parts):
        try:
            write_signoff_tables(args.signoff, command)
        except (DatasheetError, measure.MeasureError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    if {"tables", "all"} & set(args.parts):
        try:
            write_tables(args.signoff, command)
        except (DatasheetError, measure.MeasureError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

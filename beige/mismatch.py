import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from beige import measure, spicerun
from beige.die import CONFIGURATIONS

BENCH = "offset"
ROW = "offset"
# figure printed by the offset bench, and the condition it stands for
FIGURES = {
    "untrimmed_mv": "27 C, before trim",
    "offset_m40c_mv": "-40 C",
    "offset_27c_mv": "27 C",
    "offset_125c_mv": "125 C",
}


class RecordError(RuntimeError):
    pass


def offset_limit():
    for row in tomllib.loads(CONFIGURATIONS[0].read_text()).get("spec", []):
        if row["name"] == ROW:
            return float(row["max"])
    raise RecordError(f"the limits file has no row {ROW}")


# sample records

def sample_folder(folder, corner, sample):
    # signoff names a run folder after its point, "tt sample 3"
    return Path(folder) / "spec" / BENCH / f"{corner}_sample_{sample}"


def read_sample(folder, corner, sample):
    place = sample_folder(folder, corner, sample)
    header, log = place / "header.spice", place / "command.log"
    for path in (header, log):
        if not path.is_file():
            raise RecordError(f"sample {sample}: {path} is missing")

    # signoff draws sample N with seed N, from the mismatch sections of the models
    text = header.read_text()
    if not re.search(rf"^\.option seed={sample}\b", text, re.MULTILINE) or "_mismatch" not in text:
        raise RecordError(f"sample {sample}: {header} is not a mismatch run with seed {sample}")

    text = log.read_text()
    failed = next((line for line in text.splitlines()
                   if line.lower().startswith(("error", "traceback"))), None)
    if failed is not None:
        raise RecordError(f"sample {sample}: {log} reports {failed.strip()!r}")
    try:
        values = spicerun.figures(text, FIGURES)
    except RuntimeError as error:
        raise RecordError(f"sample {sample}: {log}: {error}") from error
    return {name: values[name] for name in FIGURES}


def collect(folder, samples, corner="tt"):
    if samples < 2:
        raise RecordError("a sigma needs 2 samples or more")
    return [read_sample(folder, corner, sample) for sample in range(1, samples + 1)]


# statistics

def sigma(values):
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise RecordError(f"a sigma needs 2 finite values or more, got {values!r}")
    return statistics.stdev(values)


def count_over(values, limit):
    return sum(1 for value in values if abs(value) > limit)


def largest(values):
    """Return (index, value) of the entry farthest from zero, with its sign."""
    index, _ = measure.worst([abs(value) for value in values], "max")
    return index, values[index]


def summarize(records, limit):
    rows = []
    for name, condition in FIGURES.items():
        values = [record[name] for record in records]
        index, value = largest(values)
        rows.append({"figure": name, "condition": condition, "mean": statistics.fmean(values),
                     "sigma": sigma(values), "over": count_over(values, limit), "worst": value, "sample": index + 1})
    return rows


def report(rows, samples, corner, limit):
    lines = [
        "# Offset mismatch",
        "",
        f"Offset bench on {samples} mismatch samples at {corner} (seeds 1 to {samples}), each trimmed at 27 C "
        f"and then measured at every temperature. A sample counts as over when its offset exceeds {limit:g} mV.",
        "",
        f"| Condition | Mean (mV) | Sigma (mV) | Over {limit:g} mV | Worst (mV) | Worst sample |",
        "| --- | ---: | ---: | ---: | ---: | ---: |",
    ]
    for row in rows:
        lines.append(f"| {row['condition']} | {row['mean']:.3f} | {row['sigma']:.3f} | {row['over']} | "
                     f"{row['worst']:.3f} | {row['sample']} |")
    return "\n".join(lines) + "\n"


def figures(rows, samples):
    lines = [f"samples = {samples}"]
    for row in rows:
        stem = row["figure"].removesuffix("_mv").removeprefix("offset_")
        lines.append(f"{stem}_sigma_mv = {row['sigma']:.4f}")
        lines.append(f"{stem}_over = {row['over']}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m beige.mismatch")
    parser.add_argument("folder", help="output folder of signoff sim ... offset --samples N")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--summary", help="markdown file for the table")
    args = parser.parse_args(argv)
    try:
        limit = offset_limit()
        rows = summarize(collect(args.folder, args.samples, args.corner), limit)
    except (RecordError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = report(rows, args.samples, args.corner, limit)
    sys.stdout.write(figures(rows, args.samples) + "\n" + text)
    if args.summary:
        Path(args.summary).parent.mkdir(parents=True, exist_ok=True)
        Path(args.summary).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

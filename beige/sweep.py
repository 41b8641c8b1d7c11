import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from beige import spicerun
from beige.die import CLOCK, ROOT, SAMPLES

BINS = (5, 25, 45, 65, 91, 127)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "sf_hot")
LIMIT_DBC = -56.0
RUN_FOLDER = ROOT / "build" / "thd_frequency"


class SweepError(RuntimeError):
    pass


def frequency(tone_bin):
    return tone_bin / (SAMPLES * CLOCK)


def crossing(points, limit=LIMIT_DBC):
    """Frequency where THD first rises above the limit, linear in dB between neighbouring tones.

    points are (frequency, thd_dbc) pairs in any order. None means that THD stays at or under the limit
    over the whole sweep; a sweep that starts above the limit crosses at its lowest frequency.
    """
    if len(points) < 2:
        raise SweepError(f"a crossing needs at least two tones, got {len(points)}")
    ordered = sorted(points)
    frequencies = [f for f, _ in ordered]
    if len(set(frequencies)) != len(frequencies):
        raise SweepError("two records share one tone frequency")
    for f, value in ordered:
        if not (isinstance(value, (int, float)) and value == value and abs(value) != float("inf")):
            raise SweepError(f"THD at {f:.4g} Hz is not a number: {value!r}")
    if ordered[0][1] > limit:
        return ordered[0][0]
    for (f0, v0), (f1, v1) in zip(ordered, ordered[1:]):
        if v1 > limit:
            return f0 + (limit - v0) * (f1 - f0) / (v1 - v0)
    return None


def run_one(corner, tone_bin, folder, extracted=True):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "beige.bench", "thd", "--corner", corner, "--tone-bin", str(tone_bin),
               "--folder", str(folder)] + (["--extracted"] if extracted else [])
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"thd at {corner}, bin {tone_bin} failed:\n{result.stderr.strip()}")
    try:
        values = spicerun.figures(result.stdout, ["thd_dbc", "x_thd_dbc", "bias_code"])
    except RuntimeError as error:
        raise SweepError(f"thd at {corner}, bin {tone_bin}: {error}") from error
    return {"corner": corner, "bin": tone_bin, "frequency_hz": frequency(tone_bin),
            "thd_dbc": values["thd_dbc"], "x_thd_dbc": values["x_thd_dbc"], "bias_code": int(values["bias_code"])}


def read_records(path):
    try:
        records = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SweepError(f"cannot read {path}: {error}") from error
    if isinstance(records, dict):
        records = records.get("records")
    if not isinstance(records, list) or not records:
        raise SweepError(f"{path} holds no records")
    for record in records:
        if not isinstance(record, dict) or not {"corner", "bin", "thd_dbc"} <= set(record):
            raise SweepError(f"{path}: garbled record {record!r}")
    return records


def table(records, bins=BINS, limit=LIMIT_DBC):
    corners = list(dict.fromkeys(record["corner"] for record in records))
    found = {(record["corner"], record["bin"]): record for record in records}
    head = "| Corner | Bias code | " + " | ".join(f"{frequency(b) / 1e6:.1f} MHz" for b in bins) + \
        f" | Crosses {limit:g} dBc |"
    lines = [head, "| --- | ---: |" + " ---: |" * (len(bins) + 1)]
    for corner in corners:
        missing = [b for b in bins if (corner, b) not in found]
        if missing:
            raise SweepError(f"{corner} has no record at bins {missing}")
        row = [found[(corner, b)] for b in bins]
        point = crossing([(r["frequency_hz"] if "frequency_hz" in r else frequency(r["bin"]), r["thd_dbc"])
                          for r in row], limit)
        where = f"above {frequency(bins[-1]) / 1e6:.0f} MHz" if point is None else f"{point / 1e6:.0f} MHz"
        codes = sorted({r.get("bias_code") for r in row})
        lines.append(f"| {corner} | {', '.join(str(c) for c in codes)} | " +
                     " | ".join(f"{r['thd_dbc']:.2f}" for r in row) + f" | {where} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m beige.sweep")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--bins", type=int, nargs="+", default=list(BINS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--schematic", action="store_true", help="the schematic core in place of the extracted one")
    parser.add_argument("--folder", default=str(RUN_FOLDER))
    parser.add_argument("--record", help="also write the records here, with the command that made them")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    grid = [(corner, b) for corner in args.corners for b in args.bins]
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            records = list(pool.map(lambda point: run_one(*point, folder / f"{point[0]}_bin{point[1]}",
                                                          not args.schematic), grid))
        (folder / "records.json").write_text(json.dumps(records, indent=1))
        text = table(read_records(folder / "records.json"), args.bins)
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (folder / "summary.md").write_text(text)
    if args.record:
        core = "schematic" if args.schematic else "merged extracted core"
        command = "python3 -m beige.sweep " + " ".join(argv if argv is not None else sys.argv[1:])
        Path(args.record).write_text(json.dumps({"generated_by": command, "core": core, "records": records},
                                                indent=1) + "\n")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

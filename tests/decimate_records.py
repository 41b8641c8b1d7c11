import argparse
import sys
from pathlib import Path

import numpy as np


def decimate(source, target, every):
    """Every Nth row of a wrdata record and its last one, so that a test case stays small."""
    data = np.loadtxt(source, ndmin=2)
    rows = sorted(set(range(0, data.shape[0], every)) | {data.shape[0] - 1})
    np.savetxt(target, data[rows], fmt="%.8e")
    return len(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tests.decimate_records")
    parser.add_argument("source", help="run folder of one bench at one corner")
    parser.add_argument("target", help="folder under tests/cases")
    parser.add_argument("--every", type=int, default=10)
    args = parser.parse_args(argv)
    records = sorted(Path(args.source).glob("*.dat"))
    if not records or args.every < 1:
        raise SystemExit(f"no records in {args.source}, or a step under 1")
    target = Path(args.target)
    target.mkdir(parents=True, exist_ok=True)
    for record in records:
        print(f"{record.name}: {decimate(record, target / record.name, args.every)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())

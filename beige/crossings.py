import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = "signoff/beige_driver.toml"

# conditions inside the specified range that the sign-off corners do not reach; the slow corner at 1.32 V and
# -40 C is run with both passive corners, because bcs gives the smallest xcomp, and ff and fs at 125 C and
# 1.32 V, where start-up is slowest, with both
CROSSINGS = (
    ("ss_cold_high", "ss", 1.32, -40, "wcs"),
    ("ss_cold_high_bcs", "ss", 1.32, -40, "bcs"),
    ("ff_hot", "ff", 1.14, 125, "bcs"),
    ("fs_cold", "fs", 1.14, -40, "wcs"),
    ("fs_hot", "fs", 1.14, 125, "wcs"),
    ("ff_hot_high", "ff", 1.32, 125, "wcs"),
    ("ff_hot_high_bcs", "ff", 1.32, 125, "bcs"),
    ("fs_hot_high", "fs", 1.32, 125, "wcs"),
    ("fs_hot_high_bcs", "fs", 1.32, 125, "bcs"),
)


def configuration():
    """A configuration that includes the sign-off one and adds each crossing as a corner."""
    lines = [f'include = "{CONFIGURATION}"']
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        lines += [f'{kind} = "{passives}"' for kind in ("res", "cap", "hbt")]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m beige.crossings")
    parser.add_argument("output", help="configuration to write, under build/")
    parser.add_argument("--names", action="store_true", help="print the crossings' names, with commas between them")
    args = parser.parse_args(argv)
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(configuration())
    if args.names:
        print(",".join(name for name, *_ in CROSSINGS))
    return 0


if __name__ == "__main__":
    sys.exit(main())

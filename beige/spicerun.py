import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PDK = "ihp-sg13g2"

CORNER_LIBRARIES = {
    "tt": ("mos_tt", "res_typ", "cap_typ"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs"),
}

FAILURE_MARKERS = (
    "simulation interrupted",
    "no such vector",
    "doanalyses",
    "is not available",
)
ERROR_LINE = re.compile(r"^\s*(\*+\s*)?error\b", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_lines(corner):
    if corner not in CORNER_LIBRARIES:
        raise ValueError(f"unknown corner {corner!r}")
    models = pdk_root() / PDK / "libs.tech" / "ngspice" / "models"
    mos, res, cap = CORNER_LIBRARIES[corner]
    return [
        f".lib {models / 'cornerMOSlv.lib'} {mos}",
        f".lib {models / 'cornerRES.lib'} {res}",
        f".lib {models / 'cornerCAP.lib'} {cap}",
    ]


def write_spiceinit(folder):
    source = pdk_root() / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    target = folder / ".spiceinit"
    shutil.copyfile(source, target)
    with open(target, "a") as stream:
        stream.write("\nset num_threads=1\n")


def check_output(text, returncode):
    if returncode != 0:
        raise RuntimeError(f"ngspice exited with {returncode}\n{text}")
    for line in text.splitlines():
        lowered = line.lower()
        if ERROR_LINE.match(line) or any(marker in lowered for marker in FAILURE_MARKERS):
            raise RuntimeError(f"ngspice reported: {line.strip()}\n{text}")


def run_deck(body, folder, corner="tt", temp=27, vdd=1.2, includes=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    lines = ["* beige-driver deck"]
    lines += model_lines(corner)
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines.append(body.rstrip())
    if not re.search(r"^\s*\.end\s*$", body, re.IGNORECASE | re.MULTILINE):
        lines.append(".end")
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")

    return execute(deck, folder)


def execute(deck, folder):
    # ngspice runs once, so a failed simulation is reported and never retried
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the PATH")
    environment = dict(os.environ, PDK=PDK, PDK_ROOT=str(pdk_root()))
    result = subprocess.run(
        ["ngspice", "-b", str(Path(deck).resolve())],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
        stdin=subprocess.DEVNULL,
    )
    check_output(result.stdout + "\n" + result.stderr, result.returncode)
    return result.stdout


def figures(stdout, names=()):
    values = {}
    garbled = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if math.isfinite(value):
            values[name] = value
            garbled.pop(name, None)
        else:
            garbled[name] = text
            values.pop(name, None)

    for name in names:
        if name in garbled:
            raise RuntimeError(f"figure {name} is not a number: {garbled[name]!r}")
        if name not in values:
            raise RuntimeError(f"figure {name} missing from the simulator output")
    return values


# numbers and records of the project's own measuring runs

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text, units=False):
    """A SPICE number with its scale factor; with units, trailing letters after it are ignored as SPICE does."""
    pattern = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?" + ("[a-z]*" if units else "")
    found = re.fullmatch(pattern, text.strip().lower())
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


def interpreter():
    """The Python that runs the project, as a command line shows it: relative to the project where it lies inside."""
    path = Path(sys.executable)
    try:
        return str(path.relative_to(Path(__file__).resolve().parent.parent))
    except ValueError:
        return path.name


class RecordError(RuntimeError):
    pass


def read_record(path, label):
    """The JSON record that a measuring run wrote, refused when it is missing or not JSON."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{label} wrote no {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{label}: {path} is not JSON ({error})") from error


def run_measure(arguments, folder, record, label, environment=None):
    """One measuring run of a project module in its own process, then its record; the record of an earlier
    run is removed first, and the process sees no sign-off variables but those given."""
    Path(record).unlink(missing_ok=True)
    # a sign-off header in the environment would give every run the same models
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    clean.update(environment or {})
    result = subprocess.run([sys.executable, "-m", *arguments], cwd=Path(__file__).resolve().parent.parent,
                            env=clean, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-20:])
        raise RecordError(f"{label} exited with {result.returncode}, see {Path(folder) / 'ngspice.log'}\n{tail}")
    return read_record(record, label)

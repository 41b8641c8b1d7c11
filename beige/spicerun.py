import math
import os
import re
import shutil
import subprocess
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

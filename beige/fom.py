import argparse
import math
import sys
from pathlib import Path

from beige.measure import MeasureError

# An Energy-Efficient Wideband Input-Buffer for High-Speed CMOS ADCs, Table 1, proposed buffer
# (1.2 V 130 nm CMOS, simulated): current, bandwidth at 1 pF, input tone, THD from HD2 and HD3, SNDR, FOM-W
REFERENCE = {"current_ma": 5.5, "bw_ghz": 2.2, "tone_mhz": 109, "hd2_db": -97, "hd3_db": -69, "sndr_db": 60,
             "fom_fj": 1.83}


def walden_fj(power_w, sndr_db, bw_hz):
    """FOM-W = power / (2^((SNDR - 1.76) / 6.02) * 2 * BW), in fJ (equation 2 of the reference paper)."""
    for name, value in (("power", power_w), ("bandwidth", bw_hz)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be a positive number, not {value!r}")
    if not math.isfinite(sndr_db):
        raise MeasureError(f"SNDR {sndr_db!r} is not a number")
    return power_w / (2 ** ((sndr_db - 1.76) / 6.02) * 2 * bw_hz) * 1e15


def sndr_db(sinad_db, amplitude_v, noise_vrms):
    """SNDR of a tone of peak amplitude_v whose transient SINAD holds distortion only, plus .noise rms noise."""
    if not (amplitude_v > 0 and noise_vrms >= 0 and math.isfinite(sinad_db)):
        raise MeasureError(f"SNDR needs a positive amplitude and noise, not {amplitude_v!r} and {noise_vrms!r}")
    signal = amplitude_v ** 2 / 2
    distortion = signal / 10 ** (sinad_db / 10)
    return 10 * math.log10(signal / (distortion + noise_vrms ** 2))


def harmonics_thd_db(*harmonics_db):
    return 10 * math.log10(sum(10 ** (level / 10) for level in harmonics_db))


def parse_figures(text, names):
    """Values of the "name = number" lines for every name, failing on a missing, garbled or contradicted one."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{name} is not a number in {line.strip()!r}") from None
        if not math.isfinite(number):
            raise MeasureError(f"{name} is not finite in {line.strip()!r}")
        if found.get(name, number) != number:
            raise MeasureError(f"{name} is printed twice, as {found[name]} and {number}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no line for {', '.join(missing)}")
    return found


def figures(path, names):
    """The named figures printed by one bench run, from its log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"bench log {path} is missing")
    try:
        return parse_figures(path.read_text(), names)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def comparison(run, corner="tt"):
    """This buffer's row beside the reference's, from one sign-off run folder (build/signoff/NAME)."""
    spec = Path(run) / "spec"
    thd = figures(spec / "thd" / corner / "command.log",
                  ("thd_dbc", "sinad_db", "power_mw", "output_amplitude_v"))
    ac = figures(spec / "ac" / corner / "command.log", ("bw_ghz",))
    noise = figures(spec / "noise" / corner / "command.log", ("out_uvrms",))
    sndr = sndr_db(thd["sinad_db"], thd["output_amplitude_v"], noise["out_uvrms"] * 1e-6)
    fom = walden_fj(thd["power_mw"] * 1e-3, sndr, ac["bw_ghz"] * 1e9)
    return {"power_mw": thd["power_mw"], "bw_ghz": ac["bw_ghz"], "thd_dbc": thd["thd_dbc"],
            "sinad_db": thd["sinad_db"], "noise_uvrms": noise["out_uvrms"], "sndr_db": sndr, "fom_fj": fom}


def table(run, corner="tt"):
    ours = comparison(run, corner)
    reference = REFERENCE
    reference_power = reference["current_ma"] * 1.2
    reference_fom = walden_fj(reference_power * 1e-3, reference["sndr_db"], reference["bw_ghz"] * 1e9)
    rows = [
        ("Process", "130 nm CMOS, 1.2 V", "IHP SG13G2 sg13_lv, 1.2 V"),
        ("Input tone (MHz)", f"{reference['tone_mhz']}", "97.65625"),
        ("Bandwidth at 1 pF (GHz)", f"{reference['bw_ghz']}", f"{ours['bw_ghz']:.2f}"),
        ("THD (dBc)", f"{harmonics_thd_db(reference['hd2_db'], reference['hd3_db']):.1f} (HD2 and HD3)",
         f"{ours['thd_dbc']:.1f} (harmonics 2 to 5)"),
        ("SNDR (dB)", f"{reference['sndr_db']} (transient noise)",
         f"{ours['sndr_db']:.1f} (SINAD {ours['sinad_db']:.1f} with {ours['noise_uvrms']:.0f} uVrms .noise)"),
        ("Power (mW)", f"{reference_power:.2f}", f"{ours['power_mw']:.2f}"),
        ("FOM-W (fJ)", f"{reference['fom_fj']} (recomputed {reference_fom:.2f})", f"{ours['fom_fj']:.2f}"),
    ]
    lines = ["| Figure | Reference buffer (Table 1) | beige-driver |", "|---|---|---|"]
    lines += [f"| {name} | {theirs} | {mine} |" for name, theirs, mine in rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m beige.fom")
    parser.add_argument("run", help="a sign-off run folder, such as build/signoff/beige_driver")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(table(args.run, args.corner))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from beige import measure

STAB_CASES = [(code, switch) for code in (0, 15) for switch in (1, 0)]
BIAS_STAB_CASES = [(source, code) for code in (0, 15) for source in ("ideal", "mirror0", "mirror3", "mirror10")]


def read_columns(path, count):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"{path.name} is garbled: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != count:
        raise measure.MeasureError(f"{path.name} holds {data.shape} values, expected {count} columns")
    return data


def complex_traces(path, vectors):
    # wrdata writes scale, real and imaginary part for every vector
    data = read_columns(path, 3 * vectors)
    freq = data[:, 0]
    for index in range(1, vectors):
        if not np.allclose(data[:, 3 * index], freq):
            raise measure.MeasureError(f"{Path(path).name} has scales that disagree")
    return freq, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(vectors)]


def double_injection_margins(stem):
    freq, (return_side, forward_side) = complex_traces(f"{stem}_voltage.dat", 2)
    freq_i, (series_current,) = complex_traces(f"{stem}_current.dat", 1)
    if freq.size != freq_i.size or not np.allclose(freq, freq_i):
        raise measure.MeasureError(f"{stem.name}: voltage and current runs differ in frequency")

    # the series source points from the mirror gates to the diode side and the current source feeds the gates
    voltage_ratio = -return_side / forward_side
    current_ratio = series_current / (1.0 - series_current)
    loop_gain = measure.loop_gain_double_injection(voltage_ratio, current_ratio)
    return measure.loop_margins(freq, loop_gain)


def stab_case(folder, code, switch):
    return double_injection_margins(Path(folder) / f"stab_code{code}_switch{switch}")


def bias_stab_case(folder, source, code):
    return double_injection_margins(Path(folder) / f"bias_stab_{source}_code{code}")


def print_margins(cases, unity_unit, unity_scale):
    """Margins of each labelled case and the worst of them, as the stability rows read them."""
    phase, gain = [], []
    for label, (pm, gm, unity, _) in cases:
        print(f"pm_{label}_deg = {pm:.3f}")
        print(f"gm_{label}_db = {gm:.3f}")
        print(f"unity_{label}_{unity_unit} = {unity / unity_scale:.4f}")
        phase.append(pm)
        gain.append(gm)
    print(f"pm_deg = {measure.worst(phase, 'min')[1]:.3f}")
    print(f"gm_db = {measure.worst(gain, 'min')[1]:.3f}")


def stab(folder):
    print_margins([(f"code{code}_{'on' if switch else 'off'}", stab_case(folder, code, switch))
                   for code, switch in STAB_CASES], "ghz", 1e9)


def bias_stab(folder):
    print_margins([(f"{source}_code{code}", bias_stab_case(folder, source, code))
                   for source, code in BIAS_STAB_CASES], "mhz", 1e6)


def startup(folder, ramp_end=1e-6, step_time=8e-6, tail=1e-6):
    data = read_columns(Path(folder) / "startup.dat", 8)
    time = data[:, 0]
    for index in (2, 4, 6):
        if not np.allclose(data[:, index], time):
            raise measure.MeasureError("startup.dat has scales that disagree")
    if not time[0] < ramp_end < step_time < time[-1] - tail:
        raise measure.MeasureError(f"startup.dat spans {time[0]:.3g} to {time[-1]:.3g} s, too short for the step")

    # supply current with the reference current into the pin, as a reference fed from VDD would draw it
    current = -data[:, 1] + data[:, 3]
    vbp, iref = data[:, 5], data[:, 7]

    # ripple left at the end, printed first so that a limit cycle shows even when nothing settles
    end = time >= time[-1] - tail
    print(f"vbp_ripple_mv = {np.ptp(vbp[end]) * 1e3:.4f}")
    print(f"iref_ripple_mv = {np.ptp(iref[end]) * 1e3:.4f}")

    # start-up, up to the reference step
    before = time <= step_time
    settle = measure.settle_time(time[before], current[before], ramp_end, tolerance=0.02)
    print(f"settle_us = {settle * 1e6:.4f}")
    span = time[before][-1] - time[0]
    late = before & (time >= time[before][-1] - 0.02 * span)
    print(f"idd_ma = {np.mean(current[late]) * 1e3:.4f}")

    # reference and core bias, each within 2% of its level before the step
    iref_settle = measure.settle_time(time[before], iref[before], ramp_end, tolerance=0.02)
    print(f"iref_settle_us = {iref_settle * 1e6:.4f}")
    vbp_settle = measure.settle_time(time[before], vbp[before], ramp_end, tolerance=0.02)
    print(f"vbp_settle_us = {vbp_settle * 1e6:.4f}")

    # reference step, VBP within a tenth of its step
    after = time >= step_time
    start = np.interp(step_time, time, vbp)
    moved = vbp[after] - start
    step_settle = measure.settle_time(time[after], moved, time[after][0], tolerance=0.1)
    final = moved[time[after] >= time[-1] - 0.02 * (time[-1] - step_time)].mean()
    print(f"vbp_step_mv = {final * 1e3:.4f}")
    print(f"step_settle_us = {step_settle * 1e6:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m beige.post")
    parser.add_argument("bench", choices=["stab", "bias_stab", "startup"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        {"stab": stab, "bias_stab": bias_stab, "startup": startup}[args.bench](args.folder)
    except measure.MeasureError as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

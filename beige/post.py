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
    margins = double_injection_margins(Path(folder) / f"bias_stab_{source}_code{code}")
    # the reference loop has two low poles and more above, so its phase crosses -180 deg within the sweep
    if margins[3] is None:
        raise measure.MeasureError(f"bias_stab_{source}_code{code}: the phase never reaches -180 deg within the "
                                   "sweep, so the gain margin is not measured")
    return margins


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


# start-up records: each start's file and the time from which its settling is counted, the end of the supply
# ramp or of the late reference's ramp
STARTS = (
    ("nominal", "startup.dat", 1e-6),
    ("late", "startup_late.dat", 5e-6),
    ("ideal", "startup_ideal.dat", 1e-6),
    ("hot", "startup_hot.dat", 1e-6),
    ("hot_ideal", "startup_hot_ideal.dat", 1e-6),
)
# starts that must reach one operating point, the second against the first
AGREEING = (("late", "nominal"), ("ideal", "nominal"), ("hot_ideal", "hot"))
AGREEMENT = 0.02
STEP_TIME = 8e-6
LEVEL_WINDOW = 0.2e-6
RIPPLE_WINDOW = 1e-6
# a 2% reference step moves the VBP diode by at least 2% of n*Ut, about 0.5 mV at -40 C, and the supply by about 2%
VBP_STEP_MIN = 0.4e-3
SUPPLY_STEP_MIN = 0.01


def startup_record(folder, name):
    data = read_columns(Path(folder) / name, 8)
    time = data[:, 0]
    for index in (2, 4, 6):
        if not np.allclose(data[:, index], time):
            raise measure.MeasureError(f"{name} has scales that disagree")
    # supply current with the reference current into the pin, as a reference fed from VDD would draw it
    return {"time": time, "current": -data[:, 1] + data[:, 3], "vbp": data[:, 5], "iref": data[:, 7]}


def window_mean(record, stop, span):
    time = record["time"]
    inside = (time >= stop - span) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"fewer than two points from {(stop - span) * 1e6:.3g} to {stop * 1e6:.3g} us")
    return {name: measure._average(time[inside], record[name][inside]) for name in ("current", "vbp", "iref")}


def level_time(record):
    """End of a start's settled part: the reference step if the record reaches it, else the record's end."""
    return min(STEP_TIME, record["time"][-1])


def startup(folder):
    records = {start: startup_record(folder, name) for start, name, _ in STARTS}
    nominal = records["nominal"]
    time = nominal["time"]
    if not time[0] < STEP_TIME < time[-1] - RIPPLE_WINDOW:
        raise measure.MeasureError(f"startup.dat spans {time[0]:.3g} to {time[-1]:.3g} s, too short for the step")
    failures = []

    # ripple at the end, printed first so that a limit cycle shows even when nothing settles
    tail = time >= time[-1] - RIPPLE_WINDOW
    ripple = {name: np.ptp(nominal[name][tail]) for name in ("vbp", "iref")}
    print(f"vbp_ripple_mv = {ripple['vbp'] * 1e3:.4f}")
    print(f"iref_ripple_mv = {ripple['iref'] * 1e3:.4f}")

    # settling of each start, each against its own end before the step
    settles = []
    for start, name, ramp_end in STARTS:
        record = records[start]
        before = record["time"] <= level_time(record)
        if not record["time"][0] < ramp_end < level_time(record):
            raise measure.MeasureError(f"{name} ends before its ramp does")
        settle = measure.settle_time(record["time"][before], record["current"][before], ramp_end, tolerance=0.02)
        print(f"settle_{start}_us = {settle * 1e6:.4f}")
        settles.append(settle)
    print(f"settle_us = {max(settles) * 1e6:.4f}")

    before = time <= STEP_TIME
    span = time[before][-1] - time[0]
    late = before & (time >= time[before][-1] - 0.02 * span)
    print(f"idd_ma = {np.mean(nominal['current'][late]) * 1e3:.4f}")
    iref_settle = measure.settle_time(time[before], nominal["iref"][before], STARTS[0][2], tolerance=0.02)
    print(f"iref_settle_us = {iref_settle * 1e6:.4f}")
    vbp_settle = measure.settle_time(time[before], nominal["vbp"][before], STARTS[0][2], tolerance=0.02)
    print(f"vbp_settle_us = {vbp_settle * 1e6:.4f}")

    # every start must reach the nominal operating point, so that a held wrong state shows
    levels = {start: window_mean(record, level_time(record), LEVEL_WINDOW) for start, record in records.items()}
    for start, reference in AGREEING:
        apart = {name: abs(levels[start][name] / levels[reference][name] - 1) for name in ("current", "vbp", "iref")}
        worst_name = max(apart, key=apart.get)
        print(f"{start}_apart_pct = {apart[worst_name] * 100:.4f}")
        if apart[worst_name] > AGREEMENT:
            failures.append(f"the {start} start ends {apart[worst_name] * 100:.2f}% from the {reference} start "
                            f"in {worst_name}, more than {AGREEMENT * 100:.0f}%")

    # reference step, from the level before it to the mean over the ripple window
    after_level = window_mean(nominal, time[-1], RIPPLE_WINDOW)
    steps = {name: after_level[name] - levels["nominal"][name] for name in ("current", "vbp", "iref")}
    print(f"vbp_step_mv = {steps['vbp'] * 1e3:.4f}")
    print(f"iref_step_mv = {steps['iref'] * 1e3:.4f}")
    print(f"idd_step_ma = {steps['current'] * 1e3:.4f}")
    if steps["vbp"] > -VBP_STEP_MIN:
        failures.append(f"VBP moves {steps['vbp'] * 1e3:+.3f} mV at the reference step, where it must fall by at "
                        f"least {VBP_STEP_MIN * 1e3:.1f} mV")
    if steps["current"] < SUPPLY_STEP_MIN * levels["nominal"]["current"]:
        failures.append(f"the supply current moves {steps['current'] * 1e3:+.4f} mA at the reference step, where it "
                        f"must rise by at least {SUPPLY_STEP_MIN * 100:.0f}%")

    # VBP within a tenth of its step, and the ripple read only once the step has settled
    after = time >= STEP_TIME
    moved = nominal["vbp"][after] - np.interp(STEP_TIME, time, nominal["vbp"])
    try:
        step_settle = measure.settle_time(time[after], moved, time[after][0], tolerance=0.1)
    except measure.MeasureError as error:
        failures.append(f"VBP does not settle after the reference step: {error}")
    else:
        print(f"step_settle_us = {step_settle * 1e6:.4f}")
        if STEP_TIME + step_settle > time[-1] - RIPPLE_WINDOW:
            failures.append(f"the step settles {step_settle * 1e6:.3f} us after it, inside the ripple window")
    for name in ("vbp", "iref"):
        if ripple[name] > abs(steps[name]) / 10:
            failures.append(f"{name.upper()} ripples {ripple[name] * 1e3:.4f} mV peak to peak after the step, more "
                            f"than a tenth of its {abs(steps[name]) * 1e3:.4f} mV step")

    if failures:
        raise measure.MeasureError("; ".join(failures))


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

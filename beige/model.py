"""Fits of the beige-driver behavioural model (model/beige_driver.va) to runs of the transistors.

The model is
    x = vin + offset0 + offset_step * offset_code
    u = gain(bias_code) * (x + c2 x^2 + c3 x^3)
    y = u / (1 + s / (w0 q) + s^2 / w0^2)
    e = +-y / 2
    out = vocm + e - drop
    drop = rout i + w + w1 + w2 + w3
    w + trec dw/dt = rrec i
    wk + trec_k dwk/dt = r2_k b^2 + r3_k b^3 + rv_k e b + rvv_k e^2 b    for k = 1, 2, 3
    b = imax tanh(i / imax)
with i the current drawn out of each output pin, e that pin's own signal, w its linear recovery node and w1 to
w3 its nonlinear ones, and each function here finds one part of it from a record of the transistors.

c2, c3 and the output stage's terms follow the bias code: each is fitted at three anchor codes and taken
linearly in the code's bias current between them.
"""

import json
import math
from pathlib import Path

import numpy as np

from beige.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "beige_driver.va"
CODES = 16
OFFSET_CODES = 32
# the fit band ends where the pair no longer follows the response: above it the loops add a zero
FIT_BAND = (1e6, 1e9)
# the output impedance is read over the band of the track phase's charge current; above it the loops peak
OUTPUT_BAND = (10e6, 1e9)
RECOVERY_TIMES = np.geomspace(10e-12, 3e-9, 81)
SCALE = 2 * np.pi * 1e9
REFINEMENTS = 4
PHASE_LIMIT_DEG = 30.0
LINEAR_KEYS = ("rout", "rrec", "trec")
# nonlinear terms of the drop, each through a recovery node of fixed time constant; the nodes span the track
# phase and the loops' tail. No term acts at once, so that no term can fold the pin's voltage against its
# current into a second operating point
TERMS = ("r2", "r3", "rv", "rvv")
NODE_TIMES = (100e-12, 300e-12, 1e-9)
NONLINEAR_KEYS = tuple(f"{term}_{node}" for node in range(1, len(NODE_TIMES) + 1) for term in TERMS)
OUTPUT_KEYS = (*LINEAR_KEYS, "imax", *NONLINEAR_KEYS)
# the nonlinear terms see the current through imax tanh(i / imax), with imax this far above the largest
# current of the fit's runs
CURRENT_MARGIN = 1.5
# the closed-loop fit pulls each coefficient toward zero by this much, in units of its largest column; at 0.1
# the search wandered between steps at tt, and at 0.3 it closes on the transistors within the six steps
RIDGE = 0.3
# terms fitted at the anchor codes; the record keeps the middle anchor's under their own names and the others
# with the anchor's name appended
FOLLOWING_KEYS = ("c2", "c3", *LINEAR_KEYS, *NONLINEAR_KEYS)
ANCHOR_NAMES = ("low", "middle", "high")
ANCHORS = ("low", "high")
ANCHOR_KEYS = tuple(f"{key}_{anchor}" for anchor in ANCHORS for key in FOLLOWING_KEYS)
SCALAR_KEYS = ("vocm", "idd", "riref", "c2", "c3", *OUTPUT_KEYS, "offset0", "offset_step", *ANCHOR_KEYS)
SHORTEST_RECORD = 32
HARMONICS = (2, 3, 5)
# a harmonic is fitted in error relative to itself, but never to less than this much of the fundamental
HARMONIC_FLOOR_DB = -90.0
RECORD_KEYS = ("corner", "bias_code", "offset_code", "anchor_codes", *SCALAR_KEYS, "gain", "f0", "q", "ibias")


def _finite(array, name):
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not a number")
    return array


def _band(freq, values, band, name):
    """The points of a complex sweep inside band, after the sweep itself is checked."""
    freq = _finite(np.asarray(freq, dtype=float), "frequency")
    values = _finite(np.asarray(values, dtype=complex), name)
    if freq.shape != values.shape:
        raise MeasureError(f"{freq.size} frequencies for {values.size} {name} points")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies do not rise")
    keep = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(keep) < 6:
        raise MeasureError(f"{np.count_nonzero(keep)} {name} points in the band, at least 6 needed")
    return freq[keep], values[keep]


def fit_pole_pair(freq, response, band=FIT_BAND):
    """Gain and pole pair (f0 in Hz, q) of a sampled response, fitted over band in relative error.

    Levy's linear fit of gain / (1 + b1 s + b2 s^2), refined by Sanathanan-Koerner reweighting.
    """
    freq, h = _band(freq, response, band, "response")
    s = 2j * np.pi * freq / SCALE
    weight = 1.0 / np.abs(h)
    for _ in range(REFINEMENTS):
        matrix = np.column_stack([np.ones_like(s), -h * s, -h * s * s]) * weight[:, None]
        target = h * weight
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)[0]
        gain, b1, b2 = solution
        if b2 <= 0 or b1 <= 0:
            raise MeasureError(f"fitted denominator 1 + {b1:.3g} s + {b2:.3g} s^2 is not a stable pair")
        denominator = 1 + b1 * s + b2 * s * s
        weight = 1.0 / np.abs(h * denominator)
    w0 = SCALE / math.sqrt(b2)
    q = math.sqrt(b2) / b1
    fitted = gain / denominator
    error = float(np.max(np.abs(fitted / h - 1)))
    return {"gain": float(gain), "f0": w0 / (2 * np.pi), "q": q, "fit_error": error}


def pair_response(freq, gain, f0, q):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w0 = 2 * np.pi * f0
    return gain / (1 + s / (w0 * q) + (s / w0) ** 2)


def poles(f0, q):
    """The two poles in Hz, ordered by magnitude then by imaginary part: real ones for q <= 0.5."""
    w0 = 2 * np.pi * f0
    roots = np.roots([1 / w0 ** 2, 1 / (w0 * q), 1]) / (2 * np.pi)
    return sorted(roots, key=lambda root: (abs(root), root.imag))


def fit_polynomial(samples, amplitude, cycles):
    """Linear gain a1 and normalised c2, c3 of y = a1 (x + c2 x^2 + c3 x^3) from a coherent record.

    samples hold the output over exactly `cycles` periods of the input x = amplitude * sin(w t) (or its
    delayed copy). For a cubic, harmonic 2 is a2 A^2 / 2 and harmonic 3 is a3 A^3 / 4, each in phase with
    the fundamental's phase times its order; the fundamental is a1 A + 3 a3 A^3 / 4.
    """
    samples = _finite(np.asarray(samples, dtype=float), "samples")
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 1):
        raise MeasureError(f"cycles must be a whole number of periods, not {cycles!r}")
    if samples.size < 8 * cycles:
        raise MeasureError(f"{samples.size} samples over {cycles} periods, at least 8 a period needed")
    if not amplitude > 0:
        raise MeasureError(f"input amplitude {amplitude} must be positive")
    spectrum = np.fft.rfft(samples) * 2 / samples.size
    first, second, third = spectrum[cycles], spectrum[2 * cycles], spectrum[3 * cycles]
    # a sine input has phase -90 deg; the output's own fundamental phase carries the delay as well
    theta = np.angle(first)
    lag = math.degrees(math.remainder(theta + math.pi / 2, 2 * math.pi))
    if abs(lag) > PHASE_LIMIT_DEG:
        raise MeasureError(f"fundamental lags the input by {lag:.1f} deg, more than {PHASE_LIMIT_DEG} deg")
    # harmonic k of a static polynomial has the phase k * theta, so its in-phase part is the coefficient's
    second, third = second * np.exp(-2j * theta), third * np.exp(-3j * theta)
    a2 = 2 / amplitude ** 2 * float(second.real)
    a3 = 4 / amplitude ** 3 * float(third.real)
    a1 = (abs(first) - 0.75 * a3 * amplitude ** 3) / amplitude
    quadrature = max(abs(second.imag), abs(third.imag))
    in_phase = max(abs(second.real), abs(third.real))
    return {"a1": a1, "c2": a2 / a1, "c3": a3 / a1, "lag_deg": lag,
            "quadrature": float(quadrature / in_phase) if in_phase > 0 else 0.0}


def impedance_response(freq, rout, rrec, trec):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return rout + rrec / (1 + s * trec)


def fit_output_impedance(freq, impedance, band=OUTPUT_BAND, times=RECOVERY_TIMES):
    """rout, rrec and trec of one pin's impedance rout + rrec / (1 + s trec), in relative error.

    For each recovery time on the grid the other two follow by linear least squares; the best time is kept.
    """
    freq, impedance = _band(freq, impedance, band, "impedance")
    s = 2j * np.pi * freq
    weight = 1.0 / np.abs(impedance)
    best = None
    for trec in times:
        matrix = np.column_stack([np.ones_like(s), 1 / (1 + s * trec)]) * weight[:, None]
        target = impedance * weight
        rout, rrec = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                     np.concatenate([target.real, target.imag]), rcond=None)[0]
        error = float(np.max(np.abs(impedance_response(freq, rout, rrec, trec) / impedance - 1)))
        if best is None or error < best["fit_error"]:
            best = {"rout": float(rout), "rrec": float(rrec), "trec": float(trec), "fit_error": error}
    if best["rout"] + best["rrec"] <= 0:
        raise MeasureError(f"output resistance {best['rout'] + best['rrec']:.3g} ohm at DC is not positive")
    return best


def recovery(values, step, trec):
    """values through the recovery node, w + trec dw/dt = values, by backward Euler from values[0]."""
    factor = step / (trec + step)
    result = np.empty_like(values)
    level = values[0]
    for index, value in enumerate(values.tolist()):
        level += factor * (value - level)
        result[index] = level
    return result


def output_columns(current, level, step, trec, imax):
    """Each term of the drop for one pin, from its current and its own signal, unscaled."""
    bounded = imax * np.tanh(current / imax)
    drives = {"r2": bounded ** 2, "r3": bounded ** 3, "rv": level * bounded, "rvv": level ** 2 * bounded}
    columns = {"rout": current, "rrec": recovery(current, step, trec)}
    for node, time in enumerate(NODE_TIMES, 1):
        columns.update({f"{term}_{node}": recovery(drives[term], step, time) for term in TERMS})
    return columns


def sampled_harmonics(samples, tone_bin, phase, orders):
    """Complex harmonics of a coherent record, each turned by its order times phase."""
    samples = _finite(np.asarray(samples, dtype=float), "samples")
    spectrum = np.fft.fft(samples) * 2 / samples.size
    return np.array([spectrum[order * tone_bin % samples.size] * np.exp(-1j * order * phase) for order in orders])


def _record_length(record, instants):
    """The sample count of a clocked record: a power of two with the tone on an odd bin below half of it."""
    size = instants.size
    if size < SHORTEST_RECORD or size & (size - 1):
        raise MeasureError(f"{size} sample instants, expected a power of two of at least {SHORTEST_RECORD}")
    tone_bin = record["tone_bin"]
    if not (isinstance(tone_bin, (int, np.integer)) and tone_bin % 2 == 1 and 0 < tone_bin < size // 2):
        raise MeasureError(f"tone bin {tone_bin!r} must be odd and inside 1..{size // 2 - 1}")
    return size


def _clocked(record):
    """The arrays of one clocked record, checked."""
    missing = [key for key in ("tone_bin", "step", "current", "unloaded", "loaded", "instants") if key not in record]
    if missing:
        raise MeasureError(f"clocked record lacks {', '.join(missing)}")
    tone_bin = record["tone_bin"]
    if not record["step"] > 0:
        raise MeasureError(f"time step {record['step']} must be positive")
    arrays = {}
    for key in ("current", "unloaded", "loaded"):
        array = _finite(np.asarray(record[key], dtype=float), key)
        if array.ndim != 2 or array.shape[0] != 2:
            raise MeasureError(f"{key} must hold one trace for each pin, got shape {array.shape}")
        arrays[key] = array
    if len({array.shape for array in arrays.values()}) != 1:
        raise MeasureError("current, unloaded and loaded traces differ in length")
    instants = _finite(np.asarray(record["instants"], dtype=float), "instants")
    length = arrays["current"].shape[1]
    _record_length(record, instants)
    if np.any(np.diff(instants) <= 0) or instants[0] < 0 or instants[-1] > (length - 1) * record["step"]:
        raise MeasureError("sample instants do not rise inside the record")
    return tone_bin, float(record["step"]), arrays, instants


def clocked_terms(record, trec, imax):
    """Harmonics 1, 2, 3 and 5 of the sampled differential drop and of each of its terms, for one clocked record.

    Phases are taken against the loaded output's fundamental; the levels are each pin's unloaded voltage less
    the unloaded common mode.
    """
    tone_bin, step, arrays, instants = _clocked(record)
    time = step * np.arange(arrays["current"].shape[1])
    loaded = np.interp(instants, time, arrays["loaded"][0] - arrays["loaded"][1])
    unloaded = np.interp(instants, time, arrays["unloaded"][0] - arrays["unloaded"][1])
    phase = float(np.angle(np.fft.fft(loaded)[tone_bin]))
    orders = (1, *HARMONICS)
    window = time >= instants[0]
    common = float(np.mean(0.5 * (arrays["unloaded"][0, window] + arrays["unloaded"][1, window])))
    columns = [output_columns(arrays["current"][side], arrays["unloaded"][side] - common, step, trec, imax)
               for side in (0, 1)]
    terms = {name: sampled_harmonics(np.interp(instants, time, columns[0][name] - columns[1][name]), tone_bin,
                                     phase, orders) for name in columns[0]}
    return {"drop": sampled_harmonics(unloaded - loaded, tone_bin, phase, orders),
            "loaded": sampled_harmonics(loaded, tone_bin, phase, orders),
            "unloaded": sampled_harmonics(unloaded, tone_bin, phase, orders), "terms": terms}


def current_bound(records):
    """imax: CURRENT_MARGIN times the largest current out of either pin in the clocked records."""
    if not records:
        raise MeasureError("no clocked record to bound the current")
    largest = 0.0
    for record in records:
        if "current" not in record:
            raise MeasureError("clocked record lacks current")
        current = _finite(np.asarray(record["current"], dtype=float), "current")
        if current.ndim != 2 or current.shape[0] != 2:
            raise MeasureError(f"current must hold one trace for each pin, got shape {current.shape}")
        largest = max(largest, float(np.max(np.abs(current))))
    if largest == 0:
        raise MeasureError("the clocked records draw no current")
    return CURRENT_MARGIN * largest


def loaded_harmonics(record):
    """Harmonics 1, 2, 3 and 5 of a clocked record's sampled differential output, against its fundamental."""
    for key in ("tone_bin", "step", "loaded", "instants"):
        if key not in record:
            raise MeasureError(f"clocked record lacks {key}")
    loaded = _finite(np.asarray(record["loaded"], dtype=float), "loaded")
    if loaded.ndim != 2 or loaded.shape[0] != 2:
        raise MeasureError(f"loaded must hold one trace for each pin, got shape {loaded.shape}")
    instants = _finite(np.asarray(record["instants"], dtype=float), "instants")
    time = record["step"] * np.arange(loaded.shape[1])
    _record_length(record, instants)
    if np.any(np.diff(instants) <= 0) or instants[-1] > time[-1]:
        raise MeasureError("sample instants do not rise inside the record")
    samples = np.interp(instants, time, loaded[0] - loaded[1])
    phase = float(np.angle(np.fft.fft(samples)[record["tone_bin"]]))
    return sampled_harmonics(samples, record["tone_bin"], phase, (1, *HARMONICS))


def fit_output_loop(model_records, targets, stage, ridge=RIDGE):
    """One step of the output stage's closed-loop fit: new nonlinear terms from the model's own clocked runs.

    model_records are clocked records of the model with the terms in stage, one for each tone bin of
    targets, which holds the transistors' loaded harmonics 1, 2, 3 and 5 at that bin. The model's loaded
    output less its present nonlinear drop is the base, and the new terms make the base less their drop have
    the transistors' harmonics relative to the fundamental, each in error relative to the harmonic itself.
    The model's currents move with the terms, so the step is repeated until the figures settle.
    """
    if not model_records:
        raise MeasureError("no clocked record of the model to fit the output stage")
    missing = [key for key in (*LINEAR_KEYS, "imax", *NONLINEAR_KEYS) if key not in stage]
    if missing:
        raise MeasureError(f"output stage lacks {', '.join(missing)}")
    if not (stage["trec"] > 0 and stage["imax"] > 0):
        raise MeasureError("recovery time and current bound must be positive")
    rows, values, figures = [], [], {}
    for record in model_records:
        tone_bin = record.get("tone_bin")
        if tone_bin not in targets:
            raise MeasureError(f"no transistor harmonics at bin {tone_bin}")
        target = _finite(np.asarray(targets[tone_bin], dtype=complex), f"transistor harmonics at bin {tone_bin}")
        if target.size != len(HARMONICS) + 1 or target[0] == 0:
            raise MeasureError(f"transistor harmonics at bin {tone_bin} must hold a fundamental and {HARMONICS}")
        harmonics = clocked_terms(record, stage["trec"], stage["imax"])
        loaded = harmonics["loaded"]
        base = loaded + sum(stage[name] * harmonics["terms"][name] for name in NONLINEAR_KEYS)
        wanted = target * abs(loaded[0]) / abs(target[0])
        for index in range(1, len(HARMONICS) + 1):
            weight = 1 / max(abs(wanted[index]), abs(loaded[0]) * 10 ** (HARMONIC_FLOOR_DB / 20))
            row = np.array([harmonics["terms"][name][index] for name in NONLINEAR_KEYS]) * weight
            value = (base[index] - wanted[index]) * weight
            rows += [row.real, row.imag]
            values += [value.real, value.imag]
        figures[tone_bin] = {"model_thd_dbc": _thd(loaded), "transistor_thd_dbc": _thd(target)}
    matrix = np.array(rows)
    scale = np.max(np.abs(matrix), axis=0)
    if np.any(scale == 0):
        raise MeasureError("an output term does not reach the sampled output")
    size = len(NONLINEAR_KEYS)
    stacked = np.vstack([matrix / scale, ridge * np.eye(size)])
    solution = np.linalg.lstsq(stacked, np.concatenate([values, np.zeros(size)]), rcond=None)[0] / scale
    return {**{name: float(value) for name, value in zip(NONLINEAR_KEYS, solution)}, "bins": figures}


def _thd(harmonics):
    return float(10 * np.log10(np.sum(np.abs(harmonics[1:]) ** 2) / abs(harmonics[0]) ** 2))


def fit_offset_steps(offsets):
    """Offset at code 0 and step per code from the input-referred offsets of every code, in volts."""
    offsets = _finite(np.asarray(offsets, dtype=float), "offsets")
    if offsets.size != OFFSET_CODES:
        raise MeasureError(f"{offsets.size} offset codes, expected {OFFSET_CODES}")
    codes = np.arange(OFFSET_CODES)
    step, offset0 = np.polyfit(codes, offsets, 1)
    residual = float(np.max(np.abs(offset0 + step * codes - offsets)))
    return {"offset0": float(offset0), "offset_step": float(step), "residual": residual}


# the bias code

def anchor_codes(bias_code):
    """Codes at which the following terms are fitted: both ends of the range and the trimmed code, or the
    range's middle code for a die trimmed to an end."""
    if not (isinstance(bias_code, (int, np.integer)) and 0 <= bias_code < CODES):
        raise MeasureError(f"bias code {bias_code!r} is outside 0..{CODES - 1}")
    middle = int(bias_code) if 0 < bias_code < CODES - 1 else CODES // 2
    return [0, middle, CODES - 1]


def bias_position(ibias, anchors, code):
    """Where the bias current of a code lies between the anchors' currents: -1 at the low anchor, 0 at the
    middle one and +1 at the high one, linear in current on each side."""
    ibias = _finite(np.asarray(ibias, dtype=float), "bias currents")
    if ibias.size != CODES:
        raise MeasureError(f"{ibias.size} bias currents, expected {CODES}")
    if len(anchors) != 3 or not all(isinstance(anchor, (int, np.integer)) and 0 <= anchor < CODES
                                    for anchor in anchors):
        raise MeasureError(f"anchor codes {anchors!r} must be three codes inside 0..{CODES - 1}")
    low, middle, high = (float(ibias[anchor]) for anchor in anchors)
    if not low < middle < high:
        raise MeasureError(f"bias currents {low:.4g}, {middle:.4g}, {high:.4g} A at the anchors do not rise")
    current = float(ibias[code])
    return (current - middle) / ((middle - low) if current <= middle else (high - middle))


def follow(position, low, middle, high):
    """A term at a bias position, from its values at the three anchors."""
    return middle + position * ((middle - low) if position < 0 else (high - middle))


def anchor_key(key, anchor):
    """The name of a following term of one anchor in the record."""
    return key if anchor == "middle" else f"{key}_{anchor}"


def anchor_terms(record, anchor):
    """The following terms of one anchor, "low", "middle" or "high"."""
    missing = [anchor_key(key, anchor) for key in FOLLOWING_KEYS if anchor_key(key, anchor) not in record]
    if missing:
        raise MeasureError(f"model record lacks {', '.join(missing)}")
    return {key: record[anchor_key(key, anchor)] for key in FOLLOWING_KEYS}


def code_terms(record, code):
    """The following terms at one bias code, as the compiled model takes them."""
    position = bias_position(record["ibias"], record["anchor_codes"], code)
    low, middle, high = (anchor_terms(record, anchor) for anchor in ANCHOR_NAMES)
    return {key: follow(position, low[key], middle[key], high[key]) for key in FOLLOWING_KEYS}


# the parameter set of one corner

def write_record(path, record):
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise MeasureError(f"model record lacks {', '.join(missing)}")
    for key in ("gain", "f0", "q", "ibias"):
        if len(record[key]) != CODES:
            raise MeasureError(f"model record holds {len(record[key])} values of {key}, expected {CODES}")
    bias_position(record["ibias"], record["anchor_codes"], record["bias_code"])
    Path(path).write_text(json.dumps({key: record[key] for key in RECORD_KEYS}, indent=1) + "\n")


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"model record {path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"model record {path} is not readable: {error}") from error
    if not isinstance(record, dict):
        raise MeasureError(f"model record {path} is not a table")
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise MeasureError(f"model record {path} lacks {', '.join(missing)}")
    for key in ("gain", "f0", "q", "ibias"):
        values = record[key]
        if not isinstance(values, list) or len(values) != CODES:
            raise MeasureError(f"model record {path}: {key} must list {CODES} values")
        if not all(isinstance(value, (int, float)) for value in values):
            raise MeasureError(f"model record {path}: {key} holds a value that is not a number")
        _finite(np.asarray(values, dtype=float), key)
    for key in SCALAR_KEYS:
        if not isinstance(record[key], (int, float)) or not math.isfinite(record[key]):
            raise MeasureError(f"model record {path}: {key} is not a number")
    anchors = record["anchor_codes"]
    if not isinstance(anchors, list) or not all(isinstance(anchor, int) for anchor in anchors):
        raise MeasureError(f"model record {path}: anchor_codes must list three codes")
    bias_position(record["ibias"], anchors, 0)
    for anchor in ANCHOR_NAMES:
        if not anchor_terms(record, anchor)["trec"] > 0:
            raise MeasureError(f"model record {path}: the {anchor} anchor's trec is not positive")
    return record


def model_card(record, name="beige_model"):
    """The .model line that gives the compiled module one corner's parameters."""
    values = [f"vocm={record['vocm']:.6g}", f"idd={record['idd']:.6g}", f"riref={record['riref']:.6g}",
              f"c2={record['c2']:.6g}", f"c3={record['c3']:.6g}",
              *[f"{key}={record[key]:.6g}" for key in OUTPUT_KEYS],
              *[f"trec_{node}={time:.6g}" for node, time in enumerate(NODE_TIMES, 1)],
              f"offset0={record['offset0']:.6g}", f"offset_step={record['offset_step']:.6g}",
              *[f"{key}={record[key]:.6g}" for key in ANCHOR_KEYS]]
    for anchor, code in zip(ANCHOR_NAMES, record["anchor_codes"]):
        values.append(f"ibias_{anchor}={record['ibias'][code]:.8g}")
    for code in range(CODES):
        values += [f"gain{code}={record['gain'][code]:.6g}", f"f0_{code}={record['f0'][code]:.6g}",
                   f"q{code}={record['q'][code]:.6g}", f"ibias{code}={record['ibias'][code]:.8g}"]
    lines = [f".model {name} beige_driver_va"] + [f"+ {value}" for value in values]
    return "\n".join(lines) + "\n"

"""Fits of the beige-driver behavioural model (model/beige_driver.va) to runs of the transistors.

The model is
    x = vin + offset0 + offset_step * offset_code
    u = gain(bias_code) * (x + c2 x^2 + c3 x^3)
    y = u / (1 + s / (w0 q) + s^2 / w0^2)
    out = vocm +- y / 2 - (rout i + r2 i^2 + r3 i^3)
with i the current drawn out of each output pin, and each function here finds one part of it from a record
of the transistors.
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
# the output impedance is read over the band of the track phase's charge current
OUTPUT_BAND = (10e6, 1e9)
SCALE = 2 * np.pi * 1e9
REFINEMENTS = 4
PHASE_LIMIT_DEG = 30.0
SCALAR_KEYS = ("vocm", "idd", "riref", "c2", "c3", "rout", "r2", "r3", "offset0", "offset_step")
RECORD_KEYS = ("corner", "bias_code", "offset_code", *SCALAR_KEYS, "gain", "f0", "q")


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


def fit_output_resistance(freq, impedance, band=OUTPUT_BAND):
    """Output resistance of one pin: the mean real part of its impedance over band, log-spaced points."""
    _, impedance = _band(freq, impedance, band, "impedance")
    rout = float(np.mean(impedance.real))
    if rout <= 0:
        raise MeasureError(f"output resistance {rout:.3g} ohm is not positive")
    return {"rout": rout, "spread": float(np.max(np.abs(np.abs(impedance) / rout - 1)))}


def fit_output_polynomial(voltage, current_amplitude, cycles):
    """r1, r2 and r3 of the drop r1 i + r2 i^2 + r3 i^3 from a pin's voltage over whole periods of a current
    i = current_amplitude * sin(w t) drawn out of it, input held."""
    voltage = _finite(np.asarray(voltage, dtype=float), "voltage")
    drop = np.mean(voltage) - voltage
    fit = fit_polynomial(drop, current_amplitude, cycles)
    if fit["a1"] <= 0:
        raise MeasureError(f"output resistance {fit['a1']:.3g} ohm from the current record is not positive")
    return {"r1": fit["a1"], "r2": fit["c2"] * fit["a1"], "r3": fit["c3"] * fit["a1"], "lag_deg": fit["lag_deg"],
            "quadrature": fit["quadrature"]}


def fit_offset_steps(offsets):
    """Offset at code 0 and step per code from the input-referred offsets of every code, in volts."""
    offsets = _finite(np.asarray(offsets, dtype=float), "offsets")
    if offsets.size != OFFSET_CODES:
        raise MeasureError(f"{offsets.size} offset codes, expected {OFFSET_CODES}")
    codes = np.arange(OFFSET_CODES)
    step, offset0 = np.polyfit(codes, offsets, 1)
    residual = float(np.max(np.abs(offset0 + step * codes - offsets)))
    return {"offset0": float(offset0), "offset_step": float(step), "residual": residual}


# the parameter set of one corner

def write_record(path, record):
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise MeasureError(f"model record lacks {', '.join(missing)}")
    for key in ("gain", "f0", "q"):
        if len(record[key]) != CODES:
            raise MeasureError(f"model record holds {len(record[key])} values of {key}, expected {CODES}")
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
    for key in ("gain", "f0", "q"):
        values = record[key]
        if not isinstance(values, list) or len(values) != CODES:
            raise MeasureError(f"model record {path}: {key} must list {CODES} values")
        _finite(np.asarray(values, dtype=float), key)
    for key in SCALAR_KEYS:
        if not isinstance(record[key], (int, float)) or not math.isfinite(record[key]):
            raise MeasureError(f"model record {path}: {key} is not a number")
    return record


def model_card(record, name="beige_model"):
    """The .model line that gives the compiled module one corner's parameters."""
    values = [f"vocm={record['vocm']:.6g}", f"idd={record['idd']:.6g}", f"riref={record['riref']:.6g}",
              f"c2={record['c2']:.6g}", f"c3={record['c3']:.6g}",
              f"rout={record['rout']:.6g}", f"r2={record['r2']:.6g}", f"r3={record['r3']:.6g}",
              f"offset0={record['offset0']:.6g}", f"offset_step={record['offset_step']:.6g}"]
    for code in range(CODES):
        values += [f"gain{code}={record['gain'][code]:.6g}", f"f0_{code}={record['f0'][code]:.6g}",
                   f"q{code}={record['q'][code]:.6g}"]
    lines = [f".model {name} beige_driver_va"] + [f"+ {value}" for value in values]
    return "\n".join(lines) + "\n"

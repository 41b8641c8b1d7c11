import math
import operator

import numpy as np


class MeasureError(ValueError):
    """Raised when a record is missing or garbled, or holds no answer."""


# input checks

def _vector(data, name, complex_ok=False):
    try:
        array = np.asarray(data)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if array.dtype.kind == "c":
        if not complex_ok:
            raise MeasureError(f"{name} must be real")
    elif array.dtype.kind in "iuf":
        array = array.astype(float)
    else:
        raise MeasureError(f"{name} is not numeric")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a real number") from error
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def _integer(value, name):
    try:
        return operator.index(value)
    except TypeError as error:
        raise MeasureError(f"{name} must be an integer, got {value!r}") from error


def _matched(first, second, names):
    if first.size != second.size:
        raise MeasureError(
            f"{names[0]} and {names[1]} differ in length ({first.size} and {second.size})")


def _increasing(axis, name):
    if axis.size < 2 or np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{name} must hold at least two strictly increasing points")


def _trace(axis, data, names, complex_ok=False):
    axis = _vector(axis, names[0])
    data = _vector(data, names[1], complex_ok)
    _matched(axis, data, names)
    _increasing(axis, names[0])
    return axis, data


def _sweep(freq, data, name, complex_ok=False):
    frequency, data = _trace(freq, data, ("freq", name), complex_ok)
    if frequency[0] <= 0:
        raise MeasureError("freq must be positive")
    return frequency, data


# interpolation in log frequency

def _cross(f0, f1, y0, y1, target):
    fraction = (target - y0) / (y1 - y0)
    return math.exp(math.log(f0) + fraction * math.log(f1 / f0))


def _at(frequency, data, point):
    return float(np.interp(math.log(point), np.log(frequency), data))


def _loglog(frequency, data, point):
    index = int(np.searchsorted(frequency, point))
    if frequency[index] == point:
        return float(data[index])
    f0, f1 = frequency[index - 1], frequency[index]
    y0, y1 = data[index - 1], data[index]
    if y0 > 0 and y1 > 0:
        return float(y0 * (y1 / y0) ** (math.log(point / f0) / math.log(f1 / f0)))
    return float(y0 + (point - f0) / (f1 - f0) * (y1 - y0))


# spectrum

def _spectrum(record):
    count = record.size
    if count < 8:
        raise MeasureError(f"a spectrum needs at least 8 samples, got {count}")
    power = np.abs(np.fft.rfft(record) / count) ** 2
    if count % 2:
        power[1:] *= 2
    else:
        power[1:-1] *= 2
    return power


def _tone_bin(tone_bin, count):
    tone = _integer(tone_bin, "tone_bin")
    if tone < 1 or 2 * tone >= count:
        raise MeasureError(f"tone_bin {tone} is outside 1..{(count - 1) // 2}")
    return tone


def coherent_spectrum(samples):
    """One-sided power per bin of a coherently sampled real record, no window.

    Bin 0 is DC. A sine of amplitude A on bin k shows A**2/2 in that bin.
    """
    return _spectrum(_vector(samples, "samples"))


def thd_dbc(samples, tone_bin, harmonics=range(2, 6)):
    """Total harmonic distortion in dBc, with every harmonic folded into 0..N/2."""
    record = _vector(samples, "samples")
    power = _spectrum(record)
    count = record.size
    tone = _tone_bin(tone_bin, count)

    try:
        orders = [_integer(order, "harmonic") for order in harmonics]
    except TypeError as error:
        raise MeasureError("harmonics must be a sequence of integers") from error
    if not orders:
        raise MeasureError("no harmonics requested")

    bins = []
    for order in orders:
        if order < 2:
            raise MeasureError(f"harmonic order {order} is below 2")
        folded = order * tone % count
        if folded > count / 2:
            folded = count - folded
        if folded == 0:
            raise MeasureError(f"harmonic {order} of bin {tone} folds onto DC")
        if folded == tone:
            raise MeasureError(f"harmonic {order} of bin {tone} folds onto the tone")
        # a shared bin would count the same power twice
        if folded in bins:
            raise MeasureError(f"harmonic {order} of bin {tone} folds onto bin {folded} twice")
        bins.append(folded)

    tone_power = power[tone]
    distortion = float(np.sum(power[bins]))
    if tone_power <= 0:
        raise MeasureError(f"no power in tone bin {tone}")
    if distortion <= 0:
        raise MeasureError("no power in any harmonic bin")
    return 10 * math.log10(distortion / tone_power)


def sinad_db(samples, tone_bin):
    """Tone power over the power of every other bin except DC, in dB."""
    record = _vector(samples, "samples")
    power = _spectrum(record)
    tone = _tone_bin(tone_bin, record.size)

    tone_power = power[tone]
    rest = float(np.sum(power[1:tone]) + np.sum(power[tone + 1:]))
    if tone_power <= 0:
        raise MeasureError(f"no power in tone bin {tone}")
    if rest <= 0:
        raise MeasureError("no power outside the tone, so SINAD is undecided")
    return 10 * math.log10(tone_power / rest)


# sampling

def sample_before_fall(time, value, gate_time, gate_value, lead, high_fraction=0.9, periodic=True):
    """Sample value at lead seconds before the start of each falling gate edge.

    The edge starts where the gate falls through high_fraction of its maximum.
    Returns the samples and the instants they were taken at.
    """
    time, value = _trace(time, value, ("time", "value"))
    gate_time, gate_value = _trace(gate_time, gate_value, ("gate_time", "gate_value"))
    lead = _scalar(lead, "lead")
    if lead < 0:
        raise MeasureError(f"lead must not be negative, got {lead}")
    high_fraction = _scalar(high_fraction, "high_fraction")
    if not 0 < high_fraction < 1:
        raise MeasureError(f"high_fraction must lie between 0 and 1, got {high_fraction}")
    peak = gate_value.max()
    if peak <= 0:
        raise MeasureError("gate never goes above zero")

    threshold = high_fraction * peak
    before, after = gate_value[:-1], gate_value[1:]
    edges = np.flatnonzero((before > threshold) & (after <= threshold))
    if edges.size == 0:
        raise MeasureError("gate has no falling edge")
    start, stop = gate_time[edges], gate_time[edges + 1]
    falls = start + (threshold - before[edges]) / (after[edges] - before[edges]) * (stop - start)

    # the switch couples the signal onto its own gate, which moves each crossing by a signal-dependent
    # fraction of a picosecond, so the edges go onto their best-fit periodic grid
    if periodic and falls.size >= 3:
        period = np.median(np.diff(falls))
        index = np.rint((falls - falls[0]) / period)
        slope, intercept = np.polyfit(index, falls, 1)
        grid = intercept + slope * index
        if np.max(np.abs(falls - grid)) > 0.1 * slope:
            raise MeasureError("falling gate edges do not follow one clock period")
        falls = grid

    instants = falls - lead
    if instants[0] < time[0]:
        raise MeasureError(f"sample instant {instants[0]:.6g} s lies before the record")
    if instants[-1] > time[-1]:
        raise MeasureError(f"sample instant {instants[-1]:.6g} s lies after the record")
    return np.interp(instants, time, value), instants


# frequency response

def bandwidth(freq, gain, reference_hz=10e6):
    """Return the -3 dB bandwidth in Hz and the peaking in dB, both against the gain at reference_hz."""
    frequency, gain = _sweep(freq, gain, "gain", complex_ok=True)
    magnitude = np.abs(gain)
    if np.any(magnitude <= 0):
        raise MeasureError("gain magnitude must be positive")
    reference_hz = _scalar(reference_hz, "reference_hz")
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise MeasureError(f"reference {reference_hz:.6g} Hz lies outside the sweep")

    level = 20 * np.log10(magnitude)
    relative = level - _at(frequency, level, reference_hz)
    target = -10 * math.log10(2)

    # walk up from the reference, which sits at 0 dB
    above = frequency > reference_hz
    points = np.concatenate(([reference_hz], frequency[above]))
    levels = np.concatenate(([0.0], relative[above]))
    falls = np.flatnonzero(levels <= target)
    if falls.size == 0:
        raise MeasureError("gain never falls 3 dB below the reference within the sweep")
    index = falls[0]
    bw_hz = _cross(points[index - 1], points[index], levels[index - 1], levels[index], target)

    peaking_db = max(0.0, float(relative[frequency <= bw_hz].max()))
    return bw_hz, peaking_db


# noise

def integrated_noise(freq, density, f_low, f_high, squared=False):
    """Integrated rms over f_low..f_high of a V/sqrt(Hz) density, or of a V^2/Hz PSD if squared."""
    frequency, density = _sweep(freq, density, "density")
    if np.any(density < 0):
        raise MeasureError("density is negative")
    psd = density if squared else density ** 2
    f_low = _scalar(f_low, "f_low")
    f_high = _scalar(f_high, "f_high")
    if f_low >= f_high:
        raise MeasureError(f"f_low {f_low:.6g} Hz is not below f_high {f_high:.6g} Hz")
    if f_low < frequency[0] or f_high > frequency[-1]:
        raise MeasureError("integration band is not inside the data")

    inside = (frequency > f_low) & (frequency < f_high)
    points = np.concatenate(([f_low], frequency[inside], [f_high]))
    levels = np.concatenate(
        ([_loglog(frequency, psd, f_low)], psd[inside], [_loglog(frequency, psd, f_high)]))
    area = float(np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(points)))
    if area <= 0:
        raise MeasureError("no noise power in the band")
    return math.sqrt(area)


# stability

def _ratio(data, name):
    try:
        array = np.asarray(data, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim > 1:
        raise MeasureError(f"{name} must be a scalar or one-dimensional")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def loop_gain_double_injection(tv, ti):
    """Combine Middlebrook's voltage and current injection ratios into the loop gain.

    T is the loop gain such that a stable negative-feedback loop has T positive real at DC.
    """
    voltage = _ratio(tv, "tv")
    current = _ratio(ti, "ti")
    if voltage.shape != current.shape:
        raise MeasureError(f"tv and ti differ in shape ({voltage.shape} and {current.shape})")
    denominator = voltage + current + 2
    if np.any(denominator == 0):
        raise MeasureError("tv + ti + 2 is zero")
    loop_gain = (voltage * current - 1) / denominator
    return complex(loop_gain) if loop_gain.ndim == 0 else loop_gain


def loop_margins(freq, loop_gain):
    """Return phase margin (deg), gain margin (dB), unity-gain and phase-crossover frequency (Hz).

    The phase crossover is None when the phase never reaches -180 deg within the sweep.
    The gain margin is then -20*log10|T| at the last point, a lower bound as long as
    |T| keeps falling beyond the sweep.
    """
    frequency, loop_gain = _sweep(freq, loop_gain, "loop_gain", complex_ok=True)
    if loop_gain.dtype.kind != "c":
        raise MeasureError("loop_gain must be complex to carry its phase")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop_gain has a zero")
    level = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if level[0] <= 0:
        raise MeasureError("loop gain at the first point is not above 1")
    if abs(phase[0]) >= 90:
        raise MeasureError("loop gain at the first point has a negative real part, so the loop sign is inverted")

    # unity crossing
    falls = np.flatnonzero(level <= 0)
    if falls.size == 0:
        raise MeasureError("loop gain never falls through 1 within the sweep")
    index = falls[0]
    unity_hz = _cross(frequency[index - 1], frequency[index], level[index - 1], level[index], 0.0)
    unity_phase = _at(frequency, phase, unity_hz)
    phase_margin_deg = 180 + unity_phase
    # the phase at DC can pass the sign check above while a pair of low poles turns an inverted loop back
    if phase_margin_deg > 180:
        raise MeasureError(f"phase margin {phase_margin_deg:.1f} deg is above 180 deg, so the loop sign is inverted")

    # phase crossover
    if unity_phase > -180:
        above = frequency > unity_hz
        points = np.concatenate(([unity_hz], frequency[above]))
        phases = np.concatenate(([unity_phase], phase[above]))
        levels = np.concatenate(([0.0], level[above]))
    else:
        # the phase passed -180 deg at or below unity, so take the first crossing from DC
        # and let the gain margin come out negative
        points, phases, levels = frequency, phase, level
    reached = np.flatnonzero(phases <= -180)
    if reached.size:
        index = reached[0]
        phase_cross_hz = _cross(points[index - 1], points[index], phases[index - 1], phases[index], -180.0)
        gain_margin_db = -_at(points, levels, phase_cross_hz)
        return phase_margin_deg, gain_margin_db, unity_hz, phase_cross_hz

    if frequency[-1] <= unity_hz:
        raise MeasureError("no sweep point above the unity crossing")
    return phase_margin_deg, -float(level[-1]), unity_hz, None


def noise_shares(totals):
    """Rank devices by their share of the integrated output noise power, in percent.

    totals maps each name to an rms total; a name that extends another one by "_part"
    is a part of that device and is left out, so every device counts once.
    """
    if not totals:
        raise MeasureError("no noise totals")
    names = set(totals)
    powers = {}
    for name, value in totals.items():
        if any(name[:index] in names for index, letter in enumerate(name) if letter == "_"):
            continue
        rms = _scalar(value, f"total of {name}")
        if rms < 0:
            raise MeasureError(f"total of {name} is negative")
        powers[name] = rms ** 2
    whole = sum(powers.values())
    if whole <= 0:
        raise MeasureError("no noise power in the totals")
    ranked = sorted(powers.items(), key=lambda item: (-item[1], item[0]))
    return [(name, 100 * power / whole) for name, power in ranked]


# settling

def _average(time, value):
    if time.size < 2:
        return float(value[-1])
    area = np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time))
    return float(area / (time[-1] - time[0]))


def settle_time(time, value, t_start, tolerance=0.02, final=None):
    """Time from t_start until value stays within tolerance*|final| of final to the end of the record.

    final defaults to the time-weighted mean over the last 2% of the record.
    """
    time, value = _trace(time, value, ("time", "value"))
    t_start = _scalar(t_start, "t_start")
    if not time[0] <= t_start <= time[-1]:
        raise MeasureError(f"t_start {t_start:.6g} s lies outside the record")
    tolerance = _scalar(tolerance, "tolerance")
    if tolerance <= 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance}")
    span = time[-1] - time[0]
    if final is None:
        tail = time >= time[-1] - 0.02 * span
        final = _average(time[tail], value[tail])
    else:
        final = _scalar(final, "final")
    band = tolerance * abs(final)
    if band == 0:
        raise MeasureError("final value is zero, so the relative band is empty")

    outside = np.abs(value - final) > band
    if outside[-1]:
        raise MeasureError("value is outside the band at the end of the record")
    if np.any(outside[time >= time[-1] - 0.1 * span]):
        raise MeasureError("value leaves the band within the last 10% of the record, so it never settles")
    late = np.flatnonzero(outside)
    if late.size == 0:
        return 0.0

    index = late[-1]
    edge = final + band if value[index] > final else final - band
    settled = time[index] + (edge - value[index]) / (value[index + 1] - value[index]) * (
        time[index + 1] - time[index])
    return max(0.0, float(settled - t_start))


def worst(values, key="max"):
    """Return (index, value) of the largest entry for key "max" or the smallest for "min"."""
    entries = _vector(values, "values")
    if key == "max":
        index = int(np.argmax(entries))
    elif key == "min":
        index = int(np.argmin(entries))
    else:
        raise MeasureError(f"key must be 'max' or 'min', got {key!r}")
    return index, float(entries[index])

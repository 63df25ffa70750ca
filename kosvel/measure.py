import math
import re

import numpy as np
from scipy.signal.windows import blackmanharris

MIN_SAMPLES_PER_CYCLE = 16  # keeps the sampled peak within 2% of the true one
MAIN_LOBE_BINS = 4  # half-width of the Blackman-Harris main lobe


class MeasureError(Exception):
    """A figure that cannot be measured from the waveform."""


# WAVEFORM FILES

def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into arrays by column name."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header_number, names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path}:{header_number}: header starts with {names[0]!r}, not time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:{header_number}: repeated column name")

    body = lines[1:]
    width = len(names)
    for number, fields in body:
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {width}")
    if len(body) < 2:
        raise MeasureError(f"{path}: {len(body)} data rows, need at least 2")

    try:
        data = np.array([field for _, fields in body for field in fields], dtype=float)
    except ValueError:
        for number, fields in body:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: field {field!r} is not a number") from None
        raise MeasureError(f"{path}: fields that numpy cannot read as numbers") from None
    data = data.reshape(len(body), width)

    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise MeasureError(f"{path}:{body[bad[0]][0]}: NaN or inf")

    # ngspice repeats a time point at a breakpoint, so an exact repeat is dropped
    step = np.diff(data[:, 0])
    backwards = np.flatnonzero(step < 0)
    if backwards.size:
        raise MeasureError(f"{path}:{body[backwards[0] + 1][0]}: time goes backwards")
    data = data[np.concatenate(([True], step > 0))]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than 2 distinct time points")

    return {name: data[:, column].copy() for column, name in enumerate(names)}


# HELPERS

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and values differ in shape ({t.shape} and {v.shape})")
    if t.size < 2:
        raise MeasureError("fewer than 2 samples")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasureError("waveform holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def _check_window(t, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window [{start}, {stop}]")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window [{start}, {stop}] lies outside the data [{t[0]}, {t[-1]}]")


def _cycles(t, v, start, stop):
    # whole cycles between rising zero crossings, as (begin, end, vpp)
    edges = crossings(t, v, 0.0, "rising")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasureError(f"no whole cycle in [{start}, {stop}]")

    first = np.searchsorted(t, edges, side="right")
    samples = np.diff(first)
    if samples.min() < MIN_SAMPLES_PER_CYCLE:
        raise MeasureError(f"a cycle holds only {samples.min()} samples, need {MIN_SAMPLES_PER_CYCLE}")

    segment = v[:first[-1]]
    peak = np.maximum.reduceat(segment, first[:-1])
    trough = np.minimum.reduceat(segment, first[:-1])
    vpp = np.maximum(peak, 0.0) - np.minimum(trough, 0.0)
    return edges[:-1], edges[1:], vpp


def _parabolic_offset(spectrum, index):
    # vertex of a parabola through the log power of three bins
    if index < 1 or index >= spectrum.size - 1:
        return 0.0
    left, middle, right = spectrum[index - 1:index + 2]
    if min(left, middle, right) <= 0:
        return 0.0
    left, middle, right = np.log(left), np.log(middle), np.log(right)
    curvature = left - 2 * middle + right
    if curvature >= 0:
        return 0.0
    return float(np.clip(0.5 * (left - right) / curvature, -0.5, 0.5))


# TIME DOMAIN

def crossings(t, v, level=0.0, edge="rising"):
    """Linearly interpolated times where v crosses level on the given edge."""
    if edge not in ("rising", "falling"):
        raise MeasureError(f"edge must be rising or falling, not {edge!r}")
    t, v = _waveform(t, v)

    # a sample exactly on the level takes the sign before it, so a touch is no crossing
    sign = np.sign(v - level)
    nonzero = np.flatnonzero(sign)
    if nonzero.size == 0:
        return np.empty(0)
    carried = np.maximum.accumulate(np.where(sign != 0, np.arange(sign.size), nonzero[0]))
    sign = sign[carried]

    if edge == "rising":
        index = np.flatnonzero((sign[:-1] < 0) & (sign[1:] > 0))
    else:
        index = np.flatnonzero((sign[:-1] > 0) & (sign[1:] < 0))
    before, after = t[index], t[index + 1]
    low, high = v[index], v[index + 1]
    return before + (level - low) * (after - before) / (high - low)


def frequency(t, v, start, stop, min_cycles=40):
    """Frequency in Hz from the rising crossings of v through its mean within [start, stop]."""
    t, v = _waveform(t, v)
    _check_window(t, start, stop)

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))

    # time-weighted mean because the steps are not uniform
    mean = np.sum((values[1:] + values[:-1]) * np.diff(times)) / (2 * (stop - start))
    edges = crossings(times, values, mean, "rising")
    cycles = edges.size - 1
    if cycles < min_cycles:
        raise MeasureError(f"{max(cycles, 0)} whole cycles in [{start}, {stop}], need {min_cycles}")
    return float(cycles / (edges[-1] - edges[0]))


def cycle_vpp(t, v, start=None, stop=None):
    """Mid time and max minus min of every whole cycle of a zero-mean v in the window."""
    t, v = _waveform(t, v)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    _check_window(t, start, stop)
    begin, end, vpp = _cycles(t, v, start, stop)
    return (begin + end) / 2, vpp


def amplitude_vpp(t, v, start, stop, min_cycles=20):
    """Mean peak-to-peak value over the whole cycles within [start, stop]."""
    _, vpp = cycle_vpp(t, v, start, stop)
    if vpp.size < min_cycles:
        raise MeasureError(f"{vpp.size} whole cycles in [{start}, {stop}], need {min_cycles}")
    return float(vpp.mean())


def settled_amplitude_vpp(t, v, start, stop, tolerance=0.01, min_cycles=40):
    """Mean cycle vpp over [start, stop], refused while its two halves differ by more than tolerance."""
    mid, vpp = cycle_vpp(t, v, start, stop)
    if vpp.size < min_cycles:
        raise MeasureError(f"{vpp.size} whole cycles in [{start}, {stop}], need {min_cycles}")
    if not 0 < tolerance < 1:
        raise MeasureError(f"tolerance {tolerance} is not between 0 and 1")
    half = (start + stop) / 2
    early = vpp[mid < half].mean()
    late = vpp[mid >= half].mean()
    if abs(late - early) > tolerance * late:
        raise MeasureError(f"amplitude moves from {early:.4g} to {late:.4g} Vpp within [{start}, {stop}]")
    return float(vpp.mean())


def envelope_ripple_pct(t, v, start, stop, min_cycles=40):
    """Spread of the cycle vpp over [start, stop], largest minus smallest, in percent of the mean."""
    _, vpp = cycle_vpp(t, v, start, stop)
    if vpp.size < min_cycles:
        raise MeasureError(f"{vpp.size} whole cycles in [{start}, {stop}], need {min_cycles}")
    return float((vpp.max() - vpp.min()) / vpp.mean() * 100)


def settle_time(t, v, edge, tolerance=0.1, final_cycles=40):
    """Time after edge until the cycle vpp stays within tolerance of its final value."""
    t, v = _waveform(t, v)
    if not 0 < tolerance < 1:
        raise MeasureError(f"tolerance {tolerance} is not between 0 and 1")
    if final_cycles < 1:
        raise MeasureError(f"final_cycles {final_cycles} is below 1")
    if not t[0] <= edge < t[-1]:
        raise MeasureError(f"edge {edge} lies outside the data [{t[0]}, {t[-1]}]")

    # Cycles are counted once |v| first reaches a quarter of its largest value, because
    # a start-up from a millivolt seed crosses zero on ripple long before it oscillates.
    # Every cycle before that lies far below the band, so the answer is the same.
    after = t >= edge
    magnitude = np.abs(v[after])
    begin = t[after][np.argmax(magnitude >= 0.25 * magnitude.max())]
    _, end, vpp = _cycles(t, v, begin, t[-1])
    if vpp.size < final_cycles + 10:
        raise MeasureError(f"{vpp.size} cycles after the edge, need {final_cycles + 10}")

    final = vpp[-final_cycles:].mean()
    outside = (vpp < final * (1 - tolerance)) | (vpp > final * (1 + tolerance))
    if outside[-final_cycles:].any():
        raise MeasureError(f"amplitude still moves by more than {tolerance:.0%} at the end of the record")

    late = np.flatnonzero(outside)
    if late.size == 0:
        return 0.0
    return float(end[late[-1]] - edge)


def smallest_envelope(t, v, start, stop, window=1e-9):
    """Smallest max |v| over consecutive windows of the given length in [start, stop]."""
    t, v = _waveform(t, v)
    _check_window(t, start, stop)
    if not window > 0:
        raise MeasureError(f"window length {window} is not positive")

    count = int(np.floor((stop - start) / window + 1e-9))
    if count < 1:
        raise MeasureError(f"[{start}, {stop}] is shorter than one window of {window}")
    bounds = start + window * np.arange(count + 1)
    bounds[-1] = min(bounds[-1], stop)

    first = np.searchsorted(t, bounds, side="left")
    if np.diff(first).min() < 1:
        raise MeasureError(f"a window of {window} holds no sample")

    magnitude = np.abs(v)
    inner = np.maximum.reduceat(magnitude[:first[-1]], first[:-1])
    ends = np.abs(np.interp(bounds, t, v))
    envelope = np.maximum(inner, np.maximum(ends[:-1], ends[1:]))
    return float(envelope.min())


# SPECTRUM

def spur_dbc(t, signals, f0, start, stop, reference, harmonics_tolerance=8):
    """Largest non-harmonic tone in any signal, in dB below the reference carrier at f0.

    harmonics_tolerance is in FFT bins of 1/(stop - start). It sets how close to DC or
    to a harmonic k*f0 a tone is ignored, and how far from f0 the carrier is searched.
    Returns (dbc, name, f_spur).
    """
    if not signals:
        raise MeasureError("no signals")
    if reference not in signals:
        raise MeasureError(f"reference {reference!r} is not among the signals")
    if not f0 > 0:
        raise MeasureError(f"f0 {f0} is not positive")
    if harmonics_tolerance < MAIN_LOBE_BINS:
        raise MeasureError(f"harmonics_tolerance {harmonics_tolerance} is inside the main lobe")
    t, _ = _waveform(t, signals[reference])
    _check_window(t, start, stop)

    span = stop - start
    if span * f0 < 40:
        raise MeasureError(f"window holds {span * f0:.1f} cycles of f0, need 40")

    # uniform resampling, at least 16 points per period
    count = max(int(np.count_nonzero((t >= start) & (t <= stop))), int(np.ceil(16 * span * f0)))
    grid = start + span * np.arange(count) / count
    taper = blackmanharris(count, sym=False)
    lobe = np.ones(2 * MAIN_LOBE_BINS + 1)

    power = {}
    band = {}
    for name, wave in signals.items():
        _, wave = _waveform(t, wave)
        samples = np.interp(grid, t, wave)
        samples -= samples.mean()
        power[name] = np.abs(np.fft.rfft(samples * taper)) ** 2
        band[name] = np.convolve(power[name], lobe, mode="same")

    # carrier
    center = f0 * span
    low = int(np.floor(center - harmonics_tolerance))
    high = int(np.ceil(center + harmonics_tolerance))
    reference_power = power[reference]
    if high >= reference_power.size - 1:
        raise MeasureError("carrier search reaches the Nyquist frequency")
    peak = low + int(np.argmax(reference_power[low:high + 1]))
    if peak in (low, high) or reference_power[peak] <= 0:
        raise MeasureError(f"no carrier in {reference!r} near {f0:.6g} Hz")
    carrier = band[reference][peak]
    if carrier < 1e3 * np.median(band[reference]):
        raise MeasureError(f"no carrier in {reference!r} near {f0:.6g} Hz (less than 30 dB above the floor)")
    carrier_bin = peak + _parabolic_offset(reference_power, peak)

    # DC and harmonics
    bins = np.arange(reference_power.size)
    harmonic = np.round(bins / carrier_bin)
    allowed = np.abs(bins - harmonic * carrier_bin) > harmonics_tolerance
    if not allowed.any():
        raise MeasureError("every bin lies near a harmonic")

    largest = None
    for name in signals:
        candidate = np.where(allowed, band[name], -np.inf)
        index = int(np.argmax(candidate))
        if largest is None or candidate[index] > largest[0]:
            largest = (candidate[index], name, index)
    spur, name, index = largest
    if not spur > 0:
        raise MeasureError("spectrum outside the harmonics is exactly zero")

    # spur frequency from the highest allowed bin of its lobe
    lobe_start = max(index - MAIN_LOBE_BINS, 0)
    lobe_stop = index + MAIN_LOBE_BINS + 1
    spur_power = power[name]
    local = np.where(allowed[lobe_start:lobe_stop], spur_power[lobe_start:lobe_stop], -1.0)
    top = lobe_start + int(np.argmax(local))
    f_spur = (top + _parabolic_offset(spur_power, top)) / span

    return float(10 * np.log10(spur / carrier)), name, float(f_spur)


# CODES AND CORNERS

def nearest_code(freqs, target):
    """Code whose frequency is nearest target, the lower code on an exact tie."""
    if not freqs:
        raise MeasureError("no measured codes")
    for code, value in freqs.items():
        if not math.isfinite(value):
            raise MeasureError(f"code {code} has frequency {value}")
    return int(min(freqs, key=lambda code: (abs(freqs[code] - target), code)))


def pick_bank_code(measure, target, lowest=0, highest=31, max_runs=6):
    """Bank code nearest target, with frequency falling as the code rises.

    measure(code) returns Hz. 1/f^2 is taken as linear in the code between the two
    measured codes that bracket the target. Returns (code, freqs) with every measured code.
    """
    if lowest > highest:
        raise MeasureError(f"lowest code {lowest} is above highest {highest}")
    freqs = {}

    def run(code):
        if len(freqs) >= max_runs:
            raise MeasureError(f"no decision for {target:.6g} Hz within {max_runs} runs ({freqs})")
        value = float(measure(code))
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"code {code} measured {value} Hz")
        freqs[code] = value
        ordered = [freqs[key] for key in sorted(freqs)]
        if any(earlier <= later for earlier, later in zip(ordered, ordered[1:])):
            raise MeasureError(f"frequency does not fall as the code rises ({dict(sorted(freqs.items()))})")
        return value

    # ends of the range, both measured so that a reversed bank is caught
    fastest = run(lowest)
    if lowest == highest:
        return lowest, freqs
    slowest = run(highest)
    if target >= fastest:
        return lowest, freqs
    if target <= slowest:
        return highest, freqs

    # narrow the bracket
    fast, slow = lowest, highest
    while slow - fast > 1:
        inverse_fast = freqs[fast] ** -2
        inverse_slow = freqs[slow] ** -2
        guess = fast + (target ** -2 - inverse_fast) / (inverse_slow - inverse_fast) * (slow - fast)
        code = min(max(math.floor(guess + 0.5), fast + 1), slow - 1)
        value = run(code)
        if value == target:
            return code, freqs
        if value > target:
            fast = code
        else:
            slow = code

    return nearest_code({fast: freqs[fast], slow: freqs[slow]}, target), freqs


def bracket_bank_code(measure, start, target, step_hz, known=None, lowest=0, highest=31):
    """Bank code nearest target, from the two neighbouring codes that straddle it.

    Frequency falls as the code rises. The first run is at start, the second one
    jump of step_hz per code away, and the rest walk a code at a time until two
    neighbours straddle target. With a monotonic bank this is the code that
    pick_bank_code finds. measure(code) returns Hz and is called only for codes
    missing from known. Returns (code, freqs) with every code measured or known.
    """
    if not lowest <= start <= highest:
        raise MeasureError(f"start code {start} lies outside [{lowest}, {highest}]")
    if not step_hz > 0:
        raise MeasureError(f"step estimate {step_hz} Hz is not positive")
    freqs = dict(known or {})

    def at(code):
        if code not in freqs:
            value = float(measure(code))
            if not (math.isfinite(value) and value > 0):
                raise MeasureError(f"code {code} measured {value} Hz")
            freqs[code] = value
        ordered = [freqs[key] for key in sorted(freqs)]
        if any(earlier <= later for earlier, later in zip(ordered, ordered[1:])):
            raise MeasureError(f"frequency does not fall as the code rises ({dict(sorted(freqs.items()))})")
        return freqs[code]

    jump = math.floor((at(start) - target) / step_hz + 0.5)
    code = min(max(start + jump, lowest), highest)
    for _ in range(highest - lowest + 1):
        if at(code) > target:
            if code == highest:
                return code, freqs
            if at(code + 1) <= target:
                return nearest_code({code: freqs[code], code + 1: freqs[code + 1]}, target), freqs
            code += 1
        else:
            if code == lowest:
                return code, freqs
            if at(code - 1) > target:
                return nearest_code({code - 1: freqs[code - 1], code: freqs[code]}, target), freqs
            code -= 1
    raise MeasureError(f"no two codes straddle {target:.6g} Hz ({dict(sorted(freqs.items()))})")


# OPERATING CONDITIONS

LOG_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")
LOG_SUPPLY = re.compile(r"^sup\s+(\S+)\s*$", re.MULTILINE)


def confirm_condition(text, temp, vdd, name="log"):
    """The temperature and supply that an ngspice log reports must be the ones asked for."""
    temps = LOG_TEMP.findall(text)
    supplies = LOG_SUPPLY.findall(text)
    if not temps:
        raise MeasureError(f"{name}: no analysis temperature in the log")
    if not supplies:
        raise MeasureError(f"{name}: no supply node in the log's operating point")
    try:
        temps = [float(value) for value in temps]
        supplies = [float(value) for value in supplies]
    except ValueError:
        raise MeasureError(f"{name}: temperature or supply is not a number") from None
    if any(abs(value - temp) > 1e-6 for value in temps):
        raise MeasureError(f"{name}: ran at {temps} C, not {temp} C")
    if any(abs(value - vdd) > 1e-3 for value in supplies):
        raise MeasureError(f"{name}: supply at {supplies} V, not {vdd} V")


def worst(values):
    """Entry with the largest absolute value, as (key, value)."""
    if not values:
        raise MeasureError("no values")
    for key, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{key} has value {value}")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]

import re

import numpy as np


class MeasureError(ValueError):
    """A vector is missing, too short or not numeric, so no figure can be given."""


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames; return the named columns."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if not header or not rows:
        raise MeasureError(f"{path}: no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    table = {}
    for name in columns:
        if name not in header:
            raise MeasureError(f"{path}: no column {name} (has {' '.join(header)})")
        table[name] = data[:, header.index(name)]
    return table


def _vector(values, name, least=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{name}: needs at least {least} points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: values that are not finite")
    return array


# SPECTRUM

def tone_amplitudes(time, signal, frequency, periods, harmonics=(1, 3)):
    """Amplitudes of the harmonics of a tone over the last whole periods of a transient.

    The record is resampled onto a uniform grid, because ngspice steps are uneven, and
    weighted by a 4-term Blackman-Harris window. With a whole number of periods every
    harmonic falls on a bin, and the window keeps the fundamental's skirt below -90 dB
    at the third harmonic."""
    time = _vector(time, "time", 16)
    signal = _vector(signal, "signal", 16)
    if time.size != signal.size:
        raise MeasureError("time and signal differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    if frequency <= 0 or periods < 2:
        raise MeasureError("needs a positive frequency and at least two periods")
    span = periods / frequency
    start = time[-1] - span
    if start < time[0] - 1e-15:
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s is shorter than {periods} periods")
    count = 64 * periods
    grid = start + np.arange(count) * (span / count)
    uniform = np.interp(grid, time, signal)
    uniform = uniform - uniform.mean()
    n = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / count)
              + 0.14128 * np.cos(4 * np.pi * n / count) - 0.01168 * np.cos(6 * np.pi * n / count))
    spectrum = np.abs(np.fft.rfft(uniform * window)) * 2 / window.sum()
    amplitudes = {}
    for harmonic in harmonics:
        bin_index = harmonic * periods
        if bin_index >= spectrum.size:
            raise MeasureError(f"harmonic {harmonic} lies above the resampled band")
        amplitudes[harmonic] = float(spectrum[bin_index])
    return amplitudes


def hd3_dbc(time, signal, frequency, periods):
    """Third harmonic against the fundamental, in dBc."""
    amplitude = tone_amplitudes(time, signal, frequency, periods)
    if amplitude[1] <= 0:
        raise MeasureError("no fundamental")
    return 20 * np.log10(max(amplitude[3], 1e-30) / amplitude[1])


# SETTLING

def settle_time(time, signal, after, tolerance=0.01):
    """Time from 'after' until the signal last leaves a band of the tolerance about its final value.

    The band must then hold for the last fifth of the record; where it does not, or the
    final value is zero, the signal never settled and the result is infinite."""
    time = _vector(time, "time", 3)
    signal = _vector(signal, "signal", time.size)
    if signal.size != time.size or np.any(np.diff(time) < 0):
        raise MeasureError("time and signal do not pair up")
    if time[-1] <= after:
        raise MeasureError("record ends before the settling starts")
    final = signal[-1]
    if final == 0:
        return float("inf")
    outside = np.nonzero(np.abs(signal / final - 1) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    settled = time[outside[-1] + 1] if outside[-1] + 1 < time.size else time[-1]
    if settled > after + 0.8 * (time[-1] - after):
        return float("inf")
    return float(max(settled - after, 0.0))


def burst_window(time, signal, threshold):
    """First and last time at which a burst stands above the threshold."""
    time = _vector(time, "time", 3)
    signal = _vector(signal, "signal", time.size)
    if signal.size != time.size or np.any(np.diff(time) <= 0):
        raise MeasureError("time and signal do not pair up")
    if not threshold > 0:
        raise MeasureError("threshold must be positive")
    inside = np.nonzero(np.abs(signal) > threshold)[0]
    if inside.size == 0:
        raise MeasureError(f"no burst above {threshold:g}")
    if inside[0] == 0 or inside[-1] == time.size - 1:
        raise MeasureError("the burst is not wholly inside the record")
    return float(time[inside[0]]), float(time[inside[-1]])


def recovery_time(time, signal, reference, after, tolerance=0.01):
    """Time from 'after' until the signal last leaves a band of the tolerance about the reference.

    Zero when the signal stays in the band, and infinite when it is still outside at the
    end of the record."""
    time = _vector(time, "time", 3)
    signal = _vector(signal, "signal", time.size)
    if signal.size != time.size or np.any(np.diff(time) <= 0):
        raise MeasureError("time and signal do not pair up")
    if not np.isfinite(reference) or reference == 0:
        raise MeasureError("reference must be finite and not zero")
    if not time[0] <= after < time[-1]:
        raise MeasureError("'after' lies outside the record")
    later = time >= after
    outside = np.nonzero(np.abs(signal[later] / reference - 1) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == np.count_nonzero(later) - 1:
        return float("inf")
    return float(time[later][outside[-1] + 1] - after)


# FREQUENCY RESPONSE

def f3db(frequency, gain_db):
    """First frequency at which the gain has fallen 3 dB below its value at the lowest frequency."""
    frequency = _vector(frequency, "frequency")
    gain_db = _vector(gain_db, "gain", frequency.size)
    if gain_db.size != frequency.size:
        raise MeasureError("frequency and gain differ in length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency must be positive and rising")
    target = gain_db[0] - 3.0
    below = np.nonzero(gain_db < target)[0]
    if below.size == 0:
        raise MeasureError("the gain never falls 3 dB within the sweep")
    index = below[0]
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    fraction = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
    return float(10 ** (low + fraction * (high - low)))


# GAIN CONTROL

def monotonic(control, gain_db, tolerance=0.01):
    """1 when no step of falling control raises the gain by more than the tolerance, and the span is positive."""
    control = _vector(control, "control", 3)
    gain_db = _vector(gain_db, "gain", control.size)
    if gain_db.size != control.size:
        raise MeasureError("control and gain differ in length")
    order = np.argsort(-control, kind="stable")
    steps = np.diff(gain_db[order])
    rising = bool(np.any(steps > tolerance))
    return 0 if rising or gain_range(gain_db) <= 0 else 1


def gain_range(gain_db):
    """Span of the gain over a control sweep, in dB."""
    gain_db = _vector(gain_db, "gain")
    return float(gain_db.max() - gain_db.min())


def _law(control, gain_db, full_scale):
    try:
        control, gain_db = np.asarray(control, dtype=float), np.asarray(gain_db, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"control or gain not numeric ({error})") from error
    control = _vector(control, "control", 5)
    gain_db = _vector(gain_db, "gain", control.size)
    if gain_db.size != control.size:
        raise MeasureError("control and gain differ in length")
    order = np.argsort(control, kind="stable")
    control, gain_db = control[order], gain_db[order]
    if np.any(np.diff(control) <= 0):
        raise MeasureError("control values repeat")
    if full_scale is not None:
        # A control read at the wrong scale (a factor of 2, or millivolts) must not pass as a wide law.
        low, high = -control[0] / full_scale, control[-1] / full_scale
        if not (0.95 <= low <= 1.05 and 0.95 <= high <= 1.05):
            raise MeasureError(f"control runs from {control[0]:.4g} to {control[-1]:.4g}, not +-{full_scale:g}")
    return control, gain_db


def control_law(control, gain_db, full_scale=None):
    """Control span between 10 % and 90 % of the gain range in dB, in mV, and the steepest slope in dB/V.

    Each level is taken where the gain first reaches it from the low-gain end, by linear
    interpolation, so the result does not depend on the order of the sweep or on the
    sign of the law. With full_scale, the control must run from -full_scale to +full_scale."""
    control, gain_db = _law(control, gain_db, full_scale)
    span = gain_db.max() - gain_db.min()
    if not span > 0:
        raise MeasureError("the gain does not change over the sweep")
    if gain_db[-1] < gain_db[0]:
        control, gain_db = -control[::-1], gain_db[::-1]
    crossings = []
    for fraction in (0.1, 0.9):
        level = gain_db.min() + fraction * span
        index = int(np.argmax(gain_db >= level))
        if index == 0:
            crossings.append(control[0])
            continue
        low, high = gain_db[index - 1], gain_db[index]
        crossings.append(control[index - 1] + (level - low) / (high - low) * (control[index] - control[index - 1]))
    slope = np.abs(np.diff(gain_db) / np.diff(control))
    return float(1000 * abs(crossings[1] - crossings[0])), float(slope.max())


def end_change(control, gain_db, width, full_scale=None):
    """Gain change in dB within the given width of each end of the control, highest end first."""
    control, gain_db = _law(control, gain_db, full_scale)
    if not width > 0:
        raise MeasureError("width must be positive")
    changes = []
    for inside in (control >= control[-1] - width * (1 + 1e-6), control <= control[0] + width * (1 + 1e-6)):
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"fewer than two points within {width:g} of an end")
        changes.append(float(gain_db[inside].max() - gain_db[inside].min()))
    return changes[0], changes[1]


def beyond_ends(control, gain_db, end, reach, tolerance=1e-6):
    """Largest departure in dB of the gain from its value at the nearer end, for control from end to reach past it.

    Returns the departures beyond the highest end first. The control must hold a point at
    +-end and run at least to +-reach."""
    control = _vector(control, "control", 5)
    gain_db = _vector(gain_db, "gain", control.size)
    if gain_db.size != control.size:
        raise MeasureError("control and gain differ in length")
    if not 0 < end < reach:
        raise MeasureError("the ends must be positive and lie inside the reach")
    if control.min() > -reach + tolerance or control.max() < reach - tolerance:
        raise MeasureError(f"control runs from {control.min():.4g} to {control.max():.4g}, not past +-{reach:g}")
    departures = []
    for sign in (1, -1):
        at_end = np.nonzero(np.abs(control - sign * end) <= tolerance)[0]
        if at_end.size != 1:
            raise MeasureError(f"no single point at control {sign * end:g}")
        beyond = sign * control >= end - tolerance
        departures.append(float(np.abs(gain_db[beyond] - gain_db[at_end[0]]).max()))
    return departures[0], departures[1]


def ripple_db(input_voltage, output_voltage, span):
    """Peak-to-peak ripple of the incremental gain, in dB, over |input| <= span."""
    input_voltage = _vector(input_voltage, "input", 5)
    output_voltage = _vector(output_voltage, "output", input_voltage.size)
    if output_voltage.size != input_voltage.size:
        raise MeasureError("input and output differ in length")
    if np.any(np.diff(input_voltage) <= 0):
        raise MeasureError("input sweep does not rise")
    if input_voltage[0] > -span + 1e-9 or input_voltage[-1] < span - 1e-9:
        raise MeasureError(f"sweep does not reach +-{span} V")
    slope = np.gradient(output_voltage, input_voltage)
    inside = np.abs(input_voltage) <= span + 1e-12
    if np.any(slope[inside] <= 0):
        raise MeasureError("incremental gain is not positive over the span")
    gain = 20 * np.log10(slope[inside])
    return float(gain.max() - gain.min())


def ramp_ripple_db(input_voltage, output_voltage, span, pitch=0.005):
    """Ripple of the incremental gain over a rising input ramp, read on a grid of the given pitch.

    The ramp is taken from the last sample at the input's lowest value to the first at its highest."""
    input_voltage = _vector(input_voltage, "input", 20)
    output_voltage = _vector(output_voltage, "output", input_voltage.size)
    if output_voltage.size != input_voltage.size:
        raise MeasureError("input and output differ in length")
    start = input_voltage.size - 1 - int(np.argmin(input_voltage[::-1]))
    stop = int(np.argmax(input_voltage))
    vin, vout = input_voltage[start:stop + 1], output_voltage[start:stop + 1]
    if vin.size < 20 or np.any(np.diff(vin) <= 0):
        raise MeasureError("the input is not a rising ramp of 20 points or more")
    steps = int(round(span / pitch))
    grid = np.arange(-steps, steps + 1) * pitch
    if vin[0] > grid[0] + 1e-9 or vin[-1] < grid[-1] - 1e-9:
        raise MeasureError(f"ramp does not cover +-{span} V")
    return ripple_db(grid, np.interp(grid, vin, vout), span)


def ramp_times(time, control, levels, falling, tolerance=1e-6):
    """Time at which a one-way ramp of the control last stands at or beyond each level.

    The ramp is read from the control's far end on (its highest point for a falling ramp),
    and the control may hold still at either end. For a falling ramp a level is left when the
    control drops below it, so a level held at the bottom end is read at the end of the hold,
    after it has settled; a rising ramp is read the same way with the signs turned."""
    time = _vector(time, "time", 3)
    control = _vector(control, "control", time.size)
    levels = _vector(levels, "levels", 1)
    if control.size != time.size or np.any(np.diff(time) <= 0):
        raise MeasureError("time and control do not pair up")
    if not falling:
        control, levels = -control, -levels
    start = int(np.argmax(control))
    time, control = time[start:], control[start:]
    if control.size < 2 or np.any(np.diff(control) > tolerance):
        raise MeasureError(f"control is not a {'falling' if falling else 'rising'} ramp")
    if levels.max() > control[0] + tolerance or levels.min() < control[-1] - tolerance:
        raise MeasureError("a level lies outside the ramp")
    times = np.empty(levels.size)
    for index, level in enumerate(levels):
        last = int(np.nonzero(control >= level - tolerance)[0][-1])
        if last == control.size - 1 or control[last] <= level:
            times[index] = time[last]
            continue
        fraction = (control[last] - level) / (control[last] - control[last + 1])
        times[index] = time[last] + fraction * (time[last + 1] - time[last])
    return times


def sweep_gain(time, control, input_voltage, output_voltage, levels):
    """Gain in dB at each control level from a ramp down under a positive DC input and a ramp back up under a negative one.

    The input may change in size along each ramp. Returns the gains and the times read on
    the falling and the rising ramp."""
    time = _vector(time, "time", 6)
    size = time.size
    control = _vector(control, "control", size)
    input_voltage = _vector(input_voltage, "input", size)
    output_voltage = _vector(output_voltage, "output", size)
    if not control.size == input_voltage.size == output_voltage.size == size:
        raise MeasureError("time, control, input and output do not pair up")
    positive = np.nonzero(input_voltage > 0)[0]
    negative = np.nonzero(input_voltage < 0)[0]
    if positive.size < 2 or negative.size < 2:
        raise MeasureError("the input does not take both signs")
    if positive[-1] >= negative[0] or np.any(np.diff(positive) != 1) or np.any(np.diff(negative) != 1):
        raise MeasureError("the input must hold positive, then negative, once each")
    down = ramp_times(time[positive], control[positive], levels, falling=True)
    up = ramp_times(time[negative], control[negative], levels, falling=False)
    rise = np.interp(down, time, output_voltage) - np.interp(up, time, output_voltage)
    step = np.interp(down, time, input_voltage) - np.interp(up, time, input_voltage)
    if np.any(rise <= 0):
        raise MeasureError("the output does not follow the input at every level")
    return 20 * np.log10(rise / step), down, up


def worst_difference(control, gain_db, spot_control, spot_gain_db, tolerance=1e-6):
    """Largest gap between a fine sweep and spot values, at the spot controls."""
    control = _vector(control, "control")
    gain_db = _vector(gain_db, "gain", control.size)
    spot_control = _vector(spot_control, "spot control", 1)
    spot_gain_db = _vector(spot_gain_db, "spot gain", spot_control.size)
    worst = 0.0
    for where, value in zip(spot_control, spot_gain_db):
        nearest = int(np.argmin(np.abs(control - where)))
        if abs(control[nearest] - where) > tolerance:
            raise MeasureError(f"no sweep point at control {where:.4f} V")
        worst = max(worst, abs(gain_db[nearest] - value))
    return worst


# NOISE

def noise_contributions(path, band):
    """Input-referred density of each instance from ngspice's integrated noise over a narrow band.

    The file is a 'print all' of the noise2 plot: inoise_total, then one line per device
    and per noise source of a device, each an rms voltage over the band. Noise sources
    (a device line with one more field, or a resistor line ending in _thermal or _1overf)
    are dropped, and the devices inside one kit instance are summed in power."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    values = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("onoise_total"):
            continue
        found = re.fullmatch(r"\s*inoise_total(\S*)\s*=\s*(\S+)\s*", line)
        if not found:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        try:
            values[found.group(1).lstrip("._")] = float(found.group(2))
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed value in {line!r}") from error
    if "" not in values or len(values) < 2:
        raise MeasureError(f"{path}: no total or no device lines")
    if band <= 0:
        raise MeasureError("band must be positive")
    power = {}
    for name, value in values.items():
        if not name or name.endswith(("_thermal", "_1overf")) or ("." in name and name.rsplit(".", 1)[0] in values):
            continue
        instance = re.sub(r"^[mr]\.", "", name)
        instance = re.sub(r"\.(msky130_fd_pr__\w+|rbody|rhead)$", "", instance)
        power[instance] = power.get(instance, 0.0) + value * value
    return {instance: float(np.sqrt(total / band)) for instance, total in power.items()}


# TRIM

def pick_code(gain_by_code, target_db):
    """Trim code whose minimum gain lies nearest the target; a tie goes to the code nearer 4."""
    if not gain_by_code:
        raise MeasureError("no trim code was simulated")
    for code, gain in gain_by_code.items():
        if not 0 <= code <= 7 or not np.isfinite(gain):
            raise MeasureError(f"code {code}: gain {gain}")
    return min(gain_by_code, key=lambda code: (abs(gain_by_code[code] - target_db), abs(code - 4), code))


# OFFSET

def balance_point(sweep, difference):
    """Sweep value at which the difference crosses zero, interpolated between the points on either side.

    The difference must cross exactly once, so a sweep that misses the balance, or a
    record that swings back and forth, gives no figure."""
    sweep = _vector(sweep, "sweep", 3)
    difference = _vector(difference, "difference", 3)
    if difference.size != sweep.size:
        raise MeasureError("sweep and difference differ in length")
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError("sweep does not rise")
    sign = np.sign(difference)
    nonzero = sign[sign != 0]
    changes = np.count_nonzero(nonzero[1:] != nonzero[:-1])
    if changes != 1:
        raise MeasureError(f"the difference changes sign {changes} times over the sweep, not once")
    zero = np.nonzero(sign == 0)[0]
    if zero.size:
        return float(sweep[zero[0]])
    index = np.nonzero(sign[1:] != sign[:-1])[0][0]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    return float(sweep[index] + fraction * (sweep[index + 1] - sweep[index]))

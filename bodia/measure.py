"""Figures that the benches hand to Python: integrated noise, CMRR, PSRR, tone amplitude, THD and noise by device."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_columns(path, columns):
    """Read an ngspice wrdata file and return its columns as float arrays.

    wrdata repeats the scale before every vector, so a file of n vectors has 2 n columns.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasureError(f"{path} is empty")
    for number, row in enumerate(rows, 1):
        if len(row) != columns:
            raise MeasureError(f"{path} line {number}: {len(row)} columns, expected {columns}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return [data[:, index] for index in range(columns)]


def integrated_noise(freq, density, f_low, f_high):
    """RMS of a noise density (V/sqrt(Hz)) from f_low to f_high, trapezoidal in power.

    The band edges need not be sweep points: the power density is interpolated there on
    logarithmic axes, as ngspice sweeps by decades.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or freq.shape != density.shape:
        raise MeasureError("noise spectrum needs at least two points with one density each")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("noise frequencies must be positive and rise")
    if np.any(density <= 0):
        raise MeasureError("noise density must be positive")
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise MeasureError(f"spectrum {freq[0]:g} to {freq[-1]:g} Hz does not span {f_low:g} to {f_high:g} Hz")
    log_freq = np.log(freq)
    log_power = np.log(density ** 2)
    inside = (freq > f_low) & (freq < f_high)
    band = np.concatenate([[f_low], freq[inside], [f_high]])
    power = np.exp(np.interp(np.log(band), log_freq, log_power))
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(band))))


def rejection_db(wanted, unwanted):
    """Ratio of a wanted gain to an unwanted one, in dB (CMRR, PSRR)."""
    wanted = abs(complex(wanted))
    unwanted = abs(complex(unwanted))
    if wanted <= 0:
        raise MeasureError("the wanted gain is zero")
    if unwanted <= 0:
        raise MeasureError("the unwanted gain is zero, so the ratio is not defined")
    return 20 * math.log10(wanted / unwanted)


def _whole_cycles(time, value, f0, cycles):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 4:
        raise MeasureError("waveform needs matching time and value arrays")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    span = cycles / f0
    start = time[-1] - span
    if start < time[0] - 1e-12:
        raise MeasureError(f"waveform is {time[-1] - time[0]:g} s long, shorter than {cycles} cycles")
    # resample on a uniform grid, because ngspice steps are uneven
    points = max(64 * cycles, 4096)
    grid = start + span * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def harmonics(time, value, f0, cycles, count):
    """Amplitudes (peak) of the first count harmonics of f0 over the last whole cycles."""
    grid, samples = _whole_cycles(time, value, f0, cycles)
    phase = 2 * np.pi * f0 * (grid - grid[0])
    result = []
    for order in range(1, count + 1):
        cosine = np.mean(samples * np.cos(order * phase))
        sine = np.mean(samples * np.sin(order * phase))
        result.append(2 * math.hypot(cosine, sine))
    return result


def tone_amplitude(time, value, f0, cycles):
    """Peak amplitude of the f0 component over the last whole cycles."""
    return harmonics(time, value, f0, cycles, 1)[0]


def thd_db(time, value, f0, cycles, count=10):
    """Total harmonic distortion, harmonics 2 to count against the fundamental, in dB."""
    amplitudes = harmonics(time, value, f0, cycles, count)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    distortion = math.sqrt(sum(a * a for a in amplitudes[1:]))
    if distortion <= 0:
        raise MeasureError("no harmonic at all, so THD is not defined")
    return 20 * math.log10(distortion / amplitudes[0])


def worst(values, pick):
    """The worst of several figures: pick is 'max' or 'min'."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError("no finite figure to pick from")
    if pick == "max":
        return max(values)
    if pick == "min":
        return min(values)
    raise MeasureError(f"unknown pick {pick}")


def farthest(values, nominal):
    """The figure farthest from its nominal value, as a ratio, kept with its own sign."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values) or nominal == 0:
        raise MeasureError("no finite figure to pick from")
    return max(values, key=lambda v: abs(v / nominal - 1))


def linear_range(time, source, output, f0, gain, centre, fit_span, tolerance):
    """Output levels between which the output follows a sine at f0 within tolerance.

    The sine (with its offset and phase) is fitted to the output where it stays within
    fit_span of centre, the output's rest level. Each side of the range is the first fitted
    level, moving outward from centre, at which the output leaves the fit while the sine
    moves away from centre. The return from a clip is left out, since it shows the chain's
    recovery from overload and not how far it reaches, and so is an output that meets the
    sine again beyond its first departure (at a rail). The fit's amplitude must be near gain
    times the source's, or the output is not following its source.
    """
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if not (time.size == source.size == output.size) or time.size < 8:
        raise MeasureError("range needs matching time, source and output arrays")
    phase = 2 * np.pi * f0 * time
    basis = np.column_stack([np.ones_like(time), np.sin(phase), np.cos(phase)])
    source_fit = np.linalg.lstsq(basis, source, rcond=None)[0]
    middle = np.abs(output - centre) <= fit_span
    if np.count_nonzero(middle) < 8:
        raise MeasureError("too few points near the rest level to fit the sine")
    fit = np.linalg.lstsq(basis[middle], output[middle], rcond=None)[0]
    ratio = np.hypot(fit[1], fit[2]) / (gain * np.hypot(source_fit[1], source_fit[2]))
    if not 0.5 < ratio < 1.5:
        raise MeasureError(f"the output follows its source at {ratio:g} times the nominal gain")
    line = basis @ fit
    outward = (line - centre) * np.gradient(line, time) >= 0
    good = np.abs(output - line) <= tolerance
    above = outward & (line >= centre)
    below = outward & (line <= centre)
    first_high = np.min(line[~good & above], initial=np.inf)
    first_low = np.max(line[~good & below], initial=-np.inf)
    upper = good & above & (line < first_high)
    lower = good & below & (line > first_low)
    if not np.any(upper) or not np.any(lower):
        raise MeasureError("the output does not follow its source at its rest level")
    return float(np.min(line[lower])), float(np.max(line[upper]))


def read_raw(path):
    """Read a real ngspice raw file written with filetype=ascii, as a dict of arrays by vector name."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    head, separator, body = text.partition("Values:")
    if not separator:
        raise MeasureError(f"{path} has no values")
    names = []
    count = points = None
    in_variables = False
    for line in head.splitlines():
        if line.startswith("Flags:") and "complex" in line:
            raise MeasureError(f"{path} is complex, and only real plots are read")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            names.append(line.split()[1])
    if count is None or points is None or len(names) != count:
        raise MeasureError(f"{path}: header lists {len(names)} variables, expected {count}")
    try:
        values = np.array(body.split(), dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if values.size != points * (count + 1):
        raise MeasureError(f"{path}: {values.size} values, expected {points * (count + 1)}")
    table = values.reshape(points, count + 1)[:, 1:]
    return {name: table[:, index] for index, name in enumerate(names)}


def band_power(freq, power, f_low, f_high):
    """Integral of a power density from f_low to f_high, trapezoidal, zeros allowed.

    Unlike integrated_noise, the density may vanish (a source that is off), so the band
    edges are interpolated linearly on a logarithmic frequency axis.
    """
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(power, dtype=float)
    if freq.size < 2 or freq.shape != power.shape:
        raise MeasureError("band power needs at least two points with one density each")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and rise")
    if np.any(power < 0) or not np.all(np.isfinite(power)):
        raise MeasureError("power density must be finite and not negative")
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise MeasureError(f"spectrum {freq[0]:g} to {freq[-1]:g} Hz does not span {f_low:g} to {f_high:g} Hz")
    inside = (freq > f_low) & (freq < f_high)
    band = np.concatenate([[f_low], freq[inside], [f_high]])
    values = np.interp(np.log(band), np.log(freq), power)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(band)))


_NOISE_TOTALS = ("onoise_spectrum", "inoise_spectrum")


def noise_by_instance(vectors):
    """Output noise density of every instance, from the vectors of an ngspice noise plot.

    ngspice gives each device a total and its parts (onoise.m.X.MODEL and onoise.m.X.MODEL.id,
    onoise_r.X.rbody and onoise_r.X.rbody_thermal). The parts are dropped, and the totals of
    the primitives inside one instance (rbody and rhead of a resistor) are summed in power
    under the instance's path (xina.xa1.xminp).
    """
    names = [name for name in vectors if name.startswith("onoise") and name not in _NOISE_TOTALS]
    known = set(names)
    power = {}
    for name in names:
        if any(name[:index] in known for index, char in enumerate(name) if char in "._"):
            continue
        device = name[len("onoise") + 1:]
        parts = device.split(".")
        instance = ".".join(parts[1:-1]) if len(parts) > 2 else device
        power[instance] = power.get(instance, 0) + np.asarray(vectors[name], dtype=float) ** 2
    if not power:
        raise MeasureError("the noise plot holds no device")
    return {instance: np.sqrt(value) for instance, value in power.items()}


def span_around(x, good, x0):
    """Lowest and highest x of the unbroken run of good points that holds x0."""
    x = np.asarray(x, dtype=float)
    good = np.asarray(good, dtype=bool)
    if x.size != good.size or x.size < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError("span needs rising x with one flag each")
    if not x[0] <= x0 <= x[-1]:
        raise MeasureError(f"{x0:g} lies outside {x[0]:g} to {x[-1]:g}")
    start = int(np.argmin(np.abs(x - x0)))
    if not good[start]:
        raise MeasureError(f"the condition does not hold at {x0:g}")
    low = start
    while low > 0 and good[low - 1]:
        low -= 1
    high = start
    while high < x.size - 1 and good[high + 1]:
        high += 1
    return float(x[low]), float(x[high])


def _bias_for(delta, current, target):
    """The bias at which a device sweep (current rising with bias) carries target."""
    if not np.all(np.diff(current) > 0):
        raise MeasureError("a device's current does not rise with its bias over the sweep")
    if not current[0] <= target <= current[-1]:
        raise MeasureError(f"{target:.3g} A lies outside the swept {current[0]:.3g} to {current[-1]:.3g} A")
    return float(np.interp(target, current, delta))


def stack_drop(delta, upstream, downstream, wells, open_current=0.0):
    """Drop along a pseudo-resistor stack from its driven end to its open end.

    Pair k (0 at the driven end) has its upstream device's drain towards the driven end and its
    downstream device's drain towards the open end, each with its source, gate and well at the
    pair's middle. upstream[k] and downstream[k] are the currents into those drains at the drain's
    bias delta above the middle, and wells[k] the current that pair k's well takes to the
    substrate. open_current leaves the open end (an open switch's leakage, say), so each device
    carries it and the wells beyond it.
    """
    delta = np.asarray(delta, dtype=float)
    order = np.argsort(delta)
    delta = delta[order]
    if not len(upstream) == len(downstream) == len(wells) or not len(wells):
        raise MeasureError("a stack needs as many upstream and downstream devices as wells")
    flow = float(open_current)
    drop = 0.0
    for k in reversed(range(len(wells))):
        drop -= _bias_for(delta, np.asarray(downstream[k], dtype=float)[order], -flow)
        flow += float(wells[k])
        drop += _bias_for(delta, np.asarray(upstream[k], dtype=float)[order], flow)
    return drop

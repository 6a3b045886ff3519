# =============================================================================
# measure.py    Testbench measurements on simulator results
# =============================================================================
"""Measurements that the Ugaro testbenches take on ngspice results.

Every function takes numpy arrays, or anything numpy turns into a numeric
array, and raises ValueError on empty input, mismatched lengths, NaN or
infinite values, and values that no circuit can produce (a noise PSD that is
zero or negative, for example). A measurement that cannot be taken is never
returned as a number.
"""

import math
import numbers
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
MILLIWATT = 1e-3

GRID_PER_CYCLE = 32
RAW_PER_CYCLE = 8
MIN_CYCLES = 2

_NUMBER = re.compile(r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?")


class NoiseShareError(ValueError):
    """Source resistor noise that does not match 4kTR|H|^2."""


# =============================================================================
# Input checks
# =============================================================================
def _array(name, values, ndim=(1,), allow_complex=False):
    try:
        array = np.asarray(values)
    except ValueError as error:
        raise ValueError(f"{name} is not a numeric array: {error}") from None
    kinds = "iufc" if allow_complex else "iuf"
    if array.dtype.kind not in kinds:
        wanted = "numbers" if allow_complex else "real numbers"
        raise ValueError(f"{name} does not hold {wanted} (dtype {array.dtype})")
    if array.ndim not in ndim:
        raise ValueError(f"{name} has shape {array.shape}, expected {ndim[0]} dimension(s)")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array.astype(complex if allow_complex else float)


def _positive(name, array):
    if np.any(array <= 0):
        raise ValueError(f"{name} holds zero or negative values, which no noise PSD can have")
    return array


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        listed = ", ".join(f"{name} {length}" for name, length in lengths.items())
        raise ValueError(f"lengths differ: {listed}")


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} {value!r} is not a real number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} {value!r} is not finite")
    return value


def _positive_real(name, value):
    value = _real(name, value)
    if value <= 0:
        raise ValueError(f"{name} {value!r} must be positive")
    return value


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")


def _two_port(name, values):
    array = _array(name, values, ndim=(3,), allow_complex=True)
    if array.shape[1:] != (2, 2):
        raise ValueError(f"{name} has shape {array.shape}, expected (N, 2, 2)")
    return array


# =============================================================================
# Noise
# =============================================================================
def noise_figure_db(total, source):
    """Noise figure in dB per point, 10 log10(total / source).

    ``total`` is the output noise PSD and ``source`` the part of it due to the
    source resistor alone, both in V^2/Hz.
    """
    total = _positive("total", _array("total", total))
    source = _positive("source", _array("source", source))
    _same_length(total=total, source=source)
    if np.any(total < source):
        raise ValueError("total noise is below the source share at some point, "
                         "which would make the noise figure negative")
    return 10.0 * np.log10(total / source)


def source_share_error(source, total, input_referred, resistance, kelvin=290.0):
    """Largest relative error of the source resistor noise against 4kTR|H|^2.

    ``total`` (onoise) and ``input_referred`` (inoise) are the ngspice .noise
    PSDs in V^2/Hz, so |H|^2 = total / input_referred. Note that ngspice gives
    V/sqrt(Hz) spectra, which must be squared before they are passed here.
    """
    source = _positive("source", _array("source", source))
    total = _positive("total", _array("total", total))
    input_referred = _positive("input_referred", _array("input_referred", input_referred))
    _same_length(source=source, total=total, input_referred=input_referred)
    resistance = _positive_real("resistance", resistance)
    kelvin = _positive_real("kelvin", kelvin)

    gain = total / input_referred
    expected = 4.0 * BOLTZMANN * kelvin * resistance * gain
    return float(np.max(np.abs(source / expected - 1.0)))


def check_source_share(source, total, input_referred, resistance, kelvin=290.0,
                       tolerance=0.01):
    """Return the source share error, raising NoiseShareError above tolerance."""
    tolerance = _positive_real("tolerance", tolerance)
    error = source_share_error(source, total, input_referred, resistance, kelvin)
    if error > tolerance:
        raise NoiseShareError(f"source resistor noise is off 4kTR|H|^2 by {error:.3%}, "
                              f"above the {tolerance:.3%} tolerance")
    return error


def band_power(freq, psd, low, high):
    """Integral of a PSD in V^2/Hz over [low, high] Hz, in V^2.

    The trapezoid rule is used, with the PSD interpolated linearly at the band
    edges. The frequencies must be strictly increasing and cover the band.
    """
    freq = _array("freq", freq)
    psd = _positive("psd", _array("psd", psd))
    _same_length(freq=freq, psd=psd)
    if len(freq) < 2:
        raise ValueError("freq needs at least two points")
    if freq[0] < 0:
        raise ValueError("freq holds negative frequencies")
    _increasing("freq", freq)
    low = _real("low", low)
    high = _real("high", high)
    if not low < high:
        raise ValueError(f"band edges {low:g} and {high:g} Hz are not in increasing order")
    if low < freq[0] or high > freq[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz is not covered by data "
                         f"from {freq[0]:g} to {freq[-1]:g} Hz")

    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    values = np.interp(points, freq, psd)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2.0))


def dbm(power_v2, resistance):
    """Power in dBm of a mean square voltage across a resistance."""
    power = _array("power_v2", power_v2, ndim=(0, 1))
    if np.any(power <= 0):
        raise ValueError("power_v2 holds zero or negative values")
    resistance = _positive_real("resistance", resistance)
    result = 10.0 * np.log10(power / resistance / MILLIWATT)
    return float(result) if result.ndim == 0 else result


# =============================================================================
# Two-port networks
# =============================================================================
def s_from_z(z, z0):
    """Power-wave S-parameters from Z-parameters of shape (N, 2, 2).

    ``z0`` holds the real reference impedance of each port, which can differ
    (50 ohm single-ended in, 100 ohm differential out, for example).
    S = F (Z - G)(Z + G)^-1 F^-1 with G = diag(z0), F = diag(1 / (2 sqrt(z0))).
    """
    z = _two_port("z", z)
    z0 = _positive("z0", _array("z0", z0))
    if z0.shape != (2,):
        raise ValueError(f"z0 has shape {z0.shape}, expected one impedance per port")

    reference = np.diag(z0)
    scale = np.diag(1.0 / (2.0 * np.sqrt(z0)))
    unscale = np.diag(2.0 * np.sqrt(z0))
    try:
        s = scale @ (z - reference) @ np.linalg.inv(z + reference) @ unscale
    except np.linalg.LinAlgError:
        raise ValueError("Z + diag(z0) is singular at some point") from None
    if not np.all(np.isfinite(s)):
        raise ValueError("S is not finite at some point")
    return s


def z_from_drives(v1_a, v2_a, v1_b, v2_b, current_a, current_b):
    """Z-parameters of shape (N, 2, 2) from two AC runs.

    Run a drives port 1 with ``current_a`` and leaves port 2 open. Run b
    drives port 2 with ``current_b`` and leaves port 1 open. The currents can
    be scalars or one value per point.
    """
    voltages = {name: _array(name, values, allow_complex=True)
                for name, values in (("v1_a", v1_a), ("v2_a", v2_a),
                                     ("v1_b", v1_b), ("v2_b", v2_b))}
    _same_length(**voltages)
    points = len(voltages["v1_a"])

    currents = {}
    for name, values in (("current_a", current_a), ("current_b", current_b)):
        current = _array(name, values, ndim=(0, 1), allow_complex=True)
        if current.ndim == 1 and len(current) != points:
            raise ValueError(f"{name} has {len(current)} points, the voltages {points}")
        if np.any(current == 0):
            raise ValueError(f"{name} is zero at some point")
        currents[name] = current

    z = np.empty((points, 2, 2), dtype=complex)
    z[:, 0, 0] = voltages["v1_a"] / currents["current_a"]
    z[:, 1, 0] = voltages["v2_a"] / currents["current_a"]
    z[:, 0, 1] = voltages["v1_b"] / currents["current_b"]
    z[:, 1, 1] = voltages["v2_b"] / currents["current_b"]
    return z


def _delta(s):
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def delta_magnitude(s):
    """|S11 S22 - S12 S21| per point."""
    return np.abs(_delta(_two_port("s", s)))


def mu_factor(s):
    """Edwards-Sinsky stability factor mu per point.

    mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|). A two-port is
    unconditionally stable exactly where mu > 1, with no second condition.
    """
    s = _two_port("s", s)
    denominator = np.abs(s[:, 1, 1] - _delta(s) * np.conj(s[:, 0, 0])) + np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(denominator == 0):
        raise ValueError("mu is undefined where S22 - Delta conj(S11) and S12 S21 both vanish")
    return (1.0 - np.abs(s[:, 0, 0]) ** 2) / denominator


def rollett_k(s):
    """Rollett stability factor K per point.

    K is +inf where S12 S21 is exactly zero, as for a unilateral network.
    """
    s = _two_port("s", s)
    loop = s[:, 0, 1] * s[:, 1, 0]
    numerator = (1.0 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2
                 + np.abs(_delta(s)) ** 2)
    k = np.full(len(s), np.inf)
    coupled = loop != 0
    k[coupled] = numerator[coupled] / (2.0 * np.abs(loop[coupled]))
    return k


# =============================================================================
# Transient
# =============================================================================
def _waveform(time, voltage, frequency, start, stop):
    time, voltage, start, stop = _window(time, voltage, start, stop)
    return time, voltage, _positive_real("frequency", frequency), start, stop


def _window(time, voltage, start, stop):
    time = _array("time", time)
    voltage = _array("voltage", voltage)
    _same_length(time=time, voltage=voltage)
    _increasing("time", time)
    start = _real("start", start)
    stop = _real("stop", stop)
    if not start < stop:
        raise ValueError(f"window {start:g} to {stop:g} s is not in increasing order")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the data "
                         f"from {time[0]:g} to {time[-1]:g} s")
    return time, voltage, start, stop


def tone_amplitude(time, voltage, frequency, start, stop):
    """Peak amplitude of a tone of known frequency in the window [start, stop].

    ngspice takes uneven time steps, so the waveform is first interpolated
    linearly onto a uniform grid of at least 32 points per cycle. Then
    a cos + b sin + c + d t is fitted by least squares and sqrt(a^2 + b^2) is
    returned. The window must hold at least 2 cycles and at least 8 raw
    samples per cycle.
    """
    time, voltage, frequency, start, stop = _waveform(time, voltage, frequency, start, stop)

    cycles = (stop - start) * frequency
    if cycles < MIN_CYCLES:
        raise ValueError(f"window holds {cycles:.3g} cycles of {frequency:g} Hz, "
                         f"fewer than {MIN_CYCLES}")
    raw = int(np.count_nonzero((time >= start) & (time <= stop)))
    if raw < RAW_PER_CYCLE * cycles:
        raise ValueError(f"window holds {raw} samples over {cycles:.3g} cycles, "
                         f"fewer than {RAW_PER_CYCLE} per cycle")

    points = int(math.ceil(GRID_PER_CYCLE * cycles)) + 1
    grid = np.linspace(start, stop, points)
    wave = np.interp(grid, time, voltage)

    # Centre and scale the ramp term to keep the fit well conditioned
    phase = 2.0 * np.pi * frequency * (grid - start)
    ramp = (grid - 0.5 * (start + stop)) / (stop - start)
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones(points), ramp))
    coefficients, _, _, _ = np.linalg.lstsq(basis, wave, rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def window_average(time, values, start, stop):
    """Time average of a sampled waveform over [start, stop], trapezoid rule.

    The waveform is interpolated linearly at the window edges, which must lie
    inside the data.
    """
    time, values, start, stop = _window(time, values, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2.0) / (stop - start))


def settling_time(time, voltage, frequency, start, stop, fit_start, tolerance):
    """Time after ``start`` at which a tone settles to within ``tolerance``.

    The tone is fitted as a cos + b sin + c over the settled part
    [fit_start, stop] and again over windows of two cycles stepped by half a
    cycle from ``start``. The time is the end of the last window whose tone
    (a, b) or level c departs from the settled fit by more than
    ``tolerance``, less ``start``; zero means settled from ``start`` on. A
    window fit averages out the error of the linear interpolation between
    time points, which a point-by-point residual would read as unsettled.
    """
    time, voltage, frequency, start, stop = _waveform(time, voltage, frequency, start, stop)
    tolerance = _positive_real("tolerance", tolerance)
    fit_start = _real("fit_start", fit_start)
    if not start < fit_start < stop:
        raise ValueError(f"start {start:g}, fit_start {fit_start:g} and stop {stop:g} s are not in increasing order")
    if (stop - fit_start) * frequency < MIN_CYCLES:
        raise ValueError(f"the settled part holds fewer than {MIN_CYCLES} cycles")

    def fit(first, last):
        points = int(math.ceil(GRID_PER_CYCLE * (last - first) * frequency)) + 1
        grid = np.linspace(first, last, points)
        phase = 2.0 * np.pi * frequency * grid
        basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones(points)))
        coefficients, _, _, _ = np.linalg.lstsq(basis, np.interp(grid, time, voltage), rcond=None)
        return coefficients

    settled = fit(fit_start, stop)
    width = MIN_CYCLES / frequency
    last = 0.0
    first = start
    while first + width <= fit_start:
        window = fit(first, first + width)
        tone = math.hypot(window[0] - settled[0], window[1] - settled[1])
        if max(tone, abs(window[2] - settled[2])) > tolerance:
            last = first + width - start
        first += width / 4
    return float(last)


# =============================================================================
# ngspice wrdata files
# =============================================================================
def _wrdata_layouts(tokens, names):
    """Every way the header tokens can be read as the named vectors.

    Returns a set of layouts, each a tuple of (scale column, value columns)
    per vector. Names can hold spaces, so they are matched token by token.
    """
    scale = names[0].split()
    vectors = [name.split() for name in names[1:]]
    found = set()

    def match(position, words):
        return tokens[position:position + len(words)] == words

    def walk(single, position, column, index, layout):
        if index == len(vectors):
            if position == len(tokens):
                found.add(tuple(layout))
            return
        scale_column = 0
        if not single:
            if not match(position, scale):
                return
            scale_column = column
            position += len(scale)
            column += 1
        words = vectors[index]
        for width in (1, 2):
            end = position + width * len(words)
            if all(match(position + part * len(words), words) for part in range(width)):
                values = tuple(range(column, column + width))
                walk(single, end, column + width, index + 1, layout + [(scale_column, values)])

    if match(0, scale):
        walk(True, len(scale), 1, 0, [])
        walk(False, 0, 0, 0, [])
    return found


def read_wrdata(path, columns):
    """Read an ASCII file written by the ngspice ``wrdata`` command.

    ``columns`` names the scale vector first (``frequency``, ``time``) and
    then the vectors in the order they were given to wrdata. One numpy array
    is returned per name. Complex vectors come back complex and real vectors
    real.

    The file must be written with ``set wr_vecnames``, so its first line names
    the columns. ngspice 45 writes one whitespace-separated row per point, each
    field as %e (``set numdgt`` gives more digits). A real vector takes one
    column and a complex vector two (real part, then imaginary part), both
    headed by the vector name. Without ``set wr_singlescale`` each vector is
    preceded by its own copy of the scale column::

        frequency  v(out)  v(out)  frequency  vdb(out)

    and with it the scale is written once, first::

        frequency  v(out)  v(out)  vdb(out)

    Both layouts are accepted and told apart by the header, and the scale
    copies must agree. Blank lines are skipped.
    """
    if isinstance(columns, str):
        raise ValueError("columns must be a sequence of vector names, not one string")
    names = list(columns)
    if len(names) < 2:
        raise ValueError("columns must name the scale and at least one vector")
    for name in names:
        if not isinstance(name, str) or not name.split():
            raise ValueError(f"column name {name!r} is not a vector name")

    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path} is not an ASCII wrdata file") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    header = lines[0][1]
    layouts = _wrdata_layouts(header.split(), names)
    if not layouts:
        raise ValueError(f"{path} header {header.strip()!r} does not name {names} "
                         "(write it with set wr_vecnames)")
    if len(layouts) > 1:
        raise ValueError(f"{path} header {header.strip()!r} can be read more than one way")
    layout = layouts.pop()
    width = max(values[-1] for _, values in layout) + 1

    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path} has a header and no rows")
    data = np.empty((len(rows), width))
    for row, (number, line) in enumerate(rows):
        fields = line.split()
        if len(fields) != width:
            raise ValueError(f"{path} line {number}: {len(fields)} fields where the header "
                             f"names {width}")
        for field in fields:
            if not _NUMBER.fullmatch(field):
                raise ValueError(f"{path} line {number}: {field!r} is not a number")
        data[row] = [float(field) for field in fields]
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds values out of floating point range")

    scale_columns = sorted({scale for scale, _ in layout})
    scale = data[:, scale_columns[0]]
    for column in scale_columns[1:]:
        if not np.array_equal(data[:, column], scale):
            raise ValueError(f"{path} vectors do not share one scale")

    result = [scale]
    for _, values in layout:
        if len(values) == 1:
            result.append(data[:, values[0]])
        else:
            result.append(data[:, values[0]] + 1j * data[:, values[1]])
    return result


# =============================================================================
# Worst case
# =============================================================================
def worst(values, sense):
    """Worst of the values: the least for sense "min", the greatest for "max"."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense {sense!r} is neither 'min' nor 'max'")
    values = _array("values", values)
    return float(values.min() if sense == "min" else values.max())

"""DNL, endpoint INL, zero-code offset, settling time, slopes and band edges of the DAC's output current."""

from pathlib import Path

import numpy as np

CODES = 128
ZERO_CODE = 64


def read_table(path, columns):
    """Rows of numbers under one header line, as written by ngspice's wrdata; '#' lines are comments."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ValueError(f"{path}: the file is empty")
    header, *rows = lines
    if len(header.split()) != columns:
        raise ValueError(f"{path}: the header has {len(header.split())} names, expected {columns}")
    if not rows:
        raise ValueError(f"{path}: no rows under the header")
    table = []
    for number, row in enumerate(rows, start=2):
        words = row.split()
        if len(words) != columns:
            raise ValueError(f"{path}: row {number} has {len(words)} values, expected {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}: row {number} is not numbers: {row.strip()!r}") from None
        if not all(np.isfinite(values)):
            raise ValueError(f"{path}: row {number} holds a value that is not finite")
        table.append(values)
    return np.array(table)


def read_sweep(path):
    """The output current at codes 0 to 127, from a two-column file of code and current."""
    table = read_table(path, 2)
    codes, current = table[:, 0], table[:, 1]
    if len(codes) != CODES:
        raise ValueError(f"{path}: {len(codes)} codes, expected {CODES}")
    if not np.allclose(codes, np.arange(CODES), rtol=0, atol=1e-6):
        raise ValueError(f"{path}: the codes are not 0 to {CODES - 1} in order")
    return current


def _checked(current):
    current = np.asarray(current, dtype=float)
    if current.shape != (CODES,):
        raise ValueError(f"expected {CODES} codes, got shape {current.shape}")
    if not np.all(np.isfinite(current)):
        raise ValueError("the transfer curve holds a value that is not finite")
    return current


def endpoint_lsb(current):
    """The mean step from code 0 to code 127."""
    current = _checked(current)
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError(f"the curve does not rise from code 0 to code {CODES - 1} (endpoint LSB {lsb:g})")
    return lsb


def dnl(current):
    """Each step's error in endpoint LSB; entry k is the step from code k to k + 1."""
    current = _checked(current)
    return np.diff(current) / endpoint_lsb(current) - 1


def inl(current):
    """Each code's distance from the line through codes 0 and 127, in endpoint LSB."""
    current = _checked(current)
    lsb = endpoint_lsb(current)
    return (current - (current[0] + lsb * np.arange(CODES))) / lsb


def worst(errors):
    """The largest magnitude, whatever its sign."""
    return float(np.max(np.abs(errors)))


def zero_offset(current, lsb):
    """The signed output at code 64 in the given (nominal) LSB."""
    if not lsb > 0:
        raise ValueError(f"the nominal LSB must be positive, got {lsb!r}")
    return float(_checked(current)[ZERO_CODE] / lsb)


def settling_time(time, signal, edge, final, band, window_end):
    """Time from the input edge until the signal stays within band of final, up to window_end.

    The crossing into the band is interpolated between samples. A signal that is outside the band at
    the window's end has not settled, so that raises ValueError rather than giving a time.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError(f"time and signal differ in shape: {time.shape} and {signal.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time does not increase")
    if not (np.isfinite(final) and band > 0):
        raise ValueError(f"need a finite final value and a positive band, got {final!r} and {band!r}")
    if not edge < window_end:
        raise ValueError(f"the window ends at {window_end:g} s, not after the edge at {edge:g} s")
    if time[-1] < window_end * (1 - 1e-9):
        raise ValueError(f"the waveform ends at {time[-1]:g} s, before the window's end at {window_end:g} s")

    inside_window = (time >= edge) & (time <= window_end)
    time, signal = time[inside_window], signal[inside_window]
    if len(time) < 2:
        raise ValueError(f"fewer than two samples between {edge:g} s and {window_end:g} s")
    distance = np.abs(signal - final)
    outside = np.flatnonzero(distance > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise ValueError(f"not settled: {distance[-1]:g} from the final value at {time[-1]:g} s, band {band:g}")

    share = (distance[last] - band) / (distance[last] - distance[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - edge)


def model_error_lsb(model, circuit, lsb):
    """Worst |model - transistors| over the 128 codes, in LSB."""
    if not lsb > 0:
        raise ValueError(f"the LSB must be positive, got {lsb}")
    model = _checked(model)
    circuit = _checked(circuit)
    return float(np.max(np.abs(model - circuit)) / lsb)


def _checked_curve(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"x and y differ in shape: {x.shape} and {y.shape}")
    if len(x) < 2:
        raise ValueError(f"a curve needs two points at least, got {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("the curve holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x does not increase")
    return x, y


def value_at(x, y, at):
    """y at x = at, interpolated on a straight line between the two samples around it."""
    x, y = _checked_curve(x, y)
    if not x[0] - 1e-12 <= at <= x[-1] + 1e-12:
        raise ValueError(f"{at:g} is outside the curve, which runs from {x[0]:g} to {x[-1]:g}")
    return float(np.interp(at, x, y))


def slope(x, y, centre, half_width):
    """dy/dx by central difference between centre - half_width and centre + half_width."""
    if not half_width > 0:
        raise ValueError(f"the half width must be positive, got {half_width!r}")
    upper = value_at(x, y, centre + half_width)
    lower = value_at(x, y, centre - half_width)
    return (upper - lower) / (2 * half_width)


def band_edges(x, y, centre, band):
    """Both ends of the stretch of x around centre over which y stays within band of y(centre).

    Each end is interpolated where y - y(centre) crosses +band or -band, whichever it leaves by.
    An end is None where y stays within the band up to that end of the curve.
    """
    x, y = _checked_curve(x, y)
    if not band > 0:
        raise ValueError(f"the band must be positive, got {band!r}")
    level = value_at(x, y, centre)
    distance = y - level

    def edge(order):
        # walk outward from centre; the last point inside starts at centre itself
        previous_x, previous_d = centre, 0.0
        for index in order:
            if abs(distance[index]) > band:
                bound = np.sign(distance[index]) * band
                share = (bound - previous_d) / (distance[index] - previous_d)
                return float(previous_x + share * (x[index] - previous_x))
            previous_x, previous_d = x[index], distance[index]
        return None

    below = np.flatnonzero(x < centre)[::-1]
    above = np.flatnonzero(x > centre)
    return edge(below), edge(above)


def _checked_wave(time, *signals):
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    for signal in signals:
        if time.ndim != 1 or signal.shape != time.shape:
            raise ValueError(f"time and signal differ in shape: {time.shape} and {signal.shape}")
    if not all(np.all(np.isfinite(values)) for values in (time, *signals)):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, signals


def _window(time, start, end):
    if not start < end:
        raise ValueError(f"the window ends at {end:g} s, not after its start at {start:g} s")
    if time[0] > start + 1e-15 or time[-1] < end * (1 - 1e-9):
        raise ValueError(f"the waveform runs from {time[0]:g} s to {time[-1]:g} s, "
                         f"not over the window {start:g} s to {end:g} s")
    inside = np.flatnonzero((time > start) & (time < end))
    # the window's ends, interpolated, and every sample between them
    return np.concatenate([[start], time[inside], [end]])


def kick(time, signal, start, end):
    """Largest distance of signal from its value at start, over start to end, either sign."""
    time, (signal,) = _checked_wave(time, signal)
    points = _window(time, start, end)
    values = np.interp(points, time, signal)
    return float(np.max(np.abs(values - values[0])))


def crossing_level(time, upper, lower, start, end):
    """The level at which upper, above lower at start, first meets lower between start and end.

    Both are taken as straight lines between samples, so the crossing is interpolated between the
    two samples around it. Lines that are level at start, or that do not meet, raise ValueError.
    """
    time, (upper, lower) = _checked_wave(time, upper, lower)
    points = _window(time, start, end)
    high = np.interp(points, time, upper)
    gap = high - np.interp(points, time, lower)
    if not gap[0] > 0:
        raise ValueError(f"not above the other line at {start:g} s (by {gap[0]:g} V)")
    met = np.flatnonzero(gap <= 0)
    if met.size == 0:
        raise ValueError(f"the lines do not cross between {start:g} s and {end:g} s")
    after = met[0]
    share = gap[after - 1] / (gap[after - 1] - gap[after])
    return float(high[after - 1] + share * (high[after] - high[after - 1]))


def passing_time(time, signal, level, start, end, falling, last=False):
    """The time at which signal first passes level between start and end, downwards where falling;
    with last, the time of its last pass, after which it stays past the level to the window's end.

    The signal is taken as a straight line between samples, so the time is interpolated between the
    two samples around the pass. A signal that is already past the level at start, that does not
    reach it, or (with last) that is back on its first side at the end raises ValueError.
    """
    time, (signal,) = _checked_wave(time, signal)
    points = _window(time, start, end)
    # distance still to go to the level, positive on the first side
    ahead = np.interp(points, time, signal) - level
    if not falling:
        ahead = -ahead
    side = "below" if falling else "above"
    if not ahead[0] > 0:
        raise ValueError(f"already {side} {level:g} V at {start:g} s")
    passed = np.flatnonzero((ahead[:-1] > 0) & (ahead[1:] <= 0)) + 1
    if passed.size == 0:
        direction = "fall" if falling else "rise"
        raise ValueError(f"does not {direction} to {level:g} V between {start:g} s and {end:g} s")
    if last and ahead[-1] > 0:
        raise ValueError(f"does not stay {side} {level:g} V to {end:g} s")
    after = passed[-1] if last else passed[0]
    share = ahead[after - 1] / (ahead[after - 1] - ahead[after])
    return float(points[after - 1] + share * (points[after] - points[after - 1]))

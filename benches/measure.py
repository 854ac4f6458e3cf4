import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    # wrdata with wr_singlescale and wr_vecnames: a complex vector takes two
    # columns under the same name, real part first
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows and header disagree")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")

    table = {header[0]: data[:, 0]}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name} (have {', '.join(table)})")
    return table[name]


def crossover(freq, loop):
    magnitude = np.abs(loop)
    above = magnitude >= 1.0
    if not above[0]:
        raise MeasureError("loop gain is below one at the lowest frequency")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise MeasureError("loop gain never falls through one")
    i = falls[0]
    # interpolate on log magnitude against log frequency
    m0, m1 = np.log(magnitude[i]), np.log(magnitude[i + 1])
    f0, f1 = np.log(freq[i]), np.log(freq[i + 1])
    share = m0 / (m0 - m1)
    return float(np.exp(f0 + share * (f1 - f0))), i, share


def phase_margin(freq, loop):
    # loop is the return ratio T with closed loop A / (1 + T), so a stable
    # single pole loop has a phase of -90 degrees at crossover
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(freq) < 2 or len(freq) != len(loop):
        raise MeasureError("frequency and loop gain disagree")
    f_cross, i, share = crossover(freq, loop)
    phase = np.unwrap(np.angle(loop))
    # bring the low-frequency phase into (-180, 180]
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    at_cross = phase[i] + share * (phase[i + 1] - phase[i])
    return float(180.0 + np.degrees(at_cross)), f_cross


def gain_db(gain):
    value = abs(gain)
    if value <= 0:
        raise MeasureError("zero gain")
    return float(20 * np.log10(value))


def settle_time(time, signal, start, end, tolerance):
    # time after start until signal stays within tolerance times its change
    # over [start, end] of its value at end
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    window = (time >= start) & (time <= end)
    if window.sum() < 3:
        raise MeasureError("too few points in the settling window")
    t, y = time[window], signal[window]
    final = y[-1]
    step = abs(final - np.interp(start, time, signal))
    if step <= 0:
        raise MeasureError("no step in the settling window")
    outside = np.nonzero(np.abs(y - final) > tolerance * step)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t):
        raise MeasureError("never settles inside the window")
    return float(t[last + 1] - start)


def worst(values, lowest=True):
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick from")
    if any(not np.isfinite(v) for v in values):
        raise MeasureError("a figure is nan or inf")
    return min(values) if lowest else max(values)


def double_injection(va, vb, ia, ib):
    # Middlebrook's double injection across a break between side a, which is
    # driven by the loop, and side b, which drives it. va and vb come from a
    # voltage injected in series (vb - va), ia and ib are the currents from
    # the junction into each side for a current injected there.
    va, vb = np.asarray(va, dtype=complex), np.asarray(vb, dtype=complex)
    ia, ib = np.asarray(ia, dtype=complex), np.asarray(ib, dtype=complex)
    if not (va.shape == vb.shape == ia.shape == ib.shape):
        raise MeasureError("injection vectors differ in length")
    if np.any(vb == 0) or np.any(ib == 0):
        raise MeasureError("no signal at the injection point")
    voltage_ratio = -va / vb
    current_ratio = ia / ib
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("double injection is singular")
    return (voltage_ratio * current_ratio - 1) / denominator


def injected_loop(voltage_path, current_path):
    # the two wrdata files of one break: va vb (and more) from the voltage
    # run, ia ib from the current run
    voltage = read_table(voltage_path)
    current = read_table(current_path)
    freq = column(voltage, "frequency")
    if not np.array_equal(freq, column(current, "frequency")):
        raise MeasureError(f"{voltage_path} and {current_path} differ in frequency")
    loop = double_injection(column(voltage, "va"), column(voltage, "vb"),
                            column(current, "ia"), column(current, "ib"))
    return freq, loop, voltage


def require_negative_feedback(loop):
    # phase_margin takes the low-frequency phase as it comes, so a loop of the
    # wrong sign would read as a margin above 180 degrees
    first = complex(np.asarray(loop)[0])
    if first.real <= 0:
        raise MeasureError(f"loop gain {first:.3g} at the lowest frequency is not negative feedback")


def crossings(time, signal, level, rising=None):
    # times at which signal passes level, by linear interpolation; rising
    # True keeps upward passes only, False downward ones only
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) - level
    if len(time) != len(above) or len(time) < 2:
        raise MeasureError("time and signal disagree")
    # a sample exactly on the level counts with the side it came from
    side = above >= 0
    steps = np.nonzero(side[:-1] != side[1:])[0]
    if rising is True:
        steps = steps[~side[steps]]
    elif rising is False:
        steps = steps[side[steps]]
    y0, y1 = above[steps], above[steps + 1]
    t0, t1 = time[steps], time[steps + 1]
    return t0 + (t1 - t0) * y0 / (y0 - y1)


def first_crossing(time, signal, level, after, before=None, rising=None):
    found = crossings(time, signal, level, rising)
    found = found[found > after]
    if before is not None:
        found = found[found <= before]
    if len(found) == 0:
        span = f"{after:.4g} s" if before is None else f"{after:.4g} to {before:.4g} s"
        raise MeasureError(f"no crossing of {level:.4g} after {span}")
    return float(found[0])


def transition_time(time, signal, low, high, at, window):
    # 10-90 style edge time of the edge that passes the middle at time at
    middle = 0.5 * (low + high)
    rising = np.interp(at + window, time, signal) > middle
    start, end = (low, high) if rising else (high, low)
    t_start = [t for t in crossings(time, signal, start, rising) if at - window <= t <= at]
    t_end = [t for t in crossings(time, signal, end, rising) if at <= t <= at + window]
    if not t_start or not t_end:
        raise MeasureError(f"edge at {at:.4g} s does not reach {low:.4g} and {high:.4g}")
    return float(t_end[0] - t_start[-1])


def mean_value(time, signal, start, end):
    # time average over [start, end], ends interpolated
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"average window {start:.4g} to {end:.4g} s outside the run")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    y = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                        [np.interp(end, time, signal)]))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (end - start))

import numpy as np

MIN_CYCLES = 8

# a dead tank still rings at microvolts from the kick, so a window below this peak is not oscillating
MIN_AMPLITUDE = 0.05


class MeasureError(Exception):
    pass


def _key(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    if name.startswith("i(") and name.endswith(")"):
        return name[2:-1] + "#branch"
    return name


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


class Waveform:
    def __init__(self, path, columns):
        self.path = path
        self.columns = columns
        self.time = columns["time"]

    def has(self, name):
        return _key(name) in self.columns

    def __getitem__(self, name):
        key = _key(name)
        if key not in self.columns:
            names = ", ".join(self.columns)
            raise MeasureError(f"{self.path}: no column {name} (it has {names})")
        return self.columns[key]

    def differential(self, plus, minus):
        return self[plus] - self[minus]


def _locate_garbage(path, rows):
    # float() alone would take 1_0 as ten
    for number, fields in rows:
        for field in fields:
            if "_" in field or not _is_number(field):
                raise MeasureError(f"{path}:{number}: not a number in: {' '.join(fields)}")


def read_wrdata(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    # header
    names = rows[0][1]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header line (wrdata needs set wr_vecnames)")
    keys = [_key(name) for name in names]
    if keys[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]}, not time")
    for index, key in enumerate(keys):
        if key in keys[:index]:
            raise MeasureError(f"{path}: column {names[index]} appears twice (wrdata needs set wr_singlescale)")
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows) - 1} data rows, too few to measure")

    # rows
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} values where the header names {len(names)}")
    try:
        data = np.array([fields for _, fields in rows[1:]], dtype=float)
    except ValueError:
        data = None
    if data is None or any("_" in line for line in lines[rows[0][0]:]):
        _locate_garbage(path, rows[1:])
        raise MeasureError(f"{path}: data rows cannot be read as numbers")

    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise MeasureError(f"{path}:{rows[row + 1][0]}: {names[column]} is {data[row, column]}")
    time = data[:, 0]
    backward = np.flatnonzero(np.diff(time) <= 0)
    if len(backward):
        raise MeasureError(f"{path}:{rows[backward[0] + 2][0]}: time does not increase")

    return Waveform(path, {key: data[:, index] for index, key in enumerate(keys)})


def require_window(time, start, stop, what):
    if not start < stop:
        raise MeasureError(f"{what}: empty window {start * 1e9:g} to {stop * 1e9:g} ns")
    if time[0] > start:
        raise MeasureError(f"{what}: waveform starts at {time[0] * 1e9:g} ns, "
                           f"after the window start {start * 1e9:g} ns")
    if time[-1] < stop:
        raise MeasureError(f"{what}: waveform ends at {time[-1] * 1e9:g} ns, before the window end {stop * 1e9:g} ns")


def crossings(time, values, level=0.0, direction="rise"):
    offset = values - level
    above = offset >= 0
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"direction {direction!r}")
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def _inside(edges, start, stop):
    return edges[(edges >= start) & (edges <= stop)]


def cycle_edges(time, signal, start, stop, what, min_cycles=MIN_CYCLES):
    require_window(time, start, stop, what)
    edges = _inside(crossings(time, signal), start, stop)
    if len(edges) - 1 < min_cycles:
        raise MeasureError(
            f"{what}: {max(len(edges) - 1, 0)} whole cycles from {start * 1e9:g} to {stop * 1e9:g} ns, "
            f"at least {min_cycles} needed"
        )
    return edges


def frequency(time, signal, start, stop, what="frequency", min_cycles=MIN_CYCLES, min_amplitude=MIN_AMPLITUDE):
    edges = cycle_edges(time, signal, start, stop, what, min_cycles)
    inside = signal[(time >= start) & (time <= stop)]
    amplitude = (inside.max() - inside.min()) / 2
    if amplitude < min_amplitude:
        raise MeasureError(f"{what}: peak {amplitude:.3g} V from {start * 1e9:g} to {stop * 1e9:g} ns, "
                           f"below {min_amplitude:g} V, so nothing oscillates")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def _vertex(time, values, index):
    # refine a sampled extreme with the parabola through its neighbours
    if index == 0 or index == len(values) - 1:
        return values[index]
    t0, t1, t2 = time[index - 1:index + 2]
    y0, y1, y2 = values[index - 1:index + 2]
    left, right = t1 - t0, t2 - t1
    slope_left, slope_right = (y1 - y0) / left, (y2 - y1) / right
    curvature = (slope_right - slope_left) / (left + right)
    if curvature == 0:
        return y1
    slope = slope_left + curvature * left
    offset = -slope / (2 * curvature)
    if not -left <= offset <= right:
        return y1
    return y1 - slope * slope / (4 * curvature)


def envelope(time, signal, start, stop, what="envelope", min_cycles=1):
    edges = cycle_edges(time, signal, start, stop, what, min_cycles)
    bounds = np.searchsorted(time, edges)
    middles = (edges[:-1] + edges[1:]) / 2
    amplitudes = np.empty(len(middles))
    for cycle, (first, last) in enumerate(zip(bounds[:-1], bounds[1:])):
        segment = signal[first - 1:last + 1]
        peak = _vertex(time, signal, first - 1 + int(np.argmax(segment)))
        trough = -_vertex(time, -signal, first - 1 + int(np.argmin(segment)))
        amplitudes[cycle] = (peak - trough) / 2
    return middles, amplitudes


def average(time, values, start, stop, what="average"):
    require_window(time, start, stop, what)
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inner], [np.interp(stop, time, values)]))
    area = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points))
    return area / (stop - start)


def startup(time, signal, enabled_at, stop, what="start-up", kick_cycles=3, flat_span=5e-9, flatness=0.02,
            min_cycles=MIN_CYCLES):
    require_window(time, enabled_at, stop, what)
    middles, amplitudes = envelope(time, signal, enabled_at, stop, what)

    # settled envelope
    settled = amplitudes[middles >= stop - flat_span]
    if len(settled) < min_cycles:
        raise MeasureError(f"{what}: {len(settled)} cycles in the last {flat_span * 1e9:g} ns, "
                           f"at least {min_cycles} needed")
    final = settled.mean()
    spread = (settled.max() - settled.min()) / final
    if spread > flatness:
        raise MeasureError(
            f"{what}: envelope not settled, it spans {spread * 100:.2f}% of its mean over the last "
            f"{flat_span * 1e9:g} ns before {stop * 1e9:g} ns"
        )
    ring = amplitudes[:kick_cycles].max()
    if final <= ring:
        raise MeasureError(f"{what}: final envelope {final:.4g} V is not above the ring after the kick ({ring:.4g} V)")

    # last rise through 90%, from zero at enable
    threshold = 0.9 * final
    times = np.concatenate(([enabled_at], middles))
    levels = np.concatenate(([0.0], amplitudes))
    below = levels < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:])[-1]
    fraction = (threshold - levels[index]) / (levels[index + 1] - levels[index])
    crossing = times[index] + fraction * (times[index + 1] - times[index])
    return crossing - enabled_at, final, ring


def edge_lags(edges, intended, start, stop, what="lag", min_cycles=MIN_CYCLES, early_fraction=0.25):
    # an edge counts from the last intended crossing before it, unless it comes within early_fraction of the
    # local period before the next one, so a late or inverted edge can never read as early
    edges = _inside(edges, start, stop)
    after = np.searchsorted(intended, edges)
    interior = (after > 0) & (after < len(intended))
    edges, after = edges[interior], after[interior]
    if len(edges) < min_cycles:
        raise MeasureError(f"{what}: {len(edges)} edges from {start * 1e9:g} to {stop * 1e9:g} ns, "
                           f"at least {min_cycles} needed")
    period = intended[after] - intended[after - 1]
    late = edges - intended[after - 1]
    early = edges - intended[after]
    return np.where(early >= -early_fraction * period, early, late)


def amplitude_steps(time, signal, steps, stop, what="amplitude step", lead=5e-9, flat_span=2e-9, band=0.02,
                    min_step=0.03, min_cycles=MIN_CYCLES, min_amplitude=MIN_AMPLITUDE):
    steps = sorted(steps)
    if not steps:
        raise MeasureError(f"{what}: no step time given")
    bounds = [steps[0] - lead] + steps + [stop]
    if any(later - earlier < flat_span for earlier, later in zip(bounds, bounds[1:])):
        raise MeasureError(f"{what}: a span between steps is shorter than the {flat_span * 1e9:g} ns settled span")
    middles, amplitudes = envelope(time, signal, bounds[0], stop, what)

    # settled level at the end of each span
    tails = [amplitudes[(middles >= end - flat_span) & (middles <= end)] for end in bounds[1:]]
    for end, tail in zip(bounds[1:], tails):
        if len(tail) < min_cycles:
            raise MeasureError(f"{what}: {len(tail)} cycles in the {flat_span * 1e9:g} ns before "
                               f"{end * 1e9:g} ns, at least {min_cycles} needed")
    levels = [tail.mean() for tail in tails]
    if min(levels) < min_amplitude:
        raise MeasureError(f"{what}: settled envelope {min(levels):.3g} V, below {min_amplitude:g} V, "
                           f"so nothing oscillates")

    for index, step in enumerate(steps):
        change = (levels[index + 1] - levels[index]) / levels[index]
        if abs(change) < min_step:
            raise MeasureError(f"{what}: no step at {step * 1e9:g} ns, the envelope moves {change * 100:+.2f}% "
                               f"({levels[index]:.4g} to {levels[index + 1]:.4g} V), at least "
                               f"{min_step * 100:g}% needed")

    # each settled span must be flat to the settling band of its step
    for index, (end, tail) in enumerate(zip(bounds[1:], tails)):
        step = max(index, 1)
        size = abs(levels[step] - levels[step - 1])
        if tail.max() - tail.min() > band * size:
            where = "before the step at" if index == 0 else f"within {band * 100:g}% of the step at"
            raise MeasureError(f"{what}: envelope not settled {where} {steps[step - 1] * 1e9:g} ns, it moves "
                               f"{(tail.max() - tail.min()) * 1e3:.3g} mV in the {flat_span * 1e9:g} ns before "
                               f"{end * 1e9:g} ns, more than {band * 100:g}% of the step")

    results = []
    for index, step in enumerate(steps):
        initial, final = levels[index], levels[index + 1]
        end = bounds[index + 2]
        inside = (middles > step) & (middles <= end)
        times, progress = middles[inside], (amplitudes[inside] - initial) / (final - initial)

        # last exit from the band around the new level
        error = np.abs(progress - 1)
        outside = np.flatnonzero(error > band)
        if not len(outside):
            settled = times[0]
        elif outside[-1] == len(times) - 1:
            settled = end
        else:
            last = outside[-1]
            fraction = (error[last] - band) / (error[last] - error[last + 1])
            settled = times[last] + fraction * (times[last + 1] - times[last])
        if settled > end - flat_span:
            raise MeasureError(f"{what}: envelope not settled within {band * 100:g}% of the step at "
                               f"{step * 1e9:g} ns by {(end - flat_span) * 1e9:g} ns")
        results.append({
            "initial": initial,
            "final": final,
            "step_pct": 100 * (final - initial) / initial,
            "overshoot_pct": 100 * max(progress.max() - 1, 0.0),
            "settling": settled - step,
        })
    return results

#!/usr/bin/env python3
"""Writes the .dat cases beside it, which are generated and never edited by hand.

The tests build their larger bench outputs with the same functions at run time.
"""
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
VDD = 1.2
COMMON = 0.6

# keeps tank crossings off the state boundaries, where a step in frequency would bend them
INITIAL_CYCLES = 0.17


def write_wrdata(path, columns):
    # same layout as ngspice 45 with wr_singlescale and wr_vecnames
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in data]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def time_grid(stop, step=1.5e-12):
    # uneven steps, as a variable-step simulator gives
    pattern = step * np.array([1.0, 0.6, 1.3, 0.8, 1.2, 1.1])
    count = int(np.ceil(stop / pattern.mean())) + len(pattern)
    time = np.concatenate(([0.0], np.cumsum(np.resize(pattern, count))))
    time = time[time < stop]
    return np.append(time, stop)


def random_grid(stop, shortest=1e-12, longest=3e-12, seed=1):
    # seeded uneven steps, coarser than the 1 ps at most that ngspice takes under .tran 1p
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(np.ceil(stop / shortest)) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def phase(time, starts, frequencies):
    # exact phase of a frequency that is constant between the given start times
    starts = np.asarray(starts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    cycles_at_start = INITIAL_CYCLES + np.concatenate(([0.0], np.cumsum(np.diff(starts) * frequencies[:-1])))
    segment = np.searchsorted(starts, time, side="right") - 1
    return 2 * np.pi * (cycles_at_start[segment] + frequencies[segment] * (time - starts[segment]))


def tank(angle, amplitude, common=COMMON):
    # amplitude is the differential peak
    half = amplitude * np.sin(angle) / 2
    return {"v(tp)": common + half, "v(tn)": common - half}


def square(time, edges, first_level, low=0.0, high=VDD, ramp=10e-12):
    # levels toggle at each edge, with a linear ramp centred on it
    knots, levels = [time[0]], [first_level]
    level = first_level
    for edge in edges[(edges > time[0] + ramp) & (edges < time[-1] - ramp)]:
        knots += [edge - ramp / 2, edge + ramp / 2]
        level_next = low if level == high else high
        levels += [level, level_next]
        level = level_next
    knots.append(time[-1])
    levels.append(level)
    return np.interp(time, knots, levels)


def crossing_times(starts, frequencies, stop, cycle_offset):
    # times where the phase passes cycle_offset + n cycles
    times = []
    starts = list(starts) + [stop]
    cycles = INITIAL_CYCLES
    for begin, end, value in zip(starts, starts[1:], frequencies):
        first = np.ceil(cycles - cycle_offset)
        count = np.arange(first, cycles + value * (end - begin) - cycle_offset)
        times += list(begin + (count + cycle_offset - cycles) / value)
        cycles += value * (end - begin)
    return np.array([time for time in times if 0 < time < stop])


def gate(starts, frequencies, stop, time, fall_lag, rise_lag, inverts="tp"):
    # inverter of one tank node: g1 falls at the rising differential crossing, g2 at the falling one
    rising = crossing_times(starts, frequencies, stop, 0.0)
    falling = crossing_times(starts, frequencies, stop, 0.5)
    falls, rises = (rising, falling) if inverts == "tp" else (falling, rising)
    return toggles(time, falls + fall_lag, rises + rise_lag)


def toggles(time, falls, rises, ramp=10e-12):
    # a square wave from its falling and rising edges, dropping any too close to the ends
    def keep(edges):
        return edges[(edges > time[0] + ramp) & (edges < time[-1] - ramp)]

    falls, rises = keep(falls), keep(rises)
    edges = np.sort(np.concatenate((falls, rises)))
    return square(time, edges, VDD if falls[0] < rises[0] else 0.0, ramp=ramp)


# bench outputs

def tuning_case(frequencies, start=20e-9, hold=2.5e-9, stop=None, grid=time_grid, amplitude=1.0, kick=0.0,
                settling=0.3e-9, offset=0.0):
    # after each code step the amplitude relaxes by kick with the time constant settling, and offset is a
    # differential dc error that turns the moving amplitude into moving crossings
    stop = start + len(frequencies) * hold if stop is None else stop
    starts = [0.0] + [start + index * hold for index in range(len(frequencies))]
    time = grid(stop)
    angle = phase(time, starts, [frequencies[0]] + list(frequencies))
    segment = np.clip((time - start) // hold, -1, len(frequencies) - 1)
    elapsed = np.where(segment < 0, time, time - start - segment * hold)
    envelope = amplitude + kick * np.exp(-elapsed / settling)
    columns = {"time": time, **tank(angle, envelope)}
    columns["v(tp)"] = columns["v(tp)"] + offset / 2
    columns["v(tn)"] = columns["v(tn)"] - offset / 2
    return columns


def states_case(frequencies, amplitudes, currents, lags, start=20e-9, hold=5e-9):
    # lags: per state (g1 fall, g1 rise, g2 fall, g2 rise)
    stop = start + len(frequencies) * hold
    starts = [0.0] + [start + index * hold for index in range(len(frequencies))]
    values = [frequencies[0]] + list(frequencies)
    time = time_grid(stop)
    segment = np.clip((time - start) // hold, 0, len(frequencies) - 1).astype(int)
    angle = phase(time, starts, values)
    columns = {"time": time, **tank(angle, np.asarray(amplitudes)[segment])}

    g1 = np.empty_like(time)
    g2 = np.empty_like(time)
    for index, (g1_fall, g1_rise, g2_fall, g2_rise) in enumerate(lags):
        inside = segment == index
        g1[inside] = gate(starts, values, stop, time, g1_fall, g1_rise, "tp")[inside]
        g2[inside] = gate(starts, values, stop, time, g2_fall, g2_rise, "tn")[inside]
    columns["v(g1)"] = g1
    columns["v(g2)"] = g2
    ripple = 1 + 0.2 * np.sin(2 * angle)
    columns["i(vdd)"] = -np.asarray(currents)[segment] * ripple
    return columns


def startup_case(final=1.0, ring=0.08, growth=1e-9, decay=0.3e-9, frequency=10e9, enable_times=(2e-9, 30e-9, 40e-9),
                 release=1e-9, stop=70e-9, decaying=False, off_current=2e-6, on_current=15e-3):
    time = time_grid(stop, 2e-12)
    first_on, off, second_on = enable_times
    enable = square(time, np.array(enable_times), 0.0, ramp=50e-12)

    # logistic growth from the kick's ring, or a ring that dies
    def started(elapsed):
        if decaying:
            return ring * np.exp(-elapsed / growth)
        return final / (1 + (final / ring - 1) * np.exp(-elapsed / growth))

    amplitude = np.zeros_like(time)
    for on, end in ((first_on, off), (second_on, stop + 1)):
        running = (time >= on + release) & (time < end)
        amplitude[running] = started(time[running] - on - release)
    stopping = (time >= off) & (time < second_on + release)
    amplitude[stopping] = started(off - first_on - release) * np.exp(-(time[stopping] - off) / decay)

    columns = {"time": time, **tank(2 * np.pi * frequency * time, amplitude)}
    columns["v(en)"] = enable
    columns["i(vdd)"] = -np.where((time > off) & (time < second_on), off_current, on_current)
    return columns


def logistic_startup(final, ring, growth, release):
    # analytic time from enable to 90% of the final amplitude
    return release + growth * np.log(9 * (final / ring - 1))


def system_case(tank0=9.8e9, tank1=10.3e9, switch_at=61e-9, ratio=0.5, stop=80e-9):
    time = time_grid(stop, 2.5e-12)
    angle = phase(time, [0.0, switch_at], [tank0, tank1])
    columns = {"time": time, **tank(angle, 1.0)}
    divider = tank(ratio * angle + 0.3, 0.8, 0.9)
    columns["v(divp)"] = divider["v(tp)"]
    columns["v(divn)"] = divider["v(tn)"]
    return columns


def digitizer_case(frequency=10e9, common=0.55, amplitude=0.5, rise_lag=9e-12, fall_lag=4e-12, stop=12e-9,
                   inverting=True, step=1.5e-12, ramp=10e-12):
    time = time_grid(stop, step)
    source = common + amplitude * np.sin(phase(time, [0.0], [frequency]))
    rising = crossing_times([0.0], [frequency], stop, 0.0)
    falling = crossing_times([0.0], [frequency], stop, 0.5)
    if inverting:
        output = toggles(time, rising + fall_lag, falling + rise_lag, ramp)
    else:
        output = toggles(time, falling + fall_lag, rising + rise_lag, ramp)
    return {"time": time, "v(in)": source, "v(out)": output}


def first_order(settling):
    return lambda elapsed: 1 - np.exp(-elapsed / settling)


def second_order(damping, natural):
    # unit step response of a second-order system, damping below 1
    damped = natural * np.sqrt(1 - damping ** 2)
    return lambda elapsed: 1 - (np.exp(-damping * natural * elapsed) / np.sqrt(1 - damping ** 2)
                                * np.sin(damped * elapsed + np.arccos(damping)))


def amplitude_loop_case(down, up, levels=(0.67, 0.603, 0.67), steps=(22e-9, 36e-9), stop=50e-9,
                        frequency=9.8e9):
    # down and up map the time since a step to the fraction of that step covered
    time = time_grid(stop)
    first, second = steps
    amplitude = np.full_like(time, levels[0])
    lowered = (time >= first) & (time < second)
    amplitude[lowered] = levels[0] + (levels[1] - levels[0]) * down(time[lowered] - first)
    raised = time >= second
    reached = levels[0] + (levels[1] - levels[0]) * down(second - first)
    amplitude[raised] = reached + (levels[2] - reached) * up(time[raised] - second)
    columns = {"time": time, **tank(2 * np.pi * frequency * time, amplitude)}
    columns["v(amp_low)"] = square(time, np.array(steps), 0.0, ramp=50e-12)
    return columns


# committed cases

def small_sine():
    time = np.arange(12) * 20e-12
    return {"time": time, **tank(2 * np.pi * 5e9 * time, 1.0)}


def write_cases(folder):
    folder = pathlib.Path(folder)
    columns = small_sine()
    write_wrdata(folder / "sine_short.dat", columns)
    text = (folder / "sine_short.dat").read_text()
    lines = text.splitlines(keepends=True)

    (folder / "empty.dat").write_text("")
    (folder / "header_only.dat").write_text(lines[0])
    (folder / "no_header.dat").write_text("".join(lines[1:]))
    (folder / "garbled.dat").write_text("".join(lines[:6]) + lines[6].replace("e-01", "e-0l", 1) + "".join(lines[7:]))
    (folder / "short_row.dat").write_text("".join(lines[:6]) + lines[6].rsplit(" ", 2)[0] + "\n" + "".join(lines[7:]))
    (folder / "nan.dat").write_text("".join(lines[:6]) + lines[6].replace(lines[6].split()[1], "nan", 1)
                                    + "".join(lines[7:]))
    (folder / "backwards.dat").write_text("".join(lines[:6]) + lines[7] + lines[6] + "".join(lines[8:]))

    # names as older ngspice versions write them
    renamed = {"time": columns["time"], "tp": columns["v(tp)"], "tn": columns["v(tn)"],
               "vdd#branch": -1e-3 * np.ones_like(columns["time"])}
    write_wrdata(folder / "old_names.dat", renamed)


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else HERE)

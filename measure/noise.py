import math
import os

import numpy as np

from .wave import MeasureError, frequency, read_wrdata, startup

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
OFFSET = 1e6
RESISTOR_TOLERANCE = 0.1


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if "_" not in text else None


def read_sweep(path, names):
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
    header = [name.lower() for name in rows[0][1]]
    if _number(header[0]) is not None:
        raise MeasureError(f"{path}: no header line (wrdata needs set wr_vecnames)")
    if header[0] != "frequency":
        raise MeasureError(f"{path}: first column is {header[0]}, not frequency")
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name} (it has {', '.join(header)})")
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows) - 1} data rows, too few to measure")

    data = []
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} values where the header names {len(header)}")
        values = [_number(field) for field in fields]
        if None in values:
            raise MeasureError(f"{path}:{number}: not a number in: {' '.join(fields)}")
        bad = [header[index] for index, value in enumerate(values) if not math.isfinite(value)]
        if bad:
            raise MeasureError(f"{path}:{number}: {bad[0]} is not finite")
        data.append(values)
    data = np.array(data)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: frequency does not increase")
    return {name: data[:, index] for index, name in enumerate(header)}


def loaded_tank(total, pair):
    # the pair keeps its susceptance and loses its conductance
    return 1 / (1 / total - pair.real)


def resonance(frequencies, impedance, what="tank"):
    magnitude = np.abs(impedance)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(magnitude) - 1:
        raise MeasureError(f"{what}: impedance peaks at the sweep edge ({frequencies[peak] / 1e9:g} GHz)")

    # parabola through the top three points
    step = frequencies[peak + 1] - frequencies[peak]
    offsets = (frequencies[peak - 1:peak + 2] - frequencies[peak]) / step
    curvature, slope, top = np.polyfit(offsets, magnitude[peak - 1:peak + 2], 2)
    vertex = -slope / (2 * curvature)
    centre = frequencies[peak] + vertex * step
    rp = top - slope * slope / (4 * curvature)
    if rp <= 0 or not math.isfinite(rp):
        raise MeasureError(f"{what}: peak impedance {rp:g} ohm")

    half = rp / math.sqrt(2)
    below = np.flatnonzero(magnitude[:peak + 1] < half)
    above = np.flatnonzero(magnitude[peak:] < half)
    if not len(below) or not len(above):
        raise MeasureError(f"{what}: the 3 dB points around {centre / 1e9:.4g} GHz are outside the sweep "
                           f"({frequencies[0] / 1e9:g} to {frequencies[-1] / 1e9:g} GHz)")
    low = below[-1]
    high = peak + above[0]
    f_low = np.interp(half, magnitude[low:low + 2], frequencies[low:low + 2])
    f_high = np.interp(-half, -magnitude[high - 1:high + 1], frequencies[high - 1:high + 1])
    return centre, rp, centre / (f_high - f_low)


def noise_factor(density, rp, temperature):
    return density ** 2 * rp / (4 * BOLTZMANN * temperature)


def leeson(f0, q_loaded, rp, factor, amplitude, temperature, offset=OFFSET):
    # no flicker corner and no noise floor term
    signal = amplitude ** 2 / (2 * rp)
    return 10 * math.log10(2 * factor * BOLTZMANN * temperature / signal * (f0 / (2 * q_loaded * offset)) ** 2)


def resistor_noise_ratio(inoise, onoise, temperature):
    resistance = onoise / inoise
    return inoise ** 2 * resistance / (4 * BOLTZMANN * temperature)


def temperature_kelvin(given):
    if given is None:
        text = os.environ.get("SIGNOFF_TEMP")
        if not text:
            raise MeasureError("temperature unknown (give --temp or set SIGNOFF_TEMP)")
        try:
            given = float(text)
        except ValueError:
            raise MeasureError(f"SIGNOFF_TEMP is not a number: {text}") from None
    kelvin = given + KELVIN
    if kelvin <= 0:
        raise MeasureError(f"temperature {given:g} C is below absolute zero")
    return kelvin


def figures(folder, temperature, enabled_at, stop, min_cycles):
    kelvin = temperature_kelvin(temperature)

    # resistor noise must be there before any figure rests on it
    check = read_sweep(os.path.join(folder, "noise_rppd.dat"), ["inoise", "onoise"])
    ratio = resistor_noise_ratio(check["inoise"][0], check["onoise"][0], kelvin)
    if abs(ratio - 1) > RESISTOR_TOLERANCE:
        raise MeasureError(f"rppd noise is {ratio:.3g} times 4kT/R, so .noise cannot be trusted")

    # loaded tank
    sweep = read_sweep(os.path.join(folder, "noise_ac.dat"), ["z_re", "z_im", "ypair_re", "ypair_im"])
    total = sweep["z_re"] + 1j * sweep["z_im"]
    pair = sweep["ypair_re"] + 1j * sweep["ypair_im"]
    loaded = loaded_tank(total, pair)
    if np.any(loaded.real <= 0):
        raise MeasureError("loaded tank is not passive once the pair conductance is removed")
    f0, rp, q_loaded = resonance(sweep["frequency"], loaded, "loaded tank")

    # noise current at the tank
    spectrum = read_sweep(os.path.join(folder, "noise_spectrum.dat"), ["inoise"])
    band = spectrum["frequency"]
    if not band[0] <= f0 <= band[-1]:
        raise MeasureError(f"noise sweep {band[0] / 1e9:g} to {band[-1] / 1e9:g} GHz misses f0 {f0 / 1e9:.4g} GHz")
    factor = noise_factor(np.interp(f0, band, spectrum["inoise"]), rp, kelvin)
    if factor < 1:
        raise MeasureError(f"noise factor {factor:.3g} is below 1, so the tank's own noise is missing")

    # amplitude after enable
    wave = read_wrdata(os.path.join(folder, "noise_tran.dat"))
    tank = wave.differential("tp", "tn")
    _, amplitude, _ = startup(wave.time, tank, enabled_at, stop, "noise amplitude", min_cycles=min_cycles)
    oscillation = frequency(wave.time, tank, stop - 5e-9, stop, "noise oscillation", min_cycles)

    return [
        ("pn_1mhz_dbc", leeson(f0, q_loaded, rp, factor, amplitude, kelvin)),
        ("q_loaded", q_loaded),
        ("rp_ohm", rp),
        ("f0_ghz", f0 / 1e9),
        ("noise_factor", factor),
        ("amp_v", amplitude),
        ("f_osc_ghz", oscillation / 1e9),
        ("rppd_noise_ratio", ratio),
    ]

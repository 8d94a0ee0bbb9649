import argparse
import os
import sys

import numpy as np

from . import noise
from .tuning import check_divider, fine_steps, overlap_steps, pushing
from .wave import (MIN_CYCLES, MeasureError, amplitude_steps, average, crossings, cycle_edges, edge_lags, envelope,
                   frequency, read_wrdata, startup)

BAND_CODES = [(band, code) for band in (0, 1) for code in range(16)]
EDGE_TOLERANCE = 1e-9
OFF_SPAN = 3e-9


def label(band, code):
    return f"b{band}_c{code:02d}"


def load(arguments, name):
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give --dir")
    return read_wrdata(os.path.join(folder, name))


def supply(wave, given):
    if given is not None:
        return given
    if wave.has("vdd"):
        return wave["vdd"]
    if os.environ.get("SIGNOFF_VDD"):
        try:
            return float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}") from None
    raise MeasureError(f"{wave.path}: supply voltage unknown (give --vdd, a v(vdd) column or SIGNOFF_VDD)")


def state_window(arguments, index):
    begin = arguments.start + index * arguments.hold
    return begin + arguments.settle, begin + arguments.hold


def gate_lag(wave, tank, threshold, begin, end, what, min_cycles):
    # g1 inverts tp and g2 inverts tn
    time = wave.time
    rising = crossings(time, tank, 0.0, "rise")
    falling = crossings(time, tank, 0.0, "fall")
    worst = -np.inf
    for gate, direction, intended in (("g1", "fall", rising), ("g1", "rise", falling),
                                      ("g2", "fall", falling), ("g2", "rise", rising)):
        edges = crossings(time, wave[gate], threshold, direction)
        lags = edge_lags(edges, intended, begin, end, f"{what} {gate} {direction}", min_cycles)
        worst = max(worst, lags.max())
    return worst


# bench commands

def run_tuning(arguments):
    wave = load(arguments, "tuning.dat")
    tank = wave.differential("tp", "tn")

    frequencies = {}
    for index, (band, code) in enumerate(BAND_CODES):
        begin, end = state_window(arguments, index)
        frequencies[band, code] = frequency(wave.time, tank, begin, end, f"tuning {label(band, code)}",
                                            arguments.min_cycles)

    bands = [{code: value for (band, code), value in frequencies.items() if band == number} for number in (0, 1)]
    steps = [fine_steps(codes, f"band {number} fine steps") for number, codes in enumerate(bands)]
    figures = [
        ("f_min_ghz", min(frequencies.values()) / 1e9),
        ("f_max_ghz", max(frequencies.values()) / 1e9),
        ("overlap_steps", overlap_steps(bands[0], bands[1])),
        ("step_min_mhz", min(low for low, _ in steps) / 1e6),
        ("step_max_mhz", max(high for _, high in steps) / 1e6),
    ]
    figures += [(f"f_{label(band, code)}_ghz", value / 1e9) for (band, code), value in frequencies.items()]
    return figures


def run_states(arguments):
    wave = load(arguments, "states.dat")
    vdd = supply(wave, arguments.vdd)
    tank = wave.differential("tp", "tn")
    power = -wave["i(vdd)"] * vdd

    per_state = []
    lags, amplitudes, powers = [], [], []
    for index, (band, code) in enumerate(arguments.states):
        begin, end = state_window(arguments, index)
        name = label(band, code)
        what = f"states {name}"
        tank_frequency = frequency(wave.time, tank, begin, end, what, arguments.min_cycles)
        lags.append(gate_lag(wave, tank, vdd / 2, begin, end, what, arguments.min_cycles))
        amplitudes.append(envelope(wave.time, tank, begin, end, what, arguments.min_cycles)[1].min())
        powers.append(average(wave.time, power, begin, end, what))
        per_state += [
            (f"f_{name}_ghz", tank_frequency / 1e9),
            (f"lag_{name}_ps", lags[-1] * 1e12),
            (f"vdiff_{name}_v", amplitudes[-1]),
            (f"power_{name}_mw", powers[-1] * 1e3),
        ]

    return [
        ("lag_max_ps", max(lags) * 1e12),
        ("vdiff_min_v", min(amplitudes)),
        ("power_mw", max(powers) * 1e3),
    ] + per_state


def run_pushing(arguments):
    characteristics = {}
    per_state = []
    for voltage in arguments.supplies:
        tag = f"{voltage:.2f}".replace(".", "p")
        wave = load(arguments, f"pushing_{tag}.dat")
        tank = wave.differential("tp", "tn")
        for index, (band, code) in enumerate(arguments.states):
            begin, end = state_window(arguments, index)
            name = label(band, code)
            value = frequency(wave.time, tank, begin, end, f"pushing {tag} {name}", arguments.min_cycles)
            characteristics.setdefault(name, []).append((voltage, value))
            per_state.append((f"f_{name}_{tag}_ghz", value / 1e9))
    return [("push_max_mhz_per_v", pushing(characteristics) / 1e6)] + per_state


def near(edges, expected, what):
    if not len(edges) or abs(edges[0] - expected) > EDGE_TOLERANCE:
        found = f"at {edges[0] * 1e9:g} ns" if len(edges) else "never"
        raise MeasureError(f"startup: enable {what} {found}, expected within 1 ns of {expected * 1e9:g} ns")
    return edges[0]


def run_startup(arguments):
    wave = load(arguments, "startup.dat")
    time = wave.time
    tank = wave.differential("tp", "tn")
    enable = wave["en"]
    level = (enable.min() + enable.max()) / 2
    rises = crossings(time, enable, level, "rise")
    falls = crossings(time, enable, level, "fall")
    if not len(rises):
        raise MeasureError(f"{wave.path}: enable never rises")
    options = dict(kick_cycles=arguments.kick_cycles, min_cycles=arguments.min_cycles)

    first_on = rises[0]
    first, _, _ = startup(time, tank, first_on, arguments.first_end, "first start-up", **options)
    if arguments.single:
        return [("startup_ns", first * 1e9), ("startup1_ns", first * 1e9)]

    # enable low, then high again
    off = near(falls[falls > first_on], arguments.off_at, "falls")
    if off < arguments.first_end:
        raise MeasureError(f"startup: enable falls at {off * 1e9:g} ns, inside the first window "
                           f"ending at {arguments.first_end * 1e9:g} ns")
    second_on = near(rises[rises > off], arguments.on_at, "rises again")

    # off window ends where enable leaves its low level
    leaving = crossings(time, enable, enable.min() + 0.1 * (enable.max() - enable.min()), "rise")
    quiet_end = leaving[leaving < second_on][-1]
    quiet = quiet_end - OFF_SPAN
    if quiet < off:
        raise MeasureError(f"startup: enable is low for {(second_on - off) * 1e9:g} ns, "
                           f"less than {OFF_SPAN * 1e9:g} ns")
    inside = (time >= quiet) & (time <= quiet_end)
    off_amplitude = (tank[inside].max() - tank[inside].min()) / 2
    second, _, _ = startup(time, tank, second_on, arguments.second_end, "second start-up", **options)

    figures = [
        ("startup_ns", max(first, second) * 1e9),
        ("startup1_ns", first * 1e9),
        ("startup2_ns", second * 1e9),
        ("off_amplitude_v", off_amplitude),
    ]
    if wave.has("i(vdd)"):
        figures.append(("off_current_ma", -average(time, wave["i(vdd)"], quiet, quiet_end, "off current") * 1e3))
    return figures


def run_system(arguments):
    wave = load(arguments, "system.dat")
    tank = wave.differential("tp", "tn")
    divider = wave.differential("divp", "divn")

    tank_frequencies, divider_frequencies = [], []
    for band, (begin, end) in enumerate((arguments.win0, arguments.win1)):
        what = f"system band {band}"
        tank_frequencies.append(frequency(wave.time, tank, begin, end, f"{what} tank", arguments.min_cycles))
        divider_frequencies.append(frequency(wave.time, divider, begin, end, f"{what} divider", arguments.min_cycles))
        check_divider(tank_frequencies[-1], divider_frequencies[-1], what=what)

    return [
        ("f_tank0_ghz", tank_frequencies[0] / 1e9),
        ("f_tank1_ghz", tank_frequencies[1] / 1e9),
        ("f_div0_ghz", divider_frequencies[0] / 1e9),
        ("f_div1_ghz", divider_frequencies[1] / 1e9),
        ("range_shift_pct", 100 * (divider_frequencies[1] - divider_frequencies[0]) / divider_frequencies[0]),
    ]


def run_digitizer(arguments):
    wave = load(arguments, "digitizer.dat")
    time = wave.time
    source, output = wave["in"], wave["out"]
    vdd = supply(wave, arguments.vdd)
    begin = arguments.start
    end = time[-1] if arguments.stop is None else arguments.stop

    # common mode over whole cycles
    common = arguments.cm
    if common is None:
        inside = (time >= begin) & (time <= end)
        if not inside.any():
            raise MeasureError(f"{wave.path}: no samples from {begin * 1e9:g} to {end * 1e9:g} ns")
        middle = (source[inside].max() + source[inside].min()) / 2
        edges = cycle_edges(time, source - middle, begin, end, "digitizer input", arguments.min_cycles)
        common = average(time, source, edges[0], edges[-1])

    centred = source - common
    frequency(time, centred, begin, end, "digitizer input", arguments.min_cycles)
    rising = crossings(time, centred, 0.0, "rise")
    falling = crossings(time, centred, 0.0, "fall")
    threshold = vdd / 2
    lag_rise = edge_lags(crossings(time, output, threshold, "rise"), falling, begin, end,
                         "digitizer rising output", arguments.min_cycles).max()
    lag_fall = edge_lags(crossings(time, output, threshold, "fall"), rising, begin, end,
                         "digitizer falling output", arguments.min_cycles).max()
    return [
        ("lag_rise_ps", lag_rise * 1e12),
        ("lag_fall_ps", lag_fall * 1e12),
        ("lag_max_ps", max(lag_rise, lag_fall) * 1e12),
    ]


def run_amplitude_loop(arguments):
    wave = load(arguments, "amplitude_loop.dat")
    time = wave.time
    tank = wave.differential("tp", "tn")
    control = wave["amp_low"]

    # amp_low must rise once and fall once
    low, high = control.min(), control.max()
    if high - low < arguments.min_swing:
        raise MeasureError(f"{wave.path}: amp_low spans {(high - low) * 1e3:.3g} mV, so it never steps")
    level = (low + high) / 2
    rises = crossings(time, control, level, "rise")
    falls = crossings(time, control, level, "fall")
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise MeasureError(f"{wave.path}: amp_low rises {len(rises)} and falls {len(falls)} times, "
                           f"once each in that order needed")

    down, up = amplitude_steps(time, tank, [rises[0], falls[0]], time[-1], "amplitude_loop", arguments.lead,
                               arguments.flat_span, arguments.band, arguments.min_step, arguments.min_cycles)
    return [
        ("overshoot_pct", max(down["overshoot_pct"], up["overshoot_pct"])),
        ("overshoot_down_pct", down["overshoot_pct"]),
        ("overshoot_up_pct", up["overshoot_pct"]),
        ("amp_start_v", down["initial"]),
        ("amp_low_v", down["final"]),
        ("amp_end_v", up["final"]),
        ("step_down_pct", down["step_pct"]),
        ("step_up_pct", up["step_pct"]),
        ("settle_down_ns", down["settling"] * 1e9),
        ("settle_up_ns", up["settling"] * 1e9),
    ]


def run_noise(arguments):
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give --dir")
    return noise.figures(folder, arguments.temp, arguments.enabled_at, arguments.stop, arguments.min_cycles)


# command line

def state_list(text):
    states = []
    for item in text.split(","):
        try:
            band, code = (int(part) for part in item.split(":"))
        except ValueError:
            raise argparse.ArgumentTypeError(f"state {item!r} is not BAND:CODE") from None
        states.append((band, code))
    return states


def float_list(text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers") from None


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m measure",
                                     description="Figures of a pistontank bench from its ngspice wrdata output.")
    commands = parser.add_subparsers(dest="bench", required=True)

    def command(name, function, help_text):
        sub = commands.add_parser(name, help=help_text, description=help_text)
        sub.set_defaults(function=function)
        sub.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
        sub.add_argument("--min-cycles", type=int, default=MIN_CYCLES, help="whole cycles a window needs")
        return sub

    def timing(sub, start, hold, settle):
        sub.add_argument("--start", type=float, default=start, help="first state begins (s)")
        sub.add_argument("--hold", type=float, default=hold, help="each state lasts (s)")
        sub.add_argument("--settle", type=float, default=settle, help="skipped at the start of each state (s)")

    four_states = state_list("0:0,0:15,1:0,1:15")

    sub = command("tuning", run_tuning, "frequency of band 0 and 1, codes 0 to 15, from tuning.dat")
    timing(sub, 20e-9, 2.5e-9, 0.5e-9)

    sub = command("states", run_states, "lag, amplitude and power of four states from states.dat")
    timing(sub, 20e-9, 5e-9, 1e-9)
    sub.add_argument("--states", type=state_list, default=four_states, help="BAND:CODE,... in bench order")
    sub.add_argument("--vdd", type=float, help="supply voltage (default v(vdd) column, else $SIGNOFF_VDD)")

    sub = command("pushing", run_pushing, "supply pushing from pushing_1p14.dat, pushing_1p20.dat, pushing_1p26.dat")
    timing(sub, 20e-9, 5e-9, 1e-9)
    sub.add_argument("--states", type=state_list, default=four_states, help="BAND:CODE,... in bench order")
    sub.add_argument("--supplies", type=float_list, default=[1.14, 1.20, 1.26], help="supply points (V)")

    sub = command("startup", run_startup, "start-up time after enable from startup.dat")
    sub.add_argument("--first-end", type=float, default=30e-9, help="first start-up is judged up to (s)")
    sub.add_argument("--off-at", type=float, default=30e-9, help="enable falls (s)")
    sub.add_argument("--on-at", type=float, default=40e-9, help="enable rises again (s)")
    sub.add_argument("--second-end", type=float, default=70e-9, help="second start-up is judged up to (s)")
    sub.add_argument("--single", action="store_true", help="one start-up only")
    sub.add_argument("--kick-cycles", type=int, default=3, help="cycles after enable that hold the kick's ring")

    sub = command("system", run_system, "tank and divider frequency in both ranges from system.dat")
    # band 0 is judged from 20 ns after enable, the start-up that the specification allows, because at
    # ss_1v08_85c the divider still runs 0.4% slow 12 to 16 ns after enable; band 1 is taken at 61 ns and
    # the amplitude loop re-settles for about 10 ns after the step
    sub.add_argument("--win0", type=float, nargs=2, default=[42e-9, 60e-9], metavar=("BEGIN", "END"),
                     help="band 0 window (s)")
    sub.add_argument("--win1", type=float, nargs=2, default=[72e-9, 80e-9], metavar=("BEGIN", "END"),
                     help="band 1 window (s)")

    sub = command("digitizer", run_digitizer, "lag of one inverter behind its sine input from digitizer.dat")
    sub.add_argument("--start", type=float, default=2e-9, help="window begins (s)")
    sub.add_argument("--stop", type=float, help="window ends (s, default end of record)")
    sub.add_argument("--cm", type=float, help="input common mode (V, default its mean over whole cycles)")
    sub.add_argument("--vdd", type=float, help="supply voltage (default v(vdd) column, else $SIGNOFF_VDD)")

    sub = command("amplitude_loop", run_amplitude_loop, "envelope overshoot and settling after amp_low steps the "
                  "set point down and back, from amplitude_loop.dat")
    sub.add_argument("--lead", type=float, default=5e-9,
                     help="envelope is taken from this long before the first step (s)")
    sub.add_argument("--flat-span", type=float, default=2e-9,
                     help="span before each step or the end that must be settled (s)")
    sub.add_argument("--band", type=float, default=0.02, help="settling band, a fraction of the step")
    sub.add_argument("--min-step", type=float, default=0.03,
                     help="smallest move of the envelope that counts as a step, a fraction of its level")
    sub.add_argument("--min-swing", type=float, default=0.3, help="smallest swing of amp_low that counts as a step (V)")

    sub = command("noise", run_noise, "Leeson estimate at 1 MHz from noise_ac.dat, noise_spectrum.dat, "
                  "noise_rppd.dat and noise_tran.dat")
    sub.add_argument("--temp", type=float, help="temperature (C, default $SIGNOFF_TEMP)")
    sub.add_argument("--enabled-at", type=float, default=1e-9, help="enable rises (s)")
    sub.add_argument("--stop", type=float, default=21e-9, help="amplitude is judged up to (s)")
    return parser


def format_figure(name, value):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    text = np.format_float_positional(value, precision=7, unique=False, fractional=False, trim="-")
    return f"{name} = {text}"


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        lines = [format_figure(name, float(value)) for name, value in arguments.function(arguments)]
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"measure: error: {arguments.bench}: unexpected {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0

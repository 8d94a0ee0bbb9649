import importlib.util
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT))

from measure import (MeasureError, amplitude_steps, edge_lags, envelope, fine_steps, frequency,  # noqa: E402
                     overlap_steps, pushing, read_wrdata, startup)
from measure.cli import main  # noqa: E402

_spec = importlib.util.spec_from_file_location("measure_cases", CASES / "generate.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


def run(bench, folder, *options):
    return main([bench, "--dir", str(folder), *options])


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def command(bench, folder):
    return subprocess.run([sys.executable, "-m", "measure", bench, "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# reading

def test_committed_cases_match_generator(tmp_path):
    cases.write_cases(tmp_path)
    for path in sorted(tmp_path.iterdir()):
        assert path.read_bytes() == (CASES / path.name).read_bytes(), path.name


def test_reads_ngspice_layout():
    wave = read_wrdata(CASES / "sine_short.dat")
    expected = cases.small_sine()
    assert np.allclose(wave.time, expected["time"], rtol=1e-8, atol=0)
    assert np.allclose(wave["v(tp)"], expected["v(tp)"], rtol=1e-8)
    assert np.array_equal(wave["tn"], wave["v(tn)"])


def test_reads_older_names():
    wave = read_wrdata(CASES / "old_names.dat")
    assert np.allclose(wave["v(tp)"], cases.small_sine()["v(tp)"], rtol=1e-8)
    assert np.all(wave["i(vdd)"] == -1e-3)


@pytest.mark.parametrize("name, message", [
    ("empty.dat", "empty file"),
    ("header_only.dat", "0 data rows"),
    ("no_header.dat", "no header line"),
    ("garbled.dat", r"garbled.dat:7: not a number"),
    ("short_row.dat", r"short_row.dat:7: 2 values where the header names 3"),
    ("nan.dat", r"nan.dat:7: v\(tp\) is nan"),
    ("backwards.dat", r"backwards.dat:8: time does not increase"),
    ("absent.dat", "no such file"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


def test_missing_file_fails_command(tmp_path):
    result = command("tuning", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip() == f"measure: error: {tmp_path / 'tuning.dat'}: no such file"


def test_garbled_file_fails_command(tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "states.dat")
    result = command("states", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1
    assert result.stderr.startswith("measure: error: ") and "states.dat:7: not a number" in result.stderr


# frequency and cycles

def test_sine_frequency():
    time = cases.time_grid(6e-9)
    nodes = cases.tank(2 * np.pi * 9.87e9 * time + 1.0, 1.0)
    assert frequency(time, nodes["v(tp)"] - nodes["v(tn)"], 1e-9, 5e-9) == pytest.approx(9.87e9, rel=1e-5)


def test_too_few_cycles_fails():
    time = cases.time_grid(6e-9)
    signal = np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(MeasureError, match="3 whole cycles"):
        frequency(time, signal, 0.5e-9, 4.5e-9)


def test_microvolt_ring_fails():
    time = cases.time_grid(6e-9)
    signal = 20e-6 * np.sin(2 * np.pi * 9.3e9 * time)
    with pytest.raises(MeasureError, match="nothing oscillates"):
        frequency(time, signal, 1e-9, 5e-9)


def test_envelope_between_samples():
    # 20 samples a cycle leave the sampled peaks up to 1.2% low
    time = cases.time_grid(3e-9, 5e-12)
    signal = 0.8 * np.sin(2 * np.pi * 10e9 * time + 0.4)
    middles, amplitudes = envelope(time, signal, 0.2e-9, 2.9e-9)
    assert len(amplitudes) == 26
    assert amplitudes == pytest.approx(0.8, rel=5e-4)


def test_window_past_the_end_fails():
    time = cases.time_grid(6e-9)
    with pytest.raises(MeasureError, match="ends at 6 ns, before the window end 8 ns"):
        frequency(time, np.sin(2 * np.pi * 10e9 * time), 2e-9, 8e-9)


# tuning

LOW_BAND = [9.5e9 + 48e6 * code - 18e6 * (code >= 8) + 22e6 * (code >= 12) for code in range(16)]
HIGH_BAND = [10.1e9 + 50e6 * code - 60e6 * (code >= 4) for code in range(16)]


@pytest.fixture(scope="module")
def tuning_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tuning")
    cases.write_wrdata(folder / "tuning.dat", cases.tuning_case(LOW_BAND + HIGH_BAND))
    return folder


def test_tuning_command(tuning_folder, capsys):
    assert run("tuning", tuning_folder) == 0
    values = figures(capsys.readouterr().out)
    assert values["f_min_ghz"] == pytest.approx(9.5, rel=1e-5)
    assert values["f_max_ghz"] == pytest.approx(10.79, rel=1e-5)
    assert values["step_min_mhz"] == pytest.approx(-10, abs=0.05)
    assert values["step_max_mhz"] == pytest.approx(70, abs=0.05)
    assert values["overlap_steps"] == pytest.approx((10.224e9 - 10.1e9) / 50e6, abs=0.01)
    assert values["f_b0_c08_ghz"] == pytest.approx(9.866, rel=1e-5)
    assert values["f_b1_c04_ghz"] == pytest.approx(10.24, rel=1e-5)
    assert len(values) == 5 + 32


def test_truncated_tuning_fails(tmp_path, capsys):
    cases.write_wrdata(tmp_path / "tuning.dat", cases.tuning_case(LOW_BAND + HIGH_BAND, stop=60e-9))
    assert run("tuning", tmp_path) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "waveform ends at 60 ns, before the window end 62.5 ns" in captured.err


# band 0 holds a tenth of the smallest fine step (44 MHz at 9.3 GHz) between codes 0 and 1
RESOLUTION_LOW = [9.3e9 + 4.4e6 * (code >= 1) + 44e6 * max(code - 1, 0) for code in range(16)]
RESOLUTION_HIGH = [10.2e9 + 60e6 * code for code in range(16)]


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_short_window_resolves_tenth_step(tmp_path, capsys, seed):
    # 1.0 ns wait and 1.25 ns window a state, ngspice-like steps of 1 to 3 ps, and an amplitude that relaxes
    # by 0.1 V with a 1 ns time constant after each code step under a 5 mV differential offset
    frequencies = RESOLUTION_LOW + RESOLUTION_HIGH
    columns = cases.tuning_case(frequencies, start=21e-9, hold=2.25e-9,
                                grid=lambda stop: cases.random_grid(stop, seed=seed),
                                amplitude=0.67, kick=0.1, settling=1e-9, offset=5e-3)
    cases.write_wrdata(tmp_path / "tuning.dat", columns)
    assert run("tuning", tmp_path, "--start", "21e-9", "--hold", "2.25e-9", "--settle", "1e-9") == 0
    values = figures(capsys.readouterr().out)
    for index, expected in enumerate(frequencies):
        name = f"f_b{index // 16}_c{index % 16:02d}_ghz"
        assert values[name] * 1e3 == pytest.approx(expected / 1e6, abs=0.44), name
    assert values["step_min_mhz"] == pytest.approx(4.4, abs=0.44)


def test_worst_step_in_either_order():
    codes = {0: 10.00e9, 1: 10.04e9, 2: 10.07e9, 3: 10.16e9, 4: 10.15e9, 5: 10.20e9}
    ascending = list(codes.items())
    for order in (ascending, ascending[::-1]):
        low, high = fine_steps(order)
        assert low == pytest.approx(-10e6)
        assert high == pytest.approx(90e6)
    assert fine_steps(dict(ascending[::-1])) == fine_steps(dict(ascending))


def test_overlap_sign():
    low = {code: 9.6e9 + 40e6 * code + 20e6 * (code == 15) for code in range(16)}
    overlapping = {code: 10.1e9 + 50e6 * code for code in range(16)}
    apart = {code: 10.3e9 + 50e6 * code for code in range(16)}
    assert overlap_steps(low, overlapping) == pytest.approx(120e6 / 60e6)
    assert overlap_steps(low, apart) == pytest.approx(-80e6 / 60e6)


# pushing

def test_pushing_curved():
    characteristic = {"b0_c00": [(1.14, 10.000e9), (1.20, 10.024e9), (1.26, 10.000e9)],
                      "b1_c15": [(1.26, 10.512e9), (1.14, 10.500e9), (1.20, 10.506e9)]}
    assert pushing(characteristic) == pytest.approx(400e6)
    falling = {"b0_c15": [(1.14, 10.048e9), (1.20, 10.024e9), (1.26, 10.000e9)]}
    assert pushing(falling) == pytest.approx(400e6)


def test_pushing_command(tmp_path, capsys):
    table = {1.14: [10.000e9, 10.50e9, 10.20e9, 10.700e9],
             1.20: [10.024e9, 10.51e9, 10.20e9, 10.706e9],
             1.26: [10.000e9, 10.52e9, 10.20e9, 10.712e9]}
    for supply, frequencies in table.items():
        columns = cases.states_case(frequencies, [1.0] * 4, [15e-3] * 4, [(5e-12,) * 4] * 4)
        tag = f"{supply:.2f}".replace(".", "p")
        cases.write_wrdata(tmp_path / f"pushing_{tag}.dat", columns)
    assert run("pushing", tmp_path) == 0
    values = figures(capsys.readouterr().out)
    assert values["push_max_mhz_per_v"] == pytest.approx(400, abs=0.5)
    assert values["f_b0_c00_1p20_ghz"] == pytest.approx(10.024, rel=1e-6)
    assert values["f_b1_c15_1p26_ghz"] == pytest.approx(10.712, rel=1e-6)


# states and digitizer lag

STATE_LAGS = [(8e-12, 12e-12, 15e-12, 5e-12), (8e-12, 12e-12, 15e-12, 5e-12),
              (8e-12, 12e-12, 15e-12, 5e-12), (8e-12, 12e-12, 17e-12, 5e-12)]


@pytest.fixture(scope="module")
def states_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("states")
    columns = cases.states_case([9.6e9, 10.2e9, 10.1e9, 10.7e9], [0.9, 0.8, 0.7, 0.75],
                                [15e-3, 16e-3, 17e-3, 18e-3], STATE_LAGS)
    cases.write_wrdata(folder / "states.dat", columns)
    return folder


def test_states_command(states_folder, capsys):
    assert run("states", states_folder, "--vdd", "1.2") == 0
    values = figures(capsys.readouterr().out)
    assert values["lag_max_ps"] == pytest.approx(17, abs=0.01)
    assert values["lag_b0_c00_ps"] == pytest.approx(15, abs=0.01)
    assert values["vdiff_min_v"] == pytest.approx(0.7, abs=1e-3)
    assert values["vdiff_b0_c15_v"] == pytest.approx(0.8, abs=1e-3)
    assert values["power_mw"] == pytest.approx(18e-3 * 1.2 * 1e3, rel=2e-3)
    assert values["power_b0_c00_mw"] == pytest.approx(15e-3 * 1.2 * 1e3, rel=2e-3)
    assert values["f_b1_c15_ghz"] == pytest.approx(10.7, rel=1e-6)


def test_states_needs_supply(states_folder, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert run("states", states_folder) == 1
    assert "supply voltage unknown" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert run("states", states_folder) == 0


def test_lag_sign():
    intended = np.arange(1, 40) * 100e-12
    assert edge_lags(intended + 7e-12, intended, 0, 4e-9) == pytest.approx(7e-12)
    assert edge_lags(intended - 7e-12, intended, 0, 4e-9) == pytest.approx(-7e-12)


@pytest.mark.parametrize("rise_lag, fall_lag", [(9e-12, 4e-12), (4e-12, 9e-12)])
def test_digitizer_edges(tmp_path, capsys, rise_lag, fall_lag):
    cases.write_wrdata(tmp_path / "digitizer.dat", cases.digitizer_case(rise_lag=rise_lag, fall_lag=fall_lag))
    assert run("digitizer", tmp_path, "--vdd", "1.2") == 0
    values = figures(capsys.readouterr().out)
    assert values["lag_rise_ps"] == pytest.approx(rise_lag * 1e12, abs=0.01)
    assert values["lag_fall_ps"] == pytest.approx(fall_lag * 1e12, abs=0.01)
    assert values["lag_max_ps"] == pytest.approx(9, abs=0.01)


def test_digitizer_swapped_edges(tmp_path, capsys):
    # a follower in place of the inverter switches half a period after each intended crossing, so it reads late
    cases.write_wrdata(tmp_path / "digitizer.dat", cases.digitizer_case(inverting=False))
    assert run("digitizer", tmp_path, "--vdd", "1.2") == 0
    values = figures(capsys.readouterr().out)
    assert values["lag_rise_ps"] == pytest.approx(9 + 50, abs=0.01)
    assert values["lag_fall_ps"] == pytest.approx(4 + 50, abs=0.01)


PERIOD_10G7 = 1 / 10.7e9


def test_lag_counts_from_last_crossing():
    intended = np.arange(1, 40) * PERIOD_10G7
    assert edge_lags(intended + 60e-12, intended, 0, 3.5e-9) == pytest.approx(60e-12)
    assert edge_lags(intended + 10e-12, intended, 0, 3.5e-9) == pytest.approx(10e-12)
    assert edge_lags(intended - 5e-12, intended, 0, 3.5e-9) == pytest.approx(-5e-12)
    # early edges reach back a quarter of the local period, no further
    assert edge_lags(intended - 23e-12, intended, 0, 3.5e-9) == pytest.approx(-23e-12)
    assert edge_lags(intended - 24e-12, intended, 0, 3.5e-9) == pytest.approx(PERIOD_10G7 - 24e-12)


def test_lag_follows_local_period():
    # a quarter of 150 ps takes -30 ps as early, a quarter of 100 ps does not
    intended = np.cumsum(np.resize([100e-12, 150e-12], 40))
    lags = edge_lags(intended[1:] - 30e-12, intended, 0, intended[-1])
    slow = np.diff(intended)[:len(lags)] > 120e-12
    assert lags[slow] == pytest.approx(-30e-12)
    assert lags[~slow] == pytest.approx(100e-12 - 30e-12)


# one lag under half a period and one over it; 10 and 60 ps at 10.7 GHz would leave the output a negative low time
@pytest.mark.parametrize("rise_lag, fall_lag", [(10e-12, 50e-12), (50e-12, 10e-12)])
def test_digitizer_lag_past_half_period(tmp_path, capsys, rise_lag, fall_lag):
    columns = cases.digitizer_case(frequency=10.7e9, rise_lag=rise_lag, fall_lag=fall_lag, step=1e-12, ramp=4e-12)
    cases.write_wrdata(tmp_path / "digitizer.dat", columns)
    assert run("digitizer", tmp_path, "--vdd", "1.2") == 0
    values = figures(capsys.readouterr().out)
    assert values["lag_rise_ps"] == pytest.approx(rise_lag * 1e12, abs=0.05)
    assert values["lag_fall_ps"] == pytest.approx(fall_lag * 1e12, abs=0.05)
    assert values["lag_max_ps"] == pytest.approx(50, abs=0.05)


def test_digitizer_follower_reads_late(tmp_path, capsys):
    columns = cases.digitizer_case(frequency=10.7e9, rise_lag=10e-12, fall_lag=10e-12, inverting=False)
    cases.write_wrdata(tmp_path / "digitizer.dat", columns)
    assert run("digitizer", tmp_path, "--vdd", "1.2") == 0
    values = figures(capsys.readouterr().out)
    assert values["lag_max_ps"] == pytest.approx(10 + PERIOD_10G7 / 2 * 1e12, abs=0.05)
    assert values["lag_max_ps"] > 20


def test_digitizer_small_early_edge(tmp_path, capsys):
    cases.write_wrdata(tmp_path / "digitizer.dat", cases.digitizer_case(frequency=10.7e9, rise_lag=-5e-12))
    assert run("digitizer", tmp_path, "--vdd", "1.2") == 0
    values = figures(capsys.readouterr().out)
    assert values["lag_rise_ps"] == pytest.approx(-5, abs=0.01)
    assert values["lag_fall_ps"] == pytest.approx(4, abs=0.01)


@pytest.mark.parametrize("slow", [(0, 2), (3, 1)])
def test_states_slow_gate_edge(tmp_path, capsys, slow):
    # one edge 50 ps late at 10.7 GHz, on g2 falling in the first state or g1 rising in the last
    state, edge = slow
    lags = [list(lag) for lag in STATE_LAGS]
    lags[state][edge] = 50e-12
    columns = cases.states_case([10.7e9, 10.2e9, 10.1e9, 10.7e9], [0.9, 0.8, 0.7, 0.75],
                                [15e-3, 16e-3, 17e-3, 18e-3], lags)
    cases.write_wrdata(tmp_path / "states.dat", columns)
    assert run("states", tmp_path, "--vdd", "1.2") == 0
    values = figures(capsys.readouterr().out)
    assert values["lag_max_ps"] == pytest.approx(50, abs=0.05)
    assert values[f"lag_{['b0_c00', 'b0_c15', 'b1_c00', 'b1_c15'][state]}_ps"] == pytest.approx(50, abs=0.05)


# start-up

def test_startup_command(tmp_path, capsys):
    cases.write_wrdata(tmp_path / "startup.dat", cases.startup_case())
    assert run("startup", tmp_path) == 0
    values = figures(capsys.readouterr().out)
    expected = cases.logistic_startup(1.0, 0.08, 1e-9, 1e-9) * 1e9
    assert values["startup1_ns"] == pytest.approx(expected, abs=0.05)
    assert values["startup2_ns"] == pytest.approx(expected, abs=0.05)
    assert values["startup_ns"] == max(values["startup1_ns"], values["startup2_ns"])
    assert values["off_amplitude_v"] < 1e-3
    assert values["off_current_ma"] == pytest.approx(2e-3, rel=1e-3)


def test_single_startup(tmp_path, capsys):
    columns = cases.startup_case(growth=0.5e-9, enable_times=(2e-9, 50e-9, 60e-9), stop=40e-9)
    cases.write_wrdata(tmp_path / "startup.dat", columns)
    assert run("startup", tmp_path, "--single", "--first-end", "40e-9") == 0
    values = figures(capsys.readouterr().out)
    assert values["startup_ns"] == pytest.approx(cases.logistic_startup(1.0, 0.08, 0.5e-9, 1e-9) * 1e9, abs=0.05)


def test_startup_takes_last_rise():
    # the envelope passes 90% near 7.6 ns, sags to about 80% at 11 ns and recovers
    time = cases.time_grid(30e-9, 2e-12)
    elapsed = np.maximum(time - 3e-9, 0)
    amplitude = (1 / (1 + 11.5 * np.exp(-elapsed / 1e-9))) * (1 - 0.2 * np.exp(-((time - 11e-9) / 1e-9) ** 2))
    amplitude[time < 3e-9] = 0
    signal = amplitude * np.sin(2 * np.pi * 10e9 * time)
    rises = np.flatnonzero((amplitude[:-1] < 0.9) & (amplitude[1:] >= 0.9))
    assert len(rises) == 2
    elapsed, final, ring = startup(time, signal, 2e-9, 30e-9)
    assert elapsed == pytest.approx(time[rises[-1]] - 2e-9, abs=0.05e-9)
    assert final == pytest.approx(1.0, rel=1e-3)


def test_decaying_ring_fails(tmp_path, capsys):
    columns = cases.startup_case(decaying=True, growth=3e-9)
    cases.write_wrdata(tmp_path / "startup.dat", columns)
    assert run("startup", tmp_path) == 1
    assert "first start-up: envelope not settled" in capsys.readouterr().err

    wave = read_wrdata(tmp_path / "startup.dat")
    with pytest.raises(MeasureError):
        startup(wave.time, wave.differential("tp", "tn"), 2e-9, 30e-9)


def test_ring_above_final_fails(tmp_path, capsys):
    cases.write_wrdata(tmp_path / "startup.dat", cases.startup_case(final=1.0, ring=1.2))
    assert run("startup", tmp_path) == 1
    assert "is not above the ring after the kick" in capsys.readouterr().err


def test_slow_startup_fails(tmp_path, capsys):
    cases.write_wrdata(tmp_path / "startup.dat", cases.startup_case(growth=4e-9))
    assert run("startup", tmp_path) == 1
    assert "envelope not settled" in capsys.readouterr().err


# whole oscillator

def test_system_command(tmp_path, capsys):
    cases.write_wrdata(tmp_path / "system.dat", cases.system_case(ratio=0.5 * 1.0005))
    assert run("system", tmp_path) == 0
    values = figures(capsys.readouterr().out)
    assert values["f_tank0_ghz"] == pytest.approx(9.8, rel=1e-6)
    assert values["f_div1_ghz"] == pytest.approx(5.15 * 1.0005, rel=1e-6)
    assert values["range_shift_pct"] == pytest.approx(100 * (10.3 / 9.8 - 1), rel=1e-5)


def test_divider_wrong_ratio_fails(tmp_path, capsys):
    cases.write_wrdata(tmp_path / "system.dat", cases.system_case(ratio=0.5 * 1.002))
    assert run("system", tmp_path) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not half the tank's" in captured.err


# amplitude loop

NATURAL = 2 * np.pi * 250e6


def second_order_overshoot(damping):
    return 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))


def test_amplitude_loop_first_order(tmp_path, capsys):
    columns = cases.amplitude_loop_case(cases.first_order(1e-9), cases.first_order(1.5e-9))
    cases.write_wrdata(tmp_path / "amplitude_loop.dat", columns)
    assert run("amplitude_loop", tmp_path) == 0
    values = figures(capsys.readouterr().out)
    assert values["overshoot_pct"] == pytest.approx(0, abs=0.1)
    assert values["amp_start_v"] == pytest.approx(0.67, rel=1e-3)
    assert values["amp_low_v"] == pytest.approx(0.603, rel=1e-3)
    assert values["amp_end_v"] == pytest.approx(0.67, rel=1e-3)
    assert values["step_down_pct"] == pytest.approx(-10, abs=0.1)
    assert values["step_up_pct"] == pytest.approx(100 / 9, abs=0.1)
    # 2% of the step is left after ln(50) time constants
    assert values["settle_down_ns"] == pytest.approx(np.log(50) * 1.0, abs=0.1)
    assert values["settle_up_ns"] == pytest.approx(np.log(50) * 1.5, abs=0.1)


def test_amplitude_loop_second_order(tmp_path, capsys):
    step = cases.second_order(0.5, NATURAL)
    cases.write_wrdata(tmp_path / "amplitude_loop.dat", cases.amplitude_loop_case(step, step))
    assert run("amplitude_loop", tmp_path) == 0
    values = figures(capsys.readouterr().out)
    assert values["overshoot_pct"] == pytest.approx(second_order_overshoot(0.5), abs=0.3)
    assert values["overshoot_down_pct"] == pytest.approx(second_order_overshoot(0.5), abs=0.3)
    assert values["overshoot_up_pct"] == pytest.approx(second_order_overshoot(0.5), abs=0.3)


@pytest.mark.parametrize("down, up", [(0.3, 0.6), (0.6, 0.3)])
def test_amplitude_loop_worse_step(tmp_path, capsys, down, up):
    columns = cases.amplitude_loop_case(cases.second_order(down, NATURAL), cases.second_order(up, NATURAL))
    cases.write_wrdata(tmp_path / "amplitude_loop.dat", columns)
    assert run("amplitude_loop", tmp_path) == 0
    values = figures(capsys.readouterr().out)
    assert values["overshoot_down_pct"] == pytest.approx(second_order_overshoot(down), abs=0.3)
    assert values["overshoot_up_pct"] == pytest.approx(second_order_overshoot(up), abs=0.3)
    assert values["overshoot_pct"] == pytest.approx(second_order_overshoot(0.3), abs=0.3)


def test_amplitude_loop_no_step_fails(tmp_path, capsys):
    columns = cases.amplitude_loop_case(cases.first_order(1e-9), cases.first_order(1e-9), levels=(0.67, 0.66, 0.67))
    cases.write_wrdata(tmp_path / "amplitude_loop.dat", columns)
    assert run("amplitude_loop", tmp_path) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no step at 22 ns" in captured.err


@pytest.mark.parametrize("slow, at", [("down", 22), ("up", 36)])
def test_amplitude_loop_unsettled_fails(tmp_path, capsys, slow, at):
    # a 5 ns time constant leaves about 6% of the step after 14 ns
    down, up = (cases.first_order(5e-9 if slow == name else 1e-9) for name in ("down", "up"))
    cases.write_wrdata(tmp_path / "amplitude_loop.dat", cases.amplitude_loop_case(down, up))
    assert run("amplitude_loop", tmp_path) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"not settled within 2% of the step at {at} ns" in captured.err

    wave = read_wrdata(tmp_path / "amplitude_loop.dat")
    with pytest.raises(MeasureError, match="not settled"):
        amplitude_steps(wave.time, wave.differential("tp", "tn"), [22e-9, 36e-9], 50e-9)


def test_amplitude_loop_unsettled_before_step_fails(tmp_path, capsys):
    columns = cases.amplitude_loop_case(cases.first_order(1e-9), cases.first_order(1e-9))
    elapsed = columns["time"] - 22e-9
    drift = np.where(elapsed < 0, 1 + 0.01 * np.exp(elapsed / 1e-9), 1)
    columns["v(tp)"] = 0.6 + (columns["v(tp)"] - 0.6) * drift
    columns["v(tn)"] = 0.6 + (columns["v(tn)"] - 0.6) * drift
    cases.write_wrdata(tmp_path / "amplitude_loop.dat", columns)
    assert run("amplitude_loop", tmp_path) == 1
    assert "not settled before the step at 22 ns" in capsys.readouterr().err


def test_amplitude_loop_without_amp_low_step_fails(tmp_path, capsys):
    columns = cases.amplitude_loop_case(cases.first_order(1e-9), cases.first_order(1e-9))
    columns["v(amp_low)"] = np.zeros_like(columns["time"])
    cases.write_wrdata(tmp_path / "amplitude_loop.dat", columns)
    assert run("amplitude_loop", tmp_path) == 1
    assert "never steps" in capsys.readouterr().err


def test_amplitude_loop_missing_and_garbled_fail(tmp_path):
    result = command("amplitude_loop", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "amplitude_loop.dat: no such file" in result.stderr
    shutil.copy(CASES / "garbled.dat", tmp_path / "amplitude_loop.dat")
    result = command("amplitude_loop", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "amplitude_loop.dat:7: not a number" in result.stderr

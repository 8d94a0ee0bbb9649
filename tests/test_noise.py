import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.cli import main  # noqa: E402
from measure.noise import leeson, loaded_tank, noise_factor, read_sweep, resonance  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# synthetic tank: 120 ohm, 250 pH, resonant at 10 GHz with the pair's 0.25 pF
RP = 120.0
INDUCTANCE = 250e-12
F0 = 10e9
PAIR_CAPACITANCE = 0.25e-12
PAIR_CONDUCTANCE = -1 / 96
TANK_CAPACITANCE = 1 / ((2 * math.pi * F0) ** 2 * INDUCTANCE) - PAIR_CAPACITANCE
Q_LOADED = RP / (2 * math.pi * F0 * INDUCTANCE)
FACTOR = 2.5
AMPLITUDE = 0.6


def tank_admittance(frequency):
    omega = 2 * math.pi * frequency
    return 1 / RP + 1j * omega * TANK_CAPACITANCE + 1 / (1j * omega * INDUCTANCE)


def pair_admittance(frequency):
    return PAIR_CONDUCTANCE + 1j * 2 * math.pi * frequency * PAIR_CAPACITANCE


def loaded_impedance(frequency):
    return 1 / (tank_admittance(frequency) + 1j * 2 * math.pi * frequency * PAIR_CAPACITANCE)


def write_columns(path, names, columns):
    lines = [" ".join(f"{name:<17s}" for name in names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, factor=FACTOR, rppd_scale=1.0, stop=21e-9):
    frequency = np.linspace(7e9, 13e9, 601)
    total = 1 / (tank_admittance(frequency) + pair_admittance(frequency))
    pair = pair_admittance(frequency)
    write_columns(folder / "noise_ac.dat", ["frequency", "z_re", "z_im", "ypair_re", "ypair_im"],
                  [frequency, total.real, total.imag, pair.real, pair.imag])

    band = np.linspace(7e9, 13e9, 61)
    density = math.sqrt(factor * 4 * BOLTZMANN * KELVIN / RP)
    write_columns(folder / "noise_spectrum.dat", ["frequency", "inoise"], [band, np.full(len(band), density)])

    resistance = 1e3
    current = math.sqrt(4 * BOLTZMANN * KELVIN / resistance) * rppd_scale
    write_columns(folder / "noise_rppd.dat", ["frequency", "inoise", "onoise"],
                  [[1e6, 2e6], [current, current], [current * resistance, current * resistance]])

    # start-up from 1 ns with a 2 ns time constant
    time = np.arange(0, stop + 1e-15, 2e-12)
    envelope = np.where(time > 1e-9, AMPLITUDE * (1 - np.exp(-(time - 1e-9) / 2e-9)), 0.0)
    swing = envelope / 2 * np.sin(2 * math.pi * 9.8e9 * time)
    write_columns(folder / "noise_tran.dat", ["time", "tp", "tn"], [time, 0.6 + swing, 0.6 - swing])


def run(folder, *options):
    return main(["noise", "--dir", str(folder), "--temp", "27", *options])


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# arithmetic

def test_leeson_known_figure():
    # 2 F k T / Psig * (f0 / (2 Q df))^2 = 3.3135576e-18 * 2.5e5 = 8.283894e-13
    assert leeson(10e9, 10, 100, 2, 1.0, 300) == pytest.approx(-120.8176547, abs=1e-6)


def test_leeson_follows_factor_and_amplitude():
    base = leeson(10e9, 10, 100, 2, 1.0, 300)
    assert leeson(10e9, 10, 100, 4, 1.0, 300) - base == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert leeson(10e9, 10, 100, 2, 2.0, 300) - base == pytest.approx(-20 * math.log10(2), abs=1e-9)
    assert leeson(10e9, 20, 100, 2, 1.0, 300) - base == pytest.approx(-20 * math.log10(2), abs=1e-9)


def test_noise_factor_of_tank_alone_is_one():
    density = math.sqrt(4 * BOLTZMANN * 300 / 150)
    assert noise_factor(density, 150, 300) == pytest.approx(1, rel=1e-12)
    assert noise_factor(density * math.sqrt(3), 150, 300) == pytest.approx(3, rel=1e-12)


def test_resonance_of_parallel_rlc():
    frequency = np.linspace(7e9, 13e9, 601)
    f0, rp, q_loaded = resonance(frequency, loaded_impedance(frequency))
    assert f0 == pytest.approx(F0, rel=1e-4)
    assert rp == pytest.approx(RP, rel=1e-4)
    assert q_loaded == pytest.approx(Q_LOADED, rel=2e-3)


def test_loaded_tank_removes_pair_conductance_only():
    frequency = np.linspace(7e9, 13e9, 601)
    total = 1 / (tank_admittance(frequency) + pair_admittance(frequency))
    assert np.allclose(loaded_tank(total, pair_admittance(frequency)), loaded_impedance(frequency), rtol=1e-9)


def test_resonance_at_sweep_edge_fails():
    frequency = np.linspace(10.5e9, 13e9, 251)
    with pytest.raises(MeasureError, match="sweep edge"):
        resonance(frequency, loaded_impedance(frequency))


def test_resonance_without_3db_points_fails():
    frequency = np.linspace(9.8e9, 10.2e9, 41)
    with pytest.raises(MeasureError, match="3 dB points"):
        resonance(frequency, loaded_impedance(frequency))


# whole post

def test_known_run(tmp_path, capsys):
    write_run(tmp_path)
    assert run(tmp_path) == 0
    values = figures(capsys.readouterr().out)
    assert values["q_loaded"] == pytest.approx(Q_LOADED, rel=2e-3)
    assert values["rp_ohm"] == pytest.approx(RP, rel=1e-4)
    assert values["f0_ghz"] == pytest.approx(F0 / 1e9, rel=1e-4)
    assert values["noise_factor"] == pytest.approx(FACTOR, rel=1e-3)
    assert values["amp_v"] == pytest.approx(AMPLITUDE, rel=2e-3)
    assert values["f_osc_ghz"] == pytest.approx(9.8, rel=1e-4)
    assert values["rppd_noise_ratio"] == pytest.approx(1, rel=1e-6)
    expected = leeson(F0, Q_LOADED, RP, FACTOR, AMPLITUDE, KELVIN)
    assert values["pn_1mhz_dbc"] == pytest.approx(expected, abs=0.03)


def test_temperature_from_environment(tmp_path, capsys, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert main(["noise", "--dir", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["noise_factor"] == pytest.approx(FACTOR, rel=1e-3)


def test_unknown_temperature_fails(tmp_path, capsys, monkeypatch):
    write_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert main(["noise", "--dir", str(tmp_path)]) == 1
    assert "temperature unknown" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["noise_ac.dat", "noise_spectrum.dat", "noise_rppd.dat", "noise_tran.dat"])
def test_missing_file_fails(tmp_path, capsys, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    assert run(tmp_path) == 1
    captured = capsys.readouterr()
    assert f"{name}: no such file" in captured.err
    assert captured.out == ""


def test_garbled_sweep_fails(tmp_path, capsys):
    write_run(tmp_path)
    path = tmp_path / "noise_ac.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e+", "x+", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run(tmp_path) == 1
    assert "noise_ac.dat:6: not a number" in capsys.readouterr().err


def test_short_row_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "noise_spectrum.dat"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].split()[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="1 values where the header names 2"):
        read_sweep(path, ["inoise"])


def test_missing_column_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "noise_ac.dat"
    path.write_text(path.read_text().replace("ypair_re", "ypair_rx", 1))
    with pytest.raises(MeasureError, match="no column ypair_re"):
        read_sweep(path, ["z_re", "z_im", "ypair_re", "ypair_im"])


def test_truncated_transient_fails(tmp_path, capsys):
    write_run(tmp_path, stop=15e-9)
    assert run(tmp_path) == 1
    assert "ends at 15 ns" in capsys.readouterr().err


def test_silent_resistor_fails(tmp_path, capsys):
    write_run(tmp_path, rppd_scale=1e-6)
    assert run(tmp_path) == 1
    assert "rppd noise" in capsys.readouterr().err


def test_noise_below_tank_fails(tmp_path, capsys):
    write_run(tmp_path, factor=0.5)
    assert run(tmp_path) == 1
    assert "below 1" in capsys.readouterr().err


def test_pair_left_in_fails(tmp_path, capsys):
    write_run(tmp_path)
    path = tmp_path / "noise_ac.dat"
    table = np.loadtxt(path, skiprows=1)
    table[:, 3:] = 0
    write_columns(path, ["frequency", "z_re", "z_im", "ypair_re", "ypair_im"], table.T)
    assert run(tmp_path) == 1
    assert "not passive" in capsys.readouterr().err

"""Tests of betal.measure and the filter post script."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from betal.measure import (MeasurementError, find_peak, fit_q_cell, half_power_edges,  # noqa: E402
                           measure_sweep, s11_db)

CASES = Path(__file__).parent / "cases"
LINEAR_SWEEP = np.linspace(500e6, 1.5e9, 401)
LOG_SWEEP = np.geomspace(500e6, 1.5e9, 301)

# Test tank: 60 ohm series feed, 240 ohm tank, f0 = 951.2 MHz (off the grid), loaded Q = 20
R_SERIES = 60.0
R_TANK = 240.0
F0 = 951.2e6
Q_LOADED = 20.0
R_PARALLEL = R_SERIES * R_TANK / (R_SERIES + R_TANK)
C_TANK = Q_LOADED / (2 * math.pi * F0 * R_PARALLEL)
L_TANK = 1 / ((2 * math.pi * F0) ** 2 * C_TANK)


def write_wrdata(path, frequency, **vectors):
    names = ["frequency"]
    columns = [frequency]
    for name, values in vectors.items():
        names += [name, name]
        columns += [np.real(values), np.imag(values)]
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def tank_impedances(frequency):
    w = 2 * np.pi * frequency
    z_tank = 1 / (1 / R_TANK + 1j * w * C_TANK + 1 / (1j * w * L_TANK))
    return z_tank, R_SERIES + z_tank


def write_tank(path, frequency=LINEAR_SWEEP):
    z_tank, zin = tank_impedances(frequency)
    vin = zin / (zin + 50.0)
    write_wrdata(path, frequency, vin=vin, vout=vin * z_tank / zin, iin=vin / zin)


def lorentz(frequency, centre, half_width):
    return 1 / (1 + 1j * (frequency - centre) / half_width)


def run_post(folder, *options):
    return subprocess.run([sys.executable, "-m", "betal.filter_post", str(folder), *options],
                          cwd=ROOT, capture_output=True, text=True)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


# closed-form tank

@pytest.mark.parametrize("frequency", [LINEAR_SWEEP, LOG_SWEEP], ids=["linear", "log"])
def test_tank_sweep(tmp_path, frequency):
    write_tank(tmp_path / "ac.txt", frequency)
    result = measure_sweep(tmp_path / "ac.txt")

    _, zin = tank_impedances(np.array([915e6]))
    gamma = (zin[0] - 100) / (zin[0] + 100)
    assert result.centre == pytest.approx(F0, rel=1e-3)
    assert result.bandwidth == pytest.approx(F0 / Q_LOADED, rel=1e-2)
    assert result.q == pytest.approx(Q_LOADED, rel=1e-2)
    assert result.gain_db == pytest.approx(20 * math.log10(R_TANK / (R_TANK + R_SERIES)), abs=0.05)
    assert result.s11_db == pytest.approx(20 * math.log10(abs(gamma)), abs=0.1)


def test_s11_constant_load():
    # |80 + 30j - 100| / |80 + 30j + 100| = 0.1976, and 0.3180 against 50 ohm
    zin = np.full(LINEAR_SWEEP.size, 80 + 30j)
    assert s11_db(LINEAR_SWEEP, zin) == pytest.approx(-14.085, abs=0.01)
    assert s11_db(LINEAR_SWEEP, zin, z0=50) == pytest.approx(-9.951, abs=0.01)


# picks and edges, both orders

@pytest.mark.parametrize("high, low", [(800e6, 1200e6), (1200e6, 800e6)])
def test_peak_picks_higher(high, low):
    h = lorentz(LINEAR_SWEEP, high, 30e6) + 0.5 * lorentz(LINEAR_SWEEP, low, 30e6)
    centre, _ = find_peak(LINEAR_SWEEP, 20 * np.log10(np.abs(h)))
    assert centre == pytest.approx(high, rel=2e-3)


@pytest.mark.parametrize("below, above", [(20e6, 50e6), (50e6, 20e6)])
def test_edges_asymmetric(below, above):
    # one-sided Lorentzians, so each side crosses half power one half-width from the peak
    centre = 1e9
    half_width = np.where(LINEAR_SWEEP < centre, below, above)
    db = -10 * np.log10(1 + ((LINEAR_SWEEP - centre) / half_width) ** 2)
    lower, upper = half_power_edges(LINEAR_SWEEP, db)
    assert lower == pytest.approx(centre - below, abs=0.3e6)
    assert upper == pytest.approx(centre + above, abs=0.3e6)


# Q-cell fit

@pytest.mark.parametrize("always_on", [2, 4])
def test_q_cell_fit(always_on):
    q0, k = 12.0, 0.005
    codes = np.array([0, 4, 7])
    q = 1 / (1 / q0 - (always_on + codes) * k)
    fitted_q0, fitted_k = fit_q_cell(codes, q, always_on)
    assert fitted_q0 == pytest.approx(q0, rel=1e-9)
    assert fitted_k == pytest.approx(k, rel=1e-9)
    assert 1 - fitted_q0 / q[2] == pytest.approx((always_on + 7) * k * q0, rel=1e-9)


def test_q_cell_fit_rejects_negative_q0():
    # Q falling with code extrapolates to a negative 1/Q0
    with pytest.raises(MeasurementError):
        fit_q_cell([0, 4, 7], [40.0, 20.0, 10.0], 4)


# failures

def replace_token(path, line_number, column, text):
    lines = path.read_text().splitlines()
    fields = lines[line_number].split()
    fields[column] = text
    lines[line_number] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def make_broken(path, case):
    if case == "missing_file":
        return
    if case == "missing_column":
        z_tank, zin = tank_impedances(LINEAR_SWEEP)
        write_wrdata(path, LINEAR_SWEEP, vin=zin, vout=z_tank)
        return
    sweeps = {"peak_at_edge": np.linspace(500e6, 900e6, 161),
              "lower_edge_outside": np.linspace(940e6, 1.5e9, 225),
              "upper_edge_outside": np.linspace(500e6, 960e6, 185),
              "too_few_points": LINEAR_SWEEP[[166, 180]]}
    write_tank(path, sweeps.get(case, LINEAR_SWEEP))
    if case == "garbled_number":
        replace_token(path, 10, 3, "1.2.3e-01")
    if case == "nan":
        replace_token(path, 10, 3, "nan")


FAILURES = ["missing_file", "missing_column", "garbled_number", "nan", "too_few_points",
            "peak_at_edge", "lower_edge_outside", "upper_edge_outside"]


@pytest.mark.parametrize("case", FAILURES)
def test_measure_raises(tmp_path, case):
    make_broken(tmp_path / "ac.txt", case)
    with pytest.raises(MeasurementError):
        measure_sweep(tmp_path / "ac.txt")


@pytest.mark.parametrize("case", FAILURES)
def test_post_fails_cleanly(tmp_path, case):
    write_tank(tmp_path / "ac_q0.txt")
    write_tank(tmp_path / "ac_q4.txt")
    make_broken(tmp_path / "ac_q7.txt", case)
    run = run_post(tmp_path, "--always-on", "2")
    assert run.returncode != 0
    assert " = " not in run.stdout
    assert "ac_q7.txt" in run.stderr


# real ngspice output

def test_ngspice_tank(tmp_path):
    shutil.copy(CASES / "rlc_tank.cir", tmp_path)
    subprocess.run(["ngspice", "-b", "rlc_tank.cir"], cwd=tmp_path, check=True,
                   capture_output=True)
    run = run_post(tmp_path, "--always-on", "4")
    assert run.returncode == 0, run.stderr
    figures = parse_figures(run.stdout)

    # values of rlc_tank.cir, tank conductance 1 mS - 0.1 mS per code
    l, c, r_series = 14e-9, 2e-12, 4e3
    f0 = 1 / (2 * math.pi * math.sqrt(l * c))
    inverse_q = {code: math.sqrt(l / c) * (1 / r_series + 1e-3 - 1e-4 * code)
                 for code in (0, 4, 7)}
    q0 = 1 / (inverse_q[0] + 4 * 1e-4 * math.sqrt(l / c))

    assert figures["centre_mhz"] == pytest.approx(f0 / 1e6, rel=1e-3)
    assert figures["centre_q7_mhz"] == pytest.approx(f0 / 1e6, rel=1e-3)
    for code, name in [(0, "bw_q0_mhz"), (4, "bw_mhz"), (7, "bw_q7_mhz")]:
        assert figures[name] == pytest.approx(f0 * inverse_q[code] / 1e6, rel=1e-2)
    assert figures["q0"] == pytest.approx(q0, rel=1e-2)
    assert figures["r_max"] == pytest.approx(1 - q0 * inverse_q[7], rel=1e-2)
    assert len(figures) == 12

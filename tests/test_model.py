"""Tests of betal.model and the model bench's own measurements."""

import json
import math
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from betal import model, model_bench  # noqa: E402
from betal.model import ModelError  # noqa: E402

# Test tank: f0 = 951.1 MHz, as the RLC case of the measurement tests
L_TANK = 14e-9
C_TANK = 2e-12
F0 = 1 / (2 * math.pi * math.sqrt(L_TANK * C_TANK))

# Square-law DAC: 18 LSB always on, 1 uA a LSB; gm1 gm2 grows as the current, so L falls as 1/I
LSB = 1e-6
BASE_UNITS = 18
CODE_CURRENT = LSB * (BASE_UNITS + np.arange(model.CODES))
BIAS_POINTS = np.linspace(0.9 * CODE_CURRENT[0], 1.1 * CODE_CURRENT[-1], 6)


def square_law(series_resistance=0.0, loss=1e-3, unit=0.05e-3, offset=0.0):
    reference = CODE_CURRENT[16]
    return model.Parameters(
        corner="test",
        dac_current=tuple(CODE_CURRENT),
        bias_current=tuple(BIAS_POINTS),
        inductance=tuple(L_TANK * reference / BIAS_POINTS),
        series_resistance=tuple(np.full(BIAS_POINTS.size, series_resistance)),
        capacitance=tuple(np.full(BIAS_POINTS.size, C_TANK)),
        loss_conductance=tuple(np.full(BIAS_POINTS.size, loss)),
        unit_conductance=tuple(np.full(BIAS_POINTS.size, unit)),
        always_on_units=2.0,
        offset=offset,
    )


# Tank and Q

def test_lc_tank_resonates_at_its_known_frequency():
    assert model.resonance(L_TANK, C_TANK) == pytest.approx(F0, rel=1e-9)
    assert F0 == pytest.approx(951.1e6, rel=1e-4)


def test_series_loss_pulls_the_resonance_to_the_susceptance_zero():
    resistance = 20.0

    def susceptance(frequency):
        w = 2 * math.pi * frequency
        return (1j * w * C_TANK + 1 / (resistance + 1j * w * L_TANK)).imag

    expected = brentq(susceptance, 0.5 * F0, 1.5 * F0, xtol=1)
    assert model.resonance(L_TANK, C_TANK, resistance) == pytest.approx(expected, rel=1e-6)
    assert expected < 0.975 * F0


def test_centre_at_the_reference_code_is_the_tank_frequency():
    assert model.centre_frequency(square_law(), 16) == pytest.approx(F0, rel=1e-9)


def test_q_of_a_known_tank():
    # Q = w0 C / (G_loss - g_unit (A + q)) = w0 C / 0.7 mS at Q code 4
    parameters = square_law()
    expected = 2 * math.pi * F0 * C_TANK / (1e-3 - 0.05e-3 * (2 + 4))
    assert model.q_factor(parameters, 4) == pytest.approx(expected, rel=1e-9)
    assert model.q_factor(parameters, 0) == pytest.approx(
        2 * math.pi * F0 * C_TANK / 0.9e-3, rel=1e-9)


def test_q_rises_with_the_q_code_and_fails_where_the_tank_would_sing():
    parameters = square_law()
    q = [model.q_factor(parameters, code) for code in range(model.Q_CODES)]
    assert np.all(np.diff(q) > 0)
    with pytest.raises(ModelError):
        model.q_factor(square_law(unit=0.2e-3), 7)


# DAC and the centre against code

def test_square_law_dac_gives_the_range_of_the_architecture():
    parameters = square_law()
    ratio = model.centre_frequency(parameters, 31) / model.centre_frequency(parameters, 0)
    assert ratio == pytest.approx(math.sqrt(49 / 18), rel=1e-9)


def test_every_code_follows_the_square_law():
    parameters = square_law()
    for code in range(model.CODES):
        expected = F0 * math.sqrt((BASE_UNITS + code) / (BASE_UNITS + 16))
        assert model.centre_frequency(parameters, code) == pytest.approx(expected, rel=1e-9)


def test_swapped_dac_bits_move_the_centre():
    parameters = square_law()
    current = list(parameters.dac_current)
    current[8], current[16] = current[16], current[8]
    swapped = replace(parameters, dac_current=tuple(current))
    assert model.centre_frequency(swapped, 8) == pytest.approx(
        model.centre_frequency(parameters, 16), rel=1e-9)
    assert model.centre_frequency(swapped, 8) > 1.05 * model.centre_frequency(parameters, 8)


def test_gyrator_product_grows_as_the_current():
    parameters = square_law()
    ratio = (model.gyrator_product(parameters, CODE_CURRENT[31])
             / model.gyrator_product(parameters, CODE_CURRENT[0]))
    assert ratio == pytest.approx(49 / 18, rel=1e-9)


def test_a_current_outside_the_fit_fails():
    parameters = square_law()
    with pytest.raises(ModelError):
        model.inductance(parameters, 0.5 * BIAS_POINTS[0])
    with pytest.raises(ModelError):
        model.centre_frequency(parameters, 32)


def test_spreads_scale_the_centre():
    parameters = square_law()
    wider = model.scaled(parameters, capacitance=1.21)
    assert model.centre_frequency(wider, 16) == pytest.approx(F0 / 1.1, rel=1e-9)


# Calibration

def test_half_cycle_count_of_the_window():
    # 915 MHz over 4 gives 146.4 half-cycles in 320 ns
    assert model.half_cycle_count(915e6) == 146
    assert model.half_cycle_count(1.2001e9) == 192
    assert model.count(square_law(offset=-0.1), 16) == math.floor(F0 * 0.9 * 160e-9)


def test_search_over_a_made_up_table():
    # count 100 + 2 code: the highest code whose count is at most 143 is 21 (count 142);
    # an LSB-first search would end on 15
    table = [100 + 2 * code for code in range(model.CODES)]
    assert model.search(None, 143, count_at=table.__getitem__) == 21
    assert model.search(None, 99, count_at=table.__getitem__) == 0
    assert model.search(None, 500, count_at=table.__getitem__) == 31


def test_search_on_the_model_lands_next_to_the_target():
    parameters = square_law(offset=-0.0275)
    target = 143
    code = model.search(parameters, target)
    assert model.count(parameters, code) <= target
    assert model.count(parameters, code + 1) > target
    centre, calibrated = model.centre_after_calibration(parameters, target)
    assert calibrated == code
    assert centre == pytest.approx(model.centre_frequency(parameters, code))


def test_drift_runs_the_calibrated_code_on_other_parameters():
    cold = square_law(offset=-0.0275)
    hot = model.scaled(cold, inductance=1.1)
    centre, code = model.centre_after_calibration(cold, 143, run_parameters=hot)
    assert code == model.search(cold, 143)
    assert centre == pytest.approx(model.centre_frequency(cold, code) / math.sqrt(1.1), rel=1e-9)


# TARGET from the RTL

def test_target_of_the_rtl():
    assert model.rtl_target(ROOT / "rtl" / "betal_cal.sv") == (-26500, 7300, 143)


def test_target_count_arithmetic():
    assert model.target_count(0, 0) == 146
    assert model.target_count(10000, 0) == 147
    assert model.target_count(-27500, 7300) == 143
    assert model.target_count(-100000, 0) == 131


def test_rtl_without_the_parameters_fails(tmp_path):
    text = (ROOT / "rtl" / "betal_cal.sv").read_text()
    path = tmp_path / "betal_cal.sv"
    path.write_text(text.replace("OFFSET_DESIGN_PPM =", "OFFSET_PPM ="))
    with pytest.raises(ModelError):
        model.rtl_target(path)
    path.write_text(text.replace("HALF_LSB_PPM      = 7300", "HALF_LSB_PPM = seven"))
    with pytest.raises(ModelError):
        model.rtl_target(path)
    with pytest.raises(ModelError):
        model.rtl_target(tmp_path / "missing.sv")


# Files

def test_tank_table_round_trip(tmp_path):
    parameters = square_law(offset=-0.0275)
    path = tmp_path / "tt.txt"
    path.write_text(model.tank_table(parameters, 143))
    lines = path.read_text().splitlines()
    assert lines[0] == ("# Generated by `make tank-tables` (betal.model, model bench at corner"
                        " test); do not edit")
    assert lines[1] == "target 143"
    target, code, frequency = model.read_tank_table(path)
    assert (target, code) == (143, model.search(parameters, 143))
    expected = [model.calibration_frequency(parameters, c) for c in range(model.CODES)]
    assert frequency == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("garble", [
    lambda lines: lines[:-1],
    lambda lines: lines + ["32 1.2e9"],
    lambda lines: [line.replace("target", "goal") for line in lines],
    lambda lines: lines[:5] + ["4 fast"] + lines[6:],
    lambda lines: lines[:5] + ["5 9e8"] + lines[6:],
    lambda lines: lines[:5] + ["3 -9e8"] + lines[6:],
    lambda lines: lines[1:],
    lambda lines: [lines[0], "target 143", "code 40"] + lines[3:],
])
def test_garbled_tank_table_fails(tmp_path, garble):
    lines = model.tank_table(square_law(offset=-0.0275), 143).splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(garble(lines)) + "\n")
    with pytest.raises(ModelError):
        model.read_tank_table(path)


def test_parameters_round_trip(tmp_path):
    parameters = square_law()
    path = tmp_path / "model_params.json"
    model.save_parameters(parameters, path)
    assert model.load_parameters(path) == parameters


@pytest.mark.parametrize("garble", [
    lambda data: {key: value for key, value in data.items() if key != "capacitance"},
    lambda data: {**data, "dac_current": data["dac_current"][:-1]},
    lambda data: {**data, "inductance": ["fast"] * len(data["inductance"])},
    lambda data: {**data, "capacitance": [-1.0] * len(data["capacitance"])},
    lambda data: {**data, "bias_current": data["bias_current"][::-1]},
    lambda data: {**data, "extra": 1},
])
def test_garbled_parameters_fail(tmp_path, garble):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(garble(asdict(square_law()))))
    with pytest.raises(ModelError):
        model.load_parameters(path)


def test_unreadable_parameters_fail(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(ModelError):
        model.load_parameters(path)
    with pytest.raises(ModelError):
        model.load_parameters(tmp_path / "missing.json")


# The bench's own measurements

def tank_impedance(frequency, conductance=0.2e-3, capacitance=0.35e-12, inductance=80e-9,
                   resistance=12.0):
    w = 2 * np.pi * frequency
    return 1 / (conductance + 1j * w * capacitance + 1 / (resistance + 1j * w * inductance))


def test_tank_fit_recovers_a_known_tank():
    frequency = np.linspace(0.4e9, 1.9e9, 151)
    g, c, l, r, f0 = model_bench.tank_fit(frequency, tank_impedance(frequency))
    assert (g, c, l, r) == pytest.approx((0.2e-3, 0.35e-12, 80e-9, 12.0), rel=1e-6)
    assert f0 == pytest.approx(model.resonance(80e-9, 0.35e-12, 12.0), rel=1e-9)


def test_tank_fit_fails_without_a_resonance():
    frequency = np.linspace(0.4e9, 1.9e9, 151)
    with pytest.raises(model_bench.BenchError):
        model_bench.tank_fit(frequency, 1 / (1j * 2 * np.pi * frequency * 1e-12))


def test_dac_levels_need_every_code():
    log = [f"vbp_code {code} {0.7 - code * 1e-3}" for code in range(model.CODES)]
    assert model_bench.dac_levels(log)[31] == pytest.approx(0.669)
    with pytest.raises(model_bench.BenchError):
        model_bench.dac_levels(log[:-1])


def test_diode_current_outside_its_sweep_fails():
    sweep = np.linspace(0.5, 0.9, 81)
    current = 1e-4 * np.exp(-(sweep - 0.5) / 0.05)
    assert model_bench.diode_current(np.array([0.6]), (sweep, current))[0] == pytest.approx(
        1e-4 * math.exp(-2), rel=1e-4)
    with pytest.raises(model_bench.BenchError):
        model_bench.diode_current(np.array([0.95]), (sweep, current))


def test_largest_error_in_both_orders():
    measured = np.array([900e6, 1000e6, 1100e6])
    high_first = np.array([918e6, 1001e6, 1100e6])
    low_last = np.array([900e6, 1001e6, 1067e6])
    assert model_bench.error_pcts(high_first, measured).max() == pytest.approx(2.0)
    assert model_bench.error_pcts(low_last, measured).max() == pytest.approx(3.0)
    assert np.argmax(model_bench.error_pcts(high_first, measured)) == 0
    assert np.argmax(model_bench.error_pcts(low_last, measured)) == 2


def test_error_needs_a_centre_at_every_code():
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pcts([1e9, 1e9], [1e9])
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pcts([1e9], [0.0])


def test_bench_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(model_bench.BenchError):
        model_bench.environment()

"""Tests of the model records (yield and drift) and of the model's noise factor."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from betal import model, model_noise, records  # noqa: E402
from tests.test_model import square_law  # noqa: E402

TARGET = 143


# Spreads

@pytest.mark.parametrize("group, other, step", [("dac_current", "inductance", 0.02),
                                                 ("inductance", "dac_current", 0.01)])
def test_spread_of_known_samples_keeps_groups_apart(group, other, step):
    nominal = square_law()
    keyword = records.GROUPS[group]
    samples = [model.scaled(nominal, **{keyword: 1 + k * step}) for k in (-1, 0, 1)]
    sigma = records.spreads(nominal, samples)
    assert sigma[group] == pytest.approx(step, rel=1e-9)
    assert sigma[other] == pytest.approx(0.0, abs=1e-12)


def test_too_few_samples_fail():
    nominal = square_law()
    with pytest.raises(records.RecordError):
        records.spreads(nominal, [nominal, nominal])
    with pytest.raises(records.RecordError):
        records.offset_spread([-2.7, -2.8])


def test_offset_spread_in_fractions():
    mean, sigma = records.offset_spread([-3.0, -2.0, -2.5])
    assert mean == pytest.approx(-0.025)
    assert sigma == pytest.approx(0.005)


# Calibration with a window phase

def test_calibration_at_zero_phase_is_the_model_search():
    parameters = square_law(offset=-0.02)
    assert records.calibrate(parameters, TARGET, [0.0] * 5) == model.search(parameters, TARGET)


def test_calibration_counts_one_more_at_a_late_phase():
    # TARGET at code 12's own count: the whole count keeps bit 12's trial, one more drops it
    parameters = square_law()
    target = model.count(parameters, 12)

    def rounded_up(code):
        return math.ceil(model.calibration_frequency(parameters, code) * model.HALF_CYCLES_PER_HZ)

    early = records.calibrate(parameters, target, [0.0] * 5)
    late = records.calibrate(parameters, target, [1 - 1e-9] * 5)
    assert early == model.search(parameters, target) == 12
    assert late == model.search(parameters, target, count_at=rounded_up)
    assert late < early


def test_calibration_needs_one_phase_a_window():
    with pytest.raises(StopIteration):
        records.calibrate(square_law(), TARGET, [0.0] * 4)


def test_draws_with_no_spread_repeat_the_nominal_result():
    parameters = square_law(offset=-0.0275)
    sigma = {name: 0.0 for name in records.GROUPS}
    errors = records.yield_draws(parameters, sigma, -0.0275, 0.0, TARGET, 50, seed=1)
    # a late window phase counts one more, which can only move the search one code down
    codes = {model.search(parameters, TARGET), model.search(parameters, TARGET) - 1}
    allowed = {round((model.centre_frequency(parameters, code) / 915e6 - 1) * 100, 9)
               for code in codes}
    assert {round(error, 9) for error in errors} <= allowed


def test_draws_are_seeded():
    parameters = square_law(offset=-0.0275)
    sigma = {name: 0.01 for name in records.GROUPS}
    first = records.yield_draws(parameters, sigma, -0.0275, 0.005, TARGET, 20, seed=7)
    second = records.yield_draws(parameters, sigma, -0.0275, 0.005, TARGET, 20, seed=7)
    assert np.array_equal(first, second)


def test_offset_error_moves_the_calibrated_centre():
    # an oscillation 2 % further below the filter makes the search pick a code about 2 % higher
    parameters = square_law(offset=0.0)
    sigma = {name: 0.0 for name in records.GROUPS}
    centred = records.yield_draws(parameters, sigma, 0.0, 0.0, TARGET, 1, seed=1)[0]
    low = records.yield_draws(parameters, sigma, -0.02, 0.0, TARGET, 1, seed=1)[0]
    assert low - centred == pytest.approx(2.0, abs=1.2)


# Drift

def test_drift_runs_at_the_code_found_cold():
    cold = square_law()
    hot = model.scaled(cold, inductance=1.04)
    code, errors = records.drift({-40.0: cold, 85.0: hot}, -40.0, TARGET)
    assert code == model.search(cold, TARGET)
    # L 4 % higher lowers the centre by about 2 %
    assert errors[85.0] - errors[-40.0] == pytest.approx(100 * (1 / math.sqrt(1.04) - 1)
                                                         * (1 + errors[-40.0] / 100), rel=1e-6)


def test_temperature_from_the_run_folder():
    assert records.temperature_of("build/x/tt_temp_-40.0") == -40.0
    assert records.temperature_of("tt_temp_85") == 85.0
    with pytest.raises(records.RecordError):
        records.temperature_of("tt_sample_3")


# Figures printed by a bench

def test_printed_figure(tmp_path):
    (tmp_path / "run.log").write_text("offset_pct_code16 = -2.71\nother = 3\n")
    assert records.printed_figure(tmp_path, "offset_pct_code16") == -2.71


@pytest.mark.parametrize("text", ["", "offset_pct_code16 = nan\n", "offset_pct_code16 = x\n",
                                  "offset_pct_code16 = 1\noffset_pct_code16 = 2\n"])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(records.RecordError):
        records.printed_figure(tmp_path, "offset_pct_code16")


def test_missing_log_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.printed_figure(tmp_path, "offset_pct_code16")


# Noise factor

BOLTZMANN_T4 = 4 * model_noise.BOLTZMANN * 300.0


def test_matched_noiseless_filter_has_the_termination_alone():
    factor, termination, shares = model_noise.noise_factor(
        [0.0], ["tank"], 7.0, 1e-3, complex(100.0, 0.0), 300.0)
    assert factor == pytest.approx(2.0, rel=1e-12)
    assert termination == pytest.approx(1.0, rel=1e-12)


def test_device_share_follows_its_route():
    # a drain density of 4kT x 1 mS into the tank, referred through gm_in = 10 mS, is
    # 4kT x 10 ohm at the port, against 4kT x 25 ohm from the matched source
    density = BOLTZMANN_T4 * 1e-3
    _, _, tank = model_noise.noise_factor([density], ["tank"], 3.0, 10e-3, 100 + 0j, 300.0)
    _, _, m1 = model_noise.noise_factor([density], ["m1"], 3.0, 10e-3, 100 + 0j, 300.0)
    _, _, x = model_noise.noise_factor([density], ["x"], 3.0, 10e-3, 100 + 0j, 300.0)
    assert tank[0] == pytest.approx(10 / 25, rel=1e-9)
    assert m1[0] == pytest.approx(10 * 10 / 25, rel=1e-9)
    assert x[0] == pytest.approx(9 * 10 / 25, rel=1e-9)


def test_device_share_falls_as_gm_in_squared():
    density = BOLTZMANN_T4 * 1e-3
    _, _, low = model_noise.noise_factor([density], ["tank"], 1.0, 1e-3, 100 + 0j, 300.0)
    _, _, high = model_noise.noise_factor([density], ["tank"], 1.0, 2e-3, 100 + 0j, 300.0)
    assert low[0] / high[0] == pytest.approx(4.0, rel=1e-12)


def test_unknown_route_fails():
    with pytest.raises(KeyError):
        model_noise.noise_factor([1e-24], ["gate"], 1.0, 1e-3, 100 + 0j, 300.0)


def test_log_values_are_read_strictly():
    log = ["op 0 gm 1e-3", "op 0 vgs 0.8", "gm_in 2e-3", "zin 100.5 -3.25", "other 1"]
    assert model_noise.read_values(log, "op") == {(0, "gm"): 1e-3, (0, "vgs"): 0.8}
    assert model_noise.read_values(log, "gm_in") == {None: 2e-3}
    assert model_noise.read_complex(log, "zin") == complex(100.5, -3.25)
    with pytest.raises(model_noise.BenchError):
        model_noise.read_values(["op 0 gm x"], "op")
    with pytest.raises(model_noise.BenchError):
        model_noise.read_complex(["zin 100"], "zin")
    with pytest.raises(model_noise.BenchError):
        model_noise.read_complex([], "zin")


def test_device_routes_of_the_leaves():
    devices = model_noise.noise_devices()
    routes = {".".join(device.path.split(".")[-2:]): device.weight for device in devices}
    assert routes["xgyrp.xm1"] == "m1"
    assert routes["xgyrp.xm3"] == "x"
    assert routes["xgyrp.xm2"] == "tank"
    # the cascoded tank source passes the noise of its lower device, M5, not M6's own
    assert "xgyrp.xm5" in routes and "xgyrp.xm6" not in routes
    assert routes["xgm.xm5"] == "tank"


def test_model_noise_figure_is_read_once(tmp_path):
    path = tmp_path / "model_noise.txt"
    path.write_text("trim code 16\nnoise figure 33.59 dB (F = 2283.5)\n")
    assert records.model_noise_figure(tmp_path) == 33.59
    path.write_text("trim code 16\n")
    with pytest.raises(records.RecordError):
        records.model_noise_figure(tmp_path)
    path.unlink()
    with pytest.raises(records.RecordError):
        records.model_noise_figure(tmp_path)

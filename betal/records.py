"""Model records: calibration yield over mismatch draws, and drift after a cold or hot calibration."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from betal import model

CENTRE_HZ = 915e6
YIELD_LIMIT_PCT = 4.0
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# parameter groups that a mismatch draw scales, with the keyword of model.scaled for each
GROUPS = {
    "dac_current": "dac",
    "inductance": "inductance",
    "capacitance": "capacitance",
    "loss_conductance": "loss",
}


class RecordError(Exception):
    pass


def printed_figure(run_folder, name):
    """A figure that a bench printed into its run log."""
    log = Path(run_folder) / "run.log"
    if not log.is_file():
        raise RecordError(f"{log}: file not found")
    values = [value for key, value in FIGURE.findall(log.read_text()) if key == name]
    if len(values) != 1:
        raise RecordError(f"{log}: {name} printed {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise RecordError(f"{log}: {name} is '{values[0]}'") from None
    if not math.isfinite(value):
        raise RecordError(f"{log}: {name} is {values[0]}")
    return value


def group_ratios(nominal, sample):
    """Each group's mean ratio of a mismatch sample to the nominal run."""
    return {name: float(np.mean(np.divide(getattr(sample, name), getattr(nominal, name))))
            for name in GROUPS}


def spreads(nominal, samples):
    """Relative sigma of each group over the samples."""
    if len(samples) < 3:
        raise RecordError(f"{len(samples)} mismatch samples, at least 3 are needed for a spread")
    ratios = [group_ratios(nominal, sample) for sample in samples]
    return {name: float(np.std([ratio[name] for ratio in ratios], ddof=1)) for name in GROUPS}


def offset_spread(offsets_pct):
    if len(offsets_pct) < 3:
        raise RecordError(f"{len(offsets_pct)} offsets, at least 3 are needed for a spread")
    return float(np.mean(offsets_pct)) / 100, float(np.std(offsets_pct, ddof=1)) / 100


def calibrate(parameters, target, phases):
    """The binary search on a count whose window starts at a random phase of div_clk, so each
    window counts floor(f T) or one more."""
    windows = iter(phases)

    def count_at(code):
        half_cycles = model.calibration_frequency(parameters, code) * model.HALF_CYCLES_PER_HZ
        return math.floor(half_cycles + next(windows))

    return model.search(parameters, target, count_at=count_at)


def yield_draws(nominal, group_sigma, offset_mean, offset_sigma, target, draws, seed):
    """Centre error in % after calibration, one value for each draw."""
    generator = np.random.default_rng(seed)
    errors = np.empty(draws)
    for index in range(draws):
        scales = {keyword: 1 + group_sigma[name] * generator.standard_normal()
                  for name, keyword in GROUPS.items()}
        offset = offset_mean + offset_sigma * generator.standard_normal()
        drawn = model.scaled(nominal, offset=offset, **scales)
        code = calibrate(drawn, target, generator.random(len(model.SEARCH_BITS)))
        errors[index] = (model.centre_frequency(drawn, code) / CENTRE_HZ - 1) * 100
    return errors


def drift(by_temperature, calibration_temperature, target):
    """Centre error in % across temperature at the code found at one temperature."""
    code = model.search(by_temperature[calibration_temperature], target)
    return code, {temperature: (model.centre_frequency(parameters, code) / CENTRE_HZ - 1) * 100
                  for temperature, parameters in sorted(by_temperature.items())}


def temperature_of(folder):
    found = re.search(r"_temp_(-?\d+(?:\.\d+)?)$", Path(folder).name)
    if not found:
        raise RecordError(f"{folder}: no _temp_ in the run folder's name")
    return float(found.group(1))


def model_noise_figure(folder):
    path = Path(folder) / "model_noise.txt"
    if not path.is_file():
        raise RecordError(f"{path}: file not found")
    found = re.findall(r"^noise figure (\S+) dB", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise RecordError(f"{path}: noise figure given {len(found)} times, expected once")
    return float(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", required=True, help="model bench run at tt, no mismatch")
    parser.add_argument("--samples", nargs="+", required=True,
                        help="model bench runs of the mismatch samples at tt")
    parser.add_argument("--offsets", nargs="+", required=True,
                        help="startup bench runs of the mismatch samples at tt")
    parser.add_argument("--temperatures", nargs="+", required=True,
                        help="model bench runs at tt across temperature")
    parser.add_argument("--noise-bench", required=True, help="noise bench run at tt")
    parser.add_argument("--model-noise", required=True,
                        help="model bench run whose model_noise.txt betal.model_noise wrote")
    parser.add_argument("--rtl", default="rtl/betal_cal.sv")
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=915)
    parser.add_argument("--errors", required=True, help="file for the centre error of each draw")
    parser.add_argument("--json", required=True, help="file for the records, for the datasheet")
    args = parser.parse_args(argv)

    try:
        _, _, target = model.rtl_target(args.rtl)
        nominal = model.load_parameters(Path(args.nominal) / "model_params.json")
        samples = [model.load_parameters(Path(folder) / "model_params.json")
                   for folder in args.samples]
        group_sigma = spreads(nominal, samples)
        offsets = [printed_figure(folder, "offset_pct_code16") for folder in args.offsets]
        offset_mean, offset_sigma = offset_spread(offsets)
        errors = yield_draws(nominal, group_sigma, offset_mean, offset_sigma, target,
                             args.draws, args.seed)
        by_temperature = {temperature_of(folder):
                          model.load_parameters(Path(folder) / "model_params.json")
                          for folder in args.temperatures}
        cold, hot = min(by_temperature), max(by_temperature)
        drifts = {temperature: drift(by_temperature, temperature, target)
                  for temperature in (cold, hot)}
        bench_noise = printed_figure(args.noise_bench, "nf_db")
        bench_g_x = printed_figure(args.noise_bench, "g_x")
        model_noise = model_noise_figure(args.model_noise)
    except (RecordError, model.ModelError) as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1

    Path(args.errors).write_text("".join(f"{error:.5f}\n" for error in errors))
    print(f"mismatch samples: {len(samples)} model bench runs, {len(offsets)} startup bench runs")
    for name in GROUPS:
        print(f"sigma {name}: {100 * group_sigma[name]:.3f} %")
    print(f"offset at code 16: mean {100 * offset_mean:.3f} %, sigma {100 * offset_sigma:.3f} %")
    print(f"draws: {args.draws}, seed {args.seed}, TARGET {target}")
    within = np.mean(np.abs(errors) <= YIELD_LIMIT_PCT) * 100
    print(f"yield within {YIELD_LIMIT_PCT:g} %: {within:.2f} %")
    print(f"centre error: mean {np.mean(errors):.3f} %, sigma {np.std(errors):.3f} %, "
          f"3 sigma about the mean {np.mean(errors) - 3 * np.std(errors):.3f} to "
          f"{np.mean(errors) + 3 * np.std(errors):.3f} %, worst {np.max(np.abs(errors)):.3f} %")
    for calibration_temperature, (code, errors_at) in drifts.items():
        row = ", ".join(f"{temperature:g} C {error:+.2f} %" for temperature, error in errors_at.items())
        print(f"calibrated at {calibration_temperature:g} C (code {code}): {row}")
    print(f"noise figure at tt: model {model_noise:.2f} dB, noise bench {bench_noise:.2f} dB "
          f"(G_x {bench_g_x:.2f} there)")

    summary = {
        "samples": len(samples), "offset_samples": len(offsets),
        "sigma_pct": {name: 100 * group_sigma[name] for name in GROUPS},
        "offset_mean_pct": 100 * offset_mean, "offset_sigma_pct": 100 * offset_sigma,
        "draws": args.draws, "seed": args.seed, "target": target,
        "yield_pct": float(within), "mean_pct": float(np.mean(errors)),
        "sigma_error_pct": float(np.std(errors)), "worst_pct": float(np.max(np.abs(errors))),
        "drift": {f"{temperature:g}": {"code": code,
                                        "error_pct": {f"{t:g}": e for t, e in errors_at.items()}}
                  for temperature, (code, errors_at) in drifts.items()},
        "model_nf_db": model_noise, "bench_nf_db": bench_noise, "bench_g_x": bench_g_x,
    }
    Path(args.json).write_text(json.dumps(summary, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

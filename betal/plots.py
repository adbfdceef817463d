"""Datasheet plots from the runs that `make plots` makes."""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from betal.measure import Z0_DIFFERENTIAL, magnitude_db, read_wrdata  # noqa: E402

NOMINAL_Q_CODE = 4
CLK_PERIOD_S = 20e-9
CLK_FALL_S = 20e-9


def filter_response(run_folders, output, note):
    """Gain and S11 at the nominal Q code, one trace for each corner's filter bench run."""
    figure, (gain_axis, s11_axis) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner, folder in run_folders.items():
        frequency, vectors = read_wrdata(Path(folder) / f"ac_q{NOMINAL_Q_CODE}.txt")
        gain = magnitude_db(vectors["vout"] / vectors["vin"])
        zin = vectors["vin"] / vectors["iin"]
        s11 = magnitude_db((zin - Z0_DIFFERENTIAL) / (zin + Z0_DIFFERENTIAL))
        gain_axis.plot(frequency / 1e6, gain, label=corner)
        s11_axis.plot(frequency / 1e6, s11, label=corner)
    gain_axis.set_ylabel("vout / vin (dB)")
    gain_axis.axvline(915, color="grey", linewidth=0.5)
    gain_axis.legend(fontsize=8)
    gain_axis.grid(True, linewidth=0.3)
    gain_axis.set_title(note, fontsize=8)
    s11_axis.set_ylabel("S11, 100 ohm (dB)")
    s11_axis.set_xlabel("frequency (MHz)")
    s11_axis.axvline(915, color="grey", linewidth=0.5)
    s11_axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90, metadata={"Software": "make plots (betal.plots)"})


def calibration_run(run_folder, output, note):
    """DAC code, tank voltage and the sequence pins of one cal bench run against time."""
    time, vectors = read_wrdata(Path(run_folder) / "cal_run.txt", scale="time")
    supply = max(vectors["cal_en"].max(), vectors["done_pin"].max())
    if supply <= 0:
        raise ValueError(f"{run_folder}: cal_en and done never rise")

    # The bits are buffered separately and cross mid-supply a few picoseconds apart, so the code
    # is read at each falling clk edge, half a cycle after the logic moves it.
    sample_times = np.arange(CLK_FALL_S, time[-1], CLK_PERIOD_S)
    code = np.zeros(len(sample_times), dtype=int)
    for bit in range(5):
        level = np.interp(sample_times, time, vectors[f"dac{bit}"])
        code += (level > supply / 2).astype(int) << bit
    microseconds = time * 1e6

    figure, (code_axis, tank_axis, pin_axis) = plt.subplots(
        3, 1, figsize=(6, 6), sharex=True, gridspec_kw={"height_ratios": [2, 2, 1]})
    code_axis.step(sample_times * 1e6, code, where="post")
    code_axis.set_ylabel("DAC code")
    code_axis.set_ylim(-1, 32)
    code_axis.grid(True, linewidth=0.3)
    code_axis.set_title(note, fontsize=8)
    tank_axis.plot(microseconds, vectors["ring"] * 1e3, linewidth=0.3)
    tank_axis.set_ylabel("outp - outn (mV)")
    tank_axis.grid(True, linewidth=0.3)
    pins = ["cal_en", "mute", "done_pin"]
    for offset, name in enumerate(pins):
        pin_axis.plot(microseconds, vectors[name] / supply * 0.8 + offset)
    pin_axis.set_yticks([offset + 0.4 for offset in range(len(pins))])
    pin_axis.set_yticklabels([name.replace("_pin", "") for name in pins])
    pin_axis.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(output, dpi=90, metadata={"Software": "make plots (betal.plots)"})


def centre_against_code(run_folders, output, note):
    """Filter centre against DAC code, model and transistors, one pair of traces a corner."""
    figure, (centre_axis, error_axis) = plt.subplots(
        2, 1, figsize=(6, 5.5), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    for corner, folder in run_folders.items():
        code, columns = read_wrdata(Path(folder) / "model_compare.txt", scale="code")
        line, = centre_axis.plot(code, columns["transistors_mhz"], "o", markersize=3,
                                 label=f"{corner}, transistors")
        centre_axis.plot(code, columns["model_mhz"], "-", color=line.get_color(),
                         linewidth=0.8, label=f"{corner}, model")
        error_axis.plot(code, columns["error_pct"], "-", color=line.get_color())
    centre_axis.axhline(915, color="grey", linewidth=0.5)
    centre_axis.set_ylabel("centre (MHz)")
    centre_axis.legend(fontsize=6, ncol=2)
    centre_axis.grid(True, linewidth=0.3)
    centre_axis.set_title(note, fontsize=8)
    error_axis.set_ylabel("|error| (%)")
    error_axis.set_xlabel("DAC code")
    error_axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90, metadata={"Software": "make plots (betal.plots)"})


def yield_histogram(errors_path, output, note, limit_pct=4.0):
    """Centre error after calibration over the model's mismatch draws."""
    errors = np.array([float(line) for line in Path(errors_path).read_text().split()])
    if errors.size == 0:
        raise ValueError(f"{errors_path}: no draws")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.hist(errors, bins=60)
    for edge in (-limit_pct, limit_pct):
        axis.axvline(edge, color="red", linewidth=0.8)
    axis.set_xlabel("centre error after calibration (%)")
    axis.set_ylabel("draws")
    axis.set_title(f"{note}, {errors.size} draws", fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90, metadata={"Software": "make plots (betal.plots)"})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--filter-runs", required=True,
                        help="folder holding one filter bench run folder for each corner")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--filter-png", required=True)
    parser.add_argument("--cal-run", required=True, help="one cal bench run folder")
    parser.add_argument("--cal-png", required=True)
    parser.add_argument("--model-runs", required=True,
                        help="folder holding one model bench run folder for each corner")
    parser.add_argument("--centre-png", required=True)
    parser.add_argument("--yield-errors", required=True, help="centre errors of make records")
    parser.add_argument("--yield-png", required=True)
    parser.add_argument("--note", default="", help="title naming the run")
    args = parser.parse_args()
    folders = {corner: Path(args.filter_runs) / corner for corner in args.corners}
    filter_response(folders, args.filter_png, f"filter bench, Q code 4 at the trim code, {args.note}")
    calibration_run(args.cal_run, args.cal_png, f"cal bench at tt, Q code 4, {args.note}")
    centre_against_code({corner: Path(args.model_runs) / corner for corner in args.corners},
                        args.centre_png, f"model bench, Q code 4, {args.note}")
    yield_histogram(args.yield_errors, args.yield_png, f"make records at tt, {args.note}")


if __name__ == "__main__":
    main()

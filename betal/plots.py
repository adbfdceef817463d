"""Datasheet plots from the runs that `make plots` makes."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from betal.measure import Z0_DIFFERENTIAL, magnitude_db, read_wrdata  # noqa: E402

NOMINAL_Q_CODE = 4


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--filter-runs", required=True,
                        help="folder holding one filter bench run folder for each corner")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--filter-png", required=True)
    parser.add_argument("--note", default="", help="title naming the run")
    args = parser.parse_args()
    folders = {corner: Path(args.filter_runs) / corner for corner in args.corners}
    filter_response(folders, args.filter_png, args.note)


if __name__ == "__main__":
    main()

"""Datasheet plots from the AC sweeps that a filter bench run leaves in its folder."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from betal.measure import Z0_DIFFERENTIAL, magnitude_db, read_wrdata  # noqa: E402


def filter_response(folder, output, label):
    figure, (gain_axis, s11_axis) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for code in (0, 4, 7):
        frequency, vectors = read_wrdata(Path(folder) / f"ac_q{code}.txt")
        gain = magnitude_db(vectors["vout"] / vectors["vin"])
        zin = vectors["vin"] / vectors["iin"]
        s11 = magnitude_db((zin - Z0_DIFFERENTIAL) / (zin + Z0_DIFFERENTIAL))
        gain_axis.plot(frequency / 1e6, gain, label=f"Q code {code}")
        s11_axis.plot(frequency / 1e6, s11, label=f"Q code {code}")
    gain_axis.set_ylabel("vout / vin (dB)")
    gain_axis.axvline(915, color="grey", linewidth=0.5)
    gain_axis.legend()
    gain_axis.grid(True, linewidth=0.3)
    gain_axis.set_title(label, fontsize=9)
    s11_axis.set_ylabel("S11, 100 ohm (dB)")
    s11_axis.set_xlabel("frequency (MHz)")
    s11_axis.axvline(915, color="grey", linewidth=0.5)
    s11_axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the filter bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", default="", help="title naming the run")
    args = parser.parse_args()
    filter_response(args.folder, args.output, args.label)


if __name__ == "__main__":
    main()

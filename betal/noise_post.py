"""Post script of the noise testbench: the largest contributors to the output noise."""

import argparse
import os
import re
import sys
from pathlib import Path

COUNT = 3


def contributors(text):
    """Rank devices by their share of the output noise power in an ngspice 'print all' dump."""
    densities = {}
    for name, value in re.findall(r"^(onoise\S+) = (\S+)$", text, re.M):
        try:
            densities[name] = float(value)
        except ValueError:
            raise ValueError(f"bad density '{value}' for {name}") from None
    if "onoise_spectrum" not in densities:
        raise ValueError("no onoise_spectrum in the dump")
    total = densities.pop("onoise_spectrum")
    if total <= 0:
        raise ValueError(f"onoise_spectrum is {total}")

    # ngspice lists each generator of a device under the device's own total plus a suffix
    # (.id, .1overf, _thermal), so a total is any name that prefixes another at a separator.
    devices = {name[:index] for name in densities
               for index, character in enumerate(name)
               if character in "._" and name[:index] in densities}
    if not devices:
        raise ValueError("no device totals in the dump")

    ranked = sorted(devices, key=lambda name: (-densities[name], name))
    return [(name[len("onoise") + 1:], (densities[name] / total) ** 2) for name in ranked]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise_post")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder holding noise_density.txt (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.folder is None:
        parser.error("no folder given and SIGNOFF_DIR is not set")

    try:
        ranked = contributors((Path(args.folder) / "noise_density.txt").read_text())
    except (OSError, ValueError) as error:
        print(f"noise_post: error: {error}", file=sys.stderr)
        return 1
    for rank, (name, share) in enumerate(ranked[:COUNT], 1):
        print(f"noise_share{rank}_pct = {100 * share:.4g}")
        print(f"note: noise contributor {rank} is {name}, {100 * share:.1f} % of the output noise power")
    return 0


if __name__ == "__main__":
    sys.exit(main())

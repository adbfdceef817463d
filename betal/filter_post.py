"""Post script of the filter testbench."""

import argparse
import os
import sys
from pathlib import Path

from betal.measure import MeasurementError, fit_q_cell, measure_sweep

CODES = (0, 4, 7)
NOMINAL_CODE = 4
MAX_CODE = 7


def figures(folder, always_on):
    folder = Path(folder)
    results = {code: measure_sweep(folder / f"ac_q{code}.txt") for code in CODES}
    q0, _ = fit_q_cell(CODES, [results[code].q for code in CODES], always_on)
    nominal = results[NOMINAL_CODE]

    table = [
        ("gain_db", nominal.gain_db),
        ("bw_mhz", nominal.bandwidth / 1e6),
        ("s11_db", nominal.s11_db),
        ("centre_mhz", nominal.centre / 1e6),
        ("q_nominal", nominal.q),
        ("q0", q0),
        ("r_nominal", 1 - q0 / nominal.q),
        ("r_max", 1 - q0 / results[MAX_CODE].q),
    ]
    for code in CODES:
        if code != NOMINAL_CODE:
            table.append((f"centre_q{code}_mhz", results[code].centre / 1e6))
            table.append((f"bw_q{code}_mhz", results[code].bandwidth / 1e6))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="filter_post")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder holding ac_q0.txt, ac_q4.txt and ac_q7.txt "
                             "(default: $SIGNOFF_DIR)")
    parser.add_argument("--always-on", type=int, required=True,
                        help="always-on units of the Q cell, in units of its LSB")
    args = parser.parse_args(argv)
    if args.folder is None:
        parser.error("no folder given and SIGNOFF_DIR is not set")

    # measure everything before printing, so a failure leaves no partial figures
    try:
        table = figures(args.folder, args.always_on)
    except MeasurementError as error:
        print(f"filter_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in table:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Result tables of the datasheet, from a signoff run's values and the model records."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
# What each bench simulates: every ngspice bench runs the drawn core from its extraction and the
# other analog blocks as schematics
SOURCES = {
    "cal": "extracted core, logic in d_cosim",
    "filter": "extracted core",
    "step": "extracted core",
    "supply": "extracted core",
    "supply_schematic": "schematic core",
    "startup": "extracted core",
    "noise": "extracted core",
    "compression": "extracted core",
    "headroom": "schematic core at the extracted core's trim code",
    "model": "model against the extracted core",
    "logic": "RTL, Icarus",
    "reset": "RTL, Icarus",
    "flow": "routed logic, OpenROAD and Icarus",
}


class TableError(Exception):
    pass


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def read_limits(config):
    """Limit, unit and words of every row of a configuration and the files it includes."""
    path = Path(config)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    data = tomllib.loads(path.read_text())
    specs = list(data.get("spec", []))
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get(
            "include", []):
        specs += tomllib.loads(Path(include).read_text()).get("spec", [])
    limits = {}
    for spec in specs:
        if "max" not in spec and "min" not in spec:
            raise TableError(f"row {spec.get('name')}: has neither max nor min")
        limits[spec["name"]] = {"about": spec["about"], "unit": spec.get("unit", ""),
                                "bench": spec["figure"].split(".")[0],
                                "min": spec.get("min"), "max": spec.get("max"),
                                "stretch": spec.get("stretch", False)}
    if not limits:
        raise TableError(f"{path}: no rows")
    return limits


def read_values(values_csv):
    """Values of each row by corner, with the netlist they came from, in the file's order."""
    path = Path(values_csv)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: columns {reader.fieldnames}")
        rows = {}
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}: {record['row']} has value '{record['value']}'") from None
            corner = record["where"].split()[0]
            entry = rows.setdefault(record["row"], {"unit": record["unit"], "values": {},
                                                    "netlists": set(), "where": set()})
            entry["values"].setdefault(corner, []).append(value)
            entry["netlists"].add(record["netlist"])
            entry["where"].add(record["where"])
    if not rows:
        raise TableError(f"{path}: no values")
    return rows


def number(value):
    return f"{value:.4g}"


def worst_text(limit, values):
    """The worst value against a one-sided limit, or the span against a range."""
    if limit["min"] is not None and limit["max"] is not None and min(values) != max(values):
        return f"{number(min(values))} to {number(max(values))}"
    if limit["min"] is not None and limit["max"] is not None:
        return number(values[0])
    return number(max(values) if limit["max"] is not None else min(values))


def limit_text(limit):
    unit = f" {limit['unit']}" if limit["unit"] else ""
    if limit["min"] is not None and limit["max"] is not None:
        return f"{number(limit['min'])} to {number(limit['max'])}{unit}"
    if limit["max"] is not None:
        return f"at most {number(limit['max'])}{unit}"
    return f"at least {number(limit['min'])}{unit}"


def results(values_csv, config, run):
    limits = read_limits(config)
    values = read_values(values_csv)
    rows = []
    for name, entry in values.items():
        if name not in limits:
            raise TableError(f"row {name} of {values_csv} is not in {config}")
        limit = limits[name]
        unknown = set(entry["values"]) - set(CORNERS)
        if unknown:
            raise TableError(f"row {name}: corners {sorted(unknown)} are not in the table")
        cells = [worst_text(limit, entry["values"][corner]) if corner in entry["values"] else ""
                 for corner in CORNERS]
        if limit["bench"] not in SOURCES:
            raise TableError(f"row {name}: bench {limit['bench']} has no source")
        source = SOURCES[limit["bench"]]
        stretch = " (stretch)" if limit["stretch"] else ""
        rows.append([limit["about"] + stretch, limit_text(limit)] + cells + [source])
    lines = [f".. Generated by betal.datasheet_tables from {run}; do not edit", "",
             f"The results of {run}, worst value at each corner. A row judged over mismatch "
             "samples or at a condition of its own gives the worst of them, and a blank cell is "
             "a corner that the row is not run at.", ""]
    lines += list_table(["Row", "Limit", *CORNERS, "Source"], rows, [30, 12, 8, 8, 8, 8, 8, 10])
    return "\n".join(lines) + "\n"


def records(records_json, run):
    path = Path(records_json)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    data = json.loads(path.read_text())
    sigma = data["sigma_pct"]
    lines = [f".. Generated by betal.datasheet_tables from {run}; do not edit", "",
             f"The records below are from {run} at the typical corner.", "",
             "Calibration yield", "~~~~~~~~~~~~~~~~~", "",
             f"The spreads come from {data['samples']} seeded mismatch samples of the model "
             f"bench's block runs and {data['offset_samples']} of the startup bench, each group "
             "drawn on its own: the DAC current "
             f"({sigma['dac_current']:.2f} %), the gyrator's L ({sigma['inductance']:.2f} %), the "
             f"tank capacitance ({sigma['capacitance']:.2f} %), the tank loss "
             f"({sigma['loss_conductance']:.2f} %) and the calibration offset at code 16 (mean "
             f"{data['offset_mean_pct']:.2f} %, sigma {data['offset_sigma_pct']:.3f} %). Each of "
             f"the {data['draws']} draws (seed {data['seed']}) calibrates with TARGET "
             f"{data['target']} and a random window phase in every count.", ""]
    lines += list_table(["Record", "Value"], [
        ["Draws within 4 % of 915 MHz", f"{data['yield_pct']:.2f} %"],
        ["Mean centre error", f"{data['mean_pct']:+.2f} %"],
        ["3 sigma about the mean", f"{data['mean_pct'] - 3 * data['sigma_error_pct']:+.2f} to "
                                   f"{data['mean_pct'] + 3 * data['sigma_error_pct']:+.2f} %"],
        ["Worst draw", f"{data['worst_pct']:.2f} %"],
    ], [40, 20])
    lines += ["", ".. image:: yield.png", "   :width: 70 %", "",
              "Drift", "~~~~~", "",
              "The code is found at one temperature and then held while the filter runs across "
              "the range (centre error from 915 MHz), with the supply held at the typical "
              "corner's 1.8 V throughout. The model takes the parameters of each temperature and "
              "the design offset d.", ""]
    temperatures = list(next(iter(data["drift"].values()))["error_pct"])
    drift_rows = [[f"{calibrated} C", str(entry["code"])]
                  + [f"{entry['error_pct'][t]:+.2f} %" for t in temperatures]
                  for calibrated, entry in data["drift"].items()]
    lines += list_table(["Calibrated at", "Code", *[f"{t} C" for t in temperatures]],
                        drift_rows, [14, 8] + [10] * len(temperatures))
    lines += ["", "Noise", "~~~~~", "",
              f"The model's noise figure at the trimmed centre is {data['model_nf_db']:.1f} dB, "
              f"from the drain noise of each device at its operating point and the route it takes "
              f"to the tank, against {data['bench_nf_db']:.1f} dB from the noise bench's "
              f"``.noise`` run (G_x {data['bench_g_x']:.2f} there). M1 reaches the tank directly "
              "and through X, with a gain of 1 + G_x^2 in power, so its share dominates."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    result = commands.add_parser("results")
    result.add_argument("values_csv")
    result.add_argument("config", help="the configuration whose rows the values are")
    result.add_argument("--run", required=True, help="words naming the run")
    record = commands.add_parser("records")
    record.add_argument("records_json")
    record.add_argument("--run", required=True, help="words naming the run")
    args = parser.parse_args(argv)
    try:
        if args.command == "results":
            text = results(args.values_csv, args.config, args.run)
        else:
            text = records(args.records_json, args.run)
    except (TableError, KeyError, ValueError) as error:
        print(f"datasheet_tables: error: {error!r}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

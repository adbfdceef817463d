"""betal_cal through the stock OpenROAD flow on sky130hd, then its routed netlist in the RTL testbench."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
BENCH = ROOT / "bench" / "betal_cal_tb.sv"
DESIGN = "sky130hd/betal_cal/base"
CORNERS = ("slow", "fast")

# The cell models give flip-flops a unit delay and gates none. One unit is 100 ps, so that the
# two flip-flop stages between rst_n and the outputs settle inside the bench's 1 ns checks.
GATE_DEFINES = ["-DGATE_LEVEL", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"]

# the model's tank tables, as the logic bench reads them
TANK_TABLES = [f"+tank_table_{corner}=bench/tank_tables/{corner}.txt"
               for corner in ("tt", "ss_cold", "ss_hot", "ff_cold")]


class FlowError(Exception):
    pass


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    return ROOT / "build" / "flow"


def run_logged(command, log, cwd):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        raise FlowError(f"{command[0]}: {error}") from error
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    run_logged(command, work / "flow.log", work)


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def final_metrics(work):
    path = work / "logs" / DESIGN / "6_report.json"
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from error

    slacks = {}
    for check in ("setup", "hold"):
        key = f"finish__timing__{check}__ws"
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise FlowError(f"{path}: no number under {key}")
        slacks[check] = float(value)
    return slacks


def corner_slacks(work):
    path = work / "reports" / DESIGN / "6_corner_slack.rpt"
    slacks = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+\.\d+)", line.strip())
        if not match:
            raise FlowError(f"{path}: unreadable line {line!r}")
        slacks[match[1], match[2]] = float(match[3])
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowError(f"{path}: no {check} slack at corner {corner}")
    return slacks


def route_violations(work):
    report = read_text(work / "reports" / DESIGN / "5_route_drc.rpt")
    counted = len(re.findall(r"^\s*violation type:", report, flags=re.MULTILINE))

    # The router's own last count must agree with its report
    log_path = work / "logs" / DESIGN / "5_2_route.log"
    totals = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", read_text(log_path))
    if not totals:
        raise FlowError(f"{log_path}: no final violation count")
    if int(totals[-1]) != counted:
        raise FlowError(f"{log_path} gives {totals[-1]} violations, the DRC report {counted}")
    return counted


def gate_level(work, bench):
    netlist = work / "results" / DESIGN / "6_final.v"
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    sources = [models / "primitives.v", models / "sky130_fd_sc_hd.v", netlist, bench]
    for source in sources:
        if not source.is_file():
            raise FlowError(f"{source} is missing")

    program = work / "betal_cal_gate_tb.vvp"
    run_logged(["iverilog", "-g2012", *GATE_DEFINES, "-o", str(program), *map(str, sources)],
               work / "gate_compile.log", ROOT)
    log = work / "gate_sim.log"
    run_logged(["vvp", "-n", str(program), *TANK_TABLES], log, ROOT)

    # The bench's own figures stay in its log, so that only ours reach signoff
    output = read_text(log)
    for line in output.splitlines():
        if line.startswith("FAIL"):
            sys.stderr.write(line + "\n")
    counts = re.findall(r"^failures = (\d+)$", output, flags=re.MULTILINE)
    if len(counts) != 1:
        raise FlowError(f"{log}: expected one failures line, found {len(counts)}")
    return int(counts[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", type=Path, default=BENCH, help="testbench of the routed netlist")
    args = parser.parse_args(argv)

    work = work_folder()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    try:
        start = time.monotonic()
        run_flow(work)
        flow_seconds = time.monotonic() - start

        slacks = final_metrics(work)
        corners = corner_slacks(work)
        violations = route_violations(work)
        for check in ("setup", "hold"):
            worst = min(corners[corner, check] for corner in CORNERS)
            if abs(worst - slacks[check]) > 0.001:
                raise FlowError(f"worst {check} slack {slacks[check]:.4f} ns in the final report, "
                                f"{worst:.4f} ns over the corners")

        print(f"flow of betal_cal in {flow_seconds:.0f} s, results in {work}")
        for corner in CORNERS:
            print(f"{corner} corner: setup slack {corners[corner, 'setup']:.3f} ns, "
                  f"hold slack {corners[corner, 'hold']:.3f} ns")
        print(f"setup_slack_ns = {slacks['setup']:.4f}")
        print(f"hold_slack_ns = {slacks['hold']:.4f}")
        print(f"drc_violations = {violations}")
        sys.stdout.flush()

        start = time.monotonic()
        failures = gate_level(work, args.bench.resolve())
        print(f"gate-level run of 6_final.v in {time.monotonic() - start:.0f} s")
        print(f"gate_failures = {failures}")
    except FlowError as error:
        sys.stderr.write(f"flow: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

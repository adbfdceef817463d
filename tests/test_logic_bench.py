"""The logic bench on the model's tank tables, and on broken tables, which must count as failures."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    program = tmp_path_factory.mktemp("logic") / "betal_cal_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "bench/betal_cal_tb.sv",
                    "rtl/betal_cal.sv"], cwd=ROOT, check=True, capture_output=True)
    return program


def failures(program, tables):
    arguments = [f"+tank_table_{corner}={path}" for corner, path in tables.items()]
    run = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    counts = re.findall(r"^failures = (\d+)$", run.stdout, re.MULTILINE)
    assert len(counts) == 1, run.stdout[-2000:]
    return int(counts[0])


def model_tables():
    return {corner: ROOT / "bench" / "tank_tables" / f"{corner}.txt" for corner in CORNERS}


def test_model_tables_pass(bench):
    assert failures(bench, model_tables()) == 0


def test_stand_in_tables_pass(bench):
    tables = {corner: CASES / f"tank_table_{corner}.txt" for corner in CORNERS}
    assert failures(bench, tables) == 0


@pytest.mark.parametrize("case", ["garbled", "out_of_order", "short"])
def test_broken_table_fails(bench, case):
    tables = model_tables()
    tables["tt"] = CASES / f"tank_table_{case}.txt"
    assert failures(bench, tables) > 0


def test_missing_table_fails(bench, tmp_path):
    tables = model_tables()
    tables["ss_hot"] = tmp_path / "none.txt"
    assert failures(bench, tables) > 0

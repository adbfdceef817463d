"""Tests of the datasheet's result tables."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from betal import datasheet_tables as tables  # noqa: E402

CONFIG = """
[[spec]]
name = "centre"
figure = "cal.centre_error_pct"
max = 4
unit = "%"
about = "Centre error"

[[spec]]
name = "gain"
figure = "filter.gain_db"
min = 6
unit = "dB"
about = "Gain"

[[spec]]
name = "bandwidth"
figure = "filter.bw_mhz"
min = 30
max = 120
unit = "MHz"
about = "Bandwidth"
"""


def write(tmp_path, values):
    (tmp_path / "betal.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    return tmp_path / "values.csv", tmp_path / "betal.toml"


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_of_a_max_row_is_the_largest(tmp_path, order):
    values = "".join(f"centre,tt sample {i},{v},%,extracted\n" for i, v in enumerate(order))
    text = tables.results(*write(tmp_path, values), "run x")
    assert "     - 3\n" in text and "     - 1\n" not in text


@pytest.mark.parametrize("order", [(10.0, 12.0), (12.0, 10.0)])
def test_worst_of_a_min_row_is_the_smallest(tmp_path, order):
    values = "".join(f"gain,ss_cold,{v},dB,extracted\n" for v in order)
    text = tables.results(*write(tmp_path, values), "run x")
    assert "     - 10\n" in text and "     - 12\n" not in text


def test_range_row_gives_its_span(tmp_path):
    values = "bandwidth,tt,90,MHz,extracted\nbandwidth,tt,70,MHz,extracted\n"
    text = tables.results(*write(tmp_path, values), "run x")
    assert "     - 70 to 90\n" in text
    assert "     - 30 to 120 MHz\n" in text


def test_unknown_row_corner_or_value_fails(tmp_path):
    for values in ("noise,tt,30,dB,extracted\n", "centre,nocorner,1,%,extracted\n",
                   "centre,tt,x,%,extracted\n"):
        with pytest.raises(tables.TableError):
            tables.results(*write(tmp_path, values), "run x")


def test_missing_values_fail(tmp_path):
    (tmp_path / "betal.toml").write_text(CONFIG)
    with pytest.raises(tables.TableError):
        tables.results(tmp_path / "values.csv", tmp_path / "betal.toml", "run x")


def test_row_of_an_unknown_bench_fails(tmp_path):
    (tmp_path / "betal.toml").write_text(CONFIG.replace('"cal.centre_error_pct"', '"lab.error"'))
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ncentre,tt,1,%,x\n")
    with pytest.raises(tables.TableError):
        tables.results(tmp_path / "values.csv", tmp_path / "betal.toml", "run x")

"""Tests of the cal bench's post script: div_clk periods inside the counting windows."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from betal import cal_post  # noqa: E402
from betal.measure import MeasurementError  # noqa: E402

VDD = 1.8
PERIOD = 4.4e-9
RUN = 2.65e-6


def square_wave(rising, period=PERIOD, edge=20e-12, stop=RUN):
    """Sampled square wave that rises at the given times and falls half a period later."""
    points = [(0.0, 0.0)]
    for start in rising:
        fall = start + period / 2
        points += [(start - edge / 2, 0.0), (start + edge / 2, VDD),
                   (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    points.append((stop, 0.0))
    time, level = zip(*points)
    return np.array(time), np.array(level)


def write_wave(path, time, level):
    lines = [" time            div            "]
    lines += [f" {t: .12e}  {v: .8e}" for t, v in zip(time, level)]
    path.write_text("\n".join(lines) + "\n")


def table(path):
    return dict(cal_post.figures(path, VDD / 2))


def steady_edges(period=PERIOD):
    return list(np.arange(300e-9, 2.45e-6, period))


def test_window_bounds_follow_schedule():
    assert cal_post.window_bounds(0) == pytest.approx((390e-9, 710e-9))
    assert cal_post.window_bounds(4) == pytest.approx((2070e-9, 2390e-9))


def test_steady_oscillation(tmp_path):
    path = tmp_path / "div_clk.txt"
    write_wave(path, *square_wave(steady_edges()))
    result = table(path)
    for index in range(1, 6):
        assert result[f"period_spread_pct_w{index}"] < 0.01
        # 320 ns at 4.4 ns holds 72 or 73 rising edges, so 71 or 72 periods
        assert result[f"periods_w{index}"] in (71, 72)


@pytest.mark.parametrize("stretch", [1.5, 0.75])
def test_one_odd_period_in_window_two(tmp_path, stretch):
    edges = steady_edges()
    start, stop = cal_post.window_bounds(1)
    odd = next(i for i, t in enumerate(edges) if t > start + 100e-9)
    shift = (stretch - 1) * PERIOD
    edges = edges[:odd] + [t + shift for t in edges[odd:]]
    path = tmp_path / "div_clk.txt"
    write_wave(path, *square_wave(edges))
    result = table(path)
    assert result["period_spread_pct_w2"] == pytest.approx(abs(stretch - 1) * 100, rel=1e-3)
    for index in (1, 3, 4, 5):
        assert result[f"period_spread_pct_w{index}"] < 0.01


def test_glitch_between_windows_is_not_counted(tmp_path):
    edges = steady_edges()
    gap_start, _ = cal_post.window_bounds(2)
    _, gap_stop = cal_post.window_bounds(1)
    middle = (gap_start + gap_stop) / 2
    odd = next(i for i, t in enumerate(edges) if t > middle)
    edges = edges[:odd] + [t + 2 * PERIOD for t in edges[odd:]]
    path = tmp_path / "div_clk.txt"
    write_wave(path, *square_wave(edges))
    result = table(path)
    assert max(result[f"period_spread_pct_w{index}"] for index in range(1, 6)) < 0.01


def test_stuck_divider_reports_no_periods(tmp_path):
    path = tmp_path / "div_clk.txt"
    write_wave(path, np.array([0.0, RUN / 2, RUN]), np.zeros(3))
    result = table(path)
    assert all(result[f"periods_w{index}"] == 0 for index in range(1, 6))
    assert not any(name.startswith("period_spread") for name in result)


def test_half_threshold_is_used(tmp_path):
    # a wave that swings only to 0.6 V never crosses 0.9 V
    time, level = square_wave(steady_edges())
    path = tmp_path / "div_clk.txt"
    write_wave(path, time, level / 3)
    assert table(path)["periods_w1"] == 0


@pytest.mark.parametrize("content", [
    None,
    "",
    " frequency div\n 0 0\n 1e-9 1\n 2e-9 0\n",
    " time div\n 0 0\n 1e-9 x\n 2e-9 0\n",
    " time other\n 0 0\n 1e-9 1\n 2e-9 0\n",
    " time div\n 0 0\n 1e-9 1\n 2e-9 0\n",
])
def test_bad_input_fails(tmp_path, content):
    path = tmp_path / "div_clk.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(MeasurementError):
        cal_post.figures(path, VDD / 2)


def test_main_exits_nonzero_on_missing_file(tmp_path, capsys):
    assert cal_post.main([str(tmp_path)]) == 1
    assert "div_clk.txt" in capsys.readouterr().err


def test_repeated_breakpoint_keeps_its_last_point(tmp_path):
    path = tmp_path / "div_clk.txt"
    time, level = square_wave(steady_edges())
    at = len(time) // 2
    time = np.insert(time, at, [time[at]] * 2)
    level = np.insert(level, at, [level[at]] * 2)
    write_wave(path, time, level)
    result = table(path)
    for index in range(1, 6):
        assert result[f"period_spread_pct_w{index}"] < 0.01


def test_time_going_back_fails(tmp_path):
    path = tmp_path / "div_clk.txt"
    path.write_text(" time div\n 0 0\n 2e-9 1\n 1e-9 0\n 3e-9 1\n")
    with pytest.raises(MeasurementError):
        cal_post.figures(path, VDD / 2)

"""Tests of the noise bench's post script."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from betal.noise_post import contributors, main  # noqa: E402


def dump(**densities):
    return "\n".join(f"{name} = {value:.6e}" for name, value in densities.items()) + "\n"


# Output density 5 V/rtHz made of devices of 3, 4 and 0 V/rtHz (3^2 + 4^2 = 5^2)
KNOWN = {
    "onoise_spectrum": 5.0,
    "onoise_m.xdut.xm1": 3.0,
    "onoise_m.xdut.xm1.id": 2.9,
    "onoise_m.xdut.xm1.1overf": 0.5,
    "onoise_r.xdut.xr1": 4.0,
    "onoise_r.xdut.xr1_thermal": 4.0,
    "onoise_m.xdut.xm2": 0.0,
    "onoise_m.xdut.xm2.id": 0.0,
}


def test_shares_are_power_fractions():
    ranked = dict(contributors(dump(**KNOWN)))
    assert ranked["r.xdut.xr1"] == pytest.approx(16 / 25)
    assert ranked["m.xdut.xm1"] == pytest.approx(9 / 25)
    assert "m.xdut.xm1.id" not in ranked


@pytest.mark.parametrize("order", [1, -1])
def test_ranking_in_both_orders(order):
    items = list(KNOWN.items())[::order]
    ranked = contributors(dump(**dict(items)))
    assert [name for name, _ in ranked[:2]] == ["r.xdut.xr1", "m.xdut.xm1"]


@pytest.mark.parametrize("text", [
    "",
    dump(**{"onoise_m.xdut.xm1": 3.0, "onoise_m.xdut.xm1.id": 3.0}),
    dump(onoise_spectrum=5.0),
    "onoise_spectrum = 5\nonoise_m.x = abc\nonoise_m.x.id = 1\n",
    dump(**{"onoise_spectrum": 0.0, "onoise_m.x": 1.0, "onoise_m.x.id": 1.0}),
])
def test_bad_dump_fails(text):
    with pytest.raises(ValueError):
        contributors(text)


def test_main_prints_three_and_fails_without_file(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    (tmp_path / "noise_density.txt").write_text(dump(**KNOWN))
    assert main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "noise_share1_pct = 64" in out
    assert "noise_share2_pct = 36" in out

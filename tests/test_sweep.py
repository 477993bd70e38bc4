import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import sweep  # noqa: E402
import tsense_meas as meas  # noqa: E402


def test_supply_points_cover_the_rail():
    points = sweep.points("supply", 70.0)
    assert [point.vdd for point in points] == [1.35, 1.5, 1.65]
    assert all(point.temp == 70.0 and point.fclk == 4e6 for point in points)
    assert len({point.label for point in points}) == 3


def test_clock_points_cover_3_to_5_mhz():
    points = sweep.points("clock", 0.0)
    assert [point.fclk for point in points] == [3e6, 4e6, 5e6]
    assert all(point.vdd is None for point in points)


def test_usage_fails():
    assert sweep.main(["sweep.py"]) == 2
    assert sweep.main(["sweep.py", "nokit"]) == 2


def test_missing_temperature_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert sweep.main(["sweep.py", "supply"]) == 1


def test_shift_of_a_sweep_in_both_orders():
    # 0.8 cycle apart on a 1.25 C/cycle curve is 1 C, whichever run reads higher
    curve = (35.0, 1.25, 0.0)
    assert meas.shift(curve, [0.2, -0.6, 0.0]) == pytest.approx(1.0)
    assert meas.shift(curve, [-0.6, 0.2, 0.0]) == pytest.approx(1.0)


@pytest.mark.parametrize("corner_vdd, rails", [
    (1.35, [None, 1.5, 1.65]),
    (1.65, [1.35, 1.5, None]),
    (1.5, [1.35, None, 1.65]),
])
def test_supply_point_at_the_corner_rail_leaves_it_to_the_header(corner_vdd, rails):
    points = sweep.points("supply", 0.0, corner_vdd)
    assert [point.vdd for point in points] == rails
    assert [point.label for point in points] == ["vdda_1.35", "vdda_1.5", "vdda_1.65"]

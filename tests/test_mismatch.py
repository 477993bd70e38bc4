import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mismatch  # noqa: E402
import tsense_meas as meas  # noqa: E402

CURVE = (35.0, 1.25, 0.0)


def test_reading_is_the_mean_of_both_swap_states():
    # a comparator offset splits the swap states and cancels in the mean
    assert mismatch.reading_d(-20.0, -30.0) == pytest.approx(-25.0)
    assert mismatch.reading_d(-30.0, -20.0) == pytest.approx(-25.0)
    assert mismatch.reading_d(4.0, 0.0) == pytest.approx(2.0)


def test_sample_error_is_signed():
    trim = (0.0, 0.0)
    # D = 0.4 reads 0.5 C above the trim point, D = -0.4 reads 0.5 C below
    assert mismatch.sample_error(CURVE, (0.6, 0.2), trim, 37.0) == pytest.approx(0.5, rel=1e-9)
    assert mismatch.sample_error(CURVE, (-0.2, -0.6), trim, 37.0) == pytest.approx(-0.5, rel=1e-9)
    # the same D read against another trim point
    assert mismatch.sample_error(CURVE, trim, (0.6, 0.2), 37.0) == pytest.approx(-0.5, rel=1e-9)


def test_sample_error_at_another_temperature():
    # 0 C with D 28 cycles below the trim reading: T_read = 37 - 35 = 2 C
    at_zero = (-28.0, -28.0)
    assert mismatch.sample_error(CURVE, at_zero, (0.0, 0.0), 0.0) == pytest.approx(2.0, rel=1e-9)

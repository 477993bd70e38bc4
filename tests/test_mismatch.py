import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mismatch  # noqa: E402
import tsense_meas as meas  # noqa: E402

CURVE = (35.0, 1.25, 0.0)


def blocks(i_pt, i_ct, i_ref=None, trip_pt=(0.0, 0.0), trip_ct=(0.0, 0.0)):
    if i_ref is None:
        i_ref = i_pt + i_ct
    return mismatch.Blocks(i_pt, i_ct, i_ref, trip_pt, trip_ct)


def test_equal_currents_read_zero():
    assert mismatch.reading_d(blocks(50e-9, 50e-9)) == pytest.approx(0, abs=1e-12)


def test_reading_equation_known_ratio():
    # x = 0.8: 64 (1/x - x) = 28.8 cycles, positive when I_ct is the smaller
    assert mismatch.reading_d(blocks(50e-9, 40e-9)) == pytest.approx(28.8, rel=1e-9)
    assert mismatch.reading_d(blocks(40e-9, 50e-9)) == pytest.approx(-28.8, rel=1e-9)


def test_reference_gain_scales_d():
    # a 1% high I_ref stretches both ramps by 1%
    base = mismatch.reading_d(blocks(50e-9, 40e-9))
    high = mismatch.reading_d(blocks(50e-9, 40e-9, i_ref=90e-9 * 1.01))
    assert high == pytest.approx(base * 1.01, rel=1e-9)


def test_trip_point_moves_its_edge_only_in_one_swap_state():
    # 1 mV above V_REF on the PTAT comparator: 1 mV x 4 pF x 4 MHz / 50 nA = 0.32 cycle earlier
    sample = blocks(50e-9, 50e-9, trip_pt=(1e-3, -1e-3))
    assert mismatch.conversion_d(sample, 0) == pytest.approx(0.32, rel=1e-9)
    assert mismatch.conversion_d(sample, 1) == pytest.approx(-0.32, rel=1e-9)
    assert mismatch.reading_d(sample) == pytest.approx(0, abs=1e-12)
    late = blocks(50e-9, 50e-9, trip_ct=(1e-3, 1e-3))
    assert mismatch.reading_d(late) == pytest.approx(-0.32, rel=1e-9)


def test_sample_error_is_signed():
    trim = blocks(50e-9, 50e-9)
    # D = 0.4 reads 0.5 C above the trim point, D = -0.4 reads 0.5 C below
    high = blocks(50e-9, 50e-9, trip_pt=(1.25e-3, 1.25e-3))
    low = blocks(50e-9, 50e-9, trip_ct=(1.25e-3, 1.25e-3))
    assert mismatch.reading_d(high) == pytest.approx(0.4, rel=1e-9)
    assert mismatch.sample_error(CURVE, high, trim, 37.0) == pytest.approx(0.5, rel=1e-9)
    assert mismatch.sample_error(CURVE, low, trim, 37.0) == pytest.approx(-0.5, rel=1e-9)
    # the same D read against another trim point
    assert mismatch.sample_error(CURVE, trim, high, 37.0) == pytest.approx(-0.5, rel=1e-9)


def test_nonpositive_current_fails():
    with pytest.raises(meas.MeasurementError):
        mismatch.reading_d(blocks(0.0, 50e-9))


def printed(label, **overrides):
    values = {"i_pt": 5e-8, "i_ct": 4e-8, "i_ref": 9e-8, "trip_pt_swap0": 1e-4,
              "trip_ct_swap0": 2e-4, "trip_pt_swap1": -1e-4, "trip_ct_swap1": -3e-4}
    values.update(overrides)
    return "\n".join(f"{name}_{label} = {value:e}" for name, value in values.items())


def test_parse_values_reads_each_label():
    text = "Circuit: x\n" + printed("row") + "\n" + printed("trim", i_pt=6e-8)
    parsed = mismatch.parse_values(text, ("row", "trim"))
    assert parsed["row"].i_pt == pytest.approx(5e-8)
    assert parsed["trim"].i_pt == pytest.approx(6e-8)
    assert parsed["row"].trip_ct == (pytest.approx(2e-4), pytest.approx(-3e-4))


def test_parse_values_missing_fails():
    with pytest.raises(meas.MeasurementError, match="not printed"):
        mismatch.parse_values(printed("row"), ("row", "trim"))


def test_parse_values_garbled_fails():
    text = printed("row").replace("i_ref_row = 9.000000e-08", "i_ref_row = 9.0e-08x")
    with pytest.raises(meas.MeasurementError):
        mismatch.parse_values(text + "\n" + printed("trim"), ("row", "trim"))


def test_parse_values_repeated_fails():
    text = printed("row") + "\n" + printed("trim") + "\ni_pt_row = 1e-8"
    with pytest.raises(meas.MeasurementError, match="twice"):
        mismatch.parse_values(text, ("row", "trim"))

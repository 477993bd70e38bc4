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


def printed(label, **overrides):
    values = {"d_swap0": -23.5, "d_swap1": -32.75, "i_pt": 4.4e-8, "i_ct": 5.5e-8}
    values.update(overrides)
    return "\n".join(f"{name}_{label} = {value:e}" for name, value in values.items())


def test_parse_values_reads_each_label():
    text = "Circuit: x\n" + printed("row") + "\n" + printed("trim", d_swap1=4.0)
    parsed = mismatch.parse_values(text, ("row", "trim"))
    assert parsed["row"]["d_swap0"] == pytest.approx(-23.5)
    assert parsed["row"]["d_swap1"] == pytest.approx(-32.75)
    assert parsed["trim"]["d_swap1"] == pytest.approx(4.0)
    assert parsed["trim"]["i_ct"] == pytest.approx(5.5e-8)


def test_parse_values_missing_fails():
    with pytest.raises(meas.MeasurementError, match="not printed"):
        mismatch.parse_values(printed("row"), ("row", "trim"))


def test_parse_values_garbled_fails():
    text = printed("row").replace("d_swap1_row = -3.275000e+01", "d_swap1_row = -3.27e+01x")
    with pytest.raises(meas.MeasurementError):
        mismatch.parse_values(text + "\n" + printed("trim"), ("row", "trim"))


def test_parse_values_repeated_fails():
    text = printed("row") + "\n" + printed("trim") + "\nd_swap0_row = 1"
    with pytest.raises(meas.MeasurementError, match="twice"):
        mismatch.parse_values(text, ("row", "trim"))


def test_nonpositive_current_fails():
    text = printed("row", i_pt=0.0) + "\n" + printed("trim")
    with pytest.raises(meas.MeasurementError, match="not positive"):
        mismatch.parse_values(text, ("row", "trim"))


def test_chain_deck_converts_in_both_swap_states_at_each_temperature(tmp_path):
    deck = mismatch.chain_deck(tmp_path / "h.spice", tmp_path / "n.spice",
                               [("row", 0.0), ("trim", 37.0)])
    assert deck.count("tran 10n") == 4
    assert deck.index("option temp=0") < deck.index("option temp=37")
    # measure phase from 144 cycles of 4 MHz on, the PTAT edge rising with swap low
    assert "edge_pt_row_0 when v(out_pt)=$half_v td=3.6e-05 rise=1" in deck
    assert "edge_pt_trim_1 when v(out_pt)=$half_v td=3.6e-05 fall=1" in deck
    assert "let d_swap1_trim = (edge_ct_trim_1 - edge_pt_trim_1) * 4e+06" in deck

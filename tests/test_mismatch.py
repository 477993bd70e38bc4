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


CELLS = Path(__file__).resolve().parent / "cases" / "mismatch_groups" / "one_of_each.spice"


@pytest.fixture
def sample(tmp_path, monkeypatch):
    """A sample's environment whose block runs stop at once, each recording its netlist."""
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.read_text())
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_TEMP", 0.0),
                        ("SIGNOFF_VDD", 1.35), ("SIGNOFF_VDIG", 1.08)):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("TSENSE_MM_ONLY", raising=False)
    used = []

    def stop(folder, header, netlist, *args, **kwargs):
        used.append(Path(netlist))
        raise mismatch.blocks.BlockError("stopped by the test")

    monkeypatch.setattr(mismatch.blocks, "run_chain", stop)
    return netlist, used


def test_without_a_group_the_blocks_read_the_netlist(sample):
    netlist, used = sample
    assert mismatch.main() == 1
    assert used == [netlist.resolve()]


def test_with_a_group_the_blocks_read_its_copy(sample, monkeypatch):
    netlist, used = sample
    monkeypatch.setenv("TSENSE_MM_ONLY", "cmp_loads")
    assert mismatch.main() == 1
    copy = netlist.parent.resolve() / "cells_only_cmp_loads.spice"
    assert used == [copy]
    assert copy.read_text().count("mm_ok=0") == 11


def test_unknown_group_fails_before_the_block_runs(sample, monkeypatch, capsys):
    _, used = sample
    monkeypatch.setenv("TSENSE_MM_ONLY", "loads")
    assert mismatch.main() == 1
    assert used == []
    assert "unknown group 'loads'" in capsys.readouterr().err


def ideal_params(**changes):
    """Model parameters with 1:1:2 capacitors, equal sinks and a flat 500 ns delay."""
    params = {"I_PT": 50e-9, "I_CT": 60e-9, "I_REF": 110e-9, "C_PT": 4e-12, "C_CT": 4e-12,
              "C_REF": 8e-12, "FREQ": 4e6}
    params.update(changes)
    return params


def test_known_answers_of_the_model(tmp_path):
    # one sink alone on C_ref: its ramp crosses 128 * C_x / C_ref = 64 cycles
    # after the measure phase opens, plus 500 ns (2 cycles at 4 MHz)
    pt, ct, data = mismatch.known_answers(tmp_path / "nominal", ideal_params())
    assert pt == pytest.approx(66.0, abs=0.02)
    assert ct == pytest.approx(66.0, abs=0.02)
    assert data & 1 == 1

    # C_pt one eighth larger moves only the PTAT answer, by 8 cycles
    pt, ct, _ = mismatch.known_answers(tmp_path / "cpt", ideal_params(C_PT=4.5e-12))
    assert pt == pytest.approx(74.0, abs=0.02)
    assert ct == pytest.approx(66.0, abs=0.02)
    # and C_ct likewise, the other way round
    pt, ct, _ = mismatch.known_answers(tmp_path / "cct", ideal_params(C_CT=3.5e-12))
    assert pt == pytest.approx(66.0, abs=0.02)
    assert ct == pytest.approx(58.0, abs=0.02)


def test_known_answers_swap_mean(tmp_path):
    # a delay that differs by swap state cancels in the mean of the two
    params = ideal_params(DELAY_PT0_SLOW=300e-9, DELAY_PT0_FAST=300e-9,
                          DELAY_PT1_SLOW=700e-9, DELAY_PT1_FAST=700e-9)
    pt, ct, _ = mismatch.known_answers(tmp_path / "split", params)
    assert pt == pytest.approx(66.0, abs=0.02)
    assert ct == pytest.approx(66.0, abs=0.02)

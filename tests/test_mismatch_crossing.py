import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mismatch_crossing as crossing  # noqa: E402
import tsense_meas as meas  # noqa: E402
import whole  # noqa: E402

# T = 35 + 1.25 D near the trim point
CURVE = "* master curve\n.param mc_a0=35 mc_a1=1.25 mc_a2=0\n"


def conversion(index, swap, d, valid=True, reason=""):
    return meas.Conversion(index=index, start=0.0, stop=1.0, swap=swap, t_pt=0.0, t_ct=0.0,
                           d=d, count=round(d) if not math.isnan(d) else None, valid=valid,
                           reason=reason)


def reading(values, swaps=(0, 1, 0, 1)):
    conversions = tuple(conversion(index, swap, d)
                        for index, (swap, d) in enumerate(zip(swaps, values), start=1))
    d = sum(values) / len(values)
    return meas.Reading(conversions, d, sum(c.valid for c in conversions))


def test_swap_means_known_answer_in_both_orders():
    assert crossing.swap_means(reading((-30.0, -20.0, -32.0, -22.0))) == pytest.approx(
        (-31.0, -21.0))
    # the same values with the swap states the other way round
    assert crossing.swap_means(reading((-30.0, -20.0, -32.0, -22.0), (1, 0, 1, 0))) == (
        pytest.approx((-21.0, -31.0)))


def test_swap_means_needs_both_states():
    with pytest.raises(meas.MeasurementError, match="swap state"):
        crossing.swap_means(reading((-30.0, -20.0, -32.0, -22.0), (0, 0, 0, 0)))


def test_conversion_lines_name_a_lost_conversion():
    lost = meas.Reading((conversion(1, 0, -30.0), conversion(2, 1, math.nan, False, "0 pt edges")),
                        math.nan, 1)
    lines = crossing.conversion_lines("row", lost)
    assert lines[0] == "# row conversion 1: swap 0, D -30.000, valid"
    assert lines[1] == "# row conversion 2: swap 1, D nan, lost: 0 pt edges"


@pytest.fixture
def sample(tmp_path, monkeypatch):
    """A sample whose whole-circuit readings and model come from the test."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    curve = tmp_path / "mastercurve.inc"
    curve.write_text(CURVE)
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_TEMP", 0.0),
                        ("SIGNOFF_VDD", 1.35), ("SIGNOFF_VDIG", 1.08),
                        ("SIGNOFF_CORNER", "ss_cold")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_FCLK", raising=False)
    monkeypatch.setattr(crossing, "MASTER_CURVE", curve)
    calls = {}
    result = {"row": reading((-30.0, -29.0, -30.0, -29.0)),
              "trim": reading((0.0, 0.0, 0.0, 0.0)),
              "model": {"row": (-30.2, -29.2), "trim": (0.0, 0.0)}}

    def run_points(env, points):
        calls["points"] = points
        return [whole.Outcome(point.temp, tmp_path, result[point.label], "") for point in points]

    def model(folder, header, netlist, temp, rails, corner, fclk, trim_fclk):
        calls["model"] = (temp, rails, corner, fclk, trim_fclk)
        return result["model"]

    monkeypatch.setattr(crossing.whole, "run_points", run_points)
    monkeypatch.setattr(crossing.mismatch, "model_swap_means", model)
    return calls, result


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in text.splitlines() if " = " in line and not line.startswith("#")}


def test_errors_of_transistors_and_model_known_answer(sample, capsys):
    calls, _ = sample
    assert crossing.main() == 0
    printed = figures(capsys.readouterr().out)
    # D -29.5 against the trim's 0: 37 - 1.25 * 29.5 = 0.125 C read at 0 C
    assert printed["error_c"] == pytest.approx(0.125, abs=1e-4)
    # the model's D -29.7: 37 - 37.125 = -0.125 C, so it reads 0.25 C lower
    assert printed["model_error_c"] == pytest.approx(-0.125, abs=1e-4)
    assert printed["model_gap_c"] == pytest.approx(-0.25, abs=1e-4)
    assert printed["swap_split_cycles"] == pytest.approx(-0.5)
    assert printed["valid"] == 4
    # row at the corner's clock, trim at 37 C and 4 MHz
    assert [(p.label, p.temp, p.fclk) for p in calls["points"]] == [
        ("row", 0.0, 4e6), ("trim", 37.0, 4e6)]
    assert calls["model"] == (0.0, (1.35, 1.08), "ss_cold", 4e6, 4e6)


def test_row_clock_from_the_point(sample, monkeypatch, capsys):
    calls, _ = sample
    monkeypatch.setenv("SIGNOFF_FCLK", "3e6")
    assert crossing.main() == 0
    assert [(p.label, p.fclk) for p in calls["points"]] == [("row", 3e6), ("trim", 4e6)]
    assert calls["model"][3:] == (3e6, 4e6)


def test_garbled_clock_fails(sample, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FCLK", "3 MHz")
    assert crossing.main() == 1
    monkeypatch.setenv("SIGNOFF_FCLK", "-3e6")
    assert crossing.main() == 1


def test_lost_conversion_fails_and_is_printed(sample, capsys):
    _, result = sample
    lost = meas.Reading((conversion(1, 0, -30.0), conversion(2, 1, math.nan, False, "0 ct edges"),
                         conversion(3, 0, -30.0), conversion(4, 1, -29.0)), math.nan, 3)
    result["row"] = lost
    assert crossing.main() == 1
    out = capsys.readouterr()
    assert "lost: 0 ct edges" in out.out and "valid = 3" in out.out
    assert "error_c" not in out.out


def test_failed_run_fails(sample, monkeypatch):
    def failed(env, points):
        return [whole.Outcome(point.temp, Path("."), None, "ngspice exited with 1")
                for point in points]

    monkeypatch.setattr(crossing.whole, "run_points", failed)
    assert crossing.main() == 1


def test_missing_temperature_fails(sample, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert crossing.main() == 1

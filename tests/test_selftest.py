import os
import subprocess
import sys
from pathlib import Path

import pytest

from test_post_reading import post as post_reading
from test_tsense_meas import (FCLK, VDIG, bus_levels, build_reading, conversion, window_stop,
                              write_waveform)

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import tsense_meas as meas  # noqa: E402

# build_reading raises meas 0.3 cycles after the window's nominal opening
MEAS_LAG = 0.3


def known(edges, order=meas.KNOWN_ORDER):
    """The four known-answer conversions: each sink's edge after the window opens."""
    items = []
    for edge, (sink, swap) in zip(edges, order):
        other = 80.0
        pt, ct = (edge, other) if sink == "pt" else (other, edge)
        items.append(conversion(pt, ct, swap, ref=(sink,)))
    return items


def ordinary(d=-2.0):
    return [conversion(128.0, 128.0 + d, swap) for swap in (0, 1, 0, 1)]


def unsigned_levels(value, names, vdig=VDIG):
    return {name: vdig if (value >> bit) & 1 else 0.0 for bit, name in enumerate(names)}


def write_selftest_pins(path, counts, pt_sum, ct_sum, flags=0, passed=1, valid=1,
                        drop=(), vdig=VDIG):
    lines = [" ".join(meas.PIN_HEADER)]
    for number, count in enumerate(counts, start=1):
        moment = window_stop(number - 1) + 100e-9
        for name, volts in bus_levels(count, meas.COUNT_PINS, vdig).items():
            lines.append(f"{name} {number} {moment:g} {volts:g}")
    done = window_stop(len(counts) - 1) + 100e-9
    data = passed | (flags << 1) | (pt_sum << 7)
    levels = {"valid": vdig if valid else 0.0}
    levels.update(unsigned_levels(data, meas.DATA_PINS, vdig))
    levels.update(unsigned_levels(ct_sum, meas.COUNT_PINS, vdig))
    for name, volts in levels.items():
        if name not in drop:
            lines.append(f"{name} done {done:g} {volts:g}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_selftest(folder, edges=(64.6, 65.4, 65.2, 65.8), pt_sum=134, ct_sum=134, **options):
    order = options.pop("order", meas.KNOWN_ORDER)
    items = known(edges, order) + ordinary()
    write_waveform(folder / "reading.txt", build_reading(items))
    # the last count on the pins is the CTAT sum
    counts = [0, 0, 0, 0, -2, -2, -2, ct_sum]
    write_selftest_pins(folder / "pins.txt", counts, pt_sum, ct_sum, **options)
    (folder / "run.log").write_text(f"ngspice banner\nfclk_run = {FCLK:g}\n")


def evaluate(folder):
    waves = meas.read_waveform(folder / "reading.txt")
    pins = meas.read_selftest_pins(folder / "pins.txt", VDIG)
    return meas.evaluate_selftest(waves, pins, FCLK, VDIG)


def post(folder):
    return post_reading(folder, "selftest")


def test_known_answers_from_waveforms_and_pins(tmp_path):
    write_selftest(tmp_path)
    result = evaluate(tmp_path)
    expected = [edge - MEAS_LAG for edge in (64.6, 65.4, 65.2, 65.8)]
    assert result.edges == pytest.approx(expected, abs=1e-6)
    assert result.wave_pt == pytest.approx(65.0 - MEAS_LAG, abs=1e-6)
    assert result.wave_ct == pytest.approx(65.5 - MEAS_LAG, abs=1e-6)
    assert result.pins.pt_sum == 134 and result.pins.ct_sum == 134
    assert result.pins.passed == 1 and result.pins.flags == []
    assert result.d == pytest.approx(-2.0)


def test_post_prints_the_figures(tmp_path):
    write_selftest(tmp_path, edges=(70.1, 71.9, 60.2, 59.8), pt_sum=146, ct_sum=124)
    code, figures, text = post(tmp_path)
    assert code == 0, text
    assert figures == {"pass": 1, "ka_pt_cycles": 73.0, "ka_ct_cycles": 62.0}
    assert "ordinary part: D -2 cycles" in text


def test_failed_checks_read_from_the_data_pins(tmp_path):
    write_selftest(tmp_path, flags=0b0101, passed=0)
    code, figures, text = post(tmp_path)
    assert code == 0, text
    assert figures["pass"] == 0
    assert "failed checks: pt known answer, time-out" in text


@pytest.mark.parametrize("pt_sum, ct_sum", [(268, 134), (134, 67), (130, 134), (134, 138)])
def test_pin_sum_off_the_waveform_fails(tmp_path, pt_sum, ct_sum):
    # twice or half the answer, or a lag outside 0.5 to 2.5 cycles
    write_selftest(tmp_path, pt_sum=pt_sum, ct_sum=ct_sum)
    with pytest.raises(meas.MeasurementError, match="known answer"):
        evaluate(tmp_path)


@pytest.mark.parametrize("edges, pt_sum, ct_sum", [
    ((65.0, 65.0, 80.0, 80.0), 134, 164),
    ((80.0, 80.0, 65.0, 65.0), 164, 134),
])
def test_sums_follow_their_own_sink_in_both_orders(tmp_path, edges, pt_sum, ct_sum):
    write_selftest(tmp_path, edges=edges, pt_sum=pt_sum, ct_sum=ct_sum)
    result = evaluate(tmp_path)
    assert (result.wave_pt, result.wave_ct) == pytest.approx(
        (edges[0] - MEAS_LAG, edges[2] - MEAS_LAG))
    # the same pins with the sinks exchanged fail
    write_selftest(tmp_path, edges=edges, pt_sum=ct_sum, ct_sum=pt_sum)
    with pytest.raises(meas.MeasurementError, match="known answer"):
        evaluate(tmp_path)


def test_sinks_in_the_wrong_order_fail(tmp_path):
    order = (("ct", 0), ("ct", 1), ("pt", 0), ("pt", 1))
    write_selftest(tmp_path, order=order)
    with pytest.raises(meas.MeasurementError, match="conversion 1: reference"):
        evaluate(tmp_path)


def test_known_answer_with_both_switches_fails(tmp_path):
    items = known((64.6, 65.4, 65.2, 65.8)) + ordinary()
    items[2]["ref"] = ("pt", "ct")
    write_waveform(tmp_path / "reading.txt", build_reading(items))
    write_selftest_pins(tmp_path / "pins.txt", [0] * 4 + [-2] * 4, 134, 134)
    with pytest.raises(meas.MeasurementError, match="conversion 3"):
        evaluate(tmp_path)


def missing_edge(tmp_path, conversion, sink, flags, passed):
    items = known((64.6, 65.4, 65.2, 65.8)) + ordinary()
    items[conversion][sink] = None
    write_waveform(tmp_path / "reading.txt", build_reading(items))
    # the sink that lost an edge keeps the one answer it saw
    pt_sum, ct_sum = (67, 134) if sink == "pt" else (134, 67)
    write_selftest_pins(tmp_path / "pins.txt", [0] * 4 + [-2] * 3 + [ct_sum], pt_sum, ct_sum,
                        flags=flags, passed=passed)
    (tmp_path / "run.log").write_text(f"ngspice banner\nfclk_run = {FCLK:g}\n")


def test_missing_edge_that_the_pins_pass_fails(tmp_path):
    missing_edge(tmp_path, 1, "pt", flags=0, passed=1)
    with pytest.raises(meas.MeasurementError, match="pt known-answer edge missing"):
        evaluate(tmp_path)


@pytest.mark.parametrize("conversion, sink, flags", [(1, "pt", 0b0001), (3, "ct", 0b0010)])
def test_missing_edge_that_the_pins_flag_reads_as_a_fail(tmp_path, conversion, sink, flags):
    missing_edge(tmp_path, conversion, sink, flags=flags, passed=0)
    code, figures, text = post(tmp_path)
    assert code == 0, text
    assert figures["pass"] == 0
    assert f"ka_{sink}_cycles" not in figures
    other = "ct" if sink == "pt" else "pt"
    assert f"ka_{other}_cycles" in figures


def test_valid_low_fails(tmp_path):
    write_selftest(tmp_path, valid=0)
    with pytest.raises(meas.MeasurementError, match="valid low"):
        evaluate(tmp_path)


@pytest.mark.parametrize("drop", ["count_3", "data_15", "valid"])
def test_missing_pin_at_done_fails(tmp_path, drop):
    write_selftest(tmp_path, drop=(drop,))
    with pytest.raises(meas.MeasurementError, match=drop):
        meas.read_selftest_pins(tmp_path / "pins.txt", VDIG)


def test_missing_conversion_sample_fails(tmp_path):
    write_selftest(tmp_path)
    text = (tmp_path / "pins.txt").read_text().splitlines()
    (tmp_path / "pins.txt").write_text(
        "\n".join(line for line in text if " 8 " not in line) + "\n")
    with pytest.raises(meas.MeasurementError, match="not 1 to 8"):
        meas.read_selftest_pins(tmp_path / "pins.txt", VDIG)


def test_undecided_pin_fails(tmp_path):
    write_selftest(tmp_path)
    path = tmp_path / "pins.txt"
    path.write_text(path.read_text().replace("data_0 done", "data_0 done", 1)
                    .replace(f"data_0 done {window_stop(7) + 100e-9:g} {VDIG:g}",
                             f"data_0 done {window_stop(7) + 100e-9:g} 0.6"))
    with pytest.raises(meas.MeasurementError, match="data_0"):
        meas.read_selftest_pins(path, VDIG)


def test_garbled_waveform_fails(tmp_path):
    write_selftest(tmp_path)
    path = tmp_path / "reading.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, _, text = post(tmp_path)
    assert code == 1 and "post_reading" in text


def test_missing_reference_column_fails(tmp_path):
    write_selftest(tmp_path)
    names = ("time",) + tuple(name for name in meas.SIGNALS if name != "ref_ct")
    items = known((64.6, 65.4, 65.2, 65.8)) + ordinary()
    write_waveform(tmp_path / "reading.txt", build_reading(items), names)
    code, _, text = post(tmp_path)
    assert code == 1 and "ref_ct" in text


def test_window_count(tmp_path):
    items = known((64.6, 65.4, 65.2, 65.8)) + ordinary()[:3]
    write_waveform(tmp_path / "reading.txt", build_reading(items))
    write_selftest_pins(tmp_path / "pins.txt", [0] * 4 + [-2] * 4, 134, 134)
    with pytest.raises(meas.MeasurementError, match="7 measure windows"):
        evaluate(tmp_path)


@pytest.mark.parametrize("d", [5.25, -3.5])
def test_ordinary_part_from_the_waveforms(tmp_path, d):
    items = known((64.6, 65.4, 65.2, 65.8)) + ordinary(d)
    write_waveform(tmp_path / "reading.txt", build_reading(items))
    write_selftest_pins(tmp_path / "pins.txt", [0] * 4 + [round(d)] * 3 + [134], 134, 134)
    assert evaluate(tmp_path).d == pytest.approx(d, abs=1e-6)

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import tsense_meas as meas  # noqa: E402

VDIG = 1.2
FCLK = 4e6
PERIOD = 1 / FCLK
EDGE = 2e-9
CYCLES = 300


# synthetic readings

def levels(initial, edges, stop):
    """Breakpoints of a logic wave whose edges cross VDIG/2 exactly at the given times."""
    points = [(0.0, VDIG if initial else 0.0)]
    level = initial
    for moment in sorted(edges):
        points.append((moment - EDGE / 2, VDIG if level else 0.0))
        level = not level
        points.append((moment + EDGE / 2, VDIG if level else 0.0))
    points.append((stop, VDIG if level else 0.0))
    return points


def conversion(pt, ct, swap=0, pt_extra=(), ct_extra=()):
    """One conversion: comparator crossings pt and ct in cycles after the window opens."""
    return {"pt": pt, "ct": ct, "swap": swap, "pt_extra": pt_extra, "ct_extra": ct_extra}


def build_reading(conversions, open_cycles=150):
    """Waveforms of a reading: reset 16, reference 128, then a measure window."""
    stop = (len(conversions) * CYCLES + 60) * PERIOD
    edges = {name: [] for name in meas.SIGNALS}
    swap_level = 0
    pt_level = ct_level = 0
    for index, item in enumerate(conversions):
        base = index * CYCLES * PERIOD
        opening = base + 144 * PERIOD

        # swap and the comparators' idle level are set during reset
        if item["swap"] != swap_level:
            edges["swap"].append(base + 2 * PERIOD)
            swap_level = item["swap"]
        for name in ("pt", "ct"):
            level = pt_level if name == "pt" else ct_level
            if level != item["swap"]:
                edges[f"out_{name}"].append(base + 4 * PERIOD)
            after = level if level == item["swap"] else item["swap"]
            crossings = [] if item[name] is None else [opening + item[name] * PERIOD]
            crossings += [opening + extra * PERIOD for extra in item[f"{name}_extra"]]
            edges[f"out_{name}"].extend(crossings)
            final = after ^ (len(crossings) % 2)
            if name == "pt":
                pt_level = final
            else:
                ct_level = final

        edges["rst"] += [base + 0.5 * PERIOD, base + 16.5 * PERIOD]
        edges["ref"] += [base + 16.5 * PERIOD, opening]
        edges["meas"] += [opening + 0.3 * PERIOD, opening + open_cycles * PERIOD]
    edges["clk"] = [k * PERIOD / 2 for k in range(1, int(stop / PERIOD) * 2 - 1)]
    edges["done"] = [stop - 5 * PERIOD]
    edges["swap"].sort()

    waves = {name: levels(False, edges[name], stop) for name in meas.SIGNALS}
    grid = sorted({t for wave in waves.values() for t, _ in wave})
    columns = {"time": np.array(grid)}
    for name, wave in waves.items():
        times, values = zip(*wave)
        columns[name] = np.interp(grid, times, values)
    return columns


def write_waveform(path, columns, names=("time",) + meas.SIGNALS):
    lines = [" ".join(f"{name:>16}" for name in names)]
    for row in range(len(columns["time"])):
        lines.append(" ".join(f"{columns[name][row]:16.9e}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def ctrl(index, count, swap=0, timeout=0):
    return meas.ControllerLine(index, swap, count, timeout)


def reading_of(conversions, counts, swaps=None, timeouts=None, **options):
    waves = build_reading(conversions, **options)
    swaps = swaps or [item["swap"] for item in conversions]
    timeouts = timeouts or [0] * len(counts)
    lines = [ctrl(k + 1, counts[k], swaps[k], timeouts[k]) for k in range(len(counts))]
    return meas.evaluate_reading(waves, lines, FCLK, VDIG)


# edges

def test_edge_interpolation_rising_and_falling():
    time = np.array([0.0, 1.0, 3.0, 4.0, 4.5])
    values = np.array([0.0, 0.0, 1.2, 1.2, 0.0])
    assert meas.find_edges(time, values, 0.6) == [(2.0, 1), (4.25, -1)]


def test_edge_times_ten_cycles_both_orders_and_swaps():
    items = [conversion(120, 130, 0), conversion(120, 130, 1),
             conversion(130, 120, 0), conversion(130, 120, 1)]
    reading = reading_of(items, [10, 10, -10, -10])
    assert [c.d for c in reading.conversions] == pytest.approx([10, 10, -10, -10], abs=1e-6)
    assert reading.valid == 4
    assert reading.d == pytest.approx(0, abs=1e-6)

    opening = 144 * PERIOD
    first = reading.conversions[0]
    assert first.t_pt == pytest.approx(opening + 120 * PERIOD, abs=1e-12)
    assert first.t_ct == pytest.approx(opening + 130 * PERIOD, abs=1e-12)


def test_reading_mean_of_four():
    items = [conversion(115, 140.5, swap) for swap in (0, 1, 0, 1)]
    items[1] = conversion(115, 141.5, 1)
    reading = reading_of(items, [26, 27, 26, 26])
    assert reading.d == pytest.approx((25.5 * 3 + 26.5) / 4, abs=1e-6)
    assert reading.valid == 4


# the valid rule

def test_tie_counts_zero_and_is_valid():
    items = [conversion(130, 130.3, swap) for swap in (0, 1, 0, 1)]
    reading = reading_of(items, [0, 0, 0, 0])
    assert reading.valid == 4
    assert reading.d == pytest.approx(0.3, abs=1e-6)

    items = [conversion(130.3, 130, swap) for swap in (0, 1, 0, 1)]
    reading = reading_of(items, [0, 0, 0, 0])
    assert reading.valid == 4
    assert reading.d == pytest.approx(-0.3, abs=1e-6)


def test_count_within_one_cycle():
    items = [conversion(120, 130, swap) for swap in (0, 1, 0, 1)]
    reading = reading_of(items, [11, 9, 12, 8])
    assert [c.valid for c in reading.conversions] == [True, True, False, False]
    assert reading.valid == 2
    assert reading.d == pytest.approx(10, abs=1e-6)

    items = [conversion(120, 130.3, swap) for swap in (0, 1, 0, 1)]
    reading = reading_of(items, [11, 9, 12, 10])
    assert [c.valid for c in reading.conversions] == [True, False, False, True]


def test_count_sign_must_match():
    items = [conversion(120, 130, swap) for swap in (0, 1, 0, 1)]
    reading = reading_of(items, [-10, 10, 10, 10])
    assert reading.valid == 3
    assert not reading.conversions[0].valid


def test_missing_edge():
    items = [conversion(120, 130, 0), conversion(None, 130, 1),
             conversion(120, 130, 0), conversion(120, 130, 1)]
    reading = reading_of(items, [10, 10, 10, 10])
    assert reading.valid == 3
    assert "0 pt edges" in reading.conversions[1].reason
    assert math.isnan(reading.d)


def test_two_edges():
    items = [conversion(120, 130, 0, ct_extra=(131, 132)),
             conversion(120, 130, 1), conversion(120, 130, 0), conversion(120, 130, 1)]
    reading = reading_of(items, [10, 10, 10, 10])
    assert reading.valid == 3
    assert "3 ct edges" in reading.conversions[0].reason


def test_edge_against_swap_direction():
    waves = build_reading([conversion(120, 130, 0)] * 4)
    lines = [ctrl(k, 10, swap=0) for k in (1, 2, 3, 4)]

    # the same waves read as if swap were high: every edge is the wrong way
    waves["swap"] = np.full_like(waves["swap"], VDIG)
    reading = meas.evaluate_reading(waves, lines, FCLK, VDIG)
    assert reading.valid == 0
    assert "wrong direction" in reading.conversions[0].reason


def test_time_out():
    items = [conversion(120, 130, swap) for swap in (0, 1, 0, 1)]
    reading = reading_of(items, [10, 10, 10, 10], timeouts=[0, 0, 1, 0])
    assert reading.valid == 3
    assert reading.conversions[2].reason == "time-out"


def test_missing_controller_line_and_swap_mismatch():
    items = [conversion(120, 130, swap) for swap in (0, 1, 0, 1)]
    reading = reading_of(items, [10, 10, 10], swaps=[0, 0, 0])
    assert [c.valid for c in reading.conversions] == [True, False, True, False]
    assert reading.conversions[3].reason == "no controller line"


def test_fewer_windows():
    items = [conversion(120, 130, swap) for swap in (0, 1, 0)]
    reading = reading_of(items, [10, 10, 10])
    assert reading.valid == 3
    assert len(reading.conversions) == 3
    assert math.isnan(reading.d)


def test_edge_after_window_is_missing():
    items = [conversion(120, 152, swap) for swap in (0, 1, 0, 1)]
    reading = reading_of(items, [32, 32, 32, 32])
    assert reading.valid == 0
    assert math.isnan(reading.d)


# readers

def test_waveform_round_trip(tmp_path):
    waves = build_reading([conversion(120, 130, 0)])
    write_waveform(tmp_path / "reading.txt", waves)
    read = meas.read_waveform(tmp_path / "reading.txt")
    assert set(read) == {"time"} | set(meas.SIGNALS)
    assert np.allclose(read["meas"], waves["meas"])


def test_waveform_missing_file(tmp_path):
    with pytest.raises(meas.MeasurementError):
        meas.read_waveform(tmp_path / "reading.txt")


def test_waveform_missing_column(tmp_path):
    waves = build_reading([conversion(120, 130, 0)])
    names = ("time",) + tuple(name for name in meas.SIGNALS if name != "out_ct")
    write_waveform(tmp_path / "reading.txt", waves, names)
    with pytest.raises(meas.MeasurementError, match="out_ct"):
        meas.read_waveform(tmp_path / "reading.txt")


@pytest.mark.parametrize("damage", ["short", "garbled", "nan", "header", "backwards"])
def test_waveform_damaged(tmp_path, damage):
    waves = build_reading([conversion(120, 130, 0)])
    path = tmp_path / "reading.txt"
    write_waveform(path, waves)
    lines = path.read_text().splitlines()
    if damage == "short":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif damage == "garbled":
        lines[5] = lines[5].replace("e", "x", 1)
    elif damage == "nan":
        fields = lines[5].split()
        fields[3] = "nan"
        lines[5] = " ".join(fields)
    elif damage == "header":
        lines = lines[:1]
    else:
        lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(meas.MeasurementError):
        meas.read_waveform(path)


def test_waveform_first_column_must_be_time(tmp_path):
    path = tmp_path / "reading.txt"
    path.write_text("clk time\n0 0\n1 1\n2 2\n")
    with pytest.raises(meas.MeasurementError):
        meas.read_waveform(path, names=("clk",))


def test_controller_lines():
    text = ("noise\ntsense_ctrl: conversion 1 swap 0 count -7 timeout 0\n"
            "  tsense_ctrl: conversion 2 swap 1 count 12 timeout 1\n")
    assert meas.parse_controller_lines(text) == [ctrl(1, -7, 0, 0), ctrl(2, 12, 1, 1)]


@pytest.mark.parametrize("line", [
    "tsense_ctrl: conversion 1 swap 2 count 3 timeout 0",
    "tsense_ctrl: conversion 1 swap 0 count x timeout 0",
    "tsense_ctrl: conversion 1 swap 0 count 3",
    "tsense_ctrl: conversion 1 swap 0 count 3 timeout 0 extra",
    "tsense_ctrl: started",
])
def test_controller_line_garbled(line):
    with pytest.raises(meas.MeasurementError):
        meas.parse_controller_lines("tsense_ctrl: conversion 1 swap 0 count 3 timeout 0\n" + line)


def test_split_runs():
    lines = [ctrl(k, 0) for k in (1, 2, 3, 4, 1, 2)]
    assert [len(run) for run in meas.split_runs(lines)] == [4, 2]
    with pytest.raises(meas.MeasurementError):
        meas.split_runs([ctrl(1, 0), ctrl(3, 0)])
    with pytest.raises(meas.MeasurementError):
        meas.split_runs([ctrl(2, 0)])


def test_fclk_lines():
    assert meas.parse_fclk_lines("fclk_run = 3e6\nx\nfclk_run = 5.000000e+06\n") == [3e6, 5e6]
    with pytest.raises(meas.MeasurementError):
        meas.parse_fclk_lines("fclk_run = fast\n")
    with pytest.raises(meas.MeasurementError):
        meas.parse_fclk_lines("fclk_run = 0\n")


def log_of(runs, leading):
    parts = []
    for number, count in enumerate(runs, start=1):
        block = [f"tsense_ctrl: conversion {k} swap {(k + 1) % 2} count {number} timeout 0"
                 for k in range(1, count + 1)]
        marker = [f"fclk_run = {number}e6"]
        parts += marker + block if leading else block + marker
    return "\n".join(parts) + "\n"


@pytest.mark.parametrize("leading", [True, False])
def test_split_log_runs_both_placements(leading):
    runs = meas.split_log_runs(log_of([4, 2, 4], leading), [4, 4, 4])
    assert [len(run) for run in runs] == [4, 2, 4]
    assert [run[0].count for run in runs] == [1, 2, 3]


def test_split_log_runs_refuses():
    with pytest.raises(meas.MeasurementError):
        meas.split_log_runs(log_of([4, 4], True), [4, 4, 4])
    # an empty last run fits both placements in different ways
    with pytest.raises(meas.MeasurementError):
        meas.split_log_runs(log_of([4, 0], True), [4, 4])


# master curve, trim, error, shift

CURVE = (35.0, 1.3, -0.004)


def test_fit_through_three_points():
    points = [(d, meas.master_temp(CURVE, d)) for d in (-27.0, 0.5, 29.0)]
    assert meas.fit_master_curve(points) == pytest.approx(CURVE, rel=1e-9)


def test_fit_refuses_bad_points():
    with pytest.raises(meas.MeasurementError):
        meas.fit_master_curve([(1.0, 0.0), (1.0, 35.0), (3.0, 70.0)])
    with pytest.raises(meas.MeasurementError):
        meas.fit_master_curve([(math.nan, 0.0), (2.0, 35.0), (3.0, 70.0)])
    with pytest.raises(meas.MeasurementError):
        meas.fit_master_curve([(1.0, 0.0), (2.0, 35.0)])


def test_trimmed_temp_by_hand():
    curve = (35.0, 1.25, 0.01)
    # g(10) = 48.5, g(2) = 37.54
    assert meas.trimmed_temp(curve, 10.0, 2.0) == pytest.approx(47.96, abs=1e-12)


def d_for(curve, target):
    a0, a1, a2 = curve
    return (-a1 + math.sqrt(a1 * a1 - 4 * a2 * (a0 - target))) / (2 * a2)


def test_reading_errors_known_profile():
    # readings whose g is T + 5 + e(T), with e(37) = 0: the trim removes the 5
    profile = {0: -0.8, 10: 0.2, 20: 0.3, 30: 0.1, 37: 0.0, 45: -0.4, 55: 0.6, 63: 1.1, 70: 1.5}
    readings = {temp: d_for(CURVE, temp + 5 + error) for temp, error in profile.items()}
    errors = meas.reading_errors(CURVE, readings)
    assert errors == pytest.approx(profile, abs=1e-9)
    assert meas.worst_error(errors) == pytest.approx(1.5, abs=1e-9)


def test_reading_errors_need_trim_point():
    with pytest.raises(meas.MeasurementError):
        meas.reading_errors(CURVE, {0: 1.0, 70: 2.0})


@pytest.mark.parametrize("errors, worst", [
    ({0: -2.0, 70: 1.0}, 2.0),
    ({0: 1.0, 70: -2.0}, 2.0),
    ({0: 0.5, 37: 0.0, 70: 1.5}, 1.5),
    ({0: 1.5, 37: 0.0, 70: 0.5}, 1.5),
    ({0: 1.5, 37: math.nan, 70: 0.5}, math.nan),
])
def test_worst_error(errors, worst):
    result = meas.worst_error(errors)
    assert (math.isnan(result) and math.isnan(worst)) or result == pytest.approx(worst)


@pytest.mark.parametrize("d_values, expected", [
    ([0.0, 0.4, -0.2], 0.75),
    ([-0.2, 0.4, 0.0], 0.75),
    ([1.0, 0.0], 1.25),
    ([0.0, 1.0], 1.25),
])
def test_shift_worst_pair(d_values, expected):
    assert meas.shift((35.0, 1.25, 0.0), d_values) == pytest.approx(expected)


def test_shift_nan_and_single():
    assert math.isnan(meas.shift(CURVE, [0.0, math.nan]))
    with pytest.raises(meas.MeasurementError):
        meas.shift(CURVE, [0.0])


def test_include_round_trip(tmp_path):
    path = tmp_path / "mastercurve.inc"
    meas.write_master_curve(path, CURVE, [(-27.0, 0.0), (0.5, 35.0), (29.0, 70.0)])
    assert path.read_text().startswith("* Generated by tools/mastercurve.py (make mastercurve)")
    curve, generated = meas.read_master_curve(path)
    assert curve == pytest.approx(CURVE, rel=1e-9)
    assert generated


def test_include_refused(tmp_path):
    path = tmp_path / "mastercurve.inc"
    with pytest.raises(meas.MeasurementError):
        meas.read_master_curve(path)
    path.write_text("* placeholder\n.param mc_a0=35 mc_a1=1.25\n")
    with pytest.raises(meas.MeasurementError, match="mc_a2"):
        meas.read_master_curve(path)
    path.write_text("* placeholder\n.param mc_a0=35 mc_a1=1.25 mc_a2=0 mc_a0=1\n")
    with pytest.raises(meas.MeasurementError):
        meas.read_master_curve(path)


def test_committed_include_reads():
    curve, _ = meas.read_master_curve(Path(__file__).resolve().parents[1] / "benches/mastercurve.inc")
    # D rises with temperature, so the slope near 35 C is positive
    assert curve[1] > 0

import math
import sys
from dataclasses import replace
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


def conversion(pt, ct, swap=0, pt_extra=(), ct_extra=(), ref=("pt", "ct")):
    """One conversion: comparator crossings pt and ct in cycles after the window
    opens, and the sinks whose reference switches close before it."""
    return {"pt": pt, "ct": ct, "swap": swap, "pt_extra": pt_extra, "ct_extra": ct_extra,
            "ref": ref}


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
        for name in item["ref"]:
            edges[f"ref_{name}"] += [base + 16.5 * PERIOD, opening]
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


def window_stop(index, open_cycles=150):
    return (index * CYCLES + 144 + open_cycles) * PERIOD


def pins_of(counts, data=None, valid=1, delay=100e-9, open_cycles=150):
    """Reading pins as the decks sample them, 100 ns after each window closes."""
    times = tuple(window_stop(k, open_cycles) + delay for k in range(len(counts)))
    done = window_stop(max(len(counts) - 1, 0), open_cycles) + delay
    return meas.Pins(tuple(counts), times, sum(counts) if data is None else data, valid, done)


def reading_of(conversions, counts, data=None, valid=1, **options):
    waves = build_reading(conversions, **options)
    pins = pins_of(counts, data, valid, open_cycles=options.get("open_cycles", 150))
    return meas.evaluate_reading(waves, pins, FCLK, VDIG)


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

    # the same waves read as if swap were high: every edge is the wrong way
    waves["swap"] = np.full_like(waves["swap"], VDIG)
    reading = meas.evaluate_reading(waves, pins_of([10] * 4), FCLK, VDIG)
    assert reading.valid == 0
    assert "wrong direction" in reading.conversions[0].reason


def test_time_out():
    # the CT comparator never fires in conversion 3, and the controller
    # saturates its count and leaves valid low
    items = [conversion(120, 130, swap) for swap in (0, 1, 0, 1)]
    items[2] = conversion(120, None, 0)
    reading = reading_of(items, [10, 10, 30, 10], valid=0)
    assert [c.valid for c in reading.conversions] == [True, True, False, True]
    assert reading.conversions[2].reason == "0 ct edges"
    assert reading.valid_pin == 0


def test_missing_count():
    items = [conversion(120, 130, swap) for swap in (0, 1, 0, 1)]
    pins = replace(pins_of([10, 10, 10]), done_time=window_stop(3) + 100e-9)
    reading = meas.evaluate_reading(build_reading(items), pins, FCLK, VDIG)
    assert [c.valid for c in reading.conversions] == [True, True, True, False]
    assert reading.conversions[3].reason == "no count sampled"
    assert reading.conversions[3].count is None


def test_count_sampled_in_the_wrong_conversion():
    items = [conversion(120, 130, swap) for swap in (0, 1, 0, 1)]
    waves = build_reading(items)
    pins = pins_of([10] * 4)
    late = list(pins.count_times)
    late[1] += 2 * PERIOD
    reading = meas.evaluate_reading(waves, replace(pins, count_times=tuple(late)), FCLK, VDIG)
    assert [c.valid for c in reading.conversions] == [True, False, True, True]
    assert "cycles after the window closed" in reading.conversions[1].reason


# data and valid at done

def test_data_and_valid_pins_agree():
    items = [conversion(120, 130, swap) for swap in (0, 1, 0, 1)]
    reading = reading_of(items, [10, 9, 11, 10])
    assert reading.valid == 4
    assert reading.data == 40
    assert reading.valid_pin == 1


@pytest.mark.parametrize("data", [41, -40, 0])
def test_data_not_the_sum_fails_every_conversion(data):
    items = [conversion(120, 130, swap) for swap in (0, 1, 0, 1)]
    reading = reading_of(items, [10, 10, 10, 10], data=data)
    assert reading.valid == 0
    assert all("not the sum 40" in c.reason for c in reading.conversions)
    # D still comes from the edges
    assert reading.d == pytest.approx(10, abs=1e-6)


def test_valid_low_while_every_conversion_passes():
    items = [conversion(120, 130, swap) for swap in (0, 1, 0, 1)]
    reading = reading_of(items, [10, 10, 10, 10], valid=0)
    assert reading.valid == 0
    assert all(c.reason == "valid low at done" for c in reading.conversions)


def test_data_before_the_last_window_closed():
    items = [conversion(120, 130, swap) for swap in (0, 1, 0, 1)]
    pins = replace(pins_of([10] * 4), done_time=window_stop(3) - PERIOD)
    reading = meas.evaluate_reading(build_reading(items), pins, FCLK, VDIG)
    assert reading.valid == 0
    assert "before the last window closed" in reading.conversions[0].reason


def test_more_counts_than_windows():
    items = [conversion(120, 130, swap) for swap in (0, 1, 0)]
    reading = reading_of(items, [10, 10, 10, 10])
    assert reading.valid == 0
    assert "4 counts sampled for 3 windows" in reading.conversions[0].reason


def test_fewer_windows():
    items = [conversion(120, 130, swap) for swap in (0, 1, 0)]
    reading = reading_of(items, [10, 10, 10], valid=0)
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


# reading pins

def bus_levels(value, names, high=VDIG):
    """Pin levels of a signed value, names least significant first."""
    word = value & ((1 << len(names)) - 1)
    return {name: high if word >> bit & 1 else 0.0 for bit, name in enumerate(names)}


@pytest.mark.parametrize("value", [0, 1, -1, 37, -300, 511, -512, 0b0101010101])
def test_count_decodes(value):
    assert meas.decode_bus(bus_levels(value, meas.COUNT_PINS), meas.COUNT_PINS, VDIG) == value


@pytest.mark.parametrize("value", [0, -1, 148, -1200, 32767, -32768])
def test_data_decodes(value):
    assert meas.decode_bus(bus_levels(value, meas.DATA_PINS), meas.DATA_PINS, VDIG) == value


def test_bit_order_and_sign():
    # count_0 is the least significant bit and count_9 the sign
    assert meas.signed_value([1] + [0] * 9) == 1
    assert meas.signed_value([0] * 9 + [1]) == -512
    assert meas.signed_value([1] * 9 + [0]) == 511
    assert meas.signed_value([0] * 15 + [1]) == -32768
    levels = bus_levels(0, meas.COUNT_PINS)
    levels["count_9"] = VDIG
    assert meas.decode_bus(levels, meas.COUNT_PINS, VDIG) == -512


@pytest.mark.parametrize("volts, bit", [(0.0, 0), (0.25 * VDIG, 0), (0.75 * VDIG, 1),
                                        (VDIG, 1), (1.08, 1), (-0.01, 0)])
def test_pin_levels(volts, bit):
    assert meas.pin_bit("count_3", volts, VDIG) == bit


@pytest.mark.parametrize("volts", [VDIG / 2, 0.4, 0.8, -1.0, 2 * VDIG, math.nan])
def test_undecided_pin_fails(volts):
    levels = bus_levels(-300, meas.COUNT_PINS)
    levels["count_4"] = volts
    with pytest.raises(meas.MeasurementError, match="count_4"):
        meas.decode_bus(levels, meas.COUNT_PINS, VDIG)


def test_missing_pin_fails():
    levels = bus_levels(-300, meas.COUNT_PINS)
    del levels["count_7"]
    with pytest.raises(meas.MeasurementError, match="count_7"):
        meas.decode_bus(levels, meas.COUNT_PINS, VDIG)


def write_pin_file(path, pins, vdig=VDIG):
    """pins.txt as the decks write it, six significant digits as ngspice prints."""
    lines = [" ".join(meas.PIN_HEADER)]
    for number, (count, moment) in enumerate(zip(pins.counts, pins.count_times), start=1):
        for name, volts in bus_levels(count, meas.COUNT_PINS, vdig).items():
            lines.append(f"{name} {number} {moment:g} {volts:g}")
    lines.append(f"valid done {pins.done_time:g} {vdig if pins.valid else 0:g}")
    for name, volts in bus_levels(pins.data, meas.DATA_PINS, vdig).items():
        lines.append(f"{name} done {pins.done_time:g} {volts:g}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_pins(path, counts, data, valid=1, start=1e-4, step=1e-4, vdig=VDIG):
    times = tuple(start + number * step for number in range(1, len(counts) + 1))
    done = start + (len(counts) + 0.5) * step
    write_pin_file(path, meas.Pins(tuple(counts), times, data, valid, done), vdig)


def test_pins_round_trip(tmp_path):
    write_pins(tmp_path / "pins.txt", [-512, 511, 0, -1], -2, valid=0)
    pins = meas.read_pins(tmp_path / "pins.txt", VDIG)
    assert pins.counts == (-512, 511, 0, -1)
    assert pins.count_times == pytest.approx((2e-4, 3e-4, 4e-4, 5e-4))
    assert pins.data == -2
    assert pins.valid == 0
    assert pins.done_time == pytest.approx(5.5e-4)


def test_pins_at_the_low_logic_supply(tmp_path):
    write_pins(tmp_path / "pins.txt", [37, -300], -263, vdig=1.08)
    pins = meas.read_pins(tmp_path / "pins.txt", 1.08)
    assert pins.counts == (37, -300) and pins.data == -263 and pins.valid == 1
    # the same file read against a 2.4 V supply has every high bit undecided
    with pytest.raises(meas.MeasurementError):
        meas.read_pins(tmp_path / "pins.txt", 2.4)


def test_pins_missing_file(tmp_path):
    with pytest.raises(meas.MeasurementError):
        meas.read_pins(tmp_path / "pins.txt", VDIG)


@pytest.mark.parametrize("damage, message", [
    ("header", "header"),
    ("garbled", "could not convert"),
    ("fields", "fields"),
    ("not_sampled", "not sampled"),
    ("undecided", "neither low nor high"),
    ("no_bit", "count_5"),
    ("no_valid", "valid"),
    ("no_data_bit", "data_15"),
    ("no_done", "no sample at done"),
    ("twice", "twice"),
    ("two_times", "two times"),
    ("gap", "not 1 to N"),
    ("extra", "holds"),
])
def test_pins_damaged(tmp_path, damage, message):
    path = tmp_path / "pins.txt"
    write_pins(path, [10, -10, 10, -10], 0)
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = "pin sample volts"
    elif damage == "garbled":
        lines[3] = lines[3].replace("count_2 1 ", "count_2 1 0.0x2 ")
        lines[3] = " ".join(lines[3].split()[:4])
    elif damage == "fields":
        lines[3] += " 1.2"
    elif damage == "not_sampled":
        lines[3] = "count_2 1 -1 -1"
    elif damage == "undecided":
        lines[12] = " ".join(lines[12].split()[:3] + ["0.6"])
    elif damage == "no_bit":
        lines = [line for line in lines if not line.startswith("count_5 2 ")]
    elif damage == "no_valid":
        lines = [line for line in lines if not line.startswith("valid ")]
    elif damage == "no_data_bit":
        lines = [line for line in lines if not line.startswith("data_15 ")]
    elif damage == "no_done":
        lines = [line for line in lines if " done " not in line]
    elif damage == "twice":
        lines.append(lines[1])
    elif damage == "two_times":
        fields = lines[2].split()
        fields[2] = "9e-4"
        lines[2] = " ".join(fields)
    elif damage == "gap":
        lines = [line for line in lines if line.split()[1] != "2"]
    elif damage == "extra":
        lines.append(lines[-1].replace("data_15", "data_16"))
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(meas.MeasurementError, match=message):
        meas.read_pins(path, VDIG)


def test_fclk_lines():
    assert meas.parse_fclk_lines("fclk_run = 3e6\nx\nfclk_run = 5.000000e+06\n") == [3e6, 5e6]
    with pytest.raises(meas.MeasurementError):
        meas.parse_fclk_lines("fclk_run = fast\n")
    with pytest.raises(meas.MeasurementError):
        meas.parse_fclk_lines("fclk_run = 0\n")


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

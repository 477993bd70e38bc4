import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mismatch  # noqa: E402
import model_blocks as blocks  # noqa: E402

TIMING = blocks.Timing()
# 8 pF reference at 100 nA for 32 us, 10 mV of injection: held 0.41 V below 1.5 V
KNOWN = {
    "rail": 1.5, "i_ref": 100e-9, "ref_slope": 12.5e3, "ref_mid": 1.3, "held": 1.09,
    "i_pt": 50e-9, "pt_slope": 12.5e3, "pt_mid": 1.4,
    "i_ct": 60e-9, "ct_slope": 15e3, "ct_mid": 1.4,
    # PTAT starts 5 mV down and crosses 32.4 us into the measure phase, CTAT
    # starts 20 mV down and crosses 26 us in
    "cross_pt": 36e-6 + 32.4e-6, "cross_ct": 36e-6 + 26e-6,
    "edge_pt": 36e-6 + 32.4e-6 + 400e-9, "edge_ct": 36e-6 + 26e-6 + 450e-9,
}


def printed(label, swap, **overrides):
    values = dict(KNOWN, **overrides)
    return "\n".join(f"{name}_{label}_{swap} = {value:.10e}" for name, value in values.items())


def both(label, **overrides):
    return printed(label, 0, **overrides) + "\n" + printed(label, 1, **overrides)


def test_conversion_parameters_known_answer():
    params = blocks.conversion_parameters(KNOWN, TIMING)
    assert params["C_REF"] == pytest.approx(8e-12, rel=1e-9)
    assert params["C_PT"] == pytest.approx(4e-12, rel=1e-9)
    assert params["C_CT"] == pytest.approx(4e-12, rel=1e-9)
    assert params["START_REF"] == pytest.approx(0.01, abs=1e-9)
    assert params["START_PT"] == pytest.approx(0.005, abs=1e-9)
    assert params["START_CT"] == pytest.approx(0.02, abs=1e-9)
    assert params["DELAY_PT"] == pytest.approx(400e-9, rel=1e-6)
    assert params["DELAY_CT"] == pytest.approx(450e-9, rel=1e-6)
    # CTAT edge first: D = (62.45 - 68.8) us * 4 MHz
    assert params["D_BENCH"] == pytest.approx(-25.4, rel=1e-6)


def test_conversion_parameters_nonpositive_current_fails():
    with pytest.raises(blocks.BlockError, match="not positive"):
        blocks.conversion_parameters(dict(KNOWN, i_pt=0.0), TIMING)
    with pytest.raises(blocks.BlockError, match="not positive"):
        blocks.conversion_parameters(dict(KNOWN, ct_slope=-1.0), TIMING)


def test_parse_printed_reads_each_label_and_swap():
    text = "Circuit: x\n" + both("row") + "\n" + printed("trim", 0) + "\n" + printed(
        "trim", 1, edge_pt=1e-4)
    values = blocks.parse_printed(text, ("row", "trim"))
    assert values[("row", 1)]["i_ct"] == pytest.approx(60e-9)
    assert values[("trim", 1)]["edge_pt"] == pytest.approx(1e-4)
    assert values[("trim", 0)]["edge_pt"] == pytest.approx(KNOWN["edge_pt"])


def test_parse_printed_missing_fails():
    with pytest.raises(blocks.BlockError, match="not printed"):
        blocks.parse_printed(both("row"), ("row", "trim"))
    text = both("row").replace("held_row_1", "hold_row_1")
    with pytest.raises(blocks.BlockError, match="held_row_1"):
        blocks.parse_printed(text, ("row",))


def test_parse_printed_garbled_and_repeated_fail():
    garbled = both("row").replace("i_pt_row_0 = 5", "i_pt_row_0 = x5")
    with pytest.raises(blocks.BlockError):
        blocks.parse_printed(garbled, ("row",))
    with pytest.raises(blocks.BlockError, match="twice"):
        blocks.parse_printed(both("row") + "\ni_pt_row_0 = 1", ("row",))
    with pytest.raises(blocks.BlockError, match="not finite"):
        blocks.parse_printed(both("row").replace("held_row_0 = 1.0900000000e+00",
                                                 "held_row_0 = 1e999"), ("row",))


def test_model_parameters_keep_each_swap_delay():
    text = printed("row", 0) + "\n" + printed("row", 1, edge_pt=KNOWN["edge_pt"] + 100e-9)
    params, bench = blocks.model_parameters(blocks.parse_printed(text, ("row",)), "row")
    assert params["DELAY_PT0_SLOW"] == pytest.approx(400e-9, rel=1e-6)
    assert params["DELAY_PT1_SLOW"] == pytest.approx(500e-9, rel=1e-6)
    assert params["DELAY_PT1_FAST"] == params["DELAY_PT1_SLOW"]
    assert params["DELAY_CT0_SLOW"] == pytest.approx(450e-9, rel=1e-6)
    assert params["SLOPE_SLOW"] == pytest.approx(12.5e3)
    assert params["SLOPE_FAST"] == pytest.approx(15e3)
    assert bench[1] == pytest.approx(bench[0] - 0.4, rel=1e-6)


def test_model_parameters_swap_states_must_agree():
    text = printed("row", 0) + "\n" + printed("row", 1, i_pt=51e-9)
    with pytest.raises(blocks.BlockError, match="i_pt differs"):
        blocks.model_parameters(blocks.parse_printed(text, ("row",)), "row")
    text = printed("row", 0, held=1.2) + "\n" + printed("row", 1)
    with pytest.raises(blocks.BlockError, match="held differs"):
        blocks.model_parameters(blocks.parse_printed(text, ("row",)), "row")


MODEL_TEXT = """VCD info: nothing
model: conversion 1 swap 0 count -25 edge_pt 32800.000000 edge_ct 26450.000000
model: conversion 2 swap 1 count -26 edge_pt 32900.000000 edge_ct 26450.000000
model: conversion 3 swap 0 count -25 edge_pt 32800.000000 edge_ct 26450.000000
model: conversion 4 swap 1 count -26 edge_pt 32900.000000 edge_ct 26450.000000
model: reading 1 data -102 valid 1 err 0
"""


def test_parse_model_output_known_answer():
    reading = blocks.parse_model_output(MODEL_TEXT, 4)[0]
    assert reading.counts == (-25, -26, -25, -26)
    assert reading.data == -102 and reading.valid == 1 and reading.err == 0
    # edges 6.35 and 6.45 us apart: -25.4 and -25.8 cycles
    assert reading.d(4e6) == pytest.approx(-25.6, rel=1e-9)
    assert mismatch.swap_split(reading) == pytest.approx((-25.4, -25.8), rel=1e-9)


def test_parse_model_output_bad_text_fails():
    with pytest.raises(blocks.BlockError, match="3 conversions"):
        blocks.parse_model_output(MODEL_TEXT.replace(
            "model: conversion 4 swap 1 count -26 edge_pt 32900.000000 edge_ct 26450.000000\n",
            ""), 4)
    with pytest.raises(blocks.BlockError, match="no reading"):
        blocks.parse_model_output("model: nothing here\n".replace("model: ", ""), 4)
    with pytest.raises(blocks.BlockError, match="unread"):
        blocks.parse_model_output(MODEL_TEXT.replace("count -25", "count x25", 1), 4)
    with pytest.raises(blocks.BlockError, match="after the last"):
        blocks.parse_model_output(MODEL_TEXT + MODEL_TEXT.splitlines()[1] + "\n", 4)


def test_chain_deck_converts_in_both_swap_states_at_each_temperature(tmp_path):
    deck = blocks.chain_deck(tmp_path / "h.spice", tmp_path / "n.spice",
                             [("row", 0.0), ("trim", 37.0)], (1.35, 1.08))
    # one transient a temperature, two conversions of 344 cycles back to back
    assert deck.count("tran 10n 0.000172 0 100n") == 2
    assert deck.index("option temp=0") < deck.index("option temp=37")
    # measure phase from 144 cycles of 4 MHz on, the PTAT edge rising with swap low
    assert "m_edge_pt_row_0 when v(out_pt)=$half_v td=3.6e-05 rise=1" in deck
    # the second conversion starts 86 us later, and its times are printed from there
    assert "m_edge_pt_trim_1 when v(out_pt)=$half_v td=0.000122 fall=1" in deck
    assert "let edge_pt_trim_1 = m_edge_pt_trim_1 - 8.6e-05" in deck
    assert "m_i_pt_row_1 avg i(Vsnk_pt) from=0.000125 to=0.000137" in deck
    # swap low in the first conversion, high from the second one's reset on,
    # at VDDD levels with the output bridges' 100 ps edges
    assert "Vswap swap_src 0 pwl(0 0 8.6e-05 0 8.60001e-05 {vdig} 0.000172 {vdig}" in deck
    # reset until each reference phase, 16 cycles in
    assert ("Vrst rst_src 0 pwl(0 {vdig} 4e-06 {vdig} 4.0001e-06 0 8.6e-05 0 "
            "8.60001e-05 {vdig} 9e-05 {vdig} 9.00001e-05 0)") in deck
    # edges 100 ps apart stay apart in the printed times
    assert "0.000122 {vdig} 0.0001220001 0" in deck
    assert "tsense_analog_loads" in deck
    assert "set vdd_v = 1.35" in deck and "set half_v = 0.54" in deck


def test_model_reproduces_the_block_run(tmp_path):
    # parameters from the known conversion, run through the model itself:
    # each edge must come where the block run saw it
    text = printed("row", 0) + "\n" + printed("row", 1)
    params, bench = blocks.model_parameters(blocks.parse_printed(text, ("row",)), "row")
    vvp = blocks.compile_model(tmp_path, params)
    reading = blocks.run_model(vvp, tmp_path)[0]
    assert reading.valid == 1
    for pt, ct in reading.edges:
        assert pt == pytest.approx(KNOWN["edge_pt"] - TIMING.measure, abs=1e-12)
        assert ct == pytest.approx(KNOWN["edge_ct"] - TIMING.measure, abs=1e-12)
    assert reading.d(4e6) == pytest.approx(bench[0], abs=1e-6)
    # count within one cycle of the edge-time difference
    assert all(abs(count - bench[0]) <= 1 for count in reading.counts)


def spectrum(path, level, points=((10, 0.0), (100, 0.0))):
    rows = [f"{f:g} {v:g}" for f, v in points]
    rows += [f"{f:g} {level:g}" for f in (200, 1e3, 5e3, 14e3)]
    rows += ["1e5 1.0", "1e6 1.0"]
    path.write_text("\n".join(rows) + "\n")


def test_integrate_spectrum_known_answer(tmp_path):
    # 1 uV/rtHz on 1 Mohm is 1 pA/rtHz, over 200 Hz to 14 kHz
    spectrum(tmp_path / "flat.txt", 1e-6)
    assert blocks.integrate_spectrum(tmp_path / "flat.txt") == pytest.approx(
        1e-12 * 13800 ** 0.5, rel=1e-9)
    spectrum(tmp_path / "double.txt", 2e-6)
    assert blocks.integrate_spectrum(tmp_path / "double.txt") == pytest.approx(
        2e-12 * 13800 ** 0.5, rel=1e-9)


def test_integrate_spectrum_bad_input_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="cannot read"):
        blocks.integrate_spectrum(tmp_path / "missing.txt")
    (tmp_path / "garbled.txt").write_text("frequency onoise\nx y\n")
    with pytest.raises(blocks.BlockError, match="no usable"):
        blocks.integrate_spectrum(tmp_path / "garbled.txt")
    spectrum(tmp_path / "nan.txt", float("nan"))
    with pytest.raises(blocks.BlockError, match="no usable"):
        blocks.integrate_spectrum(tmp_path / "nan.txt")


def test_noise_estimates_known_answer(tmp_path):
    spectrum(tmp_path / "noise_pt.txt", 1e-6)
    spectrum(tmp_path / "noise_ct.txt", 2e-6)
    text = ("noise_i_pt = 5e-08\nnoise_i_ct = 4e-08\nnoise_trip_offset = 1e-05\n"
            "noise_cmp_gain = 5e4\nnoise_cmp_out = 5.0\n")
    estimates = blocks.noise_estimates(tmp_path, text)
    # the larger of 1.17e-10/50n and 2.35e-10/40n
    assert estimates["NOISE_I"] == pytest.approx(2e-12 * 13800 ** 0.5 / 40e-9, rel=1e-9)
    assert estimates["NOISE_CMP"] == pytest.approx(1e-4, rel=1e-9)
    with pytest.raises(blocks.BlockError, match="not printed"):
        blocks.noise_estimates(tmp_path, text.replace("noise_cmp_gain", "gain"))
    with pytest.raises(blocks.BlockError, match="not positive"):
        blocks.noise_estimates(tmp_path, text.replace("noise_cmp_gain = 5e4", "noise_cmp_gain = 0"))


def test_chain_deck_one_swap_state(tmp_path):
    deck = blocks.chain_deck(tmp_path / "h.spice", tmp_path / "n.spice", [("row", 0.0)],
                             (1.5, 1.2), swaps=(1,))
    assert deck.count("tran 10n 8.6e-05 0 100n") == 1
    assert "m_edge_pt_row_1 when" in deck and "m_edge_pt_row_0 when" not in deck
    assert "Vswap swap_src 0 pwl(0 {vdig} 8.6e-05 {vdig}" in deck


def test_control_pwl_known_answer():
    # high from 4 to 10 s in each of two conversions of 20 s, 1 s edges
    assert blocks.control_pwl([[(4, 10)], [(4, 10)]], 20, "1", 1) == (
        "pwl(0 0 4 0 5 1 10 1 11 0 24 0 25 1 30 1 31 0)")
    # a window from the start is high from time zero, without an edge
    assert blocks.control_pwl([[(0, 20)], []], 20, "1", 1) == "pwl(0 1 20 1 21 0)"
    assert blocks.control_pwl([[], []], 20, "1", 1) == "dc 0"
    with pytest.raises(ValueError, match="overlap"):
        blocks.control_pwl([[(4, 10), (9, 12)]], 20, "1", 1)


OP_TEXT = """Doing analysis at TEMP = 37.000000 and TNOM = 27.000000
vdda = 1.500000000e+00
vddd = 1.200000000e+00
xfe.pg = 9.099512984e-01
ipt = 7.855622734e-01
rstb_src = 0.000000000e+00
n.xcore.x0.nsg13_hv_pmos#bi = 1.499999998e+00
vsnk_pt#branch = -5.308311000e-08
"""


def test_nodeset_lines_known_answer():
    assert blocks.nodeset_lines(OP_TEXT) == [".nodeset v(xfe.pg)=0.909951",
                                             ".nodeset v(ipt)=0.785562"]


def test_nodeset_lines_bad_input_fails():
    with pytest.raises(blocks.BlockError, match="no node voltages"):
        blocks.nodeset_lines("Doing analysis at TEMP = 37\nnothing printed\n")
    with pytest.raises(blocks.BlockError, match="xfe.pg"):
        blocks.nodeset_lines(OP_TEXT.replace("9.099512984e-01", "nan"))
    with pytest.raises(blocks.BlockError, match="unread"):
        blocks.nodeset_lines(OP_TEXT.replace("9.099512984e-01", "0.9x"))


def test_chain_deck_starts_from_the_corners_nodeset_and_its_deck_has_none(tmp_path):
    for corner in ("tt", "ss_cold", "ff_hot"):
        deck = blocks.chain_deck(tmp_path / "h.spice", tmp_path / "n.spice", [("row", 0.0)],
                                 (1.5, 1.2), corner=corner)
        assert blocks.nodeset_path(corner).is_file()
        assert f".include {blocks.nodeset_path(corner)}" in deck
    # a corner without an include starts from zero volts
    assert blocks.nodeset_path("nokit_corner") is None
    deck = blocks.chain_deck(tmp_path / "h.spice", tmp_path / "n.spice", [("row", 0.0)],
                             (1.5, 1.2), corner="nokit_corner")
    assert "chain_nodeset" not in deck
    op = blocks.nodeset_deck(tmp_path / "h.spice", tmp_path / "n.spice")
    assert ".nodeset" not in op and "chain_nodeset" not in op
    assert "\noption temp=37\nop\nprint all\n" in op
    # reset state, swap low
    assert "Vrst rst_src 0 dc {vdig}" in op and "Vswap swap_src 0 dc 0" in op


def kit_instances(text, subckt=None):
    """Cell names of the X lines of a netlist text, in order, inside subckt
    or at the top level when subckt is None."""
    cells, inside, current = [], subckt is None, None
    for line in text.splitlines() + [""]:
        if line.startswith("+") and current is not None:
            current += " " + line[1:]
            continue
        if current is not None:
            words = [word for word in current.split() if "=" not in word]
            cells.append(words[-1])
            current = None
        lower = line.lower()
        if subckt is not None and lower.startswith(".subckt "):
            inside = lower.split()[1] == subckt
        elif subckt is not None and lower.startswith(".ends"):
            inside = False
        elif inside and line[:1] in ("X", "x"):
            current = line
    return cells


def test_chain_keeps_the_whole_circuits_instance_order(tmp_path):
    # ngspice draws mismatch instance by instance, so the block runs draw a
    # whole-circuit reading's values only in the whole circuit's order
    spice = blocks.ROOT / "spice"
    top = kit_instances((spice / "tsense.spice").read_text(), "tsense")
    analog = kit_instances((spice / "tsense_analog.spice").read_text(), "tsense_analog")
    whole_order = []
    for cell in top:
        whole_order += analog if cell == "tsense_analog" else [cell]
    deck = blocks.chain_deck(tmp_path / "h.spice", tmp_path / "n.spice", [("row", 0.0)],
                             (1.5, 1.2))
    assert kit_instances(deck) == whole_order
    assert whole_order.count("sg13g2_buf_1") == 8 and whole_order.count("tsense_lvlup") == 6
    # the front end and mirror swapped, or a load buffer moved to the top, are seen
    lines = deck.splitlines()
    fe = next(i for i, line in enumerate(lines) if line.startswith("Xfe "))
    lines[fe], lines[fe + 1] = lines[fe + 1], lines[fe]
    assert kit_instances("\n".join(lines)) != whole_order
    load = "Xload_pt cmp_pt out_pt vddd 0 sg13g2_buf_1\n"
    moved = load + deck.replace(load, "", 1)
    assert kit_instances(moved) != whole_order

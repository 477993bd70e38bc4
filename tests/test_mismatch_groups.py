import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import mismatch_groups as groups  # noqa: E402

ONE_OF_EACH = ROOT / "tests" / "cases" / "mismatch_groups" / "one_of_each.spice"
EXPECTED = {
    ("tsense_fe", "XQ2_7"): "fe_pair",
    ("tsense_fe", "XRPT"): "fe_resistors",
    ("tsense_fe", "XMPO1_cas"): "fe_bank",
    ("tsense_fe", "XCm"): "fe_rest",
    ("tsense_mirror", "XMpt_sink"): "mirror",
    ("tsense_core", "X14"): "cmp_pt_pair",
    ("tsense_core", "X20"): "cmp_ct_pair",
    ("tsense_core", "X84"): "cmp_loads",
    ("tsense_core", "X1"): "capacitors",
    ("tsense_core", "X40"): "rest",
    ("tsense_lvlup", "XMpa"): "rest",
    ("sg13g2_buf_1", "XN0"): "rest",
}


def text():
    return ONE_OF_EACH.read_text()


def classified(netlist):
    found = groups.classify(groups.read_devices(netlist))
    return {(device.cell, device.name): group for device, group in found.items()}


def with_device(line, cell="tsense_core"):
    return text().replace(f".ends {cell}\n", f"{line}\n.ends {cell}\n")


def test_one_device_of_each_group():
    assert classified(text()) == EXPECTED
    assert set(EXPECTED.values()) == set(groups.GROUPS)


def test_continued_instance_is_read_whole():
    devices = {device.name: device for device in groups.read_devices(text())}
    assert devices["XCm"].model == "cap_cmim"
    assert devices["XCm"].nets == ("base", "zero")
    assert len(devices["XCm"].lines) == 3
    # a hierarchical instance and a plain capacitor are no kit devices
    assert "Xlv" not in devices and "Cw0" not in devices


def test_device_of_no_rule_fails():
    netlist = with_device("XMnew a b VSS VSS sg13_hv_nmos w=1u l=1u", cell="tsense_fe")
    with pytest.raises(groups.GroupError, match="XMnew .*no rule"):
        classified(netlist)


def test_device_of_two_rules_fails():
    # gate on a load node, bulk in the vref well: a load and a dummy at once
    netlist = with_device("X99 vref xpt_x vref vref sg13_hv_pmos w=1u l=1u")
    with pytest.raises(groups.GroupError, match=r"X99 .*claimed by 2 rules \(cmp_loads, rest\)"):
        classified(netlist)


def test_unknown_model_fails():
    netlist = with_device("X98 a b VSS VSS sg13_hv_nmos_new w=1u l=1u")
    with pytest.raises(groups.GroupError, match="X98 is of sg13_hv_nmos_new"):
        groups.read_devices(netlist)


def test_mm_ok_set_already_fails():
    netlist = text().replace("XRPT emit VSS VSS rppd w=0.5u", "XRPT emit VSS VSS rppd mm_ok=1 w=0.5u")
    with pytest.raises(groups.GroupError, match="XRPT sets mm_ok"):
        groups.restrict(netlist, "fe_pair")


def test_unknown_group_fails():
    with pytest.raises(groups.GroupError, match="unknown group 'fe_pairs'"):
        groups.restrict(text(), "fe_pairs")
    with pytest.raises(groups.GroupError, match="unknown group"):
        groups.restrict(text(), "")


@pytest.mark.parametrize("group", groups.GROUPS)
def test_copy_turns_off_every_device_outside_the_group(group):
    original = text().splitlines()
    restricted, kept, total = groups.restrict(text(), group)
    lines = restricted.splitlines()
    assert len(lines) == len(original)
    assert total == len(EXPECTED)
    assert kept == sum(1 for name in EXPECTED.values() if name == group)

    # every changed line is the last line of a device outside the group
    outside = {name for (_, name), owner in EXPECTED.items() if owner != group}
    changed = set()
    for before, after in zip(original, lines):
        if before == after:
            continue
        assert after == before.rstrip() + " mm_ok=0"
        changed.add(before)
    ends = {device.name: original[device.lines[-1]] for device in groups.read_devices(text())}
    assert changed == {ends[name] for name in outside}
    assert restricted.count("mm_ok=0") == len(outside)


def test_continued_instance_gets_mm_ok_once_on_its_last_line():
    restricted, _, _ = groups.restrict(text(), "mirror")
    assert "XCm base zero cap_cmim\n+ w=50u\n+ l=50u m=1 mm_ok=0\n" in restricted
    assert "* Miller capacitor, its parameters on + lines\n" in restricted
    assert ".subckt tsense_core VDDA VDDD VSS vpt vct vref rstb swap swapb ibias1 ibias2" \
        " out_pt out_ct\n" in restricted
    assert "Cw0 VDDA VDDD 1.41876e-15\n" in restricted
    assert "Xlv VDDA VDDD VSS in out outb tsense_lvlup\n" in restricted


def test_copy_is_written_beside_the_runs(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text())
    folder = tmp_path / "sample"
    folder.mkdir()
    copy, kept, total = groups.write_restricted(netlist, "capacitors", folder)
    assert copy == folder.resolve() / "cells_only_capacitors.spice"
    assert (kept, total) == (1, 12)
    assert copy.read_text().count("mm_ok=0") == 11
    assert netlist.read_text() == text()


def test_continuation_without_a_statement_fails():
    with pytest.raises(groups.GroupError, match="continuation"):
        groups.read_devices("+ w=1u\n" + text())

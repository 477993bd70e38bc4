import os
import stat
import sys
from pathlib import Path

import pytest
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import whole  # noqa: E402


@pytest.fixture(autouse=True)
def shared_store(tmp_path, monkeypatch):
    """Runs are stored for sharing under the test's own folder."""
    store = tmp_path / "readings"
    monkeypatch.setattr(whole, "SHARED", store)
    return store


def project(tmp_path, kit):
    root = tmp_path / "Project"
    (root / "benches").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "build").mkdir()
    (root / "build" / "Ctrl.vvp").write_text("vvp\n")
    (root / "benches" / "whole.inc").write_text(
        "* body\n"
        ".include $ROOT/spice/top.spice\n"
        f".lib {kit}/models/corner.lib mos_tt\n"
        ".tran 10n 300u\n")
    (root / "spice" / "top.spice").write_text(
        "* top\n"
        ".include 'leaf.spice'\n"
        ".model ctrl d_cosim simulation=\"ivlng\"\n"
        "+ sim_args=[\"$ROOT/build/Ctrl.vvp\"]\n"
        "* data in $ROOT/data\n")
    (root / "spice" / "leaf.spice").write_text("* leaf\n.subckt leaf a\n.ends\n")
    return root


def environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".temp 37\n")
    netlist.write_text("* cells\n")
    return whole.Environment(header, netlist, tmp_path / "run", 1.5, 1.2, "tt")


def test_prepare_copies_and_links(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    monkeypatch.setenv("PDK_ROOT", str(kit))
    root = project(tmp_path, kit)
    env = environment(tmp_path)
    folder = whole.prepare(env, 45, root / "benches" / "whole.inc", root)

    deck = (folder / "deck.sp").read_text().splitlines()
    assert deck[0].startswith("*")
    header_line = deck.index(f".include {env.header}")
    assert deck.index(".temp 45") > header_line
    assert ".param fclk=4e+06" in deck
    assert "echo fclk_run = 4e+06" in deck
    assert "let out_ct = v(xdut.cmp_ct)" in deck
    assert deck.index("wrdata reading.txt clk rst ref_pt ref_ct meas swap out_pt out_ct done") > \
        deck.index("let done = v(done)")
    assert ".param run_cycles=1450" in deck
    assert "Vtest test 0 0" in deck and "Vpd pd 0 0" in deck

    body = (folder / "project" / "benches" / "whole.inc").read_text()
    top = folder / "project" / "spice" / "top.spice"
    assert f".include {top}" in body
    assert f".lib {kit}/models/corner.lib mos_tt" in body
    top_text = top.read_text()
    assert f".include {folder / 'project' / 'spice' / 'leaf.spice'}" in top_text
    assert "sim_args=[\"./ctrl.vvp\"]" in top_text
    assert f"* data in {root}/data" in top_text
    assert "$ROOT" not in body + top_text
    link = folder / "ctrl.vvp"
    assert link.is_symlink() and link.resolve() == (root / "build" / "Ctrl.vvp").resolve()


def test_prepare_missing_include(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    root = project(tmp_path, tmp_path / "kit")
    (root / "spice" / "leaf.spice").unlink()
    with pytest.raises(whole.SimulationError):
        whole.prepare(environment(tmp_path), 0, root / "benches" / "whole.inc", root)


def test_prepare_missing_cosim_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    root = project(tmp_path, tmp_path / "kit")
    (root / "build" / "Ctrl.vvp").unlink()
    with pytest.raises(whole.SimulationError):
        whole.prepare(environment(tmp_path), 0, root / "benches" / "whole.inc", root)


def test_log_errors():
    text = ("Note: No compatibility mode selected!\n"
            "tsense_ctrl: conversion 1 swap 0 count 3 timeout 0\n"
            "Warning: vector nosuch is not available\n"
            "Error: no such vector x\n"
            "doAnalyses: TRAN:  Timestep too small; time = 1e-05\n")
    assert whole.log_errors(text) == ["Error: no such vector x",
                                      "doAnalyses: TRAN:  Timestep too small; time = 1e-05"]


def test_gmin_warning_is_no_error():
    text = ("Warning: singular matrix:  check node xdut.xanalog.xfe.zero\n"
            "Warning: Dynamic gmin stepping failed\n"
            "Error: Transient op failed, timestep too small\n")
    assert whole.log_errors(text) == ["Error: Transient op failed, timestep too small"]


def test_node_named_error_is_no_message():
    # the initial solution lists every node, and the top level has a net "error"
    text = ("busy                                         0\n"
            "error                                        0\n"
            "Error on line 12 or its substitute:\n"
            "error: unknown subckt\n")
    assert whole.log_errors(text) == ["Error on line 12 or its substitute:",
                                      "error: unknown subckt"]


def fake_ngspice(tmp_path, monkeypatch, script):
    binary = tmp_path / "bin"
    binary.mkdir()
    path = binary / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("script, failure", [
    ("echo 'Error: unknown subckt'\ntouch reading.txt\n", "ngspice error"),
    ("echo 'Error: unknown subckt' >&2\ntouch reading.txt\n", "ngspice error"),
    ("echo 'Doing analysis at TEMP = 37.000000'\ntouch reading.txt\n", "temperatures"),
    ("touch reading.txt\nexit 1\n", "exited with 1"),
    ("echo 'Doing analysis at TEMP = 45.000000'\n", "no reading.txt"),
    ("echo 'Doing analysis at TEMP = 45.000000'\ntouch reading.txt\n", "no pins.txt"),
])
def test_failed_simulation(tmp_path, monkeypatch, script, failure):
    fake_ngspice(tmp_path, monkeypatch, script)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "deck.sp").write_text("* deck\n")
    _, reason = whole.simulate(folder, 45)
    assert failure in reason


def test_unreadable_output_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    root = project(tmp_path, tmp_path / "kit")
    fake_ngspice(tmp_path, monkeypatch,
                 "echo fclk_run = 4e6\necho 'time clk' > reading.txt\ntouch pins.txt\n"
                 "sed -n 's/^.temp \\(.*\\)/Doing analysis at TEMP = \\1/p' deck.sp\n")
    outcomes = whole.run_temperatures(environment(tmp_path), [0, 70],
                                      root / "benches" / "whole.inc", root, parallel=2)
    assert [outcome.temp for outcome in outcomes] == [0, 70]
    assert all("missing column" in outcome.failure for outcome in outcomes)


def test_report_failures_lists_each_failed_run(tmp_path):
    import io
    good = whole.Outcome(0.0, tmp_path / "temp_0", None, "")
    bad = whole.Outcome(70.0, tmp_path / "temp_70", None, "no reading.txt")
    stream = io.StringIO()
    assert whole.report_failures("accuracy", [good, bad], stream)
    assert stream.getvalue().count("\n") == 1
    assert "70 C" in stream.getvalue() and "no reading.txt" in stream.getvalue()
    assert not whole.report_failures("accuracy", [good], io.StringIO())


def test_deck_stops_after_done(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    monkeypatch.setenv("PDK_ROOT", str(kit))
    root = project(tmp_path, kit)
    folder = whole.prepare(environment(tmp_path), 45, root / "benches" / "whole.inc", root)
    deck = (folder / "deck.sp").read_text().splitlines()
    assert deck.index("stop when v(done_late) > 0.5") < deck.index("run")
    save = next(line for line in deck if line.startswith(".save"))
    assert "v(done_late)" in save.split()


def test_wake_deck_starts_as_pd_falls(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    monkeypatch.setenv("PDK_ROOT", str(kit))
    root = project(tmp_path, kit)
    folder = whole.prepare(environment(tmp_path), 37, root / "benches" / "whole.inc", root,
                           label="wake", controls=whole.WAKE)
    deck = (folder / "deck.sp").read_text().splitlines()
    assert folder.name == "wake"
    assert "started as pd falls" in deck[0]
    assert ".param run_cycles=1750" in deck
    assert "Vpd pd 0 0" not in deck
    source = next(line for line in deck if line.startswith("Vpd pd_src"))
    assert "{t_start} {vdig} {t_start + 2n} 0" in source
    assert "Rpd pd_src pd 1k" in deck and "Vtest test 0 0" in deck
    assert deck.index(".param run_cycles=1750") < deck.index(source)


def test_deck_reads_the_pins(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    monkeypatch.setenv("PDK_ROOT", str(kit))
    root = project(tmp_path, kit)
    folder = whole.prepare(environment(tmp_path), 45, root / "benches" / "whole.inc", root)
    deck = (folder / "deck.sp").read_text().splitlines()
    save = next(line for line in deck if line.startswith(".save")).split()
    for pin in ("valid", "count_0", "count_9", "data_0", "data_15"):
        assert f"v({pin})" in save
    assert "v(data_16)" not in save and "v(count_10)" not in save

    # the pins are sampled after the run and after the waveforms are written
    assert deck.index("echo pin sample time volts > pins.txt") > deck.index("run")
    assert "while conversion <= 4" in deck
    assert ("  meas tran conversion_end when v(xdut.meas_d)=0.5 fall=$&conversion"
            " > /dev/null") in deck
    assert "  foreach bit 0 1 2 3 4 5 6 7 8 9" in deck
    assert "meas tran done_time when v(done)=0.5 rise=1 > /dev/null" in deck
    loop = next(line for line in deck if line.startswith("foreach pin"))
    assert loop.split()[2:] == ["valid"] + [f"data_{bit}" for bit in range(16)]


def test_core_slots_are_exclusive(tmp_path):
    with whole.core_slot(tmp_path, count=2) as first:
        with whole.core_slot(tmp_path, count=2) as second:
            assert {first, second} == {0, 1}


def test_core_slot_waits_for_a_free_one(tmp_path):
    import threading
    order = []
    release = threading.Event()

    def holder():
        with whole.core_slot(tmp_path, count=1):
            order.append("held")
            release.wait(5)
        order.append("released")

    thread = threading.Thread(target=holder)
    thread.start()
    while not order:
        pass
    timer = threading.Timer(0.3, release.set)
    timer.start()
    with whole.core_slot(tmp_path, count=1, wait_s=0.05):
        order.append("second")
    thread.join()
    assert order == ["held", "released", "second"]


# runs shared between benches

COUNTING = ("echo run >> \"$RUNS\"\n"
            "echo fclk_run = 4e6\n"
            "sed -n 's/^.temp \\(.*\\)/Doing analysis at TEMP = \\1/p' deck.sp\n"
            "echo \"time clk $$\" > reading.txt\ntouch pins.txt\n")


def counting(tmp_path, monkeypatch, script=COUNTING):
    runs = tmp_path / "runs.txt"
    monkeypatch.setenv("RUNS", str(runs))
    fake_ngspice(tmp_path, monkeypatch, script)
    return lambda: len(runs.read_text().splitlines()) if runs.exists() else 0


def bench_environment(tmp_path, bench, header_text):
    folder = tmp_path / bench
    folder.mkdir()
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(header_text)
    netlist.write_text(f"* The cells of bench {bench}\n.subckt leaf a\n.ends\n")
    return whole.Environment(header, netlist, folder / "run", 1.5, 1.2, "tt")


HEADER = "* tt{}\n.lib /kit/models.lib mos_tt\n.temp {}\n.param vdd=1.5\n"


def shared_setup(tmp_path, monkeypatch, script=COUNTING):
    """The project, the ngspice run counter and the body deck."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    root = project(tmp_path, tmp_path / "kit")
    runs = counting(tmp_path, monkeypatch, script)
    return root, runs, root / "benches" / "whole.inc"


def test_same_reading_in_two_benches_runs_once(tmp_path, monkeypatch):
    root, runs, body = shared_setup(tmp_path, monkeypatch)
    # the headers differ in their title and .temp, which the deck sets again
    first = whole.prepare(bench_environment(tmp_path, "accuracy", HEADER.format("", 37)),
                          0, body, root)
    second = whole.prepare(bench_environment(tmp_path, "supply", HEADER.format(" temp=0", 0)),
                           0, body, root, label="vdda_1.5")
    assert whole.run_key(first) == whole.run_key(second)

    assert whole.simulate(first, 0)[1] == ""
    text, failure = whole.simulate(second, 0)
    assert failure == "" and runs() == 1
    assert (second / "reading.txt").read_text() == (first / "reading.txt").read_text()
    assert (second / "shared_from.txt").read_text().strip() == str(first.resolve())
    assert "Doing analysis at TEMP = 0" in text


@pytest.mark.parametrize("change", ["temp", "rail", "netlist", "body"])
def test_a_different_reading_runs_again(tmp_path, monkeypatch, change):
    root, runs, body = shared_setup(tmp_path, monkeypatch)
    first = whole.prepare(bench_environment(tmp_path, "accuracy", HEADER.format("", 37)),
                          0, body, root)
    assert whole.simulate(first, 0)[1] == ""

    env = bench_environment(tmp_path, "supply", HEADER.format("", 37))
    temp, vdd = 0, None
    if change == "temp":
        temp = 70
    elif change == "rail":
        vdd = 1.35
    elif change == "netlist":
        env.netlist.write_text(env.netlist.read_text() + "R1 a 0 1k\n")
    else:
        (root / "spice" / "leaf.spice").write_text("* leaf\n.subckt leaf a b\n.ends\n")
    second = whole.prepare(env, temp, body, root, vdd=vdd, label="other")
    assert whole.run_key(first) != whole.run_key(second)
    assert whole.simulate(second, temp)[1] == ""
    assert runs() == 2
    assert not (second / "shared_from.txt").exists()


def test_a_failed_run_is_not_shared(tmp_path, monkeypatch):
    root, runs, body = shared_setup(tmp_path, monkeypatch, COUNTING + "exit 1\n")
    folders = [whole.prepare(bench_environment(tmp_path, bench, HEADER.format("", 37)),
                             0, body, root) for bench in ("accuracy", "supply")]
    for folder in folders:
        assert "exited with 1" in whole.simulate(folder, 0)[1]
    assert runs() == 2


def test_shared_runs_in_parallel_wait_for_the_first(tmp_path, monkeypatch):
    root, runs, body = shared_setup(tmp_path, monkeypatch, "sleep 1\n" + COUNTING)
    folders = [whole.prepare(bench_environment(tmp_path, bench, HEADER.format("", 37)),
                             0, body, root) for bench in ("accuracy", "supply", "clock")]
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(lambda folder: whole.simulate(folder, 0), folders))
    assert [failure for _, failure in results] == ["", "", ""]
    assert runs() == 1

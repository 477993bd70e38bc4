import os
import subprocess
import sys
from pathlib import Path

import pytest

from test_tsense_meas import FCLK, VDIG, build_reading, conversion, write_waveform

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import tsense_meas as meas  # noqa: E402

CURVE, _ = meas.read_master_curve(ROOT / "benches" / "mastercurve.inc")


def ctrl_lines(d, swaps=(0, 1, 0, 1)):
    return [f"tsense_ctrl: conversion {k} swap {swap} count {round(d)} timeout 0"
            for k, swap in enumerate(swaps, start=1)]


def write_run(folder, name, d):
    items = [conversion(120, 120 + d, swap) for swap in (0, 1, 0, 1)]
    write_waveform(folder / name, build_reading(items))


def post(folder, mode, vdig=VDIG):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDIG=str(vdig))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "post_reading.py"), mode],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = (part.strip() for part in line.split("="))
            figures[name] = float(value)
    return result.returncode, figures, result.stderr


def sweep(folder, d_values, leading=True):
    log = ["ngspice banner"]
    for number, d in enumerate(d_values, start=1):
        write_run(folder, f"reading_{number}.txt", d)
        marker = [f"fclk_run = {FCLK:g}"]
        log += marker + ctrl_lines(d) if leading else ctrl_lines(d) + marker
    (folder / "run.log").write_text("\n".join(log) + "\n")


@pytest.mark.parametrize("leading", [True, False])
def test_shift(tmp_path, leading):
    d_values = [2.0, -1.5, 0.5]
    sweep(tmp_path, d_values, leading)
    code, figures, _ = post(tmp_path, "shift")
    assert code == 0
    temps = [meas.master_temp(CURVE, d) for d in d_values]
    # printed to six significant digits
    assert figures["shift_c"] == pytest.approx(max(temps) - min(temps), abs=1e-4)
    assert figures["valid"] == 4
    for number, d in enumerate(d_values, start=1):
        assert figures[f"d_run{number}"] == pytest.approx(d, abs=1e-6)


def test_shift_fewest_valid(tmp_path):
    sweep(tmp_path, [1.0, 1.0, 1.0])
    log = (tmp_path / "run.log").read_text().splitlines()
    log[log.index(ctrl_lines(1.0)[2], 6)] = "tsense_ctrl: conversion 3 swap 0 count 1 timeout 1"
    (tmp_path / "run.log").write_text("\n".join(log) + "\n")
    code, figures, _ = post(tmp_path, "shift")
    assert code == 0
    assert figures["valid"] == 3
    assert figures["shift_c"] == pytest.approx(0, abs=1e-6)


def test_shift_gap_in_runs(tmp_path):
    sweep(tmp_path, [1.0, 2.0, 3.0])
    (tmp_path / "reading_2.txt").unlink()
    code, _, error = post(tmp_path, "shift")
    assert code != 0 and "reading" in error


def test_shift_missing_log(tmp_path):
    sweep(tmp_path, [1.0, 2.0])
    (tmp_path / "run.log").unlink()
    assert post(tmp_path, "shift")[0] != 0


def test_single(tmp_path):
    write_run(tmp_path, "reading.txt", -7.25)
    (tmp_path / "run.log").write_text(
        "\n".join([f"fclk_run = {FCLK:g}"] + ctrl_lines(-7.25)) + "\n")
    code, figures, _ = post(tmp_path, "single")
    assert code == 0
    assert figures["d_counts"] == pytest.approx(-7.25, abs=1e-6)
    # printed to six significant digits
    assert figures["temp_c"] == pytest.approx(meas.master_temp(CURVE, -7.25), abs=1e-4)
    assert figures["valid"] == 4


def test_single_no_conversion(tmp_path):
    write_run(tmp_path, "reading.txt", 3.0)
    (tmp_path / "run.log").write_text(f"fclk_run = {FCLK:g}\n")
    code, figures, _ = post(tmp_path, "single")
    assert code == 0
    assert figures["valid"] == 0
    assert figures["d_counts"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("damage", ["garbled_ctrl", "no_fclk", "no_wave", "bad_mode"])
def test_single_refuses(tmp_path, damage):
    write_run(tmp_path, "reading.txt", 3.0)
    lines = [f"fclk_run = {FCLK:g}"] + ctrl_lines(3.0)
    if damage == "garbled_ctrl":
        lines[2] = "tsense_ctrl: conversion 2 swap 1 count ? timeout 0"
    elif damage == "no_fclk":
        lines = lines[1:]
    elif damage == "no_wave":
        (tmp_path / "reading.txt").unlink()
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    mode = "both" if damage == "bad_mode" else "single"
    assert post(tmp_path, mode)[0] != 0


def test_missing_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "post_reading.py"), "single"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0

import os
import subprocess
import sys
from pathlib import Path

import pytest

from test_tsense_meas import (FCLK, VDIG, build_reading, conversion, pins_of, write_pin_file,
                              write_waveform)

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import tsense_meas as meas  # noqa: E402

CURVE, _ = meas.read_master_curve(ROOT / "benches" / "mastercurve.inc")


def write_run(folder, d, counts=None, data=None, valid=1):
    items = [conversion(120, 120 + d, swap) for swap in (0, 1, 0, 1)]
    write_waveform(folder / "reading.txt", build_reading(items))
    write_pin_file(folder / "pins.txt", pins_of(counts or [round(d)] * 4, data, valid))
    (folder / "run.log").write_text(f"ngspice banner\nfclk_run = {FCLK:g}\n")


def post(folder, mode="single", vdig=VDIG):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDIG=str(vdig))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "post_reading.py"), mode],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = (part.strip() for part in line.split("="))
            figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


def test_single(tmp_path):
    write_run(tmp_path, -7.25)
    code, figures, text = post(tmp_path)
    assert code == 0
    assert figures["d_counts"] == pytest.approx(-7.25, abs=1e-6)
    # printed to six significant digits
    assert figures["temp_c"] == pytest.approx(meas.master_temp(CURVE, -7.25), abs=1e-4)
    assert figures["valid"] == 4
    assert "data -28, valid 1" in text


@pytest.mark.parametrize("d", [26.4, -31.2])
def test_single_reads_the_pins_at_both_ends(tmp_path, d):
    write_run(tmp_path, d)
    code, figures, _ = post(tmp_path)
    assert code == 0
    assert figures["valid"] == 4
    assert figures["d_counts"] == pytest.approx(d, abs=1e-6)


def test_single_count_from_pins_off_by_two(tmp_path):
    write_run(tmp_path, 3.0, counts=[3, 5, 3, 3])
    code, figures, text = post(tmp_path)
    assert code == 0
    assert figures["valid"] == 3
    assert "count 5 against 3.00" in text


def test_single_data_not_the_sum(tmp_path):
    write_run(tmp_path, 3.0, data=-12)
    code, figures, _ = post(tmp_path)
    assert code == 0
    assert figures["valid"] == 0


def test_single_valid_low(tmp_path):
    write_run(tmp_path, 3.0, valid=0)
    code, figures, text = post(tmp_path)
    assert code == 0
    assert figures["valid"] == 0
    assert "valid low at done" in text


@pytest.mark.parametrize("damage", ["no_fclk", "no_wave", "no_pins", "undecided_pin",
                                    "bad_mode", "shift_mode"])
def test_single_refuses(tmp_path, damage):
    write_run(tmp_path, 3.0)
    mode = "single"
    if damage == "no_fclk":
        (tmp_path / "run.log").write_text("ngspice banner\n")
    elif damage == "no_wave":
        (tmp_path / "reading.txt").unlink()
    elif damage == "no_pins":
        (tmp_path / "pins.txt").unlink()
    elif damage == "undecided_pin":
        path = tmp_path / "pins.txt"
        lines = path.read_text().splitlines()
        fields = lines[5].split()
        lines[5] = " ".join(fields[:3] + [f"{VDIG / 2:g}"])
        path.write_text("\n".join(lines) + "\n")
    elif damage == "bad_mode":
        mode = "both"
    else:
        mode = "shift"
    code, _, _ = post(tmp_path, mode)
    assert code != 0


def test_missing_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "post_reading.py"), "single"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0

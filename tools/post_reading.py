#!/usr/bin/env python3
"""Figures of a whole-circuit deck from its waveform files and log (post script)."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tsense_meas as meas  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MASTER_CURVE = ROOT / "benches" / "mastercurve.inc"
USAGE = "usage: post_reading.py shift|single"


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdig = float(os.environ["SIGNOFF_VDIG"])
    except KeyError as error:
        raise meas.MeasurementError(f"{error.args[0]} is not set") from error
    except ValueError as error:
        raise meas.MeasurementError(f"SIGNOFF_VDIG: {error}") from error
    log = folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise meas.MeasurementError(f"{log}: cannot read ({error.strerror})") from error
    return folder, vdig, text


def sweep_files(folder):
    numbered = {}
    for path in folder.glob("reading_*.txt"):
        match = re.fullmatch(r"reading_(\d+)\.txt", path.name)
        if match:
            numbered[int(match.group(1))] = path
    if not numbered:
        raise meas.MeasurementError(f"{folder}: no reading_N.txt")
    if sorted(numbered) != list(range(1, len(numbered) + 1)):
        raise meas.MeasurementError(f"{folder}: runs {sorted(numbered)} are not 1 to N")
    return [numbered[number] for number in sorted(numbered)]


def format_value(value):
    return "nan" if math.isnan(value) else f"{value:.6g}"


def describe(label, reading):
    for conversion in reading.conversions:
        state = "valid" if conversion.valid else conversion.reason
        print(f"# {label} conversion {conversion.index}: D {format_value(conversion.d)}, {state}")


def run_shift(coefficients):
    folder, vdig, text = environment()
    files = sweep_files(folder)
    clocks = meas.parse_fclk_lines(text)
    waves = [meas.read_waveform(path) for path in files]
    window_counts = [len(meas.find_windows(w["time"], w["meas"], vdig / 2)) for w in waves]
    runs = meas.split_log_runs(text, window_counts)

    readings = [meas.evaluate_reading(w, lines, fclk, vdig)
                for w, lines, fclk in zip(waves, runs, clocks)]
    for number, reading in enumerate(readings, start=1):
        describe(f"run {number}", reading)
    print(f"shift_c = {format_value(meas.shift(coefficients, [r.d for r in readings]))}")
    print(f"valid = {min(reading.valid for reading in readings)}")
    for number, reading in enumerate(readings, start=1):
        print(f"d_run{number} = {format_value(reading.d)}")


def run_single(coefficients):
    folder, vdig, text = environment()
    clocks = meas.parse_fclk_lines(text)
    if len(clocks) != 1:
        raise meas.MeasurementError(f"{len(clocks)} fclk_run lines, expected 1")
    waves = meas.read_waveform(folder / "reading.txt")
    runs = meas.split_runs(meas.parse_controller_lines(text))
    if len(runs) > 1:
        raise meas.MeasurementError(f"{len(runs)} runs of controller lines, expected 1")
    reading = meas.evaluate_reading(waves, runs[0] if runs else [], clocks[0], vdig)

    describe("reading", reading)
    print(f"d_counts = {format_value(reading.d)}")
    print(f"temp_c = {format_value(meas.master_temp(coefficients, reading.d))}")
    print(f"valid = {reading.valid}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("shift", "single"):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        coefficients, _ = meas.read_master_curve(MASTER_CURVE)
        if argv[1] == "shift":
            run_shift(coefficients)
        else:
            run_single(coefficients)
    except meas.MeasurementError as error:
        print(f"post_reading: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Figures of a whole-circuit deck from its waveforms, reading pins and log (post script)."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tsense_meas as meas  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MASTER_CURVE = ROOT / "benches" / "mastercurve.inc"
USAGE = "usage: post_reading.py single|selftest"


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


def format_value(value):
    return "nan" if math.isnan(value) else f"{value:.6g}"


def describe(label, reading):
    for conversion in reading.conversions:
        state = "valid" if conversion.valid else conversion.reason
        print(f"# {label} conversion {conversion.index}: D {format_value(conversion.d)}, "
              f"count {conversion.count}, {state}")


def run_inputs():
    """The run's folder, logic supply, clock and waveforms."""
    folder, vdig, text = environment()
    clocks = meas.parse_fclk_lines(text)
    if len(clocks) != 1:
        raise meas.MeasurementError(f"{len(clocks)} fclk_run lines, expected 1")
    return folder, vdig, clocks[0], meas.read_waveform(folder / "reading.txt")


def run_single(coefficients):
    folder, vdig, fclk, waves = run_inputs()
    pins = meas.read_pins(folder / "pins.txt", vdig)
    reading = meas.evaluate_reading(waves, pins, fclk, vdig)

    describe("reading", reading)
    print(f"# reading pins: data {reading.data}, valid {reading.valid_pin}")
    print(f"d_counts = {format_value(reading.d)}")
    print(f"temp_c = {format_value(meas.master_temp(coefficients, reading.d))}")
    print(f"valid = {reading.valid}")


def run_selftest():
    folder, vdig, fclk, waves = run_inputs()
    pins = meas.read_selftest_pins(folder / "pins.txt", vdig)
    result = meas.evaluate_selftest(waves, pins, fclk, vdig)

    edges = ", ".join(f"{edge:.2f}" for edge in result.edges)
    print(f"# known-answer edges (pt s0, pt s1, ct s0, ct s1): {edges} cycles")
    print(f"# swap means in the waveforms: pt {result.wave_pt:.2f}, ct {result.wave_ct:.2f}")
    print(f"# pins: pt sum {pins.pt_sum}, ct sum {pins.ct_sum}, "
          f"failed checks: {', '.join(pins.flags) or 'none'}")
    print(f"# ordinary part: D {format_value(result.d)} cycles in the waveforms, "
          f"counts {list(pins.counts[4:7])} on the pins")
    print(f"pass = {pins.passed}")
    # a sink whose edge is missing has no known answer to report
    for name, wave, pin_sum in (("pt", result.wave_pt, pins.pt_sum),
                                ("ct", result.wave_ct, pins.ct_sum)):
        if math.isnan(wave):
            print(f"# {name}: a known-answer edge is missing, so no known answer")
        else:
            print(f"ka_{name}_cycles = {pin_sum / 2:g}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("single", "selftest"):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        if argv[1] == "selftest":
            run_selftest()
            return 0
        coefficients, _ = meas.read_master_curve(MASTER_CURVE)
        run_single(coefficients)
    except meas.MeasurementError as error:
        print(f"post_reading: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

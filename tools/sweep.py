#!/usr/bin/env python3
"""Reading shift over the analog rail or the clock, whole circuit (command bench)."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tsense_meas as meas  # noqa: E402
import whole  # noqa: E402

MASTER_CURVE = whole.ROOT / "benches" / "mastercurve.inc"
RAILS = (1.35, 1.5, 1.65)
CLOCKS = (3e6, 4e6, 5e6)
USAGE = "usage: sweep.py supply|clock"


def points(kind, temp, corner_vdd=None):
    """The sweep's readings. The one at the corner's own rail leaves the rail
    to the header, so that its deck equals the accuracy bench's and the run
    is shared."""
    if kind == "supply":
        return [whole.Point(f"vdda_{vdd:g}", temp,
                            vdd=None if corner_vdd is not None and abs(vdd - corner_vdd) < 1e-9
                            else vdd)
                for vdd in RAILS]
    return [whole.Point(f"fclk_{fclk / 1e6:g}", temp, fclk=fclk) for fclk in CLOCKS]


def text(value, digits=4):
    return "nan" if math.isnan(value) else f"{value:.{digits}f}"


def main(argv):
    if len(argv) != 2 or argv[1] not in ("supply", "clock"):
        print(USAGE, file=sys.stderr)
        return 2
    kind = argv[1]
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"{kind}: SIGNOFF_TEMP: {error}", file=sys.stderr)
        return 1
    try:
        env = whole.environment()
        coefficients, _ = meas.read_master_curve(MASTER_CURVE)
        sweep = points(kind, temp, env.vdd)
        outcomes = whole.run_points(env, sweep)
    except (whole.SimulationError, meas.MeasurementError, OSError) as error:
        print(f"{kind}: {error}", file=sys.stderr)
        return 1

    if whole.report_failures(kind, outcomes, sys.stderr):
        return 1

    print(f"# corner {env.corner or 'unknown'}, {temp:g} C")
    for point, outcome in zip(sweep, outcomes):
        reading = outcome.reading
        print(f"# {point.label}: D {text(reading.d)} cycles, "
              f"T {text(meas.master_temp(coefficients, reading.d), 3)} C, "
              f"valid {reading.valid}")
    d_values = [outcome.reading.d for outcome in outcomes]
    print(f"shift_c = {text(meas.shift(coefficients, d_values))}")
    print(f"valid = {min(outcome.reading.valid for outcome in outcomes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Master curve T = g(D) from typical-corner readings at 0, 35 and 70 C (command bench)."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tsense_meas as meas  # noqa: E402
import whole  # noqa: E402


def main():
    output = os.environ.get("TSENSE_MASTERCURVE_OUT")
    try:
        env = whole.environment()
        if output and env.corner != "tt":
            raise whole.SimulationError(
                f"the master curve comes from the tt corner, not '{env.corner}'")
        outcomes = whole.run_temperatures(env, meas.MASTER_TEMPS)
    except (whole.SimulationError, meas.MeasurementError, OSError) as error:
        print(f"mastercurve: {error}", file=sys.stderr)
        return 1

    if whole.report_failures("mastercurve", outcomes, sys.stderr):
        return 1

    print("#   T (C)   D (cycles)   valid")
    for outcome in outcomes:
        print(f"#  {outcome.temp:6g}   {outcome.reading.d:10.4f}   {outcome.reading.valid}")
    print(f"valid = {min(outcome.reading.valid for outcome in outcomes)}")

    points = [(outcome.reading.d, float(outcome.temp)) for outcome in outcomes]
    if any(math.isnan(d) for d, _ in points):
        print("mastercurve: no reading at some temperature, nothing to fit", file=sys.stderr)
        return 1
    try:
        coefficients = meas.fit_master_curve(points)
    except meas.MeasurementError as error:
        print(f"mastercurve: {error}", file=sys.stderr)
        return 1

    for name, value in zip(("mc_a0", "mc_a1", "mc_a2"), coefficients):
        print(f"{name} = {value:.9g}")
    if output:
        meas.write_master_curve(output, coefficients, points)
        print(f"# written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Reading error after the 37 C trim, whole circuit at nine temperatures, and one reading
started as pd falls at the trim temperature (command bench)."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tsense_meas as meas  # noqa: E402
import whole  # noqa: E402

MASTER_CURVE = whole.ROOT / "benches" / "mastercurve.inc"


def text(value, digits=3):
    return "nan" if math.isnan(value) else f"{value:.{digits}f}"


def main():
    try:
        env = whole.environment()
        coefficients, generated = meas.read_master_curve(MASTER_CURVE)
        points = [whole.Point(f"temp_{temp:g}", temp) for temp in meas.ERROR_TEMPS]
        points.append(whole.Point("wake", meas.TRIM_TEMP, controls=whole.WAKE))
        outcomes = whole.run_points(env, points)
    except (whole.SimulationError, meas.MeasurementError, OSError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1

    # A failed wake run leaves out its own figures only, so its rows fail
    # while the accuracy rows still read.
    wake = outcomes.pop()
    if whole.report_failures("accuracy", outcomes, sys.stderr):
        return 1

    readings = {outcome.temp: outcome.reading.d for outcome in outcomes}
    errors = meas.reading_errors(coefficients, readings)
    if not generated:
        print("# master curve: placeholder include, not from make mastercurve")
    print(f"# corner {env.corner or 'unknown'}, trim at {meas.TRIM_TEMP:g} C")
    print("#   T (C)   D (cycles)   T_read (C)   error (C)   valid")
    d_trim = readings[meas.TRIM_TEMP]
    for outcome in outcomes:
        d = outcome.reading.d
        t_read = meas.trimmed_temp(coefficients, d, d_trim)
        print(f"#  {outcome.temp:6g}   {text(d):>10}   {text(t_read):>10}"
              f"   {text(errors[outcome.temp]):>9}   {outcome.reading.valid}")
        for conversion in outcome.reading.conversions:
            if not conversion.valid:
                print(f"#          conversion {conversion.index}: {conversion.reason}")

    times = [float((outcome.folder / "elapsed_s.txt").read_text())
             for outcome in outcomes + [wake] if not outcome.failure]
    print(f"# ngspice wall time a reading: {min(times):.0f} to {max(times):.0f} s, "
          f"{len(times)} readings, at most {whole.core_count()} ngspice at once")
    print(f"valid = {min(outcome.reading.valid for outcome in outcomes)}")
    print(f"error_c = {text(meas.worst_error(errors), 4)}")

    if wake.failure:
        whole.report_failures("accuracy: wake", [wake], sys.stderr)
        print(f"# started as pd falls: no reading ({wake.failure})")
        return 0
    wake_read = meas.trimmed_temp(coefficients, wake.reading.d, d_trim)
    print(f"# started as pd falls, {meas.TRIM_TEMP:g} C: D {text(wake.reading.d)}, "
          f"T_read {text(wake_read)}, valid {wake.reading.valid}")
    for conversion in wake.reading.conversions:
        if not conversion.valid:
            print(f"#          conversion {conversion.index}: {conversion.reason}")
    print(f"wake_valid = {wake.reading.valid}")
    print(f"wake_error_c = {text(abs(wake_read - meas.TRIM_TEMP), 4)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Trimmed reading error of one mismatch sample on transistors, beside the sensor model fed by block runs of the same draw (command bench)."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch  # noqa: E402
import model_blocks as blocks  # noqa: E402
import tsense_meas as meas  # noqa: E402
import whole  # noqa: E402

MASTER_CURVE = whole.ROOT / "benches" / "mastercurve.inc"
TRIM_FCLK = 4e6


def swap_means(reading):
    """(swap 0, swap 1) mean D of a transistor reading's conversions."""
    values = {0: [], 1: []}
    for conversion in reading.conversions:
        values[conversion.swap].append(conversion.d)
    if not values[0] or not values[1]:
        raise meas.MeasurementError("a swap state has no conversion")
    return tuple(sum(values[swap]) / len(values[swap]) for swap in (0, 1))


def conversion_lines(label, reading):
    lines = []
    for conversion in reading.conversions:
        state = "valid" if conversion.valid else f"lost: {conversion.reason}"
        lines.append(f"# {label} conversion {conversion.index}: swap {conversion.swap}, "
                     f"D {conversion.d:.3f}, {state}")
    return lines


def clock():
    value = os.environ.get("SIGNOFF_FCLK", "")
    try:
        fclk = float(value) if value else TRIM_FCLK
    except ValueError:
        raise whole.SimulationError(f"SIGNOFF_FCLK '{value}' is not a number") from None
    if not fclk > 0:
        raise whole.SimulationError(f"clock {fclk:g} Hz")
    return fclk


def main():
    try:
        env = whole.environment()
        temp = float(os.environ["SIGNOFF_TEMP"])
        fclk = clock()
        coefficients, _ = meas.read_master_curve(MASTER_CURVE)
    except (KeyError, ValueError, whole.SimulationError, meas.MeasurementError) as error:
        print(f"mismatch_crossing: {error}", file=sys.stderr)
        return 1

    # the whole circuit and the block runs side by side, one core slot each run
    points = [whole.Point("row", temp, fclk=fclk),
              whole.Point("trim", meas.TRIM_TEMP, fclk=TRIM_FCLK)]
    try:
        (env.folder / "blocks").mkdir(exist_ok=True)
        with ThreadPoolExecutor(max_workers=2) as pool:
            readings = pool.submit(whole.run_points, env, points)
            model = pool.submit(mismatch.model_swap_means, env.folder / "blocks", env.header,
                                env.netlist, temp, (env.vdd, env.vdig), env.corner,
                                fclk, TRIM_FCLK)
            outcomes = readings.result()
            split = model.result()
    except (blocks.BlockError, whole.SimulationError, meas.MeasurementError, OSError) as error:
        print(f"mismatch_crossing: {error}", file=sys.stderr)
        return 1
    if whole.report_failures("mismatch_crossing", outcomes, sys.stderr):
        return 1

    row, trim = (outcome.reading for outcome in outcomes)
    print(f"# corner {env.corner}, {temp:g} C, {fclk / 1e6:g} MHz, trim at "
          f"{meas.TRIM_TEMP:g} C and {TRIM_FCLK / 1e6:g} MHz")
    for label, reading in (("row", row), ("trim", trim)):
        print("\n".join(conversion_lines(label, reading)))
    print(f"valid = {min(row.valid, trim.valid)}")
    if math.isnan(row.d) or math.isnan(trim.d):
        print("mismatch_crossing: a conversion has no edge, so the reading has no D",
              file=sys.stderr)
        return 1

    error = meas.trimmed_temp(coefficients, row.d, trim.d) - temp
    model_error = mismatch.sample_error(coefficients, split["row"], split["trim"], temp)
    row_swaps = swap_means(row)
    print(f"# transistors: D {row_swaps[0]:.3f} (swap 0), {row_swaps[1]:.3f} (swap 1); "
          f"model: D {split['row'][0]:.3f}, {split['row'][1]:.3f}")
    print(f"swap_split_cycles = {(row_swaps[0] - row_swaps[1]) / 2:.4f}")
    print(f"model_swap_split_cycles = {(split['row'][0] - split['row'][1]) / 2:.4f}")
    print(f"error_c = {error:.4f}")
    print(f"model_error_c = {model_error:.4f}")
    print(f"model_gap_c = {model_error - error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

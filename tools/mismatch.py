#!/usr/bin/env python3
"""Trimmed reading error of one mismatch sample, from the sensor model fed by its block runs (command bench).

The front end, mirror and core of the sample convert in both swap states at
the row's temperature and at the trim temperature (tools/model_blocks.py);
their currents, capacitances, ramp starts and comparator delays set the
model's parameters, and the model's fast-mode reading at each temperature
gives D as the mean edge-time difference, as a transistor reading does.

With TSENSE_MM_ONLY set to a device group of tools/mismatch_groups.py, the
block runs read a copy of the netlist in which only that group draws mismatch.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch_groups as groups  # noqa: E402
import model_blocks as blocks  # noqa: E402
import tsense_meas as meas  # noqa: E402
import whole  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MASTER_CURVE = ROOT / "benches" / "mastercurve.inc"


def reading_d(d_swap0, d_swap1):
    """Fast-mode reading: conversions alternate swap 0, 1, 0, 1."""
    return (d_swap0 + d_swap1) / 2


def sample_error(coefficients, at_temp, at_trim, temp, trim_temp=meas.TRIM_TEMP):
    """Signed T_read - T at temp, trimmed at trim_temp with the same sample.
    at_temp and at_trim are the (swap 0, swap 1) conversion D of each."""
    d = reading_d(*at_temp)
    d_trim = reading_d(*at_trim)
    return meas.trimmed_temp(coefficients, d, d_trim, trim_temp) - temp


def swap_split(reading, fclk=blocks.FCLK):
    """(swap 0, swap 1) mean edge-time D of a fast model reading, whose
    conversions alternate swap 0, 1, 0, 1."""
    d = [(ct - pt) * fclk for pt, ct in reading.edges]
    if len(d) != meas.CONVERSIONS:
        raise blocks.BlockError(f"{len(d)} conversions in a fast reading")
    return ((d[0] + d[2]) / 2, (d[1] + d[3]) / 2)


def model_swap_means(folder, header, netlist, temp, rails, corner, fclk=blocks.FCLK,
                     trim_fclk=blocks.FCLK, params_out=None):
    """{"row": (swap 0, swap 1), "trim": (swap 0, swap 1)} mean D of the
    model's fast readings at temp (clock fclk) and at the trim temperature
    (clock trim_fclk), each fed by the block runs of this sample. The model
    parameters of each go into params_out when it is given."""
    if fclk == trim_fclk:
        runs = [(fclk, [("row", temp), ("trim", meas.TRIM_TEMP)])]
    else:
        runs = [(fclk, [("row", temp)]), (trim_fclk, [("trim", meas.TRIM_TEMP)])]
    split = {}
    for clock, temps in runs:
        text = blocks.run_chain(folder, header, netlist, temps, rails, whole.core_slot,
                                fclk=clock, corner=corner)
        labels = [label for label, _ in temps]
        values = blocks.parse_printed(text, labels)
        for label in labels:
            params, _ = blocks.model_parameters(values, label, blocks.Timing(clock))
            params["FREQ"] = clock
            if params_out is not None:
                params_out[label] = dict(params)
            vvp = blocks.compile_model(folder / f"model_{label}", params)
            reading = blocks.run_model(vvp, folder / f"model_{label}")[0]
            if not reading.valid:
                raise blocks.BlockError(f"{label}: the model reading is not valid")
            split[label] = swap_split(reading, clock)
    return split


def known_answers(folder, params, fclk=blocks.FCLK):
    """(PTAT, CTAT) known answers of the model's self-test reading in clock
    cycles: each sink's comparator edge after the measure phase opens, the
    mean of its two swap states."""
    vvp = blocks.compile_model(folder, dict(params, TEST=1))
    reading = blocks.run_model(vvp, folder, conversions=meas.TEST_CONVERSIONS)[0]
    if reading.valid != 1:
        raise blocks.BlockError("the model's self-test reading is not valid")
    edges = reading.edges
    if min(min(pair) for pair in edges[:4]) < 0:
        raise blocks.BlockError("a known-answer conversion without its edge")
    pt = (edges[0][0] + edges[1][0]) / 2 * fclk
    ct = (edges[2][1] + edges[3][1]) / 2 * fclk
    return pt, ct, reading.data


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        rails = (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDIG"]))
    except (KeyError, ValueError) as error:
        print(f"mismatch: environment: {error}", file=sys.stderr)
        return 1
    only = os.environ.get("TSENSE_MM_ONLY", "")
    try:
        # one device group alone draws mismatch
        if only:
            netlist, kept, total = groups.write_restricted(netlist, only, folder)
        coefficients, _ = meas.read_master_curve(MASTER_CURVE)
        params = {}
        split = model_swap_means(folder, header, netlist, temp, rails,
                                 os.environ.get("SIGNOFF_CORNER"), params_out=params)
        error = sample_error(coefficients, split["row"], split["trim"], temp)
        known_pt, known_ct, test_data = known_answers(folder / "model_test", params["row"])
    except (groups.GroupError, blocks.BlockError, meas.MeasurementError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    row = split["row"]
    if only:
        print(f"# mismatch only in {only}: {kept} of {total} kit devices draw ({netlist.name})")
    print(f"# {temp:g} C: model D = {row[0]:.3f} (swap 0), {row[1]:.3f} (swap 1)")
    print(f"swap_split_cycles = {(row[0] - row[1]) / 2:.4f}")
    print(f"error_c = {error:.4f}")
    print(f"# self-test data pins {test_data & 0xffff:#06x} (pass bit {test_data & 1})")
    print(f"ka_pt_cycles = {known_pt:.4f}")
    print(f"ka_ct_cycles = {known_ct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

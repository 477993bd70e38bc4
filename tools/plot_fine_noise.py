#!/usr/bin/env python3
"""Plot the fine-mode readings of the model bench's noise run as temperatures.

usage: plot_fine_noise.py OUT.png MODEL_LOG   (MODEL_LOG: fine_noise/model.log of the model bench)
"""

import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_blocks as blocks  # noqa: E402
import tsense_meas as meas  # noqa: E402

MASTER_CURVE = Path(__file__).resolve().parents[1] / "benches" / "mastercurve.inc"
FINE_CONVERSIONS = 64


def main(out, log):
    coefficients, _ = meas.read_master_curve(MASTER_CURVE)
    readings = blocks.parse_model_output(Path(log).read_text(), FINE_CONVERSIONS)
    temps = [meas.master_temp(coefficients, reading.data / FINE_CONVERSIONS)
             for reading in readings]
    mean = statistics.mean(temps)
    sigma = statistics.stdev(temps)

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(range(1, len(temps) + 1), [temp - mean for temp in temps], "o", markersize=4)
    for level in (-3 * sigma, 3 * sigma):
        axes.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("fine reading")
    axes.set_ylabel("reading - mean (C)")
    axes.set_title(f"fine mode at 70 C, model with 5.2% clock jitter: 3 sigma {3 * sigma:.3f} C",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"{len(temps)} readings, mean {mean:.3f} C, 3 sigma {3 * sigma:.3f} C")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))

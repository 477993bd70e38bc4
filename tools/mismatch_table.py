#!/usr/bin/env python3
"""Per-sample table of the mismatch_reading bench's runs (make mismatch-crossing)."""

import math
import re
import statistics
import sys
from pathlib import Path

BENCH = "mismatch_reading"
FIGURES = ("error_c", "model_error_c", "model_gap_c", "valid", "swap_split_cycles")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"_sample_(\d+)$")


class TableError(Exception):
    pass


def read_sample(folder):
    """The figures of one sample's command.log, or None when the run printed none
    of them (a failed sample); a log that holds only some of them is an error."""
    log = folder / "command.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise TableError(f"{log}: cannot read ({error.strerror})") from error
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in FIGURES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{log}: unread value '{line.strip()}'") from None
    if not found or set(found) == {"valid"}:
        return None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise TableError(f"{log}: missing {', '.join(missing)}")
    return found


def samples(run):
    """[(sample number, figures or None)] of a signoff sim --out folder, by number."""
    bench = Path(run) / "spec" / BENCH
    folders = [path for path in bench.glob("*") if path.is_dir() and SAMPLE.search(path.name)]
    if not folders:
        raise TableError(f"{bench}: no sample folders")
    rows = [(int(SAMPLE.search(path.name).group(1)), read_sample(path)) for path in folders]
    return sorted(rows, key=lambda row: row[0])


def summary(rows):
    """Sigma, mean and worst of the transistor and model errors, the largest
    gap between them and the samples that lost a conversion or failed."""
    done = [figures for _, figures in rows if figures is not None]
    if len(done) < 2:
        raise TableError(f"{len(done)} samples with figures, a sigma needs two")
    errors = [figures["error_c"] for figures in done]
    models = [figures["model_error_c"] for figures in done]
    gaps = [figures["model_gap_c"] for figures in done]
    return {
        "samples": len(done),
        "sigma_c": statistics.stdev(errors),
        "mean_c": statistics.mean(errors),
        "worst_c": max(errors, key=abs),
        "model_sigma_c": statistics.stdev(models),
        "model_mean_c": statistics.mean(models),
        "gap_worst_c": max(gaps, key=abs),
        "lost": [number for number, figures in rows
                 if figures is not None and figures["valid"] < 4],
        "failed": [number for number, figures in rows if figures is None],
    }


def table(run):
    rows = samples(run)
    lines = [f"{run}", "| sample | error (C) | model (C) | model - transistors (C) "
             "| valid | swap split (cycles) |", "|---|---|---|---|---|---|"]
    for number, figures in rows:
        if figures is None:
            lines.append(f"| {number} | failed | | | | |")
            continue
        lines.append(f"| {number} | {figures['error_c']:+.3f} | {figures['model_error_c']:+.3f} "
                     f"| {figures['model_gap_c']:+.3f} | {figures['valid']:g} "
                     f"| {figures['swap_split_cycles']:+.2f} |")
    result = summary(rows)
    lines.append(
        f"{result['samples']} samples: sigma {result['sigma_c']:.3f} C, mean "
        f"{result['mean_c']:+.3f} C, worst {result['worst_c']:+.3f} C; model sigma "
        f"{result['model_sigma_c']:.3f} C, mean {result['model_mean_c']:+.3f} C; largest "
        f"model - transistors {result['gap_worst_c']:+.3f} C; samples with a lost "
        f"conversion {result['lost'] or 'none'}; failed samples {result['failed'] or 'none'}")
    return "\n".join(lines), result


def main(runs):
    if not runs:
        print("usage: mismatch_table.py RUN_FOLDER ...", file=sys.stderr)
        return 2
    status = 0
    for run in runs:
        try:
            text, result = table(run)
        except TableError as error:
            print(f"mismatch_table: {error}", file=sys.stderr)
            return 1
        print(text)
        if result["failed"] or not all(math.isfinite(result[key]) for key in
                                       ("sigma_c", "mean_c", "worst_c")):
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

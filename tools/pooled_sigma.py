#!/usr/bin/env python3
"""Pooled sigma of the mismatch row over several seed sets, from signoff sim's values.csv files."""

import csv
import math
import re
import sys
from collections import defaultdict

ROW = "mismatch_spread"
WHERE = re.compile(r"temp=([-+0-9.eE]+), sigma of (\d+) samples")


class PoolError(Exception):
    pass


def read_sets(paths):
    """{temperature: [(sigma, samples), ...]}, one entry a file for each temperature."""
    sets = defaultdict(list)
    for path in paths:
        with open(path, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row.get("row") == ROW]
        if not rows:
            raise PoolError(f"{path}: no {ROW} row")
        for row in rows:
            match = WHERE.search(row.get("where", ""))
            if not match:
                raise PoolError(f"{path}: cannot read '{row.get('where')}'")
            try:
                sigma = float(row["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise PoolError(f"{path}: value: {error}") from error
            if not math.isfinite(sigma) or sigma < 0:
                raise PoolError(f"{path}: sigma {sigma}")
            sets[float(match.group(1))].append((sigma, int(match.group(2))))
    return sets


def pooled(entries):
    """Pooled standard deviation of sets of equal or unequal size."""
    if any(samples < 2 for _, samples in entries):
        raise PoolError("a set has fewer than 2 samples")
    variance = sum((samples - 1) * sigma ** 2 for sigma, samples in entries)
    return math.sqrt(variance / sum(samples - 1 for _, samples in entries))


def main(paths):
    if not paths:
        print("usage: pooled_sigma.py VALUES.csv ...", file=sys.stderr)
        return 2
    try:
        sets = read_sets(paths)
        counts = {temp: len(entries) for temp, entries in sets.items()}
        if set(counts.values()) != {len(paths)}:
            raise PoolError(f"sets per temperature {counts}, expected {len(paths)} each")
        for temp in sorted(sets):
            entries = sets[temp]
            sigmas = ", ".join(f"{sigma:.3f}" for sigma, _ in entries)
            total = sum(samples for _, samples in entries)
            print(f"{temp:g} C: sigma {sigmas} C; pooled {pooled(entries):.3f} C "
                  f"over {total} samples")
    except (OSError, PoolError) as error:
        print(f"pooled_sigma: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

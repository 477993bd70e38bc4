#!/usr/bin/env python3
"""Pooled sigma of the mismatch row over several seed sets, from signoff sim's values.csv files.

A run with one device group alone carrying mismatch (TSENSE_MM_ONLY) is given
as GROUP=VALUES.csv, and the groups are then pooled and set beside the full runs.
"""

import csv
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch_groups  # noqa: E402

ROW = "mismatch_spread"
WHERE = re.compile(r"temp=([-+0-9.eE]+), sigma of (\d+) samples")
GROUP_RUN = re.compile(r"^(\w+)=(.+)$")
SPLIT_HEADER = ("Split by device group, each group alone carrying mismatch over the same "
                "seed sets. The split is statistical, not paired: mm_ok=0 also skips the "
                "other devices' random draws, so a group's devices draw other values than "
                "in the full samples.")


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


def read_runs(paths):
    """read_sets of paths, with one set a file at every temperature."""
    sets = read_sets(paths)
    counts = {temp: len(entries) for temp, entries in sets.items()}
    if set(counts.values()) != {len(paths)}:
        raise PoolError(f"sets per temperature {counts}, expected {len(paths)} each")
    return sets


def sort_arguments(arguments):
    """Full-run paths and {group: paths} of the GROUP=VALUES.csv arguments."""
    paths, group_paths = [], defaultdict(list)
    for argument in arguments:
        if "=" not in argument:
            paths.append(argument)
            continue
        match = GROUP_RUN.match(argument)
        if not match:
            raise PoolError(f"cannot read the group run '{argument}'")
        group_paths[match.group(1)].append(match.group(2))
    return paths, dict(group_paths)


def group_split(groups):
    """{temperature: ([(group, sigma, share of the variance sum), ...], rss)}
    from {group: {temperature: pooled sigma}}."""
    temps = {temp for sigmas in groups.values() for temp in sigmas}
    split = {}
    for temp in temps:
        if any(temp not in sigmas for sigmas in groups.values()):
            raise PoolError(f"{temp:g} C is not in every group")
        variance = sum(sigmas[temp] ** 2 for sigmas in groups.values())
        if variance <= 0:
            raise PoolError(f"{temp:g} C: the groups' variances sum to zero")
        lines = [(group, sigmas[temp], sigmas[temp] ** 2 / variance)
                 for group, sigmas in groups.items()]
        split[temp] = (lines, math.sqrt(variance))
    return split


def main(arguments, known_groups=mismatch_groups.GROUPS):
    try:
        paths, group_paths = sort_arguments(arguments)
    except PoolError as error:
        print(f"pooled_sigma: {error}", file=sys.stderr)
        return 2
    if not paths:
        print("usage: pooled_sigma.py VALUES.csv ... [GROUP=VALUES.csv ...]", file=sys.stderr)
        return 2
    try:
        sets = read_runs(paths)
        full = {}
        for temp in sorted(sets):
            entries = sets[temp]
            full[temp] = pooled(entries)
            sigmas = ", ".join(f"{sigma:.3f}" for sigma, _ in entries)
            total = sum(samples for _, samples in entries)
            print(f"{temp:g} C: sigma {sigmas} C; pooled {full[temp]:.3f} C "
                  f"over {total} samples")
        if not group_paths:
            return 0

        # the groups, which must be exactly the known ones
        unknown = sorted(set(group_paths) - set(known_groups))
        if unknown:
            raise PoolError(f"unknown groups {', '.join(unknown)}")
        missing = [group for group in known_groups if group not in group_paths]
        if missing:
            raise PoolError(f"no runs of {', '.join(missing)}")
        groups = {}
        for group in known_groups:
            group_sets = read_runs(group_paths[group])
            # the split may run at fewer temperatures than the full sets
            if not set(group_sets) <= set(full):
                raise PoolError(f"{group}: temperatures {sorted(group_sets)}, "
                                f"expected some of {sorted(full)}")
            groups[group] = {temp: pooled(entries) for temp, entries in group_sets.items()}
        split = group_split(groups)
        print(SPLIT_HEADER)
        for temp in sorted(split):
            lines, rss = split[temp]
            for group, sigma, share in lines:
                print(f"{temp:g} C  {group:14s} pooled {sigma:.3f} C  {100 * share:5.1f} %")
            print(f"{temp:g} C  root-sum-square of the groups {rss:.3f} C, "
                  f"full {full[temp]:.3f} C")
    except (OSError, PoolError) as error:
        print(f"pooled_sigma: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

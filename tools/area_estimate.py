#!/usr/bin/env python3
"""Area estimate of the undrawn blocks from their schematic netlists.

Each device gets a footprint from its drawn size, and the sum is scaled for
wiring and spacing. The footprints are rough, so the figure is an estimate:
    MOS       (W + 1 um) x (L + 1 um)
    rppd      L x (w + 0.6 um), a serpentine at that pitch
    npn13G2   30 um2 a device, with its contacts and spacing
    cap_cmim  w x l
usage: area_estimate.py NETLIST...
"""

import re
import sys
from pathlib import Path

ROUTING = 1.5
NPN_UM2 = 30.0
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
VALUE = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([munp]?)$", re.IGNORECASE)
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rppd",
          "npn13G2", "cap_cmim")


class AreaError(Exception):
    pass


def value(text):
    match = VALUE.match(text)
    if not match:
        raise AreaError(f"unreadable value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def device_area_um2(line):
    """Footprint of one instance line in um2, or None when it is no kit device."""
    words = line.split()
    model = next((word for word in words if word in MODELS), None)
    if model is None:
        return None
    params = dict(word.split("=", 1) for word in words if "=" in word)
    count = int(value(params.get("m", "1")))
    if model == "npn13G2":
        return count * NPN_UM2 * value(params.get("Nx", "1"))
    try:
        width = value(params["w"]) * 1e6
        length = value(params["l"]) * 1e6
    except KeyError as error:
        raise AreaError(f"no {error.args[0]} on: {line.strip()}") from error
    if model == "rppd":
        return count * length * (width + 0.6)
    if model == "cap_cmim":
        return count * width * length
    return count * (width + 1.0) * (length + 1.0)


def netlist_area_um2(text):
    """Estimated area of every kit device in a netlist, with routing."""
    total = 0.0
    for line in text.splitlines():
        if not line[:1].lower() == "x":
            continue
        area = device_area_um2(line)
        if area is not None:
            total += area
    if total == 0.0:
        raise AreaError("no kit device found")
    return total * ROUTING


def main(paths):
    if not paths:
        print("usage: area_estimate.py NETLIST...", file=sys.stderr)
        return 2
    total = 0.0
    try:
        for path in paths:
            area = netlist_area_um2(Path(path).read_text())
            total += area
            print(f"{Path(path).stem}: {area:.0f} um2")
    except (OSError, AreaError) as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        return 1
    print(f"total: {total:.0f} um2 (estimate, {ROUTING:g} x device footprints)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Trimmed reading error of one mismatch sample from block DC runs (command bench).

For the sample, the front end and mirror give the sink currents and the two
comparators give their trip points, at the row's temperature and at the trim
temperature, in one ngspice run so that both share one mismatch draw. The
reading equation then gives D for a fast-mode reading (two conversions in each
swap state) and the error is the signed T_read - T after the trim at 37 C.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tsense_meas as meas  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MASTER_CURVE = ROOT / "benches" / "mastercurve.inc"
REFERENCE_CYCLES = 128
C_UNIT_RAMP = 4e-12
FCLK = 4e6
# the comparators are swept where V_REF sits at 4 MHz, wide enough for a
# 6-sigma input offset
VREF_DROP = 0.4
SWEEP_SPAN = 0.12
SWEEP_STEP = 50e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(" + NUMBER + r")\s*$")
NAMES = ("i_pt", "i_ct", "i_ref", "trip_pt_swap0", "trip_ct_swap0", "trip_pt_swap1",
         "trip_ct_swap1")


@dataclass(frozen=True)
class Blocks:
    """Sink currents (A) and comparator trip points (V above V_REF) at one temperature."""
    i_pt: float
    i_ct: float
    i_ref: float
    trip_pt: tuple
    trip_ct: tuple


def conversion_d(blocks, swap, fclk=FCLK, c_unit=C_UNIT_RAMP, cycles=REFERENCE_CYCLES):
    """(t_ct - t_pt) f for one conversion. A ramp falls from VDDA by
    cycles I_ref / (f 2C) to V_REF; a comparator that trips v above V_REF
    fires v C / I earlier."""
    if min(blocks.i_pt, blocks.i_ct, blocks.i_ref) <= 0:
        raise meas.MeasurementError("a sink current is not positive")
    t_pt = cycles / 2 * blocks.i_ref / blocks.i_pt - blocks.trip_pt[swap] * c_unit * fclk / blocks.i_pt
    t_ct = cycles / 2 * blocks.i_ref / blocks.i_ct - blocks.trip_ct[swap] * c_unit * fclk / blocks.i_ct
    return t_ct - t_pt


def reading_d(blocks, **options):
    """Fast-mode reading: conversions alternate swap 0, 1, 0, 1."""
    return sum(conversion_d(blocks, conversion % 2, **options)
               for conversion in range(meas.CONVERSIONS)) / meas.CONVERSIONS


def sample_error(coefficients, at_temp, at_trim, temp, trim_temp=meas.TRIM_TEMP):
    """Signed T_read - T at temp, trimmed at trim_temp with the same sample."""
    d = reading_d(at_temp)
    d_trim = reading_d(at_trim)
    return meas.trimmed_temp(coefficients, d, d_trim, trim_temp) - temp


def parse_values(text, labels):
    """Printed 'name_label = value' lines for every name and label; each exactly once."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        if name in found:
            raise meas.MeasurementError(f"{name} printed twice")
        found[name] = value
    wanted = [f"{name}_{label}" for label in labels for name in NAMES]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise meas.MeasurementError(f"not printed: {', '.join(missing)}")
    if any(not math.isfinite(found[name]) for name in wanted):
        raise meas.MeasurementError("a printed value is not finite")
    blocks = {}
    for label in labels:
        value = {name: found[f"{name}_{label}"] for name in NAMES}
        blocks[label] = Blocks(value["i_pt"], value["i_ct"], value["i_ref"],
                               (value["trip_pt_swap0"], value["trip_pt_swap1"]),
                               (value["trip_ct_swap0"], value["trip_ct_swap1"]))
    return blocks


def blocks_deck(header, netlist, temps):
    """Front end and mirror at each temperature, sinks steered to their own
    capacitors. I_ref is taken as I_pt + I_ct: the mirror's DC bench puts the
    steering error below 0.003%, and a second operating point in the reference
    state can land the self-biased front end in its zero-current state."""
    steps = "\n".join(f"""
* blocks at {temp:g} C
option temp={temp:g}
op
let i_pt_{label} = abs(i(Vsnk_pt))
let i_ct_{label} = abs(i(Vsnk_ct))
let i_ref_{label} = i_pt_{label} + i_ct_{label}
print i_pt_{label} i_ct_{label} i_ref_{label}""" for label, temp in temps)
    return f"""* tsense front end and mirror: one mismatch sample
.include {header}
.include {netlist}

Vdda vdda 0 {{vdd}}
Xfe vdda 0 ipt ict icmp1 icmp2 tsense_fe
Xmirror vdda 0 ipt ict snk_pt snk_ct snk_ref 0 vdda tsense_mirror

* comparator bias loads
Xbias1 icmp1 icmp1 0 0 sg13_hv_nmos w=2u l=4u
Xbias2 icmp2 icmp2 0 0 sg13_hv_nmos w=2u l=4u

* ramp nodes held where V_REF sits, through ammeters
Vsnk_pt hold snk_pt 0
Vsnk_ct hold snk_ct 0
Vsnk_ref hold snk_ref 0
Vhold hold 0 {{vdd - {VREF_DROP}}}

.control
set num_threads=1
{steps}
.endc
.end
"""


def comparators_deck(header, netlist, temps):
    """Both comparators' trip points, each swap state, at each temperature,
    biased by their nominal 100 nA from the bench."""
    steps = []
    for label, temp in temps:
        sweeps = [f"""
* comparators at {temp:g} C
option temp={temp:g}"""]
        for swap, (swap_level, swapb_level) in enumerate((("0", "$vdd_v"), ("$vdd_v", "0"))):
            sweeps.append(f"""alter Vswap dc = {swap_level}
alter Vswapb dc = {swapb_level}""")
            for channel in ("pt", "ct"):
                name = f"trip_{channel}_swap{swap}_{label}"
                sweeps.append(f"""dc V{channel} $top_v $bottom_v -{SWEEP_STEP:g}
meas dc v{name} when v(out_{channel})=$half_v cross=1
let {name} = v{name} - $vref_v
print {name}""")
        steps.append("\n".join(sweeps))
    body = "\n".join(steps)
    return f"""* tsense comparators: one mismatch sample
.include {header}
.include {netlist}
.option itl1=1000 itl2=1000

Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdig}}
Ibias1 vdda icmp1 100n
Ibias2 vdda icmp2 100n
Cbias1 icmp1 0 0.2p
Cbias2 icmp2 0 0.2p

* inputs driven, reset released
Xcore vdda vddd 0 vpt vct vref vdda swap swapb icmp1 icmp2 out_pt out_ct tsense_core
Xload_pt cmp_pt out_pt vddd 0 sg13g2_buf_1
Xload_ct cmp_ct out_ct vddd 0 sg13g2_buf_1
Vref vref 0 {{vdd - {VREF_DROP}}}
Vpt vpt 0 {{vdd - {VREF_DROP}}}
Vct vct 0 {{vdd - {VREF_DROP}}}
Vswap swap 0 0
Vswapb swapb 0 {{vdd}}

.control
set num_threads=1
op
let vdd_now = v(vdda)
let vref_now = v(vref)
let half_vdig = v(vddd) / 2
let sweep_top = vref_now + {SWEEP_SPAN / 2:g}
let sweep_bottom = vref_now - {SWEEP_SPAN / 2:g}
set vdd_v = $&vdd_now
set vref_v = $&vref_now
set half_v = $&half_vdig
set top_v = $&sweep_top
set bottom_v = $&sweep_bottom
{body}
.endc
.end
"""


def simulate(folder, name, text):
    """Run one deck in folder; its output, or an error for a failed run."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise meas.MeasurementError(f"{name}: ngspice exited with {result.returncode}")
    # gmin stepping reports "failed" on its way to a solution, so only
    # errors and failed measures count
    if re.search(r"^\s*error\b|^\s*meas\b.*\bfailed", output, re.IGNORECASE | re.MULTILINE):
        raise meas.MeasurementError(f"{name}: ngspice reported an error or a failed measure")
    return result.stdout


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"mismatch: environment: {error}", file=sys.stderr)
        return 1
    try:
        coefficients, _ = meas.read_master_curve(MASTER_CURVE)
        temps = [("row", temp), ("trim", meas.TRIM_TEMP)]
        header, netlist = header.resolve(), netlist.resolve()
        text = simulate(folder, "blocks", blocks_deck(header, netlist, temps))
        text += simulate(folder, "comparators", comparators_deck(header, netlist, temps))
        blocks = parse_values(text, ("row", "trim"))
        error = sample_error(coefficients, blocks["row"], blocks["trim"], temp)
    except (meas.MeasurementError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    row = blocks["row"]
    print(f"# {temp:g} C: x = {row.i_ct / row.i_pt:.5f}, I_ref/(I_pt + I_ct) = "
          f"{row.i_ref / (row.i_pt + row.i_ct):.5f}, D = {reading_d(row):.3f}")
    print(f"offset_pt_mv = {1e3 * (row.trip_pt[0] - row.trip_pt[1]) / 2:.4f}")
    print(f"offset_ct_mv = {1e3 * (row.trip_ct[0] - row.trip_ct[1]) / 2:.4f}")
    print(f"error_c = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

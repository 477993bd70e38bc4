#!/usr/bin/env python3
"""Trimmed reading error of one mismatch sample from a transient of the analog chain (command bench).

The front end, mirror and core of one sample convert twice (swap low, then
high) at the row's temperature and again at the trim temperature, in one
ngspice run so that every conversion shares the sample's mismatch draw. The
bench drives the steering and reset controls at VDDA levels in place of the
controller, so each D is the comparator edge-time difference in clock periods
and carries the current ratio, the capacitor ratio and both comparators'
dynamic delays. A fast-mode reading is two conversions in each swap state, so
its D is the mean of the two.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tsense_meas as meas  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MASTER_CURVE = ROOT / "benches" / "mastercurve.inc"
FCLK = 4e6
RESET_CYCLES = 16
REFERENCE_CYCLES = 128
# the slower ramp takes up to about 180 cycles at the corners
MEASURE_CYCLES = 240

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(" + NUMBER + r")\s*$")
NAMES = ("d_swap0", "d_swap1", "i_pt", "i_ct")


def reading_d(d_swap0, d_swap1):
    """Fast-mode reading: conversions alternate swap 0, 1, 0, 1."""
    return (d_swap0 + d_swap1) / 2


def sample_error(coefficients, at_temp, at_trim, temp, trim_temp=meas.TRIM_TEMP):
    """Signed T_read - T at temp, trimmed at trim_temp with the same sample.
    at_temp and at_trim are the (swap 0, swap 1) conversion D of each."""
    d = reading_d(*at_temp)
    d_trim = reading_d(*at_trim)
    return meas.trimmed_temp(coefficients, d, d_trim, trim_temp) - temp


def parse_values(text, labels):
    """Printed 'name_label = value' lines for every name and label, each
    exactly once; the (swap 0, swap 1) D and the sink currents of each label."""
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
    values = {}
    for label in labels:
        if min(found[f"i_pt_{label}"], found[f"i_ct_{label}"]) <= 0:
            raise meas.MeasurementError(f"{label}: a sink current is not positive")
        values[label] = {name: found[f"{name}_{label}"] for name in NAMES}
    return values


def chain_deck(header, netlist, temps, fclk=FCLK):
    """Front end, mirror and core with bench controls, two conversions at each temperature."""
    period = 1 / fclk
    t_ref = RESET_CYCLES * period
    t_meas = t_ref + REFERENCE_CYCLES * period
    t_stop = t_meas + MEASURE_CYCLES * period
    steps = []
    for label, temp in temps:
        steps.append(f"""
* {temp:g} C
option temp={temp:g}""")
        for swap in (0, 1):
            edge = "rise" if swap == 0 else "fall"
            name = f"{label}_{swap}"
            steps.append(f"""alter Vswap dc = {'$vdd_v' if swap else '0'}
alter Vswapb dc = {'0' if swap else '$vdd_v'}
tran 10n {t_stop:g} 0 20n
meas tran i_pt_{name} avg i(Vsnk_pt) from={t_meas + 20 * period:g} to={t_meas + 40 * period:g}
meas tran i_ct_{name} avg i(Vsnk_ct) from={t_meas + 20 * period:g} to={t_meas + 40 * period:g}
meas tran cross_pt_{name} when v(vpt)=v(vref) td={t_meas:g}
meas tran cross_ct_{name} when v(vct)=v(vref) td={t_meas:g}
meas tran edge_pt_{name} when v(out_pt)=$half_v td={t_meas:g} {edge}=1
meas tran edge_ct_{name} when v(out_ct)=$half_v td={t_meas:g} {edge}=1
let d_swap{swap}_{label} = (edge_ct_{name} - edge_pt_{name}) * {fclk:g}
let delay_pt_swap{swap}_{label} = (edge_pt_{name} - cross_pt_{name}) * 1e9
let delay_ct_swap{swap}_{label} = (edge_ct_{name} - cross_ct_{name}) * 1e9
print d_swap{swap}_{label} delay_pt_swap{swap}_{label} delay_ct_swap{swap}_{label}""")
            if swap == 0:
                steps.append(f"""let i_pt_{label} = i_pt_{name}
let i_ct_{label} = i_ct_{name}
print i_pt_{label} i_ct_{label}""")
    body = "\n".join(steps)
    edge = 2e-9
    return f"""* tsense analog chain: one mismatch sample, two conversions a temperature
.include {header}
.include {netlist}
.option itl1=1000 itl2=1000

Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdig}}

Xfe vdda 0 ipt ict icmp1 icmp2 tsense_fe
Xmirror vdda 0 ipt ict snk_pt snk_ct vref ref meas tsense_mirror
Xcore vdda vddd 0 vpt vct vref rstb swap swapb icmp1 icmp2 out_pt out_ct tsense_core
Xload_pt cmp_pt out_pt vddd 0 sg13g2_buf_1
Xload_ct cmp_ct out_ct vddd 0 sg13g2_buf_1

* ramp currents read on their way to the capacitors
Vsnk_pt vpt snk_pt 0
Vsnk_ct vct snk_ct 0

* controls at VDDA levels through 1 kohm, as the level shifters give them
Vrstb rstb_src 0 pwl(0 0 {t_ref:g} 0 {t_ref + edge:g} {{vdd}})
Rrstb rstb_src rstb 1k
Vref ref_src 0 pwl(0 0 {t_ref:g} 0 {t_ref + edge:g} {{vdd}} {t_meas:g} {{vdd}} {t_meas + edge:g} 0)
Rref ref_src ref 1k
Vmeas meas_src 0 pwl(0 0 {t_meas:g} 0 {t_meas + edge:g} {{vdd}})
Rmeas meas_src meas 1k
Vswap swap_src 0 dc 0
Rswap swap_src swap 1k
Vswapb swapb_src 0 dc {{vdd}}
Rswapb swapb_src swapb 1k

.control
set num_threads=1
save v(vdda) v(vddd) v(vpt) v(vct) v(vref) v(out_pt) v(out_ct) i(Vsnk_pt) i(Vsnk_ct)
op
let vdd_now = v(vdda)
let half_vdig = v(vddd) / 2
set vdd_v = $&vdd_now
set half_v = $&half_vdig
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
    # errors, failed measures and aborted runs count
    if re.search(r"^\s*error\b|^\s*meas\b.*\bfailed|timestep too small|simulation\(s\) aborted",
                 output, re.IGNORECASE | re.MULTILINE):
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
        text = simulate(folder, "chain", chain_deck(header.resolve(), netlist.resolve(), temps))
        values = parse_values(text, ("row", "trim"))
        at_temp = (values["row"]["d_swap0"], values["row"]["d_swap1"])
        at_trim = (values["trim"]["d_swap0"], values["trim"]["d_swap1"])
        error = sample_error(coefficients, at_temp, at_trim, temp)
    except (meas.MeasurementError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    row = values["row"]
    print(f"# {temp:g} C: x = {row['i_ct'] / row['i_pt']:.5f}, "
          f"D = {row['d_swap0']:.3f} (swap 0), {row['d_swap1']:.3f} (swap 1)")
    print(f"swap_split_cycles = {(row['d_swap0'] - row['d_swap1']) / 2:.4f}")
    print(f"error_c = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

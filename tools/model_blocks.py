"""Block runs that give the sensor model its parameters, and the model runs themselves.

The front end, mirror and core of one sample run with bench controls that
reach them through the control buffers and level shifters, as the
controller's do, one ngspice process a temperature: two conversions back to
back, swap low then high, as the controller runs them, after one operating
point. Keeping the blocks in one process keeps one mismatch draw for every
device, and keeping the whole circuit's instance order makes it the draw of a
whole-circuit reading of the same seed. From each conversion we take the sink
currents, the effective node capacitances, the start of each ramp and each
comparator's delay, which is what rtl/tsense_model.sv needs.
"""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = (ROOT / "rtl" / "tsense_model.sv", ROOT / "rtl" / "tsense_ctrl.sv",
                 ROOT / "benches" / "model_tb.sv")
FCLK = 4e6
RESET_CYCLES = 16
REFERENCE_CYCLES = 128
# the slower ramp crosses within about 150 cycles at the corners
MEASURE_CYCLES = 200
# windows for slopes and currents, in cycles from the start of a phase
REFERENCE_WINDOW = (16, 112)
MEASURE_WINDOW = (12, 60)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(" + NUMBER + r")\s*$")
# per conversion, printed as NAME_LABEL_SWAP
MEASURED = ("rail", "i_pt", "i_ct", "i_ref", "ref_slope", "ref_mid", "held",
            "pt_slope", "pt_mid", "ct_slope", "ct_mid", "cross_pt", "cross_ct",
            "edge_pt", "edge_ct")
# same in both swap states within these fractions, or the run is suspect
SWAP_AGREEMENT = {"i_pt": 1e-3, "i_ct": 1e-3, "i_ref": 1e-3, "held": 1e-3}


class BlockError(Exception):
    pass


@dataclass(frozen=True)
class Timing:
    """Bench control times of one conversion, in seconds from its start."""
    fclk: float = FCLK

    @property
    def period(self):
        return 1 / self.fclk

    @property
    def reference(self):
        return RESET_CYCLES * self.period

    @property
    def measure(self):
        return (RESET_CYCLES + REFERENCE_CYCLES) * self.period

    @property
    def stop(self):
        return self.measure + MEASURE_CYCLES * self.period

    def reference_window(self):
        return tuple(self.reference + cycles * self.period for cycles in REFERENCE_WINDOW)

    def measure_window(self):
        return tuple(self.measure + cycles * self.period for cycles in MEASURE_WINDOW)


# deck

NODESET_TEMP = 37.0


def nodeset_path(corner):
    """The committed .nodeset include of a corner (make chain-nodeset), or
    None for a corner that has none."""
    if not corner:
        return None
    path = ROOT / "benches" / f"chain_nodeset_{corner}.inc"
    return path if path.is_file() else None


def chain_circuit(header, netlist, rst="dc {vdig}", ref="dc 0", meas="dc 0",
                  swap="dc 0", nodeset=None):
    """Front end, mirror and core with their loads, level shifters and
    control buffers, driven by bench controls at VDDD levels, given as the
    sources' waveforms; the defaults hold the reset state of a conversion
    with swap low. nodeset, when not None, is the include whose voltages the
    operating point starts from."""
    start = "" if nodeset is None else f"""
* From zero volts the operating point with the rails at full value takes gmin
* stepping, 4 s of a 7 s run; from the corner's operating point at 37 C
* without mismatch (make chain-nodeset) it took 20 to 150 Newton iterations
* in the runs tried. A node that the include names and the netlist lacks is
* ignored with a warning.
.include {nodeset}
"""
    return f"""* tsense analog chain with bench controls: the sensor model's block runs
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'tsense_analog.spice'}
.option itl1=1000 itl2=1000
{start}
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdig}}

* Every kit device below comes in the order of the whole circuit
* (spice/tsense.spice, then tsense_analog), because ngspice draws mismatch
* instance by instance: a sample of a seed then carries the very values that
* a whole-circuit reading of that seed draws.
Xbuf_rst rst_d rst_src vddd 0 sg13g2_buf_1
Xbuf_ref_pt ref_d ref_src vddd 0 sg13g2_buf_1
Xbuf_ref_ct ref_ct_d ref_src vddd 0 sg13g2_buf_1
Xbuf_meas meas_d meas_src vddd 0 sg13g2_buf_1
Xbuf_swap swap_d swap_src vddd 0 sg13g2_buf_1
Xbuf_pd pd_d 0 vddd 0 sg13g2_buf_1

Xlv_rst vdda vddd 0 rst_d rst_a rstb tsense_lvlup
Xlv_ref_pt vdda vddd 0 ref_d ref_pt_a ref_pt_b tsense_lvlup
Xlv_ref_ct vdda vddd 0 ref_ct_d ref_ct_a ref_ct_b tsense_lvlup
Xlv_meas vdda vddd 0 meas_d meas_a meas_b tsense_lvlup
Xlv_swap vdda vddd 0 swap_d swap swapb tsense_lvlup
Xlv_pd vdda vddd 0 pd_d pd_a pd_b tsense_lvlup
Xfe vdda 0 pd_a pd_b ipt ict icmp1 icmp2 tsense_fe
Xmirror vdda 0 ipt ict snk_pt snk_ct snk_ref ref_pt_a ref_ct_a meas_a tsense_mirror
Xcore vdda vddd 0 vpt vct vref rstb swap swapb pd_b icmp1 icmp2 out_pt out_ct tsense_core
Xloads 0 ipt ict icmp1 icmp2 vpt vct vref rstb ref_pt_a ref_ct_a meas_a swap swapb
+ pd_a pd_b out_pt out_ct tsense_analog_loads

Xload_pt cmp_pt out_pt vddd 0 sg13g2_buf_1
Xload_ct cmp_ct out_ct vddd 0 sg13g2_buf_1

* sink currents read on their way to the capacitors
Vsnk_pt vpt snk_pt 0
Vsnk_ct vct snk_ct 0
Vsnk_ref vref snk_ref 0

* controls as the controller's output bridges give them
Vrst rst_src 0 {rst}
Vref ref_src 0 {ref}
Vmeas meas_src 0 {meas}
Vswap swap_src 0 {swap}
"""


def control_pwl(schedule, period, high, edge):
    """PWL points of a bench control that is high over the (from, to) windows
    of schedule, one window a conversion of length period; edges of edge s."""
    points = []
    for index, windows in enumerate(schedule):
        for start, stop in windows:
            rise, fall = index * period + start, index * period + stop
            if rise == 0:
                points += [(0.0, high)]
            else:
                points += [(rise, "0"), (rise + edge, high)]
            points += [(fall, high), (fall + edge, "0")]
    if not points or points[0][0] > 0:
        points.insert(0, (0.0, "0"))
    kept = []
    for time, level in points:
        if kept and time <= kept[-1][0]:
            raise ValueError(f"control windows overlap at {time:g} s")
        kept.append((time, level))
    if len(kept) == 1:
        return f"dc {kept[0][1]}"
    return "pwl(" + " ".join(f"{time:.10g} {level}" for time, level in kept) + ")"


def chain_deck(header, netlist, temps, rails, fclk=FCLK, swaps=(0, 1), corner=None):
    """Front end, mirror and core with bench controls: at each (label,
    temperature) one transient of conversions back to back, one in each swap
    state of swaps, as the controller runs them. rails is (VDDA, VDDD) of the
    corner, which the header also sets; the operating point starts from the
    corner's nodeset include where it has one. Times are printed from the
    start of their own conversion."""
    vdd, vdig = rails
    timing = Timing(fclk)
    period = timing.stop
    ref_from, ref_to = timing.reference_window()
    meas_from, meas_to = timing.measure_window()
    steps = []
    for label, temp in temps:
        steps.append(f"\n* {temp:g} C\noption temp={temp:g}\n"
                     f"tran 10n {len(swaps) * period:g} 0 100n")
        for index, swap in enumerate(swaps):
            edge = "rise" if swap == 0 else "fall"
            name = f"{label}_{swap}"
            o = index * period
            steps.append(f"""meas tran m_rail_{name} avg v(vdda) from={o + ref_from:g} to={o + ref_to:g}
meas tran m_i_ref_{name} avg i(Vsnk_ref) from={o + ref_from:g} to={o + ref_to:g}
meas tran m_ref_a_{name} find v(vref) at={o + ref_from:g}
meas tran m_ref_b_{name} find v(vref) at={o + ref_to:g}
meas tran m_held_{name} find v(vref) at={o + timing.measure:g}
meas tran m_i_pt_{name} avg i(Vsnk_pt) from={o + meas_from:g} to={o + meas_to:g}
meas tran m_i_ct_{name} avg i(Vsnk_ct) from={o + meas_from:g} to={o + meas_to:g}
meas tran m_pt_a_{name} find v(vpt) at={o + meas_from:g}
meas tran m_pt_b_{name} find v(vpt) at={o + meas_to:g}
meas tran m_ct_a_{name} find v(vct) at={o + meas_from:g}
meas tran m_ct_b_{name} find v(vct) at={o + meas_to:g}
meas tran m_cross_pt_{name} when v(vpt)=v(vref) td={o + timing.measure:g}
meas tran m_cross_ct_{name} when v(vct)=v(vref) td={o + timing.measure:g}
meas tran m_edge_pt_{name} when v(out_pt)=$half_v td={o + timing.measure:g} {edge}=1
meas tran m_edge_ct_{name} when v(out_ct)=$half_v td={o + timing.measure:g} {edge}=1
let ref_slope_{name} = (m_ref_a_{name} - m_ref_b_{name}) / {ref_to - ref_from:g}
let ref_mid_{name} = (m_ref_a_{name} + m_ref_b_{name}) / 2
let pt_slope_{name} = (m_pt_a_{name} - m_pt_b_{name}) / {meas_to - meas_from:g}
let pt_mid_{name} = (m_pt_a_{name} + m_pt_b_{name}) / 2
let ct_slope_{name} = (m_ct_a_{name} - m_ct_b_{name}) / {meas_to - meas_from:g}
let ct_mid_{name} = (m_ct_a_{name} + m_ct_b_{name}) / 2
let rail_{name} = m_rail_{name}
let i_ref_{name} = m_i_ref_{name}
let held_{name} = m_held_{name}
let i_pt_{name} = m_i_pt_{name}
let i_ct_{name} = m_i_ct_{name}
let cross_pt_{name} = m_cross_pt_{name} - {o:g}
let cross_ct_{name} = m_cross_ct_{name} - {o:g}
let edge_pt_{name} = m_edge_pt_{name} - {o:g}
let edge_ct_{name} = m_edge_ct_{name} - {o:g}
print rail_{name} i_pt_{name} i_ct_{name} i_ref_{name} ref_slope_{name} ref_mid_{name} held_{name}
print pt_slope_{name} pt_mid_{name} ct_slope_{name} ct_mid_{name}
print cross_pt_{name} cross_ct_{name} edge_pt_{name} edge_ct_{name}""")
        steps.append("destroy all")
    body = "\n".join(steps)
    # the output bridges' edge
    edge = 100e-12
    t_ref, t_meas = timing.reference, timing.measure
    # reset until the reference phase, reference until the measure phase,
    # measure until the next conversion's reset; swap set from its reset on
    rst = control_pwl([[(0.0, t_ref)]] * len(swaps), period, "{vdig}", edge)
    ref = control_pwl([[(t_ref, t_meas)]] * len(swaps), period, "{vdig}", edge)
    meas = control_pwl([[(t_meas, period)]] * len(swaps), period, "{vdig}", edge)
    swap = control_pwl([[(0.0, period)] if swap else [] for swap in swaps],
                       period, "{vdig}", edge)
    circuit = chain_circuit(header, netlist, rst, ref, meas, swap, nodeset_path(corner))
    return f"""{circuit}
.control
set num_threads=1
save v(vdda) v(vddd) v(vpt) v(vct) v(vref) v(out_pt) v(out_ct) i(Vsnk_pt) i(Vsnk_ct) i(Vsnk_ref)
set vdd_v = {vdd:g}
set half_v = {vdig / 2:g}
{body}
.endc
.end
"""


def simulate(folder, name, text):
    """Run one deck in folder; its output, or a BlockError for a failed run."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}")
    # gmin stepping reports "failed" on its way to a solution, so only
    # errors, failed measures and aborted runs count
    if re.search(r"^\s*error\b|^\s*meas\b.*\bfailed|timestep too small|simulation\(s\) aborted",
                 output, re.IGNORECASE | re.MULTILINE):
        raise BlockError(f"{name}: ngspice reported an error or a failed measure")
    return result.stdout


def run_chain(folder, header, netlist, temps, rails, slot, fclk=FCLK, corner=None):
    """The conversions of each temperature of temps, both swap states back to
    back, in an ngspice run of its own; the runs side by side, each holding a
    core slot (a context manager) while it runs; their output together. The
    netlist and seed are the same in each run, so every run draws the same
    mismatch sample."""
    from concurrent.futures import ThreadPoolExecutor

    def one(entry):
        label, temp = entry
        deck = chain_deck(header, netlist, [(label, temp)], rails, fclk, corner=corner)
        with slot():
            return simulate(folder, f"chain_{label}", deck)

    with ThreadPoolExecutor(max_workers=len(temps)) as pool:
        return "\n".join(pool.map(one, temps))


# noise estimates

# sink noise counts from a fine reading's length up to one ramp's bandwidth
NOISE_BAND = (200.0, 14e3)
SENSE_OHMS = 1e6
NOISE_LINE = re.compile(r"^\s*(noise_\w+)\s*=\s*(" + NUMBER + r")\s*$")


def noise_deck(header, netlist, temp, vref_drop=0.315):
    """Front end and mirror with the sinks held through noiseless resistors,
    and a comparator copy biased from the front end at its trip point, with
    V_REF at its nominal drop (vref bench at tt, 37 C, 4 MHz)."""
    comparator = ROOT / "build" / "xschem" / "tsense_cmp_dc.spice"
    return f"""* tsense front end, mirror and comparator: noise estimates for the sensor model
.include {header}
.include {netlist}
.include {comparator}

Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdig}}

* sinks in the measure state, each held through a noiseless sense resistor
Xfe vdda 0 0 vdda ipt ict icmp1 icmp2 tsense_fe
Xmirror vdda 0 ipt ict snk_pt snk_ct snk_ref 0 0 vdda tsense_mirror
Rsense_pt snk_pt hold {SENSE_OHMS:g} noisy=0
Rsense_ct snk_ct hold {SENSE_OHMS:g} noisy=0
Vsnk_ref snk_ref 0 {{vdd - 0.2}}
Vhold hold 0 {{vdd - 0.15}} ac 1

* comparator in swap state 0, its input swept through V_REF
Xcmp vdda vddd 0 vref vin 0 vdda vdda icmp2 out tsense_cmp_dc
Xload buf out vddd 0 sg13g2_buf_1
Vref vref 0 {{vdd - {vref_drop:g}}}
Vin vin 0 {{vdd - {vref_drop:g}}} ac 1
.option itl1=1000 itl2=1000

.control
set num_threads=1
option temp={temp:g}
op
let noise_i_pt = (v(hold) - v(snk_pt)) / {SENSE_OHMS:g}
let noise_i_ct = (v(hold) - v(snk_ct)) / {SENSE_OHMS:g}
let level = v(vref)
let half = v(vddd) / 2
let coarse_low = v(vref) - 0.02
let coarse_high = v(vref) + 0.02
set level_v = $&level
set half_v = $&half
set coarse_low_v = $&coarse_low
set coarse_high_v = $&coarse_high
print noise_i_pt noise_i_ct

noise v(snk_pt) Vhold dec 20 10 1meg
setplot noise1
wrdata noise_pt.txt onoise_spectrum
noise v(snk_ct) Vhold dec 20 10 1meg
setplot noise3
wrdata noise_ct.txt onoise_spectrum

* trip point, coarse then fine
dc Vin $coarse_low_v $coarse_high_v 50u
meas dc m_coarse when v(out)=$half_v
let low = m_coarse - 100u
let high = m_coarse + 100u
set low_v = $&low
set high_v = $&high
dc Vin $low_v $high_v 0.2u
meas dc m_trip when v(out)=$half_v
let slope = abs(deriv(v(out)))
let noise_cmp_gain = vecmax(slope)
let noise_trip_offset = m_trip - $level_v
print noise_trip_offset noise_cmp_gain
set trip_v = $&m_trip
alter Vin dc = $trip_v
op
noise v(out) Vin dec 20 1 1g
setplot noise6
let noise_cmp_out = onoise_total
print noise_cmp_out
.endc
.end
"""


def integrate_spectrum(path, band=NOISE_BAND, ohms=SENSE_OHMS):
    """rms current of a sense resistor's noise voltage spectrum (V/rtHz,
    wrdata's frequency and value columns) over band."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BlockError(f"{path}: cannot read ({error.strerror})") from error
    points = []
    for row in rows:
        try:
            points.append((float(row[0]), float(row[1])))
        except (ValueError, IndexError):
            continue
    points = [(f, v) for f, v in points if band[0] <= f <= band[1]]
    if len(points) < 2 or not all(math.isfinite(v) and v >= 0 for _, v in points):
        raise BlockError(f"{path}: no usable spectrum in {band[0]:g} to {band[1]:g} Hz")
    total = 0.0
    for (f0, v0), (f1, v1) in zip(points, points[1:]):
        total += (f1 - f0) * ((v0 / ohms) ** 2 + (v1 / ohms) ** 2) / 2
    return math.sqrt(total)


def noise_estimates(folder, text):
    """NOISE_I (relative rms of a sink current over one ramp) and NOISE_CMP
    (V rms at the comparator input) from the noise deck's output."""
    found = {}
    for line in text.splitlines():
        match = NOISE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    wanted = ("noise_i_pt", "noise_i_ct", "noise_cmp_out", "noise_cmp_gain",
              "noise_trip_offset")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BlockError(f"noise deck: not printed: {', '.join(missing)}")
    if min(found["noise_i_pt"], found["noise_i_ct"], found["noise_cmp_gain"]) <= 0:
        raise BlockError("noise deck: a current or the comparator gain is not positive")
    relative = [integrate_spectrum(Path(folder) / f"noise_{name}.txt") / found[f"noise_i_{name}"]
                for name in ("pt", "ct")]
    return {"NOISE_I": max(relative),
            "NOISE_CMP": found["noise_cmp_out"] / found["noise_cmp_gain"]}


# parameters

def parse_printed(text, labels):
    """Every MEASURED value of each label and swap state, printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        if name in found:
            raise BlockError(f"{name} printed twice")
        found[name] = value
    values = {}
    for label in labels:
        for swap in (0, 1):
            wanted = {name: f"{name}_{label}_{swap}" for name in MEASURED}
            missing = [key for key in wanted.values() if key not in found]
            if missing:
                raise BlockError(f"not printed: {', '.join(missing)}")
            values[(label, swap)] = {name: found[key] for name, key in wanted.items()}
            if not all(math.isfinite(value) for value in values[(label, swap)].values()):
                raise BlockError(f"{label}, swap {swap}: a printed value is not finite")
    return values


def conversion_parameters(values, timing):
    """Model parameters of one conversion from its printed values.

    Each capacitance is the sink current over the slope in a window of its
    phase. The reference start is set so that the held V_REF comes out right
    after exactly the reference phase, and each ramp start so that its
    crossing comes out at the measured time, which folds V_REF's droop and
    any step at the start of the phase into the start voltage.
    """
    rail = values["rail"]
    for name in ("i_pt", "i_ct", "i_ref", "ref_slope", "pt_slope", "ct_slope"):
        if values[name] <= 0:
            raise BlockError(f"{name} is {values[name]:g}, not positive")
    c_ref = values["i_ref"] / values["ref_slope"]
    c_pt = values["i_pt"] / values["pt_slope"]
    c_ct = values["i_ct"] / values["ct_slope"]
    t_ref = REFERENCE_CYCLES * timing.period
    start_ref = rail - values["held"] - values["i_ref"] * t_ref / c_ref
    start_pt = (rail - values["held"]
                - values["pt_slope"] * (values["cross_pt"] - timing.measure))
    start_ct = (rail - values["held"]
                - values["ct_slope"] * (values["cross_ct"] - timing.measure))
    return {
        "VDDA": rail, "I_PT": values["i_pt"], "I_CT": values["i_ct"],
        "I_REF": values["i_ref"], "C_PT": c_pt, "C_CT": c_ct, "C_REF": c_ref,
        "START_PT": start_pt, "START_CT": start_ct, "START_REF": start_ref,
        "DELAY_PT": values["edge_pt"] - values["cross_pt"],
        "DELAY_CT": values["edge_ct"] - values["cross_ct"],
        "D_BENCH": (values["edge_ct"] - values["edge_pt"]) * timing.fclk,
    }


def model_parameters(values, label, timing=Timing()):
    """Parameters of the model at one label (temperature) from its two
    conversions: currents, capacitances and starts are the mean of both swap
    states, delays are kept for each."""
    per_swap = [conversion_parameters(values[(label, swap)], timing) for swap in (0, 1)]
    for name, tolerance in SWAP_AGREEMENT.items():
        first, second = values[(label, 0)][name], values[(label, 1)][name]
        if abs(first - second) > tolerance * max(abs(first), abs(second)):
            raise BlockError(f"{label}: {name} differs between swap states "
                             f"({first:g}, {second:g})")
    shared = ("VDDA", "I_PT", "I_CT", "I_REF", "C_PT", "C_CT", "C_REF",
              "START_PT", "START_CT", "START_REF")
    params = {name: (per_swap[0][name] + per_swap[1][name]) / 2 for name in shared}
    slope_pt = params["I_PT"] / params["C_PT"]
    slope_ct = params["I_CT"] / params["C_CT"]
    params["SLOPE_SLOW"] = min(slope_pt, slope_ct)
    params["SLOPE_FAST"] = max(slope_pt, slope_ct)
    # each comparator sees one slope at a temperature, so its two points are equal
    for swap in (0, 1):
        for channel in ("PT", "CT"):
            delay = per_swap[swap][f"DELAY_{channel}"]
            params[f"DELAY_{channel}{swap}_SLOW"] = delay
            params[f"DELAY_{channel}{swap}_FAST"] = delay
    bench = (per_swap[0]["D_BENCH"], per_swap[1]["D_BENCH"])
    return params, bench


# model runs

def compile_model(folder, params, top="model_tb", defines=()):
    """Compile the model bench with its parameters; the path of the vvp file."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "model.vvp"
    overrides = [f"-P{top}.{name}={value!r}" if isinstance(value, float) else
                 f"-P{top}.{name}={value}" for name, value in params.items()]
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output), *overrides,
               *[f"-D{define}" for define in defines], *map(str, MODEL_SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not output.is_file():
        raise BlockError(f"model compile failed in {folder}: {result.stderr.strip()[:300]}")
    return output


READING_LINE = re.compile(
    r"^model: conversion (\d+) swap ([01]) count (-?\d+) edge_pt (" + NUMBER +
    r") edge_ct (" + NUMBER + r")\s*$")
DONE_LINE = re.compile(r"^model: reading (\d+) data (-?\d+) valid ([01]) err ([01])\s*$")


@dataclass(frozen=True)
class ModelReading:
    counts: tuple
    edges: tuple
    data: int
    valid: int
    err: int

    def d(self, fclk):
        """Mean edge-time difference in clock periods, as a transistor reading."""
        return sum((ct - pt) for pt, ct in self.edges) * fclk / len(self.edges)


def parse_model_output(text, conversions):
    """Readings of a model run: each conversion's line, then the reading's."""
    readings = []
    counts, edges = [], []
    for line in text.splitlines():
        match = READING_LINE.match(line.strip())
        if match:
            counts.append(int(match.group(3)))
            edges.append((float(match.group(4)) * 1e-9, float(match.group(5)) * 1e-9))
            continue
        match = DONE_LINE.match(line.strip())
        if match:
            if len(counts) != conversions:
                raise BlockError(f"reading {match.group(1)}: {len(counts)} conversions, "
                                 f"expected {conversions}")
            readings.append(ModelReading(tuple(counts), tuple(edges), int(match.group(2)),
                                         int(match.group(3)), int(match.group(4))))
            counts, edges = [], []
        elif line.startswith("model:"):
            raise BlockError(f"unread model line: {line.strip()}")
    if counts:
        raise BlockError("conversions after the last reading")
    if not readings:
        raise BlockError("the model printed no reading")
    return readings


def run_model(vvp, folder, plusargs=(), conversions=4, timeout_count=None):
    """Run a compiled model bench; its readings."""
    result = subprocess.run(["vvp", "-n", str(vvp), *plusargs], cwd=folder,
                            capture_output=True, text=True)
    (Path(folder) / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"model run failed in {folder}: exit {result.returncode}")
    return parse_model_output(result.stdout, conversions)


# the operating point that the block runs start from

NODE_VOLTAGE = re.compile(r"^\s*([a-z][\w.#]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def nodeset_deck(header, netlist, temp=NODESET_TEMP):
    """The chain in the reset state of a conversion with swap low, its
    operating point at temp printed node by node."""
    circuit = chain_circuit(header, netlist, nodeset=None)
    return f"""{circuit}
.control
set num_threads=1
option temp={temp:g}
op
print all
.endc
.end
"""


def nodeset_lines(text):
    """.nodeset lines for the circuit nodes of a printed operating point: not
    the rails and sources, which are set anyway, nor the models' internal
    nodes (with a #) or branch currents."""
    lines = []
    for raw in text.splitlines():
        match = NODE_VOLTAGE.match(raw)
        if not match:
            continue
        name, text_value = match.group(1).lower(), match.group(2)
        try:
            value = float(text_value)
        except ValueError:
            raise BlockError(f"{name}: unread operating point value {text_value}") from None
        if not math.isfinite(value):
            raise BlockError(f"{name}: operating point voltage {value}")
        if "#" in name or name in ("vdda", "vddd") or name.endswith("_src"):
            continue
        lines.append(f".nodeset v({name})={value:.6g}")
    if not lines:
        raise BlockError("no node voltages in the operating point output")
    return lines

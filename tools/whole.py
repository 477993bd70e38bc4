"""Whole-circuit readings for the command benches: decks, ngspice runs and their checks."""

import fcntl
import hashlib
import os
import shutil
import re
import subprocess
import time
from contextlib import contextmanager
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import tsense_meas as meas

ROOT = Path(__file__).resolve().parents[1]
BODY = ROOT / "benches" / "whole.inc"
FCLK = 4e6
SLOTS = ROOT / "build" / "ngspice_slots"
SHARED = ROOT / "build" / "readings"
OUTPUTS = ("ngspice.log", "ngspice.err", "reading.txt", "pins.txt", "elapsed_s.txt")

PROBES = (
    ("clk", "v(clk)"),
    ("rst", "v(xdut.rst_d)"),
    ("ref_pt", "v(xdut.ref_pt_d)"),
    ("ref_ct", "v(xdut.ref_ct_d)"),
    ("meas", "v(xdut.meas_d)"),
    ("swap", "v(xdut.swap_d)"),
    ("out_pt", "v(xdut.cmp_pt)"),
    ("out_ct", "v(xdut.cmp_ct)"),
    ("done", "v(done)"),
)
# test and pd held low: an ordinary reading after power-up
ORDINARY = "Vtest test 0 0\nVpd pd 0 0"
# Power-down from power-up until start, which rises in the cycle pd falls.
# The reading's first reference phase comes 256 cycles later.
WAKE = """Vtest test 0 0
Vpd pd_src 0 pwl(0 0 10u {vdig} {t_start} {vdig} {t_start + 2n} 0)
Rpd pd_src pd 1k"""
RUN_CYCLES = {ORDINARY: 1450, WAKE: 1750}

# whole.inc's RC load on done reaches this about three cycles after done
STOP_NODE = "v(done_late)"
STOP_LEVEL = 0.5
PINS = ("valid",) + meas.COUNT_PINS + meas.DATA_PINS

# The count pins are read 100 ns after meas falls and data and valid 100 ns
# after done, as an integrator would. A sample that cannot be taken is written
# as -1, which the reading refuses.
PIN_CONTROL = f"""echo {' '.join(meas.PIN_HEADER)} > pins.txt
let conversion = 1
while conversion <= {meas.CONVERSIONS}
  let conversion_end = -1
  meas tran conversion_end when v(xdut.meas_d)=0.5 fall=$&conversion > /dev/null
  let pin_time = conversion_end + 100n
  foreach bit {' '.join(str(bit) for bit in range(len(meas.COUNT_PINS)))}
    let pin_level = -1
    meas tran pin_level find v(count_$bit) at=$&pin_time > /dev/null
    echo count_$bit $&conversion $&pin_time $&pin_level >> pins.txt
  end
  let conversion = conversion + 1
end
let done_time = -1
meas tran done_time when v(done)=0.5 rise=1 > /dev/null
let pin_time = done_time + 100n
foreach pin valid {' '.join(meas.DATA_PINS)}
  let pin_level = -1
  meas tran pin_level find v($pin) at=$&pin_time > /dev/null
  echo $pin done $&pin_time $&pin_level >> pins.txt
end"""

INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"[^\"]*\"|'[^']*'|\S+)(.*)$",
                     re.IGNORECASE)
SIM_ARGS = re.compile(r"(sim_args\s*=\s*\[)([^\]]*)(\])", re.IGNORECASE)
QUOTED = re.compile(r"\"([^\"]*)\"")
# ngspice lists node voltages by name at the start of a transient, and a net
# may be called error, so a bare "error" at a line's start is no message:
# messages go on with a colon or "on line". A singular matrix during
# gmin stepping is only a warning; an operating point that finally fails says
# "op failed".
LOG_ERROR = re.compile(
    r"^\s*(error|fatal)\s*(:|on\b)|timestep too small|simulation\(s\) aborted|"
    r"no simulations run|op failed",
    re.IGNORECASE)


ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Environment:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vdig: float
    corner: str


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "SIGNOFF_VDIG")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdig = float(os.environ["SIGNOFF_VDIG"])
    except ValueError as error:
        raise SimulationError(f"supply: {error}") from error
    env = Environment(Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                      Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                      Path(os.environ["SIGNOFF_DIR"]).resolve(), vdd, vdig,
                      os.environ.get("SIGNOFF_CORNER", ""))
    for path in (env.header, env.netlist):
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
    return env


# project includes

def under(path, folder):
    try:
        path.resolve().relative_to(folder.resolve())
        return True
    except ValueError:
        return False


def kit_root():
    value = os.environ.get("PDK_ROOT")
    return Path(value).resolve() if value else None


def resolve_include(target, including_file, root):
    """Project file that an include names, or None when it is not the project's."""
    target = target.strip("\"'")
    target = target.replace("$ROOT", str(root)).replace("${ROOT}", str(root))
    path = Path(target)
    if not path.is_absolute():
        path = including_file.parent / path
    kit = kit_root()
    if kit is not None and under(path, kit):
        return None
    if not under(path, root):
        return None
    return path.resolve()


def link_sim_args(text, run_folder, root, links):
    """Point every file in a d_cosim sim_args at a link in the run folder.

    ngspice lowers the case of these strings, so an absolute path with capitals
    breaks. The link's own name is lower case and sits beside the deck.
    """
    def replace_list(match):
        def replace_item(item):
            value = item.group(1).replace("$ROOT", str(root))
            path = Path(value)
            if not path.is_absolute():
                return f"\"{value}\""
            if path.exists():
                target, name = path, path.name.lower()
            elif path.with_name(path.name + ".vvp").exists():
                target, name = path.with_name(path.name + ".vvp"), path.name.lower()
                name_link = name + ".vvp"
                links.setdefault(name_link, target)
                if links[name_link] != target:
                    raise SimulationError(f"two d_cosim files named {name_link}")
                return f"\"./{name}\""
            else:
                raise SimulationError(f"d_cosim file {path} does not exist")
            links.setdefault(name, target)
            if links[name] != target:
                raise SimulationError(f"two d_cosim files named {name}")
            return f"\"./{name}\""

        return match.group(1) + QUOTED.sub(replace_item, match.group(2)) + match.group(3)

    return SIM_ARGS.sub(replace_list, text)


def copy_includes(source, run_folder, root, links, copies):
    """Copy a project SPICE file and the project files that it includes.

    ngspice does not expand $ROOT, so each copy gets the project root written
    in. Includes of the kit and of files outside the project stay as they are.
    """
    source = source.resolve()
    if source in copies:
        return copies[source]
    if not source.is_file():
        raise SimulationError(f"{source}: no such file")
    relative = source.relative_to(root)
    target = run_folder / "project" / relative
    copies[source] = target

    lines = []
    for line in source.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            included = resolve_include(match.group(2), source, root)
            if included is not None:
                copy = copy_includes(included, run_folder, root, links, copies)
                line = f"{match.group(1)}{copy}{match.group(3)}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    text = link_sim_args(text, run_folder, root, links)
    text = text.replace("${ROOT}", str(root)).replace("$ROOT", str(root))

    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


# decks

def deck_text(title, env, temp, body, fclk=FCLK, vdd=None, controls=ORDINARY):
    lets = "\n".join(f"let {name} = {probe}" for name, probe in PROBES)
    saves = " ".join([probe for _, probe in PROBES] + [STOP_NODE] +
                     [f"v({pin})" for pin in PINS])
    names = " ".join(name for name, _ in PROBES)
    rail = "" if vdd is None else f".param vdd={vdd:g}\n"
    return f"""{title}
.include {env.header}
.include {env.netlist}
.temp {temp:g}
{rail}.param fclk={fclk:g}
.param run_cycles={RUN_CYCLES[controls]}
.include {body}
{controls}
.save {saves}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo fclk_run = {fclk:g}
stop when {STOP_NODE} > {STOP_LEVEL:g}
run
{lets}
wrdata reading.txt {names}
{PIN_CONTROL}
.endc
.end
"""


def prepare(env, temp, body=BODY, root=ROOT, fclk=FCLK, vdd=None, label=None,
            controls=ORDINARY):
    folder = env.folder / (label or f"temp_{temp:g}")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("reading.txt", "pins.txt", "ngspice.log", "ngspice.err"):
        (folder / stale).unlink(missing_ok=True)

    links = {}
    body_copy = copy_includes(Path(body), folder, root, links, {})
    for name, target in links.items():
        link = folder / name
        link.unlink(missing_ok=True)
        link.symlink_to(target)

    title = f"* tsense whole circuit, one fast-mode reading at {temp:g} C"
    if vdd is not None:
        title += f", VDDA {vdd:g} V"
    if fclk != FCLK:
        title += f", {fclk / 1e6:g} MHz"
    if controls == WAKE:
        title += ", started as pd falls"
    (folder / "deck.sp").write_text(deck_text(title, env, temp, body_copy, fclk, vdd,
                                              controls))
    return folder


# core slots

def core_count():
    return len(os.sched_getaffinity(0))


@contextmanager
def core_slot(folder=SLOTS, count=None, wait_s=1.0):
    """Hold one of count lock files in folder while a run goes on.

    Every command bench of a sign-off run takes its slot from the same folder,
    so together they start no more ngspice runs than there are cores, however
    many benches signoff starts at once.
    """
    count = count or core_count()
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(folder / f"slot_{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(wait_s)


# runs

@dataclass(frozen=True)
class Outcome:
    temp: float
    folder: Path
    reading: meas.Reading | None
    failure: str


def log_errors(text):
    return [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]


# runs shared between benches

DECK_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)
TEMP_LINE = re.compile(r"^\s*\.temp\b", re.IGNORECASE)


def normalised(path, inside):
    """A file's lines that can change a run: no comments, and no .temp in a
    header from outside the run folder, because the deck sets its own after it."""
    lines = []
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if not inside and TEMP_LINE.match(line):
            continue
        lines.append(line.rstrip())
    return "\n".join(lines)


def run_key(folder):
    """Digest of what a prepared run reads: its deck without the title line and
    the run folder's own path, the files the deck includes, the project copies
    and the controller the deck links. Two benches with equal keys would make
    the same reading."""
    folder = Path(folder).resolve()
    deck = (folder / "deck.sp").read_text().split("\n", 1)[1]
    outside = []
    for target in DECK_INCLUDE.findall(deck):
        path = Path(target.strip("\"'"))
        if not under(path, folder):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
            outside.append(normalised(path, inside=False))
            deck = deck.replace(target, f"<include {len(outside)}>")
    digest = hashlib.sha256(deck.replace(str(folder), "<run>").encode())
    for number, text in enumerate(outside, start=1):
        digest.update(f"\0include {number}\0".encode())
        digest.update(text.encode())
    for path in sorted(folder.rglob("*")):
        relative = path.relative_to(folder)
        if path.is_symlink():
            digest.update(f"\0link {relative}\0".encode())
            digest.update(path.resolve().read_bytes())
        elif path.is_file() and relative.parts[0] == "project":
            digest.update(f"\0file {relative}\0".encode())
            digest.update(normalised(path, inside=True).replace(str(folder), "<run>").encode())
    return digest.hexdigest()[:32]


@contextmanager
def shared_run(folder, store):
    """Hold the lock of this run's key while it runs. Yields the folder of a
    stored sound run with the same key, or None when it must be simulated
    and then stored with store_run."""
    key = run_key(folder)
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{key}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            stored = store / key
            yield stored if (stored / "complete").is_file() else None
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def store_run(folder, store):
    stored = store / run_key(folder)
    stored.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        if (folder / name).is_file():
            shutil.copy2(folder / name, stored / name)
    (stored / "complete").write_text(f"{folder}\n")


def take_run(stored, folder):
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
        if (stored / name).is_file():
            shutil.copy2(stored / name, folder / name)
    source = (stored / "complete").read_text().strip()
    (folder / "shared_from.txt").write_text(f"{source}\n")


def run_ngspice(folder):
    log = folder / "ngspice.log"
    errors_log = folder / "ngspice.err"
    with core_slot():
        began = time.monotonic()
        with open(log, "w") as out, open(errors_log, "w") as err:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                    stdout=out, stderr=err)
        (folder / "elapsed_s.txt").write_text(f"{time.monotonic() - began:.1f}\n")
    return result.returncode


def check_run(folder, returncode, temp):
    """The log text and a failure, empty when the run is sound."""
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = (log_errors((folder / "ngspice.err").read_text(errors="replace")) +
              log_errors(text))
    if returncode != 0:
        return text, f"ngspice exited with {returncode}"
    if errors:
        return text, f"ngspice error: {errors[0]}"
    if temp is not None:
        temps = [float(value) for value in ANALYSIS_TEMP.findall(text)]
        if not temps or any(abs(value - temp) > 1e-6 for value in temps):
            return text, f"analysis temperatures {temps}, expected {temp:g}"
    for name in ("reading.txt", "pins.txt"):
        if not (folder / name).is_file():
            return text, f"no {name}"
    return text, ""


def simulate(folder, temp=None, store=None):
    """Run one deck; the log text and a failure, empty when the run is sound.

    A deck that another bench of the same sign-off run has already simulated
    sound, with the same key, takes that run's outputs instead, and a bench
    that asks while it runs waits for it. stderr goes to a file of its own
    because it is unbuffered and could land inside a line of the buffered
    stdout.
    """
    folder = Path(folder)
    store = store or SHARED
    with shared_run(folder, store) as stored:
        if stored is not None:
            take_run(stored, folder)
            return check_run(folder, 0, temp)
        text, failure = check_run(folder, run_ngspice(folder), temp)
        if not failure:
            store_run(folder, store)
        return text, failure


def read_run(folder, text, vdig, fclk):
    clocks = meas.parse_fclk_lines(text)
    if clocks != [fclk]:
        raise meas.MeasurementError(f"{folder}: fclk_run lines {clocks}, expected [{fclk:g}]")
    waves = meas.read_waveform(folder / "reading.txt")
    pins = meas.read_pins(folder / "pins.txt", vdig)
    return meas.evaluate_reading(waves, pins, fclk, vdig)


def run_temperatures(env, temps, body=BODY, root=ROOT, fclk=FCLK, parallel=None):
    """One reading at each temperature. A failed simulation or an unreadable
    output is reported in the outcome's failure, a conversion that fails is not."""
    folders = {temp: prepare(env, temp, body, root, fclk) for temp in temps}
    with ThreadPoolExecutor(max_workers=parallel or len(temps)) as pool:
        logs = dict(zip(temps, pool.map(simulate, [folders[t] for t in temps], temps)))

    outcomes = []
    for temp in temps:
        text, failure = logs[temp]
        reading = None
        if not failure:
            try:
                reading = read_run(folders[temp], text, env.vdig, fclk)
            except meas.MeasurementError as error:
                failure = str(error)
        outcomes.append(Outcome(temp, folders[temp], reading, failure))
    return outcomes


@dataclass(frozen=True)
class Point:
    label: str
    temp: float
    fclk: float = FCLK
    vdd: float | None = None
    controls: str = ORDINARY


def run_points(env, points, body=BODY, root=ROOT, parallel=None):
    """One reading at each point of a sweep (temperature, clock, analog rail);
    failures are reported as in run_temperatures."""
    labels = [point.label for point in points]
    if len(set(labels)) != len(labels):
        raise SimulationError("two sweep points share a label")
    folders = {point.label: prepare(env, point.temp, body, root, point.fclk, point.vdd,
                                    point.label, point.controls) for point in points}
    with ThreadPoolExecutor(max_workers=parallel or len(points)) as pool:
        logs = list(pool.map(simulate, [folders[label] for label in labels],
                             [point.temp for point in points]))

    outcomes = []
    for point, (text, failure) in zip(points, logs):
        reading = None
        if not failure:
            try:
                reading = read_run(folders[point.label], text, env.vdig, point.fclk)
            except meas.MeasurementError as error:
                failure = str(error)
        outcomes.append(Outcome(point.temp, folders[point.label], reading, failure))
    return outcomes


def report_failures(bench, outcomes, stream):
    """Print each failed run of a sweep to stream; true when any failed."""
    failures = [outcome for outcome in outcomes if outcome.failure]
    for outcome in failures:
        print(f"{bench}: {outcome.temp:g} C in {outcome.folder}: {outcome.failure}",
              file=stream)
    return bool(failures)

#!/usr/bin/env python3
"""Device groups of the mismatch row, and netlist copies in which one group alone draws mismatch."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

GROUPS = ("fe_pair", "fe_resistors", "fe_bank", "fe_rest", "mirror",
          "cmp_pt_pair", "cmp_ct_pair", "cmp_loads", "capacitors", "rest")

# kit devices that take mm_ok, in lower case as ngspice reads them
KIT_DEVICES = {
    "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos",
    "rsil", "rhigh", "rppd", "cap_cmim", "cap_rfcmim", "sg13_hv_svaricap",
    "npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t",
}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


class GroupError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    nets: tuple
    model: str
    lines: tuple

    @property
    def is_mos(self):
        return self.model in MOS and len(self.nets) == 4

    @property
    def gate(self):
        return self.nets[1] if self.is_mos else None

    @property
    def channel(self):
        return (self.nets[0], self.nets[2]) if self.is_mos else ()

    @property
    def bulk(self):
        return self.nets[3] if self.is_mos else None


@dataclass(frozen=True)
class Rule:
    """Claims the devices of cell that match every pattern given. channel
    matches either of drain and source, because Magic's extraction does not
    keep them apart."""
    group: str
    cell: str
    name: str = None
    models: tuple = None
    gate: str = None
    channel: str = None
    bulk: str = None

    def claims(self, device):
        if device.cell.lower() != self.cell.lower():
            return False
        if self.models is not None and device.model not in {m.lower() for m in self.models}:
            return False
        if self.name is not None and not full_match(self.name, device.name):
            return False
        if self.gate is not None and not full_match(self.gate, device.gate):
            return False
        if self.channel is not None and not any(full_match(self.channel, net)
                                                for net in device.channel):
            return False
        if self.bulk is not None and not full_match(self.bulk, device.bulk):
            return False
        return True


def full_match(pattern, text):
    return text is not None and re.fullmatch(pattern, text, re.IGNORECASE) is not None


RULES = (
    # front end, by schematic name
    Rule("fe_pair", "tsense_fe", name=r"XQ1[a-d]|XQ2_\d+", models=("npn13G2",)),
    Rule("fe_pair", "tsense_fe", name=r"XMP[12]", models=("sg13_hv_pmos",)),
    Rule("fe_resistors", "tsense_fe", name=r"XRPT|XRB|XRCT", models=("rppd",)),
    Rule("fe_bank", "tsense_fe", name=r"XMPO[12](_cas)?|XMC[12]([ab]|_cas)",
         models=("sg13_hv_pmos",)),
    # sense stage and detector
    Rule("fe_rest", "tsense_fe", name=r"XQs|XMPq|XMP4|XMN4|XMS2"),
    # base driver
    Rule("fe_rest", "tsense_fe", name=r"XMN3|XMP3|XMPB"),
    # Miller capacitor and resistor
    Rule("fe_rest", "tsense_fe", name=r"XCm|XRz"),
    # cascode bias
    Rule("fe_rest", "tsense_fe", name=r"XMcas_diode|XMcas_sink"),
    # start-up and kick
    Rule("fe_rest", "tsense_fe", name=r"XMU[12]|XCst|XMS[13]|XRkick|XCk2?|XMSk"),
    # power-down switches and their release delay
    Rule("fe_rest", "tsense_fe", name=r"XMPD\w+|XMND\w+|XRpdd|XCpdd"),

    Rule("mirror", "tsense_mirror"),

    # Core, extracted. Magic names the devices X0, X1, ..., so they go by
    # model and nets. The PTAT comparator's nets start with xpt_, the CTAT
    # one's with xct_.
    Rule("cmp_pt_pair", "tsense_core", models=("sg13_hv_nmos",), gate=r"xpt_in[pn]",
         channel=r"xpt_tail"),
    Rule("cmp_ct_pair", "tsense_core", models=("sg13_hv_nmos",), gate=r"xct_in[pn]",
         channel=r"xct_tail"),
    # diode and cross-coupled loads, output mirror
    Rule("cmp_loads", "tsense_core", models=("sg13_hv_pmos",), gate=r"x(pt|ct)_[xy]"),
    Rule("cmp_loads", "tsense_core", models=("sg13_hv_nmos",), gate=r"x(pt|ct)_mirror"),
    Rule("capacitors", "tsense_core", models=("cap_cmim",)),
    # tails, bias diodes and bleeds
    Rule("rest", "tsense_core", models=("sg13_hv_nmos",), gate=r"ibias[12]"),
    # swap and reset switches
    Rule("rest", "tsense_core", models=("sg13_hv_pmos",), gate=r"swapb?|rstb"),
    # output inverters
    Rule("rest", "tsense_core", models=("sg13_hv_nmos", "sg13_hv_pmos"), gate=r"x(pt|ct)_amp"),
    # dummies, in the vref well
    Rule("rest", "tsense_core", models=("sg13_hv_pmos",), bulk=r"vref"),
    # power-down holds
    Rule("rest", "tsense_core", models=("sg13_hv_pmos",), gate=r"pdb"),

    Rule("rest", "tsense_lvlup"),
    Rule("rest", "sg13g2_buf_1"),
)


# netlist

def statements(lines):
    """(first word, text, line indices) of every statement, with its + lines
    joined on; comment and blank lines are left out."""
    found = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise GroupError(f"line {index + 1}: continuation without a statement")
            word, text, indices = found[-1]
            found[-1] = (word, f"{text} {stripped[1:].strip()}", indices + (index,))
            continue
        found.append((stripped.split()[0].lower(), stripped, (index,)))
    return found


def read_devices(text):
    """The kit devices of a netlist, each with its cell."""
    lines = text.splitlines()
    found = statements(lines)
    defined = {text.split()[1].lower() for word, text, _ in found
               if word == ".subckt" and len(text.split()) > 1}
    devices = []
    cell = None
    for word, statement, indices in found:
        where = f"line {indices[0] + 1}"
        if word == ".subckt":
            if cell is not None:
                raise GroupError(f"{where}: .subckt inside {cell}")
            cell = statement.split()[1]
            continue
        if word == ".ends":
            if cell is None:
                raise GroupError(f"{where}: .ends outside every subcircuit")
            cell = None
            continue
        if not word.startswith("x"):
            continue
        # name, nets and model come before the first parameter
        words = re.sub(r"\s*=\s*", "=", statement).split()
        count = next((i for i, w in enumerate(words) if "=" in w), len(words))
        if count < 2:
            raise GroupError(f"{where}: cannot read the instance '{statement}'")
        model = words[count - 1].lower()
        if model in defined:
            continue
        if model not in KIT_DEVICES:
            raise GroupError(f"{where}: {words[0]} is of {model}, neither a kit device "
                             "nor a subcircuit of the netlist")
        if cell is None:
            raise GroupError(f"{where}: {words[0]} is outside every subcircuit")
        if re.search(r"[;$]", statement):
            raise GroupError(f"{where}: {words[0]} has an inline comment")
        if any(w.lower().startswith("mm_ok=") for w in words[count:]):
            raise GroupError(f"{where}: {words[0]} sets mm_ok already")
        devices.append(Device(cell, words[0], tuple(words[1:count - 1]), model, indices))
    if cell is not None:
        raise GroupError(f"{cell} has no .ends")
    return devices


def classify(devices, rules=RULES):
    """{device: group}, or a GroupError naming every device that no rule or
    more than one rule claims."""
    unknown = {rule.group for rule in rules} - set(GROUPS)
    if unknown:
        raise GroupError(f"rules name unknown groups: {', '.join(sorted(unknown))}")
    groups = {}
    problems = []
    for device in devices:
        claims = [rule for rule in rules if rule.claims(device)]
        if len(claims) == 1:
            groups[device] = claims[0].group
        elif not claims:
            problems.append(f"{device.cell} {device.name} ({device.model}): no rule")
        else:
            named = ", ".join(rule.group for rule in claims)
            problems.append(f"{device.cell} {device.name} ({device.model}): "
                            f"claimed by {len(claims)} rules ({named})")
    if problems:
        shown = "; ".join(problems[:5])
        more = f" and {len(problems) - 5} more" if len(problems) > 5 else ""
        raise GroupError(f"unclassified devices: {shown}{more}")
    return groups


def restrict(text, group, rules=RULES):
    """The netlist with mm_ok=0 on every kit device outside group; the new
    text, the number of devices in group and the number of devices."""
    if group not in GROUPS:
        raise GroupError(f"unknown group '{group}', expected one of {', '.join(GROUPS)}")
    groups = classify(read_devices(text), rules)
    lines = text.splitlines()
    for device, name in groups.items():
        if name != group:
            last = device.lines[-1]
            lines[last] = lines[last].rstrip() + " mm_ok=0"
    kept = sum(1 for name in groups.values() if name == group)
    return "\n".join(lines) + "\n", kept, len(groups)


def write_restricted(netlist, group, folder):
    """Copy of netlist in folder in which only group draws mismatch; its
    path, the number of devices in group and the number of devices."""
    netlist = Path(netlist)
    text, kept, total = restrict(netlist.read_text(), group)
    copy = Path(folder).resolve() / f"{netlist.stem}_only_{group}.spice"
    copy.write_text(f"* {netlist.name} with mismatch only in {group}, turned off on "
                    f"{total - kept} of {total} kit devices\n{text}")
    return copy, kept, total


def main(arguments):
    if len(arguments) != 1:
        print("usage: mismatch_groups.py NETLIST", file=sys.stderr)
        return 2
    try:
        groups = classify(read_devices(Path(arguments[0]).read_text()))
    except (GroupError, OSError) as error:
        print(f"mismatch_groups: {error}", file=sys.stderr)
        return 1
    for group in GROUPS:
        devices = [device for device, name in groups.items() if name == group]
        cells = sorted({device.cell for device in devices})
        print(f"{group:14s} {len(devices):4d}  {', '.join(cells)}")
    print(f"{'all':14s} {len(groups):4d}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

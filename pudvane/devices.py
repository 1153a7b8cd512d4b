"""Preamp devices found by their terminal nets, so that one bench reads the schematic and the extracted netlist alike."""

import re
from typing import NamedTuple

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


class Device(NamedTuple):
    drain: str
    gate: str
    source: str
    model: str


# the preamp's devices by their nets, as drawn and as in the schematic
PREAMP = {
    "xm9": Device("tail", "vbp", "vdd", PFET),
    "xm1": Device("outn", "inp", "tail", PFET),
    "xm2": Device("outp", "inn", "tail", PFET),
    "xm3": Device("vss", "gp", "outp", PFET),
    "xm4": Device("vss", "gn", "outn", PFET),
    "xm5": Device("gp", "gp", "vdd", PFET),
    "xm6": Device("gn", "gn", "vdd", PFET),
    "xm7": Device("gp", "gn", "vdd", PFET),
    "xm8": Device("gn", "gp", "vdd", PFET),
    "xm10": Device("gp", "vbg", "vss", NFET),
    "xm11": Device("gn", "vbg", "vss", NFET),
    "xm1l": Device("outp", "outn", "boost", NFET),
    "xm2l": Device("outn", "outp", "boost", NFET),
    "xm12": Device("boost", "vbg", "vss", NFET),
    "xmb1": Device("outp", "vbn", "vss", NFET),
    "xmb2": Device("outn", "vbn", "vss", NFET),
}


class Instance(NamedTuple):
    name: str
    nets: tuple
    model: str


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, cell):
    """Port list and transistor instances of one subcircuit of a netlist."""
    ports, instances, inside, ended = None, [], False, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = True
        elif inside and keyword == ".ends":
            ended = True
            break
        elif inside and keyword[0] in "xm":
            nets = [word.lower() for word in words[1:] if "=" not in word]
            if len(nets) >= 5 and nets[4] in (NFET, PFET):
                instances.append(Instance(keyword, tuple(nets[:4]), nets[4]))
    if ports is None:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    if not ended:
        raise ValueError(f"subcircuit {cell} has no .ends")
    return ports, instances


def match(instances, device):
    """Instances with the device's gate and model, and its drain and source either way round."""
    ends = {device.drain, device.source}
    return [instance for instance in instances
            if instance.model == device.model and instance.nets[1] == device.gate
            and {instance.nets[0], instance.nets[2]} == ends]


def locate(text, cell="pudvane_preamp", table=None):
    """Instance names of every device of the table, each a non-empty list."""
    _, instances = subcircuit(text, cell)
    found = {}
    for name, device in (table or PREAMP).items():
        hits = match(instances, device)
        if not hits:
            raise ValueError(f"{cell}: no {device.model} with drain {device.drain}, gate {device.gate} "
                             f"and source {device.source} for {name}")
        found[name] = [hit.name for hit in hits]
    return found


def probe(path, instance, model, parameter):
    """ngspice vector of one parameter of a kit transistor inside an instance path."""
    if not re.fullmatch(r"\w+", parameter):
        raise ValueError(f"bad parameter {parameter!r}")
    return f"@m.{path}.{instance}.m{model}[{parameter}]"


def total(path, names, model, parameter):
    """Sum of one parameter over a device's instances, as an ngspice expression."""
    return " + ".join(probe(path, name, model, parameter) for name in names)


def gm(found, name, path="xpre"):
    """Transconductance of one preamp device, summed over its instances, as an ngspice expression."""
    return f"({total(path, found[name], PREAMP[name].model, 'gm')})"

"""Use and direction of the macro's pins, as OpenROAD reads its LEF and as the LEF states them."""

import re

# the macro's ports as (use, direction)
PORTS = {
    "vdd": ("POWER", "INOUT"),
    "vss": ("GROUND", "INOUT"),
    "padp": ("ANALOG", "INPUT"),
    "padn": ("ANALOG", "INPUT"),
    "ibias": ("ANALOG", "INPUT"),
    "clk": ("CLOCK", "INPUT"),
    "test_en": ("SIGNAL", "INPUT"),
    **{f"dac_code{bit}": ("SIGNAL", "INPUT") for bit in range(5)},
    "dout": ("SIGNAL", "OUTPUT"),
    "doutb": ("SIGNAL", "OUTPUT"),
}

USES = {"SIGNAL", "POWER", "GROUND", "CLOCK", "ANALOG", "RESET", "SCAN", "TIEOFF"}
DIRECTIONS = {"INPUT", "OUTPUT", "INOUT", "FEEDTHRU"}
PIN_LINE = re.compile(r"pin (\S+) use (\S+) direction (\S+)")


def read(output):
    """Use and direction of each pin in the output of scripts/lef_pins.tcl.

    OpenROAD's own messages are passed over. A pin line that reads otherwise, an unknown use or
    direction, a pin listed twice or an output without any pin fails.
    """
    pins = {}
    for line in output.splitlines():
        if not line.startswith("pin"):
            continue
        found = PIN_LINE.fullmatch(line.strip())
        if not found or found[2] not in USES or found[3] not in DIRECTIONS:
            raise ValueError(f"unreadable pin line: {line!r}")
        if found[1] in pins:
            raise ValueError(f"pin {found[1]} is listed twice")
        pins[found[1]] = (found[2], found[3])
    if not pins:
        raise ValueError("the output lists no pin")
    return pins


def misread(pins, ports=PORTS):
    """Pins whose use or direction is not their port's, ports without a pin and pins without a port, sorted.

    OpenROAD reads a pin that has no USE as SIGNAL and one that has no DIRECTION as INPUT, so a
    supply, analog, clock or output pin that lacks either shows here.
    """
    return sorted(name for name in set(pins) | set(ports) if pins.get(name) != ports.get(name))


def unstated(lef, macro="pudvane_slicer"):
    """Pins of the macro whose PIN block in the LEF text has no DIRECTION or no USE, sorted.

    This catches a signal input that lacks them too, which OpenROAD reads as if it had them.
    """
    body = re.search(rf"^\s*MACRO {re.escape(macro)}\s*$(.*?)^\s*END {re.escape(macro)}\s*$", lef, re.M | re.S)
    if not body:
        raise ValueError(f"the LEF holds no macro {macro}")
    blocks = re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body[1], re.M | re.S)
    if not blocks:
        raise ValueError(f"the macro {macro} has no pin")
    lacking = []
    for name, block in blocks:
        head = re.sub(r"^\s*PORT\s*$.*?^\s*END\s*$", "", block, flags=re.M | re.S)
        if not (re.search(r"^\s*DIRECTION \S+ ;", head, re.M) and re.search(r"^\s*USE \S+ ;", head, re.M)):
            lacking.append(name)
    return sorted(lacking)

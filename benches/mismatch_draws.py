"""Mismatch draws of the frequency-setting blocks, read back from ngspice."""

import math
import re

# ngspice draws a sample in netlist order from its seed each time a deck is sourced. These blocks come
# first in the whole macro as in the trial netlist, so both should draw the same values for them.
FREQUENCY_BLOCKS = {"xbias": "bias_gen", "xldo": "ldo", "xdac": "trim_dac", "xspread": "spread_dac", "xring": "ring"}

# each kit device with its own draw: the device inside the kit's subcircuit, and the drawn parameters
MOS = ("delvto", "factuo")
RESISTOR = ("nsmm_rsh", "nsmm_w", "nsmm_l")
DRAWN = {
    "sg13_lv_nmos": ("n", "nsg13_lv_nmos", MOS),
    "sg13_lv_pmos": ("n", "nsg13_lv_pmos", MOS),
    "sg13_hv_nmos": ("n", "nsg13_hv_nmos", MOS),
    "sg13_hv_pmos": ("n", "nsg13_hv_pmos", MOS),
    "rsil": ("n", "nr1", RESISTOR),
    "rhigh": ("n", "nr1", RESISTOR),
    "rppd": ("n", "nr1", RESISTOR),
    "cap_cmim": ("c", "c1", ("scale",)),
}


class DrawError(ValueError):
    """A netlist or a draw that can't be read, or two netlists that drew differently."""


def subcircuit_lines(text, cell):
    """The instance lines of one subcircuit, continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.lower().split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell.lower()
            found |= inside
        elif words[0] == ".ends":
            inside = False
        elif inside and line.startswith("+"):
            if not lines:
                raise DrawError(f"subcircuit {cell} starts with a continuation line")
            lines[-1] += " " + line[1:]
        elif inside:
            lines.append(line)
    if not found:
        raise DrawError(f"the netlist has no subcircuit {cell}")
    return lines


def kit_devices(text, cell):
    """(instance, kit device) of every instance in cell that draws mismatch."""
    devices = []
    for line in subcircuit_lines(text, cell):
        words = line.lower().split()
        if not words[0].startswith("x"):
            continue
        bare = [word for word in words[1:] if "=" not in word]
        if not bare:
            raise DrawError(f"no subcircuit name on the line {line!r}")
        if bare[-1] in DRAWN:
            devices.append((words[0], bare[-1]))
    return devices


def draw_names(text, blocks=FREQUENCY_BLOCKS, top="xdut"):
    """The @-vectors of every draw in the given blocks of the instance top."""
    names = []
    for instance, cell in blocks.items():
        devices = kit_devices(text, cell)
        if not devices:
            raise DrawError(f"subcircuit {cell} holds no kit device that draws mismatch")
        for name, device in devices:
            prefix, inner, parameters = DRAWN[device]
            names += [f"@{prefix}.{top}.{instance}.{name}.{inner}[{parameter}]" for parameter in parameters]
    return names


def read_draws(session, names):
    """{name: value} as the sourced circuit holds them."""
    values = {}
    for name in names:
        session.command(f"let drawn_value = {name}")
        value = float(session.vector("drawn_value")[0])
        if not math.isfinite(value):
            raise DrawError(f"{name} is {value}")
        values[name] = value
    return values


def differences(first, second):
    """The names whose draws differ between two readings, or that only one of them holds."""
    return sorted(name for name in set(first) | set(second) if first.get(name) != second.get(name))


def same_draws(first, second, what):
    """Raise unless both readings hold exactly the same draws."""
    if not first:
        raise DrawError("no draw was read")
    differ = differences(first, second)
    if differ:
        shown = ", ".join(re.sub(r"^@", "", name) for name in differ[:3])
        raise DrawError(f"{what}: {len(differ)} of {len(first)} draws differ, first {shown}")

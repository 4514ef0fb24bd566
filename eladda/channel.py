# ----------------------------------------------------------------------------
# channel.py             Channel netlist with probed or modelled DDAs
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from eladda.netlist import NetlistError, statements, subcircuits

CHANNEL = Path("ip/channel.spice")

# instance in channel, cell, model name, pins that carry the feedback
DDAS = [
    ("xdda1", "dda",        "dda1", ["v3"]),
    ("xdda2", "dda_filter", "dda2", ["v2", "v3"]),
]
PINS = ["vdd", "vss", "v1", "v2", "v3", "v4", "out", "vbp", "vbpc", "ira", "irb"]


class ChannelError(Exception):
    pass


def joined(text):
    return re.sub(r"\n\s*\+", " ", text)


def channel_lines(path=CHANNEL):
    match = re.search(r"(?ims)^\.subckt\s+channel\b.*?^\.ends\b.*?$", joined(Path(path).read_text()))
    if not match:
        raise ChannelError(f"{path} holds no .subckt channel")
    return match[0].split("\n")


def instance(lines, name, cell):
    found = [index for index, line in enumerate(lines)
             if line.split()[:1] == [name]]
    if len(found) != 1:
        raise ChannelError(f"{CHANNEL} has {len(found)} instances named {name}")
    words = lines[found[0]].split()
    if words[-1].lower() != cell:
        raise ChannelError(f"{name} in {CHANNEL} is a {words[-1]}, not a {cell}")
    if len(words) != len(PINS) + 2:
        raise ChannelError(f"{name} has {len(words) - 2} nets, {cell} has {len(PINS)} pins")
    return found[0], words


def check_ports(netlist):
    try:
        lines = statements(Path(netlist).resolve(), Path.cwd())
        library = subcircuits(lines)
    except (NetlistError, UnicodeDecodeError) as error:
        raise ChannelError(str(error)) from None
    for _, cell, _, _ in DDAS:
        # subcircuits() keeps the last of two definitions, so they are counted here
        count = sum(1 for line in lines if [word.lower() for word in line.split()[:2]] == [".subckt", cell])
        if count != 1:
            raise ChannelError(f"the cell netlist defines {cell} {count} times")
        ports = library[cell].ports
        if ports != PINS:
            raise ChannelError(f"{cell} has the ports {' '.join(ports)}, the model {' '.join(PINS)}")


def probed_channel():
    """The channel with a 0 V source in series with every DDA input pin."""
    lines = channel_lines()
    for name, cell, label, _ in DDAS:
        index, words = instance(lines, name, cell)
        sources = []
        for pin in ("v1", "v2", "v3", "v4"):
            position = PINS.index(pin) + 1
            net = words[position]
            words[position] = f"{label}_{pin}"
            sources.append(f"vpin_{label}_{pin} {net} {label}_{pin} dc 0")
        lines[index] = "\n".join([" ".join(words), *sources])
    return "\n".join(lines)


def model_channel(name):
    """The channel with its DDAs as Verilog-A model instances."""
    lines = channel_lines()
    lines[0] = re.sub(r"(?i)^\.subckt\s+channel\b", f".subckt {name}", lines[0])
    for instance_name, cell, label, _ in DDAS:
        index, words = instance(lines, instance_name, cell)
        words[0] = "n" + instance_name[1:]
        words[-1] = f"model_{label}"
        lines[index] = " ".join(words)
    return "\n".join(lines)

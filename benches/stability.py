#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stability.py           Loop gain of both DDAs inside channel.spice
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

CHANNEL = Path("ip/channel.spice")
SENSOR = Path("benches/sensor.spice")

# cell, the net its output must drive, probe number
PROBES = [("dda", "vo1", 1), ("dda_filter", "out", 2)]

FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|^\s*error:|simulation\(s\) aborted|"
                     r"timestep too small|failed!|no such vector|not available")
FIGURE = re.compile(r"^(void: .*|[a-z]\w* = \S+)$")
FIGURES = ["pm1_deg", "fc1_khz", "loop1_dc_db", "pm2_deg", "fc2_khz", "loop2_dc_db"]


class Refusal(Exception):
    pass


# ============================================================================
# Probes in the channel's own netlist
# ============================================================================

def joined(text):
    return re.sub(r"\n\s*\+", " ", text)


def output_position(netlist, cell):
    found = re.findall(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", joined(netlist))
    if len(found) != 1:
        raise Refusal(f"the cell netlist defines {cell} {len(found)} times")
    ports = [word.lower() for word in found[0].split() if "=" not in word]
    if "out" not in ports:
        raise Refusal(f"{cell} has no port named out")
    return ports.index("out") + 1


def probed_channel(text, netlist):
    match = re.search(r"(?ims)^\.subckt\s+channel\b.*?^\.ends\b.*?$", joined(text))
    if not match:
        raise Refusal(f"{CHANNEL} holds no .subckt channel")
    lines = match[0].split("\n")

    for cell, net, number in PROBES:
        found = [index for index, line in enumerate(lines)
                 if line[:1].lower() == "x" and line.split()[-1].lower() == cell]
        if len(found) != 1:
            raise Refusal(f"{CHANNEL} has {len(found)} instances of {cell} in channel, "
                          "and the probe needs exactly one")
        words = lines[found[0]].split()
        position = output_position(netlist, cell)
        if words[position].lower() != net:
            raise Refusal(f"{words[0]} drives {words[position]}, where the probe "
                          f"expects {net}")
        if sum(net in line.lower().split()[1:] for line in lines) < 2:
            raise Refusal(f"nothing in channel loads {net}, so the probe has no loop")

        # series source on the DDA side, shunt source on the load side
        words[position] = f"drive{number}"
        lines[found[0]] = "\n".join([
            " ".join(words),
            f"vprobe{number} {net} drive{number} dc 0 ac 0",
            f"iprobe{number} vss {net} dc 0 ac 0",
        ])
    return "\n".join(lines)


# ============================================================================
# Deck
# ============================================================================

CONTROL = """
.control
* The transient fallback is off, so an operating point that does not
* converge stops the run instead of leaving the channel where it fell.
optran 1 1 1 0 0 0
op

* working channel
let offset_mv = 1000 * (v(out) - v(ref))
if abs(offset_mv) > 150
  echo "void: OUT is $&offset_mv mV from REF at the operating point"
  quit 0
end

* channel gain at 10 Hz
* The window of 8 to 12 is far wider than the gain row's 2 %, so it voids
* only a channel that is dead, latched, inverted or tapped wrongly.
alter @vsigp[acmag] = 1
ac lin 1 10 10
let response = (v(out) - v(ref)) / (v(inp) - v(inn))
let gain = abs(response)
if real(response) < 0
  let gain = -gain
end
if gain < 8 | gain > 12
  echo "void: channel gain of $&gain at 10 Hz, outside 8 to 12"
  quit 0
end
echo "gain_10hz = $&gain"
alter @vsigp[acmag] = 0

* ============================================================================
* gain DDA, probe at vo1
* ============================================================================
alter @v.xc.vprobe1[acmag] = 1
ac dec 40 1 100meg
let tv1 = -v(xc.drive1) / v(xc.vo1)
set vplot1 = $curplot
alter @v.xc.vprobe1[acmag] = 0
alter @i.xc.iprobe1[acmag] = 1
ac dec 40 1 100meg
let ti1 = i(v.xc.vprobe1) / (1 - i(v.xc.vprobe1))
let tv1 = {$vplot1}.tv1
let loop1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let loop1_db = db(loop1)
let loop1_deg = 180 * cph(loop1) / pi
meas ac fc1 when loop1_db=0 fall=1
meas ac phase1 find loop1_deg at=fc1
let pm1 = 180 + phase1
let dc1 = loop1_db[0]
let fc1_khz = fc1 / 1000
echo "pm1_deg = $&pm1"
echo "fc1_khz = $&fc1_khz"
echo "loop1_dc_db = $&dc1"
alter @i.xc.iprobe1[acmag] = 0

* ============================================================================
* filter DDA, probe at out
* ============================================================================
alter @v.xc.vprobe2[acmag] = 1
ac dec 40 1 100meg
let tv2 = -v(xc.drive2) / v(out)
set vplot2 = $curplot
alter @v.xc.vprobe2[acmag] = 0
alter @i.xc.iprobe2[acmag] = 1
ac dec 40 1 100meg
let ti2 = i(v.xc.vprobe2) / (1 - i(v.xc.vprobe2))
let tv2 = {$vplot2}.tv2
let loop2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let loop2_db = db(loop2)
let loop2_deg = 180 * cph(loop2) / pi
meas ac fc2 when loop2_db=0 fall=1
meas ac phase2 find loop2_deg at=fc2
let pm2 = 180 + phase2
let dc2 = loop2_db[0]
let fc2_khz = fc2 / 1000
echo "pm2_deg = $&pm2"
echo "fc2_khz = $&fc2_khz"
echo "loop2_dc_db = $&dc2"
.endc
.end
"""


def deck(folder, header, netlist):
    channel = probed_channel(CHANNEL.read_text(), netlist.read_text())
    return "\n".join([
        f"stability of the eladda channel at {os.environ.get('SIGNOFF_CORNER', 'tt')}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        channel,
        f'.include "{SENSOR.resolve()}"',
        "vsigp sigp gb dc 0 ac 0",
        "vsign sign gb dc 0",
        "xc vdd 0 inp inn ref ib out channel",
        CONTROL,
    ])


# ============================================================================
# Run
# ============================================================================

def simulate(path):
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                              stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if done.returncode or problems:
        reason = problems[0] if problems else f"exit code {done.returncode}"
        raise Refusal(f"ngspice failed: {reason}; see {log}")
    return text


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"stability: {missing} is not set; run it from signoff", file=sys.stderr)
        return 2

    try:
        path = folder / "stability.sp"
        path.write_text(deck(folder, header, netlist))
        text = simulate(path)
    except (Refusal, OSError) as problem:
        print(f"stability: {problem}", file=sys.stderr)
        return 1

    lines = [line.strip() for line in text.split("\n") if FIGURE.match(line.strip())]
    names = {line.split(" = ")[0] for line in lines if not line.startswith("void:")}
    if not any(line.startswith("void:") for line in lines) and not set(FIGURES) <= names:
        print(f"stability: ngspice printed neither a void nor {', '.join(FIGURES)}",
              file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

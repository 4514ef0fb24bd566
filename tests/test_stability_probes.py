# ----------------------------------------------------------------------------
# test_stability_probes.py  Loop probes of the stability script
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "stability.py"

NETLIST = """\
.subckt dda vdd vss v1 v2 v3 v4 out vbp vbpc ira irb
.ends dda
.subckt dda_filter vdd vss v1 v2 v3 v4 out vbp vbpc ira irb
.ends dda_filter
"""


def load():
    spec = importlib.util.spec_from_file_location("stability", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


stability = load()


def channel_text():
    return (ROOT / "ip" / "channel.spice").read_text()


def lines_of(text):
    return [" ".join(line.split()) for line in text.split("\n")]


# ============================================================================
# Probes on the channel as committed
# ============================================================================

def test_probes_sit_between_each_dda_and_its_load():
    lines = lines_of(stability.probed_channel(channel_text(), NETLIST))

    gain_dda = next(line for line in lines if line.endswith(" dda"))
    filter_dda = next(line for line in lines if line.endswith(" dda_filter"))
    assert gain_dda.split()[7] == "drive1"
    assert filter_dda.split()[7] == "drive2"

    # series source positive on the load side, shunt source into the load
    assert "vprobe1 vo1 drive1 dc 0 ac 0" in lines
    assert "iprobe1 vss vo1 dc 0 ac 0" in lines
    assert "vprobe2 out drive2 dc 0 ac 0" in lines
    assert "iprobe2 vss out dc 0 ac 0" in lines


def test_loads_stay_on_the_probed_nets():
    lines = lines_of(stability.probed_channel(channel_text(), NETLIST))
    loads_vo1 = [line.split()[0] for line in lines if "vo1" in line.split()[1:]]
    loads_out = [line.split()[0] for line in lines if "out" in line.split()[1:]]
    assert {"xgain", "xmfb", "cwvo1", "vprobe1", "iprobe1"} <= set(loads_vo1)
    assert {"xmfb", "cwout", "vprobe2", "iprobe2"} <= set(loads_out)
    assert not any(line.startswith("xdda") and " vo1 " in f" {line} "
                   for line in lines)


# ============================================================================
# Refusals
# ============================================================================

def test_refuses_a_missing_filter_dda():
    text = "\n".join(line for line in channel_text().split("\n")
                     if not line.startswith("xdda2"))
    with pytest.raises(stability.Refusal, match="0 instances of dda_filter"):
        stability.probed_channel(text, NETLIST)


def test_refuses_a_second_gain_dda():
    text = channel_text()
    line = next(line for line in text.split("\n") if line.startswith("xdda1"))
    text = text.replace(line, line + "\n" + line.replace("xdda1", "xdda3", 1))
    with pytest.raises(stability.Refusal, match="2 instances of dda"):
        stability.probed_channel(text, NETLIST)


def test_refuses_an_output_on_another_net():
    text = channel_text()
    line = next(line for line in text.split("\n") if line.startswith("xdda1"))
    with pytest.raises(stability.Refusal, match="drives vo2"):
        stability.probed_channel(text.replace(line, line.replace(" vo1 ", " vo2 ")),
                                 NETLIST)


def test_refuses_a_cell_netlist_without_the_dda():
    netlist = NETLIST.split(".subckt dda_filter")[0]
    with pytest.raises(stability.Refusal, match="defines dda_filter 0 times"):
        stability.probed_channel(channel_text(), netlist)


def test_refuses_a_file_without_the_channel():
    with pytest.raises(stability.Refusal, match="no .subckt channel"):
        stability.probed_channel("* empty\n", NETLIST)


def test_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert stability.main() != 0

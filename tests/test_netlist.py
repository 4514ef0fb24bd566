# ----------------------------------------------------------------------------
# test_netlist.py        Flattening of small subcircuit files
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from eladda.netlist import NetlistError, flatten


PAIR = """\
* pair.spice
.subckt half d g s b w=2u l=1u ng=1
xm d g s b sg13_lv_nmos w={w*2} l={l} ng={ng}   $ doubled width
.ends half

.subckt pair out in vss
+ wp=4u
xa out in tail vss half w={wp} l=3u ng=2
xb vss in tail vss half
.ends pair
"""


def test_known_answer(tmp_path):
    (tmp_path / "pair.spice").write_text(PAIR)
    ports, elements = flatten("pair.spice", "pair", tmp_path)
    assert ports == ["out", "in", "vss"]
    found = {element.path: element for element in elements}
    assert sorted(found) == ["xa/xm", "xb/xm"]
    first = found["xa/xm"]
    assert first.model == "sg13_lv_nmos"
    assert first.nodes == ["out", "in", "tail", "vss"]
    assert first.params["w"] == pytest.approx(8e-6)
    assert first.params["l"] == pytest.approx(3e-6)
    assert first.params["ng"] == 2
    assert found["xb/xm"].params["w"] == pytest.approx(4e-6)


def test_internal_nets_named_by_path(tmp_path):
    (tmp_path / "pair.spice").write_text(PAIR.replace("xm d g s b", "xm d g mid b"))
    _, elements = flatten("pair.spice", "pair", tmp_path)
    assert elements[0].nodes[2] == "xa/mid"


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError):
        flatten("absent.spice", "pair", tmp_path)


def test_garbled_file(tmp_path):
    (tmp_path / "pair.spice").write_text(PAIR.replace("w={w*2}", "w={w*}"))
    with pytest.raises(NetlistError):
        flatten("pair.spice", "pair", tmp_path)


def test_unclosed_subcircuit(tmp_path):
    (tmp_path / "pair.spice").write_text(PAIR.replace(".ends pair\n", ""))
    with pytest.raises(NetlistError):
        flatten("pair.spice", "pair", tmp_path)


def test_project_dda():
    ports, elements = flatten("ip/dda.spice", "dda", Path(__file__).resolve().parent.parent)
    assert "out" in ports
    assert any(element.name == "xa1" for element in elements)

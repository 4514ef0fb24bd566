# ----------------------------------------------------------------------------
# test_reduce.py         Merging of parallel fingers in extracted netlists
# ----------------------------------------------------------------------------

import pytest

from eladda.netlist import NetlistError, number
from eladda.reduce import main, reduce


FINGERS = """\
* pair, extracted
.subckt pair out in tail vss
X0 out in tail vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 tail in out vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=1u pre_layout=0
X2 out in tail vss sg13_lv_nmos ad=1p pd=4u
+ as=2p ps=6u w=2u l=1u pre_layout=0
X3 out in tail vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=1u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=3p ps=6u w=2u l=1u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=3p ps=6u w=2u l=1u pre_layout=0
X6 out tail cap_cmim l=10u w=10u
Cw0 out vss 1e-15
.ends pair
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and "sg13_lv_nmos" in tokens:
            params = dict(token.split("=") for token in tokens[6:])
            found[tokens[0]] = (tokens[1:5], {key: number(value) for key, value in params.items()})
    return found


def test_parallel_fingers_merge():
    text, count = reduce(FINGERS)
    found = devices(text)
    assert count == 3
    assert sorted(found) == ["X0", "X3", "X4"]

    # three 2u fingers, one of them turned round
    nodes, params = found["X0"]
    assert nodes == ["out", "in", "tail", "vss"]
    assert params["w"] == pytest.approx(6e-6)
    assert params["ng"] == 3
    assert params["ad"] == pytest.approx(3e-12)      # 1p + 1p + 1p on out
    assert params["as"] == pytest.approx(7e-12)      # 2p + 3p + 2p on tail
    assert params["pd"] == pytest.approx(12e-6)      # 4u + 4u + 4u on out
    assert params["ps"] == pytest.approx(20e-6)      # 6u + 8u + 6u on tail
    assert params["pre_layout"] == 0


def test_other_width_and_dummies():
    found = devices(reduce(FINGERS)[0])
    assert found["X3"][1]["w"] == pytest.approx(4e-6)
    assert found["X3"][1]["ng"] == 1
    nodes, params = found["X4"]
    assert nodes == ["vss"] * 4
    assert params["ng"] == 2
    assert params["ad"] == pytest.approx(4e-12)      # half of 2 x (1p + 3p)
    assert params["as"] == pytest.approx(4e-12)


def test_other_lines_pass_through():
    text = reduce(FINGERS)[0]
    assert "X6 out tail cap_cmim l=10u w=10u" in text
    assert "Cw0 out vss 1e-15" in text
    assert text.index(".subckt pair") < text.index("X0 ") < text.index(".ends pair")


def test_garbled_parameter():
    with pytest.raises(NetlistError, match="X0"):
        reduce("X0 d g s b sg13_lv_nmos w=2u l=1u ad\n")


def test_multiplier_refused():
    with pytest.raises(NetlistError, match="m is not merged"):
        reduce("X0 d g s b sg13_lv_nmos w=2u l=1u m=2\n")


def test_missing_length():
    with pytest.raises(NetlistError, match="no l"):
        reduce("X0 d g s b sg13_lv_nmos w=2u\n")


def test_command_line(tmp_path, capsys):
    source = tmp_path / "pair.spice"
    source.write_text(FINGERS)
    output = tmp_path / "out" / "pair_merged.spice"
    assert main([str(source), "-o", str(output)]) == 0
    assert "6 MOS fingers as 3 devices" in output.read_text().splitlines()[0]
    assert main([str(tmp_path / "absent.spice"), "-o", str(output)]) == 1
    source.write_text("* no devices\nR1 a b 1k\n")
    assert main([str(source), "-o", str(output)]) == 1
    assert "no kit MOS device" in capsys.readouterr().err

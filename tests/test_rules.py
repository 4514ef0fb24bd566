# ----------------------------------------------------------------------------
# test_rules.py          LU.b and wide-line spacing on small layouts
# ----------------------------------------------------------------------------

import math

import klayout.db as db
import pytest

from eladda.rules import RuleError, check, main


ACTIV  = (1, 0)
CONT   = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
IND    = (27, 0)
TOP2   = (134, 0)
PSD    = (14, 0)
NWELL  = (31, 0)


# ----------------------------------------------------------------------------
# Layout writing
# ----------------------------------------------------------------------------

def write(path, shapes, texts=()):
    """shapes: {(layer, datatype): [(left, bottom, right, top) in um]}, texts on Metal1's text layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    for number, text in enumerate(texts):
        cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText(text, db.DTrans(db.DVector(number, 0))))
    layout.write(str(path))
    return path


def tie(x=0.0, y=0.0, contacted=True):
    """A 1 um substrate tie with its lower left corner at (x, y)."""
    shapes = {ACTIV: [(x, y, x + 1, y + 1)], PSD: [(x - 0.03, y - 0.03, x + 1.03, y + 1.03)]}
    if contacted:
        shapes[CONT] = [(x + 0.42, y + 0.42, x + 0.58, y + 0.58)]
    return shapes


def merged(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def counts(tmp_path, *parts):
    return check(write(tmp_path / "case.gds", merged(tie(-50, -50), *parts)))


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("far, expected", [(19.9, 0), (20.1, 1)])
def test_n_plus_strip_end_against_the_reach(tmp_path, far, expected):
    # tie edge at x = 1, so the strip's far end lies at distance far
    n_plus = {ACTIV: [(1.5, 0.2, 1 + far, 0.8)]}
    assert counts(tmp_path, tie(), n_plus)["lu_b"] == expected


@pytest.mark.parametrize("corner, expected", [(14.1, 0), (14.2, 1)])
def test_reach_is_a_circle(tmp_path, corner, expected):
    # a square reach would cover (14.2, 14.2) from the tie's corner, at 20.08 um
    spot = 1 + corner
    n_plus = {ACTIV: [(spot - 0.3, spot - 0.3, spot, spot)]}
    assert counts(tmp_path, tie(), n_plus)["lu_b"] == expected


def test_part_of_an_area_beyond_reach_is_counted(tmp_path):
    n_plus = {ACTIV: [(1.5, 0.2, 30.0, 0.8)]}
    assert counts(tmp_path, tie(), n_plus)["lu_b"] == 1


def test_each_area_beyond_reach_counts_once(tmp_path):
    n_plus = {ACTIV: [(30, 0, 31, 1), (30, 10, 31, 11), (30, 20, 31, 21)]}
    assert counts(tmp_path, tie(), n_plus)["lu_b"] == 3


def test_tie_without_contact_does_not_count(tmp_path):
    n_plus = {ACTIV: [(5, 0, 6, 1)]}
    assert counts(tmp_path, tie(contacted=False), n_plus)["lu_b"] == 1
    assert counts(tmp_path, tie(), n_plus)["lu_b"] == 0


def test_n_plus_in_a_well_and_p_plus_are_not_judged(tmp_path):
    in_well = {ACTIV: [(40, 0, 41, 1)], NWELL: [(39, -1, 42, 2)]}
    p_plus = {ACTIV: [(40, 10, 41, 11)], PSD: [(39.8, 9.8, 41.2, 11.2)]}
    assert counts(tmp_path, tie(), in_well, p_plus)["lu_b"] == 0


# ----------------------------------------------------------------------------
# Space beside wide lines
# ----------------------------------------------------------------------------

def lines(layer, width, space, run, other=0.2, length=None):
    """A wide line and a narrow one above it, overlapping over run."""
    length = length or run + 4
    wide = (0, 0, length, width)
    narrow = (2, width + space, 2 + run, width + space + other)
    return {layer: [wide, narrow]}


@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_space_beside_a_wide_line(tmp_path, space, expected):
    assert counts(tmp_path, lines(METAL1, 1.0, space, 5.0))["wide_m1_e"] == expected


@pytest.mark.parametrize("width, expected", [(0.29, 0), (0.31, 1)])
def test_metal1_width_threshold(tmp_path, width, expected):
    assert counts(tmp_path, lines(METAL1, width, 0.2, 5.0))["wide_m1_e"] == expected


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_metal1_run_threshold(tmp_path, run, expected):
    assert counts(tmp_path, lines(METAL1, 1.0, 0.2, run, length=6))["wide_m1_e"] == expected


@pytest.mark.parametrize("space, run, expected", [(0.55, 12, 1), (0.65, 12, 0), (0.55, 9, 0)])
def test_metal1_very_wide_lines(tmp_path, space, run, expected):
    found = counts(tmp_path, lines(METAL1, 12, space, run, other=12, length=16))
    assert found["wide_m1_f"] == expected
    assert found["wide_m1_e"] == 0


@pytest.mark.parametrize("space, expected", [(0.23, 1), (0.25, 0)])
def test_upper_metal_space_beside_a_wide_line(tmp_path, space, expected):
    assert counts(tmp_path, lines(METAL3, 0.5, space, 5.0))["wide_mn_e"] == expected


@pytest.mark.parametrize("width, expected", [(0.38, 0), (0.40, 1)])
def test_metal2_width_threshold(tmp_path, width, expected):
    assert counts(tmp_path, lines(METAL2, width, 0.22, 5.0))["wide_mn_e"] == expected


@pytest.mark.parametrize("space, run, expected", [(0.55, 12, 1), (0.65, 12, 0), (0.55, 9, 0)])
def test_metal5_very_wide_lines(tmp_path, space, run, expected):
    found = counts(tmp_path, lines(METAL5, 12, space, run, other=12, length=16))
    assert found["wide_mn_f"] == expected
    assert found["wide_mn_e"] == 0


@pytest.mark.parametrize("space, run, expected", [(4.9, 60, 1), (5.1, 60, 0), (4.9, 40, 0)])
def test_top_metal2_wide_lines(tmp_path, space, run, expected):
    assert counts(tmp_path, lines(TOP2, 6, space, run, other=2.0, length=70))["wide_tm2_br"] == expected


@pytest.mark.parametrize("width, expected", [(4.9, 0), (5.1, 1)])
def test_top_metal2_width_threshold(tmp_path, width, expected):
    assert counts(tmp_path, lines(TOP2, width, 4.0, 60, other=2.0, length=70))["wide_tm2_br"] == expected


def test_top_metal2_under_an_inductor_is_not_judged(tmp_path):
    inductor = {IND: [(-1, -1, 71, 7)]}
    found = counts(tmp_path, lines(TOP2, 6, 4.0, 60, other=2.0, length=70), inductor)
    assert found["wide_tm2_br"] == 0


def test_a_gap_between_two_wide_lines_counts_once(tmp_path):
    found = counts(tmp_path, lines(METAL1, 1.0, 0.2, 5.0, other=1.0))
    assert found["wide_m1_e"] == 1
    assert found["wide_space"] == 1


def test_clean_layout(tmp_path):
    n_plus = {ACTIV: [(1.5, 0.2, 15, 0.8)]}
    wide = lines(METAL1, 1.0, 0.3, 5.0)
    upper = {METAL3: [(0, 10, 20, 10.5), (0, 10.8, 20, 11.0)]}
    found = counts(tmp_path, tie(), n_plus, wide, upper)
    assert set(found.values()) == {0}
    assert {"lu_b", "wide_space"} <= set(found)


# ----------------------------------------------------------------------------
# Ports against the netlist
# ----------------------------------------------------------------------------

NETLIST = """* extracted
.subckt other a b
.ends other
.subckt case vdd vss
+ in out w=1
X0 out in vss vss sg13_lv_nmos w=1u l=1u
.ends case
"""


def labelled(tmp_path, texts):
    return write(tmp_path / "case.gds", merged(tie(), {ACTIV: [(1.5, 0.2, 5, 0.8)]}), texts)


def test_labels_that_match_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    found = check(labelled(tmp_path, ["VDD", "vss", "in", "out"]), netlist=netlist)
    assert found["lu_b"] == 0


@pytest.mark.parametrize("texts, named", [
    (["vdd", "vss", "in"], "ports not labelled out"),
    (["vdd", "vss", "in", "out", "spare"], "labels that are no port spare"),
])
def test_labels_that_differ_from_the_netlist(tmp_path, texts, named):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(RuleError, match=named):
        check(labelled(tmp_path, texts), netlist=netlist)


def test_netlist_without_the_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("case", "another"))
    with pytest.raises(RuleError, match="no subcircuit case"):
        check(labelled(tmp_path, ["vdd", "vss", "in", "out"]), netlist=netlist)


def test_missing_netlist(tmp_path, capsys):
    path = labelled(tmp_path, ["vdd", "vss", "in", "out"])
    with pytest.raises(RuleError, match="no such netlist"):
        check(path, netlist=tmp_path / "absent.spice")
    assert main([str(path), "--netlist", str(tmp_path / "absent.spice")]) == 2
    assert "no such netlist" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(RuleError, match="no such GDS"):
        check(tmp_path / "absent.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(RuleError, match="not a readable layout"):
        check(path)


def test_truncated_file(tmp_path):
    path = write(tmp_path / "whole.gds", merged(tie(), lines(METAL1, 1.0, 0.3, 5.0)))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(RuleError):
        check(cut)


def test_layout_without_activ(tmp_path):
    with pytest.raises(RuleError, match="no Activ"):
        check(write(tmp_path / "bare.gds", lines(METAL1, 1.0, 0.3, 5.0)))


def test_command_line(tmp_path, capsys):
    path = write(tmp_path / "case.gds", merged(tie(), {ACTIV: [(1.5, 0.2, 1 + 25, 0.8)]}))
    assert main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "lu_b = 1" in printed.splitlines()
    assert "wide_space = 0" in printed.splitlines()
    assert main([str(tmp_path / "absent.gds")]) == 2
    assert "rules: error:" in capsys.readouterr().err
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"GDS" * 100)
    assert main([str(garbled)]) == 2
    assert "not a readable layout" in capsys.readouterr().err


def test_distances_in_the_cases():
    # the circle case sits on either side of 20 um
    assert math.hypot(14.1, 14.1) < 20 < math.hypot(14.2, 14.2)

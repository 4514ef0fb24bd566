# ----------------------------------------------------------------------------
# rules.py               Latch-up and wide-line spacing checks on a GDS
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from eladda.netlist import NetlistError, statements, subcircuits


# ============================================================================
# Layers (layer, datatype) and limits (um)
# ============================================================================

ACTIV        = (1, 0)
CONT         = (6, 0)
NSD_BLOCK    = (7, 21)
PSD          = (14, 0)
NWELL        = (31, 0)
PWELL_BLOCK  = (46, 21)
DIGISUB      = (60, 0)
IND          = (27, 0)

TIE_REACH    = 20.0           # LU.b
CIRCLE_SIDES = 256            # reach disc, 1.5 nm short of the radius at worst


@dataclass(frozen=True)
class WideRule:
    name: str
    layers: tuple
    width: float              # lines wider than this
    run: float                # over a parallel run longer than this
    space: float
    exclude: tuple = ()       # layers under which no line counts as wide


WIDE_RULES = (
    WideRule("M1.e",   ((8, 0),),                               0.30,  1.0, 0.22),
    WideRule("M1.f",   ((8, 0),),                               10.0, 10.0, 0.60),
    WideRule("Mn.e",   ((10, 0), (30, 0), (50, 0), (67, 0)),    0.39,  1.0, 0.24),
    WideRule("Mn.f",   ((10, 0), (30, 0), (50, 0), (67, 0)),    10.0, 10.0, 0.60),
    WideRule("TM2.bR", ((134, 0),),                             5.0,  50.0, 5.00, (IND,)),
)


class RuleError(RuntimeError):
    pass


# ============================================================================
# Reading
# ============================================================================

def read_top(path, cell=None):
    """The layout and its top cell, flattened into regions on demand."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    if cell:
        if not layout.has_cell(cell):
            raise RuleError(f"{path}: has no cell {cell}")
        top = layout.cell(cell)
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
        top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: cell {top.name} is empty")
    return layout, top


def region(layout, top, *layers):
    found = db.Region()
    for number, datatype in layers:
        index = layout.find_layer(number, datatype)
        if index is not None:
            found.insert(db.Region(top.begin_shapes_rec(index)))
    return found.merged()


def markers(edge_pairs):
    """Merged marker polygons, so a gap seen from both of its sides counts once."""
    return edge_pairs.polygons(1).merged()


# ============================================================================
# LU.b
# ============================================================================

def latchup_b(layout, top):
    """N+ Activ in the p-well farther than 20 um from every contacted substrate tie."""
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    digisub = region(layout, top, DIGISUB)
    extent = db.Region(top.bbox())
    pwell = extent - region(layout, top, PWELL_BLOCK) - nwell - (digisub - digisub.sized(-1))

    n_plus = activ - region(layout, top, PSD, NSD_BLOCK)
    n_plus_pwell = n_plus & pwell
    ties = ((activ & region(layout, top, PSD)) & pwell).interacting(region(layout, top, CONT))

    reach = round(TIE_REACH / layout.dbu)
    disc = db.Polygon([db.Point(round(reach * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                round(reach * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                       for k in range(CIRCLE_SIDES)])
    covered = ties.minkowski_sum(disc).merged() if not ties.is_empty() else db.Region()
    return n_plus_pwell - covered


# ============================================================================
# Space beside wide lines
# ============================================================================

def wide_space(layout, top, rule):
    """Markers where a line wider than the rule's width runs too close to another."""
    found = db.Region()
    half = round(rule.width / 2 / layout.dbu)
    for layer in rule.layers:
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue
        wide = metal - region(layout, top, *rule.exclude)
        wide = wide.sized(-half).sized(half) & wide
        # Shielding is off because a wide line hides a gap that its own copy in
        # the wide region faces, and two wide lines would then pass unseen.
        pairs = metal.separation_check(
            wide, round(rule.space / layout.dbu), False, db.Region.Projection, None,
            round(rule.run / layout.dbu) + 1, None, False)
        found.insert(markers(pairs))
    return found.merged()


# ============================================================================
# Ports against the simulated netlist
# ============================================================================

def subckt_ports(path, cell):
    """Ports of one subcircuit in a SPICE netlist, in lower case."""
    try:
        library = subcircuits(statements(Path(path).resolve(), Path.cwd()))
    except (NetlistError, UnicodeDecodeError) as error:
        raise RuleError(str(error)) from None
    if cell.lower() not in library:
        raise RuleError(f"{path}: has no subcircuit {cell}")
    return library[cell.lower()].ports


def labels(layout, top):
    """Texts drawn in the top cell itself, in lower case."""
    found = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.add(shape.text_string.lower())
    return found


def match_ports(layout, top, netlist):
    """Refuse a layout whose port labels differ from the netlist's ports."""
    ports = set(subckt_ports(netlist, top.name))
    drawn = labels(layout, top)
    unlabelled, foreign = sorted(ports - drawn), sorted(drawn - ports)
    if unlabelled or foreign:
        raise RuleError(f"cell {top.name} is not the circuit of {netlist}: ports not labelled "
                        f"{' '.join(unlabelled) or 'none'}, labels that are no port {' '.join(foreign) or 'none'}")


# ============================================================================
# Report
# ============================================================================

def check(path, cell=None, netlist=None):
    """{figure name: violation count} for one layout."""
    layout, top = read_top(path, cell)
    if netlist is not None:
        match_ports(layout, top, netlist)
    if region(layout, top, ACTIV).is_empty():
        raise RuleError(f"{path}: cell {top.name} has no Activ, so LU.b has nothing to judge")
    counts = {"lu_b": latchup_b(layout, top).count()}
    for rule in WIDE_RULES:
        counts["wide_" + rule.name.replace(".", "_").lower()] = wide_space(layout, top, rule).count()
    counts["wide_space"] = sum(value for key, value in counts.items() if key.startswith("wide_"))
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count LU.b and wide-line spacing violations in a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--netlist", help="SPICE netlist whose subcircuit of the cell must have the layout's port labels")
    args = parser.parse_args(argv)
    try:
        counts = check(args.gds, args.cell, args.netlist)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    for name, value in counts.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

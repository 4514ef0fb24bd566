# ----------------------------------------------------------------------------
# reduce.py              Parallel MOS fingers of an extracted netlist merged
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from eladda.netlist import NetlistError, number

MOS_MODELS = {"sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos"}
SUMMED = ("ad", "as", "pd", "ps")


# ============================================================================
# Reading
# ============================================================================

def joined_lines(text):
    """Lines with their '+' continuations joined, comments kept as they are."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines or lines[-1].startswith("*"):
                raise NetlistError(f"continuation with nothing to continue: {line!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mos_of(line):
    """(name, drain, gate, source, bulk, model, params) of a kit MOS line, else None."""
    tokens = line.split()
    if len(tokens) < 6 or tokens[0][0] not in "xX" or tokens[5].lower() not in MOS_MODELS:
        return None
    params = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals or not value:
            raise NetlistError(f"{tokens[0]}: cannot read {token!r}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{tokens[0]}: no {key}")
    return tokens[0], *tokens[1:5], tokens[5].lower(), params


def value(name, params, key, default=None):
    if key not in params:
        if default is None:
            raise NetlistError(f"{name}: no {key}")
        return default
    result = number(params[key])
    if result is None:
        raise NetlistError(f"{name}: {key}={params[key]} is not a number")
    return result


# ============================================================================
# Merging
# ============================================================================

def reduce(text):
    """Netlist text with every group of parallel fingers written as one device."""
    output, groups, order = [], {}, []
    for line in joined_lines(text):
        device = mos_of(line)
        if device is None:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, params = device
        fingers = value(name, params, "ng", 1.0)
        width, length = value(name, params, "w"), value(name, params, "l")

        # drain and source are interchangeable, so a finger is keyed by its
        # two diffusion nets in a fixed order and its areas follow the net
        first, second = sorted((drain, source))
        others = tuple(sorted((key, setting) for key, setting in params.items()
                              if key not in SUMMED + ("w", "l", "ng", "m")))
        if value(name, params, "m", 1.0) != 1.0:
            raise NetlistError(f"{name}: m is not merged")
        key = (model, first, second, gate, bulk, round(width / fingers * 1e9), round(length * 1e9), others)
        if key not in groups:
            groups[key] = {"name": name, "w": 0.0, "ng": 0.0, "at": {first: [0.0, 0.0], second: [0.0, 0.0]}}
            order.append((len(output), key))
            output.append(None)
        group = groups[key]
        group["w"] += width
        group["ng"] += fingers
        at_drain = value(name, params, "ad", 0.0), value(name, params, "pd", 0.0)
        at_source = value(name, params, "as", 0.0), value(name, params, "ps", 0.0)
        for net, (area, perimeter) in ((drain, at_drain), (source, at_source)):
            group["at"][net][0] += area
            group["at"][net][1] += perimeter

    for place, key in order:
        model, first, second, gate, bulk, _, length_nm, others = key
        group = groups[key]
        (ad, pd), (as_, ps) = group["at"][first], group["at"][second]
        if first == second:
            # drain and source on one net (a dummy), so the sum holds both
            ad, pd = as_, ps = ad / 2, pd / 2
        fields = [group["name"], first, gate, second, bulk, model,
                  f"w={group['w']:.6g}", f"l={length_nm * 1e-9:.6g}", f"ng={round(group['ng'])}",
                  f"ad={ad:.6g}", f"pd={pd:.6g}", f"as={as_:.6g}", f"ps={ps:.6g}",
                  *(f"{option}={setting}" for option, setting in others)]
        output[place] = " ".join(fields)
    return "\n".join(output) + "\n", len(groups)


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel MOS fingers of an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        before = sum(1 for line in joined_lines(text) if mos_of(line))
        if not before:
            raise NetlistError(f"{args.netlist}: no kit MOS device")
        reduced, after = reduce(text)
    except (OSError, NetlistError) as error:
        print(f"reduce: error: {error}", file=sys.stderr)
        return 1
    header = f"* written by eladda/reduce.py from {args.netlist}: {before} MOS fingers as {after} devices\n"
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(header + reduced)
    print(f"reduce: {args.netlist}: {before} MOS fingers as {after} devices in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

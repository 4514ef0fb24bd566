# ----------------------------------------------------------------------------
# netlist.py             Flattening of the project's SPICE subcircuits
# ----------------------------------------------------------------------------

import ast
import operator
import re
from dataclasses import dataclass
from pathlib import Path


class NetlistError(RuntimeError):
    pass


@dataclass
class Element:
    path: str                 # instance names from the top down, joined by "/"
    model: str
    nodes: list
    params: dict              # SI units

    @property
    def name(self):
        return self.path.rsplit("/", 1)[-1]


@dataclass
class Subckt:
    name: str
    ports: list
    defaults: dict            # expressions, evaluated in the instance's scope
    lines: list


# ============================================================================
# Numbers and expressions
# ============================================================================

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?i)^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")
TOKEN = re.compile(r"(?i)(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?(?![\w.])")

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
             ast.UAdd: operator.pos}
FUNCTIONS = {"max": max, "min": min, "abs": abs, "sqrt": lambda value: value ** 0.5}


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def evaluate(text, scope):
    """Value of a SPICE parameter: a number with a scale suffix or a {braced expression}."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    plain = number(text)
    if plain is not None:
        return plain
    source = TOKEN.sub(lambda match: repr(number(match.group(0))), text.lower())
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise NetlistError(f"cannot read the expression {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise NetlistError(f"{text!r} names the unknown parameter {node.id}")
            return scope[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
            return FUNCTIONS[node.func.id](*(walk(argument) for argument in node.args))
        raise NetlistError(f"cannot evaluate {text!r}")

    return walk(tree)


# ============================================================================
# Reading
# ============================================================================

def statements(path, root):
    """Logical lines of a file and the files it includes, comments removed."""
    path = Path(path)
    if not path.is_absolute():
        path = root / path
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    joined = []
    for line in path.read_text().splitlines():
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}: continuation line before any statement")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = []
    for line in joined:
        words = line.split()
        if words[0].lower() == ".include":
            found += statements(words[1].strip("'\""), root)
        else:
            found.append(line)
    return found


def split_params(words):
    """Words without '=' and the k=v pairs, which may be spaced around '='."""
    text = " ".join(words)
    text = re.sub(r"\s*=\s*", "=", text)
    plain, params = [], {}
    for word in text.split():
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            plain.append(word.lower())
    return plain, params


def subcircuits(lines):
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"subcircuit {words[1]} starts inside {current.name}")
            plain, params = split_params(words[1:])
            current = Subckt(plain[0], plain[1:], params, [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(".ends outside a subcircuit")
            found[current.name] = current
            current = None
        elif current:
            current.lines.append(line)
    if current:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return found


# ============================================================================
# Flattening
# ============================================================================

def flatten(path, cell, root="."):
    """Leaf elements of one subcircuit, with every parameter evaluated.

    Instances of subcircuits that the files do not define (the kit's devices)
    are the leaves. Nets inside lower levels are named by their path.
    """
    root = Path(root)
    library = subcircuits(statements(path, root))
    if cell.lower() not in library:
        raise NetlistError(f"{path}: has no subcircuit {cell}")
    top = library[cell.lower()]
    elements = []

    def expand(subckt, prefix, nets, overrides):
        scope = {}
        for key, value in subckt.defaults.items():
            scope[key] = overrides[key] if key in overrides else evaluate(value, scope)

        def net(local):
            if local in nets:
                return nets[local]
            return local if local in ("0", "gnd") else prefix + local

        for line in subckt.lines:
            words = line.split()
            if words[0].startswith("."):
                if words[0].lower() in (".param", ".model", ".subckt", ".ends"):
                    raise NetlistError(f"{subckt.name}: {words[0]} inside a subcircuit is not read here")
                continue
            plain, params = split_params(words)
            name = plain[0]
            if name[0] != "x":
                raise NetlistError(f"{subckt.name}: {name} is no subcircuit instance")
            model, pins = plain[-1], [net(node) for node in plain[1:-1]]
            values = {key: evaluate(value, scope) for key, value in params.items()}
            if model in library:
                child = library[model]
                if len(pins) != len(child.ports):
                    raise NetlistError(f"{subckt.name}: {name} has {len(pins)} nodes, {model} has {len(child.ports)} ports")
                unknown = set(values) - set(child.defaults)
                if unknown:
                    raise NetlistError(f"{subckt.name}: {name} sets {' '.join(sorted(unknown))}, which {model} lacks")
                expand(child, prefix + name + "/", dict(zip(child.ports, pins)), values)
            else:
                elements.append(Element(prefix + name, model, pins, values))

    expand(top, "", {port: port for port in top.ports}, {})
    return top.ports, elements

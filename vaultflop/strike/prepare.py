# ============================================================================
# prepare.py  Netlists with one top-level kit model card per device
# ============================================================================

import ast
import math
import re
from dataclasses import dataclass
from pathlib import Path

from vaultflop.characterize.corners import CornerError, kit_root
from vaultflop.strike.environment import BenchError

GENERATOR = "vaultflop.strike.prepare"
DEVICES   = ("sg13_hv_nmos", "sg13_hv_pmos")
MODULES   = "sg13g2_moshv_mod.lib"
CARDS     = "sg13g2_moshv_parm.lib"

# The kit's subcircuits read their model file inside every instance, so a
# deck of five flip-flops parses about two thousand cards. A prepared netlist
# holds one top-level card for each device of a cell instead, which every
# copy of the cell shares. The card reads w, l, ng, pre_layout and rfmode, so
# each is written into it as a number. The corner parameters
# (sg13g2_hv_nmos_vfbo and the rest) and SWSOA stay names, which the corner
# section of the header defines.
#
# Give every device its own card even where two have one geometry. ngspice
# loads the devices of a card together, so a shared card changes the order of
# the matrix sums, and at tt 27 C before the falling edge with Q = D = 1 the
# operating point of vf_dicedfs_1 then went through a singular matrix into
# gmin stepping, where the kit's subcircuits converged.
CARD_KEYS = ("w", "l", "ng", "pre_layout", "rfmode")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER   = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
TOKEN    = re.compile(r"(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)|([A-Za-z_]\w*)")
PAIR     = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s'{}]+)")
FUNCTIONS = {"max": max, "min": min, "floor": math.floor, "abs": abs}


class PrepareError(BenchError):
    pass


# ----------------------------------------------------------------------------
# Expressions of the kit's subcircuits
# ----------------------------------------------------------------------------

def _python(text: str) -> str:
    """Kit expression with every name but a function renamed, so that 'as' parses."""
    def rename(match):
        number, name = match.groups()
        if number is not None or name in FUNCTIONS:
            return match.group(0)
        return f"v_{name}"
    return TOKEN.sub(rename, text.strip().strip("'{}"))


def evaluate(text: str, values: dict, where: str) -> float:
    """Value of a kit expression (arithmetic, comparisons, max, min, floor, abs)."""
    try:
        tree = ast.parse(_python(text), mode="eval")
    except SyntaxError:
        raise PrepareError(f"{where}: cannot read the expression {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            name = node.id[2:]
            if name not in values:
                raise PrepareError(f"{where}: the expression {text!r} reads {name}, which has no value")
            return float(values[name])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp):
            left, right = walk(node.left), walk(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                return operations[type(node.op)]()
        if isinstance(node, ast.Compare) and len(node.ops) == 1:
            left, right = walk(node.left), walk(node.comparators[0])
            tests = {ast.Eq: left == right, ast.NotEq: left != right, ast.Lt: left < right,
                     ast.LtE: left <= right, ast.Gt: left > right, ast.GtE: left >= right}
            if type(node.ops[0]) in tests:
                return float(tests[type(node.ops[0])])
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS
                and not node.keywords):
            return float(FUNCTIONS[node.func.id](*(walk(argument) for argument in node.args)))
        raise PrepareError(f"{where}: the expression {text!r} holds {ast.dump(node)[:40]}, "
                           "which the preparation does not evaluate")

    try:
        return walk(tree)
    except ZeroDivisionError:
        raise PrepareError(f"{where}: the expression {text!r} divides by zero") from None


def number(text: str, where: str) -> float:
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise PrepareError(f"{where}: {text!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise PrepareError(f"{where}: {text!r} is not a finite number")
    return value


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

def _statements(path: Path, what: str = "kit file") -> list:
    """(line number, text) of each statement, continuation lines joined."""
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise PrepareError(f"{path}: no such {what}") from None
    except UnicodeDecodeError:
        raise PrepareError(f"{path}: not a text {what}") from None
    result = []
    for number_, line in enumerate(lines, start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not result:
                raise PrepareError(f"{path}:{number_}: a continuation line opens the {what}")
            result[-1] = (result[-1][0], result[-1][1] + " " + stripped[1:])
        else:
            result.append((number_, stripped))
    return result


@dataclass(frozen=True)
class Branch:
    conditions: tuple    # (expression, wanted truth)
    model:      str
    params:     tuple    # (instance parameter, kit expression)
    element:    str      # the kit's device line, continuation lines joined


@dataclass(frozen=True)
class Subcircuit:
    name:     str
    defaults: dict       # parameter to default text
    branches: tuple
    path:     Path
    header:   str        # the kit's .subckt line, continuation lines joined


def read_subcircuit(path: Path, name: str) -> Subcircuit:
    statements = _statements(path)
    starts = [index for index, (_, text) in enumerate(statements)
              if text.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise PrepareError(f"{path}: {len(starts)} definitions of {name}, expected one")
    line, header = statements[starts[0]]
    defaults = {key.lower(): value for key, value in PAIR.findall(header)}

    branches, stack = [], []
    for line, text in statements[starts[0] + 1:]:
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".ends":
            if stack:
                raise PrepareError(f"{path}:{line}: {name} ends inside an .if")
            return Subcircuit(name, defaults, tuple(branches), path, header)
        if keyword == ".if":
            stack.append((text[3:].strip(), True))
        elif keyword == ".else":
            if not stack:
                raise PrepareError(f"{path}:{line}: .else outside an .if")
            stack[-1] = (stack[-1][0], False)
        elif keyword == ".endif":
            if not stack:
                raise PrepareError(f"{path}:{line}: .endif outside an .if")
            stack.pop()
        elif keyword == ".include":
            continue
        elif keyword[0] == "n":
            plain = []
            for word in words:
                if "=" in word:
                    break
                plain.append(word)
            if len(plain) != 6:
                raise PrepareError(f"{path}:{line}: {words[0]} has no four terminals and a model")
            params = tuple((key.lower(), value) for key, value in PAIR.findall(text))
            branches.append(Branch(tuple(stack), plain[5].lower(), params, text))
        else:
            raise PrepareError(f"{path}:{line}: {words[0]} inside {name}, which the preparation does not read")
    raise PrepareError(f"{path}: {name} has no .ends")


def read_card(path: Path, model: str) -> tuple:
    """Kind and (parameter, value text) pairs of one .model card."""
    for line, text in _statements(path):
        words = text.split()
        if words[0].lower() == ".model" and len(words) > 2 and words[1].lower() == model:
            pairs = tuple((key.lower(), value) for key, value in PAIR.findall(" ".join(words[3:])))
            if not pairs:
                raise PrepareError(f"{path}:{line}: the card {model} holds no parameter")
            return words[2], pairs
    raise PrepareError(f"{path}: no card {model}")


@dataclass(frozen=True)
class Kit:
    subcircuits: dict    # device name to Subcircuit
    cards:       dict    # model name to (kind, pairs)


def read_kit(pdk_root=None) -> Kit:
    try:
        root = Path(pdk_root or kit_root())
    except CornerError as error:
        raise PrepareError(str(error)) from None
    models = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    subcircuits = {device: read_subcircuit(models / MODULES, device) for device in DEVICES}
    wanted = {branch.model for subcircuit in subcircuits.values() for branch in subcircuit.branches}
    cards = {model: read_card(models / CARDS, model) for model in sorted(wanted)}
    return Kit(subcircuits, cards)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:   str
    nets:   tuple
    kind:   str          # sg13_hv_nmos or sg13_hv_pmos
    values: dict         # every parameter of the kit's subcircuit, as a number
    where:  str          # file and line


def read_device(words: list, subcircuit: Subcircuit, where: str) -> Device:
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) != 5:
        raise PrepareError(f"{where}: {words[0]} is not a device with drain, gate, source, bulk and model")
    values = {}
    for key, text in subcircuit.defaults.items():
        values[key] = number(text, f"{subcircuit.path}: default {key}")
    for word in words[1:]:
        if "=" not in word:
            continue
        key, _, text = word.partition("=")
        key = key.lower()
        if key not in subcircuit.defaults:
            raise PrepareError(f"{where}: {words[0]} sets {key}, which the preparation does not map")
        values[key] = number(text, f"{where}: {words[0]} {key}")
    for key in ("w", "l", "ng", "m"):
        if values[key] <= 0:
            raise PrepareError(f"{where}: {words[0]} has {key} = {values[key]:g}")
    return Device(words[0], tuple(plain[:4]), plain[4].lower(), values, where)


def branch(device: Device, subcircuit: Subcircuit) -> Branch:
    chosen = [candidate for candidate in subcircuit.branches
              if all(bool(evaluate(condition, device.values, device.where)) == wanted
                     for condition, wanted in candidate.conditions)]
    if len(chosen) != 1:
        raise PrepareError(f"{device.where}: {len(chosen)} branches of {subcircuit.name} apply to {device.name}")
    return chosen[0]


def card_text(name: str, kind: str, pairs: tuple, values: dict, declared, where: str) -> str:
    """The kit's card with the subcircuit parameters written as numbers."""
    fixed = {key: values[key] for key in CARD_KEYS}

    def substitute(match):
        number_, word = match.groups()
        if number_ is not None:
            return number_
        if word in fixed:
            return f"({fixed[word]!r})"
        if word in declared:
            raise PrepareError(f"{where}: the kit's card reads {word}, which the preparation does not map")
        return word

    body = []
    for key, value in pairs:
        if value.startswith("'"):
            value = "'" + TOKEN.sub(substitute, value[1:-1]) + "'"
        body.append(f"+ {key}={value}")
    return "\n".join([f".model {name} {kind}", *body])


def wrapper_text(name: str, subcircuit: Subcircuit, chosen: Branch, card: str) -> str:
    """The kit's subcircuit cut to one branch, its device on a top-level card."""
    header = subcircuit.header.split()
    header[1] = name
    element = chosen.element.split()
    element[5] = card
    return "\n".join([" ".join(header), " ".join(element), ".ends"])


@dataclass
class Prepared:
    text:    str
    devices: int          # each with a card of its own


def prepare(paths, kit: Kit = None) -> Prepared:
    """One netlist from the given ones, each kit device in a subcircuit of its own branch and card.

    The subcircuits keep the kit's own parameter defaults, expressions and
    device names, so that node names are those of the kit's."""
    kit = kit or read_kit()
    cards, body, cell = [], [], ""
    for path in map(Path, paths):
        body.append(f"* from {path.resolve()}")
        inside = False
        for line, text in _statements(path, "netlist"):
            words = text.split()
            where = f"{path}:{line}"
            keyword = words[0].lower()
            if keyword == ".subckt":
                if inside:
                    raise PrepareError(f"{where}: a .subckt inside another")
                inside, cell = True, words[1] if len(words) > 1 else ""
            elif keyword == ".ends":
                inside = False
            elif keyword == ".end":
                continue
            elif keyword.startswith("."):
                raise PrepareError(f"{where}: {words[0]} is not read by the preparation")
            elif keyword[0] == "m":
                raise PrepareError(f"{where}: {words[0]} is a bare MOSFET, which the preparation does not map")

            plain = [word for word in words[1:] if "=" not in word]
            model = plain[-1].lower() if plain else ""
            if keyword[0] == "x" and model.startswith("sg13") and model not in DEVICES:
                raise PrepareError(f"{where}: {words[0]} is a {model}, which the preparation does not map")
            if not (keyword[0] == "x" and model in DEVICES):
                body.append(" ".join(words))
                continue

            subcircuit = kit.subcircuits[model]
            device = read_device(words, subcircuit, where)
            chosen = branch(device, subcircuit)
            letter = "n" if device.kind.endswith("nmos") else "p"
            kind, pairs = kit.cards[chosen.model]
            card, wrapper = f"vf_{letter}card{len(cards) + 1}", f"vf_{letter}device{len(cards) + 1}"
            values = ", ".join(f"{field} {device.values[field]:g}" for field in CARD_KEYS)
            cards.append("\n".join([f"* {cell} {device.name}: {values}, from {chosen.model}",
                                     card_text(card, kind, pairs, device.values, subcircuit.defaults, where),
                                     wrapper_text(wrapper, subcircuit, chosen, card)]))
            position = len(words) - 1 - [word.lower() for word in reversed(words)].index(model)
            body.append(" ".join([*words[:position], wrapper, *words[position + 1:]]))
        if inside:
            raise PrepareError(f"{path}: the netlist ends inside a .subckt")

    header = [f"* Generated by {GENERATOR} at run time; never committed",
              f"* {len(cards)} devices of {', '.join(str(Path(path)) for path in paths)}", *cards]
    return Prepared("\n".join(header + body) + "\n", len(cards))


def write(paths, out: Path, kit: Kit = None) -> Path:
    prepared = prepare(paths, kit)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(prepared.text, encoding="utf-8")
    return out

# ============================================================================
# compare.py  Typical figures of our cells against the kit's
# ============================================================================

import os
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.tokenized import ParserError
from liberty.types import EscapedString, select_cell, select_pin, select_timing_table

from vaultflop import entry

GENERATOR = "vaultflop.views.compare"
KIT_LIB = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")

PAIRS = (("vf_inv_1", "sg13g2_inv_1"), ("vf_buf_4", "sg13g2_buf_4"))
INPUT = "A"
SLEW = 0.019
LOAD = 0.023

CONVENTIONS = {
    "time_unit": "1ns",
    "capacitive_load_unit": "1 pf",
    "leakage_power_unit": "1pW",
    "input_threshold_pct_rise": 50,
    "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50,
    "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20,
    "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80,
    "slew_upper_threshold_pct_fall": 80,
}
VARIABLES = ("input_net_transition", "total_output_net_capacitance")
AXES = ("input transition", "load")


class CompareError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    key:   str
    label: str
    unit:  str
    scale: float


FIGURES = (
    Figure("area", "Area", "um2", 1),
    Figure("cell_rise", "Rise delay", "ps", 1000),
    Figure("cell_fall", "Fall delay", "ps", 1000),
    Figure("rise_transition", "Rise transition", "ps", 1000),
    Figure("fall_transition", "Fall transition", "ps", 1000),
    Figure("cell_leakage_power", "Leakage power", "pW", 1),
    Figure("capacitance", f"Capacitance of pin {INPUT}", "fF", 1000),
)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Figures set before and after the sizing of the tree cells, and the commit
# that the first line of the earlier Liberty names.
SIZED = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "capacitance")
DELAYS = ("cell_rise", "cell_fall")
COMMIT = re.compile(r"\bat commit ([0-9a-f]{7,40})\b")


@dataclass(frozen=True)
class Library:
    path:        Path
    name:        str
    corner:      str
    voltage:     float
    temperature: float
    group:       object


@dataclass(frozen=True)
class Row:
    figure: Figure
    ours:   float
    kit:    float

    @property
    def ratio(self) -> float:
        return self.ours / self.kit


def plain(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, list):
        return " ".join(str(plain(item)) for item in value)
    return value


def number(path: Path, group, key: str, where: str) -> float:
    found = group.get_attributes(key)
    if not found:
        raise CompareError(f"{path}: {where} has no {key}")
    if len(found) > 1:
        raise CompareError(f"{path}: {where} gives {len(found)} values of {key}, expected one")
    try:
        return float(plain(found[0]))
    except (TypeError, ValueError):
        raise CompareError(f"{path}: {where} gives {key} as '{plain(found[0])}'") from None


# Reading a library

def check_conventions(path: Path, group) -> None:
    for key, expected in CONVENTIONS.items():
        found = group.get_attributes(key)
        if not found:
            raise CompareError(f"{path}: the library has no {key}")
        if len(found) > 1:
            raise CompareError(f"{path}: the library gives {len(found)} values of {key}, expected one")
        value = plain(found[0])
        if key == "capacitive_load_unit":
            matches = str(value).lower() == expected
        elif isinstance(expected, str):
            matches = value == expected
        else:
            try:
                matches = float(value) == expected
            except (TypeError, ValueError):
                matches = False
        if not matches:
            raise CompareError(f"{path}: {key} is {value}, and the comparison needs {expected}")

    # Liberty scales every transition by this factor, and the default is 1.
    if group.get_attributes("slew_derate_from_library"):
        derate = number(path, group, "slew_derate_from_library", "the library")
        if derate != 1:
            raise CompareError(f"{path}: slew_derate_from_library is {derate:g}, and the comparison needs 1")


def corner_of(path: Path, group) -> str:
    default = group.get_attributes("default_operating_conditions")
    if default:
        return str(plain(default[0]))
    conditions = group.get_groups("operating_conditions")
    if len(conditions) != 1 or not conditions[0].args:
        raise CompareError(f"{path}: no default_operating_conditions and not exactly one operating_conditions")
    return str(plain(conditions[0].args[0]))


def read(path) -> Library:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CompareError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: cannot read ({error})") from None

    try:
        group = parse_liberty(text)
    except (ParserError, ValueError, AssertionError, IndexError) as error:
        raise CompareError(f"{path}: not a Liberty file ({error})") from None
    if group.group_name != "library" or not group.args:
        raise CompareError(f"{path}: the top group is '{group.group_name}', not a named library")

    check_conventions(path, group)
    return Library(path, str(plain(group.args[0])), corner_of(path, group),
                   number(path, group, "nom_voltage", "the library"),
                   number(path, group, "nom_temperature", "the library"), group)


# Tables

def axis(index: np.ndarray, point: float, name: str, where: str):
    if index.size < 2 or np.any(np.diff(index) <= 0):
        raise CompareError(f"{where}: the {name} index must rise over at least two points")
    segment = int(np.clip(np.searchsorted(index, point, side="right") - 1, 0, index.size - 2))
    fraction = (point - index[segment]) / (index[segment + 1] - index[segment])
    side = None
    if point < index[0]:
        side = ("below", float(index[0]))
    elif point > index[-1]:
        side = ("above", float(index[-1]))
    return segment, fraction, side


def lookup(library: Library, table, slew: float, load: float):
    """Bilinear value of a delay table, and the axes on which it extrapolates."""
    where = f"{library.path}: table {table.group_name}"
    name = str(plain(table.args[0])) if table.args else "scalar"
    templates = library.group.get_groups("lu_table_template", name)
    if len(templates) != 1:
        raise CompareError(f"{where} names the template {name}, which the library does not define once")
    template = templates[0]
    variables = tuple(plain(template.get_attributes(f"variable_{k}")) for k in (1, 2))
    if variables != VARIABLES:
        raise CompareError(f"{where}: template {name} has variables {variables}, expected {VARIABLES}")

    def array(key):
        for source in (table, template):
            if key in source:
                try:
                    return source.get_array(key)
                except (ValueError, TypeError, AttributeError):
                    raise CompareError(f"{where}: {key} is not a list of numbers") from None
        raise CompareError(f"{where} has no {key}")

    slews, loads, values = array("index_1").ravel(), array("index_2").ravel(), array("values")
    if values.shape != (slews.size, loads.size):
        raise CompareError(f"{where}: values are {values.shape}, the indexes {slews.size} by {loads.size}")

    row, t, slew_side = axis(slews, slew, AXES[0], where)
    column, u, load_side = axis(loads, load, AXES[1], where)
    corners = values[row:row + 2, column:column + 2]
    value = (1 - t) * ((1 - u) * corners[0, 0] + u * corners[0, 1]) + t * ((1 - u) * corners[1, 0] + u * corners[1, 1])
    outside = {(name, side) for name, side in zip(AXES, (slew_side, load_side)) if side}
    return float(value), outside


# Figures of a cell

def figures(library: Library, name: str, slew: float = SLEW, load: float = LOAD):
    """Figures of a cell in Liberty units, and the table edges passed on the way."""
    try:
        cell = select_cell(library.group, name)
    except KeyError:
        raise CompareError(f"{library.path}: no cell {name}") from None
    try:
        pin = select_pin(cell, INPUT)
    except KeyError:
        raise CompareError(f"{library.path}: cell {name} has no pin {INPUT}") from None
    outputs = [group for group in cell.get_groups("pin") if plain(group.get_attribute("direction")) == "output"]
    if len(outputs) != 1:
        raise CompareError(f"{library.path}: cell {name} has {len(outputs)} output pins, expected one")
    output = outputs[0]

    found = {
        "area": number(library.path, cell, "area", f"cell {name}"),
        "cell_leakage_power": number(library.path, cell, "cell_leakage_power", f"cell {name}"),
        "capacitance": number(library.path, pin, "capacitance", f"pin {name}/{INPUT}"),
    }
    outside = set()
    for key in TABLES:
        try:
            table = select_timing_table(output, INPUT, key)
        except KeyError:
            raise CompareError(f"{library.path}: cell {name} has no {key} table from {INPUT} to "
                               f"{plain(output.args[0])}") from None
        found[key], edges = lookup(library, table, slew, load)
        outside |= edges
    return found, outside


def compare(ours: Library, kit: Library, pairs=PAIRS):
    """Rows of every pair, and the table edges passed on each side."""
    tables, outside = [], {"ours": set(), "kit": set()}
    for mine, theirs in pairs:
        values, edges = figures(ours, mine)
        outside["ours"] |= edges
        references, edges = figures(kit, theirs)
        outside["kit"] |= edges
        for figure in FIGURES:
            if references[figure.key] == 0:
                raise CompareError(f"{kit.path}: {figure.key} of {theirs} is 0, so no ratio can be formed")
        tables.append((mine, theirs, [Row(figure, values[figure.key], references[figure.key]) for figure in FIGURES]))
    return tables, outside


# Sizing

@dataclass(frozen=True)
class Sized:
    figure: Figure
    before: float
    after:  float
    kit:    float


def commit_of(library: Library) -> str:
    """The commit that the first line of an earlier Liberty names."""
    text = library.path.read_text(encoding="utf-8")
    first = text.splitlines()[0] if text else ""
    match = COMMIT.search(first)
    if not match:
        raise CompareError(f"{library.path}: the first line names no commit ('at commit HASH')")
    return match.group(1)


def slower(values: dict):
    """The edge with the larger delay, and that delay."""
    key = max(DELAYS, key=lambda one: values[one])
    return key, values[key]


def imbalance(values: dict) -> float:
    """How much the larger delay exceeds the smaller, as a fraction of the smaller."""
    low, high = sorted(values[key] for key in DELAYS)
    if low <= 0:
        raise CompareError(f"a delay of {low * 1000:g} ps leaves no balance to form")
    return high / low - 1


def sizing(before: Library, after: Library, kit: Library, pairs=PAIRS):
    """For each pair, the figures before and after with the kit's, and both sets of values."""
    found = []
    for mine, theirs in pairs:
        old, _ = figures(before, mine)
        new, _ = figures(after, mine)
        reference, _ = figures(kit, theirs)
        rows = [Sized(figure, old[figure.key], new[figure.key], reference[figure.key])
                for figure in FIGURES if figure.key in SIZED]
        found.append((mine, theirs, rows, old, new))
    return found


def edge(key: str) -> str:
    return "rise" if key == "cell_rise" else "fall"


# Document

def significant(value: float, digits: int = 4) -> str:
    if value == 0:
        return "0"
    exponent = int(f"{value:.{digits - 1}e}".split("e")[1])
    decimals = max(digits - 1 - exponent, 0)
    return f"{value:.{decimals}f}"


def table(header, rows) -> list:
    widths = [max(len(text) for text in column) + 2 for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def title(text: str, underline: str) -> list:
    return [text, underline * len(text)]


def join(words) -> str:
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def extrapolation(owner: str, outside) -> list:
    sentences = []
    for name, (side, edge) in sorted(outside):
        point = SLEW if name == AXES[0] else LOAD
        unit = "ps" if name == AXES[0] else "fF"
        end = "first" if side == "below" else "last"
        sentences.append(
            f"The {name} of {point * 1000:g} {unit} lies {side} the {end} index point of {owner} tables "
            f"({edge * 1000:g} {unit}), so {owner} delays and transitions are extrapolated linearly from "
            f"the {end} two points.")
    return sentences


def paragraph(*sentences) -> list:
    return textwrap.wrap(" ".join(sentences), width=78, break_long_words=False, break_on_hyphens=False) + [""]


def render(ours: Library, kit: Library, source: str, name: str, before: Library = None) -> str:
    tables, outside = compare(ours, kit)
    below = sorted({row.figure.label.lower() for _, _, rows in tables for row in rows if row.ratio < 1})
    heading = "vaultflop cells against the kit"

    sources = source if before is None else f"{source} and {before.path.as_posix()}"
    lines = [f".. {name}  generated by {GENERATOR} from {sources}", ""]
    lines += ["=" * len(heading), heading, "=" * len(heading), ""]
    lines += paragraph(
        f"The cells {join(mine for mine, _, _ in tables)} of vaultflop are set beside the kit's",
        f"{join(theirs for _, theirs, _ in tables)}, and every figure is also given as the ratio of ours",
        "to the kit's. The comparison sets 3.3 V thick-oxide cells against 1.2 V thin-oxide kit cells,",
        "so a ratio above 1 is expected.",
        f"The ratio is below 1 for {join(below)}." if below else "")

    lines += title("1. Sources", "=") + [""]
    lines += paragraph(
        f"Our figures come from {source}, library {ours.name}, which the project's characteriser",
        f"(vaultflop.characterize) wrote at {ours.corner} ({ours.voltage:.2f} V, {ours.temperature:g} C)",
        "from the extracted netlists. The kit's figures come from its own typical Liberty, library",
        f"{kit.name} ({kit.voltage:.2f} V, {kit.temperature:g} C).")

    lines += title("2. Conditions", "=") + [""]
    lines += paragraph(
        f"Delays and transitions are read at an input transition of {SLEW * 1000:g} ps and a load of",
        f"{LOAD * 1000:g} fF, by bilinear interpolation in each table. Both libraries give time in ns,",
        "capacitance in pF and leakage in pW, and measure delays at 50 % of the supply and transitions",
        "from 20 % to 80 %. The generator refuses a library that does otherwise. Rise and fall name the",
        "edge at the output.",
        *extrapolation("our", outside["ours"]), *extrapolation("the kit's", outside["kit"]))

    for section, (mine, theirs, rows) in enumerate(tables, start=3):
        lines += title(f"{section}. {mine} against {theirs}", "=") + [""]
        lines += [f"The table below gives the figures of {mine} and {theirs}.", ""]
        header = ("Figure", "Unit", mine, theirs, "Ratio")
        body = [(row.figure.label, row.figure.unit, significant(row.ours * row.figure.scale),
                 significant(row.kit * row.figure.scale), significant(row.ratio)) for row in rows]
        lines += table(header, body) + [""]

    if before is not None:
        lines += sizing_section(before, ours, kit, source, len(tables) + 3)
    return "\n".join(lines).rstrip("\n") + "\n"


def sizing_section(before: Library, after: Library, kit: Library, source: str, section: int) -> list:
    found = sizing(before, after, kit)
    commit = commit_of(before)
    lines = title(f"{section}. Before and after the sizing of {join(mine for mine, *_ in found)}", "=") + [""]
    lines += paragraph(
        f"The figures before the sizing come from {before.path.as_posix()}, the typical Liberty that",
        f"``make lib`` wrote at commit {commit}. The figures after it come from {source}, which the same",
        "run of ``make`` as this document wrote. Both are read at the conditions of section 2, and each",
        "ratio is to the kit's cell of the sections above.")
    for mine, theirs, rows, old, new in found:
        lines += paragraph(f"The table below gives the figures of {mine} before and after, with their ratios",
                           f"to {theirs}.")
        header = ("Figure", "Unit", "Before", "Ratio", "After", "Ratio")
        body = [(row.figure.label, row.figure.unit,
                 significant(row.before * row.figure.scale), significant(row.before / row.kit),
                 significant(row.after * row.figure.scale), significant(row.after / row.kit)) for row in rows]
        lines += table(header, body) + [""]
        (old_key, old_delay), (new_key, new_delay) = slower(old), slower(new)
        lines += paragraph(
            f"The slower delay of {mine} is the {edge(old_key)} delay of {significant(old_delay * 1000)} ps",
            f"before and the {edge(new_key)} delay of {significant(new_delay * 1000)} ps after. Its rise",
            f"and fall delays differ by {imbalance(old) * 100:.1f} % before and {imbalance(new) * 100:.1f} %",
            "after, the larger over the smaller.")
    return lines


def kit_default() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set, so give --kit-lib")
    return Path(root) / KIT_LIB


def main(argv=None) -> int:
    parser = entry.Parser(prog=f"python -m {GENERATOR}",
                          description="Compare our typical Liberty with the kit's and write the document.")
    parser.add_argument("--lib", required=True, type=Path, help="our typical Liberty")
    parser.add_argument("--kit-lib", type=Path, help="the kit's typical Liberty (default: under $PDK_ROOT)")
    parser.add_argument("--before", type=Path,
                        help="our typical Liberty from before the sizing, its first line naming the commit")
    parser.add_argument("--out", required=True, type=Path, help="reStructuredText file to write")
    options = parser.parse_args(argv)

    try:
        entry.writable_file(options.out, "document --out")
        ours = read(options.lib)
        kit = read(options.kit_lib or kit_default())
        before = read(options.before) if options.before else None
        text = render(ours, kit, options.lib.as_posix(), options.out.name, before)
    except (CompareError, entry.EntryError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    options.out.write_bytes(text.encode("utf-8"))
    print(f"{options.out}: {len(PAIRS)} cell pairs")
    return 0


if __name__ == "__main__":
    sys.exit(main())

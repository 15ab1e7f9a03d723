# ============================================================================
# benchtable.py  Results table of the vf_dicedfs_1 testbenches
# ============================================================================

import csv
import hashlib
import json
import re
import shlex
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from vaultflop import children, entry
from vaultflop.characterize.corners import CornerError, read_corners
from vaultflop.strike.engine import let_charge_fc

GENERATOR = "vaultflop.strike.benchtable"
ROOT      = Path(__file__).resolve().parents[2]
CONFIG    = "signoff/benches.toml"
LIMITS    = "signoff/vaultflop.limits.toml"
CELL      = "vf_dicedfs_1"
OUTPUTS   = "build/benches"
STRIKES   = "dicedfs_strike.csv"
LEFT      = "dicedfs_strike_left_out.csv"
BAND_PCT  = 10


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figure:
    name:     str
    about:    str
    expected: int = None          # None for a measured value
    unit:     str = ""
    scale:    float = 1.0         # printed value to the unit of the table


@dataclass(frozen=True)
class Bench:
    name:    str
    title:   str
    text:    str
    figures: tuple


NS = 1e9

BENCHES = (
    Bench("dicedfs_capture", "Capture",
          "Two copies of the cell hold 1 and 0 with CLK low and capture the opposite value of D on "
          "one rising edge of CLK. Q is checked 0.5 ns before the edge. D turns over 2 ns after the "
          "edge, and Q and the eight storage nodes are checked 6.5 ns after the edge with CLK still high.",
          (Figure("capture_0_errors", "nodes off their level, 0 captured", 0),
           Figure("capture_1_errors", "nodes off their level, 1 captured", 0),
           Figure("clk_q_fall", "CLK to Q, Q falling", unit="ns", scale=NS),
           Figure("clk_q_rise", "CLK to Q, Q rising", unit="ns", scale=NS))),
    Bench("dicedfs_set", "Set",
          "Three copies hold 0 with D = 0 while SET_B is low for 20 ns, one with CLK low, one with CLK "
          "high, and one with CLK low that sees a rising edge of CLK 13 ns into the set. The nodes are "
          "checked 0.5 ns before the release, and Q again 7.5 ns after it, with no rising edge in between.",
          (Figure("setb_q_clk0", "SET_B to Q, CLK low", unit="ns", scale=NS),
           Figure("setb_q_clk1", "SET_B to Q, CLK high", unit="ns", scale=NS),
           Figure("filter_reset", "SET_B rising to the filter closed again", unit="ns", scale=NS),
           Figure("set_clk0_supply", "supply current held in set, CLK low, D = 0", unit="nA", scale=-1e9),
           Figure("set_clk0_slave_errors", "Q and slave nodes off the set level, CLK low", 0),
           Figure("set_clk0_master_errors", "master nodes off the set level, CLK low", 0),
           Figure("set_clk1_slave_errors", "Q and slave nodes off the set level, CLK high", 0),
           Figure("set_clk1_master_errors", "master nodes off the set level, CLK high", 0),
           Figure("set_edge_errors", "nodes off the set level after a rising edge during the set", 0),
           Figure("set_clk0_q_released", "Q after the release, CLK low", 1),
           Figure("set_clk1_q_released", "Q after the release, CLK high", 1))),
    Bench("dicedfs_release", "Release of SET_B",
          "Four copies start set, with D = 0, and SET_B is released 2 ns before a rising edge of CLK, "
          "0.5 ns after a rising edge, 0.5 ns before a falling edge and 0.5 ns after a falling edge. "
          "Q is read as 1 above VDD/2. release_node_errors counts the nodes off their level over every "
          "check of the four copies.",
          (Figure("release_rise_early_q", "Q after the edge, released 2 ns before a rising edge", 0),
           Figure("release_rise_late_q_held", "Q before the next rising edge, released after a rising edge", 1),
           Figure("release_rise_late_q_next", "Q after the next rising edge, released after a rising edge", 0),
           Figure("release_fall_early_q_held", "Q before the next rising edge, released before a falling edge", 1),
           Figure("release_fall_early_q_next", "Q after the next rising edge, released before a falling edge", 0),
           Figure("release_fall_late_q_held", "Q before the next rising edge, released after a falling edge", 1),
           Figure("release_fall_late_q_next", "Q after the next rising edge, released after a falling edge", 0),
           Figure("release_node_errors", "nodes off their level at the checks", 0))),
    Bench("dicedfs_edge", "Set-line glitches across the edges of CLK",
          "Eighty copies load 0 by clocking and then see a glitch of 1.3 ns, longer than the widest glitch "
          "of the set tree, on S1 (from SET_B) or on S2 (forced high through a switch), with one falling or "
          "rising edge of CLK at -0.2 ns to 1.6 ns from its start in steps of 0.2 ns. In forty copies D "
          "stays 0, and edge_errors counts Q and the storage nodes that end on the wrong side of VDD/2 for "
          "a stored 0. In the other forty D rises to 1 at 2 ns, after the load and before both the glitch "
          "and the edge under test, and edge_errors_d1 counts the nodes that end on the wrong side of what "
          "the edge leaves. After a falling edge that is 0 in the slave and Q and 1 in the master, and "
          "after a rising edge it is 1 everywhere.",
          (Figure("edge_errors", "nodes off a stored 0 after a glitch across an edge, D = 0", 0),
           Figure("edge_errors_d1", "nodes off what the edge leaves after a glitch across it, D rising to 1", 0))),
    Bench("dicedfs_strike", "Strikes on internal nets",
          "Every net of the cell that is not a port is struck once in each of the four stored states "
          "(Q = 0 or 1, CLK = 0 or 1, D = !Q, SET_B high) for each direction that moves it away from its "
          "level: an N+ drain pulls a net at 1 down and a P+ drain pulls a net at 0 up, and a net that sits "
          "between the bands is struck both ways. A net is struck only with a drain type that it has in the "
          "netlist, N+ where the source or drain of an NMOS touches it and P+ where a PMOS does, so the "
          "stack node between two NMOS is never struck as a P+ drain. The strikes left out by this rule "
          "were not run and are counted apart, by net. Each strike carries strike_qmax and is judged "
          "strike_settle_ns after it. An upset leaves Q or a storage node on the wrong side of VDD/2, and "
          "an unsettled strike leaves one on the right side but off its level. A net that floats in a state, "
          "such as the stack node of a closed clocked inverter, can sit between the bands at one corner and "
          "not at another, so the count of strikes differs between corners.",
          (Figure("strikes", "strikes run"),
           Figure("strike_upsets", "strikes that upset the cell", 0),
           Figure("strike_unsettled", "strikes that left a node off its level", 0),
           Figure("strikes_left_out", "strikes on a drain type that the net does not have, not run"))),
)


# ----------------------------------------------------------------------------
# Output of signoff sim
# ----------------------------------------------------------------------------

def parse_output(text: str, bench: Bench, corners: list) -> dict:
    """Figures of one bench at each corner, from the lines 'BENCH CORNER: a=1, b=2'."""
    values = {}
    for line in text.splitlines():
        match = re.match(rf"{re.escape(bench.name)} (\S+): (.*)$", line.strip())
        if not match:
            continue
        corner, body = match.groups()
        if corner not in corners:
            raise TableError(f"{bench.name}: a line for corner {corner}, which is not in the limits")
        if corner in values:
            raise TableError(f"{bench.name}: two lines for {corner}")
        figures = {}
        for item in body.split(", "):
            name, equals, text_value = item.partition("=")
            if not equals or not re.fullmatch(r"\w+", name):
                raise TableError(f"{bench.name} {corner}: unreadable line {line.strip()!r}")
            try:
                figures[name] = float(text_value)
            except ValueError:
                raise TableError(f"{bench.name} {corner}: {name} = {text_value!r} is not a number") from None
        values[corner] = figures

    for corner in corners:
        if corner not in values:
            raise TableError(f"{bench.name}: no figures for {corner}")
        known = {figure.name for figure in bench.figures}
        printed = set(values[corner])
        if known - printed:
            raise TableError(f"{bench.name} {corner}: no {', '.join(sorted(known - printed))}")
        if printed - known:
            raise TableError(f"{bench.name} {corner}: {', '.join(sorted(printed - known))} "
                             "printed but not in the table")
    return values


def run_folder(text: str) -> Path:
    match = re.search(r"runs in (\S+)\s*$", text, re.M)
    if not match:
        raise TableError("signoff sim names no run folder")
    return Path(match.group(1))


def read_strikes(path: Path) -> list:
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise TableError(f"no strike list {path}") from None
    columns = {"state", "net", "drain", "before_v", "lowest_v", "highest_v", "result", "nodes"}
    if not rows or not columns <= set(rows[0]):
        raise TableError(f"{path}: no strikes, or not the columns {', '.join(sorted(columns))}")
    for row in rows:
        if row["result"] not in ("recovered", "upset", "unsettled"):
            raise TableError(f"{path}: unknown result {row['result']!r}")
    return rows


def read_left(path: Path) -> list:
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            reader = csv.DictReader(handle)
            rows = list(reader)
            columns = set(reader.fieldnames or ())
    except FileNotFoundError:
        raise TableError(f"no list of strikes left out {path}") from None
    if not {"state", "net", "drain"} <= columns:
        raise TableError(f"{path}: not the columns state, net and drain")
    for row in rows:
        if row["drain"] not in ("N+", "P+") or not row["net"]:
            raise TableError(f"{path}: a row that cannot be read")
    return rows


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def checksum(path: Path) -> str:
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except FileNotFoundError:
        raise TableError(f"no netlist {path}") from None


def read_checksum(path) -> str:
    """The netlist checksum that a results document names, which must be one."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise TableError(f"{path}: no such document") from None
    found = re.findall(r"\(sha256\s+([0-9a-f]{64})\)", text)
    if len(found) != 1:
        raise TableError(f"{path}: the text gives {len(found)} netlist checksums instead of one")
    return found[0]


def check_checksum(document_path, netlist_path) -> None:
    recorded = read_checksum(document_path)
    actual = checksum(netlist_path)
    if actual != recorded:
        raise TableError(f"{document_path} was measured on a netlist with sha256 {recorded}, "
                         f"and {netlist_path} has {actual}")


def run_bench(bench: Bench, config: str, schematics: str, outputs: Path) -> str:
    command = ["signoff", "sim", config, bench.name, "--schematic", "-D", f"schematics={schematics}"]
    try:
        result = children.run(command, cwd=ROOT)
    except FileNotFoundError:
        raise TableError("signoff is not on PATH") from None
    text = result.stdout + result.stderr
    (outputs / f"{bench.name}.out").write_text(text, encoding="utf-8")
    if result.returncode != 0:
        raise TableError(f"{shlex.join(command)} exited with status {result.returncode}\n{text}")
    return text


def collect(config: str, schematics: str, limits: Path, outputs: Path, rerun: bool) -> dict:
    corners = [corner.name for corner in read_corners(limits)]
    netlist = ROOT / schematics / f"{CELL}.spice"
    digest = checksum(netlist)
    outputs.mkdir(parents=True, exist_ok=True)
    stamp = outputs / "netlist.json"

    texts = {}
    if rerun:
        stamp.unlink(missing_ok=True)
        for number, bench in enumerate(BENCHES, start=1):
            started = time.monotonic()
            texts[bench.name] = run_bench(bench, config, schematics, outputs)
            print(f"benchtable: {number} of {len(BENCHES)} benches done, {bench.name} at "
                  f"{', '.join(corners)} in {time.monotonic() - started:.0f} s", file=sys.stderr, flush=True)
        stamp.write_text(json.dumps({"netlist": str(netlist), "sha256": digest}), encoding="utf-8")
    else:
        try:
            recorded = json.loads(stamp.read_text(encoding="utf-8"))
        except (FileNotFoundError, json.JSONDecodeError):
            raise TableError(f"{stamp} does not record a finished run") from None
        if recorded.get("sha256") != digest:
            raise TableError(f"the runs in {outputs} were made on another netlist than {netlist}")
        for bench in BENCHES:
            try:
                texts[bench.name] = (outputs / f"{bench.name}.out").read_text(encoding="utf-8")
            except FileNotFoundError:
                raise TableError(f"no output of {bench.name} in {outputs}") from None

    values = {bench.name: parse_output(texts[bench.name], bench, corners) for bench in BENCHES}
    folder = ROOT / run_folder(texts["dicedfs_strike"])
    strikes = {corner: read_strikes(folder / "dicedfs_strike" / corner / STRIKES) for corner in corners}
    left = {corner: read_left(folder / "dicedfs_strike" / corner / LEFT) for corner in corners}
    for corner in corners:
        printed = values["dicedfs_strike"][corner]
        upsets = sum(1 for row in strikes[corner] if row["result"] == "upset")
        if len(strikes[corner]) != printed["strikes"] or upsets != printed["strike_upsets"]:
            raise TableError(f"dicedfs_strike {corner}: the strike list does not match the printed figures")
        if len(left[corner]) != printed["strikes_left_out"]:
            raise TableError(f"dicedfs_strike {corner}: the list of strikes left out does not match the "
                             "printed figure")
    return {"corners": corners, "netlist": netlist, "sha256": digest, "values": values, "strikes": strikes,
            "left": left}


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def rst_table(headers: list, rows: list) -> str:
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(headers), rule, *map(line, rows), rule])


def shown(value: float, figure: Figure) -> str:
    if figure.unit:
        return f"{value * figure.scale:.3f}"
    return f"{value:g}"


def heading(text: str, mark: str) -> str:
    return f"{text}\n{mark * len(text)}"


def missed(bench: Bench, values: dict, corners: list) -> list:
    """Pass/fail figures away from their expected value, with the corners."""
    result = []
    for figure in bench.figures:
        if figure.expected is None:
            continue
        wrong = [corner for corner in corners if values[corner][figure.name] != figure.expected]
        if wrong:
            result.append((figure, wrong))
    return result


def _paragraph(text: str) -> str:
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 78:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}".strip()
    return "\n".join(lines + [line])


def document(data: dict, command: str, params: dict, limits_corners: list) -> str:
    corners = data["corners"]
    netlist = data["netlist"]
    if netlist.is_absolute() and netlist.is_relative_to(ROOT):
        netlist = netlist.relative_to(ROOT)
    title = f"Testbench results of {CELL}"
    parts = [
        f".. generated by {GENERATOR}; do not edit",
        ".. " + "=" * 76,
        f".. dicedfs_results.rst  Testbench results of {CELL}",
        ".. " + "=" * 76,
        "",
        title, "=" * len(title),
        "",
        _paragraph(f"These figures come from plain ngspice testbenches of {CELL}, run by signoff sim on the "
                   f"schematic netlist {netlist} (sha256 {data['sha256']}). The cell has no layout yet, so no "
                   "extracted netlist was simulated. The table was written by the command below, which runs "
                   f"``signoff sim {CONFIG} BENCH --schematic`` for each testbench."),
        "",
        "::",
        "",
        f"    {command}",
        "",
        heading("1. Conditions", "-"),
        "",
        _paragraph("Each testbench runs at the three corners of the specification, each at its own supply "
                   "and temperature:"),
        "",
        rst_table(["Corner", "Process", "VDD (V)", "Temperature (C)"],
                  [[corner.name, corner.process, f"{corner.vdd:.2f}", f"{corner.temp:g}"]
                   for corner in limits_corners if corner.name in corners]),
        "",
        _paragraph(f"A node is at 1 above {100 - BAND_PCT} % of VDD and at 0 below {BAND_PCT} % of VDD, "
                   "and an error is a node that is not at the level that the case expects. Delays run from "
                   "50 % of the input to 50 % of Q, with input edges of 0.1 ns."),
        "",
    ]

    for number, bench in enumerate(BENCHES, start=2):
        values = data["values"][bench.name]
        parts += [heading(f"{number}. {bench.title}", "-"), "", _paragraph(bench.text), ""]
        if bench.name == "dicedfs_strike":
            parts += [_paragraph(_strike_model(params)), ""]
        parts += [_paragraph(f"The table below gives the figures of testbench {bench.name}. Expected is "
                             "the value that the testbench requires, and a measured figure has none."), ""]
        rows = []
        for figure in bench.figures:
            name = figure.name + (f" ({figure.unit})" if figure.unit else "")
            expected = "" if figure.expected is None else str(figure.expected)
            rows.append([name, figure.about, expected,
                         *(shown(values[corner][figure.name], figure) for corner in corners)])
        parts += [rst_table(["Figure", "Meaning", "Expected", *corners], rows), ""]

        misses = missed(bench, values, corners)
        if misses:
            listed = "; ".join(f"{figure.name} at {', '.join(wrong)}" for figure, wrong in misses)
            parts += [_paragraph(f"Figures away from their expected value: {listed}."), ""]
        else:
            parts += ["Every figure with an expected value has it at every corner.", ""]

        if bench.name == "dicedfs_strike":
            parts += _strike_list(data["strikes"], corners)
            parts += _left_list(data["left"], corners)
    return "\n".join(parts).rstrip() + "\n"


def _strike_model(params: dict) -> str:
    qmax = params["strike_qmax_factor"] * let_charge_fc(params)
    return (f"The strike current is that of benches/strike.inc, with LET {params['strike_let']:g}, a "
            f"collection depth of {params['strike_depth_um']:g} um, tr = {params['strike_tr_ps']:g} ps and "
            f"tf = {params['strike_tf_ps']:g} ps, which gives strike_qmax = {qmax:.1f} fC. The state "
            f"is judged {params['strike_settle_ns']:g} ns after the strike, with no clock edge.")


def _strike_list(strikes: dict, corners: list) -> list:
    rows = [[corner, row["state"], row["net"], row["drain"], row["result"], row["nodes"]]
            for corner in corners for row in strikes[corner] if row["result"] != "recovered"]
    if not rows:
        return ["Every strike at every corner recovered to the stored state within the band.", ""]
    return ["The strikes that did not recover are listed below:", "",
            rst_table(["Corner", "State", "Net", "Drain", "Result", "Nodes"], rows), ""]


def _left_list(left: dict, corners: list) -> list:
    """Strikes left out, counted by net and drain type at each corner."""
    order, counts = [], {}
    for corner in corners:
        for row in left[corner]:
            key = (row["net"], row["drain"])
            if key not in counts:
                order.append(key)
                counts[key] = {name: 0 for name in corners}
            counts[key][corner] += 1
    if not order:
        return ["No strike was left out for a drain type that its net does not have.", ""]
    order.sort(key=lambda key: (key[0], key[1]))
    rows = [[net, drain, *(counts[net, drain][corner] for corner in corners)] for net, drain in order]
    return [_paragraph("The strikes left out because the net has no diffusion of the drain type are counted "
                       "below, over the four states, by net and drain type:"), "",
            rst_table(["Net", "Drain", *corners], rows), ""]


def corner_params(limits: Path, corners: list) -> dict:
    """Strike parameters, which must be the same at every corner that ran."""
    data = tomllib.loads(Path(limits).read_text(encoding="utf-8"))
    found = {entry["name"]: entry.get("params", {}) for entry in data.get("corner", [])}
    sets = [found.get(corner) for corner in corners]
    if any(params is None for params in sets) or any(params != sets[0] for params in sets):
        raise TableError(f"{limits}: the strike parameters differ between corners or are missing")
    needed = ("strike_let", "strike_depth_um", "strike_tr_ps", "strike_tf_ps", "strike_qmax_factor",
              "strike_settle_ns")
    missing = [name for name in needed if name not in sets[0]]
    if missing:
        raise TableError(f"{limits}: no {', '.join(missing)}")
    for name in needed:
        try:
            entry.positive(sets[0][name], name)
        except entry.EntryError as error:
            raise TableError(f"{limits}: {error}") from None
    return sets[0]


def main(argv=None) -> int:
    parser = entry.Parser(prog=f"python -m {GENERATOR}",
                          description=f"Run the {CELL} testbenches and write their results table.")
    parser.add_argument("--schematics", default="cells", help="folder of the schematic netlist")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--limits", type=Path, default=ROOT / LIMITS)
    parser.add_argument("--outputs", type=Path, default=ROOT / OUTPUTS, help="signoff sim output of each bench")
    parser.add_argument("--no-run", action="store_true", help="read the outputs of the last run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "dicedfs_results.rst")
    options = parser.parse_args(argv)

    arguments = ["--schematics", options.schematics] if options.schematics != "cells" else []
    command = " ".join([".venv/bin/python", "-m", GENERATOR, *arguments])
    try:
        limits_corners = read_corners(options.limits)
        params = corner_params(options.limits, [corner.name for corner in limits_corners])
        entry.writable_file(options.out, "--out")
        entry.writable_folder(options.outputs, "--outputs")
        if not options.no_run:
            entry.tool("signoff")
            entry.kit()
        data = collect(options.config, options.schematics, options.limits, options.outputs, not options.no_run)
        text = document(data, command, params, limits_corners)
    except (TableError, CornerError, entry.EntryError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text, encoding="utf-8")
    return 0


if __name__ == "__main__":
    children.stop_on_signals()
    sys.exit(main())

# ============================================================================
# __main__.py  Command line that writes the cell netlists
# ============================================================================

import sys
from pathlib import Path

from vaultflop import entry

from .library import NetlistError, cell_names, netlist_cell


def main(argv=None) -> int:
    parser = entry.Parser(prog="python -m vaultflop.netlist",
                          description="Write cell schematics as SPICE netlists.")
    parser.add_argument("--out", required=True, type=Path,
                        help="folder for the CELL.spice files")
    parser.add_argument("--fallback", action="store_true",
                        help="use the plain writer even where hdl21 imports")
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help="cells to write, default every cell in vaultflop/cells")
    args = parser.parse_args(argv)

    # Netlist every cell and prove the folder before writing any, so that an
    # error leaves no partial set.
    try:
        texts = {name: netlist_cell(name, use_hdl21=not args.fallback)
                 for name in args.cells or cell_names()}
        entry.writable_folder(args.out, "netlist folder --out")
    except (NetlistError, entry.EntryError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, text in texts.items():
        (args.out / f"{name}.spice").write_text(text, encoding="utf-8")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# __main__.py  Build GDS and LEF from the stick diagrams
# ============================================================================

import sys
from pathlib import Path

from vaultflop import entry
from vaultflop.layout import lef
from vaultflop.layout.draw import LayoutError, draw, to_layout
from vaultflop.layout.stick import StickError, read_cell

GENERATOR = "vaultflop.layout"


def main(argv=None):
    parser = entry.Parser(prog="python -m vaultflop.layout")
    parser.add_argument("--cells", default="cells", help="folder of the stick diagrams and their schematics")
    parser.add_argument("--gds", required=True, help="folder for CELL.gds")
    parser.add_argument("--lef", required=True, help="folder for CELL.lef and the site LEF")
    parser.add_argument("names", nargs="*", help="cells to build (default: every stick diagram)")
    options = parser.parse_args(argv)

    sticks = [Path(options.cells) / f"{name}.stick" for name in options.names] or \
        sorted(Path(options.cells).glob("*.stick"))
    try:
        if not sticks:
            raise entry.EntryError(f"--cells {options.cells} holds no stick diagrams")
        gds = entry.writable_folder(options.gds, "GDS folder")
        lefs = entry.writable_folder(options.lef, "LEF folder")
    except entry.EntryError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Hold each diagram to the ports of cells/CELL.spice, because extraction
    # compares the layout against that schematic.
    failed = 0
    for path in sticks:
        try:
            drawing = draw(read_cell(path, path.with_suffix(".spice")))
        except (StickError, LayoutError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
            continue
        to_layout(drawing).write(str(gds / f"{drawing.name}.gds"))
        (lefs / f"{drawing.name}.lef").write_text(lef.macro(drawing, f"{GENERATOR} from {path.as_posix()}"))
        print(f"{drawing.name}: {drawing.width:g} x {drawing.outline.height() / 1000:g} um")
    (lefs / "vaultflop_site.lef").write_text(lef.site(f"{GENERATOR} from vaultflop/template.py"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

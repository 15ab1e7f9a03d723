# ============================================================================
# __main__.py  Build GDS and LEF from the stick diagrams
# ============================================================================

import argparse
import sys
from pathlib import Path

from vaultflop.layout import lef
from vaultflop.layout.draw import LayoutError, draw, to_layout
from vaultflop.layout.stick import StickError, read

GENERATOR = "vaultflop.layout"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vaultflop.layout")
    parser.add_argument("--cells", default="cells", help="folder of the stick diagrams")
    parser.add_argument("--gds", required=True, help="folder for CELL.gds")
    parser.add_argument("--lef", required=True, help="folder for CELL.lef and the site LEF")
    parser.add_argument("names", nargs="*", help="cells to build (default: every stick diagram)")
    options = parser.parse_args(argv)

    sticks = [Path(options.cells) / f"{name}.stick" for name in options.names] or \
        sorted(Path(options.cells).glob("*.stick"))
    if not sticks:
        parser.error(f"no stick diagrams in {options.cells}")
    gds, lefs = Path(options.gds), Path(options.lef)
    gds.mkdir(parents=True, exist_ok=True)
    lefs.mkdir(parents=True, exist_ok=True)

    failed = 0
    for path in sticks:
        try:
            drawing = draw(read(path))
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

# ============================================================================
# __main__.py  Command line of the strike benches
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

from vaultflop import children, entry

from . import edgebench, setb
from .dicedfs_strike import by_hand


def main(argv=None) -> int:
    parser = entry.Parser(prog="python -m vaultflop.strike",
                          description="Strike benches of vf_dicedfs_1, one condition a call.")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")

    setb_parser = benches.add_parser("setb", help="strikes on the SET_B tree of one flip-flop",
                                     description="Strikes on the SET_B tree of one flip-flop at one condition.",
                                     epilog=by_hand("signoff/vaultflop.toml", "setb_strike"),
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    setb_parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                             help="ngspice workers at once")
    setb_parser.add_argument("--extracted", type=Path, default=setb.EXTRACTED,
                             help="folder of the extracted vf_inv_1 and vf_buf_4")

    edge_parser = benches.add_parser("edge", help="strikes timed before each clock edge",
                                     description="Strikes timed before each clock edge at one condition.",
                                     epilog=by_hand("signoff/vaultflop.toml", "strike_edge"),
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    edge_parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                             help="ngspice workers at once")
    edge_parser.add_argument("--nets", nargs="+", metavar="NET",
                             help="strike only these of the nets chosen for each edge")

    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    if options.bench == "edge":
        return edgebench.main(os.environ, options.jobs, options.nets)
    return setb.main(os.environ, options.jobs, options.extracted)


if __name__ == "__main__":
    children.stop_on_signals()
    sys.exit(main())

# ============================================================================
# __main__.py  Command line of the strike benches
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

from . import setb


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m vaultflop.strike",
                                     description="Strike benches of vf_dicedfs_1, one condition a call.")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")

    setb_parser = benches.add_parser("setb", help="strikes on the SET_B tree of one flip-flop")
    setb_parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                             help="ngspice workers at once")
    setb_parser.add_argument("--extracted", type=Path, default=setb.EXTRACTED,
                             help="folder of the extracted vf_inv_1 and vf_buf_4")

    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    return setb.main(os.environ, options.jobs, options.extracted)


if __name__ == "__main__":
    sys.exit(main())

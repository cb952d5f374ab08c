"""peak-range command line: `peak-range characterise | size | paper | datasheet`.

Only `paper` is built: it prints the reference paper's Section VI figures
beside the tool's own. The others are open items (signoff/pending) and exit 2.
"""

from __future__ import annotations

import argparse
import sys

NOT_BUILT = ("characterise", "size", "datasheet")
EXIT_NOT_BUILT = 2


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="peak-range",
        description="Sizing of subthreshold transconductance-C integrators on sky130A.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="command")
    commands.add_parser("paper", help="print the reference paper's figures beside the recomputed ones")
    commands.add_parser("characterise", help="kappa and I0 per corner from ngspice sweeps (not built yet)")
    commands.add_parser("size", help="size the integrator for a band, C and dynamic range (not built yet)")
    commands.add_parser("datasheet", help="write the datasheet (not built yet)")
    return parser


def main(argv: list[str] | None = None) -> int:
    """Run one subcommand; returns the exit status (argparse exits 2 on bad usage)."""
    args = _parser().parse_args(argv)
    if args.command == "paper":
        from peak_range import paper

        try:
            text = paper.render()
        except paper.PaperFixtureError as exc:
            print(f"peak-range paper: {exc}", file=sys.stderr)
            return 1
        print(text)
        return 0
    print(f"peak-range {args.command}: not built yet (signoff/pending)", file=sys.stderr)
    return EXIT_NOT_BUILT


if __name__ == "__main__":
    sys.exit(main())

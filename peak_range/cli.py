"""peak-range command line: `peak-range characterise | size | tune | paper | datasheet`.

`paper` prints the reference paper's Section VI figures beside the tool's own;
`characterise`, `size` and `tune` run peak_range.characterise, peak_range.sizing
and peak_range.tune (the channels of a bank on one design); `datasheet` runs
peak_range.datasheet (the datasheet from a signoff run's tables, into build/datasheet/).
"""

from __future__ import annotations

import argparse
import sys

NOT_BUILT = ()
EXIT_NOT_BUILT = 2


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="peak-range",
        description="Sizing of subthreshold transconductance-C integrators on sky130A.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="command")
    commands.add_parser("paper", help="print the reference paper's figures beside the recomputed ones")
    commands.add_parser("characterise", help="kappa and I0 per corner from ngspice sweeps", add_help=False)
    commands.add_parser("size", help="size the integrator for one fc or a band, C and dynamic range", add_help=False)
    commands.add_parser("tune", help="the span and Isum of each channel of a bank, at every corner", add_help=False)
    commands.add_parser("datasheet", help="write the datasheet and its plots from a signoff run into build/datasheet/",
                        add_help=False)
    return parser


def main(argv: list[str] | None = None) -> int:
    """Run one subcommand; returns the exit status (argparse exits 2 on bad usage)."""
    args, rest = _parser().parse_known_args(argv)
    if args.command == "characterise":
        from peak_range import characterise
        return characterise.main(rest)
    if args.command == "size":
        from peak_range import sizing
        return sizing.main(rest)
    if args.command == "tune":
        from peak_range import tune
        return tune.main(rest)
    if args.command == "datasheet":
        from peak_range import datasheet
        return datasheet.main(rest)
    if rest:
        _parser().error(f"unrecognized arguments: {' '.join(rest)}")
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

"""Draw gmc_integrator from its design record.

    python3 -m peak_range.layout design/gmc_integrator.json build/gds/gmc_integrator.gds
"""

from __future__ import annotations

import argparse
import os
import sys

from peak_range.layout import gmc_integrator
from peak_range.layout.gmc_integrator import DesignError


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m peak_range.layout",
                                     description="Write the GDS of gmc_integrator from its design record.")
    parser.add_argument("design")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        design = gmc_integrator.read_design(args.design)
        os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
        layout = gmc_integrator.write(design, args.gds)
    except (DesignError, ValueError) as error:
        print(f"layout: error: {error}", file=sys.stderr)
        return 2
    cell = design["cell"]
    print(f"layout: wrote {args.gds}, cell {cell}, bounding box "
          f"{gmc_integrator.area_um2(layout, cell):.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())

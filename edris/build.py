# ---------------------------------------------------------------------------
# build.py -- write the ed_hv layouts into the build folder
# ---------------------------------------------------------------------------
"""python -m edris.build --out build/gds [CELL ...]"""

from __future__ import annotations

import argparse
import os
import sys

from edris import c4m_cells, gate_cells, hv_cells, physical_cells, switch_cells, xor3_cells

GENERATORS = {**hv_cells.GENERATORS, **c4m_cells.GENERATORS, **switch_cells.GENERATORS,
              **physical_cells.GENERATORS, **gate_cells.GENERATORS,
              **xor3_cells.GENERATORS}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="edris.build", description=__doc__)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    names = args.cells or sorted(GENERATORS)
    unknown = [name for name in names if name not in GENERATORS]
    if unknown:
        print(f"edris.build: no generator for {', '.join(unknown)}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    for name in names:
        canvas = GENERATORS[name]()
        path = os.path.join(args.out, f"{name}.gds")
        partial = os.path.join(args.out, f".{name}.partial.gds")
        canvas.write(partial)
        os.replace(partial, path)
        area = canvas.width * canvas.height
        print(f"{name}: {canvas.width:.2f} x {canvas.height:.2f} um, {area:.4f} um2 -> {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

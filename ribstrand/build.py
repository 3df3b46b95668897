# ==============================================================================
# ribstrand/build.py  Write netlists and layouts of the test cells
# ==============================================================================

import argparse
import sys
from pathlib import Path

GENERATOR = "ribstrand.build"
CELLS = ("ccpair", "pring", "cascode", "rarray", "nring", "ccpair_two_rows", "cascode_narrow", "cascode_apart",
         "bank", "switch", "cgm_bias")


def schematic(name: str):
    from ribstrand.schematic.cells import BUILDERS
    return BUILDERS[name]()


def write_netlist(name: str, folder: Path) -> Path:
    from ribstrand.schematic.netlist import spice
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(spice(schematic(name), f"{GENERATOR} from ribstrand/schematic"))
    return path


def write_layout(name: str, folder: Path) -> Path:
    from ribstrand.layout.cells import write_gds
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    write_gds(name, str(path))
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ribstrand.build")
    parser.add_argument("view", choices=("netlist", "layout"))
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_intermixed_args(argv)
    known = CELLS
    for name in args.cells or known:
        if name not in known:
            parser.error(f"no {args.view} of cell {name}")
        writer = write_netlist if args.view == "netlist" else write_layout
        print(writer(name, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# ribstrand/opcheck.py  Op bench on the schematic with device probes
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

from ribstrand.design import DESIGN
from ribstrand.kit import pdk_root
from ribstrand.params import check_bank
from ribstrand.spice import SimulationError, run_deck

ROOT  = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "op.sp"
CELL  = ROOT / "cells" / "cgm_bias.spice"

# corner: cornerMOSlv section, cornerRES section, as the specification names them
CORNERS = {
    "tt":     ("mos_tt", "res_typ"),
    "ss_wcs": ("mos_ss", "res_wcs"),
    "ff_bcs": ("mos_ff", "res_bcs"),
    "ss_bcs": ("mos_ss", "res_bcs"),
    "ff_wcs": ("mos_ff", "res_wcs"),
    "sf":     ("mos_sf", "res_typ"),
    "fs":     ("mos_fs", "res_typ"),
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# core device, kind, instance path less the unit number, units
CORE_UNITS = (("mn1", "nmos", "xcore.xma",   DESIGN.core.ratio[0]),
              ("mn2", "nmos", "xcore.xmb",   DESIGN.core.ratio[1]),
              ("mp3", "pmos", "xmirror.xma", DESIGN.mirror.ratio[0]),
              ("mp4", "pmos", "xmirror.xmb", DESIGN.mirror.ratio[1]))


def _probes() -> str:
    units = DESIGN.core.ratio[1]
    lines = ["let gm_probe = @n.xdut.xcore.xma0.nsg13_lv_nmos[gm]",
             "let irs_probe = " + " + ".join(f"@n.xdut.xcore.xmb{k}.nsg13_lv_nmos[ids]" for k in range(units)),
             "let gm_rs_probe = gm_probe * v(xdut.NS) / irs_probe",
             "let startup_probe = 100 * @n.xdut.xstartup_lift.xmc0.nsg13_lv_nmos[ids] / irs_probe",
             'echo "gm_rs_probe = $&gm_rs_probe"',
             'echo "startup_pct_probe = $&startup_probe"']

    # VDS - vdsat of every bottom finger of each output
    for name, bank in (("sink", DESIGN.sinks), ("source", DESIGN.sources)):
        for f, finger in enumerate(check_bank(bank)):
            if finger.owner is None or finger.owner == "DR":
                continue
            probe = f"@n.xdut.x{name}s.xmb{f}.nsg13_lv_{bank.kind}"
            lines.append(f"let margin = 1000 * (abs({probe}[vds]) - abs({probe}[vdss]))")
            lines.append(f'echo "margin_{name}{finger.owner[1:]}_{f}_mv = $&margin"')

    # VDS - vdsat of every unit of the core devices
    for device, kind, path, units in CORE_UNITS:
        for k in range(units):
            probe = f"@n.xdut.{path}{k}.nsg13_lv_{kind}"
            lines.append(f"let margin = 1000 * (abs({probe}[vds]) - abs({probe}[vdss]))")
            lines.append(f'echo "probe_{device}_{k}_mv = $&margin"')
    return "\n".join(lines) + "\n"


def _includes_resolved(bench: Path, text: str) -> str:
    """Relative .include paths made absolute from the bench's folder, since the deck runs elsewhere."""
    def resolved(found):
        path = Path(found.group(2))
        if not path.is_absolute():
            path = bench.parent / path
        if not path.is_file():
            raise SimulationError(f"{bench} includes {found.group(2)}, which is not in {bench.parent}")
        return f"{found.group(1)}{path}"

    return re.sub(r"(?im)^(\.include\s+)['\"]?([^'\"\s]+)['\"]?[ \t]*$", resolved, text)


def deck_text(bench: Path, corner: str, temp: float, vdd: float = 1.2, control: str = "",
              params: dict = None, cell: Path = None) -> str:
    """A bench with the kit's corner sections and the committed netlist; control goes before .endc."""
    if corner not in CORNERS:
        raise SimulationError(f"no corner {corner!r}; known: {', '.join(CORNERS)}")
    mos, res = CORNERS[corner]
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    text = bench.read_text().split("\n", 1)[1]
    if ".endc" not in text:
        raise SimulationError(f"{bench} has no control block")
    text = _includes_resolved(bench, text)
    header = (f"* {bench.name} on the schematic at {corner}, {temp} C, {vdd} V\n"
              f".lib {models / 'cornerMOSlv.lib'} {mos}\n"
              f".lib {models / 'cornerRES.lib'} {res}\n"
              f".temp {temp}\n"
              f".param vdd={vdd}\n"
              + "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
              + f".include {cell or CELL}\n")
    return header + text.replace(".endc", control + ".endc", 1)


def run_bench(bench: Path, corner: str, temp: float, folder: Path, vdd: float = 1.2,
              control: str = "", params: dict = None, cell: Path = None) -> tuple:
    """The log and the run folder of one schematic run."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / bench.name
    deck.write_text(deck_text(bench, corner, temp, vdd, control, params, cell))
    log = run_deck(deck, folder / "run")
    return log, folder / "run"


def figures_of(log: str) -> dict:
    return {name: float(value) for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", log, re.M)}


def run(corner: str, temp: float, folder: Path, vdd: float = 1.2) -> dict:
    log, _ = run_bench(BENCH, corner, temp, folder, vdd, _probes())
    figures = figures_of(log)
    if "gm_rs" not in figures or "gm_rs_probe" not in figures:
        raise SimulationError(f"op bench at {corner} {temp} C printed no gm_rs")
    return figures


def _least(figures: dict, pattern: str) -> dict:
    least = {}
    for name, value in figures.items():
        found = re.fullmatch(pattern, name)
        if found:
            least[found.group(1)] = min(least.get(found.group(1), float("inf")), value)
    return least


def margins(figures: dict) -> dict:
    """Least VDS - vdsat over the fingers of each output, in mV."""
    return _least(figures, r"margin_(\w+?\d)_\d+_mv")


def core_margins(figures: dict) -> dict:
    """Least VDS - vdsat over the units of each core device by device probe, in mV."""
    return _least(figures, r"probe_(m[np]\d)_\d+_mv")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ribstrand.opcheck")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "opcheck")
    parser.add_argument("points", nargs="*", default=["tt:27", "ff_wcs:-40", "ss_bcs:125"],
                        help="CORNER:TEMP")
    args = parser.parse_args(argv)
    for point in args.points:
        corner, temp = point.split(":")
        figures = run(corner, float(temp), args.folder / f"{corner}_{temp}")
        least = margins(figures)
        core = core_margins(figures)
        print(f"{corner} {temp} C: gm_rs {figures['gm_rs']:.5f} replica, {figures['gm_rs_probe']:.5f} probe; "
              f"least VDS - vdsat {min(least.values()):.1f} mV at {min(least, key=least.get)}")
        for device in sorted(core):
            print(f"  {device.upper()} VDS - vdsat {figures[f'margin_{device}_mv']:.2f} mV replica, "
                  f"{core[device]:.2f} mV probe")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# ribstrand/fit.py  Fit of the SG13G2 sizing record to the kit's models
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List, Tuple

import numpy as np

from ribstrand.sizing import Mos
from ribstrand.spice import SimulationError, run_deck

ROOT       = Path(__file__).resolve().parent.parent
DECK       = ROOT / "benches" / "fit" / "mos_sweep.sp"
RECORD     = ROOT / "ribstrand" / "sg13g2_fit.py"
BOLTZMANN  = 8.617333e-5       # V/K, k/q
WEAK       = (1e-9, 1e-7)      # A per square, where the slope factor is read
STRONG     = (2e-6, 20e-6)     # A per square, where kp and VT are fitted
OUTPUT_AT  = 5e-6              # A per square, where the Early voltage is read
STEP       = 0.05              # V, drain step between the two sweeps

# corner name: cornerMOSlv section, temperature in C
CORNERS = {
    "tt_27":    ("mos_tt", 27),
    "ff_m40":   ("mos_ff", -40),
}

INSTANCE = re.compile(r"^X(?P<name>[np]\d+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(?P<model>sg13_lv_[np]mos)"
                      r"\s+w=(?P<w>[\d.]+)u\s+l=(?P<l>[\d.]+)u", re.M)


@dataclass(frozen=True)
class Device:
    name:   str
    kind:   str
    width:  float
    length: float


def devices(deck: Path = DECK) -> List[Device]:
    found = [Device(m["name"], "nmos" if m["model"].endswith("nmos") else "pmos",
                    float(m["w"]), float(m["l"])) for m in INSTANCE.finditer(deck.read_text())]
    if not found:
        raise SimulationError(f"no sg13_lv device line in {deck}")
    return found


# ------------------------------------------------------------------------------
# Reading the sweeps
# ------------------------------------------------------------------------------

def read_sweep(path: Path, columns: int) -> Tuple[np.ndarray, np.ndarray]:
    if not path.is_file():
        raise SimulationError(f"{path}: no sweep written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable sweep ({error})") from None
    if data.shape[1] != columns + 1 or data.shape[0] < 100:
        raise SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                              f"expected {columns + 1} columns")
    return data[:, 0], np.abs(data[:, 1:])


# ------------------------------------------------------------------------------
# Fitting one device
# ------------------------------------------------------------------------------

def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + 273.15)


def fit_device(gate: np.ndarray, low: np.ndarray, high: np.ndarray, ratio: float, length: float,
               temp_c: float = 27.0) -> Mos:
    density = low / ratio

    # slope factor from the steepest subthreshold decade
    weak = (density > WEAK[0]) & (density < WEAK[1])
    if weak.sum() < 5:
        raise SimulationError("too few points in weak inversion")
    slope = np.gradient(gate, np.log(low))
    n = float(slope[weak].min() / thermal_voltage(temp_c))

    # kp and VT from the square root of the current
    strong = (density > STRONG[0]) & (density < STRONG[1])
    if strong.sum() < 5:
        raise SimulationError("too few points in strong inversion")
    a, b = np.polyfit(gate[strong], np.sqrt(low[strong]), 1)
    kp = float(2 * a * a / ratio)
    vt = float(-b / a)

    # Early voltage per length at the working density
    at = float(np.interp(OUTPUT_AT * ratio, low, gate))
    i_low = float(np.interp(at, gate, low))
    i_high = float(np.interp(at, gate, high))
    gds = (i_high - i_low) / STEP
    if not gds > 0:
        raise SimulationError("output conductance is not positive")
    ua = i_low / (gds * length)
    return Mos(kp=kp, vt=vt, ua=ua, n=n)


def corner_deck(corner: str, folder: Path) -> Path:
    """The committed tt deck with its corner section and temperature replaced."""
    section, temp_c = CORNERS[corner]
    text = DECK.read_text()
    typical = ".lib cornerMOSlv.lib mos_tt"
    if typical not in text:
        raise SimulationError(f"{DECK} has no line '{typical}'")
    text = text.replace(typical, f".lib cornerMOSlv.lib {section}\n.temp {temp_c}")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK.name
    deck.write_text(text)
    return deck


def fit(folder: Path) -> Dict[str, Dict[str, Dict[float, Mos]]]:
    found = devices()
    record = {}
    for corner, (_, temp_c) in CORNERS.items():
        here = folder / corner
        run_deck(corner_deck(corner, here / "deck"), here)
        record[corner] = {"nmos": {}, "pmos": {}}
        for kind in ("nmos", "pmos"):
            mine = [d for d in found if d.kind == kind]
            gate, low = read_sweep(here / f"{kind}_600.txt", len(mine))
            _, high = read_sweep(here / f"{kind}_650.txt", len(mine))
            for k, device in enumerate(mine):
                record[corner][kind][device.length] = fit_device(
                    gate, low[:, k], high[:, k], device.width / device.length, device.length, temp_c)
    return record


# ------------------------------------------------------------------------------
# Record module
# ------------------------------------------------------------------------------

def record_text(record) -> str:
    lines = [
        "# " + "=" * 78,
        "# ribstrand/sg13g2_fit.py  SG13G2 lv devices fitted at two corners",
        "# " + "=" * 78,
        "# Written by python -m ribstrand.fit from benches/fit/mos_sweep.sp; do not edit.",
        "# Plain numbers by corner, kind and length in um, which ribstrand.sizing turns into",
        "# Mos records, with kp in A/V2, vt in V and ua in V/um. The file imports nothing, so",
        "# that sizing reads it without a circular import.",
        "",
        "RECORD = {",
    ]
    for corner, kinds in record.items():
        lines.append(f'    "{corner}": {{')
        for kind in ("nmos", "pmos"):
            lines.append(f'        "{kind}": {{')
            for length, mos in sorted(kinds[kind].items()):
                lines.append(f'            {length:<4}: {{"kp": {mos.kp:.4e}, "vt": {mos.vt:.4f}, '
                             f'"ua": {mos.ua:7.3f}, "n": {mos.n:.4f}}},')
            lines.append("        },")
        lines.append("    },")
    lines.append("}")
    lines.append("")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ribstrand.fit")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "fit")
    parser.add_argument("--write", action="store_true", help="rewrite ribstrand/sg13g2_fit.py")
    args = parser.parse_args(argv)
    try:
        text = record_text(fit(args.folder))
    except SimulationError as error:
        print(f"fit failed: {error}")
        return 1
    if args.write:
        RECORD.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

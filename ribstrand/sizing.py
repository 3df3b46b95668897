# ==============================================================================
# ribstrand/sizing.py  Hand sizing of the constant-gm bias cell
# ==============================================================================
"""Hand sizing after "Series N3: Current Sources" and "Analog IC Design, Lecture 8".

Three figures here differ from the series' printed ones. The cascode deviation of
exercise N2 is dV / (gm4 ro4 ro3), the series' own formula (gm4 ro4^2)^-1 dV evaluated
in full, which gives 1.65 uA where the series prints 1.53 uA. The start-up bound of
exercise N3 is R* > (VDD - Vov1 - 2 VTn) / I_ref, the series' own inequality with
I_S1 = I_ref, which gives 100 kOhm and 80 kOhm where the series prints 25 kOhm and
20 kOhm. The beta-multiplier current is 2 / (beta1 Rs^2) (1 - 1/sqrt(K))^2 as in
Lecture 8, which reproduces the series' own Rs of 10 kOhm, where the series' printed
(sqrt(K) - 1)^2 is K times larger.
"""

import math
from dataclasses import dataclass, field
from typing import Dict, List, Optional, Sequence

from ribstrand import sg13g2_fit

# ------------------------------------------------------------------------------
# Technology records
# ------------------------------------------------------------------------------

THERMAL_VOLTAGE = 0.026      # V, as the series rounds it


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    kp: float                # A/V2, mobility times Cox
    vt: float                # V, magnitude
    ua: float                # V/um, Early voltage per length
    n:  float                # subthreshold slope factor


@dataclass(frozen=True)
class Technology:
    name:  str
    vdd:   float             # V
    lmin:  float             # um
    cox:   float             # fF/um2
    nmos:  Dict[float, Mos]  # by length in um; a single entry serves every length
    pmos:  Dict[float, Mos]

    def device(self, kind: str, length: Optional[float] = None) -> Mos:
        table = {"nmos": self.nmos, "pmos": self.pmos}.get(kind)
        if table is None:
            raise SizingError(f"device kind {kind!r} is neither nmos nor pmos")
        if length is None or len(table) == 1:
            return next(iter(table.values()))
        nearest = min(table, key=lambda fitted: abs(math.log(fitted / length)))
        return table[nearest]


SERIES = Technology(
    name = "Series N3",
    vdd  = 1.8,
    lmin = 0.18,
    cox  = 8.0,
    nmos = {0.18: Mos(kp=184e-6, vt=0.30, ua=4.6,  n=1.2)},
    pmos = {0.18: Mos(kp=43e-6,  vt=0.45, ua=12.5, n=1.3)},
)


def sg13g2(corner: str = "tt_27") -> Technology:
    """The record that ribstrand.fit fitted to the kit's models at one corner."""
    record = sg13g2_fit.RECORD
    if corner not in record:
        raise SizingError(f"no SG13G2 record at corner {corner!r}; fitted: {', '.join(record)}")
    kinds = {kind: {length: Mos(**fields) for length, fields in table.items()}
             for kind, table in record[corner].items()}
    return Technology(name=f"SG13G2 lv, {corner}", vdd=1.2, lmin=0.13, cox=None,
                      nmos=kinds["nmos"], pmos=kinds["pmos"])


def _positive(**values) -> None:
    for name, value in values.items():
        if not value > 0:
            raise SizingError(f"{name} must be positive, not {value!r}")


# ------------------------------------------------------------------------------
# Mirror device
# ------------------------------------------------------------------------------

def inversion_factor(current: float, ratio: float, mos: Mos, ut: float = THERMAL_VOLTAGE) -> float:
    _positive(current=current, ratio=ratio)
    return current / (2 * mos.n * mos.kp * ratio * ut * ut)


def overdrive(current: float, ratio: float, mos: Mos) -> float:
    """Strong-inversion VGS - VT."""
    _positive(current=current, ratio=ratio)
    return math.sqrt(2 * current / (mos.kp * ratio))


def gate_voltage(current: float, ratio: float, mos: Mos) -> float:
    return overdrive(current, ratio, mos) + mos.vt


def ratio_for_overdrive(current: float, vov: float, mos: Mos, multiple: float = 1.0) -> float:
    """W/L that carries current at overdrive vov, times multiple."""
    _positive(current=current, overdrive=vov, multiple=multiple)
    return 2 * multiple * current / (mos.kp * vov * vov)


def transconductance(current: float, ratio: float, mos: Mos) -> float:
    _positive(current=current, ratio=ratio)
    return math.sqrt(2 * mos.kp * ratio * current)


def output_resistance(current: float, length: float, mos: Mos) -> float:
    _positive(current=current, length=length)
    return length * mos.ua / current


# ------------------------------------------------------------------------------
# Wide-swing cascode mirror (exercises N1 and N2)
# ------------------------------------------------------------------------------

def cascode_gate_max_swing(vg: float, vt: float) -> float:
    """VG* that puts the bottom device's drain at its edge of saturation, VG - VT."""
    return 2 * vg - vt


def self_bias_resistor(vg: float, vt: float, current: float) -> float:
    """Exercise N1: R = (VG - VT) / I for the largest swing."""
    _positive(current=current)
    return (vg - vt) / current


def self_bias_holds(resistor: float, current: float, vt: float) -> bool:
    """Exercise N1: the diode-side cascode stays saturated while R I < VT."""
    _positive(resistor=resistor, current=current)
    return resistor * current < vt


def wide_swing_resistor(vg: float, vg_star: float, current: float) -> float:
    """Exercise N2: the bias leg's R I = VGS6 + VG5 - VG* with VGS6 = VG5 = VG."""
    _positive(current=current)
    return (2 * vg - vg_star) / current


def cascode_deviation(step: float, gm_cascode: float, ro_cascode: float, ro_bottom: float) -> float:
    """Exercise N2: output current moved by a drain step through gm ro ro."""
    _positive(gm=gm_cascode, ro_cascode=ro_cascode, ro_bottom=ro_bottom)
    return step / (gm_cascode * ro_cascode * ro_bottom)


# ------------------------------------------------------------------------------
# Beta-multiplier (Lecture 8, exercise N3)
# ------------------------------------------------------------------------------

def _ratio_k(k: float) -> None:
    if not k > 1:
        raise SizingError(f"K must exceed 1, not {k!r}")


def beta_multiplier_rs(current: float, beta1: float, k: float = 4.0) -> float:
    _ratio_k(k)
    _positive(current=current, beta1=beta1)
    return math.sqrt(2 / (beta1 * current)) * (1 - 1 / math.sqrt(k))


def beta_multiplier_current(rs: float, beta1: float, k: float = 4.0) -> float:
    _ratio_k(k)
    _positive(rs=rs, beta1=beta1)
    return 2 / (beta1 * rs * rs) * (1 - 1 / math.sqrt(k)) ** 2


def reference_gm(current: float, beta1: float) -> float:
    """gm of the unit reference device; equals 1/Rs at K = 4."""
    _positive(current=current, beta1=beta1)
    return math.sqrt(2 * beta1 * current)


# ------------------------------------------------------------------------------
# Start-up leg (exercise N3, part 3)
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class StartupPoint:
    vdd:    float            # V
    vgs1:   float            # V, gate of MN1, which is the source of S3
    vt_s3:  float            # V, S3's threshold with its body effect
    i_s1:   float            # A, the mirror copy that pulls SU down


def startup_bound(point: StartupPoint, margin: float = 0.0) -> float:
    """R* that leaves S3's gate-source voltage margin below its threshold at rest."""
    _positive(current=point.i_s1)
    return (point.vdd - point.vgs1 - point.vt_s3 + margin) / point.i_s1


def startup_resistor(points: Sequence[StartupPoint], margin: float = 0.0) -> float:
    """The largest bound over every corner, temperature and supply given."""
    if not points:
        raise SizingError("no corner given for R*")
    return max(startup_bound(p, margin) for p in points)


def series_startup_bound(vdd: float, vov1: float, vtn: float, current: float) -> float:
    """Exercise N3: R* > (VDD - Vov1 - 2 VTn) / I_ref, with S3 and MN1 of one size."""
    return startup_bound(StartupPoint(vdd, vov1 + vtn, vtn, current))


# ------------------------------------------------------------------------------
# Mismatch budget (architecture section 2.1)
# ------------------------------------------------------------------------------

AVT_NMOS = 3.9e-3            # V um, sigma(VT) of one lv nMOS times sqrt(W L)
AVT_PMOS = 2.2e-3            # V um
ARS_RPPD = 0.015             # um, relative sigma of rppd sheet resistance times sqrt(W L)

BUDGET = {"pair": 0.005, "mirror": 0.005, "rs": 0.002, "output": 0.005}
BUDGET_TOTAL = 0.010


def pair_offset_sigma(avt: float, area_a: float, area_b: float) -> float:
    """sigma of VT(A) - VT(B) for two independent devices of the given areas (um2)."""
    _positive(area_a=area_a, area_b=area_b)
    return avt * math.sqrt(1 / area_a + 1 / area_b)


@dataclass
class MismatchBudget:
    parts: Dict[str, float]                          # sigma/mean of the output current
    total: float
    over:  List[str] = field(default_factory=list)   # parts past their share, and "total"


def mismatch_budget(unit_area: float, k: int, rs_drop: float, mirror_area: float, mirror_gm_id: float,
                    rs_area: float, output_area: float, output_gm_id: float) -> MismatchBudget:
    """sigma/mean at one output from the core pair, the pMOS mirror, Rs and the output chain.

    Areas in um2, rs_drop = Rs I_BIAS in V, gm_id in 1/V. The core current moves by
    2 dV / (Rs I) for a pair offset dV, twice the mirror error, and twice Rs's own error.
    The output chain is its mirror and its bias copy, each an offset times gm/Id.
    """
    _positive(rs_drop=rs_drop, mirror_gm_id=mirror_gm_id, rs_area=rs_area, output_gm_id=output_gm_id)
    parts = {
        "pair":   2 * pair_offset_sigma(AVT_NMOS, unit_area, k * unit_area) / rs_drop,
        "mirror": 2 * mirror_gm_id * pair_offset_sigma(AVT_PMOS, mirror_area, mirror_area),
        "rs":     2 * ARS_RPPD / math.sqrt(rs_area),
        "output": math.sqrt(2) * output_gm_id * pair_offset_sigma(AVT_NMOS, output_area, output_area),
    }
    total = math.sqrt(sum(v * v for v in parts.values()))
    over = [name for name, value in parts.items() if value > BUDGET[name]]
    if total > BUDGET_TOTAL:
        over.append("total")
    return MismatchBudget(parts, total, over)


# ------------------------------------------------------------------------------
# First sizes of cgm_bias
# ------------------------------------------------------------------------------

RPPD_SHEET   = 260.0         # Ohm per square at tt, from the kit's cornerRES
RPPD_WCS     = 286.0         # Ohm per square at wcs
GRID         = 0.5           # um, the step that first sizes snap up to
CORE_VOV     = 0.20          # V, MN1 and the pMOS mirror
CASCODE_VOV  = 0.15          # V
OUTPUT_VOV   = 0.15          # V, bottom devices of the outputs
LEG_DROP     = 0.20          # V, R I of the exercise N1 leg, near the simulated vdsat (finding R6)
LEG_SHARE    = 0.25          # bias legs run at a quarter of I_BIAS (finding R7)
LEAK_SHARE   = 0.001         # S3 at rest carries a tenth of the row's 1 % (finding R2)
START_LENGTH = 1.0           # um, S3 and the cascodes
VDD_HIGH     = 1.32          # V


@dataclass(frozen=True)
class Size:
    kind:    str
    width:   float           # um, one unit
    length:  float           # um
    fingers: int  = 1
    units:   int  = 1


@dataclass(frozen=True)
class Resistor:
    width:    float          # um
    length:   float          # um, in total
    segments: int
    ohms:     float


@dataclass
class CellSizes:
    current:  float
    devices:  Dict[str, Size]
    rs:       Resistor
    r_star:   Resistor
    r_leg:    Resistor
    startup:  Dict[str, float]                      # R* bound at each corner point, Ohm
    budget:   MismatchBudget


def _snap(value: float, step: float = GRID) -> float:
    return math.ceil(value / step - 1e-9) * step


def _sized(kind: str, ratio: float, area: float, fingers: int = 1, units: int = 1) -> Size:
    length = _snap(math.sqrt(area / ratio))
    width = _snap(ratio * length)
    return Size(kind, width, length, fingers, units)


def _rppd(ohms: float, width: float, segments: int) -> Resistor:
    length = _snap(ohms / RPPD_SHEET * width / segments, 0.1) * segments
    return Resistor(width, round(length, 3), segments, ohms)


def _rppd_to_share(ohms: float, share: float, segments: int) -> Resistor:
    """rppd whose area holds twice its relative sigma to share, since I_BIAS goes as 1/Rs^2."""
    area = (2 * ARS_RPPD / share) ** 2
    return _rppd(ohms, _snap(math.sqrt(area * RPPD_SHEET / ohms)), segments)


def _leak_margin(mos: Mos, ratio: float, current: float, ut: float) -> float:
    """Gate drive below VT that holds S3 to LEAK_SHARE of the current in weak inversion."""
    specific = 2 * mos.n * mos.kp * ratio * ut * ut
    return mos.n * ut * math.log(specific / (LEAK_SHARE * current))


def first_sizes(current: float = 10e-6, k: int = 4) -> CellSizes:
    """Starting sizes of cgm_bias at the tt record, checked at the cold fast wcs corner."""
    _positive(current=current)
    _ratio_k(k)
    tt, cold = sg13g2("tt_27"), sg13g2("ff_m40")

    # core pair to its mismatch share (finding R4)
    n_long = tt.device("nmos", 7.5)
    ratio1 = ratio_for_overdrive(current, CORE_VOV, n_long)
    drop = beta_multiplier_rs(current, n_long.kp * ratio1, k) * current
    pair_area = (2 * AVT_NMOS / (drop * BUDGET["pair"])) ** 2 * (1 + 1 / k)
    unit = _sized("nmos", ratio1, pair_area, fingers=2)
    beta1 = n_long.kp * unit.width / unit.length
    rs = beta_multiplier_rs(current, beta1, k)

    # pMOS mirror to its share
    p_long = tt.device("pmos", 5.5)
    ratio_p = ratio_for_overdrive(current, CORE_VOV, p_long)
    gm_id_p = 2 / CORE_VOV
    mirror_area = 2 * (2 * gm_id_p * AVT_PMOS / BUDGET["mirror"]) ** 2
    mirror = _sized("pmos", ratio_p, mirror_area, fingers=4)

    # cascodes of the core (finding R1)
    n_short, p_short = tt.device("nmos", START_LENGTH), tt.device("pmos", START_LENGTH)
    ncas = Size("nmos", _snap(ratio_for_overdrive(current, CASCODE_VOV, n_short) * START_LENGTH), START_LENGTH)
    pcas = Size("pmos", _snap(ratio_for_overdrive(current, CASCODE_VOV, p_short) * START_LENGTH), START_LENGTH)

    # outputs and their bias legs (findings R6, R7)
    n_mid = tt.device("nmos", 2.0)
    gm_id_out = 2 / OUTPUT_VOV
    output_area = 2 * (math.sqrt(2) * gm_id_out * AVT_NMOS / BUDGET["output"]) ** 2
    sink = _sized("nmos", ratio_for_overdrive(current, OUTPUT_VOV, n_mid), output_area, fingers=2)
    source = _sized("pmos", ratio_for_overdrive(current, OUTPUT_VOV, tt.device("pmos", 2.0)),
                    output_area * (AVT_PMOS / AVT_NMOS) ** 2, fingers=2)
    leg = current * LEG_SHARE

    # start-up leg, R* at its largest over the corners (finding R2)
    s3_ratio = 1.0
    s3 = Size("nmos", START_LENGTH * s3_ratio, START_LENGTH)
    points = {}
    for name, tech, vdd, rs_corner, temp in (
            ("tt 27 C 1.2 V",          tt,   1.2,      rs,                         27.0),
            ("tt 27 C 1.32 V",         tt,   VDD_HIGH, rs,                         27.0),
            ("ff_wcs -40 C 1.32 V",    cold, VDD_HIGH, rs * RPPD_WCS / RPPD_SHEET, -40.0)):
        mos1 = tech.device("nmos", 7.5)
        i_here = beta_multiplier_current(rs_corner, mos1.kp * unit.width / unit.length, k)
        point = StartupPoint(vdd, gate_voltage(i_here, unit.width / unit.length, mos1),
                             tech.device("nmos", START_LENGTH).vt, i_here)
        ut = 8.617333e-5 * (temp + 273.15)
        margin = _leak_margin(tech.device("nmos", START_LENGTH), s3_ratio, i_here, ut)
        points[name] = startup_bound(point, margin)
    r_star = max(points.values())

    rs_array = _rppd_to_share(rs, BUDGET["rs"], 8)
    budget = mismatch_budget(unit.width * unit.length, k, rs * current, mirror.width * mirror.length,
                             gm_id_p, rs_array.width * rs_array.length, sink.width * sink.length, gm_id_out)
    devices = {
        "MN1":  unit,
        "MN2":  Size(unit.kind, unit.width, unit.length, unit.fingers, k),
        "MNC":  ncas,
        "MP3":  mirror,
        "MP4":  mirror,
        "MPC":  pcas,
        "S1":   unit,
        "S3":   s3,
        "SINK": sink,
        "SNKC": Size("nmos", sink.width, START_LENGTH, sink.fingers),
        "SRC":  source,
        "SRCC": Size("pmos", source.width, START_LENGTH, source.fingers),
    }
    return CellSizes(current, devices, rs_array, _rppd(r_star, 1.0, 10),
                     _rppd(LEG_DROP / leg, 1.0, 4), points, budget)


# ------------------------------------------------------------------------------
# Table of the first sizes
# ------------------------------------------------------------------------------

def main() -> int:
    sizes = first_sizes()
    print(f"{'device':<8}{'kind':<6}{'W um':>8}{'L um':>8}{'fingers':>9}{'units':>7}")
    for name, size in sizes.devices.items():
        print(f"{name:<8}{size.kind:<6}{size.width:>8.1f}{size.length:>8.1f}{size.fingers:>9}{size.units:>7}")
    print(f"{'resistor':<14}{'W um':>8}{'L um':>8}{'segments':>10}{'kOhm':>8}")
    for name, res in (("Rs", sizes.rs), ("R*", sizes.r_star), ("R leg", sizes.r_leg)):
        print(f"{name:<14}{res.width:>8.1f}{res.length:>8.1f}{res.segments:>10}{res.ohms / 1e3:>8.2f}")
    for name, ohms in sizes.startup.items():
        print(f"R* bound at {name}: {ohms / 1e3:.1f} kOhm")
    for name, share in sizes.budget.parts.items():
        print(f"mismatch {name}: {share * 100:.3f} %")
    print(f"mismatch total: {sizes.budget.total * 100:.3f} %")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

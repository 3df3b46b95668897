# ==============================================================================
# ribstrand/schematic/devices.py  Kit devices with sizes given in um
# ==============================================================================

from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives.primitives import LV_NMOS, LV_PMOS

from ribstrand.params import check_finger, check_length

MODELS = {"nmos": LV_NMOS, "pmos": LV_PMOS}


def mos(kind: str, width: float, length: float, fingers: int):
    """A sg13_lv_nmos or sg13_lv_pmos call; sizes carry a unit, since bare numbers read as metres."""
    check_length(length)
    check_finger(width, fingers)
    return MODELS[kind](IhpMosParams(w=width * µ, l=length * µ, ng=fingers))

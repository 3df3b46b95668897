# ==============================================================================
# ribstrand/kit.py  SG13G2 kit paths, layers and the SG13_dev library
# ==============================================================================

import os
import shutil
import sys
import tempfile
from pathlib import Path


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"no ihp-sg13g2 kit under PDK_ROOT ({root})")
    return kit


# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

ACTIV      = (1, 0)
GATPOLY    = (5, 0)
CONT       = (6, 0)
NSD        = (7, 0)
METAL1     = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TXT = (8, 25)
PSD        = (14, 0)
VIA1       = (19, 0)
METAL2     = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TXT = (10, 25)
VIA2       = (29, 0)
METAL3     = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TXT = (30, 25)
NWELL      = (31, 0)
VIA3       = (49, 0)
METAL4     = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TXT = (50, 25)
METAL5     = (67, 0)       # Metal5 and the top metals as the kit's KLayout layer map gives them
TOPMETAL1  = (126, 0)
TOPMETAL2  = (134, 0)
POLYRES    = (128, 0)      # rppd body

TEXT_OF = {METAL1: METAL1_TXT, METAL2: METAL2_TXT, METAL3: METAL3_TXT, METAL4: METAL4_TXT}
PIN_OF  = {METAL1: METAL1_PIN, METAL2: METAL2_PIN, METAL3: METAL3_PIN, METAL4: METAL4_PIN}


# ------------------------------------------------------------------------------
# SG13_dev PCells
# ------------------------------------------------------------------------------

_loaded = False


def load_pcells():
    """Register SG13_dev with the PyPI klayout module and return klayout.db."""
    global _loaded
    klayout_dir = pdk_root() / "libs.tech" / "klayout"
    if not _loaded:
        os.environ["KLAYOUT_PATH"] = str(klayout_dir)
        for folder in (klayout_dir / "python" / "pycell4klayout-api" / "source" / "python",
                       klayout_dir / "python"):
            if str(folder) not in sys.path:
                sys.path.insert(0, str(folder))

        # The library writes and deletes /tmp/NAME_pre.py while it loads, so two builds that
        # start together delete each other's files; give each process a folder of its own.
        saved = tempfile.tempdir
        tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2_pycells_")
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            shutil.rmtree(tempfile.tempdir, ignore_errors=True)
            tempfile.tempdir = saved
        _loaded = True
    import klayout.db as db
    if db.Library.library_by_name("SG13_dev") is None:
        raise KitError("SG13_dev did not register from " + str(klayout_dir))
    return db


def new_layout():
    db = load_pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout

# ==============================================================================
# ribstrand/layout/__init__.py  klayout.db generators of the primitives
# ==============================================================================

# SG13_dev has to register before the generators touch klayout.db.
from ribstrand import kit as _kit

_kit.load_pcells()

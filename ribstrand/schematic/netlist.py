# ==============================================================================
# ribstrand/schematic/netlist.py  SPICE netlists of the Hdl21 generators
# ==============================================================================

import io

import hdl21 as h
import ihp_hdl21


def spice(module: h.Module, generator: str) -> str:
    ihp_hdl21.compile(module)
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    body = text.getvalue()
    body = body.replace("* Anonymous `circuit.Package`\n", "")
    return f"* {module.name}: written by {generator}; do not edit\n" + body

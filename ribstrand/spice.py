# ==============================================================================
# ribstrand/spice.py  Batch ngspice runs in their own folders
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

from ribstrand.kit import pdk_root


class SimulationError(RuntimeError):
    pass


def run_deck(deck: Path, folder: Path, extra=()) -> str:
    """Run deck in folder with the kit's .spiceinit on one thread; returns the log.

    A run is bounded by its deck's stop time and step counts, not by a wall-clock limit,
    so that a busy machine cannot fail it."""
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice sizes its own thread pool to the machine, whatever OMP_NUM_THREADS says.
    init = (pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    shutil.copy(deck, folder / deck.name)
    for path in extra:
        shutil.copy(path, folder / Path(path).name)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", str(pdk_root().parent))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "run.txt").write_text(log)
    if done.returncode != 0 or "\nError" in log or log.startswith("Error"):
        raise SimulationError(f"{deck.name} failed in {folder}: " + _first_error(log))
    return log


def _first_error(log: str) -> str:
    for line in log.splitlines():
        if "error" in line.lower():
            return line.strip()
    return "exit status non-zero"

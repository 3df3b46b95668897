# ==============================================================================
# ribstrand/checks/gds.py  Reading a built GDS for the own checks
# ==============================================================================

import contextlib
import os
import sys
from pathlib import Path

import klayout.db as db


class CheckError(RuntimeError):
    """The check could not judge its input; a caller reports it as a failure."""


def read_top(path) -> tuple:
    """The layout and its single top cell; a missing, empty or garbled file raises CheckError."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS")
    if path.stat().st_size == 0:
        raise CheckError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, spec) -> db.Region:
    """Merged shapes of one layer, flattened from the top cell."""
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    merged = db.Region(top.begin_shapes_rec(index))
    merged.merge()
    return merged


def um(layout, value_dbu) -> float:
    return value_dbu * layout.dbu


# ------------------------------------------------------------------------------
# Command lines of the checks
# ------------------------------------------------------------------------------

@contextlib.contextmanager
def reader_warnings_to_stderr():
    # klayout writes reader warnings straight to descriptor 1, so point it at stderr while reading.
    sys.stdout.flush()
    kept = os.dup(1)
    os.dup2(2, 1)
    try:
        yield
    finally:
        os.dup2(kept, 1)
        os.close(kept)


def report(paths, judge) -> int:
    """One PASS or FAIL line a file; 1 when any file fails or cannot be judged."""
    failed = False
    for path in paths:
        try:
            with reader_warnings_to_stderr():
                result = judge(path)
        except CheckError as error:
            words = str(error)
            if not words.startswith(f"{path}: "):
                words = f"{path}: {words}"
            print(f"FAIL {words}")
            failed = True
            continue
        print(result.line())
        failed = failed or not result.passed
    return 1 if failed else 0

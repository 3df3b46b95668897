# ==============================================================================
# tests/cases/case_files.py  A case table written as GDS files
# ==============================================================================

import sys
from pathlib import Path
from typing import Callable, Dict, Iterable


def write_all(cases: Iterable, write_case: Callable, folder) -> Dict:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return {case.name: write_case(case, folder) for case in cases}


def main(argv, script: str, write_cases: Callable) -> int:
    if len(argv) != 1:
        print(f"usage: python tests/cases/{script} OUTDIR", file=sys.stderr)
        return 2
    for written in write_cases(argv[0]).values():
        print(f"{written.path}  expect {written.case.expect}")
    return 0

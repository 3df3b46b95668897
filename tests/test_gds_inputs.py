# ==============================================================================
# tests/test_gds_inputs.py  Unreadable GDS input to the own layout checks
# ==============================================================================

import pytest

from ribstrand.checks import lu_b, placement, ring, wide_space
from ribstrand.checks.gds import CheckError

PAIR = ["--ratio", "1:4"]
BANK = ["--bank", "--reference", "DR", "--outputs", "ISNK1", "--ratio", "2:4"]

CHECKS = [
    (lu_b.check_lu_b, lu_b.main),
    (ring.check_ring, ring.main),
    (wide_space.check_wide_space, wide_space.main),
    (lambda path: placement.check_file(path, {"A": "GA", "B": "GB", "D": "VSS"}, (1, 4)),
     lambda argv: placement.main(PAIR + argv)),
    (lambda path: placement.check_bank(path, {"B": "GB", "C": "GC", "D": "VSS"}, "DR", {"DR": 2, "ISNK1": 4}),
     lambda argv: placement.main(BANK + argv)),
]
NAMES  = ["lu_b", "ring", "wide_space", "pair", "bank"]

CONTENTS = {
    "absent.gds":  None,
    "garbled.gds": bytes(range(256)) * 8,
    "empty.gds":   b"",
}


@pytest.mark.parametrize("check, main", CHECKS, ids=NAMES)
@pytest.mark.parametrize("name", list(CONTENTS))
def test_unreadable_gds_fails(tmp_path, capsys, check, main, name):
    path = tmp_path / name
    if CONTENTS[name] is not None:
        path.write_bytes(CONTENTS[name])
    with pytest.raises(CheckError):
        check(path)
    assert main([str(path)]) == 1
    assert capsys.readouterr().out.startswith(f"FAIL {path}: ")

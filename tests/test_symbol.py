# ==============================================================================
# tests/test_symbol.py  xschem symbol of cgm_bias and its testbench
# ==============================================================================

import itertools
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import symbol_cases as cases
from ribstrand import opcheck
from ribstrand.spice import run_deck
from ribstrand.views import symbol

ROOT      = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "cells" / "cgm_bias.sym"
NETLIST   = ROOT / "cells" / "cgm_bias.spice"
TESTBENCH = ROOT / "tests" / "cases" / "cgm_bias_tb.sch"
BENCH     = ROOT / "benches" / "op.sp"
XSCHEM_S  = 120
PIN       = re.compile(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+) pinnumber=(\S+)\}$")

sys.path.insert(0, str(ROOT / "benches"))
import op_post  # noqa: E402

# Ribstrand architecture, sections 2.4 and 12
SUPPLIES = ["VDD", "VSS"]
INPUTS   = ["PD"]
OUTPUTS  = [f"ISNK{k}" for k in range(1, 5)] + [f"ISRC{k}" for k in range(1, 5)]


def pins(text: str) -> list:
    """(name, direction, pin number) of each pin, in the symbol's order."""
    return [(found[4], found[5], found[6]) for found in PIN.findall(text)]


def bench_nets() -> dict:
    """Net of each port of cgm_bias in the op bench, by name."""
    lines = re.findall(r"(?m)^Xdut\s+(.*)$", BENCH.read_text())
    assert len(lines) == 1
    words = lines[0].split()
    assert words[-1] == "cgm_bias"
    ports = symbol.ports_of(NETLIST.read_text())
    assert len(words) - 1 == len(ports)
    return dict(zip(ports, words[:-1]))


# ------------------------------------------------------------------------------
# Script and committed symbol
# ------------------------------------------------------------------------------

def run_script(*args):
    return subprocess.run([sys.executable, "-m", "ribstrand.views.symbol", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_committed_symbol_equals_the_scripts(tmp_path):
    done = run_script("--out", str(tmp_path / "views"))
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "views" / "cgm_bias.sym").read_text() == COMMITTED.read_text()


def test_symbol_from_the_built_netlist_equals_the_committed(tmp_path):
    subprocess.run([sys.executable, "-m", "ribstrand.build", "netlist", "--out", str(tmp_path), "cgm_bias"],
                   cwd=ROOT, check=True, capture_output=True)
    done = run_script("--netlist", str(tmp_path / "cgm_bias.spice"), "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "cgm_bias.sym").read_text() == COMMITTED.read_text()


def test_symbol_has_every_port_of_the_architecture_in_netlist_order():
    found = pins(COMMITTED.read_text())
    ports = symbol.ports_of(NETLIST.read_text())
    assert [name for name, _, _ in found] == ports
    assert ports == SUPPLIES + INPUTS + OUTPUTS
    assert [number for _, _, number in found] == [str(k) for k in range(1, len(ports) + 1)]
    for name, direction, _ in found:
        assert direction == ("inout" if name in SUPPLIES else "in" if name in INPUTS else "out"), name


def test_pd_on_the_left_and_outputs_on_the_right():
    boxes = {found[4]: (float(found[0]), float(found[2])) for found in PIN.findall(COMMITTED.read_text())}
    assert boxes["PD"][1] < -symbol.HALF_WIDTH
    assert all(boxes[name][0] > symbol.HALF_WIDTH for name in OUTPUTS)


def test_symbol_says_it_is_generated():
    head = COMMITTED.read_text().split("\n")[:8]
    assert head[0].startswith("v {xschem version=")
    assert any("Written by ribstrand.views.symbol" in line for line in head)


@pytest.mark.parametrize("case", cases.NETLIST_CASES, ids=lambda case: case.name)
def test_missing_or_garbled_netlist_fails(tmp_path, case):
    netlist = cases.write_netlist(case, NETLIST, tmp_path)
    done = run_script("--netlist", str(netlist), "--out", str(tmp_path / "views"))
    assert done.returncode == 1
    assert case.says in done.stderr
    assert not (tmp_path / "views" / "cgm_bias.sym").exists()


@pytest.mark.parametrize("ports, says", [
    (["VSS", "ISNK1"], "no supply port VDD"),
    (["VDD", "ISNK1"], "no supply port VSS"),
    (["VDD", "VSS"],   "no output port"),
])
def test_symbol_refuses_ports_without_a_supply_or_an_output(ports, says):
    with pytest.raises(symbol.SymbolError, match=says):
        symbol.symbol(ports)


def test_rebuilt_holds_the_committed_symbol():
    config = tomllib.loads((ROOT / "signoff" / "ribstrand.toml").read_text())
    entry = [rebuilt for rebuilt in config["rebuilt"] if rebuilt["committed"] == "cells/*.sym"]
    assert entry == [{"committed": "cells/*.sym", "built": "build/cells/*.sym"}]


@pytest.mark.parametrize("target, netlist, folder", [("cells", "cells", "cells"),
                                                     ("netlists", "build/cells", "build/cells")])
def test_make_targets_write_the_symbol(target, netlist, folder):
    done = subprocess.run(["make", "-n", target], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert f"-m ribstrand.views.symbol --netlist {netlist}/cgm_bias.spice --out {folder}\n" in done.stdout


def test_ci_checks_for_xschem():
    tools = re.findall(r"(?m)^for tool in (.*); do$", (ROOT / ".ci" / "run").read_text())
    assert len(tools) == 1 and "xschem" in tools[0].split()


# ------------------------------------------------------------------------------
# Testbench netlisted by xschem
# ------------------------------------------------------------------------------

def instance_line(library: Path, folder: Path) -> str:
    """xschem's line for the cgm_bias instance of the testbench, with the symbol taken from library."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)

    # Without --rcfile xschem reads the user's xschemrc, and it makes ~/.xschem at start.
    home = folder / "home"
    home.mkdir()
    rcfile = folder / "xschemrc"
    rcfile.write_text("set XSCHEM_LIBRARY_PATH {}\n"
                      "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n"
                      f"append XSCHEM_LIBRARY_PATH :{library}\n")
    environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    environment["HOME"] = str(home)
    done = subprocess.run(["xschem", "-q", "-x", "-r", "-n", "-s", "-o", str(folder / "netlist"),
                           "--rcfile", str(rcfile), str(TESTBENCH)],
                          cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=XSCHEM_S)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "not found" not in log.lower() and "error" not in log.lower(), log

    netlist = (folder / "netlist" / "cgm_bias_tb.spice").read_text()
    lines = [line for line in netlist.splitlines() if line.split()[-1:] == ["cgm_bias"]]
    assert len(lines) == 1, netlist
    assert "IS MISSING" not in netlist
    return lines[0]


def test_testbench_places_each_pin_on_its_bench_net(tmp_path):
    words = instance_line(COMMITTED.parent, tmp_path).split()
    assert words[0] == "xdut"
    nets = bench_nets()
    assert dict(zip(symbol.ports_of(NETLIST.read_text()), words[1:-1])) == nets
    assert len(words) == len(nets) + 2
    assert nets["PD"] == nets["VSS"] == "0"


@pytest.mark.parametrize("one, other", [("ISNK1", "ISRC1"), ("VDD", "ISNK4"), ("ISNK1", "ISNK2"), ("PD", "ISNK1")])
def test_testbench_sees_a_wrong_pin_order(tmp_path, one, other):
    library = tmp_path / "library"
    library.mkdir()
    (library / "cgm_bias.sym").write_text(cases.reordered(COMMITTED.read_text(), one, other))
    words = instance_line(library, tmp_path / "xschem").split()
    assert dict(zip(symbol.ports_of(NETLIST.read_text()), words[1:-1])) != bench_nets()


# PD and VSS share the net 0 in the op bench, so the testbench cannot tell them apart either.
@pytest.mark.parametrize("one, other", [("ISNK1", "ISRC1"), ("ISNK1", "ISNK2"), ("PD", "VSS")])
def test_pin_names_exchanged_in_place_break_the_netlist_order(one, other):
    # Names exchanged on pins that keep their places give xschem the same line, so only the
    # symbol's own order against the netlist's sees them.
    found = pins(cases.renamed(COMMITTED.read_text(), one, other))
    assert [name for name, _, _ in found] != symbol.ports_of(NETLIST.read_text())


# ------------------------------------------------------------------------------
# Op bench on xschem's line
# ------------------------------------------------------------------------------

# The outputs of one bank are alike on the schematic, so two of them exchanged give the
# nominal bench the same currents at any output voltages. The swaps run on one mismatch sample
# of the kit's MOS models at a fixed seed instead, where each output has draws of its own and
# a swap exchanges two currents.
SEED      = 1
TOLERANCE = {"rel": 1e-6, "abs": 1e-6}      # uA, under the last digit that ngspice prints
SPREAD_UA = 1e-3                            # least gap of two outputs of one bank in the sample
BANKS     = {"sinks": op_post.OUTPUTS[:4], "sources": op_post.OUTPUTS[4:]}


def op_outputs(deck: Path, folder: Path, sample: bool = False) -> dict:
    if not sample:
        log, _ = opcheck.run_bench(deck, "tt", 27, folder)
        return op_post.read_outputs(log)

    # tt with mismatch, seed below the title
    text, count = re.subn(r"(?m)^(\.lib \S+/cornerMOSlv\.lib) mos_tt$", r"\1 mos_tt_mismatch",
                          opcheck.deck_text(deck, "tt", 27))
    assert count == 1
    title, rest = text.split("\n", 1)
    folder.mkdir(parents=True, exist_ok=True)
    sampled = folder / deck.name
    sampled.write_text(f"{title}\n.option seed={SEED}\n{rest}")
    return op_post.read_outputs(run_deck(sampled, folder / "run"))


def op_on_symbol(library: Path, folder: Path, sample: bool = False) -> dict:
    """The op bench at tt 27 C with its Xdut line replaced by xschem's."""
    line = instance_line(library, folder / "xschem")
    text, count = re.subn(r"(?m)^Xdut\s.*$", lambda _: line, BENCH.read_text())
    assert count == 1
    bench = folder / "bench"
    bench.mkdir()
    (bench / BENCH.name).write_text(text)
    shutil.copy(BENCH.parent / "replicas.sp", bench / "replicas.sp")
    return op_outputs(bench / BENCH.name, folder / "run", sample)


def differences(got: dict, plain: dict) -> dict:
    return {name: (got[name], plain[name]) for name in op_post.OUTPUTS
            if got[name] != pytest.approx(plain[name], **TOLERANCE)}


def closest(outputs: dict, names: list) -> tuple:
    """Gap in uA of the two outputs among names that lie closest, and their names."""
    return min((abs(outputs[one] - outputs[other]), one, other)
               for one, other in itertools.combinations(names, 2))


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    outputs = op_outputs(BENCH, tmp_path_factory.mktemp("plain"))
    assert sorted(outputs) == sorted(op_post.OUTPUTS)
    return outputs


@pytest.fixture(scope="module")
def plain_sample(tmp_path_factory):
    outputs = op_outputs(BENCH, tmp_path_factory.mktemp("plain_sample"), sample=True)
    assert sorted(outputs) == sorted(op_post.OUTPUTS)
    return outputs


def test_op_bench_on_the_symbol_gives_the_plain_outputs(tmp_path, plain):
    assert differences(op_on_symbol(COMMITTED.parent, tmp_path), plain) == {}


def test_op_bench_on_the_symbol_gives_the_plain_sample(tmp_path, plain_sample):
    assert differences(op_on_symbol(COMMITTED.parent, tmp_path, sample=True), plain_sample) == {}


@pytest.mark.parametrize("bank", BANKS)
def test_nominal_bench_gives_the_outputs_of_a_bank_alike(plain, bank):
    currents = [plain[name] for name in BANKS[bank]]
    assert currents == pytest.approx([currents[0]] * len(currents), **TOLERANCE)


# In this file's sample run at tt and 27 C the closest two outputs of one bank are ISRC3 and
# ISRC4, 0.0066 uA apart, and ISNK1 and ISNK4 among the sinks, 0.0084 uA apart. The tolerance
# is about 1e-5 uA at 10 uA, so the smallest gap stands some 660 times above it.
@pytest.mark.parametrize("bank", BANKS)
def test_sample_parts_the_outputs_of_a_bank(plain_sample, bank):
    gap, one, other = closest(plain_sample, BANKS[bank])
    tolerance = max(TOLERANCE["rel"] * plain_sample[one], TOLERANCE["abs"])
    assert gap >= SPREAD_UA, (f"{one} and {other} lie {gap:.5f} uA apart in the sample, under {SPREAD_UA} uA, "
                              f"so a swap of the two comes near the tolerance of {tolerance:.1e} uA")


@pytest.mark.parametrize("one, other", [("ISNK1", "ISRC1"), ("ISRC2", "ISNK3"),
                                        ("ISNK1", "ISNK2"), ("ISRC1", "ISRC2")])
def test_op_bench_on_a_swapped_symbol_differs(tmp_path, plain_sample, one, other):
    library = tmp_path / "library"
    library.mkdir()
    (library / "cgm_bias.sym").write_text(cases.reordered(COMMITTED.read_text(), one, other))
    got = op_on_symbol(library, tmp_path, sample=True)
    first, second = one.lower() + "_ua", other.lower() + "_ua"
    assert set(differences(got, plain_sample)) >= {first, second}

    # within one bank the two currents change places
    if first[:4] == second[:4]:
        assert [got[first], got[second]] == pytest.approx([plain_sample[second], plain_sample[first]], **TOLERANCE)

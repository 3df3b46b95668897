# ==============================================================================
# benches/mismatch_split.py  Output mismatch of cgm_bias split by part
# ==============================================================================

import argparse
import hashlib
import math
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ribstrand import opcheck                          # noqa: E402
from ribstrand.kit import KitError, pdk_root           # noqa: E402
from ribstrand.spice import SimulationError, run_deck  # noqa: E402

BENCH    = ROOT / "benches" / "mc.sp"
CELL     = ROOT / "cells" / "cgm_bias.spice"
TOP      = "cgm_bias"
DUT      = "xdut"
OUTPUTS  = ("isnk1", "isnk2", "isnk3", "isnk4", "isrc1", "isrc2", "isrc3", "isrc4")
KIT      = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}
NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
UNSOLVED = r"(?im)simulation\(s\) aborted|timestep too small|iterations without convergence"

ALL      = "all"         # every kit device with its mismatch, the cell as signed off
NONE     = "none"        # no device with mismatch, the start of the second solutions

JOBS     = 6             # ngspice runs at a time, one thread each
OUTLIER  = 6.0           # a sample this many of the others' standard deviations off fails
STEADY   = 20            # fewer samples give no steady standard deviation of the others
AGREE    = 1e-3          # two solutions of one sample, relative
OFF_A    = 1e-9          # a device under this current is off, as the start-up's are at rest
KELVIN   = 273.15
UT_PER_K = 8.617333e-5   # k/q, V/K


class SplitError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Part:
    name:  str
    rules: tuple     # (subcircuit, drain nets at the top or None for any)


SWITCHES = ("inverter_n", "inverter_p", "core_switch", "mirror_switch", "rs_switch", "r_star_switch",
            "startup_clamp", "leg_gate_n", "leg_gate_p", "sink_switch", "reference_switch",
            "source_gate_n", "source_gate_p")

PARTS = (
    Part("core_pair",        (("cgm_bias_core",              ("ND1", "ND2")),)),
    Part("core_mirror",      (("cgm_bias_mirror",            ("PD3", "PD4")),)),
    Part("rs",               (("cgm_bias_rs",                None),)),
    Part("cascodes",         (("cgm_bias_core_cascodes",     ("VBN", "VBP")),
                              ("cgm_bias_mirror_cascodes",   ("VBN", "VBP")))),
    Part("startup",          (("cgm_bias_r_star",            None),
                              ("cgm_bias_startup_pull",      None),
                              ("cgm_bias_startup_lift",      None),
                              ("cgm_bias_startup_cascodes",  None))),
    Part("p_copy",           (("cgm_bias_p_copy",            ("PCD",)),)),
    Part("r_sink_leg",       (("cgm_bias_r_sink_leg",        None),)),
    Part("n_copy",           (("cgm_bias_n_copy",            ("VBPC",)),)),
    Part("r_source_leg",     (("cgm_bias_r_source_leg",      None),)),
    Part("sink_reference",   (("cgm_bias_sinks",             ("VBNO",)),)),
    Part("sink_outputs",     (("cgm_bias_sinks",             ("ISNK1", "ISNK2", "ISNK3", "ISNK4")),)),
    Part("source_reference", (("cgm_bias_sources",           ("SQR",)),)),
    Part("source_outputs",   (("cgm_bias_sources",           ("SQ1", "SQ2", "SQ3", "SQ4")),)),
    Part("switches",         tuple((f"cgm_bias_{name}", None) for name in SWITCHES)),
)
PART_NAMES = tuple(part.name for part in PARTS)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Statement:
    subckt: str
    name:   str
    nodes:  tuple
    model:  str
    params: tuple
    last:   int       # index of its last line


@dataclass(frozen=True)
class Device:
    subckt: str
    name:   str
    kind:   str       # nmos, pmos or rppd
    path:   str       # instance path below the bench, e.g. xdut.xcore.xma0
    drain:  str       # top net that its drain reaches through its stack, None for a resistor
    gate:   str       # top or inner net of its gate, None for a resistor
    dummy:  bool      # every terminal but the bulk on one net


def statements(text: str) -> tuple:
    """Subcircuits {name: (ports, [Statement of each instance])} of a netlist of instances and wiring."""
    logical, current = [], None
    for index, line in enumerate(text.splitlines()):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise SplitError(f"line {index + 1} continues no statement")
            current[0] += " " + stripped[1:]
            current[1] = index
            continue
        current = [stripped, index]
        logical.append(current)

    subckts, inside = {}, None
    for words, last in logical:
        tokens = words.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if inside is not None or len(tokens) < 2:
                raise SplitError(f".subckt on line {last + 1} is nested or has no name")
            inside = tokens[1]
            subckts[inside] = (tuple(t for t in tokens[2:] if "=" not in t), [])
        elif keyword == ".ends":
            if inside is None:
                raise SplitError(f".ends on line {last + 1} closes no subcircuit")
            inside = None
        elif keyword.startswith("x"):
            if inside is None:
                raise SplitError(f"instance {tokens[0]} on line {last + 1} lies outside every subcircuit")
            named = [k for k, token in enumerate(tokens) if "=" in token]
            end = named[0] if named else len(tokens)
            if end < 3:
                raise SplitError(f"instance {tokens[0]} on line {last + 1} has no nodes or no model")
            subckts[inside][1].append(Statement(inside, tokens[0].lower(), tuple(tokens[1:end - 1]),
                                                tokens[end - 1], tuple(tokens[end:]), last))
        elif keyword[0] in "rc" and inside is not None:
            continue     # wiring of an extracted netlist, without mismatch
        else:
            raise SplitError(f"line {last + 1} is not read: {words[:60]!r}")
    if inside is not None:
        raise SplitError(f"subcircuit {inside} has no .ends")
    return subckts


def resolved_drain(statement: Statement, body: list, ports: tuple) -> str:
    """The port that a MOS drain reaches through the devices stacked on it in its subcircuit."""
    net, seen = statement.nodes[0], set()
    while net not in ports:
        if net in seen:
            raise SplitError(f"the stack of {statement.name} in {statement.subckt} loops at {net}")
        seen.add(net)
        above = [s for s in body if s.model in KIT and KIT[s.model] != "rppd" and s.nodes[2] == net]
        if len(above) != 1:
            raise SplitError(f"the drain of {statement.name} in {statement.subckt} meets {len(above)} devices "
                             f"at its inner net {net}, so its output is not known")
        net = above[0].nodes[0]
    return net


def devices(text: str, top: str = TOP, drains: bool = True) -> list:
    """Every kit device of the cell, with its top-level drain net unless drains is off."""
    subckts = statements(text)
    if top not in subckts:
        raise SplitError(f"the netlist defines no {top}")
    found = []

    def walk(name: str, nets: dict, path: str, depth: int):
        if depth > 8:
            raise SplitError(f"subcircuit {name} is nested more than 8 deep")
        ports, body = subckts[name]
        for statement in body:
            mapped = [nets.get(node, node) for node in statement.nodes]
            if statement.model in subckts:
                inner_ports = subckts[statement.model][0]
                if len(inner_ports) != len(mapped):
                    raise SplitError(f"{statement.name} in {name} connects {len(mapped)} nodes to "
                                     f"{statement.model}'s {len(inner_ports)} ports")
                walk(statement.model, dict(zip(inner_ports, mapped)), f"{path}.{statement.name}", depth + 1)
                continue
            if statement.model not in KIT:
                raise SplitError(f"{statement.name} in {name} is a {statement.model}, which is neither a "
                                 f"subcircuit of the netlist nor a kit device of the study")
            kind = KIT[statement.model]
            if kind == "rppd":
                if len(mapped) != 3:
                    raise SplitError(f"resistor {statement.name} in {name} has {len(mapped)} nodes, not 3")
                found.append(Device(name, statement.name, kind, f"{path}.{statement.name}", None, None,
                                    mapped[0] == mapped[1]))
                continue
            if len(mapped) != 4:
                raise SplitError(f"MOS {statement.name} in {name} has {len(mapped)} nodes, not 4")
            drain = resolved_drain(statement, body, ports) if drains else None
            found.append(Device(name, statement.name, kind, f"{path}.{statement.name}", nets.get(drain, drain),
                                mapped[1], mapped[0] == mapped[1] == mapped[2]))

    walk(top, {}, DUT, 0)
    if not found:
        raise SplitError(f"{top} holds no kit device")
    return found


def part_of(device: Device) -> str:
    """The one part that holds a device, or None for a dummy."""
    if device.dummy:
        return None
    owners = [part.name for part in PARTS for subckt, drains in part.rules
              if device.subckt == subckt and (drains is None or device.drain in drains)]
    if len(owners) != 1:
        raise SplitError(f"{device.path} ({device.subckt}, drain {device.drain}) lies in "
                         f"{len(owners)} parts: {', '.join(owners) or 'none'}")
    return owners[0]


def variant(text: str, found: list, on: str) -> str:
    """The netlist with mismatch on in part on alone (ALL: every device, NONE: no device)."""
    if on == ALL:
        return text
    wanted = {}
    for device in found:
        keep = on != NONE and part_of(device) == on
        key = (device.subckt, device.name)
        if wanted.setdefault(key, keep) != keep:
            raise SplitError(f"{device.name} of {device.subckt} lies in part {on} at one instance and "
                             f"outside it at another")
    lines = text.splitlines()
    for subckt, (_, body) in statements(text).items():
        for statement in body:
            if (subckt, statement.name) in wanted and not wanted[(subckt, statement.name)]:
                if any(param.lower().startswith("mm_ok=") for param in statement.params):
                    raise SplitError(f"{statement.name} of {subckt} sets mm_ok already")
                lines[statement.last] = lines[statement.last].rstrip() + " mm_ok=0"
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def header(corner: str, temp: float, seed: int) -> str:
    """The statistical sections of a mismatch run, as the sign-off writes them."""
    if corner not in opcheck.CORNERS:
        raise SplitError(f"no corner {corner!r}; known: {', '.join(opcheck.CORNERS)}")
    mos, res = opcheck.CORNERS[corner]
    process = mos.split("_")[1]
    diode = process if process in ("ss", "ff") else "tt"
    try:
        models = pdk_root() / "libs.tech" / "ngspice" / "models"
    except KitError as error:
        raise SplitError(str(error)) from None
    return (f"* mismatch split at {corner}, {temp:g} C, seed {seed}\n"
            f".lib {models / 'cornerMOSlv.lib'} {mos}_mismatch\n"
            f".lib {models / 'cornerMOShv.lib'} {mos}_mismatch\n"
            f".lib {models / 'cornerRES.lib'} {res}_mismatch\n"
            f".lib {models / 'cornerCAP.lib'} cap_typ_mismatch\n"
            f".lib {models / 'cornerHBT.lib'} hbt_typ_mismatch\n"
            f".lib {models / 'cornerDIO.lib'} dio_{diode}\n"
            f".include {models / 'sg13g2_bondpad.lib'}\n"
            f".option seed={seed} klu\n"
            f".temp {temp:g}\n"
            f".param vdd=1.2\n")


def bench_body(bench: Path = BENCH) -> str:
    if not bench.is_file():
        raise SplitError(f"{bench} is missing")
    text = bench.read_text().split("\n", 1)[1]
    if ".endc" not in text or not re.search(r"(?im)^\.nodeset\s", text):
        raise SplitError(f"{bench} has no control block or no .nodeset")
    return text


def nodeset_nets(body: str) -> list:
    return re.findall(rf"(?i)v\({DUT}\.(\w+)\)\s*=", "\n".join(re.findall(r"(?im)^\.nodeset\s.*$", body)))


def deck(corner: str, temp: float, seed: int, netlist: Path, body: str, control: str = "",
         nodesets: dict = None) -> str:
    """One sample's deck; nodesets, if given, take the place of the bench's own."""
    if nodesets is not None:
        lines = [f".nodeset v({DUT}.{net})={value:.6g}" for net, value in nodesets.items()]
        body = re.sub(r"(?im)^\.nodeset\s.*\n", "", body)
        body = body.replace(".control", "\n".join(lines) + "\n.control", 1)
    body = body.replace(".endc", control + ".endc", 1)
    # The netlist's digest makes a changed variant a changed deck, which --reuse runs again.
    digest = hashlib.sha1(netlist.read_bytes()).hexdigest()
    return header(corner, temp, seed) + f"* netlist sha1 {digest}\n.include {netlist}\n" + body


def node_prints(nets: list) -> str:
    return "".join(f"let node = v({DUT}.{net})\necho \"node_{net.lower()} = $&node\"\n" for net in nets)


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def printed(log: str, name: str) -> float:
    """A figure printed once as a finite number."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise SplitError(f"{name} printed {len(found)} times")
    if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
        raise SplitError(f"{name} = {found[0]} is not a number")
    return float(found[0])


def read_sample(log: str, temp: float) -> dict:
    """The eight output currents of one run, in uA."""
    if re.search(UNSOLVED, log):
        raise SplitError("the operating point did not converge")
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if not temps or any(abs(value - temp) > 0.01 for value in temps):
        raise SplitError(f"the run was at {sorted(temps)} C, not {temp:g} C")
    currents = {output: printed(log, f"{output}_ua") for output in OUTPUTS}
    for output, value in currents.items():
        if not value > 0:
            raise SplitError(f"{output} carries {value} uA, not a current of the working cell")
    return currents


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def spread(values: list) -> float:
    """sigma/mean of samples, with the n - 1 of a sample's standard deviation, as the sign-off takes it."""
    if len(values) < 2:
        raise SplitError(f"{len(values)} samples, fewer than 2, give no sigma")
    mean = statistics.fmean(values)
    if not mean > 0:
        raise SplitError(f"a mean of {mean} is not a current")
    return statistics.stdev(values) / mean


def outlier(values: list) -> tuple:
    """Index and distance of the sample farthest from the others, in the others' standard deviations."""
    if len(values) < 3:
        raise SplitError(f"{len(values)} samples, fewer than 3, cannot show a sample off the others")
    worst = (None, 0.0)
    for index, value in enumerate(values):
        others = values[:index] + values[index + 1:]
        sigma = statistics.stdev(others)
        distance = abs(value - statistics.fmean(others)) / sigma if sigma > 0 else \
            (0.0 if value == others[0] else math.inf)
        if distance > worst[1]:
            worst = (index, distance)
    return worst


def shares(alone: dict, total: float) -> dict:
    """Each part's variance over the total's, from sigma/mean figures."""
    if not total > 0:
        raise SplitError(f"a total sigma/mean of {total} cannot be split")
    return {name: (value / total) ** 2 for name, value in alone.items()}


def largest(found: dict) -> str:
    if not found:
        raise SplitError("no share to pick from")
    return max(found, key=found.get)


def table(runs: dict, temp: float) -> dict:
    """{variant: {output: [uA of each seed]}} from {variant: {seed: log}}."""
    values = {}
    for name, logs in runs.items():
        if len(logs) < 2:
            raise SplitError(f"{name}: {len(logs)} samples, fewer than 2")
        values[name] = {output: [] for output in OUTPUTS}
        for seed in sorted(logs):
            try:
                sample = read_sample(logs[seed], temp)
            except SplitError as error:
                raise SplitError(f"{name}, seed {seed}: {error}") from None
            for output in OUTPUTS:
                values[name][output].append(sample[output])
    return values


def check_samples(values: dict, seeds: list) -> str:
    if len(seeds) < STEADY:
        return f"* no sample judged against the others, since {len(seeds)} are fewer than {STEADY}"
    for name, outputs in values.items():
        for output, samples in outputs.items():
            index, distance = outlier(samples)
            if distance > OUTLIER:
                raise SplitError(f"{name}: {output} of seed {seeds[index]} lies {distance:.3g} standard "
                                 f"deviations off the other samples, more than {OUTLIER:g}, so its operating "
                                 f"point is suspect")
    return f"* every sample within {OUTLIER:g} standard deviations of the others"


def check_proof(first: dict, second: dict, seeds: list) -> float:
    """Largest relative difference of two solutions of the same samples, which must agree."""
    worst = 0.0
    for output in OUTPUTS:
        for seed, a, b in zip(seeds, first[output], second[output]):
            difference = abs(a - b) / abs(a)
            if difference > AGREE:
                raise SplitError(f"seed {seed}: {output} solved to {a:.6g} uA from the bench's nodesets and to "
                                 f"{b:.6g} uA from the nominal working point, {100 * difference:.3g} % apart")
            worst = max(worst, difference)
    return worst


def report(values: dict, nominal: dict = None) -> list:
    """sigma/mean with all parts and with each part alone, and the shares, as figure lines."""
    lines = []
    spreads = {name: {output: spread(samples) for output, samples in outputs.items()}
               for name, outputs in values.items()}
    parts = [name for name in PART_NAMES if name in values]
    for output in OUTPUTS:
        if nominal:
            lines.append(f"nominal_{output}_ua = {nominal[output]:.6g}")
        for name in values:
            lines.append(f"mean_{name}_{output}_ua = {statistics.fmean(values[name][output]):.6g}")
        for name in values:
            lines.append(f"pct_{name}_{output} = {100 * spreads[name][output]:.4g}")
        if ALL in values and parts:
            found = shares({name: spreads[name][output] for name in parts}, spreads[ALL][output])
            lines += [f"share_{name}_{output} = {value:.4g}" for name, value in found.items()]
            lines.append(f"share_sum_{output} = {sum(found.values()):.4g}")
            lines.append(f"* {output} largest share {largest(found)}")

    # table of shares
    if ALL in values and parts:
        width = max(len(name) for name in parts + ["sum"])
        lines.append("* share of the variance, %: " + " ".join(f"{o:>6}" for o in OUTPUTS))
        lines.append("* " + "total sigma/mean, %".ljust(width + 2) + " ".join(
            f"{100 * spreads[ALL][o]:6.3f}" for o in OUTPUTS))
        for name in parts:
            lines.append("* " + name.ljust(width + 2) + " ".join(
                f"{100 * (spreads[name][o] / spreads[ALL][o]) ** 2:6.1f}" for o in OUTPUTS))
        lines.append("* " + "sum".ljust(width + 2) + " ".join(
            f"{100 * sum((spreads[n][o] / spreads[ALL][o]) ** 2 for n in parts):6.1f}" for o in OUTPUTS))
    return lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def label(temp: float) -> str:
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def run_one(text: str, folder: Path, name: str, reuse: bool = False) -> tuple:
    """The log of one run, and whether ngspice ran it now."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    done = folder / name / "run.txt"
    if reuse and done.is_file() and (folder / name / path.name).is_file() \
            and (folder / name / path.name).read_text() == text:
        log = done.read_text()
        if "\nError" not in log and not log.startswith("Error"):
            return log, False
    path.write_text(text)
    try:
        return run_deck(path, folder / name), True
    except (SimulationError, KitError) as error:
        raise SplitError(f"{name}: {error}") from None


def in_parallel(jobs: int, calls: list) -> list:
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(call, *arguments) for call, *arguments in calls]
        return [future.result() for future in futures]


def split(cell: Path, folder: Path, corner: str, temp: float, seeds: list, names: list, jobs: int,
          reuse: bool = False) -> tuple:
    """Figure lines and the count of runs of the split at one point."""
    if len(seeds) < 2:
        raise SplitError(f"{len(seeds)} samples, fewer than 2, give no sigma")
    header(corner, temp, seeds[0])
    text = cell.read_text()
    # An extracted netlist has no stacks to follow, and serves the run of all parts alone.
    parted = any(name != ALL for name in names)
    found = devices(text, drains=parted)
    if parted:
        for device in found:
            part_of(device)
    body = bench_body()
    point = folder / f"{corner}_{label(temp)}"
    (point / "netlists").mkdir(parents=True, exist_ok=True)
    netlists = {}
    for name in [NONE] + names:
        netlists[name] = point / "netlists" / f"{name}.spice"
        netlists[name].write_text(variant(text, found, name))

    # nominal working point, the start of the second solutions
    nets = nodeset_nets(body)
    log, fresh = run_one(deck(corner, temp, seeds[0], netlists[NONE], body, node_prints(nets)), point / NONE,
                         "nominal", reuse)
    try:
        nominal = read_sample(log, temp)
        start = {net: printed(log, f"node_{net.lower()}") for net in nets}
    except SplitError as error:
        raise SplitError(f"the nominal run: {error}") from None

    # samples
    calls = []
    for name in names:
        for seed in seeds:
            calls.append((run_one, deck(corner, temp, seed, netlists[name], body), point / name, f"seed_{seed}",
                          reuse))
    if ALL in names:
        for seed in seeds:
            calls.append((run_one, deck(corner, temp, seed, netlists[ALL], body, nodesets=start),
                          point / "all_proof", f"seed_{seed}", reuse))
    done = in_parallel(jobs, calls)
    logs = [log for log, _ in done]
    runs = {name: {} for name in names}
    proof = {}
    for (_, _, where, run, _), log in zip(calls, logs):
        seed = int(run.split("_")[1])
        (proof if where.name == "all_proof" else runs[where.name])[seed] = log
    values = table(runs, temp)
    lines = [check_samples(values, seeds)]
    if ALL in names:
        second = table({"all_proof": proof}, temp)["all_proof"]
        lines.append(f"proof_difference = {check_proof(values[ALL], second, seeds):.3g}")
    dummies = sum(device.dummy for device in found)
    lines.append(f"* {len(found)} kit devices, {dummies} of them dummies with every terminal on one net, "
                 f"whose mismatch is on with all parts and off with each part alone")
    ran = fresh + sum(now for _, now in done)
    lines.append(f"* {len(calls) + 1} runs, {len(calls) + 1 - ran} of them reused")
    return lines + report(values, nominal), ran


# ------------------------------------------------------------------------------
# Inversion levels
# ------------------------------------------------------------------------------

def groups(found: list) -> dict:
    """MOS devices of each part by gate and drain net, less the switches and the dummies."""
    grouped = {}
    for device in found:
        part = part_of(device)
        if part is None or part == "switches" or device.kind == "rppd":
            continue
        grouped.setdefault((part, device.gate, device.drain), []).append(device)
    return grouped


def probe_lines(found: list) -> tuple:
    lines, order = [], []
    for members in groups(found).values():
        for device in members:
            index = len(order)
            order.append(device)
            for quantity in ("gm", "gmb", "ids", "vdss", "vds"):
                lines.append(f"let probe = @n.{device.path}.nsg13_lv_{device.kind}[{quantity}]")
                lines.append(f'echo "d{index}_{quantity} = $&probe"')
    return "\n".join(lines) + "\n", order


def inversion(gm_id: float, slope: float, temp: float) -> tuple:
    """gm n UT / Id and the inversion coefficient of the EKV relation gm n UT / Id = (1 - g)/g^2 solved."""
    ut = UT_PER_K * (temp + KELVIN)
    g = gm_id * slope * ut
    if not 0 < g <= 1:
        raise SplitError(f"gm n UT / Id = {g:.4g} lies outside 0 to 1, so gm/Id {gm_id:.4g} /V and n {slope:.4g} "
                         f"give no inversion coefficient")
    return g, (1 - g) / g ** 2


def levels(cell: Path, folder: Path, corner: str, temp: float) -> list:
    found = devices(cell.read_text())
    control, order = probe_lines(found)
    try:
        log, _ = opcheck.run_bench(BENCH, corner, temp, folder / f"levels_{corner}_{label(temp)}",
                                   control=control, cell=cell)
    except (SimulationError, KitError) as error:
        raise SplitError(str(error)) from None
    read_sample(log, temp)
    figures = [{q: printed(log, f"d{k}_{q}") for q in ("gm", "gmb", "ids", "vdss", "vds")} for k in range(len(order))]
    by_path = {device.path: figure for device, figure in zip(order, figures)}

    lines = ["* part, gate, drain, devices: gm/Id /V, n = 1 + gmb/gm, gm n UT/Id, IC, Id uA a device, "
             "VDS and vdsat mV"]
    for (part, gate, drain), members in groups(found).items():
        gm  = sum(by_path[d.path]["gm"] for d in members)
        gmb = sum(by_path[d.path]["gmb"] for d in members)
        ids = sum(abs(by_path[d.path]["ids"]) for d in members)
        key = f"{part}_{gate.lower()}_{drain.lower()}"
        if ids / len(members) < OFF_A:
            lines.append(f"* {key}: off, {1e9 * ids / len(members):.3g} nA a device, no inversion level")
            continue
        if not gm > 0:
            raise SplitError(f"{key}: gm {gm} and Id {ids} give no gm/Id")
        vdss = statistics.fmean(abs(by_path[d.path]["vdss"]) for d in members)
        vds = statistics.fmean(abs(by_path[d.path]["vds"]) for d in members)
        if vds < vdss:
            lines.append(f"* {key}: in triode, VDS {1000 * vds:.4g} mV under vdsat {1000 * vdss:.4g} mV, "
                         f"no inversion level")
            continue
        slope = 1 + gmb / gm
        g, ic = inversion(gm / ids, slope, temp)
        lines += [f"gm_id_{key} = {gm / ids:.5g}",
                  f"n_{key} = {slope:.4g}",
                  f"g_{key} = {g:.4g}",
                  f"ic_{key} = {ic:.4g}",
                  f"id_{key}_ua = {1e6 * ids / len(members):.4g}",
                  f"vds_{key}_mv = {1000 * vds:.4g}",
                  f"vdsat_{key}_mv = {1000 * vdss:.4g}",
                  f"* {key}: {len(members)} devices"]
    return lines


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def seed_list(first: int, samples: int) -> list:
    if samples < 2:
        raise SplitError(f"{samples} samples, fewer than 2, give no sigma")
    if first < 1:
        raise SplitError(f"seed {first} is not a seed of the sign-off, which counts from 1")
    return list(range(first, first + samples))


def part_list(text: str) -> list:
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in PART_NAMES + (ALL,)]
    if unknown or not names or len(set(names)) != len(names):
        raise SplitError(f"parts {text!r}: each once, from {ALL}, {', '.join(PART_NAMES)}")
    return names


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="mismatch_split.py", description="output mismatch of cgm_bias by part")
    parser.add_argument("mode", choices=("split", "levels"))
    parser.add_argument("--corner", default="tt", help="corner of ribstrand.opcheck (default tt)")
    parser.add_argument("--temp", type=float, default=27.0, help="C (default 27)")
    parser.add_argument("--first", type=int, default=1, help="first seed (default 1)")
    parser.add_argument("--samples", type=int, default=200, help="seeds from the first (default 200)")
    parser.add_argument("--parts", default=",".join((ALL,) + PART_NAMES),
                        help="variants to run, all and the parts (default every one)")
    parser.add_argument("--cell", type=Path, default=CELL, help="netlist of cgm_bias")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "mismatch_split")
    parser.add_argument("--reuse", action="store_true", help="take the log of a run whose deck is unchanged")
    parser.add_argument("--jobs", type=int, default=2, help=f"ngspice runs at a time, one thread each, 1 to {JOBS}")
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    began = time.monotonic()
    try:
        if not options.cell.is_file():
            raise SplitError(f"{options.cell} is missing")
        if not 1 <= options.jobs <= JOBS:
            raise SplitError(f"--jobs {options.jobs}: 1 to {JOBS} runs at a time")
        cell = options.cell.resolve()
        # Decks include their netlists by this path from their own run folders.
        folder = options.folder.resolve()
        if options.mode == "levels":
            lines, runs = levels(cell, folder, options.corner, options.temp), 1
            title = f"* inversion levels at {options.corner}, {options.temp:g} C"
        else:
            seeds = seed_list(options.first, options.samples)
            names = part_list(options.parts)
            lines, runs = split(cell, folder, options.corner, options.temp, seeds, names, options.jobs,
                                options.reuse)
            title = (f"* mismatch split at {options.corner}, {options.temp:g} C, {len(seeds)} seeds "
                     f"from {seeds[0]} to {seeds[-1]}")
    except SplitError as error:
        print(f"mismatch_split: {error}", file=sys.stderr)
        return 1
    shown = cell.relative_to(ROOT) if cell.is_relative_to(ROOT) else cell
    print(f"{title} on {shown}")
    print("\n".join(lines))
    print(f"* {runs} runs made, {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

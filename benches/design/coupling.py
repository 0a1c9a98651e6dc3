"""Coupling onto the held nodes of the sampler, read from the cells and the array as
`signoff extract` writes them.

The extractor gives each cell flat with its wiring capacitors as lines `CwN netA netB
farads`, and the coupling of two nets is the sum of those lines in either order. Every
held node of the extracted sampler_array is paired with each net that moves while it
holds, and each kind of pair is judged at the bcs MIM against its share of the coupling
reserve that data/sizer.toml holds back in the droop row. The selects are judged by the
differential step that their own edge leaves on each pair of nodes. data/coupling.toml
also keeps a record of the layouts tried, one [[attempt]] each, which a run with
--attempt adds to and every other run carries over.
"""

from __future__ import annotations

import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from collections import Counter
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from benches.design.compare import value
from benches.spice import ROOT, SpiceError, kit_ngspice

COUPLING = ROOT / "data" / "coupling.toml"
SIZING = ROOT / "data" / "sizing.toml"
SIZER = ROOT / "data" / "sizer.toml"
EXTRACTED = ROOT / "build" / "extracted"
COMMAND = "python -m benches.design.coupling"
SIGNOFF = ("signoff",)
CONFIG = "signoff/sampler.toml"
TIME_OUT_S = 300

# f1s, h1s and outs move by up to 0.8 V from one sample of their channel to the next
MOVE_V = 0.8

# The input rail moves over the whole 0.8 V span while the other channels are sampled.
# Its reference twin vref stays put, so its coupling to h1s is not cancelled.
SPAN_V = 0.8

# The selects swing from rail to rail
SWING_V = 3.3

# Differential hold step of each stage that review finding F5 allows the layout to add
SELECT_BUDGET_MV = 0.05


class CouplingError(Exception):
    pass


# Held nodes of a channel on C1, then on C2 and the load
STAGE1 = ("h1s", "h1r")
STAGE2 = ("outs", "outr")


def stage_of(held: str) -> int:
    name = held.split("[")[0]
    if name in STAGE1:
        return 1
    if name in STAGE2:
        return 2
    raise CouplingError(f"{held} is no held node")


@dataclass(frozen=True)
class Kind:
    moving: str
    held: str
    # "own", "neighbour" or "far" channel of the held node, and None for vin
    channel: str | None

    @property
    def moves(self) -> bool:
        return self.moving not in STILL

    @property
    def key(self) -> str:
        return "_".join(["array", self.moving, self.held] + ([self.channel] if self.channel else []))

    def describe(self) -> str:
        whose = {
            None: "",
            "own": " of its own channel",
            "neighbour": " of a neighbouring channel",
            "far": " of a channel further away",
        }
        return f"{self.moving} to {self.held}{whose[self.channel]}"


# The reference follower's output stays put while vref does, so it moves no held node. Its
# couplings to the stage-2 nodes are read all the same, so that a layout change that moves
# coupling from f1s onto f1r is seen.
STILL = ("f1r",)


@dataclass(frozen=True)
class Holds:
    """C1, C2 and the decoder's load, fF, from the sizing, and the capacitance per area of
    the bcs MIM over the typical."""

    c1_ff: float
    c2_ff: float
    load_ff: float
    bcs_scale: float

    def of(self, held: str, bcs: bool = False) -> float:
        """Chold of a held node at the typical or the bcs MIM. The load is not a MIM and
        is not scaled."""
        scale = self.bcs_scale if bcs else 1.0
        if stage_of(held) == 1:
            return self.c1_ff * scale
        return self.c2_ff * scale + self.load_ff


@dataclass(frozen=True)
class Held:
    net: str
    node: str
    # Kind of the pair in the array, none for the bootstrapped stage-1 hold node
    kind: Kind | None


@dataclass(frozen=True)
class Cell:
    name: str
    f1s: str
    held: tuple[Held, ...]


# The mirrored hold_cell carries f1r on `in` and sh_cell_ref carries no f1s, so neither
# is read. The stage-1 hold node h1s is the follower's own gate, bootstrapped by f1s, so
# it is given no step.
CELLS = (
    Cell("sh_cell", "out", (Held("hold", "h1s", None),)),
    Cell("hold_cell", "in", (Held("hold", "outs", Kind("f1s", "outs", "own")),)),
)


@dataclass(frozen=True)
class Input:
    cell: str
    net: str
    held: str
    node: str
    kind: Kind


INPUTS = (Input("sh_cell", "in", "hold", "h1s", Kind("vin", "h1s", None)),)


@dataclass(frozen=True)
class InputCoupling:
    input: Input
    coupling_ff: float
    step_mv: float
    bcs_step_mv: float


@dataclass(frozen=True)
class Extracted:
    cell: str
    source: str
    ports: tuple[str, ...]
    # Wiring capacitors as (net, net, farads)
    wiring: tuple[tuple[str, str, float], ...]
    # Nets on the terminals of the devices
    terminals: frozenset[str] = frozenset()


@dataclass(frozen=True)
class Coupling:
    cell: str
    f1s: str
    held: Held
    coupling_ff: float
    step_mv: float | None
    bcs_step_mv: float | None = None


# Extraction

def extract(
    cells: Sequence[str],
    command: Sequence[str] = SIGNOFF,
    folder: Path = EXTRACTED,
    time_out_s: float = TIME_OUT_S,
    config: str = CONFIG,
    root: Path = ROOT,
) -> dict[str, Path]:
    """Runs `signoff extract` on `cells` from `root` and returns the netlist it wrote for each."""
    paths = {cell: folder / f"{cell}.spice" for cell in cells}

    # Remove the old netlists first, so that a run that writes nothing is never read from a stale file.
    for path in paths.values():
        path.unlink(missing_ok=True)

    line = [*command, "extract", config, *cells]
    if folder != EXTRACTED:
        line += ["--to", str(folder)]
    shown = " ".join(line)
    try:
        finished = subprocess.run(line, cwd=root, capture_output=True, text=True, timeout=time_out_s)
    except FileNotFoundError as error:
        raise CouplingError(f"{command[0]} is missing; the project's sign-off tool extracts the cells") from error
    except subprocess.TimeoutExpired as error:
        raise CouplingError(f"{shown} did not end within {time_out_s:g} s") from error
    if finished.returncode != 0:
        message = finished.stderr.strip() or finished.stdout.strip() or "no message"
        raise CouplingError(
            f"{shown} failed with status {finished.returncode}: {message}; make array writes the cells it reads"
        )

    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise CouplingError(f"{shown} ended without writing {', '.join(missing)}")
    return paths


# Parsing

def farads(word: str, place: str) -> float:
    try:
        capacitance = float(word)
    except ValueError:
        raise CouplingError(f"{place}: {word!r} is not a capacitance in farads") from None
    if not math.isfinite(capacitance) or capacitance <= 0.0:
        raise CouplingError(f"{place}: {word!r} is not a positive capacitance in farads")
    return capacitance


# Nodes of a device card ahead of its value or model, by the card's first letter
DEVICE_NODES = {"c": 2, "r": 2, "d": 2, "q": 3, "m": 4}


def device_terminals(words: list[str], line: str, place: str) -> list[str]:
    """The nets on a device card. A subcircuit call names its subcircuit after its nodes
    and before its parameters."""
    kind = words[0][0].lower()
    if kind == "x":
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        readable = bool(nodes)
    elif kind in DEVICE_NODES:
        nodes = words[1 : 1 + DEVICE_NODES[kind]]
        readable = len(words) > 1 + DEVICE_NODES[kind]
    else:
        readable = False
    if not readable:
        raise CouplingError(f"{place}: cannot read {line.strip()!r}")
    return nodes


def parse_extracted(text: str, cell: str, source: str) -> Extracted:
    """The ports and wiring capacitors of the one subcircuit `cell` in `text`. Every line
    is either a comment, the subcircuit's own card or a device, and anything else raises,
    because a continuation or an unknown card could carry a capacitor that is not read."""
    ports: tuple[str, ...] | None = None
    ended = False
    wiring = []
    terminals: set[str] = set()
    for number, line in enumerate(text.splitlines(), 1):
        place = f"{source}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        card = words[0].lower()
        if ended:
            raise CouplingError(f"{place}: {words[0]} follows the end of {cell}")

        if card == ".subckt":
            if ports is not None:
                raise CouplingError(f"{place}: a second subcircuit inside {cell}")
            if len(words) < 2 or words[1] != cell:
                raise CouplingError(f"{place}: subcircuit {' '.join(words[1:2]) or 'without a name'}, not {cell}")
            ports = tuple(words[2:])
        elif card == ".ends":
            if ports is None:
                raise CouplingError(f"{place}: .ends before .subckt {cell}")
            ended = True
        elif ports is None:
            raise CouplingError(f"{place}: {words[0]} outside .subckt {cell}")
        elif card.startswith("cw"):
            if len(words) != 4:
                raise CouplingError(f"{place}: a wiring capacitor needs two nets and a value, not {line.strip()!r}")
            wiring.append((words[1], words[2], farads(words[3], place)))
        else:
            terminals.update(device_terminals(words, line, place))

    if ports is None:
        raise CouplingError(f"{source} has no .subckt {cell}")
    if not ended:
        raise CouplingError(f"{source} ends inside {cell}, without .ends")
    return Extracted(cell, source, ports, tuple(wiring), frozenset(terminals))


def read_extracted(path: Path, cell: str) -> Extracted:
    try:
        text = path.read_text()
    except OSError as error:
        raise CouplingError(f"cannot read the extracted {cell}: {error}") from error
    return parse_extracted(text, cell, str(path))


def coupling_ff(extracted: Extracted, first: str, second: str) -> float:
    """The sum of the wiring capacitors between two ports, in either order, in fF. A port
    that is missing and a pair with no capacitor both raise, because a zero read from
    them could hide a renamed net or a dropped line."""
    for net in (first, second):
        if net not in extracted.ports:
            raise CouplingError(f"{extracted.source}: {extracted.cell} has no port {net}")
    if first == second:
        raise CouplingError(f"{extracted.cell}: {first} cannot couple to itself")

    found = [capacitance for a, b, capacitance in extracted.wiring if {a, b} == {first, second}]
    if not found:
        raise CouplingError(f"{extracted.source} has no wiring capacitor between {first} and {second}")
    return sum(found) * 1e15


# Settings

def positive(path: Path, table: str, keys: Sequence[str], what: str, kind: str) -> list[float]:
    """The positive numbers under `keys` of [table] in the TOML file `path`, which is
    `what` for the messages, each of them a `kind`."""
    try:
        found = tomllib.loads(path.read_text())[table]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CouplingError(f"cannot read {what} {path}: {error}") from error
    except KeyError:
        raise CouplingError(f"{path} has no [{table}]") from None

    numbers = []
    for key in keys:
        number = found.get(key)
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not number > 0.0:
            raise CouplingError(f"{path}: [{table}] {key} = {number!r} is not a positive {kind}")
        numbers.append(float(number))
    return numbers


def stage2_load_ff(path: Path = SIZING) -> tuple[float, float]:
    """C2 and the decoder's load on a held output, fF, from the sizing."""
    c2_ff, load_ff = positive(path, "stage2", ("c2_ff", "load_ff"), "the sizing", "capacitance")
    return c2_ff, load_ff


def stage1_hold_ff(path: Path = SIZING) -> float:
    """C1 on the stage-1 hold node, fF, from the sizing."""
    return positive(path, "hold", ("c1_ff",), "the sizing", "capacitance")[0]


def feedthrough_budget_mv(path: Path = SIZER) -> float:
    """The part of the droop row that the sizer holds back for coupling onto a held node, mV."""
    return positive(path, "droop", ("feedthrough_mv",), "the sizer's settings", "step")[0]


def mim_corners_path() -> Path:
    try:
        return kit_ngspice() / "models" / "cornerCAP.lib"
    except SpiceError as error:
        raise CouplingError(str(error)) from error


def mim_area_capacitance(text: str, section: str, source: str) -> float:
    """cap_carea of one section of the kit's cornerCAP.lib, F/um2, where the kit writes
    it as a number or a product of numbers."""
    found = re.search(
        rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.IGNORECASE | re.MULTILINE | re.DOTALL
    )
    if not found:
        raise CouplingError(f"{source} has no section {section}")
    line = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", found.group(1), re.IGNORECASE | re.MULTILINE)
    if not line:
        raise CouplingError(f"{source} gives no cap_carea in section {section}")
    try:
        capacitance = math.prod(float(factor) for factor in line.group(1).split("*"))
    except ValueError:
        raise CouplingError(
            f"{source}: cap_carea = {line.group(1)} of {section} is not a product of numbers"
        ) from None
    if not math.isfinite(capacitance) or capacitance <= 0.0:
        raise CouplingError(f"{source}: cap_carea = {line.group(1)} of {section} is not a positive capacitance")
    return capacitance


def bcs_scale(path: Path | None = None) -> float:
    """The MIM's capacitance per area in the kit's best-case corner over the typical one."""
    path = path or mim_corners_path()
    try:
        text = path.read_text()
    except OSError as error:
        raise CouplingError(f"cannot read the kit's MIM corners {path}: {error}") from error
    return mim_area_capacitance(text, "cap_bcs", str(path)) / mim_area_capacitance(text, "cap_typ", str(path))


def read_holds(sizing: Path = SIZING, corners: Path | None = None) -> Holds:
    c2_ff, load_ff = stage2_load_ff(sizing)
    return Holds(stage1_hold_ff(sizing), c2_ff, load_ff, bcs_scale(corners))


# Steps

def within(step: float, budget_mv: float) -> bool:
    """A step within the budget. A step that is no number is refused rather than judged."""
    if not math.isfinite(step):
        raise CouplingError(f"a step of {step!r} mV cannot be judged")
    return step <= budget_mv


def hold_step_mv(coupling: float, hold_ff: float, move_v: float = MOVE_V) -> float:
    """Step of a held node on `hold_ff` for a move of a net `coupling` fF away."""
    return move_v * coupling / (hold_ff + coupling) * 1e3


def input_step_mv(coupling: float, c1_ff: float, span_v: float = SPAN_V) -> float:
    """Step of a stage-1 hold node for a move of its input rail over the span."""
    return hold_step_mv(coupling, c1_ff, span_v)


def step_mv(coupling: float, c2_ff: float, load_ff: float, move_v: float = MOVE_V) -> float:
    """Step of a held output for a move of f1s, through `coupling` fF onto C2 and the load."""
    return hold_step_mv(coupling, c2_ff + load_ff, move_v)


def coupling_for_step_ff(step: float, hold_ff: float, move_v: float = MOVE_V) -> float:
    """The coupling that leaves `step` mV on `hold_ff` for a move of `move_v`, the inverse
    of hold_step_mv."""
    return hold_ff * step / (move_v * 1e3 - step)


def select_step_mv(falling_ff: float, rising_ff: float, hold_ff: float, swing_v: float = SWING_V) -> float:
    """Step of a held node as its select falls and the complement rises by the swing, by
    the capacitive divider."""
    return swing_v * (rising_ff - falling_ff) / (hold_ff + falling_ff + rising_ff) * 1e3


# Cells

def couplings(netlists: dict[str, Extracted], holds: Holds, cells: Sequence[Cell] = CELLS) -> list[Coupling]:
    found = []
    for cell in cells:
        extracted = netlists[cell.name]
        for held in cell.held:
            coupling = coupling_ff(extracted, cell.f1s, held.net)
            if held.kind is None:
                found.append(Coupling(cell.name, cell.f1s, held, coupling, None))
                continue
            steps = [hold_step_mv(coupling, holds.of(held.node, bcs)) for bcs in (False, True)]
            found.append(Coupling(cell.name, cell.f1s, held, coupling, *steps))
    return found


def input_couplings(
    netlists: dict[str, Extracted], holds: Holds, inputs: Sequence[Input] = INPUTS
) -> list[InputCoupling]:
    found = []
    for entry in inputs:
        coupling = coupling_ff(netlists[entry.cell], entry.net, entry.held)
        steps = [input_step_mv(coupling, holds.of(entry.node, bcs)) for bcs in (False, True)]
        found.append(InputCoupling(entry, coupling, *steps))
    return found


# Array

ARRAY = "sampler_array"
CHANNELS = 8


@dataclass(frozen=True)
class Pair:
    kind: Kind
    moving: str
    held: str
    coupling_ff: float
    step_mv: float
    bcs_step_mv: float


@dataclass(frozen=True)
class Largest:
    pairs: int
    coupling_ff: float
    step_mv: float
    bcs_step_mv: float
    # Every pair at the largest, none when no pair has a wiring capacitor
    found: tuple[Pair, ...]


@dataclass(frozen=True)
class SelectPair:
    """A signal node and its reference twin at the edge of the selects that ends their
    tracking, with the coupling of each node to the falling and the rising select, fF."""

    stage: int
    signal: str
    reference: str
    falling: str
    rising: str
    signal_ff: tuple[float, float]
    reference_ff: tuple[float, float]
    differential_mv: float
    bcs_differential_mv: float


@dataclass(frozen=True)
class ArrayCoupling:
    channels: int
    pairs: tuple[Pair, ...]
    selects: tuple[SelectPair, ...] = ()


def whose(channel: int, other: int) -> str:
    if other == channel:
        return "own"
    return "neighbour" if abs(other - channel) == 1 else "far"


def paired_nets(held: str, channel: int, channels: int) -> list[tuple[Kind, str]]:
    """The nets that end a hold of held[channel] at another level than they started, and
    for a stage-2 node the still f1r of every channel. f1s[j] and h1s[j] move when channel
    j samples, outs[j] while the last channel's select is high, and vin throughout. A
    stage-1 node holds from one sample of its own channel to the next, so its own f1s and
    h1s do not count against it, and the last channel's stage-1 nodes track while outs
    moves. A stage-2 node holds through the samples of every channel, its own included."""
    last = channels - 1
    stage1 = held in STAGE1
    moving_nets = ("f1s", "h1s", "outs") if stage1 else ("f1s", "h1s")
    found = []
    for moving in moving_nets:
        for other in range(channels):
            if stage1 and moving != "outs" and other == channel:
                continue
            if stage1 and moving == "outs" and channel == last:
                continue
            found.append((Kind(moving, held, whose(channel, other)), f"{moving}[{other}]"))
    found.append((Kind("vin", held, None), "vin"))
    if not stage1:
        for still in STILL:
            for other in range(channels):
                found.append((Kind(still, held, whose(channel, other)), f"{still}[{other}]"))
    return found


def select_nets(stage: int, channel: int, channels: int) -> tuple[str, str, str, str]:
    """Signal and reference node of a channel's pair in `stage`, and the select that falls
    and its complement that rises at the edge that ends their tracking. The end cell ties
    the stage-2 rails xfer and xferb to the last channel's selects."""
    signal, reference = STAGE1 if stage == 1 else STAGE2
    selects = channel if stage == 1 else channels - 1
    return f"{signal}[{channel}]", f"{reference}[{channel}]", f"sel[{selects}]", f"selb[{selects}]"


def array_couplings(extracted: Extracted, holds: Holds, channels: int = CHANNELS) -> ArrayCoupling:
    """Every held node of every channel against every net that moves while it holds, and
    every pair of nodes against its own selects. A pair without a wiring capacitor is zero,
    but a net missing from the netlist raises, because a renamed or unlabelled net would
    read as zero as well."""
    wanted = [
        (kind, moving, f"{held}[{channel}]")
        for held in STAGE1 + STAGE2
        for channel in range(channels)
        for kind, moving in paired_nets(held, channel, channels)
    ]
    selects = [select_nets(stage, channel, channels) for stage in (1, 2) for channel in range(channels)]

    # Labels present
    names = set(extracted.ports) | extracted.terminals
    names.update(net for first, second, _ in extracted.wiring for net in (first, second))
    asked = dict.fromkeys(net for _, moving, held in wanted for net in (moving, held))
    asked.update(dict.fromkeys(net for nets in selects for net in nets))
    missing = [net for net in asked if net not in names]
    if missing:
        raise CouplingError(f"{extracted.source}: {extracted.cell} has no net {', '.join(missing)}")

    # Wiring by pair
    between: dict[frozenset[str], float] = {}
    for first, second, capacitance in extracted.wiring:
        key = frozenset((first, second))
        between[key] = between.get(key, 0.0) + capacitance

    def ff(first: str, second: str) -> float:
        return between.get(frozenset((first, second)), 0.0) * 1e15

    pairs = []
    for kind, moving, held in wanted:
        coupling = ff(moving, held)
        steps = [hold_step_mv(coupling, holds.of(held, bcs)) for bcs in (False, True)]
        pairs.append(Pair(kind, moving, held, coupling, *steps))

    found_selects = []
    for signal, reference, falling, rising in selects:
        signal_ff = (ff(falling, signal), ff(rising, signal))
        reference_ff = (ff(falling, reference), ff(rising, reference))
        differential = [
            select_step_mv(*signal_ff, holds.of(signal, bcs))
            - select_step_mv(*reference_ff, holds.of(reference, bcs))
            for bcs in (False, True)
        ]
        found_selects.append(
            SelectPair(stage_of(signal), signal, reference, falling, rising, signal_ff, reference_ff, *differential)
        )
    return ArrayCoupling(channels, tuple(pairs), tuple(found_selects))


def largest(pairs: Sequence[Pair]) -> Largest:
    """The largest coupling of `pairs`, and of equal couplings the larger step, with every
    pair that reaches it."""
    top = max((pair.coupling_ff, pair.bcs_step_mv, pair.step_mv) for pair in pairs)
    found = tuple(
        pair for pair in pairs if (pair.coupling_ff, pair.bcs_step_mv, pair.step_mv) == top and pair.coupling_ff > 0.0
    )
    return Largest(len(pairs), top[0], top[2], top[1], found)


def largest_by_kind(pairs: Sequence[Pair]) -> dict[Kind, Largest]:
    grouped: dict[Kind, list[Pair]] = {}
    for pair in pairs:
        grouped.setdefault(pair.kind, []).append(pair)
    return {kind: largest(group) for kind, group in grouped.items()}


def largest_f1s(pairs: Sequence[Pair]) -> Largest:
    return largest([pair for pair in pairs if pair.kind.moving == "f1s"])


def worst_select(selects: Sequence[SelectPair], stage: int) -> SelectPair:
    """The pair of `stage` with the largest differential step at the bcs MIM, either sign,
    and the first of equal ones."""
    found = [pair for pair in selects if pair.stage == stage]
    if not found:
        raise CouplingError(f"no pair of stage {stage} is read against its selects")
    return max(found, key=lambda pair: abs(pair.bcs_differential_mv))


@dataclass(frozen=True)
class NodeTotal:
    held: str
    # Nets that move while the node holds, and the sum of the steps they leave on it
    pairs: int
    step_mv: float
    bcs_step_mv: float


def worst_node(pairs: Sequence[Pair], stage: Sequence[str]) -> NodeTotal:
    """The held node of `stage` with the largest sum of steps at the bcs MIM from the nets
    that move while it holds, each taken as a full move in the same direction, with the
    first of equal sums. The still f1r is left out."""
    totals: dict[str, list[Pair]] = {}
    for pair in pairs:
        if pair.kind.moves and pair.kind.held in stage:
            totals.setdefault(pair.held, []).append(pair)
    if not totals:
        raise CouplingError(f"no pair has a held node of {', '.join(stage)}")
    node = max(totals, key=lambda held: sum(pair.bcs_step_mv for pair in totals[held]))
    found = totals[node]
    return NodeTotal(node, len(found), sum(pair.step_mv for pair in found), sum(pair.bcs_step_mv for pair in found))


# Budgets

# Share of a held node's coupling reserve for each kind of moving net, by the stage of the
# node, as (moving, channel). The net drawn in the node's own cell takes the largest share:
# vin, whose rail runs through every stage-1 cell, and f1s, the hold cell's input. The
# other nets of the node's own column stand behind the shields of review finding F1 and
# take a tenth each. The neighbouring columns, behind the shield of F3, take a quarter
# together and the columns further away the rest, split equally between their kinds.
SHARES = {
    1: {
        ("vin", None): 0.5,
        ("outs", "own"): 0.1,
        ("f1s", "neighbour"): 0.25 / 3,
        ("h1s", "neighbour"): 0.25 / 3,
        ("outs", "neighbour"): 0.25 / 3,
        ("f1s", "far"): 0.05,
        ("h1s", "far"): 0.05,
        ("outs", "far"): 0.05,
    },
    2: {
        ("f1s", "own"): 0.4,
        ("h1s", "own"): 0.1,
        ("vin", None): 0.1,
        ("f1s", "neighbour"): 0.125,
        ("h1s", "neighbour"): 0.125,
        ("f1s", "far"): 0.075,
        ("h1s", "far"): 0.075,
    },
}


@dataclass(frozen=True)
class Budget:
    share: float
    # Pairs of the kind at the node with the most of them, which split the share
    pairs: int
    # Each pair's step at the bcs MIM, and the coupling that leaves it
    step_mv: float
    coupling_ff: float


@dataclass(frozen=True)
class Budgets:
    reserve_mv: float
    kinds: dict[Kind, Budget]
    select_mv: float = SELECT_BUDGET_MV


def budgets(
    reserve_mv: float, holds: Holds, channels: int = CHANNELS, shares: dict = SHARES
) -> Budgets:
    """A budget for each kind of moving net: its share of the reserve, split equally
    between its pairs at the node with the most of them, so that the budgets of any one
    node add up to no more than the reserve."""
    for stage, fractions in shares.items():
        if sum(fractions.values()) > 1.0 + 1e-9:
            raise CouplingError(f"the shares of stage {stage} add up to {sum(fractions.values()):g} of the reserve")

    counts: dict[Kind, int] = {}
    for held in STAGE1 + STAGE2:
        for channel in range(channels):
            at_node = Counter(kind for kind, _ in paired_nets(held, channel, channels) if kind.moves)
            for kind, count in at_node.items():
                counts[kind] = max(counts.get(kind, 0), count)

    kinds = {}
    for kind, count in counts.items():
        share = shares[stage_of(kind.held)].get((kind.moving, kind.channel))
        if share is None:
            raise CouplingError(f"{kind.describe()} has no share of the reserve")
        step = share * reserve_mv / count
        kinds[kind] = Budget(share, count, step, coupling_for_step_ff(step, holds.of(kind.held, bcs=True)))
    return Budgets(reserve_mv, kinds)


# Run

def collect() -> tuple[list[Coupling], list[InputCoupling], ArrayCoupling, Holds]:
    names = [cell.name for cell in CELLS] + [ARRAY]
    holds = read_holds()
    paths = extract(names)
    netlists = {name: read_extracted(paths[name], name) for name in names}
    array = array_couplings(netlists[ARRAY], holds)
    return couplings(netlists, holds), input_couplings(netlists, holds), array, holds


# Judgement against the budget

@dataclass(frozen=True)
class Judged:
    # The entry's name in the file and in its pending row miss:coupling:KEY
    key: str
    step_mv: float
    budget_mv: float
    within: bool


def judged(
    found: Sequence[Coupling],
    inputs: Sequence[InputCoupling],
    array: ArrayCoupling | None,
    limits: Budgets,
) -> dict[str, Judged]:
    """Every step that the coupling reserve must hold, each at the bcs MIM: each cell's
    step on a held node and each input rail's against the budget of their kind of pair,
    the largest of each kind in the array against its budget, the worst node of each stage
    with the steps of every net that moves while it holds against the whole reserve, and
    the worst differential step of each stage's own selects against review F5's figure."""

    def kind_budget(kind: Kind) -> float:
        if kind not in limits.kinds:
            raise CouplingError(f"{kind.describe()} has no budget")
        return limits.kinds[kind].step_mv

    entries = [
        (f"{entry.cell}_feedthrough", entry.bcs_step_mv, kind_budget(entry.held.kind))
        for entry in found
        if entry.held.kind is not None
    ]
    entries += [(f"{entry.input.cell}_input", entry.bcs_step_mv, kind_budget(entry.input.kind)) for entry in inputs]
    if array is not None:
        for kind, found_kind in largest_by_kind(array.pairs).items():
            if kind.moves:
                entries.append((kind.key, found_kind.bcs_step_mv, kind_budget(kind)))
        for stage, nodes in ((1, STAGE1), (2, STAGE2)):
            total = worst_node(array.pairs, nodes).bcs_step_mv
            entries.append((f"array_stage{stage}_node", total, limits.reserve_mv))
        for stage in (1, 2):
            worst = worst_select(array.selects, stage)
            entries.append((f"array_select_stage{stage}", abs(worst.bcs_differential_mv), limits.select_mv))
    return {key: Judged(key, step, budget, within(step, budget)) for key, step, budget in entries}


# Record of the layouts tried

@dataclass(frozen=True)
class Subject:
    """The pair of a cell's nets that an attempt at its layout works on, the kind of pair
    they make in the array, the stage whose node total they add to, and the judgements
    that the attempt must pass."""

    cell: str
    moving: str
    held: str
    kind: Kind
    stage: int
    keys: tuple[str, ...]


SUBJECTS = (
    Subject(
        "hold_cell",
        "in",
        "hold",
        Kind("f1s", "outs", "own"),
        2,
        ("hold_cell_feedthrough", "array_f1s_outs_own", "array_stage2_node"),
    ),
    Subject(
        "sh_cell",
        "in",
        "hold",
        Kind("vin", "h1s", None),
        1,
        ("sh_cell_input", "array_vin_h1s", "array_stage1_node"),
    ),
)


def subject_of(cell: str, place: str = "an attempt") -> Subject:
    for subject in SUBJECTS:
        if subject.cell == cell:
            return subject
    known = ", ".join(subject.cell for subject in SUBJECTS)
    raise CouplingError(f"{place}: {cell!r} is not a cell whose attempts the report extracts ({known})")


@dataclass(frozen=True)
class Piece:
    first: str
    second: str
    coupling_ff: float


@dataclass(frozen=True)
class Attempt:
    change: str
    subject: Subject
    # The pair in the cell, the largest of its kind in the array, and the stage's node total
    # at the typical MIM
    cell_ff: float
    array_ff: float
    node_mv: float
    within_budget: bool
    pieces: tuple[Piece, ...] = ()


def attempt_of(
    change: str,
    subject: Subject,
    found: Sequence[Coupling],
    inputs: Sequence[InputCoupling],
    array: ArrayCoupling,
    judgements: dict[str, Judged],
    pieces: Sequence[Piece] = (),
) -> Attempt:
    """The figures of the layout just extracted, as one attempt of the record."""
    in_cell = {(entry.cell, entry.f1s, entry.held.net): entry.coupling_ff for entry in found}
    in_cell |= {(entry.input.cell, entry.input.net, entry.input.held): entry.coupling_ff for entry in inputs}
    pair = (subject.cell, subject.moving, subject.held)
    if pair not in in_cell:
        raise CouplingError(f"the report does not read {subject.moving} to {subject.held} in {subject.cell}")
    in_array = largest_by_kind(array.pairs).get(subject.kind)
    if in_array is None:
        raise CouplingError(f"the array holds no pair of {subject.kind.describe()}")
    missing = [key for key in subject.keys if key not in judgements]
    if missing:
        raise CouplingError(f"the attempt of {subject.cell} needs the judgements {', '.join(missing)}")
    return Attempt(
        change,
        subject,
        in_cell[pair],
        in_array.coupling_ff,
        worst_node(array.pairs, STAGE1 if subject.stage == 1 else STAGE2).step_mv,
        all(judgements[key].within for key in subject.keys),
        tuple(pieces),
    )


def plan_fits(plan, subject: Subject) -> None:
    """Refuses a plan of benches.design.pieces that parts another cell or other nets than
    the attempt's, since its pieces would then be recorded against the wrong pair."""
    if (plan.cell, plan.first, plan.second) != (subject.cell, subject.moving, subject.held):
        raise CouplingError(
            f"{plan.source} parts {plan.first} and {plan.second} of {plan.cell}, and the attempt is of "
            f"{subject.moving} and {subject.held} of {subject.cell}"
        )


def _number(entry: dict, key: str, place: str) -> float:
    number = entry.get(key)
    if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
        raise CouplingError(f"{place}: {key} = {number!r} is not a number")
    return float(number)


def _agrees(entry: dict, key: str, expected: object, place: str) -> None:
    found = entry.get(key)
    if found != expected:
        raise CouplingError(f"{place}: {key} = {found!r}, where an attempt of {entry['cell']} has {expected!r}")


def read_attempt(entry: dict, place: str) -> Attempt:
    change, within_budget, cell = entry.get("change"), entry.get("within_budget"), entry.get("cell")
    if not isinstance(change, str) or not change.strip():
        raise CouplingError(f"{place}: change = {change!r} does not say what was changed")
    if not isinstance(within_budget, bool):
        raise CouplingError(f"{place}: within_budget = {within_budget!r} is not true or false")
    if not isinstance(cell, str):
        raise CouplingError(f"{place}: cell = {cell!r} does not name the cell")
    subject = subject_of(cell, place)
    _agrees(entry, "pair", [subject.moving, subject.held], place)
    _agrees(entry, "array_pair", [subject.kind.moving, subject.kind.held], place)
    _agrees(entry, "stage", subject.stage, place)

    pieces = []
    for piece in entry.get("piece", []):
        first, second = piece.get("first"), piece.get("second")
        if not isinstance(first, str) or not isinstance(second, str):
            raise CouplingError(f"{place}: a piece without its two nets")
        pieces.append(Piece(first, second, _number(piece, "coupling_ff", place)))
    return Attempt(
        change,
        subject,
        _number(entry, "cell_ff", place),
        _number(entry, "array_ff", place),
        _number(entry, "node_mv", place),
        within_budget,
        tuple(pieces),
    )


def read_attempts(path: Path = COUPLING) -> tuple[Attempt, ...]:
    """The attempts already recorded in `path`, none where the file does not exist yet."""
    if not path.exists():
        return ()
    try:
        entries = tomllib.loads(path.read_text()).get("attempt", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CouplingError(f"cannot carry over the attempts of {path}: {error}") from error
    return tuple(read_attempt(entry, f"{path}, attempt {number}") for number, entry in enumerate(entries, 1))


def attempt_lines(attempt: Attempt) -> list[str]:
    subject = attempt.subject
    lines = [
        "",
        "[[attempt]]",
        f"change = {json.dumps(attempt.change)}",
        f'cell = "{subject.cell}"',
        f'pair = ["{subject.moving}", "{subject.held}"]',
        f'array_pair = ["{subject.kind.moving}", "{subject.kind.held}"]',
        f"stage = {subject.stage}",
        f"cell_ff = {value(attempt.cell_ff)}",
        f"array_ff = {value(attempt.array_ff)}",
        f"node_mv = {value(attempt.node_mv)}",
        f"within_budget = {str(attempt.within_budget).lower()}",
    ]
    for piece in attempt.pieces:
        lines += [
            "",
            "[[attempt.piece]]",
            f'first = "{piece.first}"',
            f'second = "{piece.second}"',
            f"coupling_ff = {value(piece.coupling_ff)}",
        ]
    return lines


def toml_text(
    found: list[Coupling],
    holds: Holds,
    cells: Sequence[Cell] = CELLS,
    inputs: Sequence[InputCoupling] = (),
    array: ArrayCoupling | None = None,
    limits: Budgets | None = None,
    attempts: Sequence[Attempt] = (),
) -> str:
    extracted = [cell.name for cell in cells] + ([ARRAY] if array is not None else [])
    judgements = judged(found, inputs, array, limits) if limits is not None else {}
    last = (array.channels if array is not None else CHANNELS) - 1
    lines = [
        f"# Generated by `{COMMAND}`. Do not edit.",
        "# Coupling onto the held nodes, the sum of the wiring capacitors between two nets that",
        f"# `signoff extract {CONFIG} {' '.join(extracted)}` wrote, in fF.",
        "# Coupling through a net without a label is not counted.",
        "#",
        "# A net coupled by C to a held node moves it by V x C / (Chold + C) when it moves by V.",
        f"# Every moving net moves by {MOVE_V:g} V, the input's span. Chold is C1 for h1s and h1r, and",
        "# C2 plus the decoder's load for outs and outr. step_mv takes them at the typical MIM and",
        "# bcs_step_mv at the bcs MIM, where cap_cmim has bcs_scale of its typical capacitance",
        "# per area, cap_carea of section cap_bcs over that of cap_typ in the kit's ngspice",
        "# models (cornerCAP.lib). C1 and C2 are scaled as area capacitance and the load is not",
        "# scaled. The model's fringe term, which the corner does not scale, is left out, so",
        "# Chold is taken a little small and the bcs step a little large. Every budget is",
        "# judged on the bcs step.",
        "#",
        "# [[cell]] gives the coupling from the stage-1 signal follower output f1s to each held",
        "# node in the same cell. The stage-1 hold node h1s is the follower's own gate,",
        "# bootstrapped by f1s, so it has no step. Each [[input]] is the coupling of a stage-1",
        "# input rail to its hold node. Each is judged against the budget of its kind of pair in",
        "# the array, f1s to outs of its own channel for hold_cell and vin to h1s for sh_cell.",
    ]
    if limits is not None:
        lines += [
            "#",
            "# data/sizer.toml holds back reserve_mv of the droop row for the coupling onto a held",
            "# node. Each stage shares that reserve out between the kinds of net that move while its",
            "# nodes hold, in the fractions `share` of each [[array.kind]]. The net drawn in the",
            "# node's own cell takes the largest share, vin (half) for a stage-1 node, whose rail runs",
            "# through every stage-1 cell, and f1s of its own channel (0.4) for a stage-2 node, the",
            "# hold cell's input. The other nets of the node's own column stand behind the shields",
            "# of review finding F1 and take 0.1 each, outs for a stage-1 node and h1s and vin for a",
            "# stage-2 node. The neighbouring columns, behind the shield of F3, take a quarter",
            "# together and the columns further away 0.15, split equally between their kinds. A",
            "# kind's share is split equally between its pairs_at_node, the pairs of the kind at",
            "# the node that has the most of them, into budget_mv for each pair. So the budgets of",
            "# one held node add up to no more than the reserve when every net that moves while it",
            "# holds makes its full move in the same direction. budget_ff is the coupling that",
            "# leaves budget_mv at the bcs MIM. Each cell entry, the largest of each moving kind",
            "# in the array, the worst node of each stage and the select figures below are judged,",
            "# and one over its budget is a row miss:coupling:KEY of signoff/pending.",
        ]
    if array is not None:
        lines += [
            "#",
            f"# [array] is read from the extracted {ARRAY}. Each held node h1s[k], h1r[k], outs[k]",
            "# and outr[k] is paired with every net that ends its hold at another level than it",
            f"# started. f1s[j] and h1s[j] move when channel j samples, outs[j] while sel[{last}] is",
            "# high, and vin throughout. A stage-1 node holds from one sample of its own channel to",
            "# the next, so f1s and h1s count against it from the other channels only, and outs",
            f"# from every channel, except for the nodes of channel {last}, which track while outs",
            "# moves. A stage-2 node holds through the samples of every channel, its own included,",
            "# and is also paired with f1r[j], which stays put but is read, with no budget, so that",
            "# coupling moved onto it is seen. A channel is the node's own, a neighbour (the column",
            "# beside it) or far. A pair with no wiring capacitor counts as zero. Each",
            "# [[array.kind]] gives the number of pairs of one kind, their largest coupling and its",
            "# steps, and found, each [moving, held] pair at the largest, which is empty where no",
            "# pair of the kind has a wiring capacitor. [array.largest_f1s] is the largest coupling",
            "# from any f1s to any held node. [array.stage1_node] and [array.stage2_node] are the",
            "# held nodes of each stage with the largest sum of bcs steps from the nets that move",
            "# while they hold, each taken as a full move in the same direction, judged against",
            "# the whole reserve.",
            "#",
            "# A select of another channel pulses and returns while a node holds, so it leaves no",
            "# lasting step and is not paired. What a select leaves is set at the edge that ends",
            f"# the node's own tracking, where sel falls and selb rises by {SWING_V:g} V: sel[k] and selb[k]",
            f"# for h1s[k] and h1r[k], and sel[{last}] and selb[{last}], which the end cell ties to the",
            "# xfer and xferb rails, for outs[k] and outr[k]. The signal and the reference node of",
            "# a channel see that edge alike except for the difference of their couplings. Each",
            "# [[array.select.pair]] gives the coupling of each node to its falling and its rising",
            "# select, and the differential step, signal minus reference, by the capacitive",
            f"# divider {SWING_V:g} V x (Crise - Cfall) / (Chold + Cfall + Crise), at the typical and the",
            "# bcs MIM. This is an upper bound of what the edge leaves once the switch has opened,",
            "# since the switch still conducts during part of the edge, and the transfer bench on",
            "# the extracted array measures the real step. [array.select_stage1] and",
            "# [array.select_stage2] are the pairs of each stage with the largest bcs differential",
            f"# step of either sign, judged against the {SELECT_BUDGET_MV:g} mV that review finding F5 allows",
            "# for the differential hold step of each stage.",
        ]
    if attempts:
        lines += [
            "#",
            "# Each [[attempt]] is a layout of one cell that was tried, for the pair of the cell's",
            "# nets that it works on. That is in to hold in hold_cell, f1s to outs in the array",
            "# and stage 2, or in to hold in sh_cell, vin to h1s in the array and stage 1.",
            "# cell_ff is the coupling of the pair in the cell, array_ff the largest of its kind",
            "# in the array, and node_mv the array's node total for the stage at the typical MIM,",
            "# as they were extracted then, and within_budget the verdict of that run. A run with",
            "# --attempt adds the layout just built, and every other run carries the record over",
            "# unchanged. [[attempt.piece]] splits the coupling between the pieces of the two nets",
            "# that `python -m benches.design.pieces` parts them into.",
        ]
    lines += [
        "",
        f'command = "{COMMAND}"',
        f"move_v = {value(MOVE_V)}",
        f"span_v = {value(SPAN_V)}",
        f"c1_ff = {value(holds.c1_ff)}",
        f"c2_ff = {value(holds.c2_ff)}",
        f"load_ff = {value(holds.load_ff)}",
        f"bcs_scale = {value(holds.bcs_scale)}",
    ]
    if limits is not None:
        lines.append(f"reserve_mv = {value(limits.reserve_mv)}")

    def judgement(key: str) -> list[str]:
        if key not in judgements:
            return []
        return [f'key = "{key}"', f"within_budget = {str(judgements[key].within).lower()}"]

    def budget(kind: Kind) -> list[str]:
        if limits is None or kind not in limits.kinds:
            return []
        found_budget = limits.kinds[kind]
        return [
            f"budget_mv = {value(found_budget.step_mv)}",
            f"budget_ff = {value(found_budget.coupling_ff)}",
        ]

    def share(kind: Kind) -> list[str]:
        if limits is None or kind not in limits.kinds:
            return []
        return [f"share = {value(limits.kinds[kind].share)}", f"pairs_at_node = {limits.kinds[kind].pairs}"]

    for cell in cells:
        lines += ["", "[[cell]]", f'name = "{cell.name}"', f'f1s = "{cell.f1s}"']
        for coupling in found:
            if coupling.cell != cell.name:
                continue
            lines += [
                "",
                "[[cell.held]]",
                f'net = "{coupling.held.net}"',
                f'node = "{coupling.held.node}"',
                f"coupling_ff = {value(coupling.coupling_ff)}",
            ]
            if coupling.held.kind is not None:
                lines += [
                    f"step_mv = {value(coupling.step_mv)}",
                    f"bcs_step_mv = {value(coupling.bcs_step_mv)}",
                    *budget(coupling.held.kind),
                    *judgement(f"{coupling.cell}_feedthrough"),
                ]
    for entry in inputs:
        lines += [
            "",
            "[[input]]",
            f'cell = "{entry.input.cell}"',
            f'net = "{entry.input.net}"',
            f'held = "{entry.input.held}"',
            f'node = "{entry.input.node}"',
            f"coupling_ff = {value(entry.coupling_ff)}",
            f"step_mv = {value(entry.step_mv)}",
            f"bcs_step_mv = {value(entry.bcs_step_mv)}",
            *budget(entry.input.kind),
            *judgement(f"{entry.input.cell}_input"),
        ]
    if array is None:
        lines += [line for attempt in attempts for line in attempt_lines(attempt)]
        return "\n".join([*lines, ""])

    lines += ["", "[array]", f'cell = "{ARRAY}"', f"channels = {array.channels}"]
    for kind, found_kind in largest_by_kind(array.pairs).items():
        lines += ["", "[[array.kind]]", f'moving = "{kind.moving}"', f'held = "{kind.held}"']
        if kind.channel is not None:
            lines.append(f'channel = "{kind.channel}"')
        lines += [*share(kind), *largest_lines(found_kind, budget(kind) + judgement(kind.key))]
    lines += ["", "[array.largest_f1s]", *largest_lines(largest_f1s(array.pairs))]
    for stage, nodes in ((1, STAGE1), (2, STAGE2)):
        node = worst_node(array.pairs, nodes)
        lines += [
            "",
            f"[array.stage{stage}_node]",
            f'held = "{node.held}"',
            f"pairs = {node.pairs}",
            f"step_mv = {value(node.step_mv)}",
            f"bcs_step_mv = {value(node.bcs_step_mv)}",
            *([f"budget_mv = {value(limits.reserve_mv)}"] if limits is not None else []),
            *judgement(f"array_stage{stage}_node"),
        ]

    lines += ["", "[array.select]", f"swing_v = {value(SWING_V)}"]
    if limits is not None:
        lines.append(f"budget_mv = {value(limits.select_mv)}")
    for pair in array.selects:
        lines += [
            "",
            "[[array.select.pair]]",
            f"stage = {pair.stage}",
            f'signal = "{pair.signal}"',
            f'reference = "{pair.reference}"',
            f'falling = "{pair.falling}"',
            f'rising = "{pair.rising}"',
            f"signal_ff = [{value(pair.signal_ff[0])}, {value(pair.signal_ff[1])}]",
            f"reference_ff = [{value(pair.reference_ff[0])}, {value(pair.reference_ff[1])}]",
            f"differential_mv = {value(pair.differential_mv)}",
            f"bcs_differential_mv = {value(pair.bcs_differential_mv)}",
        ]
    for stage in (1, 2):
        worst = worst_select(array.selects, stage)
        lines += [
            "",
            f"[array.select_stage{stage}]",
            f'signal = "{worst.signal}"',
            f'reference = "{worst.reference}"',
            f"differential_mv = {value(worst.differential_mv)}",
            f"bcs_differential_mv = {value(worst.bcs_differential_mv)}",
            *judgement(f"array_select_stage{stage}"),
        ]
    lines += [line for attempt in attempts for line in attempt_lines(attempt)]
    return "\n".join([*lines, ""])


def largest_lines(found: Largest, judgement: Sequence[str] = ()) -> list[str]:
    lines = [
        f"pairs = {found.pairs}",
        f"coupling_ff = {value(found.coupling_ff)}",
        f"step_mv = {value(found.step_mv)}",
        f"bcs_step_mv = {value(found.bcs_step_mv)}",
        *judgement,
    ]
    if not found.found:
        return [*lines, "found = []"]
    return [*lines, "found = [", *(f'    ["{pair.moving}", "{pair.held}"],' for pair in found.found), "]"]


def largest_text(found: Largest) -> str:
    if not found.found:
        return f"no wiring capacitor in {found.pairs} pairs"
    where = ", ".join(f"{pair.moving} to {pair.held}" for pair in found.found)
    return (
        f"{found.coupling_ff:.4f} fF, {found.bcs_step_mv:.3f} mV at the bcs MIM, at {where} "
        f"(largest of {found.pairs} pairs)"
    )


def arguments(given: list[str] | None = None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description="Extracts the cells and the array and writes their coupling onto the held nodes to "
        "data/coupling.toml.",
    )
    parser.add_argument(
        "--attempt", metavar="CHANGE", help="record the layout just built as an attempt, with what was changed"
    )
    parser.add_argument(
        "--cell",
        choices=[subject.cell for subject in SUBJECTS],
        help=f"the cell whose layout the attempt is, {SUBJECTS[0].cell} unless given",
    )
    parser.add_argument(
        "--pieces", metavar="PLAN", type=Path, help="split the attempt's coupling with a plan of benches.design.pieces"
    )
    parsed = parser.parse_args(given)
    for option in ("cell", "pieces"):
        if getattr(parsed, option) is not None and parsed.attempt is None:
            parser.error(f"--{option} belongs to an attempt, so it needs --attempt")
    if parsed.cell is None:
        parsed.cell = SUBJECTS[0].cell
    if parsed.attempt is not None and not parsed.attempt.strip():
        parser.error("--attempt needs the change that was made")
    return parsed


def main(given: list[str] | None = None) -> int:
    options = arguments(given)
    subject = subject_of(options.cell)
    try:
        attempts = read_attempts()
        if options.pieces is not None:
            from benches.design import pieces as split

            plan_fits(split.read_plan(options.pieces), subject)
        found, inputs, array, holds = collect()
        limits = budgets(feedthrough_budget_mv(), holds)
        judgements = judged(found, inputs, array, limits)
        if options.attempt is not None:
            pieces = split.split(options.pieces) if options.pieces is not None else ()
            attempts += (attempt_of(options.attempt, subject, found, inputs, array, judgements, pieces),)
    except CouplingError as error:
        print(f"benches.design.coupling: {error}", file=sys.stderr)
        return 1
    COUPLING.write_text(toml_text(found, holds, inputs=inputs, array=array, limits=limits, attempts=attempts))

    for coupling in found:
        step = "" if coupling.bcs_step_mv is None else f", {coupling.bcs_step_mv:.3f} mV on a held output"
        print(
            f"{coupling.cell}: {coupling.f1s} to {coupling.held.net} ({coupling.held.node}) "
            f"{coupling.coupling_ff:.4f} fF{step}"
        )
    for entry in inputs:
        print(
            f"{entry.input.cell}: {entry.input.net} to {entry.input.held} ({entry.input.node}) "
            f"{entry.coupling_ff:.4f} fF, {entry.bcs_step_mv:.3f} mV for a {SPAN_V:g} V move of the rail"
        )
    for kind, largest_found in largest_by_kind(array.pairs).items():
        print(f"{ARRAY}, {kind.describe()}: {largest_text(largest_found)}")
    print(f"{ARRAY}, f1s to any held node: {largest_text(largest_f1s(array.pairs))}")
    for stage, nodes in ((1, STAGE1), (2, STAGE2)):
        node = worst_node(array.pairs, nodes)
        print(
            f"{ARRAY}, worst stage-{stage} node: {node.held}, {node.bcs_step_mv:.3f} mV at the bcs MIM "
            f"from {node.pairs} moving nets"
        )
        worst = worst_select(array.selects, stage)
        print(
            f"{ARRAY}, stage-{stage} selects: {worst.signal} against {worst.reference}, "
            f"{worst.bcs_differential_mv:+.3f} mV of differential step at the bcs MIM "
            f"at the edge of {worst.falling} and {worst.rising}"
        )
    print(
        f"C1 {holds.c1_ff:g} fF, C2 {holds.c2_ff:g} fF and load {holds.load_ff:g} fF, "
        f"{holds.bcs_scale:g} of them at the bcs MIM; wrote {COUPLING.relative_to(ROOT)}"
    )

    for entry in judgements.values():
        verdict = "within" if entry.within else "over"
        print(f"{entry.key}: {entry.step_mv:.5f} mV, {verdict} its budget of {entry.budget_mv:.5f} mV")
    if options.attempt is not None:
        attempt = attempts[-1]
        verdict = "within" if attempt.within_budget else "over"
        print(
            f"attempt {len(attempts)}, {subject.cell}: {attempt.cell_ff:.5f} fF in the cell, "
            f"{attempt.array_ff:.5f} fF in the array, stage-{subject.stage} node {attempt.node_mv:.3f} mV, "
            f"{verdict} the budget"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())

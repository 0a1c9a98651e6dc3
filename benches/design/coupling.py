"""Coupling from each stage-1 signal follower output f1s to the held nodes that share a
cell with it, read from the cells as `signoff extract` writes them.

The extractor gives each cell flat with its wiring capacitors as lines `CwN netA netB
farads`. The coupling of two nets is the sum of those lines in either order. For the
stage-2 hold node outs it is also given as the step that a 0.8 V move of f1s leaves on
the held output, and data/coupling.toml gets one entry for each cell.

The extracted sampler_array then gives every held node of every channel against each net
that moves while it holds, and the file keeps the largest of each kind of pair. Each step
is judged against the share of the droop row that data/sizer.toml holds back for coupling.
The file also keeps a record of the layouts tried, one [[attempt]] each, which a run with
--attempt adds to and every other run carries over.
"""

from __future__ import annotations

import argparse
import json
import math
import subprocess
import sys
import tomllib
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from benches.design.compare import value
from benches.spice import ROOT

COUPLING = ROOT / "data" / "coupling.toml"
SIZING = ROOT / "data" / "sizing.toml"
SIZER = ROOT / "data" / "sizer.toml"
EXTRACTED = ROOT / "build" / "extracted"
COMMAND = "python -m benches.design.coupling"
SIGNOFF = ("signoff",)
CONFIG = "signoff/sampler.toml"
TIME_OUT_S = 300

# f1s moves by up to 0.8 V after a transfer while outs holds
MOVE_V = 0.8

# The input rail moves over the whole 0.8 V span while the other channels are sampled.
# Its reference twin vref stays put, so its coupling to h1s is not cancelled.
SPAN_V = 0.8


class CouplingError(Exception):
    pass


@dataclass(frozen=True)
class Held:
    net: str
    node: str
    steps: bool


@dataclass(frozen=True)
class Cell:
    name: str
    f1s: str
    held: tuple[Held, ...]


# The mirrored hold_cell carries f1r on `in` and sh_cell_ref carries no f1s, so neither
# is read. The stage-1 hold node h1s is the follower's own gate, bootstrapped by f1s, so
# it is given no step.
CELLS = (
    Cell("sh_cell", "out", (Held("hold", "h1s", steps=False),)),
    Cell("hold_cell", "in", (Held("hold", "outs", steps=True),)),
)


@dataclass(frozen=True)
class Input:
    cell: str
    net: str
    held: str
    node: str


INPUTS = (Input("sh_cell", "in", "hold", "h1s"),)


@dataclass(frozen=True)
class InputCoupling:
    input: Input
    coupling_ff: float
    step_mv: float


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


# Held output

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


def within(step: float, budget_mv: float) -> bool:
    """A step within the budget. A step that is no number is refused rather than judged."""
    if not math.isfinite(step):
        raise CouplingError(f"a step of {step!r} mV cannot be judged")
    return step <= budget_mv


def input_step_mv(coupling: float, c1_ff: float, span_v: float = SPAN_V) -> float:
    """Step of a stage-1 hold node for a move of its input rail over the span."""
    return span_v * coupling / (c1_ff + coupling) * 1e3


def input_couplings(
    netlists: dict[str, Extracted], c1_ff: float, inputs: Sequence[Input] = INPUTS
) -> list[InputCoupling]:
    found = []
    for entry in inputs:
        coupling = coupling_ff(netlists[entry.cell], entry.net, entry.held)
        found.append(InputCoupling(entry, coupling, input_step_mv(coupling, c1_ff)))
    return found


def step_mv(coupling: float, c2_ff: float, load_ff: float, move_v: float = MOVE_V) -> float:
    """Step of a held output for a move of f1s, through `coupling` fF onto C2 and the load."""
    return move_v * coupling / (c2_ff + load_ff + coupling) * 1e3


# Array

ARRAY = "sampler_array"
CHANNELS = 8

# Held nodes of a channel on C1, then on C2 and the load
STAGE1 = ("h1s", "h1r")
STAGE2 = ("outs", "outr")

# The reference follower's output stays put while vref does, so it moves no held node. Its
# couplings to the stage-2 nodes are read all the same, so that a layout change that moves
# coupling from f1s onto f1r is seen.
STILL = ("f1r",)


@dataclass(frozen=True)
class Kind:
    moving: str
    held: str
    # "own" or "other" channel of the held node, and None for vin
    channel: str | None

    @property
    def moves(self) -> bool:
        return self.moving not in STILL

    def describe(self) -> str:
        if self.channel is None:
            return f"{self.moving} to {self.held}"
        whose = "its own channel" if self.channel == "own" else "another channel"
        return f"{self.moving} to {self.held} of {whose}"


@dataclass(frozen=True)
class Pair:
    kind: Kind
    moving: str
    held: str
    coupling_ff: float
    step_mv: float


@dataclass(frozen=True)
class Largest:
    pairs: int
    coupling_ff: float
    step_mv: float
    # Every pair at the largest, none when no pair has a wiring capacitor
    found: tuple[Pair, ...]


@dataclass(frozen=True)
class ArrayCoupling:
    channels: int
    pairs: tuple[Pair, ...]


def hold_step_mv(coupling: float, hold_ff: float, move_v: float = MOVE_V) -> float:
    """Step of a held node on `hold_ff` for a move of a net `coupling` fF away."""
    return move_v * coupling / (hold_ff + coupling) * 1e3


def paired_nets(held: str, channel: int, channels: int) -> list[tuple[Kind, str]]:
    """The nets that end a hold of held[channel] at another level than they started, and
    for a stage-2 node the still f1r of every channel. f1s[j] and h1s[j] move when channel
    j samples, and vin moves throughout. A stage-1 node holds from one sample of its own
    channel to the next, so the nets of its own channel do not count against it. A stage-2
    node holds through the samples of every channel, its own included."""
    found = []
    for moving in ("f1s", "h1s"):
        for other in range(channels):
            if other == channel and held in STAGE1:
                continue
            kind = Kind(moving, held, "own" if other == channel else "other")
            found.append((kind, f"{moving}[{other}]"))
    found.append((Kind("vin", held, None), "vin"))
    if held in STAGE2:
        for still in STILL:
            for other in range(channels):
                found.append((Kind(still, held, "own" if other == channel else "other"), f"{still}[{other}]"))
    return found


def array_couplings(
    extracted: Extracted, c1_ff: float, c2_ff: float, load_ff: float, channels: int = CHANNELS
) -> ArrayCoupling:
    """Every held node of every channel against every net that moves while it holds. A
    pair without a wiring capacitor is zero, but a net missing from the netlist raises,
    because a renamed or unlabelled net would read as zero as well."""
    hold_ff = {node: c1_ff for node in STAGE1} | {node: c2_ff + load_ff for node in STAGE2}
    wanted = [
        (kind, moving, f"{held}[{channel}]")
        for held in STAGE1 + STAGE2
        for channel in range(channels)
        for kind, moving in paired_nets(held, channel, channels)
    ]

    # Labels present
    names = set(extracted.ports) | extracted.terminals
    names.update(net for first, second, _ in extracted.wiring for net in (first, second))
    asked = dict.fromkeys(net for _, moving, held in wanted for net in (moving, held))
    missing = [net for net in asked if net not in names]
    if missing:
        raise CouplingError(f"{extracted.source}: {extracted.cell} has no net {', '.join(missing)}")

    # Wiring by pair
    between: dict[frozenset[str], float] = {}
    for first, second, capacitance in extracted.wiring:
        key = frozenset((first, second))
        between[key] = between.get(key, 0.0) + capacitance

    pairs = []
    for kind, moving, held in wanted:
        coupling = between.get(frozenset((moving, held)), 0.0) * 1e15
        pairs.append(Pair(kind, moving, held, coupling, hold_step_mv(coupling, hold_ff[kind.held])))
    return ArrayCoupling(channels, tuple(pairs))


def largest(pairs: Sequence[Pair]) -> Largest:
    """The largest coupling of `pairs`, and of equal couplings the larger step, with every
    pair that reaches it."""
    top = max((pair.coupling_ff, pair.step_mv) for pair in pairs)
    found = tuple(pair for pair in pairs if (pair.coupling_ff, pair.step_mv) == top and pair.coupling_ff > 0.0)
    return Largest(len(pairs), top[0], top[1], found)


def largest_by_kind(pairs: Sequence[Pair]) -> dict[Kind, Largest]:
    grouped: dict[Kind, list[Pair]] = {}
    for pair in pairs:
        grouped.setdefault(pair.kind, []).append(pair)
    return {kind: largest(group) for kind, group in grouped.items()}


def largest_f1s(pairs: Sequence[Pair]) -> Largest:
    return largest([pair for pair in pairs if pair.kind.moving == "f1s"])


@dataclass(frozen=True)
class NodeTotal:
    held: str
    # Nets that move while the node holds, and the sum of the steps they leave on it
    pairs: int
    step_mv: float


def worst_node(pairs: Sequence[Pair], stage: Sequence[str]) -> NodeTotal:
    """The held node of `stage` with the largest sum of steps from the nets that move while
    it holds, each taken as a full move in the same direction, with the first of equal
    sums. The still f1r is left out."""
    totals: dict[str, list[float]] = {}
    for pair in pairs:
        if pair.kind.moves and pair.kind.held in stage:
            totals.setdefault(pair.held, []).append(pair.step_mv)
    if not totals:
        raise CouplingError(f"no pair has a held node of {', '.join(stage)}")
    node = max(totals, key=lambda held: sum(totals[held]))
    return NodeTotal(node, len(totals[node]), sum(totals[node]))


# Run

def couplings(
    netlists: dict[str, Extracted], c2_ff: float, load_ff: float, cells: Sequence[Cell] = CELLS
) -> list[Coupling]:
    found = []
    for cell in cells:
        extracted = netlists[cell.name]
        for held in cell.held:
            coupling = coupling_ff(extracted, cell.f1s, held.net)
            step = step_mv(coupling, c2_ff, load_ff) if held.steps else None
            found.append(Coupling(cell.name, cell.f1s, held, coupling, step))
    return found


def collect() -> tuple[list[Coupling], list[InputCoupling], ArrayCoupling, dict[str, float]]:
    names = [cell.name for cell in CELLS] + [ARRAY]
    paths = extract(names)
    netlists = {name: read_extracted(paths[name], name) for name in names}
    c2_ff, load_ff = stage2_load_ff()
    c1_ff = stage1_hold_ff()
    loads = {"c1_ff": c1_ff, "c2_ff": c2_ff, "load_ff": load_ff}
    array = array_couplings(netlists[ARRAY], c1_ff, c2_ff, load_ff)
    return couplings(netlists, c2_ff, load_ff), input_couplings(netlists, c1_ff), array, loads


# Judgement against the budget

@dataclass(frozen=True)
class Judged:
    # The entry's name in the file and in its pending row miss:coupling:KEY
    key: str
    step_mv: float
    within: bool


def judged(
    found: Sequence[Coupling],
    inputs: Sequence[InputCoupling],
    array: ArrayCoupling | None,
    budget_mv: float,
) -> dict[str, Judged]:
    """Every step that the droop row's coupling share must hold: each cell's step on a held
    output, each input rail's on its hold node, and the worst node of each stage in the
    array with the steps of every net that moves while it holds."""
    entries = [
        (f"{coupling.cell}_feedthrough", coupling.step_mv) for coupling in found if coupling.step_mv is not None
    ]
    entries += [(f"{entry.input.cell}_input", entry.step_mv) for entry in inputs]
    if array is not None:
        for name, stage in (("stage1", STAGE1), ("stage2", STAGE2)):
            entries.append((f"array_{name}_node", worst_node(array.pairs, stage).step_mv))
    return {key: Judged(key, step, within(step, budget_mv)) for key, step in entries}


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
    Subject("hold_cell", "in", "hold", Kind("f1s", "outs", "own"), 2, ("hold_cell_feedthrough", "array_stage2_node")),
    Subject("sh_cell", "in", "hold", Kind("vin", "h1s", None), 1, ("sh_cell_input", "array_stage1_node")),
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
        judgements[f"array_stage{subject.stage}_node"].step_mv,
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
    c2_ff: float,
    load_ff: float,
    cells: Sequence[Cell] = CELLS,
    inputs: Sequence[InputCoupling] = (),
    c1_ff: float | None = None,
    array: ArrayCoupling | None = None,
    budget_mv: float | None = None,
    attempts: Sequence[Attempt] = (),
) -> str:
    extracted = [cell.name for cell in cells] + ([ARRAY] if array is not None else [])
    judgements = judged(found, inputs, array, budget_mv) if budget_mv is not None else {}
    lines = [
        f"# Generated by `{COMMAND}`. Do not edit.",
        "# Coupling from the stage-1 signal follower output f1s to each held node in the same",
        "# cell, the sum of the wiring capacitors between the two nets that",
        f"# `signoff extract {CONFIG} {' '.join(extracted)}` wrote, in fF.",
        "# Coupling through a net without a label is not counted. For the stage-2 hold node",
        f"# outs, step_mv is the step of the held output for a {MOVE_V:g} V move of f1s,",
        f"# {MOVE_V:g} V x C / (C2 + load + C). The stage-1 hold node h1s is the follower's",
        "# own gate, bootstrapped by f1s, so it has no step. Each [[input]] is the coupling",
        "# of a stage-1 input rail to its hold node, and its step_mv the step of the hold node",
        f"# for a {SPAN_V:g} V move of the rail, {SPAN_V:g} V x C / (C1 + C).",
    ]
    if judgements:
        lines += [
            "#",
            "# Each step is judged against budget_mv, the share of the droop row that",
            "# data/sizer.toml holds back for coupling, and a step over it is a row",
            "# miss:coupling:KEY of signoff/pending.",
        ]
    if array is not None:
        lines += [
            "#",
            f"# [array] is read from the extracted {ARRAY}. Each held node h1s[k], h1r[k], outs[k]",
            "# and outr[k] is paired with every net that ends its hold at another level than it",
            "# started. f1s[j] and h1s[j] move when channel j samples, and vin moves throughout.",
            "# A stage-1 node holds from one sample of its own channel to the next, so only the",
            "# other channels count against it. A stage-2 node holds through the samples of every",
            "# channel, its own included, and is also paired with f1r[j], which stays put but is",
            "# read so that coupling moved onto it is seen. A pair with no wiring capacitor counts",
            "# as zero. Each [[array.kind]] gives the number of pairs of one kind, their largest",
            f"# coupling in fF, and the step it leaves for a {MOVE_V:g} V move, {MOVE_V:g} V x C / (Chold + C),",
            "# with C1 as Chold for h1s and h1r and C2 + load for outs and outr. found lists each",
            "# [moving, held] pair at the largest, and is empty where no pair of the kind has a",
            "# wiring capacitor. [array.largest_f1s] is the largest coupling from any f1s to any",
            "# held node. [array.stage1_node] and [array.stage2_node] are the held nodes of each",
            "# stage with the largest sum of steps from the nets that move while they hold, each",
            "# taken as a full move in the same direction.",
        ]
    if attempts:
        lines += [
            "#",
            "# Each [[attempt]] is a layout of one cell that was tried, for the pair of the cell's",
            "# nets that it works on. That is in to hold in hold_cell, f1s to outs in the array",
            "# and stage 2, or in to hold in sh_cell, vin to h1s in the array and stage 1.",
            "# cell_ff is the coupling of the pair in the cell, array_ff the largest of its kind",
            "# in the array, and node_mv the array's node total for the stage, as they were",
            "# extracted then. A run with --attempt adds the layout just built, and every other",
            "# run carries the record over unchanged. [[attempt.piece]] splits the coupling",
            "# between the pieces of the two nets that `python -m benches.design.pieces` parts",
            "# them into.",
        ]
    lines += [
        "",
        f'command = "{COMMAND}"',
        f"move_v = {value(MOVE_V)}",
        f"span_v = {value(SPAN_V)}",
        f"c2_ff = {value(c2_ff)}",
        f"load_ff = {value(load_ff)}",
    ]
    if c1_ff is not None:
        lines.append(f"c1_ff = {value(c1_ff)}")
    if budget_mv is not None:
        lines.append(f"budget_mv = {value(budget_mv)}")

    def judgement(key: str) -> list[str]:
        if key not in judgements:
            return []
        return [f'key = "{key}"', f"within_budget = {str(judgements[key].within).lower()}"]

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
            if coupling.step_mv is not None:
                lines.append(f"step_mv = {value(coupling.step_mv)}")
                lines += judgement(f"{coupling.cell}_feedthrough")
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
            *judgement(f"{entry.input.cell}_input"),
        ]
    if array is not None:
        lines += ["", "[array]", f'cell = "{ARRAY}"', f"channels = {array.channels}"]
        for kind, found_kind in largest_by_kind(array.pairs).items():
            lines += ["", "[[array.kind]]", f'moving = "{kind.moving}"', f'held = "{kind.held}"']
            if kind.channel is not None:
                lines.append(f'channel = "{kind.channel}"')
            lines += largest_lines(found_kind)
        lines += ["", "[array.largest_f1s]", *largest_lines(largest_f1s(array.pairs))]
        for name, stage in (("stage1", STAGE1), ("stage2", STAGE2)):
            node = worst_node(array.pairs, stage)
            lines += [
                "",
                f"[array.{name}_node]",
                f'held = "{node.held}"',
                f"pairs = {node.pairs}",
                f"step_mv = {value(node.step_mv)}",
                *judgement(f"array_{name}_node"),
            ]
    for attempt in attempts:
        lines += attempt_lines(attempt)
    lines.append("")
    return "\n".join(lines)


def largest_lines(found: Largest) -> list[str]:
    lines = [
        f"pairs = {found.pairs}",
        f"coupling_ff = {value(found.coupling_ff)}",
        f"step_mv = {value(found.step_mv)}",
    ]
    if not found.found:
        return [*lines, "found = []"]
    return [*lines, "found = [", *(f'    ["{pair.moving}", "{pair.held}"],' for pair in found.found), "]"]


def largest_text(found: Largest) -> str:
    if not found.found:
        return f"no wiring capacitor in {found.pairs} pairs"
    where = ", ".join(f"{pair.moving} to {pair.held}" for pair in found.found)
    return f"{found.coupling_ff:.4f} fF, {found.step_mv:.3f} mV, at {where} (largest of {found.pairs} pairs)"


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
        found, inputs, array, loads = collect()
        budget_mv = feedthrough_budget_mv()
        judgements = judged(found, inputs, array, budget_mv)
        if options.attempt is not None:
            pieces = split.split(options.pieces) if options.pieces is not None else ()
            attempts += (attempt_of(options.attempt, subject, found, inputs, array, judgements, pieces),)
    except CouplingError as error:
        print(f"benches.design.coupling: {error}", file=sys.stderr)
        return 1
    c2_ff, load_ff = loads["c2_ff"], loads["load_ff"]
    COUPLING.write_text(
        toml_text(
            found,
            c2_ff,
            load_ff,
            inputs=inputs,
            c1_ff=loads["c1_ff"],
            array=array,
            budget_mv=budget_mv,
            attempts=attempts,
        )
    )

    for coupling in found:
        step = "" if coupling.step_mv is None else f", {coupling.step_mv:.3f} mV on a held output"
        print(
            f"{coupling.cell}: {coupling.f1s} to {coupling.held.net} ({coupling.held.node}) "
            f"{coupling.coupling_ff:.4f} fF{step}"
        )
    for entry in inputs:
        print(
            f"{entry.input.cell}: {entry.input.net} to {entry.input.held} ({entry.input.node}) "
            f"{entry.coupling_ff:.4f} fF, {entry.step_mv:.3f} mV for a {SPAN_V:g} V move of the rail"
        )
    for kind, largest_found in largest_by_kind(array.pairs).items():
        print(f"{ARRAY}, {kind.describe()}: {largest_text(largest_found)}")
    print(f"{ARRAY}, f1s to any held node: {largest_text(largest_f1s(array.pairs))}")
    for name, stage in (("stage-1", STAGE1), ("stage-2", STAGE2)):
        node = worst_node(array.pairs, stage)
        print(f"{ARRAY}, worst {name} node: {node.held}, {node.step_mv:.3f} mV from {node.pairs} moving nets")
    print(f"C1 {loads['c1_ff']:g} fF, C2 {c2_ff:g} fF and load {load_ff:g} fF; wrote {COUPLING.relative_to(ROOT)}")

    for entry in judgements.values():
        verdict = "within" if entry.within else "over"
        print(f"{entry.key}: {entry.step_mv:.3f} mV, {verdict} the budget of {budget_mv:g} mV")
    if options.attempt is not None:
        attempt = attempts[-1]
        verdict = "within" if attempt.within_budget else "over"
        print(
            f"attempt {len(attempts)}, {subject.cell}: {attempt.cell_ff:.5f} fF in the cell, {attempt.array_ff:.5f} fF "
            f"in the array, stage-{subject.stage} node {attempt.node_mv:.3f} mV, {verdict} the budget"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())

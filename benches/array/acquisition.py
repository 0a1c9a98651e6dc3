"""Acquisition bench: how far each hold node of both stages is from its settled value at
the end of its select, after a 1.5 V step.

Each h1s[k] starts at one end of the span, preset by .ic. In the first frame vin takes the
other end during slot k, and in the second frame the first end again, so that every channel
makes one rising and one falling step of the whole 1.5 V during its own 400 ns select. Each
transfer on sel[7] then moves every outs[k] by the same 1.5 V. The same two frames run
again with every channel starting at the bottom, so that every stage-2 node also moves
the same way at once. A stage-1 node is read against the input, and a stage-2 node
against where it ends when sel[7] stays high for 4 us. Every node is read where its select
starts to fall (finding R3).
"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from benches.array import harness
from benches.array.harness import CHANNELS, REFERENCE_V, SIMULATION, TRANSFER_SLOT, BenchError, Setting, Simulation
from benches.timing import EDGE_NS, SELECT_NS, SELECT_START_NS

LOW_V = 0.9
HIGH_V = 2.4
FRAMES = 2

STAGE2_BUSES = ("outs", "outr")
TRANSFER_NAMES = ("first", "second")

# Neighbouring channels at opposite ends, so that vin steps at almost every slot, and every
# channel at the same end, so that the sixteen followers disturb their shared bias at once
PATTERNS = ("alternating", "together")

# How close a preset hold node must start to its .ic
PRESET_TOLERANCE_MV = 1.0

# The first run only needs its operating point
PRESET_RUN_NS = 10.0

# The settled value of a stage-2 node is its value at the end of a select of this length.
# With every channel moving together the bias line vbp takes more than 2 us to recover at
# ss_hot, and 4 us and 8 us gave the same error within 0.003 mV there and at ss_cold.
SETTLING_SELECT_NS = 4000.0

# A settled value that still moves by more than 0.01 mV over the last 100 ns of its long
# select is counted in stage2_unsettled, which the project's row holds at zero. That is 1 %
# of the row, and three times what a held value at the droop row's limit, 0.5 mV in 16 us,
# moves in 100 ns. A 1.5 V step settling as one exponential that passes has at most
# 0.012 mV left to go.
STILL_MV = 0.01
STILL_NS = 100.0


@dataclass(frozen=True)
class Samples:
    """The hold nodes at the start of the run, and each sample's hold node and input at
    its read instant, as [frame, channel], in volts."""

    start: np.ndarray
    held: np.ndarray
    inputs: np.ndarray


@dataclass(frozen=True)
class Transfer:
    """Every stage-2 node of one transfer where sel[7] starts to fall, at the end of its
    long select and 100 ns before that end, as [bus, channel], in volts."""

    read: np.ndarray
    settled: np.ndarray
    earlier: np.ndarray


# Stimulus

def presets(pattern: str = "alternating") -> np.ndarray:
    """The starting level of h1s[k]: alternating, the top of the span on even channels and
    the bottom on odd ones; together, the bottom on every channel."""
    if pattern == "alternating":
        return np.where(np.arange(CHANNELS) % 2 == 0, HIGH_V, LOW_V)
    if pattern == "together":
        return np.full(CHANNELS, LOW_V)
    raise BenchError(f"no stimulus pattern {pattern!r}, only {', '.join(PATTERNS)}")


def levels(pattern: str = "alternating") -> np.ndarray:
    """vin in slot k of each frame, as [frame, channel]: away from the preset in the first
    frame and back in the second. In the alternating pattern neighbouring slots take
    opposite ends, so vin also steps at the start of almost every slot, and a hold node
    that tracks outside its own select still has to follow a 1.5 V step within it."""
    start = presets(pattern)
    return np.array([LOW_V + HIGH_V - start, start])


def rising(pattern: str = "alternating") -> np.ndarray:
    """Whether each sample's step rises, as [frame, channel]. A transfer moves stage 2 in
    the direction of its frame's samples."""
    targets = levels(pattern)
    return targets > np.vstack([presets(pattern), targets[:-1]])


def stage1_presets(pattern: str = "alternating") -> dict[str, float]:
    ics = {f"h1s[{k}]": float(level) for k, level in enumerate(presets(pattern))}
    return ics | {f"h1r[{k}]": REFERENCE_V for k in range(CHANNELS)}


def run_name(pattern: str, run: str) -> str:
    """The run folder: acquisition, acquisition_first_frame and acquisition_preset for the
    alternating pattern, with the pattern's name after acquisition for the other."""
    return run if pattern == "alternating" else run.replace("acquisition", f"acquisition_{pattern}", 1)


def transfer_rise_ns(frame: int) -> float:
    return harness.slot_start_ns(frame, TRANSFER_SLOT) + SELECT_START_NS


def settled_ns(frame: int) -> float:
    """The end of the long select of `frame`, where its stage-2 values count as settled."""
    return transfer_rise_ns(frame) + SETTLING_SELECT_NS


def stop_ns(frames: int = FRAMES) -> float:
    """A run of `frames` frames ends once its long select has fallen."""
    return settled_ns(frames - 1) + EDGE_NS


def long_select(vdd: float, frames: int) -> tuple[str, str]:
    """sel[7] of `frames` frames, its last select high for 4 us from its rise, and its
    complement. The wave keeps a point where that select would have fallen, so that up to
    there ngspice takes the same steps as with a 400 ns select."""
    high = [(0.0, 0.0)]
    for frame in range(frames):
        rise = transfer_rise_ns(frame)
        high += [(rise, 0.0), (rise + EDGE_NS, vdd), (rise + SELECT_NS, vdd)]
        if frame == frames - 1:
            high.append((settled_ns(frame), vdd))
            high.append((settled_ns(frame) + EDGE_NS, 0.0))
        else:
            high.append((rise + SELECT_NS + EDGE_NS, 0.0))
    return harness.pwl(high), harness.pwl([(t, vdd - v) for t, v in high])


def selects(vdd: float, frames: int) -> dict[str, str]:
    waves = harness.select_waves(vdd, frames)
    waves[f"sel[{TRANSFER_SLOT}]"], waves[f"selb[{TRANSFER_SLOT}]"] = long_select(vdd, frames)
    return waves


def nodes() -> list[str]:
    hold_nodes = [f"h1s[{k}]" for k in range(CHANNELS)]
    return ["vin"] + hold_nodes + [f"{bus}[{k}]" for bus in STAGE2_BUSES for k in range(CHANNELS)]


def deck_text(
    place: Setting,
    title: str,
    frames: int,
    waves: dict[str, str],
    stop: float,
    saves: list[str],
    ics: dict[str, float],
    simulation: Simulation,
    pattern: str = "alternating",
) -> str:
    return harness.deck(
        title,
        place,
        harness.input_wave(levels(pattern)[:frames].tolist()),
        waves,
        stop,
        [harness.probe(net) for net in saves],
        ics=ics,
        simulation=simulation,
    )


# Runs

def held_presets(place: Setting, simulation: Simulation = SIMULATION, pattern: str = "alternating") -> dict[str, float]:
    """Stage 2 starts where a transfer of the presets would have left it, at each follower's
    output at the operating point. Channel 7 samples while stage 2 transfers, so its
    follower then carries stage 2 across the span in its own selects, as in use.

    Left floating, the stage-2 nodes keep the operating point from converging, and the
    transient op that ngspice falls back on drops every .ic, so this run holds them at
    mid-span."""
    mid_span = {f"{bus}[{k}]": REFERENCE_V for bus in STAGE2_BUSES for k in range(CHANNELS)}
    followers = [f"{bus}[{k}]" for bus in ("f1s", "f1r") for k in range(CHANNELS)]
    hold_nodes = [f"h1s[{k}]" for k in range(CHANNELS)]
    text = deck_text(
        place,
        "Acquisition, the follower outputs at the presets",
        FRAMES,
        harness.select_waves(place.vdd, FRAMES),
        PRESET_RUN_NS,
        hold_nodes + followers,
        stage1_presets(pattern) | mid_span,
        simulation,
        pattern,
    )
    raw, _ = harness.run(text, place, run_name(pattern, "acquisition_preset"))

    time, traces = harness.waves(raw, [harness.probe(net) for net in hold_nodes + followers])

    def start(net: str) -> float:
        return harness.at(time, traces[harness.probe(net)], 0.0)

    check_presets(np.array([start(net) for net in hold_nodes]), presets(pattern))
    pairs = (("outs", "f1s"), ("outr", "f1r"))
    return {f"{held}[{k}]": start(f"{follower}[{k}]") for held, follower in pairs for k in range(CHANNELS)}


def acquisition_text(
    place: Setting, held: dict[str, float], simulation: Simulation = SIMULATION, pattern: str = "alternating"
) -> str:
    """Both frames, the second transfer in a 4 us select. Up to where that select would
    have fallen, this is the run with every select at 400 ns."""
    return deck_text(
        place,
        f"Acquisition, {pattern}: 1.5 V steps onto every hold node, rising and falling, the last transfer in a 4 us select",
        FRAMES,
        selects(place.vdd, FRAMES),
        stop_ns(FRAMES),
        nodes(),
        stage1_presets(pattern) | held,
        simulation,
        pattern,
    )


def first_transfer_text(
    place: Setting, held: dict[str, float], simulation: Simulation = SIMULATION, pattern: str = "alternating"
) -> str:
    """The first frame alone, its transfer in a 4 us select."""
    return deck_text(
        place,
        f"Acquisition, {pattern}: the first frame, its transfer in a 4 us select",
        1,
        selects(place.vdd, 1),
        stop_ns(1),
        nodes(),
        stage1_presets(pattern) | held,
        simulation,
        pattern,
    )


# Reading

def samples(raw: Path, frames: int = FRAMES) -> Samples:
    """Reads every stage-1 hold node and the input at each read instant of `frames`
    frames. A missing trace, an unreadable file or a read instant outside the run raises."""
    probes = [harness.probe(f"h1s[{k}]") for k in range(CHANNELS)]
    time, traces = harness.waves(raw, [harness.probe("vin")] + probes)
    vin = traces[harness.probe("vin")]

    start = np.array([harness.at(time, traces[probe], 0.0) for probe in probes])
    held = np.empty((frames, CHANNELS))
    inputs = np.empty((frames, CHANNELS))
    for frame in range(frames):
        for k, probe in enumerate(probes):
            instant = harness.read_ns(frame, k)
            held[frame, k] = harness.at(time, traces[probe], instant)
            inputs[frame, k] = harness.at(time, vin, instant)
    return Samples(start, held, inputs)


def transfer_samples(raw: Path, frame: int) -> Transfer:
    """Reads every stage-2 node of the transfer of `frame` where sel[7] starts to fall, at
    the end of its long select and 100 ns before. A missing trace, an unreadable file or an
    instant outside the run raises."""
    names = [[f"{bus}[{k}]" for k in range(CHANNELS)] for bus in STAGE2_BUSES]
    time, traces = harness.waves(raw, [harness.probe(net) for row in names for net in row])

    def values(instant: float) -> np.ndarray:
        return np.array([[harness.at(time, traces[harness.probe(net)], instant) for net in row] for row in names])

    end = settled_ns(frame)
    return Transfer(values(harness.read_ns(frame, TRANSFER_SLOT)), values(end), values(end - STILL_NS))


def check_presets(start: np.ndarray, expected: np.ndarray) -> None:
    """A hold node that did not start at its preset would not make the full step, and its
    error would read too small."""
    off_mv = np.abs(start - expected) * 1e3
    wrong = [f"h1s[{k}] at {start[k]:.4f} V" for k in np.flatnonzero(off_mv > PRESET_TOLERANCE_MV)]
    if wrong:
        raise BenchError(f"the preset did not take: {', '.join(wrong)}")


def unsettled(transfer: Transfer, name: str) -> list[str]:
    """The stage-2 nodes of a transfer whose settled value still moves by more than
    STILL_MV over the last 100 ns of the long select, with how far."""
    moved_mv = np.abs(transfer.settled - transfer.earlier) * 1e3
    if not np.all(np.isfinite(moved_mv)):
        raise BenchError(f"a stage-2 value of the {name} transfer is not a number")
    return [
        f"{STAGE2_BUSES[bus]}[{k}] of the {name} transfer by {moved_mv[bus, k]:.4f} mV"
        for bus, k in zip(*np.nonzero(moved_mv > STILL_MV))
    ]


# Figures

def tracking_mv(held: np.ndarray, inputs: np.ndarray) -> np.ndarray:
    """Hold node less input, mV, signed: a rising step that has not settled reads negative."""
    if held.shape != inputs.shape or held.size == 0:
        raise BenchError(f"{held.shape} held values against {inputs.shape} inputs")
    return (held - inputs) * 1e3


def settling_mv(transfers: list[Transfer], pattern: str = "alternating") -> tuple[np.ndarray, list[str]]:
    """Each stage-2 node less its settled value, mV, signed, as [transfer, bus, channel]: a
    rise that has not settled reads negative. Beside it, the nodes whose settled value
    still moves, for which the error is only a lower bound."""
    if len(transfers) != FRAMES:
        raise BenchError(f"{len(transfers)} transfers, not {FRAMES}")
    moving = []
    for transfer, name in zip(transfers, TRANSFER_NAMES):
        shapes = {transfer.read.shape, transfer.settled.shape, transfer.earlier.shape}
        if len(shapes) != 1 or transfer.read.ndim != 2 or transfer.read.size == 0:
            raise BenchError(f"stage-2 values of the {name} transfer of shapes {sorted(shapes)}")
        found = unsettled(transfer, name)
        moving += found if pattern == "alternating" else [f"{node}, every channel {pattern}" for node in found]
    return np.array([(transfer.read - transfer.settled) * 1e3 for transfer in transfers]), moving


def figures(tracking: np.ndarray, settling: np.ndarray, moving: int) -> dict[str, float]:
    """error_mv, the worst magnitude over both stages, channels and directions, the worst
    of each stage, the count of stage-2 nodes whose settled value still moved, and the
    worst of each channel K of each stage, from the stage-1 tracking errors as
    [frame, channel] and the stage-2 settling errors as [transfer, bus, channel]."""
    if tracking.ndim != 2 or tracking.size == 0:
        raise BenchError(f"tracking errors of shape {tracking.shape}, not [frame, channel]")
    if settling.ndim != 3 or settling.size == 0 or settling.shape[2] != tracking.shape[1]:
        raise BenchError(f"settling errors of shape {settling.shape}, not [transfer, bus, channel]")
    if not (np.all(np.isfinite(tracking)) and np.all(np.isfinite(settling))):
        raise BenchError("an error is not a number")

    stage1 = np.abs(tracking).max(axis=0)
    stage2 = np.abs(settling).max(axis=(0, 1))
    found = {
        "error_mv": float(max(stage1.max(), stage2.max())),
        "stage1_error_mv": float(stage1.max()),
        "stage2_error_mv": float(stage2.max()),
        "stage2_unsettled": float(moving),
    }
    found |= {f"stage1_error_mv_ch{k}": float(value) for k, value in enumerate(stage1)}
    return found | {f"stage2_error_mv_ch{k}": float(value) for k, value in enumerate(stage2)}


# Bench

def measure_pattern(place: Setting, pattern: str, simulation: Simulation = SIMULATION):
    """The stage-1 tracking errors, the stage-2 settling errors and the unsettled nodes of
    one stimulus pattern."""
    held = held_presets(place, simulation, pattern)
    first_text = first_transfer_text(place, held, simulation, pattern)
    first, _ = harness.run(first_text, place, run_name(pattern, "acquisition_first_frame"))
    both, _ = harness.run(acquisition_text(place, held, simulation, pattern), place, run_name(pattern, "acquisition"))

    check_presets(samples(first, 1).start, presets(pattern))
    found = samples(both)
    check_presets(found.start, presets(pattern))
    transfers = [transfer_samples(first, 0), transfer_samples(both, 1)]
    settling, moving = settling_mv(transfers, pattern)
    return tracking_mv(found.held, found.inputs), settling, moving


def measure(place: Setting, simulation: Simulation = SIMULATION) -> dict[str, float]:
    found = [measure_pattern(place, pattern, simulation) for pattern in PATTERNS]
    tracking = np.vstack([tracking for tracking, _, _ in found])
    settling = np.concatenate([settling for _, settling, _ in found])
    moving = [node for _, _, nodes in found for node in nodes]

    # An unsettled reference is reported, not refused, so that a row fails with a value
    if moving:
        print(f"acquisition: not settled in the {SETTLING_SELECT_NS:g} ns select: {', '.join(moving)}", file=sys.stderr)
    return figures(tracking, settling, len(moving))


def main(arguments: list[str] | None = None) -> int:
    simulation = harness.simulation_option(
        "python -m benches.array.acquisition",
        "Acquisition error of every hold node of both stages after 1.5 V steps.",
        arguments,
    )
    return harness.main(partial(measure, simulation=simulation))


if __name__ == "__main__":
    sys.exit(main())

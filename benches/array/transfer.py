"""Transfer bench: the hold step, INL, cross-talk and stage-2 settling of every channel
as the decoder receives them (doc/benches.rst, Transfer bench).

A first run takes the operating point with every select high and vin at -400 mV, and
its stage-1 follower outputs preset stage 2 by .ic at that corner (review V7). The
transient then runs five frames: both ends of the span in every channel, the same ends
with channel 7 at the other one, and one interior level in every channel.

The stage-1 hold nodes are preset as well, to their own values at that operating point.
With every select low and only stage 2 held, ngspice found no operating point for the
extracted array and fell back to ramping the sources, which drops the .ic.
"""

from __future__ import annotations

import sys
import time as clock
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from benches.array import harness
from benches.array.harness import CHANNELS, REFERENCE_V, SIMULATION, TRANSFER_SLOT, BenchError, Setting, Simulation
from benches.timing import EDGE_NS

SPAN_MV = 400.0

# Interior levels in mV from mid-span, channel 0 first. Channel 7 takes one near the
# middle, where a bow of its transfer shows most (V7).
INTERIOR_MV = (-350.0, -250.0, -150.0, -50.0, 150.0, 250.0, 350.0, 50.0)

# Each frame with channel 7 at the other end follows a frame whose channels 0 to 6 sit
# where those of its uniform partner's predecessor sit, so that the pair differs only in
# channel 7's sample. The first frame rises the full span from the preset (S1).
FRAMES = 5
HIGH, LOW, HIGH_MIXED, LOW_MIXED, INTERIOR = range(FRAMES)
MIXED_PAIRS = ((LOW, LOW_MIXED), (HIGH, HIGH_MIXED))

# f1s is read 290 ns after sel[7] has fallen, once the transfer's load has left it (V3),
# and 5 ns before vin leaves the frame's last level for the next frame's first
SETTLED_AFTER_NS = 290.0

PRESET_STOP_NS = 10.0
PRESET_TOLERANCE_MV = 1.0

# The initial state, as the decks' titles state it
START = (
    "from the operating point with h1s[k] and h1r[k] held by .ic at their values for -400 mV "
    "with every select high, and outs[k] and outr[k] at the stage-1 follower outputs there"
)
FRAME_TEXT = "frames of +400 mV, -400 mV, both with channel 7 at the other end, and interior levels"

NAME = "transfer"


@dataclass(frozen=True)
class Samples:
    """What the run gives, in volts, as [frame, channel]: the held outs - outr, f1s - f1r
    at the sample's read instant, and for channels 0 to 6 outs at the read instant of
    sel[7] and f1s after the transfer."""

    held: np.ndarray
    read: np.ndarray
    transferred: np.ndarray
    settled: np.ndarray


# Stimulus

def levels_mv() -> np.ndarray:
    """The input of each sample in mV from mid-span, as [frame, channel]."""
    levels = np.empty((FRAMES, CHANNELS))
    levels[HIGH] = SPAN_MV
    levels[LOW] = -SPAN_MV
    levels[HIGH_MIXED] = SPAN_MV
    levels[HIGH_MIXED, TRANSFER_SLOT] = -SPAN_MV
    levels[LOW_MIXED] = -SPAN_MV
    levels[LOW_MIXED, TRANSFER_SLOT] = SPAN_MV
    levels[INTERIOR] = INTERIOR_MV
    return levels


def input_levels() -> list[list[float]]:
    return (REFERENCE_V + levels_mv() / 1e3).tolist()


def settled_ns(frame: int) -> float:
    return harness.read_ns(frame, TRANSFER_SLOT) + EDGE_NS + SETTLED_AFTER_NS


def stop_ns() -> float:
    return settled_ns(FRAMES - 1) + 100.0


def outputs() -> list[str]:
    return [f"{bus}[{k}]" for k in range(CHANNELS) for bus in ("outs", "outr")]


def followers() -> list[str]:
    return [f"{bus}[{k}]" for k in range(CHANNELS) for bus in ("f1s", "f1r")]


def holds() -> list[str]:
    return [f"{bus}[{k}]" for k in range(CHANNELS) for bus in ("h1s", "h1r")]


def preset_nets() -> list[str]:
    """Every hold node of both stages, each of which the transient starts from by .ic."""
    return holds() + outputs()


# Preset

def preset_deck(place: Setting, simulation: Simulation = SIMULATION, level_mv: float = -SPAN_MV) -> str:
    level_v = REFERENCE_V + level_mv / 1e3
    selects = {}
    for k in range(CHANNELS):
        selects[f"sel[{k}]"] = f"{place.vdd:g}"
        selects[f"selb[{k}]"] = "0"
    return harness.deck(
        f"preset at {place.corner}: operating point with every select high and vin at {level_v:g} V",
        place,
        f"{level_v:g}",
        selects,
        PRESET_STOP_NS,
        [harness.probe(net) for net in holds() + followers()],
        simulation=simulation,
    )


def preset_values(time: np.ndarray, traces: dict[str, np.ndarray]) -> dict[str, float]:
    """The .ic of each hold node at the operating point: its own value in stage 1, and in
    stage 2 the output of the follower that drives it."""

    def start(net: str) -> float:
        return harness.at(time, traces[harness.probe(net)], 0.0)

    ics = {net: start(net) for net in holds()}
    for k in range(CHANNELS):
        ics[f"outs[{k}]"] = start(f"f1s[{k}]")
        ics[f"outr[{k}]"] = start(f"f1r[{k}]")
    return ics


def preset(
    place: Setting,
    simulation: Simulation = SIMULATION,
    program: str = "ngspice",
    name: str = NAME,
    level_mv: float = -SPAN_MV,
) -> dict[str, float]:
    """The presets of every hold node for an input at `level_mv` from mid-span, from a run
    in the folder `name`_preset."""
    raw, _ = harness.run(preset_deck(place, simulation, level_mv), place, f"{name}_preset", program=program)
    time, traces = harness.waves(raw, [harness.probe(net) for net in holds() + followers()])
    return preset_values(time, traces)


def check_preset(time: np.ndarray, traces: dict[str, np.ndarray], ics: dict[str, float]) -> None:
    """ngspice only warns of an .ic on a node that the netlist lacks, and drops every .ic
    when it falls back to ramping the sources, so each node is seen to start at its preset."""
    wrong = []
    for net, volts in ics.items():
        start = harness.at(time, traces[harness.probe(net)], 0.0)
        if not abs(start - volts) * 1e3 <= PRESET_TOLERANCE_MV:
            wrong.append(f"{net} at {start:.4f} V, not {volts:.4f} V")
    if wrong:
        raise BenchError(f"the preset did not take: {', '.join(wrong)}")


# Transient

def transfer_deck(place: Setting, ics: dict[str, float], simulation: Simulation = SIMULATION) -> str:
    text = harness.deck(
        f"transfer at {place.corner}: {START}, then {FRAME_TEXT}",
        place,
        harness.input_wave(input_levels()),
        harness.select_waves(place.vdd, FRAMES),
        stop_ns(),
        [harness.probe(net) for net in preset_nets() + followers()],
        ics=ics,
        simulation=simulation,
    )
    return text


# Reading

def sample(time: np.ndarray, traces: dict[str, np.ndarray]) -> Samples:
    """Reads each figure's nodes at its instants. An instant outside the run raises."""

    def node(net: str, instant_ns: float) -> float:
        return harness.at(time, traces[harness.probe(net)], instant_ns)

    held = np.empty((FRAMES, CHANNELS))
    read = np.empty((FRAMES, CHANNELS))
    transferred = np.empty((FRAMES, TRANSFER_SLOT))
    settled = np.empty((FRAMES, TRANSFER_SLOT))
    for frame in range(FRAMES):
        for k in range(CHANNELS):
            held[frame, k] = node(f"outs[{k}]", harness.held_ns(frame)) - node(f"outr[{k}]", harness.held_ns(frame))
            instant = harness.read_ns(frame, k)
            read[frame, k] = node(f"f1s[{k}]", instant) - node(f"f1r[{k}]", instant)
        for k in range(TRANSFER_SLOT):
            transferred[frame, k] = node(f"outs[{k}]", harness.read_ns(frame, TRANSFER_SLOT))
            settled[frame, k] = node(f"f1s[{k}]", settled_ns(frame))
    return Samples(held, read, transferred, settled)


def read_run(raw: Path, ics: dict[str, float]) -> Samples:
    time, traces = harness.waves(raw, [harness.probe(net) for net in preset_nets() + followers()])
    check_preset(time, traces, ics)
    return sample(time, traces)


# Figures

def pedestals_mv(held: np.ndarray, read: np.ndarray) -> np.ndarray:
    """Held outs - outr less f1s - f1r at the read instant, for each sample (R6, V1)."""
    if held.shape != read.shape or held.size == 0:
        raise BenchError(f"{held.shape} held values against {read.shape} read values")
    return (held - read) * 1e3


def chord_mv(levels: np.ndarray, held: np.ndarray, at_mv: np.ndarray) -> np.ndarray:
    """Each channel's line through its own held end points, mV, at the inputs at_mv."""
    if levels.shape != held.shape or levels.shape[0] != FRAMES:
        raise BenchError(f"levels of shape {levels.shape} against held values of shape {held.shape}")
    width = levels[HIGH] - levels[LOW]
    if not np.all(width > 0):
        raise BenchError("a channel's end points are not a rising pair of levels")
    slope = (held[HIGH] - held[LOW]) * 1e3 / width
    return held[LOW] * 1e3 + slope * (at_mv - levels[LOW])


def deviations_mv(levels: np.ndarray, held: np.ndarray) -> np.ndarray:
    """Each channel's held interior value less its line, mV (R2, S3)."""
    return held[INTERIOR] * 1e3 - chord_mv(levels, held, levels[INTERIOR])


def crosstalks_mv(levels: np.ndarray, held: np.ndarray) -> np.ndarray:
    """The held outs - outr of channels 0 to 6 with channel 7 at the other end, less the
    same with channel 7 at theirs, mV, as [end, channel] with the low end first."""
    if levels.shape != held.shape or levels.shape[0] != FRAMES:
        raise BenchError(f"levels of shape {levels.shape} against held values of shape {held.shape}")
    shifts = []
    for uniform, mixed in MIXED_PAIRS:
        if not (
            np.all(levels[mixed, :TRANSFER_SLOT] == levels[uniform, :TRANSFER_SLOT])
            and np.all(levels[uniform] == levels[uniform, 0])
            and levels[mixed, TRANSFER_SLOT] == -levels[uniform, TRANSFER_SLOT] != 0.0
        ):
            raise BenchError(f"frames {uniform} and {mixed} are not a pair that differs in channel 7 alone")
        shifts.append((held[mixed, :TRANSFER_SLOT] - held[uniform, :TRANSFER_SLOT]) * 1e3)
    return np.array(shifts)


def offsets_mv(levels: np.ndarray, held: np.ndarray) -> np.ndarray:
    """Each channel's line at mid-span, where outs - outr should be zero."""
    return chord_mv(levels, held, np.zeros(held.shape[1]))


def settle_mv(transferred: np.ndarray, settled: np.ndarray) -> np.ndarray:
    """outs at the read instant of sel[7] less f1s after the transfer, for each sample of
    channels 0 to 6 (V3)."""
    if transferred.shape != settled.shape or transferred.size == 0:
        raise BenchError(f"{transferred.shape} transferred values against {settled.shape} settled values")
    return (transferred - settled) * 1e3


def finite(values: np.ndarray) -> np.ndarray:
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise BenchError("no values to take the worst of")
    if not np.all(np.isfinite(values)):
        raise BenchError("a value is not a number")
    return values


def worst(values: np.ndarray) -> float:
    """The largest magnitude, as the limits read it."""
    return float(np.abs(finite(values)).max())


def spread(values: np.ndarray) -> float:
    values = finite(values)
    return float(values.max() - values.min())


def figures(levels: np.ndarray, found: Samples) -> dict[str, float]:
    return {
        "pedestal_mv": worst(pedestals_mv(found.held, found.read)),
        "inl_mv": worst(deviations_mv(levels, found.held)),
        "crosstalk_mv": worst(crosstalks_mv(levels, found.held)),
        "transfer_settle_mv": worst(settle_mv(found.transferred, found.settled)),
        "offset_spread_mv": spread(offsets_mv(levels, found.held)),
    }


# Bench

def measure(place: Setting, simulation: Simulation = SIMULATION, program: str = "ngspice") -> Samples:
    started = clock.monotonic()
    ics = preset(place, simulation, program)
    raw, _ = harness.run(transfer_deck(place, ics, simulation), place, NAME, program=program)
    print(
        f"{NAME}: {FRAMES} frames at {place.corner}, {simulation.describe()}, "
        f"in {clock.monotonic() - started:.0f} s",
        file=sys.stderr,
    )
    return read_run(raw, ics)


def bench(place: Setting, simulation: Simulation = SIMULATION) -> dict[str, float]:
    return figures(levels_mv(), measure(place, simulation))


def main(arguments: list[str] | None = None) -> int:
    simulation = harness.simulation_option(
        "python -m benches.array.transfer",
        "Hold step, INL, cross-talk and stage-2 settling of the extracted array.",
        arguments,
    )
    return harness.main(partial(bench, simulation=simulation))


if __name__ == "__main__":
    sys.exit(main())

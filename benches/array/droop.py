"""Droop bench: how far a held value moves over its 16 us hold (doc/benches.rst, Droop bench).

The first run loads one frame at alternate ends of the span, transfers it, and then holds
every select low with vin parked at the low end, so that the even channels hold 0.8 V away
from their input. It gives the leakage part on every hold node of both stages. The second
run loads the low end, transfers it, and then loads the high end on sel[0] to sel[6], so
that every f1s[k] of channels 0 to 6 rises by 0.8 V beside its held outs[k]. It gives the
feedthrough part on outs and outr. A node's figure is its largest excursion over a 16 us
window that starts 100 ns after its switch opens (review V4).
"""

from __future__ import annotations

import re
import sys
import time as clock
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from benches.array import harness, transfer
from benches.array.harness import CHANNELS, REFERENCE_V, SIMULATION, TRANSFER_SLOT, BenchError, Setting, Simulation
from benches.timing import EDGE_NS, SELECT_START_NS

NAME = "droop"

SPAN_MV = transfer.SPAN_MV
HOLD_NS = 16000.0
WINDOW_DELAY_NS = 100.0

# The run goes a little past the last window, so that its end lies inside the run
MARGIN_NS = 20.0

# The initial state, as the decks' titles state it
START = "from every hold node preset by .ic at its value for its channel's level in the first frame"


@dataclass(frozen=True)
class Run:
    """One of the bench's two runs: the input of each slot, in mV from mid-span as
    [frame, slot], the frames in which each channel selects, and the nodes it measures."""

    name: str
    title: str
    levels_mv: tuple[tuple[float, ...], ...]
    selects: tuple[tuple[int, ...], ...]
    nodes: tuple[str, ...]


def stage1_nodes() -> tuple[str, ...]:
    return tuple(f"{bus}[{k}]" for k in range(CHANNELS) for bus in ("h1s", "h1r"))


def stage2_nodes() -> tuple[str, ...]:
    return tuple(f"{bus}[{k}]" for k in range(CHANNELS) for bus in ("outs", "outr"))


def leakage_run() -> Run:
    ends = tuple(SPAN_MV if k % 2 == 0 else -SPAN_MV for k in range(CHANNELS))
    return Run(
        "droop_leakage",
        "one frame at alternate ends, transferred, then every select low with vin parked at -400 mV",
        (ends, (-SPAN_MV,) * CHANNELS, (-SPAN_MV,) * CHANNELS),
        tuple((0,) for _ in range(CHANNELS)),
        stage1_nodes() + stage2_nodes(),
    )


def feedthrough_run() -> Run:
    return Run(
        "droop_feedthrough",
        "one frame at -400 mV, transferred, then +400 mV loaded on sel[0] to sel[6] with sel[7] low",
        ((-SPAN_MV,) * CHANNELS, (SPAN_MV,) * CHANNELS, (SPAN_MV,) * CHANNELS),
        tuple((0, 1) if k < TRANSFER_SLOT else (0,) for k in range(CHANNELS)),
        stage2_nodes(),
    )


# Windows

def opens_ns(node: str) -> float:
    """When the switch of a hold node opens in the first frame: the end of the falling edge
    of its channel's select, or of sel[7] for stage 2."""
    own = channel(node)
    slot = TRANSFER_SLOT if node.startswith(("outs", "outr")) else own
    return harness.read_ns(0, slot) + EDGE_NS


def window_ns(node: str) -> tuple[float, float]:
    start = opens_ns(node) + WINDOW_DELAY_NS
    return start, start + HOLD_NS


def stop_ns(run: Run) -> float:
    return max(window_ns(node)[1] for node in run.nodes) + MARGIN_NS


def channel(node: str) -> int:
    found = re.fullmatch(r"(h1s|h1r|outs|outr)\[(\d+)\]", node)
    if not found or int(found.group(2)) >= CHANNELS:
        raise BenchError(f"{node!r} is not a hold node of the array")
    return int(found.group(2))


# Deck

def channel_presets(run: Run, presets: dict[float, dict[str, float]]) -> dict[str, float]:
    """The .ic of every hold node, each channel taken from the operating point at its own
    level of the first frame. Stage 2 then starts where the frame's transfer leaves it, so
    that no window carries a transfer's own move (doc/benches.rst, Droop bench)."""
    ics = {}
    for k, level in enumerate(run.levels_mv[0]):
        if level not in presets:
            raise BenchError(f"no preset for channel {k} at {level:g} mV")
        ics |= {f"{bus}[{k}]": presets[level][f"{bus}[{k}]"] for bus in ("h1s", "h1r", "outs", "outr")}
    return ics


def deck_text(place: Setting, run: Run, ics: dict[str, float], simulation: Simulation = SIMULATION) -> str:
    levels = [[REFERENCE_V + level / 1e3 for level in frame] for frame in run.levels_mv]
    selects = {}
    for k, frames in enumerate(run.selects):
        rises = [harness.slot_start_ns(frame, k) + SELECT_START_NS for frame in frames]
        selects[f"sel[{k}]"], selects[f"selb[{k}]"] = harness.select_pair(place.vdd, rises)
    return harness.deck(
        f"droop at {place.corner}, {run.name}: {START}, then {run.title}",
        place,
        harness.input_wave(levels),
        selects,
        stop_ns(run),
        [harness.probe(net) for net in transfer.preset_nets()],
        ics=ics,
        simulation=simulation,
    )


# Reading

def excursion_mv(time: np.ndarray, trace: np.ndarray, start_ns: float, stop_ns: float) -> float:
    """The largest abs(V(t) - V(start)) over the window, mV. Both ends are interpolated,
    and a window outside the run raises."""
    if not stop_ns > start_ns:
        raise BenchError(f"an empty window, {start_ns:g} to {stop_ns:g} ns")
    begin = harness.at(time, trace, start_ns)
    end = harness.at(time, trace, stop_ns)
    inside = (time > start_ns * 1e-9) & (time < stop_ns * 1e-9)
    values = np.concatenate([trace[inside], [end]])
    if not (np.isfinite(begin) and np.all(np.isfinite(values))):
        raise BenchError("the trace is not all finite numbers")
    return float(np.abs(values - begin).max() * 1e3)


def excursions(time: np.ndarray, traces: dict[str, np.ndarray], nodes: tuple[str, ...]) -> dict[str, float]:
    return {node: excursion_mv(time, traces[harness.probe(node)], *window_ns(node)) for node in nodes}


def read_run(raw: Path, run: Run, ics: dict[str, float]) -> dict[str, float]:
    time, traces = harness.waves(raw, [harness.probe(net) for net in transfer.preset_nets()])
    transfer.check_preset(time, traces, ics)
    return excursions(time, traces, run.nodes)


# Figures

def worst(found: dict[str, float]) -> tuple[str, float]:
    """The node that moved most, and by how much."""
    if not found:
        raise BenchError("no node was measured")
    values = np.array(list(found.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise BenchError("an excursion is not a number")
    node = list(found)[int(np.argmax(values))]
    return node, found[node]


def figures(leakage: dict[str, float], feedthrough: dict[str, float]) -> dict[str, float]:
    """droop_mv, the worse of the two runs, with each run's worst and its channel."""
    leakage_node, leakage_mv = worst(leakage)
    feedthrough_node, feedthrough_mv = worst(feedthrough)
    return {
        "droop_mv": max(leakage_mv, feedthrough_mv),
        "leakage_mv": leakage_mv,
        "leakage_channel": channel(leakage_node),
        "feedthrough_mv": feedthrough_mv,
        "feedthrough_channel": channel(feedthrough_node),
    }


def where(leakage: dict[str, float], feedthrough: dict[str, float]) -> str:
    leakage_node, leakage_mv = worst(leakage)
    feedthrough_node, feedthrough_mv = worst(feedthrough)
    return f"leakage worst on {leakage_node}, {leakage_mv:.4f} mV; feedthrough worst on {feedthrough_node}, {feedthrough_mv:.4f} mV"


# Bench

def measure(place: Setting, simulation: Simulation = SIMULATION) -> tuple[dict[str, float], dict[str, float]]:
    started = clock.monotonic()
    presets = {
        level: transfer.preset(place, simulation, name=f"{NAME}_{label}", level_mv=level)
        for label, level in (("low", -SPAN_MV), ("high", SPAN_MV))
    }
    found = []
    for run in (leakage_run(), feedthrough_run()):
        ics = channel_presets(run, presets)
        raw, _ = harness.run(deck_text(place, run, ics, simulation), place, run.name)
        found.append(read_run(raw, run, ics))
    print(f"{NAME}: two runs at {place.corner}, {simulation.describe()}, in {clock.monotonic() - started:.0f} s", file=sys.stderr)
    return found[0], found[1]


def bench(place: Setting, simulation: Simulation = SIMULATION) -> dict[str, float]:
    leakage, feedthrough = measure(place, simulation)
    print(f"{NAME}: {where(leakage, feedthrough)}", file=sys.stderr)
    return figures(leakage, feedthrough)


def main(arguments: list[str] | None = None) -> int:
    simulation = harness.simulation_option(
        "python -m benches.array.droop",
        "Largest excursion of every held node over its 16 us hold, on the extracted array.",
        arguments,
    )
    return harness.main(partial(bench, simulation=simulation))


if __name__ == "__main__":
    sys.exit(main())

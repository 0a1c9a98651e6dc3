"""Acquisition bench: how far each stage-1 signal hold node is from the input at the end of
its select, after a 1.5 V step.

Each h1s[k] starts at one end of the span, preset by .ic. In the first frame vin takes the
other end during slot k, and in the second frame the first end again, so that every channel
makes one rising and one falling step of the whole 1.5 V during its own 400 ns select. The
error is read where the select starts to fall (finding R3).
"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from benches.array import harness
from benches.array.harness import CHANNELS, REFERENCE_V, SIMULATION, BenchError, Setting, Simulation

LOW_V = 0.9
HIGH_V = 2.4
FRAMES = 2

# How close a preset hold node must start to its .ic
PRESET_TOLERANCE_MV = 1.0

# The first run only needs its operating point
PRESET_RUN_NS = 10.0


@dataclass(frozen=True)
class Samples:
    """The hold nodes at the start of the run, and each sample's hold node and input at
    its read instant, as [frame, channel], in volts."""

    start: np.ndarray
    held: np.ndarray
    inputs: np.ndarray


# Stimulus

def presets() -> np.ndarray:
    """The starting level of h1s[k]: the top of the span on even channels, the bottom on odd ones."""
    return np.where(np.arange(CHANNELS) % 2 == 0, HIGH_V, LOW_V)


def levels() -> np.ndarray:
    """vin in slot k of each frame, as [frame, channel]: away from the preset in the first
    frame and back in the second. Neighbouring slots take opposite ends, so vin also steps
    at the start of almost every slot, and a hold node that tracks outside its own select
    still has to follow a 1.5 V step within it."""
    start = presets()
    return np.array([LOW_V + HIGH_V - start, start])


def rising() -> np.ndarray:
    """Whether each sample's step rises, as [frame, channel]."""
    targets = levels()
    return targets > np.vstack([presets(), targets[:-1]])


def stage1_presets() -> dict[str, float]:
    ics = {f"h1s[{k}]": float(level) for k, level in enumerate(presets())}
    return ics | {f"h1r[{k}]": REFERENCE_V for k in range(CHANNELS)}


def stop_ns() -> float:
    """The run ends once the last select has fallen."""
    return harness.read_ns(FRAMES - 1, CHANNELS - 1) + harness.EDGE_NS


def deck_text(place: Setting, title: str, stop: float, saves: list[str], ics: dict[str, float], simulation: Simulation) -> str:
    return harness.deck(
        title,
        place,
        harness.input_wave(levels().tolist()),
        harness.select_waves(place.vdd, FRAMES),
        stop,
        [harness.probe(net) for net in saves],
        ics=ics,
        simulation=simulation,
    )


# Runs

def held_presets(place: Setting, simulation: Simulation = SIMULATION) -> dict[str, float]:
    """Stage 2 starts where a transfer of the presets would have left it, at each follower's
    output at the operating point. Channel 7 samples while stage 2 transfers, so its
    follower then carries stage 2 across the span in its own selects, as in use.

    Left floating, the stage-2 nodes keep the operating point from converging, and the
    transient op that ngspice falls back on drops every .ic, so this run holds them at
    mid-span."""
    mid_span = {f"{bus}[{k}]": REFERENCE_V for bus in ("outs", "outr") for k in range(CHANNELS)}
    followers = [f"{bus}[{k}]" for bus in ("f1s", "f1r") for k in range(CHANNELS)]
    hold_nodes = [f"h1s[{k}]" for k in range(CHANNELS)]
    text = deck_text(
        place,
        "Acquisition, the follower outputs at the presets",
        PRESET_RUN_NS,
        hold_nodes + followers,
        stage1_presets() | mid_span,
        simulation,
    )
    raw, _ = harness.run(text, place, "acquisition_preset")

    time, traces = harness.waves(raw, [harness.probe(net) for net in hold_nodes + followers])

    def start(net: str) -> float:
        return harness.at(time, traces[harness.probe(net)], 0.0)

    check_presets(np.array([start(net) for net in hold_nodes]), presets())
    pairs = (("outs", "f1s"), ("outr", "f1r"))
    return {f"{held}[{k}]": start(f"{follower}[{k}]") for held, follower in pairs for k in range(CHANNELS)}


def acquisition_text(place: Setting, held: dict[str, float], simulation: Simulation = SIMULATION) -> str:
    return deck_text(
        place,
        "Acquisition: 1.5 V steps onto every stage-1 hold node, rising and falling",
        stop_ns(),
        ["vin"] + [f"h1s[{k}]" for k in range(CHANNELS)],
        stage1_presets() | held,
        simulation,
    )


# Reading

def samples(raw: Path) -> Samples:
    """Reads every hold node and the input at each read instant. A missing trace, an
    unreadable file or a read instant outside the run raises."""
    probes = [harness.probe(f"h1s[{k}]") for k in range(CHANNELS)]
    time, traces = harness.waves(raw, [harness.probe("vin")] + probes)
    vin = traces[harness.probe("vin")]

    start = np.array([harness.at(time, traces[probe], 0.0) for probe in probes])
    held = np.empty((FRAMES, CHANNELS))
    inputs = np.empty((FRAMES, CHANNELS))
    for frame in range(FRAMES):
        for k, probe in enumerate(probes):
            instant = harness.read_ns(frame, k)
            held[frame, k] = harness.at(time, traces[probe], instant)
            inputs[frame, k] = harness.at(time, vin, instant)
    return Samples(start, held, inputs)


def check_presets(start: np.ndarray, expected: np.ndarray) -> None:
    """A hold node that did not start at its preset would not make the full step, and its
    error would read too small."""
    off_mv = np.abs(start - expected) * 1e3
    wrong = [f"h1s[{k}] at {start[k]:.4f} V" for k in np.flatnonzero(off_mv > PRESET_TOLERANCE_MV)]
    if wrong:
        raise BenchError(f"the preset did not take: {', '.join(wrong)}")


# Figures

def tracking_mv(held: np.ndarray, inputs: np.ndarray) -> np.ndarray:
    """Hold node less input, mV, signed: a rising step that has not settled reads negative."""
    if held.shape != inputs.shape or held.size == 0:
        raise BenchError(f"{held.shape} held values against {inputs.shape} inputs")
    return (held - inputs) * 1e3


def figures(tracking: np.ndarray) -> dict[str, float]:
    """error_mv, the worst magnitude over channels and directions, and error_mv_chK, the
    worst of channel K, from the tracking errors as [frame, channel]."""
    if tracking.ndim != 2 or tracking.size == 0:
        raise BenchError(f"tracking errors of shape {tracking.shape}, not [frame, channel]")
    if not np.all(np.isfinite(tracking)):
        raise BenchError("a tracking error is not a number")
    worst = np.abs(tracking).max(axis=0)
    found = {"error_mv": float(worst.max())}
    return found | {f"error_mv_ch{k}": float(value) for k, value in enumerate(worst)}


# Bench

def measure(place: Setting, simulation: Simulation = SIMULATION) -> dict[str, float]:
    held = held_presets(place, simulation)
    raw, _ = harness.run(acquisition_text(place, held, simulation), place, "acquisition")
    found = samples(raw)
    check_presets(found.start, presets())
    return figures(tracking_mv(found.held, found.inputs))


def main(arguments: list[str] | None = None) -> int:
    simulation = harness.simulation_option(
        "python -m benches.array.acquisition",
        "Tracking error of every stage-1 hold node after 1.5 V steps.",
        arguments,
    )
    return harness.main(partial(measure, simulation=simulation))


if __name__ == "__main__":
    sys.exit(main())

"""Start-up of the array from discharged hold nodes (finding D4 of doc/design_review.rst).

Every hold node starts at 0 V and every channel samples mid-span, the level of vref, in
every frame. The figure `frames` is the frame, counted from 1, from which every output
stays within 1 mV of its value in the last frame simulated. Review D4 asks for it at tt
and ss_cold only, so at the other corners the bench prints no figure and says why.
"""

from __future__ import annotations

import os
import sys
import time
from functools import partial
from pathlib import Path

import numpy as np

from benches.array.harness import (
    CHANNELS,
    REFERENCE_V,
    SIMULATION,
    BenchError,
    Setting,
    Simulation,
    at,
    deck,
    held_ns,
    input_wave,
    main as run_bench,
    probe,
    run,
    select_waves,
    simulation_option,
    waves,
)
from benches.timing import FRAME_NS

CORNERS = ("tt", "ss_cold")
ERROR_MV = 1.0
STILL_MV = 0.05
DISCHARGED_MV = 1.0

# Two frames past the row's limit of 8, so that a start-up at the limit is still seen
# to stay put
FRAMES = 10

NAME = "startup"


def outputs(channels: int = CHANNELS) -> list[str]:
    return [f"{bus}[{k}]" for k in range(channels) for bus in ("outs", "outr")]


def hold_nodes(channels: int = CHANNELS) -> list[str]:
    return [f"{bus}[{k}]" for k in range(channels) for bus in ("h1s", "h1r", "outs", "outr")]


def served(corner: str) -> bool:
    return corner in CORNERS


# Settling

def frames_within(held: np.ndarray, error_mv: float = ERROR_MV) -> np.ndarray:
    """The frame, counted from 1, from which each output stays within `error_mv` of its
    last value. `held` has a row for each output and a column for each frame, in volts."""
    outside = np.abs(held - held[:, -1:]) * 1e3 > error_mv
    last_outside = held.shape[1] - 1 - np.argmax(outside[:, ::-1], axis=1)
    return np.where(outside.any(axis=1), last_outside + 2, 1)


def last_moves_mv(held: np.ndarray) -> np.ndarray:
    """How far each output moved from the second-last frame to the last, mV."""
    return np.abs(held[:, -1] - held[:, -2]) * 1e3


def settled_frames(names: list[str], held: np.ndarray, error_mv: float = ERROR_MV, still_mv: float = STILL_MV) -> int:
    """The frames until every output stays within `error_mv` of its settled value. An
    output that still moves by more than `still_mv` in the last frame has not settled
    within the run, which is an error and not a count."""
    if held.ndim != 2 or held.shape[0] != len(names) or held.shape[0] == 0 or held.shape[1] < 2:
        raise BenchError(f"held values of shape {held.shape} are not two or more frames of {len(names)} outputs")
    if not np.all(np.isfinite(held)):
        raise BenchError("the held values are not all finite numbers")

    moves = last_moves_mv(held)
    moving = [f"{name} by {move:.3g} mV" for name, move in zip(names, moves) if move > still_mv]
    if moving:
        raise BenchError(
            f"{', '.join(moving)} in the last frame, more than {still_mv:g} mV, "
            f"so {held.shape[1]} frames are too few to settle"
        )

    return int(frames_within(held, error_mv).max())


def check_discharged(names: list[str], start: np.ndarray, limit_mv: float = DISCHARGED_MV) -> None:
    """Raises unless every hold node starts at 0 V. ngspice only warns of an .ic on a
    node that the netlist lacks, and starts that node from the operating point."""
    charged = [f"{name} at {volts * 1e3:.3g} mV" for name, volts in zip(names, start) if not abs(volts) * 1e3 <= limit_mv]
    if charged:
        raise BenchError(f"{', '.join(charged)} at the start, not discharged")


# Deck and reading

def startup_deck(place: Setting, frames: int = FRAMES, simulation: Simulation = SIMULATION) -> str:
    levels = [[REFERENCE_V] * CHANNELS for _ in range(frames)]
    return deck(
        f"start-up of sampler_array from discharged hold nodes, {frames} frames at mid-span, {place.corner}",
        place,
        vin=input_wave(levels),
        selects=select_waves(place.vdd, frames),
        stop_ns=frames * FRAME_NS,
        saves=[probe(name) for name in hold_nodes()],
        ics={node: 0.0 for node in hold_nodes()},
        simulation=simulation,
    )


def held_values(raw: Path, frames: int) -> tuple[list[str], np.ndarray]:
    """Every output at the held read instant of each frame, one row an output, once every
    hold node is seen to start discharged."""
    nodes = hold_nodes()
    time_s, traces = waves(raw, [probe(name) for name in nodes])
    check_discharged(nodes, np.array([at(time_s, traces[probe(name)], 0.0) for name in nodes]))

    names = outputs()
    held = np.array([[at(time_s, traces[probe(name)], held_ns(frame)) for frame in range(frames)] for name in names])
    return names, held


def bench(place: Setting, frames: int = FRAMES, simulation: Simulation = SIMULATION) -> dict[str, float]:
    if not served(place.corner):
        raise BenchError(f"the start-up is simulated at {' and '.join(CORNERS)}, not at {place.corner}")

    started = time.monotonic()
    raw, _ = run(startup_deck(place, frames, simulation), place, NAME)
    print(
        f"{NAME}: {frames} frames at {place.corner}, {simulation.describe()}, "
        f"in {time.monotonic() - started:.0f} s",
        file=sys.stderr,
    )

    names, held = held_values(raw, frames)
    count = settled_frames(names, held)
    return {"frames": count, "last_move_mv": float(last_moves_mv(held).max())}


def main(arguments: list[str] | None = None) -> int:
    simulation = simulation_option(
        "python -m benches.array.startup",
        "Frames to settle from discharged hold nodes on the extracted array.",
        arguments,
    )

    corner = os.environ.get("SIGNOFF_CORNER")
    if corner and not served(corner):
        print(
            f"{NAME}: no figure at {corner}; review D4 asks for the start-up at {' and '.join(CORNERS)} only",
            file=sys.stderr,
        )
        return 0
    return run_bench(partial(bench, simulation=simulation))


if __name__ == "__main__":
    sys.exit(main())

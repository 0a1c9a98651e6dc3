"""Supply bench: the mean current drawn from vdd over one frame of the transfer stimulus,
from the transfer bench's initial state. It includes the reference current that the
bias tap passes to ibias.
"""

from __future__ import annotations

import sys
import time as clock
from functools import partial
from pathlib import Path

import numpy as np

from benches.array import harness, transfer
from benches.array.harness import SIMULATION, BenchError, Setting, Simulation
from benches.timing import FRAME_NS

NAME = "supply"

# The run goes a little past the frame, so that its last point lies beyond the window
STOP_NS = FRAME_NS + 20.0

# ngspice gives the current into the source's positive terminal, which is minus the
# current the array draws
SUPPLY = "i(vdd)"


def supply_deck(place: Setting, ics: dict[str, float], simulation: Simulation = SIMULATION) -> str:
    return harness.deck(
        f"supply at {place.corner}: the first frame of the transfer stimulus, {transfer.START}",
        place,
        harness.input_wave(transfer.input_levels()[:1]),
        harness.select_waves(place.vdd, 1),
        STOP_NS,
        [SUPPLY] + [harness.probe(net) for net in transfer.preset_nets()],
        ics=ics,
        simulation=simulation,
    )


def mean(time: np.ndarray, trace: np.ndarray, start_ns: float, stop_ns: float) -> float:
    """The mean of a trace from start_ns to stop_ns, by the trapezoidal rule over the run's
    own points. A window outside the run raises."""
    if not stop_ns > start_ns:
        raise BenchError(f"an empty window, {start_ns:g} to {stop_ns:g} ns")
    ends = [harness.at(time, trace, start_ns), harness.at(time, trace, stop_ns)]
    inside = (time > start_ns * 1e-9) & (time < stop_ns * 1e-9)
    points = np.concatenate([[start_ns * 1e-9], time[inside], [stop_ns * 1e-9]])
    values = np.concatenate([[ends[0]], trace[inside], [ends[1]]])
    if not np.all(np.isfinite(values)):
        raise BenchError("the trace is not all finite numbers")
    return float(np.trapezoid(values, points) / (points[-1] - points[0]))


def drawn_ua(time: np.ndarray, into_vdd: np.ndarray) -> float:
    """The mean current drawn from vdd over the frame, uA."""
    return -mean(time, into_vdd, 0.0, FRAME_NS) * 1e6


def read_run(raw: Path, ics: dict[str, float]) -> float:
    time, traces = harness.waves(raw, [SUPPLY] + [harness.probe(net) for net in transfer.preset_nets()])
    transfer.check_preset(time, traces, ics)
    return drawn_ua(time, traces[SUPPLY])


def bench(place: Setting, simulation: Simulation = SIMULATION) -> dict[str, float]:
    started = clock.monotonic()
    ics = transfer.preset(place, simulation, name=NAME)
    raw, _ = harness.run(supply_deck(place, ics, simulation), place, NAME)
    print(f"{NAME}: one frame at {place.corner} in {clock.monotonic() - started:.0f} s", file=sys.stderr)

    return {"current_ua": read_run(raw, ics)}


def main(arguments: list[str] | None = None) -> int:
    simulation = harness.simulation_option(
        "python -m benches.array.supply",
        "Supply current of the extracted array.",
        arguments,
    )
    return harness.main(partial(bench, simulation=simulation))


if __name__ == "__main__":
    sys.exit(main())

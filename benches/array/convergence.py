"""Convergence study of the array benches' simulator settings (doc/benches.rst).

Every array bench runs on the extracted array at the chosen settings and again with one
of them tightened: reltol and vntol ten times smaller, the other integration method, and
half the maximum step. The settings hold when no figure moves by more than 0.02 mV, 2 %
of a current or 0.1 frame. A run at ngspice's defaults with the old step is kept beside
them for the timing and for what the old settings missed. The models and the netlist of
each corner come from a `signoff sim` run, whose folder is the argument.
"""

from __future__ import annotations

import argparse
import json
import re
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from benches.array import acquisition, droop, startup, supply, transfer
from benches.array.harness import DEFAULTS, SIMULATION, BenchError, Setting, Simulation
from benches.spice import ROOT, SpiceError, read_corners

COMMAND = "python -m benches.array.convergence"
RECORD = ROOT / "data" / "convergence.toml"
TABLE = ROOT / "doc" / "convergence_table.rst"
RUNS = ROOT / "build" / "convergence"

# The corners of the study. The start-up bench runs only at its own two.
CORNERS = ("tt", "ff_hot")
STARTUP_CORNERS = startup.CORNERS

# How far a figure may move when one setting is tightened
MOVE_MV = 0.02
MOVE_SHARE = 0.02
MOVE_FRAMES = 0.1

BENCHES = {
    "acquisition": acquisition.measure,
    "transfer": transfer.bench,
    "supply": supply.bench,
    "startup": startup.bench,
    "droop": droop.bench,
}


class StudyError(Exception):
    pass


def points(chosen: Simulation = SIMULATION) -> dict[str, Simulation]:
    """The chosen settings, each tightening of one of them, and the old settings."""
    other = "trap" if chosen.method == "gear" else "gear"
    return {
        "chosen": chosen,
        "reltol": replace(chosen, reltol=tenth(chosen.reltol)),
        "vntol": replace(chosen, vntol=tenth(chosen.vntol)),
        "method": replace(chosen, method=other),
        "step": replace(chosen, max_step_ns=chosen.max_step_ns / 2),
        "before": DEFAULTS,
    }


def tenth(value: float) -> float:
    """A tenth of a tolerance, as ngspice would read it from the deck."""
    return float(f"{value / 10:.6g}")


def corners_of(bench: str) -> tuple[str, ...]:
    return STARTUP_CORNERS if bench == "startup" else CORNERS


# Judging

def allowed(figure: str, value: float) -> float | None:
    """How far a figure may move, or None for a figure that is a position, not a measure."""
    if figure.endswith("_channel"):
        return None
    if re.search(r"_mv(_ch\d+)?$", figure):
        return MOVE_MV
    if figure.endswith("_ua"):
        return MOVE_SHARE * abs(value)
    if figure == "frames":
        return MOVE_FRAMES

    # A count of unsettled nodes must not change at all
    if figure.endswith("_unsettled"):
        return 0.0
    raise StudyError(f"no tolerance is set for the figure {figure}")


@dataclass(frozen=True)
class Move:
    bench: str
    corner: str
    point: str
    figure: str
    chosen: float
    tightened: float
    allowed: float

    @property
    def size(self) -> float:
        return abs(self.tightened - self.chosen)

    @property
    def held(self) -> bool:
        return self.size <= self.allowed


def moves(found: dict[tuple[str, str, str], dict[str, float]]) -> list[Move]:
    """Every figure of every tightened run against the chosen run of its bench and corner.
    A run or a figure that is missing raises."""
    result = []
    for (bench, corner, point), figures in sorted(found.items()):
        if point in ("chosen", "before"):
            continue
        chosen = found.get((bench, corner, "chosen"))
        if chosen is None:
            raise StudyError(f"{bench} at {corner} has no run at the chosen settings")
        if set(figures) != set(chosen):
            raise StudyError(f"{bench} at {corner}, {point}: figures {sorted(figures)} against {sorted(chosen)}")
        for figure, value in figures.items():
            if not (np.isfinite(value) and np.isfinite(chosen[figure])):
                raise StudyError(f"{bench} at {corner}, {point}: {figure} is not a number")
            limit = allowed(figure, chosen[figure])
            if limit is not None:
                result.append(Move(bench, corner, point, figure, chosen[figure], value, limit))
    if not result:
        raise StudyError("no tightened run to judge")
    return result


def largest(found: list[Move]) -> Move:
    """The move that uses most of what it is allowed."""
    if not found:
        raise StudyError("no move to judge")
    def share(move: Move) -> float:
        if move.allowed > 0:
            return move.size / move.allowed
        return np.inf if move.size > 0 else 0.0

    return max(found, key=share)


# Runs

def place(headers: Path, corner: str, point: str, bench: str) -> Setting:
    # The decks run in their own folders and include these files, so a relative folder
    # such as the one `make convergence` names is made absolute first.
    source = (headers / corner).resolve()
    for name in ("header.spice", "cells.spice"):
        if not (source / name).is_file():
            raise StudyError(f"{source / name} is missing; `signoff sim` at {corner} writes it")
    try:
        vdd = read_corners()[corner].vdd
    except (SpiceError, KeyError) as error:
        raise StudyError(f"no supply for the corner {corner}: {error}") from error
    return Setting(source / "header.spice", source / "cells.spice", RUNS / point / corner / bench, corner, vdd)


@dataclass(frozen=True)
class Timing:
    """A run's wall time, and how many runs went at once while it ran, its own included."""

    seconds: float
    at_once: int


def run_one(job: tuple[str, str, str, Simulation, Path, bool, int]) -> tuple[tuple[str, str, str], dict[str, float] | str, Timing]:
    """Runs one bench at one corner and point, and keeps its figures beside its runs.
    With `reuse`, figures that an earlier study kept there are read instead."""
    bench, corner, point, simulation, headers, reuse, workers = job
    started = clock.monotonic()
    try:
        where = place(headers, corner, point, bench)
        kept = where.folder / "figures.json"
        if reuse and kept.is_file():
            figures, timing = read_kept(kept, simulation)
            return (bench, corner, point), figures, timing
        figures = {name: float(value) for name, value in BENCHES[bench](where, simulation=simulation).items()}
        timing = Timing(clock.monotonic() - started, workers)
        kept.write_text(
            json.dumps(
                {"simulation": simulation.describe(), "seconds": timing.seconds, "at_once": workers, "figures": figures}
            )
        )
    except (BenchError, StudyError) as error:
        return (bench, corner, point), str(error), Timing(clock.monotonic() - started, workers)
    return (bench, corner, point), figures, timing


def read_kept(path: Path, simulation: Simulation) -> tuple[dict[str, float], Timing]:
    """Figures and timing that an earlier study kept, which must have been run at the same
    settings."""
    try:
        kept = json.loads(path.read_text())
        if kept["simulation"] != simulation.describe():
            raise StudyError(f"{path} was run at {kept['simulation']}, not {simulation.describe()}")
        figures = {name: float(value) for name, value in kept["figures"].items()}
        return figures, Timing(float(kept["seconds"]), int(kept["at_once"]))
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from error


def study(headers: Path, workers: int, reuse: bool = False) -> tuple[dict, dict]:
    jobs = [
        (bench, corner, point, simulation, headers, reuse, workers)
        for point, simulation in points().items()
        for bench in BENCHES
        for corner in corners_of(bench)
    ]
    found, seconds, failed = {}, {}, []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for key, outcome, timing in pool.map(run_one, jobs):
            seconds[key] = timing
            if isinstance(outcome, str):
                failed.append(f"{' '.join(key)}: {outcome}")
            else:
                found[key] = outcome
            print(f"{' '.join(key)}: {'failed' if isinstance(outcome, str) else 'done'} in {timing.seconds:.0f} s", file=sys.stderr)
    if failed:
        raise StudyError("runs failed: " + "; ".join(failed))
    return found, seconds


# Record

def record_text(found: dict, seconds: dict, judged: list[Move]) -> str:
    worst = largest(judged)
    converged = all(move.held for move in judged)
    lines = [
        f"# Generated by `{COMMAND}` (make convergence). Do not edit.",
        "# Every array bench on the extracted array at the chosen settings, and with one of",
        "# them tightened. A figure holds when it moves by at most 0.02 mV, 2 % of a current",
        "# or 0.1 frame. `before` is ngspice's defaults with the old 1.9 ns step. seconds is",
        "# the run's wall time, and at_once the number of runs that went at once, one",
        "# ngspice thread each.",
        "",
        f'command = "{COMMAND}"',
        f"converged = {'true' if converged else 'false'}",
        "",
    ]
    for point, simulation in points().items():
        lines += [
            "[[point]]",
            f'name = "{point}"',
            f"reltol = {simulation.reltol:g}",
            f"vntol = {simulation.vntol:g}",
            f'method = "{simulation.method}"',
            f"max_step_ns = {simulation.max_step_ns:g}",
            "",
        ]
    lines += [
        "[largest]",
        f'bench = "{worst.bench}"',
        f'corner = "{worst.corner}"',
        f'point = "{worst.point}"',
        f'figure = "{worst.figure}"',
        f"move = {worst.size:.6g}",
        f"allowed = {worst.allowed:.6g}",
        "",
    ]
    for (bench, corner, point), figures in sorted(found.items()):
        lines += [
            "[[run]]",
            f'bench = "{bench}"',
            f'corner = "{corner}"',
            f'point = "{point}"',
            f"seconds = {seconds[(bench, corner, point)].seconds:.0f}",
            f"at_once = {seconds[(bench, corner, point)].at_once}",
        ]
        lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
        lines.append("")
    return "\n".join(lines)


# The figures that the document's table shows: those the rows read, and the droop's parts
SHOWN = (
    ("acquisition", "error_mv"),
    ("transfer", "pedestal_mv"),
    ("transfer", "inl_mv"),
    ("transfer", "crosstalk_mv"),
    ("transfer", "transfer_settle_mv"),
    ("transfer", "offset_spread_mv"),
    ("supply", "current_ua"),
    ("startup", "frames"),
    ("droop", "droop_mv"),
    ("droop", "leakage_mv"),
    ("droop", "feedthrough_mv"),
)

TIGHTENED = ("reltol", "vntol", "method", "step")


def document_table(found: dict) -> str:
    """The study as a table for doc/benches.rst: each figure at the chosen settings, how far
    each tightening moved it, and its value at the old settings."""
    heads = {name: describe_point(name, simulation) for name, simulation in points().items()}
    lines = [
        f".. Generated by `{COMMAND}` (make convergence). Do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Corner",
        "     - Figure",
        f"     - {heads['chosen']}",
        *(f"     - {heads[point]}" for point in TIGHTENED),
        f"     - {heads['before']}",
    ]
    def value(bench: str, corner: str, point: str, figure: str) -> float:
        try:
            return found[(bench, corner, point)][figure]
        except KeyError:
            raise StudyError(f"{bench} at {corner}, {point}, gave no {figure}") from None

    for bench, figure in SHOWN:
        for corner in corners_of(bench):
            chosen = value(bench, corner, "chosen", figure)
            moved = [value(bench, corner, point, figure) - chosen for point in TIGHTENED]
            lines += [
                f"   * - {bench}",
                f"     - {corner}",
                f"     - ``{figure}``",
                f"     - {chosen:.4f}",
                *(f"     - {move:+.4f}" for move in moved),
                f"     - {value(bench, corner, 'before', figure):.4f}",
            ]
    return "\n".join(lines) + "\n"


def describe_point(name: str, simulation: Simulation) -> str:
    if name == "chosen":
        return "Chosen"
    if name == "before":
        return "Before (reltol 1e-3, trap)"
    changed = {
        "reltol": f"reltol {simulation.reltol:g}",
        "vntol": f"vntol {simulation.vntol:g}",
        "method": simulation.method,
        "step": f"{simulation.max_step_ns:g} ns",
    }
    return changed[name]


def table(found: dict, judged: list[Move]) -> str:
    rows = []
    for move in judged:
        rows.append(
            f"{move.bench:12} {move.corner:8} {move.point:7} {move.figure:22} "
            f"{move.chosen:10.4f} {move.tightened:10.4f} {move.size:8.4f} {'held' if move.held else 'MOVED'}"
        )
    for (bench, corner, point), figures in sorted(found.items()):
        if point == "before":
            rows += [f"{bench:12} {corner:8} before  {name:22} {value:10.4f}" for name, value in figures.items()]
    return "\n".join(rows)


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Convergence study of the array benches' settings.")
    parser.add_argument("headers", type=Path, help="a signoff sim folder with <corner>/header.spice and cells.spice")
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once, one thread each")
    parser.add_argument(
        "--reuse", action="store_true", help="read the figures that an earlier study kept in build/convergence"
    )
    options = parser.parse_args(arguments)
    if options.workers < 1:
        parser.error("--workers must be at least 1")
    try:
        found, seconds = study(options.headers, options.workers, options.reuse)
        judged = moves(found)
        RECORD.write_text(record_text(found, seconds, judged))
        TABLE.write_text(document_table(found))
    except StudyError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    print(table(found, judged))
    worst = largest(judged)
    print(f"largest move: {worst.bench} {worst.figure} at {worst.corner}, {worst.point}, {worst.size:.4g} of {worst.allowed:.4g}")
    if not all(move.held for move in judged):
        print(f"{COMMAND}: the chosen settings {SIMULATION.describe()} have not converged", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Each channel's offset at mid-span, split into its stage-1 and stage-2 parts, from a
transfer bench run, and the transfer bench again on a copy of the extracted array with
chosen couplings tied to vss (Bench definitions, Transfer bench).

The stage-1 part is the line through f1s - f1r at the channel's own read instants, less
the input. The stage-2 part is the rest, held outs - outr less f1s - f1r at those
instants, so it carries the stage-1 hold step of channels 0 to 6 as well.
"""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.array import harness, transfer
from benches.array.harness import CHANNELS, SIMULATION, BenchError, Setting, Simulation
from benches.array.transfer import Samples
from benches.spice import SpiceError, read_corners

COMMAND = "python -m benches.array.offset"

SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
BUS = re.compile(r"^(\w+)\[(\d+)\]$")


# Parts

def parts(levels: np.ndarray, found: Samples) -> dict[str, np.ndarray]:
    """Each channel's offset and its stage-1 and stage-2 parts, mV."""
    return {
        "offset": transfer.offsets_mv(levels, found.held),
        "stage_1": transfer.offsets_mv(levels, found.read - levels / 1e3),
        "stage_2": transfer.offsets_mv(levels, found.held - found.read),
    }


def read_folder(folder: Path) -> Samples:
    """The samples of a transfer bench run from its folder, with its preset run beside it."""
    names = [harness.probe(net) for net in transfer.holds() + transfer.followers()]
    time, traces = harness.waves(folder / f"{transfer.NAME}_preset" / "run.raw", names)
    ics = transfer.preset_values(time, traces)
    return transfer.read_run(folder / transfer.NAME / "run.raw", ics)


def table(split: dict[str, np.ndarray]) -> str:
    lines = ["channel  offset_mv  stage_1_mv  stage_2_mv"]
    for k in range(CHANNELS):
        lines.append(f"{k:7d}  {split['offset'][k]:9.4f}  {split['stage_1'][k]:10.4f}  {split['stage_2'][k]:10.4f}")
    lines.append(f"offset_spread_mv = {transfer.spread(split['offset']):.4f}")
    return "\n".join(lines)


# Ties

@dataclass(frozen=True)
class Tie:
    """Capacitors from the nets of `kept` to those of `cut`: `share` of each moves to vss,
    or of what it has above the like-named net of channel `above`."""

    kept: frozenset[str]
    cut: frozenset[str]
    share: float = 1.0
    above: int | None = None


def parse_tie(text: str) -> Tie:
    """NETS:NETS[:SHARE[:CHANNEL]], each group of nets separated by commas."""
    fields = text.split(":")
    if not 2 <= len(fields) <= 4 or not all(fields[:2]):
        raise BenchError(f"tie {text!r} is not NETS:NETS[:SHARE[:CHANNEL]]")
    try:
        share = float(fields[2]) if len(fields) > 2 else 1.0
        above = int(fields[3]) if len(fields) > 3 else None
    except ValueError:
        raise BenchError(f"tie {text!r} has a share or channel that is not a number") from None
    if not 0.0 < share <= 1.0:
        raise BenchError(f"tie {text!r}: the share must lie above 0 and at most 1")
    if above is not None and not 0 <= above < CHANNELS:
        raise BenchError(f"tie {text!r}: there is no channel {above}")
    return Tie(frozenset(fields[0].split(",")), frozenset(fields[1].split(",")), share, above)


def farads(token: str) -> float:
    found = VALUE.match(token)
    if not found:
        raise BenchError(f"{token!r} is not a capacitance")
    return float(found.group(1)) * SCALES[(found.group(2) or "").lower()]


def capacitors(lines: list[str]) -> dict[int, tuple[str, str, str, float]]:
    """The capacitors of a netlist by line: name, both nets and value. A capacitor line
    that is not NAME NET NET VALUE raises."""
    found = {}
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise BenchError(f"line {number + 1} is not a capacitor of two nets and a value: {line.strip()}")
        found[number] = (fields[0], fields[1], fields[2], farads(fields[3]))
    return found


def like(net: str, channel: int) -> str:
    bus = BUS.match(net)
    if not bus:
        raise BenchError(f"{net} belongs to no channel, so it has no like-named net")
    return f"{bus.group(1)}[{channel}]"


def tie(text: str, ties: list[Tie]) -> tuple[str, list[str]]:
    """The netlist with each tie's capacitors moved to vss, and a line for each capacitor
    moved. A net that the netlist lacks, or a tie that meets no capacitor, raises."""
    lines = text.splitlines(keepends=True)
    found = capacitors(lines)
    nets = {net for _, first, second, _ in found.values() for net in (first, second)}
    between = {frozenset((first, second)): value for _, first, second, value in found.values()}
    for each in ties:
        missing = sorted((each.kept | each.cut) - nets)
        if missing:
            raise BenchError(f"the netlist has no capacitor on {', '.join(missing)}")

    moved = []
    done = set()
    for each in ties:
        met = False
        for number, (name, first, second, value) in found.items():
            if first in each.cut and second in each.kept:
                first, second = second, first
            elif not (first in each.kept and second in each.cut):
                continue
            if number in done:
                raise BenchError(f"{name} is met by two ties")
            met = True
            done.add(number)
            base = 0.0
            if each.above is not None:
                other = like(first, each.above)
                if other not in nets:
                    raise BenchError(f"the netlist has no {other} to compare {first} with")
                base = between.get(frozenset((other, second)), 0.0)
            amount = each.share * max(value - base, 0.0)
            lines[number] = f"{name} {first} {second} {value - amount:.9g}\n{name}_vss {first} vss {amount:.9g}\n"
            moved.append(f"{name} {first} {second}: {amount * 1e18:.2f} of {value * 1e18:.2f} aF to vss")
        if not met:
            raise BenchError(f"no capacitor joins {','.join(sorted(each.kept))} to {','.join(sorted(each.cut))}")
    return "".join(lines), moved


# Runs

def place(source: Path, to: Path) -> Setting:
    """The setting of a run in `to` with the models of a signoff sim corner folder and the
    copy of its netlist that `run` writes there."""
    source = source.resolve()
    for name in ("header.spice", "cells.spice"):
        if not (source / name).is_file():
            raise BenchError(f"{source / name} is missing; `signoff sim` writes it in each corner's folder")
    try:
        vdd = read_corners()[source.name].vdd
    except (SpiceError, KeyError) as error:
        raise BenchError(f"no supply for the corner {source.name}: {error}") from error
    to = to.resolve()
    return Setting(source / "header.spice", to / "cells.spice", to, source.name, vdd)


def run(source: Path, to: Path, ties: list[Tie], simulation: Simulation = SIMULATION) -> dict[str, np.ndarray]:
    where = place(source, to)
    text, moved = tie((source / "cells.spice").read_text(), ties)
    to.mkdir(parents=True, exist_ok=True)
    where.netlist.write_text(text)
    for line in moved:
        print(f"offset: {line}", file=sys.stderr)
    return parts(transfer.levels_mv(), transfer.measure(where, simulation))


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Offsets of the transfer bench, split by stage.")
    commands = parser.add_subparsers(dest="command", required=True)
    read = commands.add_parser("parts", help="split the offsets of a transfer bench run")
    read.add_argument("folder", type=Path, help="the bench's folder, with transfer_preset/ and transfer/")
    again = commands.add_parser("run", help="run the transfer bench on a copy of the netlist with ties")
    again.add_argument("source", type=Path, help="a signoff sim corner folder, with header.spice and cells.spice")
    again.add_argument("--to", type=Path, required=True, help="the folder of the runs and the copy")
    again.add_argument("--tie", action="append", default=[], help="NETS:NETS[:SHARE[:CHANNEL]]")
    again.add_argument("--reltol", type=float, default=SIMULATION.reltol)
    again.add_argument("--max-step-ns", type=float, default=SIMULATION.max_step_ns)
    options = parser.parse_args(arguments)

    try:
        if options.command == "parts":
            split = parts(transfer.levels_mv(), read_folder(options.folder))
        else:
            simulation = Simulation(options.reltol, SIMULATION.vntol, SIMULATION.method, options.max_step_ns)
            split = run(options.source, options.to, [parse_tie(text) for text in options.tie], simulation)
        print(table(split))
    except BenchError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Stimulus, decks and runs of the benches that signoff simulates on the extracted array.

signoff runs each bench as a command once for each corner, with the corner's models in
$SIGNOFF_HEADER and the extracted sampler_array in $SIGNOFF_NETLIST. A bench writes one
plain ngspice deck around them into $SIGNOFF_DIR, runs it there with one thread, reads
the waveforms back with spicelib and prints its figures as `name = number`.
"""

from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from benches.spice import SpiceError, execute
from benches.timing import CHANNELS, EDGE_NS, FRAME_NS, SELECT_NS, SELECT_START_NS, SETTLED_NS, SLOT_NS

TRANSFER_SLOT = CHANNELS - 1
REFERENCE_V = 1.65
LOAD_FF = 20.0
IBIAS_NA = 200.0

TIME_OUT_S = 1800

METHODS = ("gear", "trap")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Simulation:
    """Tolerances, integration method and maximum step of a transient of the array."""

    reltol: float
    vntol: float
    method: str
    max_step_ns: float

    def __post_init__(self):
        for name in ("reltol", "vntol", "max_step_ns"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and np.isfinite(value) and value > 0):
                raise BenchError(f"{name} = {value!r} is not a positive number")
        if self.method not in METHODS:
            raise BenchError(f"method {self.method!r} is none of {', '.join(METHODS)}")

    def options(self) -> str:
        return f".options reltol={self.reltol:g} vntol={self.vntol:g} method={self.method}"

    def tran(self, stop_ns: float) -> str:
        return f"tran 1n {stop_ns:g}n 0 {self.max_step_ns:g}n"

    def describe(self) -> str:
        return f"reltol {self.reltol:g}, vntol {self.vntol:g}, {self.method}, maximum step {self.max_step_ns:g} ns"


# The settings of every array bench, chosen by the convergence study of doc/benches.rst.
# The maximum step lies off the stimulus's 5 ns grid: with 2 ns steps the last point
# before a select's rise fell 2e-19 s short of it, and ngspice stopped with "Timestep too
# small" at four corners.
SIMULATION = Simulation(reltol=1e-5, vntol=1e-6, method="gear", max_step_ns=1.9)

# ngspice's own defaults with the step the benches used before the study, kept so that
# the study can time a run at both
DEFAULTS = Simulation(reltol=1e-3, vntol=1e-6, method="trap", max_step_ns=1.9)

# What ngspice prints when a run stops short, whatever its exit status. When source
# stepping takes over from the operating point, every .ic is dropped, so that counts too.
FAILURES = (
    "Simulation interrupted due to error",
    "no simulations run",
    "Timestep too small",
    "source stepping failed",
)


@dataclass(frozen=True)
class Setting:
    """What signoff gives a bench run: the header, the netlist, the folder and the supply."""

    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float


def setting(environment: dict[str, str] | None = None) -> Setting:
    environment = os.environ if environment is None else environment
    missing = [
        key
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
        if not environment.get(key)
    ]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD = {environment['SIGNOFF_VDD']!r} is not a voltage") from None
    header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return Setting(header, netlist, Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_CORNER"], vdd)


# Timing

def slot_start_ns(frame: int, slot: int) -> float:
    """Start of `slot` in `frame`, both counted from 0."""
    return frame * FRAME_NS + slot * SLOT_NS


def read_ns(frame: int, slot: int) -> float:
    """The read instant of a sample, where the select of `slot` starts to fall."""
    return slot_start_ns(frame, slot) + SELECT_START_NS + SELECT_NS


def held_ns(frame: int) -> float:
    """The read instant of the held stage-2 values, 20 ns after sel[7] has fallen."""
    return read_ns(frame, TRANSFER_SLOT) + EDGE_NS + SETTLED_NS


# Sources

def pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:g}n {v:.6g}" for t, v in points) + ")"


def select_pair(vdd: float, rises_ns: list[float]) -> tuple[str, str]:
    """A select high for 400 ns from each rise, with 5 ns edges, and its complement."""
    high = [(0.0, 0.0)]
    for rise in rises_ns:
        fall = rise + SELECT_NS
        high += [(rise, 0.0), (rise + EDGE_NS, vdd), (fall, vdd), (fall + EDGE_NS, 0.0)]
    return pwl(high), pwl([(t, vdd - v) for t, v in high])


def select_waves(vdd: float, frames: int, channels: int = CHANNELS) -> dict[str, str]:
    """sel[k] high from 300 ns to 700 ns of slot k in every frame, and selb[k] its
    complement."""
    waves = {}
    for k in range(channels):
        rises = [slot_start_ns(frame, k) + SELECT_START_NS for frame in range(frames)]
        waves[f"sel[{k}]"], waves[f"selb[{k}]"] = select_pair(vdd, rises)
    return waves


def input_wave(levels: list[list[float]]) -> str:
    """The serial input: levels[frame][slot] from the start of each slot, with 5 ns edges."""
    points = [(0.0, levels[0][0])]
    previous = levels[0][0]
    for frame, row in enumerate(levels):
        for slot, level in enumerate(row):
            start = slot_start_ns(frame, slot)
            if level != previous:
                points += [(start, previous), (start + EDGE_NS, level)]
                previous = level
    return pwl(points)


def ports(channels: int = CHANNELS) -> list[str]:
    names = ["vdd", "vss", "vin", "vref", "ibias"]
    for bus in ("sel", "selb", "outs", "outr"):
        names += [f"{bus}[{k}]" for k in range(channels)]
    return names


def probe(net: str) -> str:
    """A node of the array: a port is a node of the bench, an inner net is one of xdut."""
    return f"v({net})" if net.split("[")[0] in {"vdd", "vss", "vin", "vref", "ibias", "sel", "selb", "outs", "outr"} else f"v(xdut.{net})"


# Deck and run

def deck(
    title: str,
    place: Setting,
    vin: str,
    selects: dict[str, str],
    stop_ns: float,
    saves: list[str],
    ics: dict[str, float] | None = None,
    control: str = "",
    channels: int = CHANNELS,
    simulation: Simulation = SIMULATION,
) -> str:
    """A deck of the array fed from vdd with its selects, the serial input, vref at
    1.65 V, ibias drawing 200 nA out of the master and 20 fF on every output, run at
    the given settings."""
    lines = [
        f"* {title}",
        f".include {place.header}",
        f".include {place.netlist}",
        "Xdut " + " ".join(ports(channels)) + " sampler_array",
        f"Vdd vdd 0 {place.vdd:g}",
        "Vss vss 0 0",
        f"Vin vin 0 {vin}",
        f"Vref vref 0 {REFERENCE_V:g}",
        f"Iref ibias 0 {IBIAS_NA:g}n",
    ]
    for name, wave in selects.items():
        lines.append(f"V{name.replace('[', '_').replace(']', '')} {name} 0 {wave}")
    for k in range(channels):
        lines += [f"Cs{k} outs[{k}] 0 {LOAD_FF:g}f", f"Cr{k} outr[{k}] 0 {LOAD_FF:g}f"]
    for net, volts in (ics or {}).items():
        lines.append(f".ic {probe(net)}={volts:.9g}")
    lines += [
        simulation.options(),
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        simulation.tran(stop_ns),
        control.strip(),
        "write run.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(line for line in lines if line) + "\n"


def run(text: str, place: Setting, name: str, program: str = "ngspice", time_out_s: float = TIME_OUT_S) -> tuple[Path, str]:
    """Runs a deck in its own folder under the bench's and returns the raw file and the
    output. A failed run, a missing raw file or a time-out raises."""
    folder = place.folder / name
    try:
        finished = execute(text, folder, program, time_out_s)
    except SpiceError as error:
        raise BenchError(str(error)) from error
    raw = folder / "run.raw"
    said = finished.stdout + finished.stderr
    if finished.returncode != 0 or any(text in said for text in FAILURES):
        raise BenchError(f"{name}: ngspice failed with status {finished.returncode}, see {folder}")
    if not raw.is_file():
        raise BenchError(f"{name}: ngspice wrote no run.raw, see {folder}")
    return raw, finished.stdout


def waves(raw: Path, names: list[str]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Time and the named traces of a raw file. A missing trace raises."""
    # spicelib raises many kinds of error on a damaged file, so every one is caught
    try:
        read = RawRead(str(raw))
        found = {name.lower(): name for name in read.get_trace_names()}
        if "time" not in found:
            raise BenchError(f"cannot read {raw}: it holds no transient run")
        missing = [name for name in names if name.lower() not in found]
        if missing:
            raise BenchError(f"{raw} has no trace {', '.join(missing)}")
        time = np.abs(np.asarray(read.get_trace("time").get_wave(), dtype=float))
        traces = {name: np.asarray(read.get_trace(found[name.lower()]).get_wave(), dtype=float) for name in names}
    except BenchError:
        raise
    except Exception as error:
        raise BenchError(f"cannot read {raw}: {error}") from error
    return time, traces


def at(time: np.ndarray, trace: np.ndarray, instant_ns: float) -> float:
    """The trace at an instant, interpolated between the points around it. An instant
    outside the run raises."""
    seconds = instant_ns * 1e-9
    if seconds < time[0] or seconds > time[-1]:
        raise BenchError(f"{instant_ns:g} ns lies outside the run, {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns")
    return float(np.interp(seconds, time, trace))


def report(figures: dict[str, float]) -> None:
    """Prints each figure as signoff reads it. A figure that is not a finite number raises."""
    for name, number in figures.items():
        if not np.isfinite(number):
            raise BenchError(f"{name} is {number}, not a number")
        print(f"{name} = {number:.6g}")


def simulation_option(program: str, description: str, arguments: list[str] | None = None) -> Simulation:
    """The settings that the options ask for, the shared ones by default. signoff passes
    no argument, so only the convergence study and a check from the command line set them."""
    parser = argparse.ArgumentParser(prog=program, description=description)
    parser.add_argument("--reltol", type=float, default=SIMULATION.reltol, help="relative tolerance")
    parser.add_argument("--vntol", type=float, default=SIMULATION.vntol, help="absolute voltage tolerance, V")
    parser.add_argument("--method", choices=METHODS, default=SIMULATION.method, help="integration method")
    parser.add_argument(
        "--max-step-ns", type=float, default=SIMULATION.max_step_ns, help="maximum step of the transient, ns"
    )
    options = parser.parse_args(arguments)
    try:
        return Simulation(options.reltol, options.vntol, options.method, options.max_step_ns)
    except BenchError as error:
        parser.error(str(error))


def main(bench) -> int:
    """Runs `bench(setting)` and prints its figures, or the reason it could not."""
    try:
        report(bench(setting()))
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0

"""Noise bench: the sampled noise of one channel, from ngspice .noise runs in track mode
(doc/benches.rst, Noise bench).

A switch that opens freezes the noise its node carried, so each stage's part is the noise
of its hold node in track mode integrated over frequency. One run tracks channel 0's stage
1 and reads h1s[0] and h1r[0], and another tracks stage 2 with the stage-1 nodes held and
reads outs[0] and outr[0]. The stage-1 parts reach the outputs through the followers'
gain, and the four variances add, since no two of them share a source.
"""

from __future__ import annotations

import argparse
import re
import sys
import time as clock
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from benches.array import harness
from benches.array.harness import CHANNELS, IBIAS_NA, LOAD_FF, REFERENCE_V, TRANSFER_SLOT, BenchError, Setting
from benches.spice import SpiceError, execute, read_figures

NAME = "noise"

# Channels 0 to 6 sample on their own select and hand over on sel[7], so each holds the
# whole kT/C1 of its stage 1 and adds the whole sampled noise of stage 2. Channel 7 opens
# both stages on one edge, and its stage 2 keeps only the part of its stage-1 noise that
# the follower passes at that instant, so it stays below the others. Channel 0 stands
# for channels 0 to 6, which are one schematic.
CHANNEL = 0

# The span's ends and its middle, as the transfer bench uses them
LEVELS_V = (REFERENCE_V - 0.4, REFERENCE_V, REFERENCE_V + 0.4)

# The span integrated, and the wider one that must move the figure by less than 1 %.
# Below 10 kHz the followers' flicker noise changes a held value by the same amount over
# a dozen codewords or more, which acts as an offset of the channel. Above 10 GHz the
# kit's models give the hold nodes a floor that falls more slowly than any pole of the
# circuit.
SPAN_HZ = (10e3, 10e9)
WIDENING = 10.0
POINTS_PER_DECADE = 20
VNTOL = harness.SIMULATION.vntol

# Every held node is tied to the node it last tracked through a noiseless resistor, so
# the operating point puts it where tracking left it. Its pole, 0.5 kHz on 300 fF, lies
# below the span, so the node floats on its capacitor over the whole span. A leakage
# conductance of a few pS would otherwise walk the node by kT/C1 below about 1 Hz.
TIE_OHM = 1e9

TIME_OUT_S = 300


@dataclass(frozen=True)
class Stage:
    """One .noise run: the selects held high, the hold nodes read, each with the source
    it tracks, and the held nodes tied to the nodes they tracked."""

    name: str
    title: str
    channel: int
    high: tuple[int, ...]
    read: tuple[tuple[str, str], tuple[str, str]]
    ties: tuple[tuple[str, str], ...]
    gains: bool


def stage1(k: int = CHANNEL) -> Stage:
    ties = tuple((f"h1s[{j}]", "vin") for j in range(CHANNELS) if j != k)
    ties += tuple((f"h1r[{j}]", "vref") for j in range(CHANNELS) if j != k)
    ties += tuple((f"outs[{j}]", f"f1s[{j}]") for j in range(CHANNELS))
    ties += tuple((f"outr[{j}]", f"f1r[{j}]") for j in range(CHANNELS))
    return Stage(
        "noise_stage1",
        f"sel[{k}] high, stage 2 holding",
        k,
        (k,),
        ((f"h1s[{k}]", "vin"), (f"h1r[{k}]", "vref")),
        ties,
        gains=True,
    )


def stage2(k: int = CHANNEL) -> Stage:
    ties = tuple((f"h1s[{j}]", "vin") for j in range(TRANSFER_SLOT))
    ties += tuple((f"h1r[{j}]", "vref") for j in range(TRANSFER_SLOT))
    return Stage(
        "noise_stage2",
        f"sel[{TRANSFER_SLOT}] high, stage 1 of channels 0 to 6 holding",
        k,
        (TRANSFER_SLOT,),
        ((f"outs[{k}]", "vin"), (f"outr[{k}]", "vref")),
        ties,
        gains=False,
    )


# Netlist

def inner(net: str) -> bool:
    return net.split("[")[0] not in {"vdd", "vss", "vin", "vref", "ibias", "sel", "selb", "outs", "outr"}


def bench_node(net: str) -> str:
    """The bench's node for an inner net that the probe copy brings out as a port."""
    return "probe_" + net.replace("[", "_").replace("]", "") if inner(net) else net


def brought_out(stage: Stage) -> list[str]:
    nets = [net for pair in stage.ties for net in pair if inner(net)]
    return list(dict.fromkeys(nets))


SUBCKT = re.compile(r"^\.subckt\s+sampler_array\b", re.IGNORECASE | re.MULTILINE)


def probe_copy(text: str, nets: list[str]) -> str:
    """The extracted array with `nets` added to the ports of sampler_array. Nothing else
    changes. A net that the subcircuit does not hold raises, since the port would then be
    a new node of its own."""
    found = SUBCKT.search(text)
    if not found:
        raise BenchError("the netlist defines no subcircuit sampler_array")
    lines = text[found.start():].splitlines()
    header = 1
    while header < len(lines) and lines[header].startswith("+"):
        header += 1
    body = []
    for line in lines[header:]:
        if line.strip().lower().startswith(".ends"):
            break
        body.append(line)
    else:
        raise BenchError("the subcircuit sampler_array has no .ends")
    words = {word for line in body if not line.lstrip().startswith("*") for word in line.split()}
    missing = [net for net in nets if net not in words]
    if missing:
        raise BenchError(f"sampler_array has no net {', '.join(missing)}")
    ports = "+ " + " ".join(nets)
    lines.insert(header, ports)
    return text[: found.start()] + "\n".join(lines) + ("\n" if text.endswith("\n") else "")


# Deck

def span(widened: bool) -> tuple[float, float]:
    low, high = SPAN_HZ
    return (low / WIDENING, high * WIDENING) if widened else (low, high)


def control(stage: Stage, points: int) -> list[str]:
    """The analyses: the followers' DC gains where the stage-1 run brings their outputs
    out, then each hold node over the span and over the widened span, each integral
    printed under its own name."""
    lines = []
    if stage.gains:
        for side, bus, source in (("signal", "f1s", "vin"), ("reference", "f1r", "vref")):
            lines += [
                f"tf v({bench_node(f'{bus}[{stage.channel}]')}) {source}",
                f"let {side}_gain = transfer_function",
                f"print {side}_gain",
            ]
    for side, (net, source) in zip(("signal", "reference"), stage.read):
        for widened in (False, True):
            low, high = span(widened)
            name = f"{side}_{'wide' if widened else 'span'}"
            lines += [
                f"noise {harness.probe(net)} {source} dec {points} {low:g} {high:g}",
                f"let {name} = onoise_total",
                f"print {name}",
            ]
    return lines


def noise_deck(
    place: Setting, netlist: Path, stage: Stage, level_v: float, points: int = POINTS_PER_DECADE, vntol: float = VNTOL
) -> str:
    k = stage.channel
    ports = harness.ports() + [bench_node(net) for net in brought_out(stage)]
    lines = [
        f"* noise at {place.corner}: channel {k}, {stage.title}, vin at {level_v:g} V",
        f".include {place.header}",
        f".include {netlist}",
        "Xdut " + " ".join(ports) + " sampler_array",
        f"Vdd vdd 0 {place.vdd:g}",
        "Vss vss 0 0",
        # Each .noise run names an input source, which ngspice refuses without an AC value
        f"Vin vin 0 dc {level_v:g} ac 1",
        f"Vref vref 0 dc {REFERENCE_V:g} ac 1",
        f"Iref ibias 0 {IBIAS_NA:g}n",
    ]
    for j in range(CHANNELS):
        on = j in stage.high
        lines += [
            f"Vsel_{j} sel[{j}] 0 {place.vdd if on else 0:g}",
            f"Vselb_{j} selb[{j}] 0 {0 if on else place.vdd:g}",
        ]
    for j in range(CHANNELS):
        lines += [f"Cs{j} outs[{j}] 0 {LOAD_FF:g}f", f"Cr{j} outr[{j}] 0 {LOAD_FF:g}f"]
    for number, (held, tracked) in enumerate(stage.ties):
        lines.append(f"Rtie{number} {bench_node(held)} {bench_node(tracked)} {TIE_OHM:g} noisy=0")
    lines += [
        replace(harness.SIMULATION, vntol=vntol).options(),
        ".control",
        "set num_threads=1",
        "op",
        *control(stage, points),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Reading

NOISE_FIGURES = ("signal_span", "signal_wide", "reference_span", "reference_wide")
GAIN_FIGURES = ("signal_gain", "reference_gain")


@dataclass(frozen=True)
class Reading:
    """One run's noise at each side's hold node in V, over the span and over the widened
    span, and the followers' gains where the run reads them."""

    signal: float
    signal_wide: float
    reference: float
    reference_wide: float
    signal_gain: float | None = None
    reference_gain: float | None = None


def read_run(stdout: str, stderr: str, gains: bool) -> Reading:
    try:
        found = read_figures(stdout, stderr, NOISE_FIGURES + (GAIN_FIGURES if gains else ()))
    except SpiceError as error:
        raise BenchError(str(error)) from error
    for side in ("signal", "reference"):
        narrow, wide = found[f"{side}_span"], found[f"{side}_wide"]
        if not narrow > 0:
            raise BenchError(f"the {side} noise over the span is {narrow:g} V, not above zero")
        # A noise density below zero, which a device model can give, shows as a wider
        # integral that is smaller
        if wide < narrow:
            raise BenchError(f"the {side} noise falls from {narrow:g} to {wide:g} V when the span widens")
        if gains and not 0.5 < found[f"{side}_gain"] < 1.5:
            raise BenchError(f"the {side} follower's gain is {found[f'{side}_gain']:g}, no follower's")
    return Reading(
        found["signal_span"],
        found["signal_wide"],
        found["reference_span"],
        found["reference_wide"],
        found.get("signal_gain"),
        found.get("reference_gain"),
    )


# Figures

@dataclass(frozen=True)
class Parts:
    """The four parts of one channel's output noise at one input level, each carried to
    the outputs, in uV, over the span and over the widened span, and the followers'
    gains that carried the stage-1 parts."""

    level_v: float
    stage1_signal: float
    stage1_reference: float
    stage2_signal: float
    stage2_reference: float
    widened: tuple[float, float, float, float]
    gains: tuple[float, float] = (1.0, 1.0)

    def output(self) -> float:
        return total(self.stage1_signal, self.stage1_reference, self.stage2_signal, self.stage2_reference)

    def output_widened(self) -> float:
        return total(*self.widened)

    def widened_percent(self) -> float:
        return (self.output_widened() / self.output() - 1.0) * 100.0


def total(*parts: float) -> float:
    """The root of the summed variances, for parts that share no source."""
    values = np.array(parts, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise BenchError(f"the parts {list(parts)} are not noise figures")
    return float(np.sqrt(np.sum(values**2)))


def combine(level_v: float, first: Reading, second: Reading) -> Parts:
    """The parts at the outputs: stage 1 through the gains of the stage-1 run, stage 2 as read."""
    if first.signal_gain is None or first.reference_gain is None:
        raise BenchError("the stage-1 run read no follower gain")
    volts_to_uv = 1e6
    return Parts(
        level_v,
        first.signal_gain * first.signal * volts_to_uv,
        first.reference_gain * first.reference * volts_to_uv,
        second.signal * volts_to_uv,
        second.reference * volts_to_uv,
        (
            first.signal_gain * first.signal_wide * volts_to_uv,
            first.reference_gain * first.reference_wide * volts_to_uv,
            second.signal_wide * volts_to_uv,
            second.reference_wide * volts_to_uv,
        ),
        (first.signal_gain, first.reference_gain),
    )


def worst(levels: list[Parts]) -> Parts:
    """The level of the largest output noise, the first of equals."""
    if not levels:
        raise BenchError("no input level was run")
    outputs = [parts.output() for parts in levels]
    return levels[int(np.argmax(outputs))]


def figures(levels: list[Parts]) -> dict[str, float]:
    chosen = worst(levels)
    return {
        "output_uvrms": chosen.output(),
        "stage1_signal_uvrms": chosen.stage1_signal,
        "stage1_reference_uvrms": chosen.stage1_reference,
        "stage2_signal_uvrms": chosen.stage2_signal,
        "stage2_reference_uvrms": chosen.stage2_reference,
        "span_low_khz": SPAN_HZ[0] * 1e-3,
        "span_high_ghz": SPAN_HZ[1] * 1e-9,
        "widened_percent": max(parts.widened_percent() for parts in levels),
    }


# Runs

def level_name(level_v: float) -> str:
    return f"{level_v:.2f}".replace(".", "v")


def run_stage(place: Setting, netlist: Path, stage: Stage, level_v: float, points: int, vntol: float) -> Reading:
    folder = place.folder / f"{stage.name}_{level_name(level_v)}"
    try:
        finished = execute(noise_deck(place, netlist, stage, level_v, points, vntol), folder, time_out_s=TIME_OUT_S)
    except SpiceError as error:
        raise BenchError(str(error)) from error
    said = finished.stdout + finished.stderr
    if finished.returncode != 0 or any(text in said for text in harness.FAILURES):
        raise BenchError(f"{folder.name}: ngspice failed with status {finished.returncode}, see {folder}")
    try:
        return read_run(finished.stdout, finished.stderr, stage.gains)
    except BenchError as error:
        raise BenchError(f"{folder.name}: {error}") from error


def probe_netlists(place: Setting, stages: tuple[Stage, Stage]) -> dict[str, Path]:
    """A copy of the extracted array for each run, with the nets that it ties brought out."""
    try:
        text = place.netlist.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {place.netlist}: {error}") from error
    place.folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for stage in stages:
        path = (place.folder / f"{stage.name}_array.spice").resolve()
        path.write_text(probe_copy(text, brought_out(stage)))
        paths[stage.name] = path
    return paths


def measure(
    place: Setting, points: int = POINTS_PER_DECADE, vntol: float = VNTOL, channel: int = CHANNEL
) -> list[Parts]:
    if channel not in range(TRANSFER_SLOT):
        raise BenchError(f"channel {channel} is not one of 0 to {TRANSFER_SLOT - 1}, which hold stage 1 while stage 2 tracks")
    stages = (stage1(channel), stage2(channel))
    netlists = probe_netlists(place, stages)
    levels = []
    for level_v in LEVELS_V:
        first = run_stage(place, netlists[stages[0].name], stages[0], level_v, points, vntol)
        second = run_stage(place, netlists[stages[1].name], stages[1], level_v, points, vntol)
        levels.append(combine(level_v, first, second))
    return levels


def bench(
    place: Setting, points: int = POINTS_PER_DECADE, vntol: float = VNTOL, channel: int = CHANNEL
) -> dict[str, float]:
    started = clock.monotonic()
    levels = measure(place, points, vntol, channel)
    for parts in levels:
        print(
            f"{NAME}: vin {parts.level_v:g} V, {parts.output():.1f} uVrms from {parts.stage1_signal:.1f}, "
            f"{parts.stage1_reference:.1f}, {parts.stage2_signal:.1f} and {parts.stage2_reference:.1f} uVrms",
            file=sys.stderr,
        )
    print(
        f"{NAME}: channel {channel} at {place.corner}, {len(levels) * 2} runs in {clock.monotonic() - started:.0f} s",
        file=sys.stderr,
    )
    return figures(levels)


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m benches.array.noise", description="Sampled output noise of one channel of the extracted array."
    )
    parser.add_argument(
        "--points-per-decade", type=int, default=POINTS_PER_DECADE, help="frequency points of each .noise run"
    )
    parser.add_argument("--channel", type=int, default=CHANNEL, help="the channel run, 0 to 6")
    parser.add_argument("--vntol", type=float, default=VNTOL, help="absolute voltage tolerance of the operating point, V")
    options = parser.parse_args(arguments)
    if options.points_per_decade < 1:
        parser.error(f"--points-per-decade {options.points_per_decade} is not a positive count")
    if not (np.isfinite(options.vntol) and options.vntol > 0):
        parser.error(f"--vntol {options.vntol} is not a positive number")
    return harness.main(lambda place: bench(place, options.points_per_decade, options.vntol, options.channel))


if __name__ == "__main__":
    sys.exit(main())

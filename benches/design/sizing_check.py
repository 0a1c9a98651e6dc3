"""The sizing that `slate size` chose, simulated at schematic level on channels 0 and 7
at every corner and compared with what `slate size --evaluate` predicts for it.

One deck per corner runs six frames of the array's timing on both channels, each a
signal and a reference stage-1 cell driving its stage-2 switch and dummy, all on one
master mirror. The figures are read from those runs, the predictions from the sizer,
and data/sizing_check.toml gets one point for each corner and figure. Another sizing,
such as the noise study's data/noise_sizing.toml, is checked the same way into a file
named after it beside it.
"""

from __future__ import annotations

import argparse
import math
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from benches import spice
from benches.design import decks
from benches.design.compare import value
from benches.design.decks import SH_CELL, Half
from benches.timing import EDGE_NS, FRAME_NS, SELECT_NS, SELECT_START_NS, SETTLED_NS, SLOT_NS
from benches.design import slate
from benches.design.slate import CompareError, slate_json
from benches.spice import LIMITS, ROOT, Corner, Deck, SpiceError

CHECK = ROOT / "data" / "sizing_check.toml"
ACCURACY = ROOT / "data" / "accuracy.toml"
COMMAND = "python -m benches.design.sizing_check"

REFERENCE_V = 1.65

# Signal input of every channel in frames 1 to 6, V
FRAMES = (0.9, 2.4, 0.9, 1.25, 2.05, 1.25)
ACQUISITION_FRAMES = (2, 3)
MINUS_FRAMES = (4, 6)
PLUS_FRAMES = (5,)
RISE_FRAME = 2

# Slot and select pair of each channel; channel 7 samples on sel[7], which is also xfer
CHANNEL_SELECTS = {0: "sel0", 7: "xfer"}
TRANSFER_SLOT = 7

# Every select starts high and opens here, before the first frame, so that the operating
# point has every node tracking. From floating or discharged nodes a reference output at
# n = 4 needs six frames or more to settle.
OPENED_AT_NS = 100.0
MAX_STEP_NS = 10.0

# Run at a relative tolerance of 1e-8. At ngspice's default of 1e-3 the 10 ns maximum step
# did not resolve the pedestal or the rise residue against a 1 ns step at tt, and at 1e-8
# it does.
OPTIONS = ("reltol=1e-8",)

# The rise residue is held to the follower's settling error of 0.2 mV
RISE_LIMIT_MV = decks.FOLLOWER_ERROR_MV
FLOOR_SHARE = 0.01
FLOOR_REASON = "both below 1 % of the limit"


@dataclass(frozen=True)
class Figure:
    name: str
    unit: str
    # Figure of data/accuracy.toml whose tolerance the ratio is held to
    accuracy: str | None = None


FIGURES = {
    figure.name: figure
    for figure in (
        Figure("acquisition_error_mv", "mV", "ron_c"),
        Figure("pedestal_minus_mv", "mV"),
        Figure("pedestal_plus_mv", "mV"),
        Figure("rise_residue_mv", "mV", "follower_settle"),
        Figure("channel_supply_ua", "uA", "follower_slew"),
    )
}


# Timing

def sample_ns(frame: int, slot: int) -> float:
    """The read instant of a sample, where the select of `slot` starts to fall in `frame`."""
    return (frame - 1) * FRAME_NS + slot * SLOT_NS + SELECT_START_NS + SELECT_NS


def held_ns(frame: int) -> float:
    """The read instant of the held stage-2 values, 20 ns after sel[7] has fallen."""
    return sample_ns(frame, TRANSFER_SLOT) + EDGE_NS + SETTLED_NS


def direction(frame: int) -> str:
    return "rising" if FRAMES[frame - 1] > FRAMES[frame - 2] else "falling"


# Bench

@dataclass(frozen=True)
class Channel:
    slot: int
    signal: Half
    reference: Half


def signal_source(slot: int) -> str:
    """The signal input of the channel in `slot`. It takes each frame's level at the start
    of the slot, as the serial input does."""
    points = [(0.0, FRAMES[0])]
    for frame in range(2, len(FRAMES) + 1):
        start = (frame - 1) * FRAME_NS + slot * SLOT_NS
        points += [(start, FRAMES[frame - 2]), (start + EDGE_NS, FRAMES[frame - 1])]
    return decks.pwl(*points)


def channels(n: int) -> list[Channel]:
    return [
        Channel(
            slot,
            Half(f"ch{slot}_signal", FRAMES[0], 1, select, signal_source(slot)),
            Half(f"ch{slot}_reference", REFERENCE_V, n, select),
        )
        for slot, select in CHANNEL_SELECTS.items()
    ]


def measurements(channels: list[Channel], max_step_ns: float = MAX_STEP_NS) -> str:
    """For each channel k, `acquisition_chk_frameF`, hold less input at the read instant
    of frame F, `pedestal_chk_frameF`, held (outs - outr) less (f1s - f1r) at the read
    instant of frame F, and `residue_chk`, f1s less outs where sel[7] starts to fall in
    the frame of the rise, all in mV. `supply_ua` is the average current out of vdd
    over the last frame.

    Each difference is formed before it is read, because meas keeps only seven digits.
    For the same reason the inputs' difference, which is the same at both instants of
    a pedestal, is taken off both of its readings."""
    stop_ns = len(FRAMES) * FRAME_NS
    lines = [
        f"tran 1n {stop_ns:g}n 0 {max_step_ns:g}n",
        "let supply = -i(vdd) * 1e6",
        f"meas tran supply_ua avg supply from={stop_ns - FRAME_NS:g}n to={stop_ns:g}n",
    ]
    for channel in channels:
        k = channel.slot
        signal, reference = channel.signal, channel.reference
        lines += [
            f"let tracking_ch{k} = (v({signal.hold}) - v({signal.input})) * 1e3",
            f"let inputs_ch{k} = v({signal.input}) - v({reference.input})",
            f"let followers_ch{k} = (v({signal.follower}) - v({reference.follower}) - inputs_ch{k}) * 1e3",
            f"let outputs_ch{k} = (v({signal.out}) - v({reference.out}) - inputs_ch{k}) * 1e3",
            f"let lag_ch{k} = (v({signal.follower}) - v({signal.out})) * 1e3",
        ]
        for frame in ACQUISITION_FRAMES:
            lines.append(f"meas tran acquisition_ch{k}_frame{frame} find tracking_ch{k} at={sample_ns(frame, k):g}n")
        for frame in (*MINUS_FRAMES, *PLUS_FRAMES):
            name = f"ch{k}_frame{frame}"
            lines += [
                f"meas tran sampled_{name} find followers_ch{k} at={sample_ns(frame, k):g}n",
                f"meas tran held_{name} find outputs_ch{k} at={held_ns(frame):g}n",
                f"let pedestal_{name} = held_{name} - sampled_{name}",
                f"print pedestal_{name}",
            ]
        lines.append(f"meas tran residue_ch{k} find lag_ch{k} at={sample_ns(RISE_FRAME, TRANSFER_SLOT):g}n")
    return "\n".join(lines) + "\n"


def figure_names(channels: list[Channel]) -> tuple[str, ...]:
    names = ["supply_ua"]
    for channel in channels:
        k = channel.slot
        names += [f"acquisition_ch{k}_frame{frame}" for frame in ACQUISITION_FRAMES]
        names += [f"pedestal_ch{k}_frame{frame}" for frame in (*MINUS_FRAMES, *PLUS_FRAMES)]
        names.append(f"residue_ch{k}")
    return tuple(names)


def selects(vdd: float) -> dict[str, tuple[str, str]]:
    return {
        select: decks.select_train(vdd, slot, len(FRAMES), opened_at_ns=OPENED_AT_NS)
        for slot, select in CHANNEL_SELECTS.items()
    }


def check_deck(sizing: dict, corner: Corner, cell: Path = SH_CELL) -> Deck:
    """Channels 0 and 7 at the sizing's reference scale over six frames.

    Frame 1 at 0.9 V starts from the operating point and is not read. Frames 2 and 3,
    at 2.4 V and back at 0.9 V, give the acquisition error of a rising and a falling
    1.5 V step, and the transfer of frame 2, a 1.5 V rise of stage 2, gives the rise
    residue. Frames 4 and 6 at 1.25 V give the pedestal at -400 mV, after a small rise
    and after a full-span fall. Frame 5 at 2.05 V gives the pedestal at +400 mV. The
    channel supply is averaged over frame 6.
    """
    planned = channels(sizing["bias"]["reference_scale"])
    halves = [half for channel in planned for half in (channel.signal, channel.reference)]
    return Deck(
        name=f"sizing_check-{corner.name}",
        corner=corner,
        netlist=decks.driven_bench(sizing, corner, halves, True, selects(corner.vdd), cell=cell),
        control=measurements(planned),
        figures=figure_names(planned),
        options=OPTIONS,
        title=f"chosen sizing on channels 0 and 7 over {len(FRAMES)} frames, {corner.name}",
    )


# Simulated figures

@dataclass(frozen=True)
class Reading:
    value: float
    at: str


def largest(readings: dict[str, float]) -> Reading:
    """The reading of the largest magnitude, with its sign."""
    if not readings:
        raise CompareError("no readings to take the largest of")
    at = max(readings, key=lambda name: abs(readings[name]))
    return Reading(readings[at], at)


@dataclass(frozen=True)
class Simulated:
    acquisition_error_mv: Reading
    pedestal_minus_mv: Reading
    pedestal_plus_mv: Reading
    rise_residue_mv: Reading
    channel7_residue_mv: float
    channel_supply_ua: Reading


def simulated_of(figures: dict[str, float], ibias_na: float) -> Simulated:
    """The figures of one corner from the deck's readings, worst over channels. The rise
    residue is channel 0's, because channel 7's follower moves with its own sample."""
    slots = tuple(CHANNEL_SELECTS)

    def pedestal(frames) -> Reading:
        return largest({
            f"channel {k}, frame {frame}": figures[f"pedestal_ch{k}_frame{frame}"] for k in slots for frame in frames
        })

    acquisition = largest({
        f"channel {k}, {direction(frame)}": figures[f"acquisition_ch{k}_frame{frame}"]
        for k in slots
        for frame in ACQUISITION_FRAMES
    })
    return Simulated(
        acquisition_error_mv=Reading(abs(acquisition.value), acquisition.at),
        pedestal_minus_mv=pedestal(MINUS_FRAMES),
        pedestal_plus_mv=pedestal(PLUS_FRAMES),
        rise_residue_mv=Reading(figures["residue_ch0"], "channel 0"),
        channel7_residue_mv=figures["residue_ch7"],
        channel_supply_ua=Reading(
            (figures["supply_ua"] - ibias_na * 1e-3) / len(slots), f"channels {' and '.join(map(str, slots))}"
        ),
    )


# Predictions

@dataclass(frozen=True)
class Predicted:
    acquisition_error_mv: float
    pedestal_minus_mv: float
    pedestal_plus_mv: float
    # The sizer's pedestal figure with its margins, the number it holds to the 3 mV row
    pedestal_margined_mv: float
    rise_residue_mv: float
    channel_supply_ua: float


def evaluation_number(data, *path: str, place: str = "") -> float:
    name = place + ".".join(path)
    here = data
    for step in path:
        try:
            here = here[step]
        except (KeyError, TypeError):
            raise CompareError(f"`slate size --evaluate` gives no {name}") from None
    if isinstance(here, bool) or not isinstance(here, (int, float)) or not math.isfinite(here):
        raise CompareError(f"{name} = {here!r} from `slate size --evaluate` is not a number")
    return float(here)


def predictions_of(data: dict, corners, n: int) -> dict[str, Predicted]:
    """The predictions of `slate size --evaluate --json` at each of `corners`, refused
    when the answer is for another reference scale or lacks a corner or a figure."""
    scale = evaluation_number(data, "reference_scale")
    if scale != n:
        raise CompareError(f"`slate size --evaluate` judged a reference scale of {scale:g}, not the sizing's {n}")
    channel_supply = evaluation_number(data, "channel_supply_ua")
    entries = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(entries, list):
        raise CompareError("`slate size --evaluate` gives no list of corners")

    predicted = {}
    for corner in corners:
        found = [entry for entry in entries if isinstance(entry, dict) and entry.get("corner") == corner]
        if len(found) != 1:
            raise CompareError(f"`slate size --evaluate` gives {len(found)} entries for corner {corner}, not one")

        def number(*path: str) -> float:
            return evaluation_number(found[0], *path, place=f"corner {corner}: ")

        predicted[corner] = Predicted(
            acquisition_error_mv=number("acquisition_error_mv"),
            pedestal_minus_mv=number("pedestal_minus_mv"),
            pedestal_plus_mv=number("pedestal_plus_mv"),
            pedestal_margined_mv=number("rules", "pedestal", "figure"),
            rise_residue_mv=number("rise_residue_mv"),
            channel_supply_ua=channel_supply,
        )
    return predicted


def shown(path: Path) -> Path:
    """`path` from the project's root where it lies inside it."""
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def evaluate(sizing_path: Path = decks.SIZING) -> dict:
    return slate_json("size", "--evaluate", str(shown(sizing_path)))


# Tolerances and limits

def tolerances(path: Path = ACCURACY) -> dict[str, float]:
    """The tolerance of each figure that a ratio here is held to, from the [[figure]]
    rows of the accuracy file."""
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"cannot read the accuracy of the equations {path}: {error}") from error
    rows = {row.get("name"): row for row in data.get("figure", []) if isinstance(row, dict)}
    found = {}
    for figure in FIGURES.values():
        if figure.accuracy is None:
            continue
        tolerance = rows.get(figure.accuracy, {}).get("tolerance")
        if isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) or not tolerance > 1.0:
            raise CompareError(f"{path} gives no tolerance above 1 for [[figure]] {figure.accuracy}")
        found[figure.accuracy] = float(tolerance)
    return found


def acquisition_limit_mv(path: Path = LIMITS) -> float:
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"cannot read the limits {path}: {error}") from error
    rows = [row for row in limits.get("spec", []) if row.get("name") == "acquisition"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise CompareError(f"{path} gives no maximum for the acquisition row")
    return float(rows[0]["max"])


# Comparison

@dataclass(frozen=True)
class Point:
    figure: str
    corner: str
    predicted: float
    simulated: float
    at: str
    # ratio, difference, or none below the floor
    measure: str
    measured: float
    tolerance: float
    within: bool
    reason: str = ""

    @property
    def key(self) -> str:
        return f"{self.figure}-{self.corner}"

    @property
    def unit(self) -> str:
        return FIGURES[self.figure].unit


def ratio_point(
    figure: str, corner: str, predicted: float, simulated: Reading, tolerance: float, limit: float | None = None
) -> Point:
    """Simulated over predicted, within when positive and inside `tolerance` either way.
    Where both values lie below 1 % of `limit` no ratio is formed and the point is within."""
    if limit is not None:
        floor = FLOOR_SHARE * limit
        if abs(simulated.value) < floor and abs(predicted) < floor:
            return Point(
                figure, corner, predicted, simulated.value, simulated.at, "none", math.nan, tolerance, True, FLOOR_REASON
            )
    if predicted == 0.0:
        ratio = math.copysign(math.inf, simulated.value)
    else:
        ratio = simulated.value / predicted
    within = ratio > 0.0 and 1.0 / tolerance <= ratio <= tolerance
    return Point(figure, corner, predicted, simulated.value, simulated.at, "ratio", ratio, tolerance, within)


def pedestal_point(figure: str, corner: str, predicted: float, simulated: Reading, margined: float) -> Point:
    """Simulated less predicted in mV, within when the simulated magnitude is at most the
    sizer's margined pedestal figure."""
    difference = simulated.value - predicted
    within = abs(simulated.value) <= margined
    return Point(figure, corner, predicted, simulated.value, simulated.at, "difference", difference, margined, within)


def points_of(
    corner: str, simulated: Simulated, predicted: Predicted, tolerance: dict[str, float], acquisition_limit: float
) -> list[Point]:
    p, s = predicted, simulated
    margined = p.pedestal_margined_mv
    return [
        ratio_point(
            "acquisition_error_mv", corner, p.acquisition_error_mv, s.acquisition_error_mv, tolerance["ron_c"],
            acquisition_limit,
        ),
        pedestal_point("pedestal_minus_mv", corner, p.pedestal_minus_mv, s.pedestal_minus_mv, margined),
        pedestal_point("pedestal_plus_mv", corner, p.pedestal_plus_mv, s.pedestal_plus_mv, margined),
        ratio_point(
            "rise_residue_mv", corner, p.rise_residue_mv, s.rise_residue_mv, tolerance["follower_settle"], RISE_LIMIT_MV
        ),
        ratio_point("channel_supply_ua", corner, p.channel_supply_ua, s.channel_supply_ua, tolerance["follower_slew"]),
    ]


# Run

def check_sizes(sizing: dict, netlist: str, source: Path = decks.SIZING) -> None:
    """Refuses a sizing that the bench cannot draw as it is, and a cell netlist written
    for other sizes."""
    stage2 = sizing["stage2"]
    if (stage2["dummy_w"], stage2["dummy_l"]) != (stage2["switch_w"], stage2["switch_l"]):
        raise CompareError(
            f"the driven bench draws the dummy at the switch's size, but the sizing gives the dummy "
            f"{stage2['dummy_w']:g}/{stage2['dummy_l']:g} um"
        )
    expected = {
        "Xswitch_n": (sizing["switch"]["nmos_w"], sizing["switch"]["nmos_l"]),
        "Xswitch_p": (sizing["switch"]["pmos_w"], sizing["switch"]["pmos_l"]),
        "Xc1": decks.mim_size(sizing["hold"]["c1_ff"]),
        "Xfollower": (sizing["follower"]["w"], sizing["follower"]["l"]),
        "Xload": (sizing["load"]["w"], sizing["load"]["l"]),
    }
    drawn = {}
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0] in expected:
            size = dict(word.split("=", 1) for word in words if word.startswith(("w=", "l=")))
            drawn[words[0]] = tuple(float(size.get(key, "nan").removesuffix("u")) for key in ("w", "l"))
    for device, size in expected.items():
        found = drawn.get(device)
        if found is None or any(not math.isclose(a, b, abs_tol=1e-6) for a, b in zip(found, size)):
            raise CompareError(
                f"the cell netlist draws {device} at {found}, not {size} as {source.name} gives; "
                "make array writes it again"
            )


@dataclass
class Check:
    points: list[Point]
    channel7_residue_mv: dict[str, float]
    sizing: dict
    simulator: str
    seconds: float
    sizing_path: Path = decks.SIZING


def check_path(sizing_path: Path) -> Path:
    """The file the check of `sizing_path` is written to, beside it and named after it, so
    that data/sizing.toml gives data/sizing_check.toml."""
    return sizing_path.with_name(f"{sizing_path.stem}_check.toml")


def command(sizing_path: Path) -> str:
    if sizing_path == decks.SIZING:
        return COMMAND
    return f"{COMMAND} {shown(sizing_path)}"


def cell_netlist(sizing_path: Path) -> Path:
    """The netlist of sh_cell at the sizes of `sizing_path`. make array writes the chosen
    sizing's, and another sizing's is written here into a folder of its own under build/."""
    if sizing_path == decks.SIZING:
        return SH_CELL
    folder = ROOT / "build" / "sizing_check" / sizing_path.stem
    arguments = [str(slate.SLATE), "netlist", "--sizing", str(sizing_path), "--cell", "sh_cell", "--out", str(folder)]
    try:
        finished = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=120)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise CompareError(f"{' '.join(arguments)} did not run: {error}") from error
    if finished.returncode != 0:
        raise CompareError(f"{' '.join(arguments)} failed: {finished.stderr.strip()}")
    return folder / "sh_cell.spice"


def collect(sizing_path: Path = decks.SIZING) -> Check:
    try:
        sizing_text = sizing_path.read_text()
    except OSError as error:
        raise CompareError(f"cannot read the sizing {sizing_path}: {error}") from error
    sizing = decks.read_sizing(sizing_path)
    cell = cell_netlist(sizing_path)
    if not cell.is_file():
        raise SpiceError(f"{cell} is missing; make array writes it")
    check_sizes(sizing, cell.read_text(), sizing_path)
    corners = spice.read_corners()
    tolerance = tolerances()
    acquisition_limit = acquisition_limit_mv()
    predicted = predictions_of(evaluate(sizing_path), corners, sizing["bias"]["reference_scale"])

    planned = {name: check_deck(sizing, corner, cell) for name, corner in corners.items()}
    start = time.monotonic()
    results = spice.run_all(planned.values())
    seconds = time.monotonic() - start
    failures = results.failures()
    if failures:
        raise SpiceError("; ".join(str(error) for error in failures.values()))
    if sizing_path.read_text() != sizing_text:
        raise CompareError(f"{sizing_path} changed during the run; run {command(sizing_path)} again")

    ibias_na = sizing["bias"]["ibias_na"]
    points = []
    residues = {}
    for name in corners:
        simulated = simulated_of(results[planned[name].name], ibias_na)
        points += points_of(name, simulated, predicted[name], tolerance, acquisition_limit)
        residues[name] = simulated.channel7_residue_mv
    return Check(points, residues, sizing, spice.simulator(), seconds, sizing_path)


# Report

def measured_text(point: Point) -> str:
    if point.measure == "ratio":
        return f"ratio {point.measured:.4g}"
    if point.measure == "difference":
        return f"{point.measured:+.3f} mV"
    return "no ratio"


def tolerance_text(point: Point) -> str:
    if point.measure == "difference":
        return f"|sim| <= {point.tolerance:.3f} mV"
    return f"x{point.tolerance:g}"


def table(check: Check) -> str:
    lines = [
        f"{'figure':<21} {'corner':<8} {'predicted':>11} {'simulated':>11} {'measure':>13}  {'tolerance':<18} verdict",
    ]
    for point in check.points:
        verdict = "within" if point.within else "MISS"
        if point.reason:
            verdict += f" ({point.reason})"
        lines.append(
            f"{point.figure:<21} {point.corner:<8} {point.predicted:>11.4g} {point.simulated:>11.4g} "
            f"{measured_text(point):>13}  {tolerance_text(point):<18} {verdict}, {point.at}"
        )
    lines.append("")
    lines.append(
        "Channel 7, f1s less outs where sel[7] starts to fall in the rise, mV (not compared): "
        + ", ".join(f"{corner} {residue:.4g}" for corner, residue in check.channel7_residue_mv.items())
    )
    return "\n".join(lines) + "\n"


def sizing_lines(sizing: dict) -> list[str]:
    lines = []
    for section, knobs in sizing.items():
        lines.append(f"[sizing.{section}]")
        lines += [f"{knob} = {knob_value!r}" for knob, knob_value in knobs.items()]
        lines.append("")
    return lines


def toml_text(check: Check) -> str:
    source = shown(check.sizing_path)
    make = "make sizing-check" if check.sizing_path == decks.SIZING else f"make sizing-check SIZING={source}"
    lines = [
        f"# Generated by `{command(check.sizing_path)}` ({make}). Do not edit.",
        f"# The sizing of {source} on channels 0 and 7 at schematic level at every",
        "# corner, against `slate size --evaluate`. A ratio is simulated over predicted and",
        "# is within when it is positive and inside its tolerance either way. Where the",
        "# simulated and predicted acquisition error or rise residue both lie below 1 % of",
        "# the limit, no ratio is formed. A pedestal is compared as simulated less predicted",
        "# in mV, and is within when its magnitude is at most the tolerance, the sizer's",
        "# pedestal figure with its margins at that corner.",
        "",
        f'command = "{command(check.sizing_path)}"',
        f'simulator = "{check.simulator}"',
        "",
        "# The sizing the check ran on",
        *sizing_lines(check.sizing),
    ]
    for point in check.points:
        lines += [
            "[[point]]",
            f'key = "{point.key}"',
            f'figure = "{point.figure}"',
            f'corner = "{point.corner}"',
            f'unit = "{point.unit}"',
            f'at = "{point.at}"',
            f"predicted = {value(point.predicted)}",
            f"simulated = {value(point.simulated)}",
            f'measure = "{point.measure}"',
        ]
        if point.measure != "none":
            lines.append(f"{point.measure} = {value(point.measured)}")
        lines += [f"tolerance = {value(point.tolerance)}", f"within = {'true' if point.within else 'false'}"]
        if point.reason:
            lines.append(f'reason = "{point.reason}"')
        lines.append("")
    lines.append("# Channel 7's f1s less outs where sel[7] starts to fall in the rise. Its follower")
    lines.append("# moves with its own sample, so this is the drop across the stage-2 switch only.")
    lines.append("# It is shown and not compared.")
    lines.append("[channel7_residue_mv]")
    lines += [f"{corner} = {value(residue)}" for corner, residue in check.channel7_residue_mv.items()]
    lines.append("")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m benches.design.sizing_check")
    parser.add_argument("sizing", nargs="?", type=Path, default=decks.SIZING, help="sizing to check")
    sizing_path = parser.parse_args(argv).sizing
    sizing_path = (sizing_path if sizing_path.is_absolute() else Path.cwd() / sizing_path).resolve()
    out = check_path(sizing_path)
    try:
        check = collect(sizing_path)
    except (SpiceError, CompareError) as error:
        print(f"benches.design.sizing_check: {error}", file=sys.stderr)
        return 1
    out.write_text(toml_text(check))
    print(table(check), end="")
    misses = [point for point in check.points if not point.within]
    print(f"\n{len(misses)} of {len(check.points)} points outside their tolerance")
    print(f"ngspice runs took {check.seconds:.1f} s on {spice.WORKERS} processes; wrote {shown(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

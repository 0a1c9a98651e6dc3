"""The stage-2 hold step as the array drives it, and the start-up of scaled reference
followers.

The real stage-1 follower drives the stage-2 switch onto C2 and its load, without the
compensation dummy and with it, at every corner. The step without the dummy is the
switch's injection and the change that the dummy makes is its absorption, so that each
term is compared with `slate equations` on its own (finding D2). Run as a module, this
writes the split fractions that the equations read, measured at the typical corner at
mid-span for each reference scale n.
"""

from __future__ import annotations

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from benches import spice
from benches.design import decks
from benches.design.decks import Half
from benches.design.slate import CompareError, equations, field, number
from benches.spice import ROOT, RUNS, Corner, Deck, SpiceError

SPLIT = ROOT / "data" / "stage2_split.toml"
COMMAND = "python -m benches.design.stage2"
STAGE2_RUNS = RUNS / "stage2"

SCALES = (1, 2, 4)
SIGNAL_INPUTS = (1.25, 1.65, 2.05)
REFERENCE_V = 1.65
FIT_CORNER = "tt"

# Signal followers at both ends and the middle of the span, and the scaled reference
# followers. At n = 1 the reference cell is the signal cell at mid-span.
HALVES = (
    Half("signal_minus", 1.25),
    Half("signal_mid", 1.65),
    Half("signal_plus", 2.05),
    Half("reference_2", REFERENCE_V, 2),
    Half("reference_4", REFERENCE_V, 4),
)
SIGNAL_LABELS = dict(zip(SIGNAL_INPUTS, ("signal_minus", "signal_mid", "signal_plus")))
FOLLOWER_CURRENT = "@n.xcell_signal_mid.xfollower.nsg13_hv_pmos[ids]"

# Start-up: channels 0 and 7 from discharged hold nodes, compared at tt at n = 4
STARTUP_CORNER = "tt"
STARTUP_SCALE = 4
STARTUP_FRAMES = 10
STARTUP_ERROR_MV = 1.0
# The last two frames must agree this closely, or the run was too short to settle
STILL_MV = 0.1
# A whole frame either way; at six frames a factor of 2 is three frames off
STARTUP_FRAME_TOLERANCE = 1


def reference_label(n: int) -> str:
    return "signal_mid" if n == 1 else f"reference_{n}"


# Decks

def driven_deck(sizing: dict, corner: Corner, dummy: bool) -> Deck:
    vdd = corner.vdd
    selects = {
        "sel": decks.selects_opening(vdd, decks.STAGE1_OPEN_NS),
        "xfer": decks.selects_opening(vdd, decks.TRANSFER_OPEN_NS),
    }
    netlist = decks.driven_bench(sizing, corner, list(HALVES), dummy, selects)
    control = (
        f"op\nlet current_na = {FOLLOWER_CURRENT} * 1e9\nprint current_na\n"
        + decks.hold_steps({half.label: half.out for half in HALVES}, decks.TRANSFER_OPEN_NS)
    )
    variant = "dummy" if dummy else "bare"
    return Deck(
        name=f"driven-{corner.name}-{variant}",
        corner=corner,
        netlist=netlist,
        control=control,
        figures=("current_na", *(f"{half.label}_mv" for half in HALVES)),
        title=f"stage-2 step driven by the stage-1 follower, {'with' if dummy else 'without'} the dummy, {corner.name}",
    )


def startup_halves(n: int) -> list[Half]:
    return [
        Half("ch0_signal", REFERENCE_V, 1, "sel0"),
        Half("ch0_reference", REFERENCE_V, n, "sel0"),
        Half("ch7_signal", REFERENCE_V, 1, "xfer"),
        Half("ch7_reference", REFERENCE_V, n, "xfer"),
    ]


# Held values are read 20 ns after sel[7] has fallen
STARTUP_READ_NS = 7 * decks.SLOT_NS + decks.SELECT_START_NS + decks.SELECT_NS + decks.EDGE_NS + decks.SETTLED_NS


def startup_deck(sizing: dict, corner: Corner, n: int, frames: int = STARTUP_FRAMES) -> Deck:
    """Channels 0 and 7 with every hold node discharged, then frames at mid-span. Channel
    7's stage 1 samples on sel[7], which is also xfer."""
    vdd = corner.vdd
    halves = startup_halves(n)
    selects = {
        "sel0": decks.select_train(vdd, 0, frames),
        "xfer": decks.select_train(vdd, 7, frames),
    }
    netlist = decks.driven_bench(sizing, corner, halves, True, selects, discharged=True)
    nodes = {half.label: half.out for half in halves}
    return Deck(
        name=f"startup-{corner.name}-n{n}",
        corner=corner,
        netlist=netlist,
        control=decks.held_frames(nodes, frames, STARTUP_READ_NS),
        figures=tuple(f"{label}_{k}" for label in nodes for k in range(1, frames + 1)),
        title=f"start-up of channels 0 and 7 from discharged hold nodes at n = {n}, {corner.name}",
    )


def plan(sizing: dict, corners: dict[str, Corner]) -> dict[str, Deck]:
    planned = [driven_deck(sizing, corner, dummy) for corner in corners.values() for dummy in (False, True)]
    planned.append(startup_deck(sizing, corners[STARTUP_CORNER], STARTUP_SCALE))
    return {deck.name: deck for deck in planned}


# Terms of the step

@dataclass(frozen=True)
class Steps:
    """Single-ended stage-2 steps of one corner, mV, by half label."""

    bare: dict[str, float]
    dummy: dict[str, float]
    current_na: float

    def injection(self, label: str) -> float:
        return self.bare[label]

    def absorption(self, label: str) -> float:
        return self.dummy[label] - self.bare[label]

    def differential(self, n: int, with_dummy: bool) -> tuple[float, float]:
        """Signal minus reference at -400 mV and +400 mV."""
        steps = self.dummy if with_dummy else self.bare
        reference = steps[reference_label(n)]
        return steps["signal_minus"] - reference, steps["signal_plus"] - reference


def steps_of(results, corner: str) -> Steps:
    bare = results[f"driven-{corner}-bare"]
    dummy = results[f"driven-{corner}-dummy"]
    labels = [half.label for half in HALVES]
    return Steps(
        bare={label: bare[f"{label}_mv"] for label in labels},
        dummy={label: dummy[f"{label}_mv"] for label in labels},
        current_na=bare["current_na"],
    )


def terms_at(figures: dict, vin: float) -> dict:
    found = [t for t in field(figures, "stage2_terms") if abs(t.get("vin", math.nan) - vin) < 1e-9]
    if len(found) != 1:
        raise CompareError(f"the equations' JSON has {len(found)} stage2_terms at vin {vin:g}, not one")
    return found[0]


def fractions(steps: Steps, figures: dict) -> dict[int, tuple[float, float]]:
    """Switch and dummy fractions at each n from the steps at mid-span: the injection
    less the overlap over the switch's whole channel charge, and the absorption over the
    dummy's whole gate charge."""
    terms = terms_at(figures, REFERENCE_V)
    charge = number(terms, "switch_charge_mv")
    overlap = number(terms, "switch_overlap_mv")
    dummy_charge = number(terms, "dummy_charge_mv")
    measured = {}
    for n in SCALES:
        label = reference_label(n)
        switch = (steps.injection(label) - overlap) / charge
        dummy = -steps.absorption(label) / dummy_charge
        for name, value in (("switch", switch), ("dummy", dummy)):
            if not (math.isfinite(value) and 0.0 < value <= 1.0):
                raise CompareError(
                    f"the {name} fraction at n = {n} comes out at {value:.4g}, not between 0 and 1; "
                    f"injection {steps.injection(label):.4g} mV, absorption {steps.absorption(label):.4g} mV"
                )
        measured[n] = (switch, dummy)
    return measured


def half_split_differential(figures: dict) -> tuple[float, float]:
    """The differential step with the dummy at -400 mV and +400 mV, mV, as a 50% split
    predicts it: half the switch's channel charge onto C2 and all of the dummy's gate
    charge drawn from it. It is printed beside the measured fractions' prediction."""
    def net(vin: float) -> float:
        terms = terms_at(figures, vin)
        injection = 0.5 * number(terms, "switch_charge_mv") + number(terms, "switch_overlap_mv")
        return injection - number(terms, "dummy_charge_mv")

    middle = net(REFERENCE_V)
    return net(SIGNAL_INPUTS[0]) - middle, net(SIGNAL_INPUTS[-1]) - middle


# Start-up

def settled_frames(held: dict[str, list[float]], error_mv: float = STARTUP_ERROR_MV, still_mv: float = STILL_MV) -> int:
    """The frames until every output stays within `error_mv` of its settled value, the
    value of the last frame. An output whose last two frames differ by more than
    `still_mv` has not settled within the run, which is an error."""
    if not held:
        raise CompareError("no held outputs to count frames on")
    worst = 0
    for label, values in held.items():
        if len(values) < 2 or not all(math.isfinite(v) for v in values):
            raise CompareError(f"{label}: {values} are not two or more held values")
        settled = values[-1]
        if abs(values[-1] - values[-2]) * 1e3 > still_mv:
            raise CompareError(
                f"{label} still moves by {abs(values[-1] - values[-2]) * 1e3:.3g} mV in its last frame, "
                f"so {len(values)} frames are too few to settle"
            )
        outside = [k for k, v in enumerate(values, start=1) if abs(v - settled) * 1e3 > error_mv]
        worst = max(worst, outside[-1] + 1 if outside else 1)
    return worst


def held_values(figures: dict[str, float], labels, frames: int) -> dict[str, list[float]]:
    return {label: [figures[f"{label}_{k}"] for k in range(1, frames + 1)] for label in labels}


def rise_per_transfer(values: list[float]) -> float:
    """The rise of a held output from the second frame to the third, V."""
    if len(values) < 3:
        raise CompareError(f"{values} hold fewer than three frames")
    return values[2] - values[1]


@dataclass(frozen=True)
class Startup:
    n: int
    corner: str
    frames: int
    predicted_frames: int
    rise_v: float
    predicted_rise_v: float

    @property
    def within(self) -> bool:
        return abs(self.frames - self.predicted_frames) <= STARTUP_FRAME_TOLERANCE


def startup_of(results, figures: dict) -> Startup:
    measured = results[f"startup-{STARTUP_CORNER}-n{STARTUP_SCALE}"]
    labels = [half.label for half in startup_halves(STARTUP_SCALE)]
    held = held_values(measured, labels, STARTUP_FRAMES)
    scale = next((s for s in field(figures, "startup", "scales") if s.get("n") == STARTUP_SCALE), None)
    if scale is None:
        raise CompareError(f"the equations' JSON has no start-up at n = {STARTUP_SCALE}")
    frames = scale.get("frames")
    if isinstance(frames, bool) or not isinstance(frames, int):
        raise CompareError(f"start-up frames {frames!r} in the equations' JSON is not a whole number")
    return Startup(
        n=STARTUP_SCALE,
        corner=STARTUP_CORNER,
        frames=settled_frames(held),
        predicted_frames=frames,
        rise_v=rise_per_transfer(held["ch0_reference"]),
        predicted_rise_v=number(scale, "rise_per_transfer_v"),
    )


# Split fractions file

def split_text(measured: dict[int, tuple[float, float]], simulator: str) -> str:
    lines = [
        f"# Generated by `{COMMAND}` (make split). Do not edit.",
        "# Split fractions of the stage-2 hold step with the stage-1 follower driving the",
        "# switch, at the typical corner with both stage-1 cells at 1.65 V, one entry for",
        "# each reference scale n. switch_fraction is the part of the switch's whole channel",
        "# charge that lands on C2, after its overlap has been taken off the step.",
        "# dummy_fraction is the part of the dummy's whole gate charge, channel and both",
        "# overlaps over the full swing, that the dummy draws from C2.",
        "",
        f'command = "{COMMAND}"',
        f'simulator = "{simulator}"',
        f'corner = "{FIT_CORNER}"',
        f"vin = {REFERENCE_V}",
        "",
    ]
    for n, (switch, dummy) in measured.items():
        lines += ["[[scale]]", f"n = {n}", f"switch_fraction = {switch:.6g}", f"dummy_fraction = {dummy:.6g}", ""]
    return "\n".join(lines)


def read_split(path: Path = SPLIT) -> dict[int, tuple[float, float]]:
    """The fractions of a split file by n, refused when the file is missing or garbled."""
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"cannot read split fractions {path}: {error}") from error
    measured = {}
    for entry in data.get("scale", []):
        try:
            n, switch, dummy = entry["n"], float(entry["switch_fraction"]), float(entry["dummy_fraction"])
        except (KeyError, TypeError, ValueError) as error:
            raise CompareError(f"{path}: scale entry {entry} lacks {error}") from error
        measured[n] = (switch, dummy)
    if tuple(measured) != SCALES:
        raise CompareError(f"{path} gives fractions at n = {tuple(measured)}, not {SCALES}")
    return measured


def collect_split() -> dict[int, tuple[float, float]]:
    corners = spice.read_corners()
    sizing = decks.read_sizing()
    corner = corners[FIT_CORNER]
    planned = [driven_deck(sizing, corner, dummy) for dummy in (False, True)]
    results = spice.run_all(planned, runs=STAGE2_RUNS)
    failures = results.failures()
    if failures:
        raise SpiceError("; ".join(str(error) for error in failures.values()))
    steps = steps_of(results, FIT_CORNER)
    return fractions(steps, equations(FIT_CORNER, steps.current_na, split=False))


def main() -> int:
    try:
        measured = collect_split()
        simulator = spice.simulator()
    except (SpiceError, CompareError) as error:
        print(f"benches.design.stage2: {error}", file=sys.stderr)
        return 1
    SPLIT.write_text(split_text(measured, simulator))
    for n, (switch, dummy) in measured.items():
        print(f"n = {n}: switch {switch:.4f}, dummy {dummy:.4f}")
    print(f"wrote {SPLIT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

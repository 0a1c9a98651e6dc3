"""Short runs of the three cases from the second reading of the plan (S1 to S3 of
doc/design_review.rst), each on the smallest circuit that shows it.

S1 closes a stage-2 switch onto a node held 0.8 V below the follower's new output and
reads what is left at the end of the 400 ns select. S2 moves a follower output by 0.8 V
beside a held stage-2 node, with and without a small coupling capacitor. S3 takes the
stage-2 hold step at the bottom, middle and top of stage 2's span.
"""

from __future__ import annotations

import copy
import subprocess
import sys

from benches.design import decks
from benches.design.slate import SLATE
from benches.spice import ROOT, RUNS, Deck, SpiceError, read_corners, run_all

CASE_RUNS = RUNS / "cases"

# The cases run at the plan's starting sizes, not at the sizer's choice
STARTING = ROOT / "data" / "starting_sizing.toml"
STARTING_SPICE = CASE_RUNS / "spice"

# S1 timing, ns: stage 2 tracks the old level, holds it, stage 1 moves to the new level,
# and stage 2 is connected again for one 400 ns select.
TRACK_END_NS = 1000.0
NEW_LEVEL_NS = 1100.0
TRANSFER_NS = 2000.0
SELECT_NS = 400.0
SETTLED_NS = 4000.0

# The plan's codeword levels around the 1.65 V reference: both ends and the lowest
# interior level that the earlier transfer frames stepped up from
LOW_V, HIGH_V = 1.25, 2.05
LOWEST_INTERIOR_V = 1.339

WIRING_FF = 10.0
STARVED_FOLLOWER_NA = 350.0
STARVED_WIRING_FF = 20.0

# S2: stage 2 opens at 2.0 V, then its input ramps up by 0.8 V as a new sample loads
COUPLING_FF = (0.0, 0.09, 0.2)
S2_LEVEL_V = 2.0
S2_STEP_V = 0.8
S2_OPEN_NS = 500.0
S2_WINDOW_NS = (600.0, 4000.0)
S2_RAMP_NS = (1100.0, 1300.0)

# S3: stage-2 inputs for -400 mV, 0 and +400 mV of signal
S3_INPUTS_V = (2.0, 2.4, 2.8)
S3_CORNERS = ("tt", "ff_cold")


def transfer_deck(sizing: dict, corner, low_v: float, high_v: float, wiring_ff: float, name: str) -> Deck:
    """The sh_cell follower with a stage-2 switch onto C2, the 20 fF load and `wiring_ff`.
    The residue is the stage-2 node's distance from its settled value at the instant
    the select would start to fall."""
    stage2 = sizing["stage2"]
    c2_w, c2_l = decks.mim_size(stage2["c2_ff"])
    vdd = corner.vdd
    vin = decks.pwl((0, low_v), (NEW_LEVEL_NS, low_v), (NEW_LEVEL_NS + 1, high_v))
    xferb = decks.pwl(
        (0, 0),
        (TRACK_END_NS, 0),
        (TRACK_END_NS + decks.EDGE_NS, vdd),
        (TRANSFER_NS, vdd),
        (TRANSFER_NS + decks.EDGE_NS, 0),
    )
    stage2_netlist = f"""
Vxferb xferb 0 {xferb}
Xswitch2 s2 xferb out vdd sg13_hv_pmos w={decks.um(stage2["switch_w"])} l={decks.um(stage2["switch_l"])} ng=1 m=1
Xc2 s2 0 cap_cmim w={decks.um(c2_w)} l={decks.um(c2_l)} m=1
Cload s2 0 {stage2["load_ff"]:g}f
Cwire s2 0 {wiring_ff:g}f
"""
    cell = STARTING_SPICE / "sh_cell.spice"
    netlist = decks.sh_cell_bench(sizing, corner, vin, decks.selects_on(vdd), extra=stage2_netlist, cell=cell)
    read_ns = TRANSFER_NS + SELECT_NS
    control = f"""
tran 0.1n {SETTLED_NS:g}n 0 2n
meas tran settled find v(s2) at={SETTLED_NS:g}n
let short_mv = (settled - v(s2)) * 1e3
meas tran residue_mv find short_mv at={read_ns:g}n
meas tran short_at_transfer find short_mv at={TRANSFER_NS:g}n
let rise_v = short_at_transfer * 1e-3
print rise_v
"""
    return Deck(
        name=name,
        corner=corner,
        netlist=netlist,
        control=control,
        figures=("residue_mv", "rise_v"),
        options=("method=gear",),
        title=f"stage-2 transfer from {low_v:g} V to {high_v:g} V of input, {corner.name}",
    )


def coupling_deck(sizing: dict, corner, coupling_ff: float) -> Deck:
    """A held stage-2 node beside an input that ramps by S2_STEP_V, with `coupling_ff`
    between them. The figure is the largest excursion over the window."""
    vdd = corner.vdd
    start, end = S2_RAMP_NS
    vin = decks.pwl((0, S2_LEVEL_V), (start, S2_LEVEL_V), (end, S2_LEVEL_V + S2_STEP_V))
    selb = decks.pwl((0, 0), (S2_OPEN_NS, 0), (S2_OPEN_NS + decks.EDGE_NS, vdd))
    netlist = decks.stage2_bench(sizing, corner, vin, selb)
    if coupling_ff > 0:
        netlist += f"Ccouple in hold {coupling_ff:g}f\n"
    first, last = S2_WINDOW_NS
    control = f"""
tran 0.1n {last:g}n 0 2n
meas tran held find v(hold) at={first:g}n
let moved_uv = abs(v(hold) - held) * 1e6
meas tran excursion_uv max moved_uv from={first:g}n to={last:g}n
"""
    return Deck(
        name=f"coupling-{corner.name}-{decks.point_name(coupling_ff)}",
        corner=corner,
        netlist=netlist,
        control=control,
        figures=("excursion_uv",),
        title=f"held stage-2 node beside a 0.8 V input ramp, {coupling_ff:g} fF between, {corner.name}",
    )


def plan(sizing: dict, corners: dict) -> dict[str, Deck]:
    starved = copy.deepcopy(sizing)
    starved["bias"]["ibias_na"] = STARVED_FOLLOWER_NA / sizing["bias"]["mirror_ratio"]

    runs = {}
    for name, corner in corners.items():
        runs[f"s1-start-{name}"] = transfer_deck(sizing, corner, LOW_V, HIGH_V, WIRING_FF, f"s1-start-{name}")
    tt = corners["tt"]
    for label, low in (("full", LOW_V), ("interior", LOWEST_INTERIOR_V)):
        key = f"s1-starved-{label}"
        runs[key] = transfer_deck(starved, tt, low, HIGH_V, STARVED_WIRING_FF, key)
    for coupling in COUPLING_FF:
        deck = coupling_deck(sizing, tt, coupling)
        runs[deck.name] = deck
    for name in S3_CORNERS:
        for vin in S3_INPUTS_V:
            deck = decks.pedestal_stage2_deck(sizing, corners[name], vin)
            runs[deck.name] = deck
    return runs


def starting_cell() -> None:
    """sh_cell at the starting sizes, written by `slate netlist` beside the case runs."""
    command = [str(SLATE), "netlist", "--sizing", str(STARTING), "--out", str(STARTING_SPICE)]
    try:
        finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"{' '.join(command)} did not run: {error}") from error
    if finished.returncode != 0:
        raise SpiceError(f"{' '.join(command)} failed: {finished.stderr.strip()}")


def collect() -> dict[str, dict[str, float]]:
    """Every case run's figures by run name. A failed run raises."""
    sizing = decks.read_sizing(STARTING)
    corners = read_corners()
    starting_cell()
    runs = plan(sizing, corners)
    results = run_all(runs.values(), runs=CASE_RUNS)
    failures = results.failures()
    if failures:
        raise SpiceError("; ".join(str(error) for error in failures.values()))
    return {name: results[deck.name] for name, deck in runs.items()}


def bow_mv(steps: list[float]) -> float:
    """Deviation of the middle hold step from the line through the two outer ones."""
    if len(steps) != 3:
        raise ValueError(f"a bow needs three hold steps, not {len(steps)}")
    low, middle, high = steps
    return middle - (low + high) / 2


def hand_coupling_uv(coupling_ff: float, held_ff: float) -> float:
    """The capacitive divider's share of the input's step on a floating node."""
    return S2_STEP_V * coupling_ff / (coupling_ff + held_ff) * 1e6


def report(figures: dict[str, dict[str, float]], corners: dict) -> str:
    lines = ["S1  full-span rise into stage 2, residue at the end of a 400 ns select"]
    for name in corners:
        run = figures[f"s1-start-{name}"]
        lines.append(
            f"    starting sizes  {name:8s} rise {run['rise_v']:.3f} V  residue {run['residue_mv']:8.4f} mV"
        )
    for label in ("full", "interior"):
        run = figures[f"s1-starved-{label}"]
        lines.append(
            f"    {STARVED_FOLLOWER_NA:g} nA nominal, tt {label:8s} rise {run['rise_v']:.3f} V"
            f"  residue {run['residue_mv']:8.4f} mV"
        )

    lines.append("S2  held stage-2 node beside a 0.8 V input ramp, largest excursion, tt")
    for coupling in COUPLING_FF:
        run = figures[f"coupling-tt-{decks.point_name(coupling)}"]
        lines.append(f"    {coupling:5.2f} fF  {run['excursion_uv']:9.1f} uV")

    lines.append("S3  stage-2 hold step at 2.0, 2.4 and 2.8 V and its bow")
    for name in S3_CORNERS:
        steps = [figures[f"pedestal_stage2-{name}-{decks.point_name(v)}"]["pedestal_mv"] for v in S3_INPUTS_V]
        shown = "  ".join(f"{s:.3f}" for s in steps)
        lines.append(f"    {name:8s} steps {shown} mV  bow {bow_mv(steps):+.3f} mV")
    return "\n".join(lines)


def main() -> int:
    corners = read_corners()
    try:
        figures = collect()
    except SpiceError as error:
        print(f"cases: {error}", file=sys.stderr)
        return 1
    print(report(figures, corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())

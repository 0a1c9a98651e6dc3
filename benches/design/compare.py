"""Compares the equations of `slate equations` and `slate paper` with ngspice on the
static cell, and writes the measured ratios to data/accuracy.toml.

Every point of POINTS is one figure at one corner and input. Its deck runs first, then
the equations are evaluated at the follower current the bench gave, and each point's
ratio is the simulated value over the predicted one. The sizer's margins must be at
least the worst ratio of each figure.
"""

from __future__ import annotations

import math
import sys
import time
from dataclasses import dataclass

from benches import spice
from benches.design import decks, stage2
from benches.design.slate import CompareError, entry_at, equations, field, number, paper
from benches.spice import ROOT, SpiceError

ACCURACY = ROOT / "data" / "accuracy.toml"
COMMAND = "python -m benches.design.compare"
PAPER_CORNER = "tt"
PAPER_SETTLING_MULTIPLE = 10.0


@dataclass(frozen=True)
class Figure:
    name: str
    description: str
    unit: str
    tolerance: float
    # Side of 1 on which a ratio means the equation is optimistic
    worse: str


FIGURES = {
    figure.name: figure
    for figure in (
        Figure("ron_c", "Ron·C of the stage-1 transmission gate", "ns", 2.0, "higher"),
        Figure("pedestal_stage1", "hold step of the stage-1 cell", "mV", 2.0, "higher"),
        Figure("pedestal_stage2", "hold step of the stage-2 PMOS switch", "mV", 2.0, "higher"),
        Figure("leakage", "leakage out of the stage-1 hold node", "fA", 2.0, "higher"),
        Figure("droop", "droop of the stage-1 hold node over 16 us", "mV", 2.0, "higher"),
        Figure("ktc_stage1", "sampled noise of the stage-1 hold node", "uV", 1.1, "higher"),
        Figure("ktc_stage2", "sampled noise of the stage-2 hold node", "uV", 1.1, "higher"),
        Figure("noise_stage2", "sampled noise of a stage-2 side driven by its follower", "uV", 1.15, "higher"),
        Figure("follower_vsg", "follower source-gate voltage", "V", 1.2, "higher"),
        Figure("follower_gm", "follower transconductance", "uS", 1.5, "lower"),
        Figure("follower_slew", "follower slew rate", "V/us", 1.25, "lower"),
        Figure("follower_tau", "follower time constant", "ns", 1.5, "higher"),
        Figure("follower_settle", "follower settling to 0.2 mV", "ns", 1.25, "higher"),
        Figure("paper_ron_c", "Ron·C of the paper's cell", "ns", 2.0, "higher"),
        Figure("stage2_injection", "stage-2 switch's injection, driven by the follower", "mV", 1.5, "either"),
        Figure("stage2_absorption", "stage-2 dummy's absorption, driven by the follower", "mV", 1.5, "either"),
        Figure("startup_rise", "rise of a reference output in one start-up transfer", "V", 1.5, "lower"),
    )
}
STAGE2_FIGURES = ("stage2_injection", "stage2_absorption")

FOLLOWER_FIGURES = {
    "follower_vsg": "vsg_v",
    "follower_gm": "gm_us",
    "follower_slew": "slew_v_per_us",
    "follower_tau": "tau_ns",
    "follower_settle": "settle_ns",
}


@dataclass(frozen=True)
class Point:
    figure: str
    corner: str
    vin: float | None = None
    far: float | None = None
    # Reference scale of a reference follower; None for the signal followers
    n: int | None = None

    @property
    def key(self) -> str:
        parts = [self.figure, self.corner]
        parts += [decks.point_name(v) for v in (self.vin, self.far) if v is not None]
        if self.n is not None:
            parts.append(f"n{self.n}")
        return "-".join(parts)

    @property
    def at(self) -> str:
        if self.far is not None:
            return f"hold {self.vin:g} V, in {self.far:g} V"
        text = f"vin {self.vin:g} V" if self.vin is not None else ""
        if self.n is not None:
            text += f"{', ' if text else ''}n = {self.n}"
        return text


def stage2_points(corner: str) -> list[Point]:
    """Both stage-2 terms of the signal followers at every input and of the reference
    followers at n above 1, at one corner."""
    points = []
    for figure in STAGE2_FIGURES:
        points += [Point(figure, corner, vin) for vin in stage2.SIGNAL_INPUTS]
        points += [Point(figure, corner, stage2.REFERENCE_V, n=n) for n in stage2.SCALES if n > 1]
    return points


def is_fitting_point(point: Point) -> bool:
    return (
        point.figure in STAGE2_FIGURES
        and point.corner == stage2.FIT_CORNER
        and point.vin == stage2.REFERENCE_V
    )


# The stage-2 noise at the typical corner and at the hottest, where kT is largest, on
# the signal side and on the reference side at each n searched
NOISE_CORNERS = ("tt", "ff_hot")
NOISE_POINTS = [
    Point("noise_stage2", corner, decks.MIDSPAN_V, n=None if n == 1 else n)
    for corner in NOISE_CORNERS
    for n in stage2.SCALES
]

STAGE2_CORNERS = tuple(spice.read_corners())
STAGE2_POINTS = [point for corner in STAGE2_CORNERS for point in stage2_points(corner)]

# The table. Stage-1 pedestal at 2.05 V sits near the equation's zero crossing
# (finding R5), so it is simulated and shown but not compared. The split fractions are
# measured at the stage-2 fitting points, where the ratio is 1 by construction.
POINTS = (
    *(Point("ron_c", "tt", v) for v in (1.25, 1.65, 2.05)),
    *(Point("pedestal_stage1", "tt", v) for v in (1.25, 1.65)),
    *(Point("pedestal_stage2", "ff_cold", v) for v in (2.0, 2.4, 2.8)),
    *(Point(f, "ff_hot", h, p) for f in ("leakage", "droop") for h, p in ((1.25, 2.05), (2.05, 1.25))),
    Point("ktc_stage1", "tt", decks.MIDSPAN_V),
    Point("ktc_stage2", "tt", 2.4),
    *NOISE_POINTS,
    *(Point(f, c) for f in FOLLOWER_FIGURES for c in ("tt", "ss_cold", "ss_hot")),
    Point("paper_ron_c", PAPER_CORNER),
    *(point for point in STAGE2_POINTS if not is_fitting_point(point)),
    Point("startup_rise", stage2.STARTUP_CORNER, n=stage2.STARTUP_SCALE),
)
SHOWN = (
    Point("pedestal_stage1", "tt", 2.05),
    *(point for point in STAGE2_POINTS if is_fitting_point(point)),
)


def shown_reason(point: Point) -> str:
    if is_fitting_point(point):
        return "fitting point of the split fractions"
    return "not compared (zero crossing, R5)"


# Equations

def predicted(point: Point, by_corner: dict[str, dict], paper_figures: dict) -> float:
    if point.figure == "paper_ron_c":
        return number(paper_figures, "ron_c_ns")
    figures = by_corner[point.corner]
    if point.figure == "ron_c":
        return number(entry_at(field(figures, "ron_c", "points"), "ron_c", vin=point.vin), "ron_c_ns")
    if point.figure in ("pedestal_stage1", "pedestal_stage2"):
        stage = point.figure.removeprefix("pedestal_")
        return number(entry_at(field(figures, "pedestal", stage), f"{stage} pedestal", vin=point.vin), "total_mv")
    if point.figure in ("leakage", "droop"):
        entry = entry_at(field(figures, "droop", "points"), "droop", hold_v=point.vin, far_v=point.far)
        return number(entry, "leak_fa" if point.figure == "leakage" else "droop_mv")
    if point.figure in ("ktc_stage1", "ktc_stage2"):
        return number(figures, "ktc_uv", point.figure.removeprefix("ktc_"))
    if point.figure == "noise_stage2":
        side = entry_at(field(figures, "noise_stage2", "sides"), "stage-2 noise", n=point.n or 1)
        return number(side, "noise_uv")
    if point.figure in FOLLOWER_FIGURES:
        return number(figures, "follower", FOLLOWER_FIGURES[point.figure])
    if point.figure in STAGE2_FIGURES:
        term = "injection_mv" if point.figure == "stage2_injection" else "absorption_mv"
        if point.n is None:
            step = entry_at(field(figures, "stage2_driven", "signal"), "stage-2 signal", vin=point.vin)
        else:
            step = field(entry_at(field(figures, "stage2_driven", "reference"), "stage-2 reference", n=point.n), "step")
        return number(step, term)
    if point.figure == "startup_rise":
        return number(entry_at(field(figures, "startup", "scales"), "start-up", n=point.n), "rise_per_transfer_v")
    raise CompareError(f"no prediction for figure {point.figure}")


# Simulation

def follower_load_ff(sizing: dict) -> float:
    stage2 = sizing["stage2"]
    return stage2["c2_ff"] + stage2["load_ff"]


def deck_for(point: Point, sizing: dict, corners: dict[str, spice.Corner], paper_figures: dict) -> spice.Deck:
    corner = corners[point.corner]
    if point.figure == "ron_c":
        return decks.ron_c_deck(sizing, corner, point.vin)
    if point.figure == "pedestal_stage1":
        return decks.pedestal_stage1_deck(sizing, corner, point.vin)
    if point.figure == "pedestal_stage2":
        return decks.pedestal_stage2_deck(sizing, corner, point.vin)
    if point.figure == "leakage":
        return decks.leakage_deck(sizing, corner, point.vin, point.far)
    if point.figure == "droop":
        return decks.droop_deck(sizing, corner, point.vin, point.far)
    if point.figure == "ktc_stage1":
        return decks.ktc_stage1_deck(sizing, corner, point.vin)
    if point.figure == "ktc_stage2":
        return decks.ktc_stage2_deck(sizing, corner, point.vin)
    if point.figure == "noise_stage2":
        return decks.noise_stage2_deck(sizing, corner, point.n or 1, point.vin)
    if point.figure in FOLLOWER_FIGURES:
        return decks.follower_deck(sizing, corner, follower_load_ff(sizing))
    if point.figure == "paper_ron_c":
        return decks.paper_ron_c_deck(corner, number(paper_figures, "worst_vin"))
    raise CompareError(f"no deck for figure {point.figure}")


def measured_name(point: Point) -> str:
    if point.figure in FOLLOWER_FIGURES:
        return FOLLOWER_FIGURES[point.figure]
    return {
        "ron_c": "ron_c_ns",
        "paper_ron_c": "ron_c_ns",
        "pedestal_stage1": "pedestal_mv",
        "pedestal_stage2": "pedestal_mv",
        "leakage": "leak_fa",
        "droop": "droop_mv",
        "ktc_stage1": "ktc_uv",
        "ktc_stage2": "ktc_uv",
        "noise_stage2": "noise_uv",
    }[point.figure]


# Ratios

def ratio(simulated: float, predicted_value: float) -> float:
    if not (math.isfinite(simulated) and math.isfinite(predicted_value)):
        raise CompareError(f"cannot form a ratio of {simulated} over {predicted_value}")
    if predicted_value == 0.0:
        raise CompareError(f"the prediction is zero, so {simulated} cannot be compared with it")
    return simulated / predicted_value


def within(value: float, tolerance: float) -> bool:
    """A ratio of the same sign within a factor of `tolerance` either way."""
    return value > 0.0 and 1.0 / tolerance <= value <= tolerance


def optimism(value: float, worse: str) -> float:
    """How far the equation is optimistic at this ratio; a ratio of the wrong sign is the worst."""
    if value <= 0.0:
        return math.inf
    if worse == "higher":
        return value
    if worse == "lower":
        return 1.0 / value
    if worse == "either":
        return max(value, 1.0 / value)
    raise CompareError(f"unknown sense '{worse}'")


def worst(values: list[float], worse: str) -> float:
    if not values:
        raise CompareError("no ratio to take the worst of")
    chosen = values[0]
    for candidate in values[1:]:
        if optimism(candidate, worse) > optimism(chosen, worse):
            chosen = candidate
    return chosen


@dataclass(frozen=True)
class Row:
    point: Point
    predicted: float
    simulated: float

    @property
    def figure(self) -> Figure:
        return FIGURES[self.point.figure]

    @property
    def ratio(self) -> float:
        return ratio(self.simulated, self.predicted)

    @property
    def within(self) -> bool:
        return within(self.ratio, self.figure.tolerance)

    def describe(self) -> str:
        p = self.point
        return (
            f"{p.figure} at {p.corner}{', ' + p.at if p.at else ''}: simulated {self.simulated:.4g} "
            f"{self.figure.unit}, predicted {self.predicted:.4g} {self.figure.unit}, ratio {self.ratio:.3f} "
            f"against a factor of {self.figure.tolerance:g}"
        )


@dataclass(frozen=True)
class Differential:
    """Differential stage-2 step at one corner and reference scale, signal minus
    reference at -400 mV and +400 mV, mV."""

    corner: str
    n: int
    dummy: bool
    simulated: tuple[float, float]
    predicted: tuple[float, float]

    @property
    def worst_mv(self) -> float:
        return max(abs(v) for v in self.simulated)


@dataclass
class Comparison:
    rows: dict[str, Row]
    shown: dict[str, Row]
    settling: dict[str, float]
    follower_current_na: dict[str, float]
    simulator: str
    seconds: float
    driven_current_na: dict[str, float]
    differentials: list[Differential]
    split: dict[int, tuple[float, float]]
    startup: stage2.Startup
    half_split: tuple[float, float]
    sizing: dict

    def worst(self, figure: str) -> Row:
        rows = [row for row in self.rows.values() if row.point.figure == figure]
        value = worst([row.ratio for row in rows], FIGURES[figure].worse)
        return next(row for row in rows if row.ratio == value)


def build_rows(points, simulated: dict[str, float], by_corner: dict[str, dict], paper_figures: dict) -> dict[str, Row]:
    """Rows of `points` from the simulated values by point key and the equations' JSON."""
    rows = {}
    for point in points:
        if point.key not in simulated:
            raise CompareError(f"no simulated value for {point.key}")
        rows[point.key] = Row(point, predicted(point, by_corner, paper_figures), simulated[point.key])
    return rows


def on_static_cell(point: Point) -> bool:
    return point.figure not in (*STAGE2_FIGURES, "startup_rise", "noise_stage2")


def noise_equations(point: Point, current_na: float) -> dict:
    """The equations for a stage-2 noise point, at the follower current of its own bench.
    The side at n carries 1/n of the signal follower's current, so the equations are
    asked for n times the bench's."""
    asked = current_na * (point.n or 1)
    figures = equations(point.corner, asked)
    given = number(figures, "follower", "current_na")
    if abs(given - asked) > 1e-3 * asked:
        raise CompareError(f"slate equations used a follower current of {given} nA, not the bench's {asked:.6g} nA")
    return figures


def stage2_label(point: Point) -> str:
    return stage2.SIGNAL_LABELS[point.vin] if point.n is None else stage2.reference_label(point.n)


def differential(steps: stage2.Steps, figures: dict, corner: str, n: int, dummy: bool) -> Differential:
    entry = entry_at(field(figures, "stage2_driven", "reference"), "stage-2 reference", n=n)
    pair = field(entry, "with_dummy" if dummy else "without_dummy")
    return Differential(
        corner=corner,
        n=n,
        dummy=dummy,
        simulated=steps.differential(n, dummy),
        predicted=(number(pair, "minus_mv"), number(pair, "plus_mv")),
    )


def collect() -> Comparison:
    corners = spice.read_corners()
    sizing = decks.read_sizing()
    paper_figures = paper(PAPER_CORNER)
    paper_ron_c = number(paper_figures, "ron_c_ns")

    single = [point for point in (*POINTS, *SHOWN) if on_static_cell(point)]
    plan = {point.key: deck_for(point, sizing, corners, paper_figures) for point in (*single, *NOISE_POINTS)}
    settling_deck = decks.paper_settling_deck(corners[PAPER_CORNER], paper_ron_c, PAPER_SETTLING_MULTIPLE)
    driven = stage2.plan(sizing, corners)
    unique = {deck.name: deck for deck in (*plan.values(), settling_deck, *driven.values())}

    start = time.monotonic()
    results = spice.run_all(unique.values())
    seconds = time.monotonic() - start
    failures = results.failures()
    if failures:
        raise SpiceError("; ".join(str(error) for error in failures.values()))

    # Follower figures are predicted at the current and load the bench gave
    follower_corners = {p.corner for p in POINTS if p.figure in FOLLOWER_FIGURES}
    current = {}
    by_corner = {}
    for corner in sorted({p.corner for p in single if p.figure != "paper_ron_c"}):
        if corner in follower_corners:
            current[corner] = results[plan[Point("follower_vsg", corner).key].name]["current_na"]
            load = follower_load_ff(sizing)
            figures = equations(corner, current[corner], load)
            check_overrides(figures, current[corner], load)
        else:
            figures = equations(corner)
        by_corner[corner] = figures

    # Stage-2 terms are predicted at the follower current of their own bench
    steps = {corner: stage2.steps_of(results, corner) for corner in corners}
    driven_by_corner = {corner: equations(corner, steps[corner].current_na) for corner in corners}

    simulated = {p.key: results[plan[p.key].name][measured_name(p)] for p in (*single, *NOISE_POINTS)}
    noise_by_point = {p.key: noise_equations(p, results[plan[p.key].name]["current_na"]) for p in NOISE_POINTS}
    for point in STAGE2_POINTS:
        label = stage2_label(point)
        measure = steps[point.corner].injection if point.figure == "stage2_injection" else steps[point.corner].absorption
        simulated[point.key] = measure(label)
    startup = stage2.startup_of(results, driven_by_corner[stage2.STARTUP_CORNER])
    simulated[Point("startup_rise", stage2.STARTUP_CORNER, n=stage2.STARTUP_SCALE).key] = startup.rise_v

    def rows_of(points):
        rows = build_rows([p for p in points if on_static_cell(p)], simulated, by_corner, paper_figures)
        driven = [p for p in points if not on_static_cell(p) and p.figure != "noise_stage2"]
        rows |= build_rows(driven, simulated, driven_by_corner, paper_figures)
        for p in points:
            if p.figure == "noise_stage2":
                rows |= build_rows([p], simulated, {p.corner: noise_by_point[p.key]}, paper_figures)
        return {p.key: rows[p.key] for p in points}

    settling = dict(results[settling_deck.name])
    settling["ron_c_ns"] = paper_ron_c
    settling["multiple"] = PAPER_SETTLING_MULTIPLE
    fit = stage2.FIT_CORNER
    return Comparison(
        rows=rows_of(POINTS),
        shown=rows_of(SHOWN),
        settling=settling,
        follower_current_na=current,
        simulator=spice.simulator(),
        seconds=seconds,
        driven_current_na={corner: steps[corner].current_na for corner in corners},
        differentials=[
            differential(steps[corner], driven_by_corner[corner], corner, n, dummy)
            for corner in corners
            for n in stage2.SCALES
            for dummy in (False, True)
        ],
        split=stage2.fractions(steps[fit], driven_by_corner[fit]),
        startup=startup,
        half_split=stage2.half_split_differential(driven_by_corner[fit]),
        sizing=sizing,
    )


def stage2_budget(differentials: list[Differential], n: int, dummy: bool) -> Differential:
    """The differential step of the largest magnitude at scale n over every corner."""
    chosen = None
    for candidate in differentials:
        if candidate.n == n and candidate.dummy == dummy:
            if chosen is None or candidate.worst_mv > chosen.worst_mv:
                chosen = candidate
    if chosen is None:
        raise CompareError(f"no differential stage-2 step at n = {n}")
    return chosen


def check_overrides(figures: dict, current_na: float, load_ff: float) -> None:
    for name, asked in (("current_na", current_na), ("load_ff", load_ff)):
        given = number(figures, "follower", name)
        if abs(given - asked) > 1e-3 * abs(asked):
            raise CompareError(f"slate equations used follower {name} = {given}, not the bench's {asked:.6g}")


# Report

def table(comparison: Comparison) -> str:
    lines = [
        f"{'figure':<16} {'corner':<8} {'at':<20} {'predicted':>10} {'simulated':>10} {'unit':<5} {'ratio':>7}  tolerance",
    ]
    for shown, rows in ((False, comparison.rows), (True, comparison.shown)):
        for row in rows.values():
            p = row.point
            verdict = "within" if row.within else "MISS"
            lines.append(
                f"{p.figure:<16} {p.corner:<8} {p.at:<20} {row.predicted:>10.4g} {row.simulated:>10.4g} "
                f"{row.figure.unit:<5} {row.ratio:>7.3f}  {shown_reason(p) if shown else f'x{row.figure.tolerance:g} {verdict}'}"
            )
    lines += [
        "",
        "Differential stage-2 step, signal minus reference, mV",
        f"{'corner':<8} {'n':>2} {'dummy':<6} {'sim -400':>9} {'sim +400':>9} {'eq -400':>9} {'eq +400':>9}",
    ]
    for d in comparison.differentials:
        lines.append(
            f"{d.corner:<8} {d.n:>2} {'with' if d.dummy else 'bare':<6} {d.simulated[0]:>9.3f} {d.simulated[1]:>9.3f} "
            f"{d.predicted[0]:>9.3f} {d.predicted[1]:>9.3f}"
        )
    u = comparison.startup
    lines += [
        "",
        f"Start-up at {u.corner}, n = {u.n}: {u.frames} frames simulated, {u.predicted_frames} by the equations "
        f"({'within' if u.within else 'MISS'} {stage2.STARTUP_FRAME_TOLERANCE} frame)",
        "Split fractions at " + ", ".join(
            f"n = {n}: switch {switch:.4f}, dummy {dummy:.4f}" for n, (switch, dummy) in comparison.split.items()
        ),
        f"Differential step with the dummy at {stage2.FIT_CORNER} by a 50% split: "
        f"{comparison.half_split[0]:.3f} mV at -400 mV, {comparison.half_split[1]:.3f} mV at +400 mV",
    ]
    s = comparison.settling
    lines += [
        "",
        f"Paper's cell, 1.5 V step read {s['multiple']:g} x Ron·C = {s['multiple'] * s['ron_c_ns']:.3g} ns after it "
        f"(Ron·C {s['ron_c_ns']:.4g} ns by slate paper): still to go, rising {s['remaining_rising']:.3g}, "
        f"falling {s['remaining_falling']:.3g}, against e^-10 = {math.exp(-10):.3g}",
    ]
    return "\n".join(lines) + "\n"


def value(x: float) -> str:
    """A TOML float of six significant digits."""
    if math.isnan(x):
        return "nan"
    if math.isinf(x):
        return "inf" if x > 0 else "-inf"
    text = f"{x:.6g}"
    return text if "." in text or "e" in text else f"{text}.0"


def toml_text(comparison: Comparison, figures: dict[str, Figure] = FIGURES) -> str:
    lines = [
        f"# Generated by `{COMMAND}` (make accuracy). Do not edit.",
        "# The equations of `slate equations` and `slate paper` against ngspice on the static",
        "# sh_cell of data/sizing.toml, the stage-2 switch drawn in the bench, the stage-2",
        "# switch and dummy driven by the stage-1 follower, the noise of a stage-2 side so",
        "# driven, and the paper's cell. A ratio is simulated over predicted. For each",
        "# figure, worst_ratio is the ratio at which the equation is most optimistic, the",
        "# highest where `worse` is higher, the lowest where it is lower, and the farthest",
        "# from 1 either way where it is either. least_margin is the factor that the sizer's",
        "# margin for the figure must cover.",
        "",
        f'command = "{COMMAND}"',
        f'simulator = "{comparison.simulator}"',
        "",
    ]
    for name, figure in figures.items():
        row = comparison.worst(name)
        p = row.point
        lines += [
            "[[figure]]",
            f'name = "{name}"',
            f'about = "{figure.description}"',
            f"tolerance = {value(figure.tolerance)}",
            f'worse = "{figure.worse}"',
            f"worst_ratio = {value(row.ratio)}",
            f"least_margin = {value(optimism(row.ratio, figure.worse))}",
            f'worst_at = "{p.corner}{", " + p.at if p.at else ""}"',
            f"misses = {sum(1 for r in comparison.rows.values() if r.point.figure == name and not r.within)}",
            "",
        ]
    for compared, rows in ((True, comparison.rows), (False, comparison.shown)):
        for key, row in rows.items():
            p = row.point
            lines += [
                "[[point]]",
                f'key = "{key}"',
                f'figure = "{p.figure}"',
                f'corner = "{p.corner}"',
                f'at = "{p.at}"',
                f'unit = "{row.figure.unit}"',
                f"predicted = {value(row.predicted)}",
                f"simulated = {value(row.simulated)}",
                f"ratio = {value(row.ratio)}",
                f"compared = {'true' if compared else 'false'}",
            ]
            if compared:
                lines.append(f"within = {'true' if row.within else 'false'}")
            else:
                lines.append(f'reason = "{shown_reason(p)}"')
            lines.append("")
    s = comparison.settling
    lines += [
        "# A 1.5 V step on the paper's cell, read 10 Ron·C after it (half the paper's clock",
        "# period of 20 Ron·C), as the part of the step still to go, beside e^-10.",
        "[paper_settling]",
        f"ron_c_ns = {value(s['ron_c_ns'])}",
        f"multiple = {value(s['multiple'])}",
        f"remaining_rising = {value(s['remaining_rising'])}",
        f"remaining_falling = {value(s['remaining_falling'])}",
        f"exp_minus_10 = {value(math.exp(-10))}",
        "",
    ]
    for corner, current in comparison.follower_current_na.items():
        lines += [f"[follower_bias.{corner}]", f"current_na = {value(current)}", ""]

    lines += [
        "# Differential stage-2 step, signal minus reference, at -400 mV and +400 mV, mV. With",
        "# the dummy it is a small difference of two large charges, so it is kept as a figure",
        "# in millivolts and no ratio is formed (finding D2).",
    ]
    for d in comparison.differentials:
        lines += [
            "[[stage2_differential]]",
            f'corner = "{d.corner}"',
            f"n = {d.n}",
            f"dummy = {'true' if d.dummy else 'false'}",
            f"simulated_minus_mv = {value(d.simulated[0])}",
            f"simulated_plus_mv = {value(d.simulated[1])}",
            f"predicted_minus_mv = {value(d.predicted[0])}",
            f"predicted_plus_mv = {value(d.predicted[1])}",
            "",
        ]
    lines.append("# The largest simulated differential stage-2 step over every corner at each n.")
    for n in stage2.SCALES:
        for dummy in (True, False):
            d = stage2_budget(comparison.differentials, n, dummy)
            lines += [
                "[[stage2_budget]]",
                f"n = {n}",
                f"dummy = {'true' if dummy else 'false'}",
                f"worst_mv = {value(d.worst_mv)}",
                f'worst_at = "{d.corner}"',
                "",
            ]
    lines += [
        "# The differential step with the dummy at the fitting corner as a 50% split predicts",
        "# it, half the switch's channel charge onto C2 and the dummy's whole gate charge.",
        "[stage2_half_split]",
        f'corner = "{stage2.FIT_CORNER}"',
        "n = 1",
        f"predicted_minus_mv = {value(comparison.half_split[0])}",
        f"predicted_plus_mv = {value(comparison.half_split[1])}",
        "",
    ]
    u = comparison.startup
    lines += [
        "# Frames from discharged hold nodes until every output of channels 0 and 7 is within",
        "# 1 mV of its settled value, and the rise of the reference output from the second",
        "# held frame to the third.",
        "[startup]",
        f'corner = "{u.corner}"',
        f"n = {u.n}",
        f"frames = {u.frames}",
        f"predicted_frames = {u.predicted_frames}",
        f"tolerance_frames = {stage2.STARTUP_FRAME_TOLERANCE}",
        f"within = {'true' if u.within else 'false'}",
        f"rise_v = {value(u.rise_v)}",
        f"predicted_rise_v = {value(u.predicted_rise_v)}",
        "",
    ]
    for corner, current in comparison.driven_current_na.items():
        lines += [f"[driven_bias.{corner}]", f"current_na = {value(current)}", ""]

    stage2_sizes = comparison.sizing["stage2"]
    bias = comparison.sizing["bias"]
    lines += [
        "# The sizing the comparison ran on",
        "[sizing]",
        f"stage2_switch_w = {value(stage2_sizes['switch_w'])}",
        f"stage2_switch_l = {value(stage2_sizes['switch_l'])}",
        f"dummy_w = {value(stage2_sizes['dummy_w'])}",
        f"dummy_l = {value(stage2_sizes['dummy_l'])}",
        f"c2_ff = {value(stage2_sizes['c2_ff'])}",
        f"load_ff = {value(stage2_sizes['load_ff'])}",
        f"ibias_na = {value(bias['ibias_na'])}",
        f"mirror_ratio = {value(bias['mirror_ratio'])}",
        "",
    ]
    return "\n".join(lines)


def main() -> int:
    try:
        comparison = collect()
    except (SpiceError, CompareError) as error:
        print(f"benches.design.compare: {error}", file=sys.stderr)
        return 1
    ACCURACY.write_text(toml_text(comparison))
    print(table(comparison), end="")
    print(f"\nngspice runs took {comparison.seconds:.1f} s on {spice.WORKERS} processes; wrote {ACCURACY.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

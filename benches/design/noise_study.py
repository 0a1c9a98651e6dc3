"""The plot of the noise study: the least supply current against the sizer's predicted
noise, at tt and at the worst corner, drawn from the curve that `slate size` writes to
data/noise_study.toml into doc/noise_study.svg.
"""

from __future__ import annotations

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from benches.spice import ROOT

CURVE = ROOT / "data" / "noise_study.toml"
PLOT = ROOT / "doc" / "noise_study.svg"
COMMAND = "python -m benches.design.noise_study"


class CurveError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    supply_ua: float
    typical_uv: float
    worst_uv: float
    worst_corner: str


@dataclass(frozen=True)
class Curve:
    noise_limit_uv: float
    supply_limit_ua: float
    steps: tuple[Step, ...]
    # The least current meeting the noise row at every corner, and its worst-corner noise
    met: tuple[float, float] | None
    # Where no candidate meets it, the nearest miss, its worst-corner noise and the rule it misses
    nearest: tuple[float, float, str] | None = None


def number(table: dict, key: str, place: str) -> float:
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CurveError(f"{place}: {key} = {value!r} is not a positive number")
    return float(value)


def read_curve(path: Path = CURVE) -> Curve:
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CurveError(f"cannot read the noise study's curve {path}: {error}; make sizing writes it") from error
    rows = data.get("step")
    if not isinstance(rows, list) or not rows:
        raise CurveError(f"{path} holds no [[step]]")
    steps = []
    for index, row in enumerate(rows, 1):
        place = f"{path.name}, step {index}"
        corner = row.get("worst_corner") if isinstance(row, dict) else None
        if not isinstance(corner, str) or not corner:
            raise CurveError(f"{place}: no worst_corner")
        steps.append(Step(
            number(row, "supply_ua", place),
            number(row, "typical_uv", place),
            number(row, "worst_uv", place),
            corner,
        ))
    met = nearest = None
    if "met" in data:
        met = (number(data["met"], "supply_ua", f"{path.name}, met"), number(data["met"], "worst_uv", f"{path.name}, met"))
    if "nearest" in data:
        place = f"{path.name}, nearest"
        rule = data["nearest"].get("rule") if isinstance(data["nearest"], dict) else None
        if not isinstance(rule, str) or not rule:
            raise CurveError(f"{place}: no rule")
        nearest = (number(data["nearest"], "supply_ua", place), number(data["nearest"], "worst_uv", place), rule)
    return Curve(
        number(data, "noise_limit_uv", path.name),
        number(data, "supply_limit_ua", path.name),
        tuple(steps),
        met,
        nearest,
    )


def front(points: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """The (supply, noise) points at which the least noise falls, in rising supply. Among
    points at one current the least noise is kept, and a point no lower than every point
    at a lower current is dropped."""
    kept: list[tuple[float, float]] = []
    for supply, noise in sorted(points):
        if kept and kept[-1][0] == supply:
            continue
        if not kept or noise < kept[-1][1]:
            kept.append((supply, noise))
    return kept


def draw(curve: Curve, out: Path = PLOT) -> None:
    import matplotlib

    matplotlib.use("svg")
    import matplotlib.pyplot as plt

    # Fixed ids and no date, so that the same curve gives the same file
    plt.rcParams["svg.hashsalt"] = "noise_study"
    plt.rcParams["svg.fonttype"] = "none"

    figure, axes = plt.subplots(figsize=(6.0, 4.0))
    curves = {
        "tt": front([(s.supply_ua, s.typical_uv) for s in curve.steps]),
        "worst corner": front([(s.supply_ua, s.worst_uv) for s in curve.steps]),
    }
    noises = [noise for points in curves.values() for _, noise in points]
    if curve.nearest is not None:
        noises.append(curve.nearest[1])
    right = max(curve.noise_limit_uv, *noises) * 1.05
    axes.set_xlim(min(curve.noise_limit_uv, *noises) * 0.95, right)
    for (label, points), style in zip(curves.items(), ("-", "--")):
        # In rising noise, each current holds from its own noise up to the next lower current's
        by_noise = sorted(points, key=lambda point: point[1])
        xs = [noise for _, noise in by_noise] + [right]
        ys = [supply for supply, _ in by_noise] + [by_noise[-1][0]]
        axes.plot(xs, ys, style, drawstyle="steps-post", marker="o", markevery=list(range(len(by_noise))), label=label)
    axes.axvline(curve.noise_limit_uv, color="grey", linestyle=":", linewidth=1)
    axes.axhline(curve.supply_limit_ua, color="grey", linestyle=":", linewidth=1)
    axes.annotate(f"noise row {curve.noise_limit_uv:g} uVrms", (curve.noise_limit_uv, 0.02),
                  xycoords=("data", "axes fraction"), rotation=90, ha="right", va="bottom", fontsize=8)
    axes.annotate(f"supply row {curve.supply_limit_ua:g} uA", (0.02, curve.supply_limit_ua),
                  xycoords=("axes fraction", "data"), ha="left", va="bottom", fontsize=8)
    if curve.met is not None:
        supply, noise = curve.met
        axes.plot([noise], [supply], "k*", markersize=10, label="least current meeting the row")
    if curve.nearest is not None:
        supply, noise, rule = curve.nearest
        axes.plot([noise], [supply], "kx", markersize=8, label=f"nearest miss, {rule} missed")
    axes.set_xlabel("predicted noise, uVrms")
    axes.set_ylabel("least supply current, uA")
    axes.set_ylim(0, curve.supply_limit_ua * 1.15)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    metadata = {
        "Date": None,
        "Creator": f"{COMMAND} (make sizing)",
        "Description": f"Generated by `{COMMAND}` (make sizing) from data/noise_study.toml. Do not edit.",
        "Title": "Noise study: least supply current against predicted noise",
    }
    figure.savefig(out, format="svg", metadata=metadata)
    plt.close(figure)


def main() -> int:
    try:
        curve = read_curve()
    except CurveError as error:
        print(f"benches.design.noise_study: {error}", file=sys.stderr)
        return 1
    draw(curve)
    print(f"wrote {PLOT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

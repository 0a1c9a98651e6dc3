"""Runs `slate equations` and `slate paper` and reads their JSON."""

from __future__ import annotations

import json
import math
import subprocess
from pathlib import Path

from benches.spice import ROOT

SLATE = ROOT / "target" / "release" / "slate"


class CompareError(Exception):
    pass


def slate_json(*arguments: str) -> dict:
    command = [str(SLATE), *arguments, "--json"]
    try:
        finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    except FileNotFoundError as error:
        raise CompareError(f"{SLATE} is missing; make array builds it") from error
    except subprocess.TimeoutExpired as error:
        raise CompareError(f"{' '.join(command)} did not end within 120 s") from error
    if finished.returncode != 0:
        raise CompareError(f"{' '.join(command)} failed: {finished.stderr.strip()}")
    try:
        return json.loads(finished.stdout)
    except json.JSONDecodeError as error:
        raise CompareError(f"{' '.join(command)} printed no JSON: {error}") from error


def equations(
    corner: str,
    current_na: float | None = None,
    load_ff: float | None = None,
    split: bool = True,
    sizing: Path | None = None,
) -> dict:
    """`slate equations` at `corner`, for data/sizing.toml or `sizing`. Without `split`
    the stage-2 steps that need the measured split fractions are left out, as their
    generator needs."""
    arguments = ["equations", "--corner", corner]
    if sizing is not None:
        arguments += ["--sizing", str(sizing)]
    if current_na is not None:
        arguments += ["--follower-current-na", f"{current_na:.6g}"]
    if load_ff is not None:
        arguments += ["--load-ff", f"{load_ff:.6g}"]
    if not split:
        arguments.append("--no-split")
    figures = slate_json(*arguments)
    check_corner(figures, corner, "slate equations")
    return figures


def paper(corner: str) -> dict:
    figures = slate_json("paper", "--corner", corner)
    check_corner(figures, corner, "slate paper")
    return figures


def check_corner(figures: dict, corner: str, source: str) -> None:
    if figures.get("corner") != corner:
        raise CompareError(f"{source} answered for corner {figures.get('corner')!r}, not {corner!r}")


def field(data: dict, *path: str | int) -> float | dict | list:
    """The entry at `path` in JSON, or CompareError naming what is missing."""
    here = data
    for step in path:
        try:
            here = here[step]
        except (KeyError, IndexError, TypeError):
            raise CompareError(f"the equations' JSON has no {'.'.join(map(str, path))}") from None
    return here


def number(data: dict, *path: str | int) -> float:
    value = field(data, *path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{'.'.join(map(str, path))} = {value!r} in the equations' JSON is not a number")
    return float(value)


def entry_at(entries: list, what: str, **where: float) -> dict:
    """The one entry of `entries` whose fields equal `where`."""
    found = [
        entry
        for entry in entries
        if all(isinstance(entry.get(k), (int, float)) and abs(entry[k] - v) < 1e-9 for k, v in where.items())
    ]
    if len(found) != 1:
        place = ", ".join(f"{k} {v:g}" for k, v in where.items())
        raise CompareError(f"the equations' JSON has {len(found)} {what} entries at {place}, not one")
    return found[0]

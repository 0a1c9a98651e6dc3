"""The coupling between two nets of a cell, piece by piece.

A plan cuts the vias that join the pieces of each net, labels every piece, and gives the
schematic whose ports are those labels, so that `signoff extract` matches the parted cell
and gives every pair of pieces its own wiring capacitor. The plan is drawn for one layout:
a cut or a label that finds nothing to act on fails, so a plan never splits a layout it
was not made for.
"""

from __future__ import annotations

import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from benches.design.coupling import CouplingError, Piece, extract, parse_extracted
from benches.spice import ROOT

# GDS layer and datatype of each drawn layer a plan may name, from the kit's layer map.
# Labels lie on datatype 25 of their metal.
LAYERS = {
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
LABEL_DATATYPE = 25
KIT = "ihp-sg13g2"


@dataclass(frozen=True)
class Cut:
    layer: str
    at: tuple[float, float]


@dataclass(frozen=True)
class Clear:
    layer: str
    box: tuple[float, float, float, float]


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    at: tuple[float, float]


@dataclass(frozen=True)
class Plan:
    source: str
    cell: str
    layout: Path
    # The two nets split, named by the start of their pieces' labels
    first: str
    second: str
    ports: str
    schematic: str
    cuts: tuple[Cut, ...]
    clears: tuple[Clear, ...]
    labels: tuple[Label, ...]
    unlabel: tuple[str, ...]


# Plan

def _text(entry: dict, key: str, place: str) -> str:
    found = entry.get(key)
    if not isinstance(found, str) or not found.strip():
        raise CouplingError(f"{place}: {key} = {found!r} is not a text")
    return found


def _layer(entry: dict, place: str, metals_only: bool = False) -> str:
    layer = _text(entry, "layer", place)
    allowed = METALS if metals_only else tuple(LAYERS)
    if layer not in allowed:
        raise CouplingError(f"{place}: layer {layer!r} is none of {', '.join(allowed)}")
    return layer


def _numbers(entry: dict, key: str, count: int, place: str) -> tuple[float, ...]:
    found = entry.get(key)
    if (
        not isinstance(found, list)
        or len(found) != count
        or any(isinstance(x, bool) or not isinstance(x, (int, float)) for x in found)
    ):
        raise CouplingError(f"{place}: {key} = {found!r} is not {count} numbers in um")
    return tuple(float(x) for x in found)


def read_plan(path: Path) -> Plan:
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CouplingError(f"cannot read the plan {path}: {error}") from error
    place = str(path)
    cuts = tuple(
        Cut(_layer(entry, f"{place}, cut {n}"), _numbers(entry, "at", 2, f"{place}, cut {n}"))
        for n, entry in enumerate(data.get("cut", []), 1)
    )
    clears = tuple(
        Clear(_layer(entry, f"{place}, clear {n}"), _numbers(entry, "box", 4, f"{place}, clear {n}"))
        for n, entry in enumerate(data.get("clear", []), 1)
    )
    labels = tuple(
        Label(
            _layer(entry, f"{place}, label {n}", metals_only=True),
            _text(entry, "text", f"{place}, label {n}"),
            _numbers(entry, "at", 2, f"{place}, label {n}"),
        )
        for n, entry in enumerate(data.get("label", []), 1)
    )
    unlabel = data.get("unlabel", [])
    if not isinstance(unlabel, list) or not all(isinstance(text, str) for text in unlabel):
        raise CouplingError(f"{place}: unlabel = {unlabel!r} is not a list of labels")
    if not cuts:
        raise CouplingError(f"{place} cuts nothing, so it splits no net")
    return Plan(
        place,
        _text(data, "cell", place),
        ROOT / _text(data, "layout", place),
        _text(data, "first", place),
        _text(data, "second", place),
        _text(data, "ports", place),
        _text(data, "schematic", place),
        cuts,
        clears,
        labels,
        tuple(unlabel),
    )


# Parted layout

def _box(layout: db.Layout, left: float, bottom: float, right: float, top: float) -> db.Box:
    return db.DBox(left, bottom, right, top).to_itype(layout.dbu)


def parted(plan: Plan, path: Path) -> None:
    """Writes the plan's cell to `path`, flattened, with its cuts, clears and labels."""
    layout = db.Layout()
    try:
        layout.read(str(plan.layout))
    except RuntimeError as error:
        raise CouplingError(f"cannot read {plan.layout}: {error}") from error
    top = layout.cell(plan.cell)
    if top is None:
        raise CouplingError(f"{plan.layout} has no cell {plan.cell}")
    top.flatten(True)

    def shapes(layer: str, datatype: int | None = None):
        number, drawn = LAYERS[layer]
        return top.shapes(layout.layer(number, drawn if datatype is None else datatype))

    for cut in plan.cuts:
        point = db.DPoint(*cut.at).to_itype(layout.dbu)
        found = [shape for shape in shapes(cut.layer).each() if shape.bbox().contains(point)]
        if not found:
            raise CouplingError(f"{plan.source}: no {cut.layer} at {cut.at} in {plan.layout}")
        for shape in found:
            shapes(cut.layer).erase(shape)

    for clear in plan.clears:
        region = db.Region(shapes(clear.layer)) - db.Region(_box(layout, *clear.box))
        shapes(clear.layer).clear()
        shapes(clear.layer).insert(region)

    for text in plan.unlabel:
        found = [
            (index, shape)
            for index in layout.layer_indexes()
            for shape in top.shapes(index).each()
            if shape.is_text() and shape.text_string == text
        ]
        if not found:
            raise CouplingError(f"{plan.source}: {plan.layout} has no label {text}")
        for index, shape in found:
            top.shapes(index).erase(shape)

    for label in plan.labels:
        point = db.DPoint(*label.at).to_itype(layout.dbu)
        if not any(shape.bbox().contains(point) for shape in shapes(label.layer).each()):
            raise CouplingError(f"{plan.source}: label {label.text} lies on no {label.layer} at {label.at}")
        shapes(label.layer, LABEL_DATATYPE).insert(db.Text(label.text, db.Trans(point.x, point.y)))

    layout.write(str(path))


# Extraction of the parted cell

def config_text(plan: Plan) -> str:
    return "\n".join(
        [
            'kind = "analog"',
            f'kit = "{KIT}"',
            "",
            "[[cell]]",
            f'name = "{plan.cell}"',
            f'layout = "{plan.cell}.gds"',
            f'schematic = "{plan.cell}.spice"',
            f'ports = "{plan.ports}"',
            "",
        ]
    )


def of_net(name: str, net: str) -> bool:
    return name == net or name.startswith(f"{net}_")


def pieces_of(wiring: tuple[tuple[str, str, float], ...], first: str, second: str) -> tuple[Piece, ...]:
    """The coupling of every piece of `first` to every piece of `second`, in fF, largest
    first, with lines of one pair in either order summed."""
    between: dict[tuple[str, str], float] = {}
    for a, b, capacitance in wiring:
        if of_net(b, first) and of_net(a, second):
            a, b = b, a
        if of_net(a, first) and of_net(b, second):
            between[(a, b)] = between.get((a, b), 0.0) + capacitance * 1e15
    if not between:
        raise CouplingError(f"no wiring capacitor joins a piece of {first} to a piece of {second}")
    ordered = sorted(between.items(), key=lambda item: (-item[1], item[0]))
    return tuple(Piece(a, b, coupling) for (a, b), coupling in ordered)


def split(plan_path: Path, command: tuple[str, ...] = ("signoff",)) -> tuple[Piece, ...]:
    plan = read_plan(plan_path)
    with tempfile.TemporaryDirectory(prefix="pieces-") as folder:
        work = Path(folder)
        parted(plan, work / f"{plan.cell}.gds")
        (work / f"{plan.cell}.spice").write_text(plan.schematic)
        (work / "pieces.toml").write_text(config_text(plan))
        paths = extract([plan.cell], command=command, folder=work / "extracted", config="pieces.toml", root=work)
        extracted = parse_extracted(paths[plan.cell].read_text(), plan.cell, str(plan_path))
    return pieces_of(extracted.wiring, plan.first, plan.second)


def main(arguments: list[str] | None = None) -> int:
    given = sys.argv[1:] if arguments is None else arguments
    if len(given) != 1:
        print("usage: python -m benches.design.pieces PLAN", file=sys.stderr)
        return 2
    try:
        found = split(Path(given[0]))
    except CouplingError as error:
        print(f"benches.design.pieces: {error}", file=sys.stderr)
        return 1
    for piece in found:
        print(f"{piece.first} to {piece.second}: {piece.coupling_ff * 1e3:.2f} aF")
    print(f"all pieces: {sum(piece.coupling_ff for piece in found) * 1e3:.2f} aF")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Floorplan contract of the cells that the array tiler abuts.

Each cell is read from its own GDS file with klayout.db, and every check raises
FloorplanError with the cells and the geometry found, in um. The metal touching
each shared edge of the tiled array must meet the same layer over the same
intervals from the other side, the select pair must keep clear of the side edges,
and the rails and ports must be found on their layers.
"""

from pathlib import Path
from typing import NamedTuple

import klayout.db as db

OUTLINE = (189, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}
METAL2 = METALS["Metal2"]
METAL2_LABEL = (10, 25)
METAL3 = METALS["Metal3"]
METAL3_LABEL = (30, 25)
METAL_LABELS = ((8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25))

CHANNELS = 8
STRAPS = tuple(f"sel_strap_{channel}" for channel in range(CHANNELS))

# Rows of a column above its strap, bottom to top, and whether each is mirrored
ROWS = (("sh_cell_ref", False), ("sh_cell", False), ("hold_cell", False), ("hold_cell", True))
CELLS = ("sh_cell_ref", "sh_cell", "hold_cell", *STRAPS, "strap_end", "bias_tap")

RAILS = {
    "sh_cell_ref": ("vdd", "vss", "in", "vbp"),
    "sh_cell": ("vdd", "vss", "in", "vbp"),
    "hold_cell": ("vdd", "vss", "xfer", "xferb"),
}
PORTS = {
    "sh_cell_ref": ("hold", "out"),
    "sh_cell": ("hold", "out"),
    "hold_cell": ("in", "hold"),
}
SELECTS = ("sel", "selb")

# Edges of the outline that the select tracks of each cell must reach
SELECT_REACH = {"sh_cell_ref": ("bottom", "top"), "sh_cell": ("bottom",)}
SIDE_CLEARANCE_UM = 0.3

VERTICAL_SIDES = ("left", "right")
MIRRORED_SIDE = {"left": "right", "right": "left"}


class FloorplanError(Exception):
    pass


class Piece(NamedTuple):
    cell: str
    side: str
    mirrored: bool = False


class Edge(NamedTuple):
    name: str
    pieces: tuple


class Side(NamedTuple):
    name: str
    axis: str
    length: int
    dbu: float
    spans: dict


def edge(cell, side, mirrored=False):
    name = f"the {side} edge of {'the mirrored ' if mirrored else ''}{cell}"
    return Edge(name, (Piece(cell, side, mirrored),))


def column(channel, side):
    rows = ((STRAPS[channel], False), *ROWS)
    return Edge(f"the {side} edge of column {channel}", tuple(Piece(cell, side, mirrored) for cell, mirrored in rows))


def _abutments():
    pairs = []

    # Each cell beside a copy of itself
    for cell, mirrored in ROWS:
        pairs.append((edge(cell, "right", mirrored), edge(cell, "left", mirrored)))
    for left, right in zip(STRAPS, STRAPS[1:]):
        pairs.append((edge(left, "right"), edge(right, "left")))

    # Rows stacked in the column
    first_row, first_mirrored = ROWS[0]
    for strap in STRAPS:
        pairs.append((edge(strap, "top"), edge(first_row, "bottom", first_mirrored)))
    for (lower, lower_mirrored), (upper, upper_mirrored) in zip(ROWS, ROWS[1:]):
        pairs.append((edge(lower, "top", lower_mirrored), edge(upper, "bottom", upper_mirrored)))

    # End cells against the outer columns
    pairs.append((edge("bias_tap", "right"), column(0, "left")))
    pairs.append((column(CHANNELS - 1, "right"), edge("strap_end", "left")))
    return tuple(pairs)


ABUTMENTS = _abutments()


def read_layout(path, name=None):
    path = Path(path)
    name = name or path.stem
    if not path.is_file():
        raise FloorplanError(f"{path} is missing, so the floorplan of {name} cannot be checked")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FloorplanError(f"{path} cannot be read as a layout: {error}") from error
    if layout.cell(name) is None:
        raise FloorplanError(f"{path} holds no cell named {name}")
    return layout


def read_cells(directory, names=CELLS):
    return {name: read_layout(Path(directory) / f"{name}.gds", name) for name in names}


def _layout(cells, name):
    if name not in cells:
        raise FloorplanError(f"no layout of {name} was read, so its edges cannot be checked")
    return cells[name]


def _cell(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise FloorplanError(f"the layout holds no cell named {name}")
    return cell


def _layer(cell, layer):
    return cell.layout().find_layer(db.LayerInfo(*layer))


def _um(dbu, value):
    return f"{value * dbu:.3f}"


def _box_um(cell, box):
    dbu = cell.layout().dbu
    return "(" + ", ".join(_um(dbu, v) for v in (box.left, box.bottom, box.right, box.top)) + ") um"


def _metal(cell, layer):
    index = _layer(cell, layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _labels(cell, layer, port):
    index = _layer(cell, layer)
    if index is None:
        return []
    return [
        db.Point(shape.text.x, shape.text.y)
        for shape in cell.shapes(index).each(db.Shapes.STexts)
        if shape.text.string == port
    ]


def _bands(polygon, vertical):
    # Slice with horizontal cuts, rotated a quarter turn for vertical bands
    turn = db.Trans(db.Trans.R90) if vertical else db.Trans()
    pieces = polygon.transformed(turn).decompose_trapezoids(db.Polygon.TD_simple)
    return [piece.transformed(turn.inverted()).bbox() for piece in pieces if piece.is_box()]


def _bands_under(cell, layer, point, vertical):
    return [
        band
        for polygon in _metal(cell, layer).each()
        if polygon.inside(point)
        for band in _bands(polygon, vertical)
        if band.contains(point)
    ]


def outline(layout, name):
    cell = _cell(layout, name)
    index = _layer(cell, OUTLINE)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    where = f"prBoundary ({OUTLINE[0]}/{OUTLINE[1]})"
    if region.count() != 1:
        raise FloorplanError(f"the outline of {name} must be one shape on {where}, found {region.count()}")
    if not region.is_box():
        raise FloorplanError(f"the outline of {name} on {where} is not a rectangle")
    return region.bbox()


def check_rail(layout, name, port):
    cell = _cell(layout, name)
    box = outline(layout, name)
    points = _labels(cell, METAL3_LABEL, port)
    if not points:
        raise FloorplanError(f"rail {port} of {name} has no label on Metal3 ({METAL3_LABEL[0]}/{METAL3_LABEL[1]})")

    for point in points:
        bands = _bands_under(cell, METAL3, point, vertical=False)
        if not bands:
            raise FloorplanError(
                f"the label of rail {port} of {name} at y = {_um(layout.dbu, point.y)} um lies on no Metal3"
            )
        if not any(band.left <= box.left and band.right >= box.right for band in bands):
            widest = max(bands, key=lambda band: band.width())
            raise FloorplanError(
                f"rail {port} of {name} spans {_box_um(cell, widest)} on Metal3 and does not cross "
                f"the outline {_box_um(cell, box)}"
            )


def check_select_track(layout, name, port, reach=("bottom", "top"), clearance_um=SIDE_CLEARANCE_UM):
    cell = _cell(layout, name)
    box = outline(layout, name)
    clearance = round(clearance_um / layout.dbu)
    points = _labels(cell, METAL2_LABEL, port)
    if not points:
        raise FloorplanError(
            f"select {port} of {name} has no label on Metal2 ({METAL2_LABEL[0]}/{METAL2_LABEL[1]})"
        )

    def reaches(band):
        return ("bottom" not in reach or band.bottom <= box.bottom) and ("top" not in reach or band.top >= box.top)

    for point in points:
        bands = _bands_under(cell, METAL2, point, vertical=True)
        if not bands:
            raise FloorplanError(
                f"the label of select {port} of {name} at x = {_um(layout.dbu, point.x)} um lies on no Metal2"
            )
        full = [band for band in bands if reaches(band)]
        if not full:
            tallest = max(bands, key=lambda band: band.height())
            raise FloorplanError(
                f"select {port} of {name} runs {_box_um(cell, tallest)} on Metal2 and does not reach "
                f"the {' and '.join(reach)} edge of the outline {_box_um(cell, box)}"
            )
        if not any(band.left >= box.left + clearance and band.right <= box.right - clearance for band in full):
            raise FloorplanError(
                f"select {port} of {name} runs {_box_um(cell, full[0])} on Metal2, closer than "
                f"{clearance_um} um to a side edge of the outline {_box_um(cell, box)}"
            )


def check_strap_clearance(layout, name, clearance_um=SIDE_CLEARANCE_UM):
    cell = _cell(layout, name)
    box = outline(layout, name)
    clearance = round(clearance_um / layout.dbu)
    tracks = _metal(cell, METAL2)
    if tracks.is_empty():
        raise FloorplanError(f"{name} has no Metal2, so its select tracks cannot be checked")

    for polygon in tracks.each():
        found = polygon.bbox()
        if found.left < box.left + clearance or found.right > box.right - clearance:
            raise FloorplanError(
                f"Metal2 of {name} at {_box_um(cell, found)} is closer than {clearance_um} um "
                f"to a side edge of the outline {_box_um(cell, box)}"
            )


def check_label(layout, name, port, layers=METAL_LABELS):
    cell = _cell(layout, name)
    if not any(_labels(cell, layer, port) for layer in layers):
        names = ", ".join(f"{layer}/{datatype}" for layer, datatype in layers)
        raise FloorplanError(f"port {port} of {name} has no label on any metal label layer ({names})")


def _merge(spans):
    merged = []
    for start, end in sorted(spans):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def _on_line(polygon_edge, box, side):
    if side in VERTICAL_SIDES:
        x = box.left if side == "left" else box.right
        if polygon_edge.x1 == polygon_edge.x2 == x:
            return tuple(sorted((polygon_edge.y1 - box.bottom, polygon_edge.y2 - box.bottom)))
    else:
        y = box.bottom if side == "bottom" else box.top
        if polygon_edge.y1 == polygon_edge.y2 == y:
            return tuple(sorted((polygon_edge.x1 - box.left, polygon_edge.x2 - box.left)))
    return None


def _piece_spans(cells, piece):
    layout = _layout(cells, piece.cell)
    cell = _cell(layout, piece.cell)
    box = outline(layout, piece.cell)
    vertical = piece.side in VERTICAL_SIDES
    length = box.height() if vertical else box.width()

    # Mirroring left to right swaps the side edges and turns x into W - x on the others
    side = MIRRORED_SIDE[piece.side] if piece.mirrored and vertical else piece.side

    spans = {}
    for metal, layer in METALS.items():
        # Clip to the outline, so that metal running past the edge still touches it
        inside = _metal(cell, layer) & db.Region(box)
        found = []
        for polygon in inside.each():
            for polygon_edge in polygon.each_edge():
                span = _on_line(polygon_edge, box, side)
                if span:
                    found.append(span)
        if piece.mirrored and not vertical:
            found = [(length - end, length - start) for start, end in found]
        spans[metal] = found
    return length, layout.dbu, spans


def side_of(cells, where):
    axis = "y" if where.pieces[0].side in VERTICAL_SIDES else "x"
    offset, dbu, spans = 0, None, {metal: [] for metal in METALS}

    # Pieces follow one another along the edge, bottom to top or left to right
    for piece in where.pieces:
        length, piece_dbu, piece_spans = _piece_spans(cells, piece)
        if dbu is not None and piece_dbu != dbu:
            raise FloorplanError(
                f"{piece.cell} has a database unit of {piece_dbu} um and the cells before it {dbu} um, "
                f"so {where.name} cannot be put together"
            )
        dbu = piece_dbu
        for metal, found in piece_spans.items():
            spans[metal] += [(start + offset, end + offset) for start, end in found]
        offset += length

    return Side(where.name, axis, offset, dbu, {metal: _merge(found) for metal, found in spans.items()})


def _first_difference(spans, others):
    points = sorted({point for span in spans + others for point in span})
    for low, high in zip(points, points[1:]):
        middle = (low + high) / 2
        covered = [any(start <= middle <= end for start, end in found) for found in (spans, others)]
        if covered[0] != covered[1]:
            return low, high


def _spans_um(dbu, spans):
    if not spans:
        return "nothing"
    return ", ".join(f"({_um(dbu, start)}, {_um(dbu, end)})" for start, end in spans) + " um"


def check_abutment(cells, first, second):
    one, other = side_of(cells, first), side_of(cells, second)
    if one.dbu != other.dbu:
        raise FloorplanError(
            f"{one.name} has a database unit of {one.dbu} um and {other.name} {other.dbu} um, "
            f"so they cannot be compared"
        )
    dbu = one.dbu
    if one.length != other.length:
        raise FloorplanError(
            f"{one.name} is {_um(dbu, one.length)} um long and {other.name} {_um(dbu, other.length)} um, "
            f"so they cannot abut"
        )

    # First layer from Metal1 up, then the lowest place along the edge
    for metal in METALS:
        spans, others = one.spans[metal], other.spans[metal]
        if spans == others:
            continue
        low, high = _first_difference(spans, others)
        near = [[span for span in found if span[0] <= high and span[1] >= low] for found in (spans, others)]
        raise FloorplanError(
            f"{metal} does not meet across {one.name} and {other.name} at {one.axis} = {_um(dbu, low)} "
            f"to {_um(dbu, high)} um along the edge, where {one.name} has {_spans_um(dbu, near[0])} "
            f"and {other.name} has {_spans_um(dbu, near[1])}"
        )


def _collect(found, check, *args):
    try:
        check(*args)
    except FloorplanError as error:
        found.append(str(error))


def cell_problems(layout, name):
    checks = [(outline,)]
    checks += [(check_rail, port) for port in RAILS.get(name, ())]
    checks += [(check_select_track, port, SELECT_REACH[name]) for port in SELECTS if name in SELECT_REACH]
    checks += [(check_label, port) for port in PORTS.get(name, ())]
    if name in STRAPS:
        checks.append((check_strap_clearance,))

    found = []
    for check, *args in checks:
        _collect(found, check, layout, name, *args)
    return found


def problems(cells):
    found = []
    for name in CELLS:
        if name in cells:
            found += cell_problems(cells[name], name)
        else:
            found.append(f"no layout of {name} was read, so it cannot be checked")
    for first, second in ABUTMENTS:
        _collect(found, check_abutment, cells, first, second)
    return found

"""Floorplan contract of the stage-1 cell that the array tiler relies on.

The checks read a cell with klayout.db and raise FloorplanError with the port
and the geometry found. Global rails must cross the whole outline on Metal3,
and the local select pair must run from edge to edge on Metal2 while keeping
clear of the side edges, so that abutting columns never join their selects.
"""

from pathlib import Path

import klayout.db as db

OUTLINE = (189, 0)
METAL2 = (10, 0)
METAL2_LABEL = (10, 25)
METAL3 = (30, 0)
METAL3_LABEL = (30, 25)
METAL_LABELS = ((8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25))

CELL = "sh_cell"
RAILS = ("vdd", "vss", "in", "vbp")
SELECTS = ("sel", "selb")
OUTPUTS = ("hold", "out")
SIDE_CLEARANCE_UM = 0.3


class FloorplanError(Exception):
    pass


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"{path} is missing, so the floorplan cannot be checked")
    layout = db.Layout()
    layout.read(str(path))
    if layout.cell(CELL) is None:
        raise FloorplanError(f"{path} holds no cell named {CELL}")
    return layout


def _cell(layout):
    cell = layout.cell(CELL)
    if cell is None:
        raise FloorplanError(f"the layout holds no cell named {CELL}")
    return cell


def _layer(cell, layer):
    return cell.layout().find_layer(db.LayerInfo(*layer))


def _um(cell, value):
    return f"{value * cell.layout().dbu:.3f}"


def _box_um(cell, box):
    return "(" + ", ".join(_um(cell, v) for v in (box.left, box.bottom, box.right, box.top)) + ") um"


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


def outline(layout):
    cell = _cell(layout)
    index = _layer(cell, OUTLINE)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    where = f"prBoundary ({OUTLINE[0]}/{OUTLINE[1]})"
    if region.count() != 1:
        raise FloorplanError(f"the outline must be one shape on {where}, found {region.count()}")
    if not region.is_box():
        raise FloorplanError(f"the outline on {where} is not a rectangle")
    return region.bbox()


def check_rail(layout, port):
    cell = _cell(layout)
    box = outline(layout)
    points = _labels(cell, METAL3_LABEL, port)
    if not points:
        raise FloorplanError(f"rail {port} has no label on Metal3 ({METAL3_LABEL[0]}/{METAL3_LABEL[1]})")

    for point in points:
        bands = _bands_under(cell, METAL3, point, vertical=False)
        if not bands:
            raise FloorplanError(f"the label of rail {port} at y = {_um(cell, point.y)} um lies on no Metal3")
        if not any(band.left <= box.left and band.right >= box.right for band in bands):
            widest = max(bands, key=lambda band: band.width())
            raise FloorplanError(
                f"rail {port} spans {_box_um(cell, widest)} on Metal3 and does not cross "
                f"the outline {_box_um(cell, box)}"
            )


def check_select_track(layout, port, clearance_um=SIDE_CLEARANCE_UM):
    cell = _cell(layout)
    box = outline(layout)
    clearance = round(clearance_um / layout.dbu)
    points = _labels(cell, METAL2_LABEL, port)
    if not points:
        raise FloorplanError(f"select {port} has no label on Metal2 ({METAL2_LABEL[0]}/{METAL2_LABEL[1]})")

    for point in points:
        bands = _bands_under(cell, METAL2, point, vertical=True)
        if not bands:
            raise FloorplanError(f"the label of select {port} at x = {_um(cell, point.x)} um lies on no Metal2")
        full = [band for band in bands if band.bottom <= box.bottom and band.top >= box.top]
        if not full:
            tallest = max(bands, key=lambda band: band.height())
            raise FloorplanError(
                f"select {port} runs {_box_um(cell, tallest)} on Metal2 and does not reach "
                f"both the bottom and top edges of the outline {_box_um(cell, box)}"
            )
        if not any(band.left >= box.left + clearance and band.right <= box.right - clearance for band in full):
            raise FloorplanError(
                f"select {port} runs {_box_um(cell, full[0])} on Metal2, closer than "
                f"{clearance_um} um to a side edge of the outline {_box_um(cell, box)}"
            )


def check_label(layout, port, layers=METAL_LABELS):
    cell = _cell(layout)
    if not any(_labels(cell, layer, port) for layer in layers):
        names = ", ".join(f"{layer}/{datatype}" for layer, datatype in layers)
        raise FloorplanError(f"port {port} has no label on any metal label layer ({names})")


def problems(layout):
    checks = [(check_rail, port) for port in RAILS]
    checks += [(check_select_track, port) for port in SELECTS]
    checks += [(check_label, port) for port in OUTPUTS]
    found = []
    for check, port in checks:
        try:
            check(layout, port)
        except FloorplanError as error:
            found.append(str(error))
    return found

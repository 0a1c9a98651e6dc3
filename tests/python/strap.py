"""Connectivity check of the select strap cells, which hold wiring and no device.

LVS of sel_strap_0 to sel_strap_7 and strap_end stays pending because the sign-off
tool refuses a schematic without a device, so this check stands in. It reads one
strap cell with klayout.db, joins its Metal2 and Metal3 through Via2 into nets and
raises StrapError, with every finding in um, unless each bus track is a net of its
own and the select ties land where the column expects them.
"""

import re
from pathlib import Path

import klayout.db as db

OUTLINE = (189, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_LABEL = (30, 25)

CHANNELS = 8
STRAP_NAME = re.compile(r"sel_strap_(\d+)")
END_NAME = "strap_end"
SEL_X_UM = 0.6
SELB_X_UM = 1.2

ROWS_BELOW_HOLD = ("sel_strap_0", "sh_cell_ref", "sh_cell")
HOLD_NAME = "hold_cell"
HOLD_ROWS = 2
TIE_RAILS = ("xfer", "xferb")


class StrapError(Exception):
    pass


def bus_names(channels=CHANNELS):
    return [name for k in range(channels) for name in (f"sel[{k}]", f"selb[{k}]")]


def _is_strap(name):
    match = STRAP_NAME.fullmatch(name)
    return name == END_NAME or (match is not None and int(match.group(1)) < CHANNELS)


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise StrapError(f"{path} is missing, so the strap cells cannot be checked")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StrapError(f"{path} cannot be read as GDS: {error}") from None
    return layout


def _top_cell(layout, where):
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise StrapError(f"{where} must hold one top cell, found {len(tops)} ({', '.join(tops) or 'none'})")
    return layout.cell(tops[0])


def _strap_cell(layout, where="the layout"):
    cell = _top_cell(layout, where)
    if not _is_strap(cell.name):
        raise StrapError(
            f"{where} holds {cell.name}, which is not a strap cell "
            f"(sel_strap_0 to sel_strap_{CHANNELS - 1} or {END_NAME})"
        )
    return cell


def read_layout(path):
    layout = _read(path)
    _strap_cell(layout, str(path))
    return layout


def _region(cell, layer):
    index = cell.layout().find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _labels(cell):
    index = cell.layout().find_layer(db.LayerInfo(*METAL3_LABEL))
    found = {}
    if index is not None:
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            found.setdefault(text.string, []).append(db.Point(text.x, text.y))
    return found


def outline(cell):
    region = _region(cell, OUTLINE)
    where = f"prBoundary ({OUTLINE[0]}/{OUTLINE[1]}) of {cell.name}"
    if region.count() != 1 or not region.is_box():
        raise StrapError(f"the outline on {where} must be one rectangle, found {region.count()} shapes")
    return region.bbox()


class Nets:
    """Metal2 and Metal3 pieces of one cell, joined through Via2."""

    def __init__(self, cell):
        self.cell = cell
        self.dbu = cell.layout().dbu
        self.box = outline(cell)
        self.pieces = [(layer, polygon) for layer in (METAL2, METAL3) for polygon in _region(cell, layer).each()]
        self._parent = list(range(len(self.pieces)))

        # join through each via
        for via in _region(cell, VIA2).each():
            cut = db.Region(via)
            landed = [i for i, (_, polygon) in enumerate(self.pieces) if not (db.Region(polygon) & cut).is_empty()]
            for index in landed[1:]:
                self._parent[self._root(index)] = self._root(landed[0])

        self.labels = _labels(cell)
        self.bands = self._bands()
        self.crossings = self._top_crossings()

    def _root(self, index):
        while self._parent[index] != index:
            self._parent[index] = self._parent[self._parent[index]]
            index = self._parent[index]
        return index

    def net_at(self, layer, point):
        for index, (piece_layer, polygon) in enumerate(self.pieces):
            if piece_layer == layer and polygon.inside(point):
                return self._root(index)
        return None

    def _bands(self):
        # Full-width Metal3 bands are found as the heights that no gap in the metal reaches.
        box = self.box
        gaps = (db.Region(box) - _region(self.cell, METAL3)).each()
        spans = sorted((max(gap.bbox().bottom, box.bottom), min(gap.bbox().top, box.top)) for gap in gaps)
        free = []
        y = box.bottom
        for bottom, top in spans:
            if bottom > y:
                free.append((y, bottom))
            y = max(y, top)
        if y < box.top:
            free.append((y, box.top))
        middle = box.center().x
        return [(bottom, top, self.net_at(METAL3, db.Point(middle, (bottom + top) // 2))) for bottom, top in free]

    def _top_crossings(self):
        box = self.box
        strip = db.Region(db.Box(box.left, box.top - 1, box.right, box.top))
        crossings = []
        for piece in (_region(self.cell, METAL2) & strip).each():
            edge = piece.bbox()
            net = self.net_at(METAL2, db.Point((edge.left + edge.right) // 2, box.top - 1))
            crossings.append((edge.left, edge.right, net))
        return sorted(crossings)

    def band_at(self, y):
        for band in self.bands:
            if band[0] <= y <= band[1]:
                return band
        return None

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def spans(self, pairs):
        text = [f"{self.um(low)} to {self.um(high)}" for low, high, *_ in pairs]
        return (", ".join(text[:-1]) + " and " if len(text) > 1 else "") + text[-1] + " um"

    def names_on(self, net):
        return [name for name in bus_names() if any(self.net_at(METAL3, p) == net for p in self.labels.get(name, []))]

    def geometry(self, net):
        parts = []
        bands = [band for band in self.bands if band[2] == net]
        if bands:
            parts.append(f"Metal3 across the cell at y {self.spans(bands)}")
        crossings = [crossing for crossing in self.crossings if crossing[2] == net]
        if crossings:
            parts.append(f"Metal2 at the top edge at x {self.spans(crossings)}")
        return " and ".join(parts) or "no full track"

    def describe(self, net):
        names = self.names_on(net)
        title = f"the net of {' and '.join(names)}" if names else "an unlabelled net"
        return f"{title} with {self.geometry(net)}"


def _bus_labels(nets, names):
    findings = []
    found = {}
    for name in names:
        points = nets.labels.get(name, [])
        if not points:
            findings.append(f"{name} has no label on Metal3 ({METAL3_LABEL[0]}/{METAL3_LABEL[1]})")
            continue
        where = ", ".join(f"({nets.um(p.x)}, {nets.um(p.y)})" for p in points)
        if len(points) > 1:
            findings.append(f"{name} is labelled {len(points)} times, at {where} um")
            continue
        net = nets.net_at(METAL3, points[0])
        band = nets.band_at(points[0].y)
        if net is None:
            findings.append(f"the label of {name} at {where} um lies on no Metal3")
        elif band is None or band[2] != net:
            findings.append(f"the label of {name} at {where} um lies on Metal3 that does not cross the cell")
        else:
            found[name] = (net, band)

    # one net per bus label
    shared = {}
    for name, (net, _) in found.items():
        shared.setdefault(net, []).append(name)
    for net, together in shared.items():
        if len(together) > 1:
            findings.append(f"{' and '.join(together)} are one net with {nets.geometry(net)}")
    return found, findings


def _own_bands(found):
    allowed = {}
    for net, band in found.values():
        allowed.setdefault(net, []).append(band)
    return allowed


def _joined_bands(nets, allowed):
    findings = []
    for net in dict.fromkeys(band[2] for band in nets.bands):
        bands = [band for band in nets.bands if band[2] == net]
        names = nets.names_on(net)
        if names:
            extra = [band for band in bands if band not in allowed.get(net, ())]
            if extra:
                findings.append(
                    f"the net of {' and '.join(names)} also reaches Metal3 across the cell at y {nets.spans(extra)}"
                )
        elif len(bands) > 1:
            findings.append(f"Metal3 across the cell at y {nets.spans(bands)} forms one net")
    return findings


def _fail(cell, findings):
    if findings:
        raise StrapError(f"{cell.name} fails its connectivity check:\n  " + "\n  ".join(findings))


def check_select_strap(layout):
    cell = _strap_cell(layout)
    match = STRAP_NAME.fullmatch(cell.name)
    if match is None:
        raise StrapError(f"{cell.name} is not a select strap sel_strap_k")
    channel = int(match.group(1))
    nets = Nets(cell)
    found, findings = _bus_labels(nets, bus_names())
    allowed = _own_bands(found)
    findings += _joined_bands(nets, allowed)

    # the channel's pair at the top edge
    expected = {f"sel[{channel}]": SEL_X_UM, f"selb[{channel}]": SELB_X_UM}
    targets = []
    for name, x_um in expected.items():
        if name not in found:
            continue
        net = found[name][0]
        x = round(x_um / nets.dbu)
        targets.append((net, x))
        if not any(crossing[2] == net and crossing[0] <= x <= crossing[1] for crossing in nets.crossings):
            findings.append(
                f"{name} does not reach the top edge on Metal2 at x = {x_um:.3f} um, its net has {nets.geometry(net)}"
            )
    for left, right, net in nets.crossings:
        if not any(net == target and left <= x <= right for target, x in targets):
            findings.append(f"Metal2 reaches the top edge at x {nets.spans([(left, right)])} on {nets.describe(net)}")

    _fail(cell, findings)


def check_end_cell(layout, xfer_um, xferb_um):
    cell = _strap_cell(layout)
    if cell.name != END_NAME:
        raise StrapError(f"{cell.name} is not the end cell {END_NAME}")
    last = CHANNELS - 1
    ties = ((f"sel[{last}]", "xfer", list(xfer_um)), (f"selb[{last}]", "xferb", list(xferb_um)))
    for _, rail, heights in ties:
        if not heights:
            raise StrapError(f"the heights of the {rail} rails are needed to check {END_NAME}")

    nets = Nets(cell)
    found, findings = _bus_labels(nets, [name for name, _, _ in ties])
    allowed = _own_bands(found)

    # each tie onto its rails
    for name, rail, heights in ties:
        if name not in found:
            continue
        net = found[name][0]
        for height in heights:
            band = nets.band_at(round(height / nets.dbu))
            if band is None:
                findings.append(f"no Metal3 crosses {END_NAME} at the {rail} height y = {height:.3f} um")
            elif band[2] != net:
                findings.append(
                    f"{name} does not reach the {rail} rail at y = {height:.3f} um, "
                    f"which is on {nets.describe(band[2])}"
                )
            else:
                allowed[net].append(band)

    findings += _joined_bands(nets, allowed)
    _fail(cell, findings)


def tie_heights(directory):
    """Heights in um of the xfer and xferb rails in the two hold rows of the column."""
    directory = Path(directory)
    bottom = 0.0
    for name in ROWS_BELOW_HOLD:
        layout = _read(directory / f"{name}.gds")
        bottom += outline(_named(layout, name, directory)).height() * layout.dbu

    layout = _read(directory / f"{HOLD_NAME}.gds")
    hold = _named(layout, HOLD_NAME, directory)
    height = outline(hold).height() * layout.dbu
    labels = _labels(hold)

    # The reference row is mirrored about a vertical axis, so its rails keep their heights.
    heights = {}
    for rail in TIE_RAILS:
        points = labels.get(rail, [])
        if len(points) != 1:
            raise StrapError(f"{HOLD_NAME} must label its {rail} rail once on Metal3, found {len(points)} labels")
        heights[rail] = [bottom + row * height + points[0].y * layout.dbu for row in range(HOLD_ROWS)]
    return heights


def _named(layout, name, directory):
    cell = layout.cell(name)
    if cell is None:
        raise StrapError(f"{directory / (name + '.gds')} holds no cell named {name}")
    return cell

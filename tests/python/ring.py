"""Guard ring check of the sampler array.

The kit's DRC and LVS do not ask for a guard ring, so this check holds the array to the
plan's rule. It reads the array's GDS flattened with klayout.db, finds the closed p+ ring
on Activ, pSD and Metal1 with Cont along it, and raises RingError, with every finding in
um, unless the ring's Activ keeps the kit's least width Act.a, every other device shape
lies in the ring's hole and the ring's Metal1 reaches a Metal3 shape labelled vss.
"""

import json
import os
import sys
from pathlib import Path

import klayout.db as db

TOP = "sampler_array"
KIT = "ihp-sg13g2"
RULES_FILE = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
LEAST_WIDTH_KEY = "Act_a"
LEAST_WIDTH_RULE = "Act.a"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
}
METAL3_LABEL = (30, 25)
TIE_NET = "vss"

RING_LAYERS = ("Activ", "Metal1", "pSD")
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1")
TIE_PATH = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
SIDES = ("left", "bottom", "right", "top")

# Places listed in one finding, the rest are counted
SHOWN = 4


class RingError(Exception):
    def __init__(self, findings):
        self.findings = [findings] if isinstance(findings, str) else list(findings)
        super().__init__(self._text())

    def _text(self):
        if len(self.findings) == 1:
            return self.findings[0]
        return f"{len(self.findings)} faults\n  " + "\n  ".join(self.findings)


def named(layer):
    number, datatype = LAYERS[layer]
    return f"{layer} ({number}/{datatype})"


def least_width_um(pdk_root):
    """Act.a of the kit's DRC rule table, in um."""
    if not pdk_root:
        raise RingError(f"PDK_ROOT is not set, so the least Activ width {LEAST_WIDTH_RULE} cannot be read")
    path = Path(pdk_root) / KIT / RULES_FILE
    if not path.is_file():
        raise RingError(f"the kit's rule table {path} is missing, so the least Activ width cannot be read")
    try:
        table = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RingError(f"the kit's rule table {path} cannot be parsed: {error}") from None

    rules = table.get("drc_rules") if isinstance(table, dict) else None
    if not isinstance(rules, dict):
        raise RingError(f"the kit's rule table {path} has no drc_rules section")
    if LEAST_WIDTH_KEY not in rules:
        raise RingError(f"the kit's rule table {path} has no rule {LEAST_WIDTH_KEY} under drc_rules")
    value = rules[LEAST_WIDTH_KEY]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise RingError(f"rule {LEAST_WIDTH_KEY} in {path} is {value!r}, not a width in um")
    return float(value)


def read_array(path):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path} is missing, so the guard ring cannot be checked")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path} cannot be read as GDS: {error}") from None
    top_cell(layout, path)
    return layout


def top_cell(layout, where="the layout"):
    cell = layout.cell(TOP)
    if cell is None:
        found = ", ".join(sorted(each.name for each in layout.each_cell())) or "no cell"
        raise RingError(f"{where} holds no cell named {TOP}, only {found}")
    return cell


class Places:
    """Boxes in database units, written in um."""

    def __init__(self, dbu):
        self.dbu = dbu

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def box(self, box):
        return (
            f"x {self.um(box.left)} to {self.um(box.right)} um, "
            f"y {self.um(box.bottom)} to {self.um(box.top)} um"
        )

    def boxes(self, boxes):
        boxes = sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))
        text = " and ".join(self.box(box) for box in boxes[:SHOWN])
        if len(boxes) > SHOWN:
            text += f" and {len(boxes) - SHOWN} more"
        return text


def _flat(cell, layer):
    index = cell.layout().find_layer(db.LayerInfo(*LAYERS[layer]))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _loop(region):
    # The ring is taken as the widest polygon with a hole, so that a ring-shaped device
    # in the array cannot stand in for it.
    loops = [polygon for polygon in region.each() if polygon.holes() > 0]
    return max(loops, key=lambda polygon: polygon.bbox().area(), default=None)


def _is_closed(region):
    return any(polygon.holes() > 0 for polygon in region.each())


def _holes(polygon):
    return db.Region([db.Polygon(list(polygon.each_point_hole(hole))) for hole in range(polygon.holes())])


def _openings(reference, region):
    """Boxes of the pieces of the reference loop that the region leaves bare and that cut it open."""
    loop = db.Region(reference)
    cuts = []
    for piece in (loop - region).each():
        if not _is_closed(loop - db.Region(piece)):
            cuts.append(piece.bbox())
    return cuts


def _reference(loops, regions):
    # Gaps are placed against Activ or Metal1 before pSD, whose margin around the Activ
    # would join every gap into one piece the size of the ring.
    if loops["Activ"] is not None:
        return "Activ", loops["Activ"]
    if loops["Metal1"] is not None:
        return "Metal1", loops["Metal1"]
    either = _loop(regions["Activ"] | regions["Metal1"])
    if either is not None:
        return "Activ and Metal1", either
    return "pSD", loops["pSD"]


def _find_loops(cell, regions, places):
    loops = {layer: _loop(regions[layer]) for layer in RING_LAYERS}
    if all(loop is None for loop in loops.values()):
        names = ", ".join(named(layer) for layer in RING_LAYERS[:-1]) + f" or {named(RING_LAYERS[-1])}"
        raise RingError(f"no closed loop of {names} surrounds {cell.name}")

    findings = []
    for layer in RING_LAYERS:
        loop = loops[layer]
        if loop is not None:
            if loop.holes() != 1:
                where = places.boxes(hole.bbox() for hole in _holes(loop).each())
                findings.append(f"{named(layer)} of the ring encloses {loop.holes()} holes, at {where}, not one")
            continue

        # an open layer against a closed one
        reference_name, reference = _reference(loops, regions)
        if (db.Region(reference) & regions[layer]).is_empty():
            findings.append(f"the ring has no {named(layer)}, which is missing all along its {reference_name}")
            continue
        cuts = _openings(reference, regions[layer])
        if cuts:
            findings.append(f"{named(layer)} of the ring is open at {places.boxes(cuts)}")
        else:
            findings.append(f"{named(layer)} forms no closed loop along the ring's {reference_name}")

    if findings:
        raise RingError(findings)
    return loops


def _contact_sides(common, contacts, places):
    # Sides are the strips between the ring's outer box and its hole's box, corners left out.
    outer = common.bbox()
    hole = _holes(common).bbox()
    strips = {
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
        "top": db.Box(hole.left, hole.top, hole.right, outer.top),
    }
    findings = []
    for side in SIDES:
        strip = db.Region(strips[side]) & db.Region(common)
        if contacts.overlapping(strip).is_empty():
            findings.append(
                f"no {named('Cont')} ties the {side} side of the ring, at {places.box(strips[side])}"
            )
    return findings


def _width(activ, least_um, places):
    least = round(least_um / places.dbu)
    narrow = db.Region(activ).width_check(least)
    if narrow.is_empty():
        return []
    pairs = list(narrow.each())
    narrowest = min(pairs, key=lambda pair: pair.distance())
    spots = db.Region([pair.bbox() for pair in pairs]).merged()
    spot = next(
        (box.bbox() for box in spots.each() if box.bbox().contains(narrowest.bbox().center())), narrowest.bbox()
    )
    finding = (
        f"{named('Activ')} of the ring is {places.um(narrowest.distance())} um wide at {places.box(spot)}, "
        f"under {LEAST_WIDTH_RULE} {least_um:.3f} um"
    )
    more = max(spots.count() - 1, 0)
    if more:
        finding += f", and {more} more narrow place{'s' if more > 1 else ''}"
    return [finding]


def _enclosure(regions, loops, common, places):
    inside = _holes(loops["Activ"]) & _holes(loops["Metal1"]) & _holes(loops["pSD"])
    findings = []
    for layer in DEVICE_LAYERS:
        if layer in loops:
            others = db.Region([polygon for polygon in regions[layer].each() if polygon != loops[layer]])
        elif layer == "Cont":
            others = regions[layer].not_inside(common)
        else:
            others = regions[layer]
        outside = others.not_inside(inside)
        if not outside.is_empty():
            where = places.boxes(polygon.bbox() for polygon in outside.each())
            findings.append(f"{named(layer)} lies outside the ring's hole at {where}")
    return findings


def _tie(cell, ring_metal1):
    layers = {layer: _flat(cell, layer) for layer in TIE_PATH}
    net = {layer: db.Region() for layer in TIE_PATH}
    net["Metal1"] = db.Region(ring_metal1)

    # grow the ring's net up and down the stack until it stops
    size = -1
    while size != sum(region.count() for region in net.values()):
        size = sum(region.count() for region in net.values())
        for lower, upper in zip(TIE_PATH, TIE_PATH[1:]):
            net[upper] = layers[upper].overlapping(net[lower]) | net[upper]
        for upper, lower in zip(TIE_PATH[::-1], TIE_PATH[-2::-1]):
            net[lower] = layers[lower].overlapping(net[upper]) | net[lower]

    index = cell.layout().find_layer(db.LayerInfo(*METAL3_LABEL))
    labels = [] if index is None else list(db.Texts(cell.begin_shapes_rec(index)).each())
    if not any(label.string == TIE_NET for label in labels):
        number, datatype = METAL3_LABEL
        return [f"no Metal3 shape is labelled {TIE_NET} on {number}/{datatype}, so the ring cannot be tied to it"]

    reached = set()
    for label in labels:
        point = db.Point(label.x, label.y)
        if any(polygon.inside(point) for polygon in net["Metal3"].each()):
            reached.add(label.string)
    findings = []
    if TIE_NET not in reached:
        path = ", ".join(TIE_PATH[1:-1]) + f" and {TIE_PATH[-1]}"
        finding = f"the ring's Metal1 reaches no Metal3 labelled {TIE_NET} through {path}"
        if reached:
            finding += f", only {', '.join(sorted(reached))}"
        findings.append(finding)
    elif len(reached) > 1:
        others = ", ".join(sorted(reached - {TIE_NET}))
        findings.append(f"the ring's net joins {TIE_NET} to Metal3 labelled {others}")
    return findings


def check(layout, least_um):
    """Raises RingError unless the array's ring meets the plan's rule, else gives a summary."""
    cell = top_cell(layout)
    places = Places(layout.dbu)
    regions = {layer: _flat(cell, layer) for layer in DEVICE_LAYERS}
    loops = _find_loops(cell, regions, places)
    findings = []

    # Activ inside pSD
    bare = db.Region(loops["Activ"]) - db.Region(loops["pSD"])
    if not bare.is_empty():
        where = places.boxes(polygon.bbox() for polygon in bare.each())
        findings.append(f"{named('Activ')} of the ring leaves its {named('pSD')} at {where}")

    # Activ and Metal1 overlap all around
    common_region = db.Region(loops["Activ"]) & db.Region(loops["Metal1"])
    common = _loop(common_region)
    if common is None or common.holes() != 1:
        cuts = _openings(loops["Activ"], db.Region(loops["Metal1"]))
        where = places.boxes(cuts) if cuts else "more than one place"
        findings.append(f"{named('Activ')} and {named('Metal1')} of the ring do not overlap at {where}")
    else:
        contacts = regions["Cont"].inside(common_region)
        findings += _contact_sides(common, contacts, places)

    findings += _width(loops["Activ"], least_um, places)
    findings += _enclosure(regions, loops, common_region, places)
    findings += _tie(cell, loops["Metal1"])
    if findings:
        raise RingError(findings)

    return (
        f"closed around {cell.name} on Activ, pSD, Cont and Metal1, "
        f"Activ at least {LEAST_WIDTH_RULE} {least_um:.3f} um wide, "
        f"every device shape inside and tied to {TIE_NET}"
    )


def main(arguments):
    if len(arguments) != 1:
        print(f"guard ring: give the array's GDS, as in ring.py build/gds/{TOP}.gds", file=sys.stderr)
        return 1
    try:
        layout = read_array(arguments[0])
        summary = check(layout, least_width_um(os.environ.get("PDK_ROOT")))
    except RingError as error:
        print(f"guard ring: {error}", file=sys.stderr)
        return 1
    print(f"guard ring: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

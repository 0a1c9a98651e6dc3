import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import ring
from ring import RingError

ROOT = Path(__file__).resolve().parents[2]
BUILT = ROOT / "build" / "gds" / f"{ring.TOP}.gds"
SCRIPT = Path(ring.__file__).resolve()
GRID = 0.005
DBU = 0.001
METAL4 = (50, 0)
MISSING_RING = "no closed loop of Activ (1/0), Metal1 (8/0) or pSD (14/0) surrounds sampler_array"

# The drawn array in um, a ring of Activ and Metal1 with pSD around it
OUTLINE = (0.0, 0.0, 20.0, 12.0)
RING = (1.0, 1.0, 19.0, 11.0)
WIDTH = 0.3
PSD_MARGIN = 0.03
CONTACT = 0.16
TIE_Y = 3.0

# Gaps of one grid step across the middle of each side
GAPS = {
    "left": (0.5, 6.0, 1.8, 6.0 + GRID),
    "right": (18.2, 6.0, 19.5, 6.0 + GRID),
    "bottom": (10.0, 0.5, 10.0 + GRID, 1.8),
    "top": (10.0, 10.2, 10.0 + GRID, 11.5),
}
GAP_AT = {
    "left": "y 6.000 to 6.005 um",
    "right": "y 6.000 to 6.005 um",
    "bottom": "x 10.000 to 10.005 um",
    "top": "x 10.000 to 10.005 um",
}

# Sides of the ring without their corners
STRIPS = {
    "left": (0.5, 1.8, 1.8, 10.2),
    "right": (18.2, 1.8, 19.5, 10.2),
    "bottom": (1.8, 0.5, 18.2, 1.8),
    "top": (1.8, 10.2, 18.2, 11.5),
}

# Necks taken out of the inner edge of the Activ between two contacts
NECKS = {
    "left": lambda width: (RING[0] + width, 4.7, RING[0] + WIDTH, 5.3),
    "right": lambda width: (RING[2] - WIDTH, 4.7, RING[2] - width, 5.3),
    "bottom": lambda width: (4.7, RING[1] + width, 5.3, RING[1] + WIDTH),
    "top": lambda width: (4.7, RING[3] - WIDTH, 5.3, RING[3] - width),
}

# Shapes of one device cell, placed twice in the ring, once mirrored
DEVICE = {
    "NWell": (0.5, 3.2, 5.5, 5.5),
    "pSD": (0.7, 3.5, 3.3, 5.2),
    "Activ": [(1.0, 1.0, 3.0, 2.0), (1.0, 3.8, 3.0, 4.9)],
    "GatPoly": [(1.8, 0.7, 2.2, 2.3), (1.8, 3.5, 2.2, 5.2)],
    "Cont": [(1.22, 1.42, 1.38, 1.58), (1.22, 4.27, 1.38, 4.43)],
    "Metal1": [(1.1, 1.3, 1.5, 1.7), (1.1, 4.15, 1.5, 4.55)],
}
DEVICE_PLACES = (db.DTrans(2.5, 3.0), db.DTrans(db.DTrans.M90, 17.5, 3.0))


@pytest.fixture(scope="session")
def least():
    try:
        return ring.least_width_um(os.environ.get("PDK_ROOT"))
    except RingError as error:
        pytest.fail(str(error))


def _built():
    try:
        return ring.read_array(BUILT)
    except RingError as error:
        pytest.fail(f"{error}. make array writes it.")


def _layer(layout, layer):
    return layout.layer(*(ring.LAYERS[layer] if isinstance(layer, str) else layer))


def _own(layout, layer):
    return ring.top_cell(layout).shapes(_layer(layout, layer))


def _region(box):
    return db.Region(db.DBox(*box).to_itype(DBU))


def _ring_band(margin=0.0):
    left, bottom, right, top = RING
    outer = (left - margin, bottom - margin, right + margin, top + margin)
    inner = (left + WIDTH + margin, bottom + WIDTH + margin, right - WIDTH - margin, top - WIDTH - margin)
    return _region(outer) - _region(inner)


def _contacts(sides):
    left, bottom, right, top = RING
    half = CONTACT / 2
    middle = WIDTH / 2
    places = []
    for side in sides:
        if side in ("left", "right"):
            x = left + middle if side == "left" else right - middle
            places += [(x, bottom + 0.5 + step) for step in range(10)]
        else:
            y = bottom + middle if side == "bottom" else top - middle
            places += [(left + 0.5 + step, y) for step in range(18)]
    return [db.DBox(x - half, y - half, x + half, y + half) for x, y in places]


def _array(gaps=(), missing=(), necks=None, drawn=True, vias=True, tie="vss", extra=()):
    """The array drawn here in um, with a ring to the plan unless told otherwise."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(ring.TOP)

    def insert(cell, layer, region_or_box):
        cell.shapes(_layer(layout, layer)).insert(region_or_box)

    # device cell
    device = layout.create_cell("sh_cell")
    for layer, boxes in DEVICE.items():
        for box in boxes if isinstance(boxes, list) else [boxes]:
            insert(device, layer, db.DBox(*box))
    for place in DEVICE_PLACES:
        top.insert(db.DCellInstArray(device.cell_index(), place))

    insert(top, (189, 0), db.DBox(*OUTLINE))

    # ring on Activ, Metal1 and pSD
    if drawn:
        bands = {"Activ": _ring_band(), "Metal1": _ring_band(), "pSD": _ring_band(PSD_MARGIN)}
        for side, width in (necks or {}).items():
            bands["Activ"] -= _region(NECKS[side](width))
        for layer, side in gaps:
            bands[layer] -= _region(GAPS[side])
        for layer, side in missing:
            if layer != "Cont":
                bands[layer] -= _region(STRIPS[side])
        for layer, band in bands.items():
            insert(top, layer, band)
        sides = [side for side in ring.SIDES if ("Cont", side) not in missing]
        for box in _contacts(sides):
            insert(top, "Cont", box)

    # tie from the ring's left side to a vss port on Metal3
    x = RING[0] + WIDTH / 2
    if vias:
        for cut in ("Via1", "Via2"):
            insert(top, cut, db.DBox(x - 0.095, TIE_Y - 0.095, x + 0.095, TIE_Y + 0.095))
        insert(top, "Metal2", db.DBox(x - 0.19, TIE_Y - 0.19, x + 0.19, TIE_Y + 0.19))
    insert(top, "Metal3", db.DBox(0.0, TIE_Y - 0.3, 1.6, TIE_Y + 0.3))
    if tie:
        insert(top, ring.METAL3_LABEL, db.DText(tie, 0.2, TIE_Y))

    # ports crossing the ring on Metal3 and Metal4
    insert(top, "Metal3", db.DBox(0.0, 8.0, 8.0, 8.4))
    insert(top, ring.METAL3_LABEL, db.DText("vdd", 0.2, 8.2))
    insert(top, METAL4, db.DBox(5.0, 10.0, 5.2, 12.0))

    for layer, box in extra:
        insert(top, layer, db.DBox(*box))
    return layout


def _named(layer):
    return re.escape(ring.named(layer))


def _fails(layout, least, match):
    with pytest.raises(RingError, match=match) as error:
        ring.check(layout, least)
    return str(error.value)


def _run(path, **environment):
    env = {**os.environ, **environment}
    for name, value in environment.items():
        if value is None:
            env.pop(name)
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, env=env, cwd=ROOT, check=False
    )


# built array


def test_built_array_passes(least):
    summary = ring.check(_built(), least)
    assert summary.startswith("closed around sampler_array")


def test_built_array_passes_from_command_line():
    run = _run(BUILT)
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("guard ring: closed around sampler_array")
    assert len(run.stdout.splitlines()) == 1


def test_built_array_without_ring_fails(least, tmp_path):
    layout = _built()
    for layer in ("Activ", "pSD", "Cont", "Metal1"):
        _own(layout, layer).clear()
    assert _fails(layout, least, "no closed loop") == MISSING_RING

    path = tmp_path / BUILT.name
    layout.write(str(path))
    run = _run(path)
    assert run.returncode == 1
    assert run.stderr == f"guard ring: {MISSING_RING}\n"


def test_built_array_untied_fails(least):
    layout = _built()
    _own(layout, "Via1").clear()
    _fails(layout, least, "the ring's Metal1 reaches no Metal3 labelled vss through Via1, Metal2, Via2 and Metal3")


def _built_loop(layout, layer):
    (polygon,) = [polygon for polygon in db.Region(_own(layout, layer)).merged().each() if polygon.holes()]
    return polygon.bbox(), db.Polygon(list(polygon.each_point_hole(0))).bbox()


@pytest.mark.parametrize("side", ["left", "top"])
@pytest.mark.parametrize("layer", ring.RING_LAYERS)
def test_built_ring_with_gap_fails(least, layer, side):
    layout = _built()
    outer, hole = _built_loop(layout, layer)
    step = round(GRID / layout.dbu)
    if side == "left":
        middle = outer.center().y
        gap = db.Box(outer.left - 100, middle, hole.left + 100, middle + step)
    else:
        middle = outer.center().x
        gap = db.Box(middle, hole.top - 100, middle + step, outer.top + 100)
    shapes = _own(layout, layer)
    kept = db.Region(shapes) - db.Region(gap)
    shapes.clear()
    shapes.insert(kept)
    _fails(layout, least, rf"{_named(layer)} of the ring is open at")


def test_built_array_with_device_outside_fails(least):
    layout = _built()
    outer, _ = _built_loop(layout, "pSD")
    _own(layout, "NWell").insert(db.Box(outer.right + 200, outer.bottom, outer.right + 1200, outer.bottom + 1000))
    _fails(layout, least, r"NWell \(31/0\) lies outside the ring's hole")


# drawn array


def test_drawn_array_passes(least):
    ring.check(_array(), least)


def test_metals_above_metal1_may_cross_the_ring(least):
    crossing = [("Metal2", (9.0, 0.0, 9.2, 12.0)), ("Metal3", (0.0, 9.0, 20.0, 9.4)), (METAL4, (12.0, 0.0, 12.2, 12.0))]
    ring.check(_array(extra=crossing), least)


def test_missing_ring_fails(least):
    assert _fails(_array(drawn=False), least, "no closed loop") == MISSING_RING


@pytest.mark.parametrize("side", ring.SIDES)
@pytest.mark.parametrize("layer", ring.RING_LAYERS)
def test_gap_of_one_grid_step_fails(least, layer, side):
    message = _fails(_array(gaps=[(layer, side)]), least, rf"{_named(layer)} of the ring is open at")
    assert GAP_AT[side] in message
    assert message.count("open at") == 1


@pytest.mark.parametrize(
    "gaps",
    [
        [("Activ", "left"), ("Metal1", "top")],
        [("Metal1", "left"), ("Activ", "top")],
        [("pSD", "right"), ("Activ", "bottom")],
        [("Activ", "right"), ("pSD", "bottom")],
    ],
)
def test_gaps_on_two_layers_are_both_reported(least, gaps):
    message = _fails(_array(gaps=gaps), least, "2 faults")
    for layer, side in gaps:
        assert f"{ring.named(layer)} of the ring is open at" in message
        assert GAP_AT[side] in message


def test_two_gaps_in_one_layer_are_both_reported(least):
    message = _fails(_array(gaps=[("pSD", "left"), ("pSD", "top")]), least, r"pSD \(14/0\) of the ring is open at")
    assert GAP_AT["left"] in message and GAP_AT["top"] in message


@pytest.mark.parametrize("side", ["left", "bottom"])
@pytest.mark.parametrize("layer", ring.RING_LAYERS)
def test_layer_missing_on_one_side_fails(least, layer, side):
    _fails(_array(missing=[(layer, side)]), least, rf"{_named(layer)} of the ring is open at")


@pytest.mark.parametrize("side", ring.SIDES)
def test_contacts_missing_on_one_side_fail(least, side):
    message = _fails(_array(missing=[("Cont", side)]), least, rf"no Cont \(6/0\) ties the {side} side of the ring")
    assert message.count("no Cont") == 1


def test_ring_without_a_layer_fails(least):
    layout = _array()
    _own(layout, "pSD").clear()
    _fails(layout, least, r"the ring has no pSD \(14/0\)")


@pytest.mark.parametrize("side", ring.SIDES)
def test_activ_outside_psd_fails(least, side):
    # pSD pulled back on one side to a grid step inside the Activ's outer edge
    layout = _array()
    pulled = {
        "left": (0.9, 1.8, RING[0] + GRID, 10.2),
        "right": (RING[2] - GRID, 1.8, 19.1, 10.2),
        "bottom": (1.8, 0.9, 18.2, RING[1] + GRID),
        "top": (1.8, RING[3] - GRID, 18.2, 11.1),
    }
    shapes = _own(layout, "pSD")
    kept = db.Region(shapes) - _region(pulled[side])
    shapes.clear()
    shapes.insert(kept)
    _fails(layout, least, r"Activ \(1/0\) of the ring leaves its pSD \(14/0\)")


def test_metal1_beside_activ_fails(least):
    layout = _array()
    shapes = _own(layout, "Metal1")
    moved = db.Region(shapes) - _region(STRIPS["left"])
    moved |= _region((RING[0] + WIDTH, RING[1], RING[0] + 2 * WIDTH, RING[3]))
    shapes.clear()
    shapes.insert(moved)
    message = _fails(layout, least, r"Activ \(1/0\) and Metal1 \(8/0\) of the ring do not overlap at x 1.000 to 1.300")
    assert "reaches no Metal3 labelled vss" in message


def test_metal1_bar_across_the_ring_fails(least):
    layout = _array(extra=[("Metal1", (RING[0], 6.2, RING[2], 6.5))])
    _fails(layout, least, r"Metal1 \(8/0\) of the ring encloses 2 holes")


@pytest.mark.parametrize("side", ring.SIDES)
def test_neck_at_least_width_passes(least, side):
    ring.check(_array(necks={side: least}), least)


@pytest.mark.parametrize("side", ring.SIDES)
def test_neck_a_grid_step_under_least_width_fails(least, side):
    narrow = least - GRID
    message = _fails(_array(necks={side: narrow}), least, rf"Activ \(1/0\) of the ring is {narrow:.3f} um wide")
    assert f"under Act.a {least:.3f} um" in message
    assert "more narrow" not in message


@pytest.mark.parametrize("first, second", [("left", "right"), ("right", "left"), ("bottom", "top"), ("top", "bottom")])
def test_narrowest_neck_is_reported(least, first, second):
    narrower = least - 2 * GRID
    necks = {first: least - GRID, second: narrower}
    message = _fails(_array(necks=necks), least, rf"is {narrower:.3f} um wide at")
    left, bottom, right, top = NECKS[second](narrower)
    if second == "left":
        assert f"at x {RING[0]:.3f} to {left:.3f} um" in message
    elif second == "right":
        assert f"at x {right:.3f} to {RING[2]:.3f} um" in message
    elif second == "bottom":
        assert f"y {RING[1]:.3f} to {bottom:.3f} um" in message
    else:
        assert f"y {top:.3f} to {RING[3]:.3f} um" in message
    assert "and 1 more narrow place" in message


@pytest.mark.parametrize("layer", ring.DEVICE_LAYERS)
def test_device_shape_outside_ring_fails(least, layer):
    layout = _array(extra=[(layer, (19.4, 11.4, 19.8, 11.8))])
    message = _fails(layout, least, rf"{_named(layer)} lies outside the ring's hole at x 19.400 to 19.800 um")
    assert "faults" not in message


@pytest.mark.parametrize("layer", ["NWell", "GatPoly"])
def test_device_shape_on_ring_fails(least, layer):
    layout = _array(extra=[(layer, (RING[0] + 0.1, 6.5, RING[0] + 0.9, 7.0))])
    _fails(layout, least, rf"{_named(layer)} lies outside the ring's hole at x 1.100 to 1.900 um")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_every_shape_outside_is_reported(least, order):
    shapes = [("Activ", (19.4, 11.4, 19.8, 11.8)), ("Activ", (0.1, 0.1, 0.5, 0.5))]
    message = _fails(_array(extra=[shapes[index] for index in order]), least, r"Activ \(1/0\) lies outside")
    assert "x 0.100 to 0.500 um, y 0.100 to 0.500 um and x 19.400 to 19.800 um" in message


def test_device_cell_placed_outside_ring_fails(least):
    layout = _array()
    device = layout.cell("sh_cell")
    ring.top_cell(layout).insert(db.DCellInstArray(device.cell_index(), db.DTrans(13.0, 11.5)))
    message = _fails(layout, least, "faults")
    for layer in ("NWell", "pSD", "Activ", "GatPoly", "Metal1"):
        assert f"{ring.named(layer)} lies outside the ring's hole" in message


def test_contact_off_the_ring_fails(least):
    layout = _array(extra=[("Cont", (RING[0] + 0.22, 6.92, RING[0] + 0.38, 7.08))])
    _fails(layout, least, r"Cont \(6/0\) lies outside the ring's hole at x 1.220 to 1.380 um")


def test_ring_not_tied_fails(least):
    _fails(_array(vias=False), least, "the ring's Metal1 reaches no Metal3 labelled vss")


def test_ring_tied_to_another_net_fails(least):
    layout = _array(tie="vdd", extra=[("Metal3", (0.0, 5.0, 0.8, 5.4))])
    _own(layout, ring.METAL3_LABEL).insert(db.DText("vss", 0.2, 5.2))
    message = _fails(layout, least, "the ring's Metal1 reaches no Metal3 labelled vss")
    assert message.endswith(", only vdd")


def test_ring_joining_vss_to_another_net_fails(least):
    layout = _array(extra=[("Metal3", (1.2, TIE_Y, 1.4, 8.2))])
    _fails(layout, least, "the ring's net joins vss to Metal3 labelled vdd")


def test_array_without_vss_label_fails(least):
    _fails(_array(tie=None), least, "no Metal3 shape is labelled vss on 30/25")


def test_tie_without_via2_fails(least):
    layout = _array()
    _own(layout, "Via2").clear()
    _fails(layout, least, "reaches no Metal3 labelled vss")


# the kit's least width


def _rules(root, content, kit=ring.KIT):
    path = root / kit / ring.RULES_FILE
    path.parent.mkdir(parents=True)
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return root


def test_least_width_is_act_a(least):
    path = Path(os.environ["PDK_ROOT"]) / ring.KIT / ring.RULES_FILE
    assert least == json.loads(path.read_text())["drc_rules"]["Act_a"]
    assert least > GRID


def test_rules_read_from_a_written_table(tmp_path):
    assert ring.least_width_um(_rules(tmp_path, {"drc_rules": {"Act_a": 0.2}})) == 0.2


def test_missing_pdk_root_fails():
    with pytest.raises(RingError, match="PDK_ROOT is not set"):
        ring.least_width_um(None)


def test_missing_rule_table_fails(tmp_path):
    with pytest.raises(RingError, match="rule table .* is missing"):
        ring.least_width_um(tmp_path)


def test_rule_table_of_another_kit_is_not_read(tmp_path):
    root = _rules(tmp_path, {"drc_rules": {"Act_a": 0.15}}, kit="nokit")
    with pytest.raises(RingError, match=f"{ring.KIT}.* is missing"):
        ring.least_width_um(root)


def test_garbled_rule_table_fails(tmp_path):
    with pytest.raises(RingError, match="cannot be parsed"):
        ring.least_width_um(_rules(tmp_path, '{"drc_rules": {"Act_a": 0.15'))


@pytest.mark.parametrize("content", [{"rules": {"Act_a": 0.15}}, {"drc_rules": [0.15]}, [0.15]])
def test_rule_table_without_section_fails(tmp_path, content):
    with pytest.raises(RingError, match="has no drc_rules section"):
        ring.least_width_um(_rules(tmp_path, content))


def test_rule_table_without_act_a_fails(tmp_path):
    with pytest.raises(RingError, match="has no rule Act_a under drc_rules"):
        ring.least_width_um(_rules(tmp_path, {"drc_rules": {"Act_b": 0.21, "grid": 0.005}}))


@pytest.mark.parametrize("value", [0, -0.15, "0.15", None, True])
def test_act_a_that_is_not_a_width_fails(tmp_path, value):
    with pytest.raises(RingError, match="not a width in um"):
        ring.least_width_um(_rules(tmp_path, {"drc_rules": {"Act_a": value}}))


def test_command_line_without_pdk_root_fails():
    run = _run(BUILT, PDK_ROOT=None)
    assert run.returncode == 1
    assert run.stderr.startswith("guard ring: PDK_ROOT is not set")


def test_command_line_with_empty_kit_folder_fails(tmp_path):
    run = _run(BUILT, PDK_ROOT=str(tmp_path))
    assert run.returncode == 1
    assert run.stderr.startswith("guard ring: the kit's rule table") and "is missing" in run.stderr


# unreadable input


def test_missing_gds_fails(tmp_path):
    path = tmp_path / BUILT.name
    with pytest.raises(RingError, match="is missing, so the guard ring cannot be checked"):
        ring.read_array(path)
    run = _run(path)
    assert run.returncode == 1
    assert run.stderr == f"guard ring: {path} is missing, so the guard ring cannot be checked\n"


@pytest.mark.parametrize("content", ["junk", "empty", "truncated"])
def test_garbled_gds_fails(tmp_path, content):
    built = BUILT.read_bytes()
    data = {"junk": bytes(range(256)) * 8, "empty": b"", "truncated": built[: len(built) // 2]}[content]
    path = tmp_path / BUILT.name
    path.write_bytes(data)
    with pytest.raises(RingError, match="cannot be read as GDS"):
        ring.read_array(path)
    run = _run(path)
    assert run.returncode == 1
    assert run.stderr.startswith(f"guard ring: {path} cannot be read as GDS")


def test_gds_without_top_cell_fails(tmp_path):
    layout = _array()
    layout.rename_cell(ring.top_cell(layout).cell_index(), "sampler_column")
    path = tmp_path / BUILT.name
    layout.write(str(path))
    with pytest.raises(RingError, match="holds no cell named sampler_array, only sampler_column, sh_cell"):
        ring.read_array(path)
    with pytest.raises(RingError, match="the layout holds no cell named sampler_array"):
        ring.check(layout, 0.15)
    run = _run(path)
    assert run.returncode == 1
    assert run.stderr.startswith(f"guard ring: {path} holds no cell named sampler_array")


def test_command_line_without_gds_fails():
    run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT, check=False)
    assert run.returncode == 1
    assert run.stderr.startswith("guard ring: give the array's GDS")

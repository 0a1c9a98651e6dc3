import shutil
from pathlib import Path

import klayout.db as db
import pytest

import strap
from strap import StrapError

GDS = Path(__file__).resolve().parents[2] / "build" / "gds"
CHANNELS = range(strap.CHANNELS)


def _built(name):
    try:
        return strap.read_layout(GDS / f"{name}.gds")
    except StrapError as error:
        pytest.fail(f"{error}. make array writes it.")


@pytest.fixture(scope="module")
def heights():
    try:
        return strap.tie_heights(GDS)
    except StrapError as error:
        pytest.fail(f"{error}. make array writes it.")


def _shapes(layout, layer):
    return layout.top_cell().shapes(layout.layer(*layer))


def _box(layout, layer, left, bottom, right, top):
    _shapes(layout, layer).insert(db.DBox(left, bottom, right, top))


def _take(layout, layer, x, y):
    shapes = _shapes(layout, layer)
    found = [shape for shape in shapes.each() if shape.dbbox().contains(db.DPoint(x, y))]
    boxes = [shape.dbbox() for shape in found]
    for shape in found:
        shapes.erase(shape)
    return boxes


def _label_y(layout, name):
    texts = _shapes(layout, strap.METAL3_LABEL).each(db.Shapes.STexts)
    return next(shape.text.y for shape in texts if shape.text.string == name) * layout.dbu


def _top(layout):
    return strap.outline(layout.top_cell()).top * layout.dbu


def _retie(layout, ties):
    # upright ties redrawn
    width = strap.outline(layout.top_cell()).width() * layout.dbu
    for layer in (strap.METAL2, strap.VIA2):
        layout.clear_layer(layout.layer(*layer))
    metal3 = _shapes(layout, strap.METAL3)
    for shape in [shape for shape in metal3.each() if shape.dbbox().width() < width - 1e-6]:
        metal3.erase(shape)

    for x, bus, rails in ties:
        bottom = _label_y(layout, bus)
        _box(layout, strap.METAL2, x - 0.1, bottom, x + 0.1, max(rails))
        for y in (bottom, *rails):
            _box(layout, strap.METAL2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
            _box(layout, strap.METAL3, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
            _box(layout, strap.VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    return layout


def _fails(check, *arguments, match):
    with pytest.raises(StrapError, match=match) as error:
        check(*arguments)
    return str(error.value)


# built cells


@pytest.mark.parametrize("channel", CHANNELS)
def test_built_select_strap_passes(channel):
    strap.check_select_strap(_built(f"sel_strap_{channel}"))


def test_built_end_cell_passes(heights):
    strap.check_end_cell(_built("strap_end"), heights["xfer"], heights["xferb"])


def test_tie_heights_one_per_hold_row(heights):
    layout = db.Layout()
    layout.read(str(GDS / "hold_cell.gds"))
    row = strap.outline(layout.cell("hold_cell")).height() * layout.dbu
    for rail in strap.TIE_RAILS:
        assert len(heights[rail]) == strap.HOLD_ROWS
        assert heights[rail][1] - heights[rail][0] == pytest.approx(row)
    assert heights["xferb"][0] < heights["xfer"][0] < heights["xferb"][1] < heights["xfer"][1]


# unreadable input


def test_missing_file_fails(tmp_path):
    with pytest.raises(StrapError, match="missing"):
        strap.read_layout(tmp_path / "sel_strap_0.gds")


@pytest.mark.parametrize("cut", ["empty", "text", "truncated"])
def test_garbled_file_fails(tmp_path, cut):
    built = (GDS / "sel_strap_0.gds").read_bytes()
    content = {"empty": b"", "text": b"sel_strap_0 is not drawn yet\n", "truncated": built[: len(built) // 2]}[cut]
    path = tmp_path / "sel_strap_0.gds"
    path.write_bytes(content)
    with pytest.raises(StrapError, match="cannot be read as GDS"):
        strap.read_layout(path)


def test_cell_that_is_not_a_strap_fails():
    with pytest.raises(StrapError, match="hold_cell, which is not a strap cell"):
        strap.read_layout(GDS / "hold_cell.gds")


@pytest.mark.parametrize("name", ["sel_strap_8", "strap_end_1"])
def test_cell_name_outside_the_bus_fails(name):
    layout = _built("sel_strap_0")
    layout.rename_cell(layout.top_cell().cell_index(), name)
    _fails(strap.check_select_strap, layout, match="not a strap cell")


def test_two_top_cells_fail():
    layout = _built("sel_strap_0")
    layout.create_cell("sel_strap_1")
    _fails(strap.check_select_strap, layout, match="one top cell, found 2")


def test_checks_refuse_each_others_cell(heights):
    _fails(strap.check_select_strap, _built("strap_end"), match="not a select strap")
    _fails(strap.check_end_cell, _built("sel_strap_7"), heights["xfer"], heights["xferb"], match="not the end cell")


def test_missing_outline_fails():
    layout = _built("sel_strap_4")
    layout.clear_layer(layout.layer(*strap.OUTLINE))
    _fails(strap.check_select_strap, layout, match="outline .* found 0 shapes")


@pytest.mark.parametrize("rail", strap.TIE_RAILS)
def test_end_cell_without_heights_fails(heights, rail):
    given = {**heights, rail: []}
    layout = _built("strap_end")
    _fails(strap.check_end_cell, layout, given["xfer"], given["xferb"], match=f"heights of the {rail} rails")


def test_tie_heights_from_wrong_cell_fail(tmp_path):
    for name in strap.ROWS_BELOW_HOLD:
        shutil.copy(GDS / f"{name}.gds", tmp_path)
    shutil.copy(GDS / "sh_cell.gds", tmp_path / "hold_cell.gds")
    with pytest.raises(StrapError, match="hold_cell.gds holds no cell named hold_cell"):
        strap.tie_heights(tmp_path)


def test_tie_heights_without_hold_cell_fail(tmp_path):
    for name in strap.ROWS_BELOW_HOLD:
        shutil.copy(GDS / f"{name}.gds", tmp_path)
    with pytest.raises(StrapError, match="hold_cell.gds is missing"):
        strap.tie_heights(tmp_path)


@pytest.mark.parametrize("rail", strap.TIE_RAILS)
def test_tie_heights_without_rail_label_fail(tmp_path, rail):
    for name in strap.ROWS_BELOW_HOLD:
        shutil.copy(GDS / f"{name}.gds", tmp_path)
    layout = db.Layout()
    layout.read(str(GDS / "hold_cell.gds"))
    texts = _shapes(layout, strap.METAL3_LABEL)
    texts.erase(next(shape for shape in texts.each(db.Shapes.STexts) if shape.text.string == rail))
    layout.write(str(tmp_path / "hold_cell.gds"))
    with pytest.raises(StrapError, match=f"label its {rail} rail once on Metal3, found 0"):
        strap.tie_heights(tmp_path)


# bus labels


def test_missing_bus_label_fails():
    layout = _built("sel_strap_2")
    texts = _shapes(layout, strap.METAL3_LABEL)
    texts.erase(next(shape for shape in texts.each(db.Shapes.STexts) if shape.text.string == "sel[2]"))
    _fails(strap.check_select_strap, layout, match=r"sel\[2\] has no label on Metal3")


def test_missing_end_label_fails(heights):
    layout = _built("strap_end")
    texts = _shapes(layout, strap.METAL3_LABEL)
    texts.erase(next(shape for shape in texts.each(db.Shapes.STexts) if shape.text.string == "selb[7]"))
    _fails(strap.check_end_cell, layout, heights["xfer"], heights["xferb"], match=r"selb\[7\] has no label")


def test_bus_label_twice_fails():
    layout = _built("sel_strap_1")
    _shapes(layout, strap.METAL3_LABEL).insert(db.DText("selb[6]", 3.0, _label_y(layout, "selb[6]")))
    _fails(strap.check_select_strap, layout, match=r"selb\[6\] is labelled 2 times")


def test_bus_label_off_metal_fails():
    layout = _built("sel_strap_1")
    texts = _shapes(layout, strap.METAL3_LABEL)
    label = next(shape for shape in texts.each(db.Shapes.STexts) if shape.text.string == "sel[5]")
    label.text = db.Text("sel[5]", label.text.x, label.text.y + 150)
    _fails(strap.check_select_strap, layout, match=r"label of sel\[5\] at \([0-9.]+, 6.100\) um lies on no Metal3")


def test_bus_label_on_via_pad_fails():
    layout = _built("sel_strap_3")
    texts = _shapes(layout, strap.METAL3_LABEL)
    label = next(shape for shape in texts.each(db.Shapes.STexts) if shape.text.string == "sel[3]")
    label.text = db.Text("sel[3]", 600, 3600)
    _fails(
        strap.check_select_strap, layout, match=r"sel\[3\] at \(0.600, 3.600\) um lies on Metal3 that does not cross"
    )


# select strap faults


def test_via_moved_onto_next_track_fails():
    layout = _built("sel_strap_3")
    step = _label_y(layout, "sel[4]") - _label_y(layout, "sel[3]")
    (via,) = _take(layout, strap.VIA2, strap.SEL_X_UM, _label_y(layout, "sel[3]"))
    _shapes(layout, strap.VIA2).insert(via.moved(0, step))
    message = _fails(
        strap.check_select_strap, layout, match=r"sel\[3\] does not reach the top edge on Metal2 at x = 0.600"
    )
    assert "Metal2 reaches the top edge at x 0.500 to 0.700 um on the net of sel[4]" in message


@pytest.mark.parametrize("port, x", [("sel", strap.SEL_X_UM), ("selb", strap.SELB_X_UM)])
@pytest.mark.parametrize("short", [0.005, 0.001])
def test_select_short_of_top_edge_fails(port, x, short):
    layout = _built("sel_strap_5")
    top = _top(layout)
    (track,) = _take(layout, strap.METAL2, x, top - 0.01)
    _box(layout, strap.METAL2, track.left, track.bottom, track.right, top - short)
    _fails(strap.check_select_strap, layout, match=rf"{port}\[5\] does not reach the top edge on Metal2 at x = {x:.3f}")


def test_both_selects_short_of_top_edge_are_reported():
    layout = _built("sel_strap_6")
    top = _top(layout)
    for x in (strap.SELB_X_UM, strap.SEL_X_UM):
        (track,) = _take(layout, strap.METAL2, x, top - 0.01)
        _box(layout, strap.METAL2, track.left, track.bottom, track.right, top - 0.005)
    message = _fails(strap.check_select_strap, layout, match="does not reach the top edge")
    assert "sel[6] does not reach" in message and "selb[6] does not reach" in message


@pytest.mark.parametrize(
    "port, x, shift, passes",
    [
        ("sel", strap.SEL_X_UM, 0.1, True),
        ("sel", strap.SEL_X_UM, 0.101, False),
        ("sel", strap.SEL_X_UM, -0.1, True),
        ("sel", strap.SEL_X_UM, -0.101, False),
        ("selb", strap.SELB_X_UM, 0.1, True),
        ("selb", strap.SELB_X_UM, 0.101, False),
        ("selb", strap.SELB_X_UM, -0.1, True),
        ("selb", strap.SELB_X_UM, -0.101, False),
    ],
)
def test_select_track_off_its_x(port, x, shift, passes):
    layout = _built("sel_strap_0")
    top = _top(layout)
    (track,) = _take(layout, strap.METAL2, x, top - 0.01)
    _shapes(layout, strap.METAL2).insert(track.moved(shift, 0))
    if passes:
        strap.check_select_strap(layout)
    else:
        _fails(
            strap.check_select_strap, layout, match=rf"{port}\[0\] does not reach the top edge on Metal2 at x = {x:.3f}"
        )


def test_stray_metal2_at_top_edge_fails():
    layout = _built("sel_strap_2")
    _box(layout, strap.METAL2, 3.0, 8.0, 3.2, _top(layout))
    message = _fails(strap.check_select_strap, layout, match="Metal2 reaches the top edge at x 3.000 to 3.200 um")
    assert "on an unlabelled net" in message


def test_metal3_bridge_joins_pair_fails():
    layout = _built("sel_strap_3")
    _box(layout, strap.METAL3, 5.0, _label_y(layout, "sel[3]"), 5.2, _label_y(layout, "selb[3]"))
    message = _fails(strap.check_select_strap, layout, match=r"sel\[3\] and selb\[3\] are one net")
    assert "Metal3 across the cell at y 3.650 to 3.850 and 4.200 to 4.400 um" in message


def test_via_bridge_joins_other_channels_fails():
    layout = _built("sel_strap_0")
    _box(layout, strap.METAL2, 8.0, _label_y(layout, "sel[2]"), 8.2, _label_y(layout, "selb[5]"))
    for name in ("sel[2]", "selb[5]"):
        y = _label_y(layout, name)
        _box(layout, strap.VIA2, 8.005, y - 0.095, 8.195, y + 0.095)
    _fails(strap.check_select_strap, layout, match=r"sel\[2\] and selb\[5\] are one net")


# end cell faults


def test_drawn_ties_pass(heights):
    layout = _retie(
        _built("strap_end"),
        [(strap.SEL_X_UM, "sel[7]", heights["xfer"]), (strap.SELB_X_UM, "selb[7]", heights["xferb"])],
    )
    strap.check_end_cell(layout, heights["xfer"], heights["xferb"])


def test_swapped_ties_fail(heights):
    layout = _retie(
        _built("strap_end"),
        [(strap.SEL_X_UM, "sel[7]", heights["xferb"]), (strap.SELB_X_UM, "selb[7]", heights["xfer"])],
    )
    message = _fails(strap.check_end_cell, layout, heights["xfer"], heights["xferb"], match="does not reach")
    for row in range(strap.HOLD_ROWS):
        assert f"sel[7] does not reach the xfer rail at y = {heights['xfer'][row]:.3f} um" in message
        assert f"selb[7] does not reach the xferb rail at y = {heights['xferb'][row]:.3f} um" in message
    assert "the net of sel[7] also reaches Metal3" in message
    assert "the net of selb[7] also reaches Metal3" in message


@pytest.mark.parametrize("row", range(strap.HOLD_ROWS))
def test_xfer_tie_missing_on_one_row_fails(heights, row):
    layout = _built("strap_end")
    assert _take(layout, strap.VIA2, strap.SEL_X_UM, heights["xfer"][row])
    message = _fails(
        strap.check_end_cell, layout, heights["xfer"], heights["xferb"],
        match=rf"sel\[7\] does not reach the xfer rail at y = {heights['xfer'][row]:.3f} um",
    )
    assert f"xfer rail at y = {heights['xfer'][1 - row]:.3f} um" not in message


@pytest.mark.parametrize("row", range(strap.HOLD_ROWS))
def test_xferb_tie_missing_on_one_row_fails(heights, row):
    layout = _built("strap_end")
    assert _take(layout, strap.VIA2, strap.SELB_X_UM, heights["xferb"][row])
    _fails(
        strap.check_end_cell, layout, heights["xfer"], heights["xferb"],
        match=rf"selb\[7\] does not reach the xferb rail at y = {heights['xferb'][row]:.3f} um",
    )


@pytest.mark.parametrize("edge, past, passes", [(0, 0.0, True), (0, 0.001, False), (1, 0.0, True), (1, 0.001, False)])
def test_xfer_height_past_rail_edge(heights, edge, past, passes):
    layout = _built("strap_end")
    nets = strap.Nets(layout.top_cell())
    xfer = []
    for height in heights["xfer"]:
        rail = nets.band_at(round(height / layout.dbu))
        outward = -past if edge == 0 else past
        xfer.append(rail[edge] * layout.dbu + outward)
    if passes:
        strap.check_end_cell(layout, xfer, heights["xferb"])
    else:
        _fails(strap.check_end_cell, layout, xfer, heights["xferb"], match="no Metal3 crosses strap_end at the xfer")


def test_end_tie_reaching_bus_track_fails(heights):
    layout = _built("strap_end")
    _box(layout, strap.METAL3, 1.5, _label_y(layout, "sel[7]"), 1.7, _label_y(layout, "sel[7]") - 0.55)
    _fails(
        strap.check_end_cell, layout, heights["xfer"], heights["xferb"],
        match=r"the net of sel\[7\] also reaches Metal3 across the cell at y 7.500 to 7.700 um",
    )


def test_end_ties_joined_fail(heights):
    layout = _built("strap_end")
    _box(layout, strap.METAL3, 1.5, heights["xferb"][0], 1.7, heights["xfer"][0])
    _fails(
        strap.check_end_cell, layout, heights["xfer"], heights["xferb"], match=r"sel\[7\] and selb\[7\] are one net"
    )


def test_end_rails_joined_fail(heights):
    layout = _built("strap_end")
    nets = strap.Nets(layout.top_cell())
    above = [band for band in nets.bands if band[0] * layout.dbu > _label_y(layout, "selb[7]")][:2]
    centres = [(bottom + top) / 2 * layout.dbu for bottom, top, _ in above]
    _box(layout, strap.METAL3, 1.0, centres[0], 1.2, centres[1])
    _fails(
        strap.check_end_cell, layout, heights["xfer"], heights["xferb"],
        match=f"Metal3 across the cell at y {nets.spans(above)} forms one net",
    )

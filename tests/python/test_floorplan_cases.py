import klayout.db as db
import pytest

import floorplan
from floorplan import Edge, FloorplanError, Piece, edge

# Heights of the draw fixture's rails, and of its cells
RAIL_HEIGHTS = ((0.2, 0.8), (3.0, 3.4), (6.0, 6.4), (10.4, 11.0))
RAIL_PORTS = ("vss", "in", "vbp", "vdd")
ROW = 12.0
MOVED_VSS = (0.0, 0.205, 20.0, 0.805)
MOVED_VDD = (0.0, 10.405, 20.0, 11.005)


def _rails(rows):
    return [
        ((30, 0), (0.0, bottom + ROW * row, 20.0, top + ROW * row))
        for row in range(rows)
        for bottom, top in RAIL_HEIGHTS
    ]


def _array(draw, hold_rails=None):
    cells = {name: draw(name) for name in ("sh_cell_ref", *floorplan.STRAPS)}
    cells["sh_cell"] = draw("sh_cell", tracks={"sel": (5.0, 0.0, 5.2, 11.0), "selb": (6.0, 0.0, 6.2, 11.0)})
    cells["hold_cell"] = draw(
        "hold_cell",
        rails={
            "in": None,
            "vbp": None,
            "xfer": (0.0, 3.0, 20.0, 3.4),
            "xferb": (0.0, 6.0, 20.0, 6.4),
            **(hold_rails or {}),
        },
        tracks=dict.fromkeys(floorplan.SELECTS),
        pads={"out": None, "in": ((50, 0), (50, 25), (12.0, 2.0, 13.0, 2.6))},
    )

    # Every row carries its rails at the same heights, so the end cells repeat them five times
    for name in ("bias_tap", "strap_end"):
        cells[name] = draw(name, rails=dict.fromkeys(RAIL_PORTS), shapes=_rails(5), height=5 * ROW)
    return cells


def _beside(left, right):
    return {"left": left, "right": right}, edge("left", "right"), edge("right", "left")


def _above(lower, upper):
    return {"lower": lower, "upper": upper}, edge("lower", "top"), edge("upper", "bottom")


def test_contract_cell_passes(draw):
    assert floorplan.cell_problems(draw(), "sh_cell") == []


def test_array_drawn_to_the_contract_passes(draw):
    assert floorplan.problems(_array(draw)) == []


def test_array_rail_off_height_is_found_at_both_ends(draw):
    found = floorplan.problems(_array(draw, hold_rails={"xfer": (0.0, 3.005, 20.0, 3.405)}))
    assert len(found) == 2
    assert all("Metal3 does not meet" in problem and "y = 39.000 to 39.005 um" in problem for problem in found)


def test_array_without_a_cell_fails(draw):
    cells = _array(draw)
    del cells["strap_end"]
    found = floorplan.problems(cells)
    assert len(found) == 2
    assert all("no layout of strap_end" in problem for problem in found)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FloorplanError, match="missing"):
        floorplan.read_layout(tmp_path / "sh_cell.gds")


def test_missing_file_among_cells_fails(draw, tmp_path):
    for name in floorplan.CELLS[:-1]:
        draw(name).write(str(tmp_path / f"{name}.gds"))
    with pytest.raises(FloorplanError, match="bias_tap.gds is missing"):
        floorplan.read_cells(tmp_path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sh_cell.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled layout\xff\xfe")
    with pytest.raises(FloorplanError, match="cannot be read"):
        floorplan.read_layout(path)


def test_file_cut_short_fails(draw, tmp_path):
    path = tmp_path / "sh_cell.gds"
    draw().write(str(path))
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(FloorplanError, match="cannot be read"):
        floorplan.read_layout(path)


def test_file_without_the_cell_fails(draw, tmp_path):
    path = tmp_path / "sh_cell.gds"
    draw("hold_cell").write(str(path))
    with pytest.raises(FloorplanError, match="holds no cell named sh_cell"):
        floorplan.read_layout(path)


def test_written_cell_reads_back(draw, tmp_path):
    path = tmp_path / "sh_cell.gds"
    draw().write(str(path))
    assert floorplan.cell_problems(floorplan.read_layout(path), "sh_cell") == []


def test_missing_outline_fails(draw):
    layout = draw()
    layout.clear_layer(layout.find_layer(189, 0))
    with pytest.raises(FloorplanError, match="outline of sh_cell must be one shape .* found 0"):
        floorplan.outline(layout, "sh_cell")


def test_two_outlines_fail(draw):
    layout = draw(shapes=[((189, 0), (25.0, 0.0, 26.0, 1.0))])
    with pytest.raises(FloorplanError, match="found 2"):
        floorplan.outline(layout, "sh_cell")


def test_outline_not_a_rectangle_fails(draw):
    layout = draw(shapes=[((189, 0), (20.0, 0.0, 21.0, 1.0))])
    with pytest.raises(FloorplanError, match="not a rectangle"):
        floorplan.outline(layout, "sh_cell")


def test_cells_that_abut_pass(draw):
    floorplan.check_abutment(*_beside(draw("left"), draw("right")))
    floorplan.check_abutment(*_above(draw("lower"), draw("upper")))


@pytest.mark.parametrize("moved", ["left", "right"])
def test_rail_off_neighbour_height_fails(draw, moved):
    cells = {name: draw(name, rails={"vdd": MOVED_VDD} if name == moved else None) for name in ("left", "right")}
    spans = {name: "(10.405, 11.005) um" if name == moved else "(10.400, 11.000) um" for name in cells}
    with pytest.raises(FloorplanError) as error:
        floorplan.check_abutment(cells, edge("left", "right"), edge("right", "left"))
    assert str(error.value) == (
        "Metal3 does not meet across the right edge of left and the left edge of right at y = 10.400 "
        f"to 10.405 um along the edge, where the right edge of left has {spans['left']} "
        f"and the left edge of right has {spans['right']}"
    )


@pytest.mark.parametrize(
    "lower_sel, upper_sel, found",
    [
        ((5.0, 0.0, 5.2, 11.995), None, "lower has nothing and the bottom edge of upper has (5.000, 5.200) um"),
        (None, (5.0, 0.005, 5.2, 12.0), "lower has (5.000, 5.200) um and the bottom edge of upper has nothing"),
    ],
)
def test_track_short_of_shared_edge_fails(draw, lower_sel, upper_sel, found):
    lower = draw("lower", tracks={"sel": lower_sel} if lower_sel else None)
    upper = draw("upper", tracks={"sel": upper_sel} if upper_sel else None)
    with pytest.raises(FloorplanError, match="Metal2 does not meet") as error:
        floorplan.check_abutment(*_above(lower, upper))
    assert found in str(error.value)


@pytest.mark.parametrize("wider", ["lower", "upper"])
def test_track_width_differs_across_edge_fails(draw, wider):
    wide = {"sel": (5.0, 0.0, 5.25, 12.0)}
    cells = {name: draw(name, tracks=wide if name == wider else None) for name in ("lower", "upper")}
    with pytest.raises(FloorplanError, match=r"Metal2 .* at x = 5\.200 to 5\.250 um") as error:
        floorplan.check_abutment(cells, edge("lower", "top"), edge("upper", "bottom"))
    assert f"edge of {wider} has (5.000, 5.250) um" in str(error.value)


@pytest.mark.parametrize(
    "left_shapes, right_shapes",
    [
        ([((8, 0), (19.0, 5.0, 20.0, 5.2))], []),
        ([], [((8, 0), (0.0, 5.0, 1.0, 5.2))]),
    ],
)
def test_extra_shape_on_one_side_fails(draw, left_shapes, right_shapes):
    left, right = draw("left", shapes=left_shapes), draw("right", shapes=right_shapes)
    with pytest.raises(FloorplanError, match=r"Metal1 .* at y = 5\.000 to 5\.200 um .* nothing"):
        floorplan.check_abutment(*_beside(left, right))


def test_shape_running_past_edge_counts(draw):
    left = draw("left", shapes=[((126, 0), (19.0, 5.0, 20.5, 5.4))])
    with pytest.raises(FloorplanError, match=r"TopMetal1 .* left has \(5\.000, 5\.400\) um and .* right has nothing"):
        floorplan.check_abutment(*_beside(left, draw("right")))


@pytest.mark.parametrize("left_moved, right_moved", [("vss", "vdd"), ("vdd", "vss")])
def test_lowest_mismatch_is_reported(draw, left_moved, right_moved):
    moved = {"vss": MOVED_VSS, "vdd": MOVED_VDD}
    left = draw("left", rails={left_moved: moved[left_moved]})
    right = draw("right", rails={right_moved: moved[right_moved]})
    with pytest.raises(FloorplanError, match=r"^Metal3 .* at y = 0\.200 to 0\.205 um"):
        floorplan.check_abutment(*_beside(left, right))


@pytest.mark.parametrize("metal1_on", ["left", "right"])
def test_lower_layer_is_reported_first(draw, metal1_on):
    extra = {"left": (19.0, 11.5, 20.0, 11.7), "right": (0.0, 11.5, 1.0, 11.7)}
    cells = {
        name: draw(name, shapes=[((8, 0), extra[name])]) if name == metal1_on else draw(name, rails={"vss": MOVED_VSS})
        for name in ("left", "right")
    }
    with pytest.raises(FloorplanError, match=r"^Metal1 .* at y = 11\.500 to 11\.700 um"):
        floorplan.check_abutment(cells, edge("left", "right"), edge("right", "left"))


@pytest.mark.parametrize("left_height, right_height", [(12.005, 12.0), (12.0, 12.005)])
def test_edges_of_unequal_length_fail(draw, left_height, right_height):
    left, right = draw("left", height=left_height), draw("right", height=right_height)
    message = f"the right edge of left is {left_height:.3f} um long and the left edge of right {right_height:.3f} um"
    with pytest.raises(FloorplanError, match=message):
        floorplan.check_abutment(*_beside(left, right))


def test_stacked_rows_meet_a_tap_as_tall_as_both(draw):
    cells = {"tap": draw("tap", shapes=_rails(2), height=2 * ROW), "lower": draw("lower"), "upper": draw("upper")}
    stack = Edge("the left edge of the stack", (Piece("lower", "left"), Piece("upper", "left")))
    floorplan.check_abutment(cells, edge("tap", "right"), stack)


def test_stacked_row_without_its_offset_fails(draw):
    cells = {"tap": draw("tap", height=2 * ROW), "lower": draw("lower"), "upper": draw("upper")}
    stack = Edge("the left edge of the stack", (Piece("lower", "left"), Piece("upper", "left")))
    with pytest.raises(FloorplanError, match=r"y = 12\.200 to 12\.800 um .* the right edge of tap has nothing"):
        floorplan.check_abutment(cells, edge("tap", "right"), stack)


def test_mirrored_row_meets_at_mirrored_x(draw):
    lanes = [((50, 0), (5.0, 0.0, 5.2, 1.0)), ((50, 0), (14.8, 11.0, 15.0, 12.0))]
    cells = {"hold": draw("hold", tracks=dict.fromkeys(floorplan.SELECTS), shapes=lanes)}
    floorplan.check_abutment(cells, edge("hold", "top"), edge("hold", "bottom", mirrored=True))
    with pytest.raises(FloorplanError, match=r"Metal4 .* at x = 5\.000 to 5\.200 um"):
        floorplan.check_abutment(cells, edge("hold", "top"), edge("hold", "bottom"))


def test_mirrored_cell_swaps_its_side_edges(draw):
    cells = {
        "one": draw("one", shapes=[((8, 0), (0.0, 2.0, 1.0, 2.3))]),
        "two": draw("two", shapes=[((8, 0), (0.0, 2.0, 1.0, 2.3))]),
    }
    floorplan.check_abutment(cells, edge("one", "right", mirrored=True), edge("two", "left"))
    with pytest.raises(FloorplanError, match=r"Metal1 .* at y = 2\.000 to 2\.300 um"):
        floorplan.check_abutment(cells, edge("one", "right"), edge("two", "left"))


def test_missing_cell_at_edge_fails(draw):
    with pytest.raises(FloorplanError, match="no layout of right"):
        floorplan.check_abutment({"left": draw("left")}, edge("left", "right"), edge("right", "left"))


def test_missing_outline_at_edge_fails(draw):
    right = draw("right")
    right.clear_layer(right.find_layer(189, 0))
    with pytest.raises(FloorplanError, match="outline of right"):
        floorplan.check_abutment(*_beside(draw("left"), right))


def test_unequal_database_units_fail(draw):
    right = draw("right")
    right.dbu = 0.0005
    with pytest.raises(FloorplanError, match="database unit"):
        floorplan.check_abutment(*_beside(draw("left"), right))


@pytest.mark.parametrize("left, right", [(0.0, 19.9), (0.1, 20.0)])
def test_rail_short_of_width_fails(draw, left, right):
    layout = draw(rails={"vdd": (left, 10.4, right, 11.0)})
    with pytest.raises(FloorplanError, match="rail vdd of sh_cell spans"):
        floorplan.check_rail(layout, "sh_cell", "vdd")


def test_rail_label_off_metal_fails(draw):
    layout = draw()
    layout.cell("sh_cell").shapes(layout.layer(30, 25)).insert(db.DText("vbp", 5.0, 8.0))
    with pytest.raises(FloorplanError, match="lies on no Metal3"):
        floorplan.check_rail(layout, "sh_cell", "vbp")


def test_hold_cell_rails_pass(draw):
    layout = draw("hold_cell", rails={"xfer": (0.0, 7.0, 20.0, 7.3), "xferb": (0.0, 7.6, 20.0, 7.9)})
    for port in floorplan.RAILS["hold_cell"]:
        floorplan.check_rail(layout, "hold_cell", port)


@pytest.mark.parametrize("left, right", [(0.0, 0.2), (0.1, 0.3), (0.29, 0.49), (19.51, 19.71), (19.8, 20.0)])
def test_select_track_near_side_edge_fails(draw, left, right):
    layout = draw(tracks={"sel": (left, 0.0, right, 12.0)})
    with pytest.raises(FloorplanError, match="closer than 0.3 um"):
        floorplan.check_select_track(layout, "sh_cell", "sel")


@pytest.mark.parametrize("left, right", [(0.3, 0.5), (19.5, 19.7)])
def test_select_track_at_clearance_passes(draw, left, right):
    layout = draw(tracks={"selb": (left, 0.0, right, 12.0)})
    floorplan.check_select_track(layout, "sh_cell", "selb")


def test_select_track_short_of_top_fails(draw):
    layout = draw(tracks={"selb": (6.0, 0.0, 6.2, 11.995)})
    with pytest.raises(FloorplanError, match="does not reach the bottom and top edge"):
        floorplan.check_select_track(layout, "sh_cell", "selb")


def test_select_track_stopping_inside_passes_from_bottom(draw):
    layout = draw(tracks={"sel": (5.0, 0.0, 5.2, 9.0)})
    floorplan.check_select_track(layout, "sh_cell", "sel", reach=("bottom",))


def test_select_track_short_of_bottom_fails(draw):
    layout = draw(tracks={"sel": (5.0, 0.005, 5.2, 9.0)})
    with pytest.raises(FloorplanError, match="does not reach the bottom edge"):
        floorplan.check_select_track(layout, "sh_cell", "sel", reach=("bottom",))


@pytest.mark.parametrize("left, right", [(0.29, 0.49), (19.51, 19.71)])
def test_strap_track_near_side_edge_fails(draw, left, right):
    layout = draw("sel_strap_3", tracks={"sel": (left, 0.0, right, 12.0)})
    found = rf"Metal2 of sel_strap_3 at \({left:.3f}, 0.000, {right:.3f}, 12.000\) um"
    with pytest.raises(FloorplanError, match=found):
        floorplan.check_strap_clearance(layout, "sel_strap_3")


@pytest.mark.parametrize("left, right", [(0.3, 0.5), (19.5, 19.7)])
def test_strap_track_at_clearance_passes(draw, left, right):
    floorplan.check_strap_clearance(draw("sel_strap_3", tracks={"sel": (left, 0.0, right, 12.0)}), "sel_strap_3")


def test_strap_without_metal2_fails(draw):
    layout = draw("sel_strap_3", tracks=dict.fromkeys(floorplan.SELECTS))
    with pytest.raises(FloorplanError, match="sel_strap_3 has no Metal2"):
        floorplan.check_strap_clearance(layout, "sel_strap_3")


@pytest.mark.parametrize("port", ["vdd", "in"])
def test_missing_rail_label_fails(draw, port):
    with pytest.raises(FloorplanError, match=f"rail {port} of sh_cell has no label"):
        floorplan.check_rail(draw(unlabelled=[port]), "sh_cell", port)


def test_missing_select_label_fails(draw):
    with pytest.raises(FloorplanError, match="select sel of sh_cell has no label"):
        floorplan.check_select_track(draw(unlabelled=["sel"]), "sh_cell", "sel")


@pytest.mark.parametrize("port", floorplan.PORTS["sh_cell"])
def test_missing_output_label_fails(draw, port):
    layout = draw(unlabelled=[port])
    with pytest.raises(FloorplanError, match=f"port {port} of sh_cell has no label"):
        floorplan.check_label(layout, "sh_cell", port)
    assert len(floorplan.cell_problems(layout, "sh_cell")) == 1


def test_missing_hold_cell_input_label_fails(draw):
    layout = draw("hold_cell", pads={"in": ((50, 0), (50, 25), (12.0, 2.0, 13.0, 2.6))}, unlabelled=["in"])
    with pytest.raises(FloorplanError, match="port in of hold_cell has no label"):
        floorplan.check_label(layout, "hold_cell", "in")

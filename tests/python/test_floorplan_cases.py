import klayout.db as db
import pytest

import floorplan
from floorplan import FloorplanError


def test_contract_cell_passes(draw):
    assert floorplan.problems(draw()) == []


def test_missing_file_fails(tmp_path):
    with pytest.raises(FloorplanError, match="missing"):
        floorplan.read_layout(tmp_path / "sh_cell.gds")


def test_written_cell_reads_back(draw, tmp_path):
    path = tmp_path / "sh_cell.gds"
    draw().write(str(path))
    assert floorplan.problems(floorplan.read_layout(path)) == []


def test_missing_outline_fails(draw):
    layout = draw()
    layout.clear_layer(layout.find_layer(189, 0))
    with pytest.raises(FloorplanError, match="outline"):
        floorplan.outline(layout)


@pytest.mark.parametrize("left, right", [(0.0, 19.9), (0.1, 20.0)])
def test_rail_short_of_width_fails(draw, left, right):
    layout = draw(rails={"vdd": (left, 10.4, right, 11.0)})
    with pytest.raises(FloorplanError, match="rail vdd spans"):
        floorplan.check_rail(layout, "vdd")


def test_rail_label_off_metal_fails(draw):
    layout = draw()
    layout.cell("sh_cell").shapes(layout.layer(30, 25)).insert(db.DText("vbp", 5.0, 8.0))
    with pytest.raises(FloorplanError, match="lies on no Metal3"):
        floorplan.check_rail(layout, "vbp")


@pytest.mark.parametrize("left, right", [(0.0, 0.2), (0.1, 0.3), (19.8, 20.0)])
def test_select_track_near_side_edge_fails(draw, left, right):
    layout = draw(tracks={"sel": (left, 0.0, right, 12.0)})
    with pytest.raises(FloorplanError, match="closer than 0.3 um"):
        floorplan.check_select_track(layout, "sel")


def test_select_track_at_clearance_passes(draw):
    layout = draw(tracks={"selb": (19.5, 0.0, 19.7, 12.0)})
    floorplan.check_select_track(layout, "selb")


def test_select_track_short_of_top_fails(draw):
    layout = draw(tracks={"selb": (6.0, 0.0, 6.2, 11.8)})
    with pytest.raises(FloorplanError, match="does not reach"):
        floorplan.check_select_track(layout, "selb")


@pytest.mark.parametrize("port", ["vdd", "in"])
def test_missing_rail_label_fails(draw, port):
    with pytest.raises(FloorplanError, match=f"rail {port} has no label"):
        floorplan.check_rail(draw(unlabelled=[port]), port)


def test_missing_select_label_fails(draw):
    with pytest.raises(FloorplanError, match="select sel has no label"):
        floorplan.check_select_track(draw(unlabelled=["sel"]), "sel")


@pytest.mark.parametrize("port", floorplan.OUTPUTS)
def test_missing_output_label_fails(draw, port):
    layout = draw(unlabelled=[port])
    with pytest.raises(FloorplanError, match=f"port {port} has no label"):
        floorplan.check_label(layout, port)
    assert len(floorplan.problems(layout)) == 1

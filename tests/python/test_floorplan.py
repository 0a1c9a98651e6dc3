import pytest

import floorplan


@pytest.fixture(scope="module")
def layout(built_gds):
    try:
        return floorplan.read_layout(built_gds)
    except floorplan.FloorplanError as error:
        pytest.fail(f"{error}. make array writes it.")


def test_outline_is_one_rectangle(layout):
    box = floorplan.outline(layout)
    assert box.width() > 0 and box.height() > 0


@pytest.mark.parametrize("port", floorplan.RAILS)
def test_rail_crosses_cell(layout, port):
    floorplan.check_rail(layout, port)


@pytest.mark.parametrize("port", floorplan.SELECTS)
def test_select_track_runs_inside_column(layout, port):
    floorplan.check_select_track(layout, port)


@pytest.mark.parametrize("port", floorplan.OUTPUTS)
def test_output_is_labelled(layout, port):
    floorplan.check_label(layout, port)

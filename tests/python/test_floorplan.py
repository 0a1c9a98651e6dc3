import pytest

import floorplan


@pytest.fixture(scope="module")
def cells(built_gds):
    try:
        return floorplan.read_cells(built_gds)
    except floorplan.FloorplanError as error:
        pytest.fail(f"{error}. make array writes it.")


def _names(pair):
    return " | ".join(where.name for where in pair)


@pytest.mark.parametrize("name", floorplan.CELLS)
def test_outline_is_one_rectangle(cells, name):
    box = floorplan.outline(cells[name], name)
    assert box.width() > 0 and box.height() > 0


@pytest.mark.parametrize("first, second", floorplan.ABUTMENTS, ids=[_names(pair) for pair in floorplan.ABUTMENTS])
def test_shared_edge_meets(cells, first, second):
    floorplan.check_abutment(cells, first, second)


@pytest.mark.parametrize("name, port", [(name, port) for name, ports in floorplan.RAILS.items() for port in ports])
def test_rail_crosses_cell(cells, name, port):
    floorplan.check_rail(cells[name], name, port)


@pytest.mark.parametrize("name, reach", floorplan.SELECT_REACH.items())
@pytest.mark.parametrize("port", floorplan.SELECTS)
def test_select_track_runs_inside_column(cells, name, reach, port):
    floorplan.check_select_track(cells[name], name, port, reach)


@pytest.mark.parametrize("name", floorplan.STRAPS)
def test_strap_keeps_clear_of_side_edges(cells, name):
    floorplan.check_strap_clearance(cells[name], name)


@pytest.mark.parametrize("name, port", [(name, port) for name, ports in floorplan.PORTS.items() for port in ports])
def test_port_is_labelled(cells, name, port):
    floorplan.check_label(cells[name], name, port)


def test_array_has_no_problems(cells):
    assert floorplan.problems(cells) == []

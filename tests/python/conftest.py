from pathlib import Path

import klayout.db as db
import pytest

from benches.design import compare

ROOT = Path(__file__).resolve().parents[2]

# A cell drawn here in um to the contract, with room to spare
WIDTH, HEIGHT = 20.0, 12.0
RAILS = {
    "vss": (0.0, 0.2, 20.0, 0.8),
    "in": (0.0, 3.0, 20.0, 3.4),
    "vbp": (0.0, 6.0, 20.0, 6.4),
    "vdd": (0.0, 10.4, 20.0, 11.0),
}
TRACKS = {
    "sel": (5.0, 0.0, 5.2, 12.0),
    "selb": (6.0, 0.0, 6.2, 12.0),
}
PADS = {
    "hold": ((8, 0), (8, 25), (10.0, 8.0, 10.6, 8.6)),
    "out": ((67, 0), (67, 25), (12.0, 8.0, 13.0, 9.0)),
}


def _draw(name="sh_cell", rails=None, tracks=None, pads=None, unlabelled=(), shapes=(), height=HEIGHT):
    """A cell drawn here in um. An entry of None in rails, tracks or pads leaves that port out."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def label(layer, port, left, bottom, right, top):
        if port not in unlabelled:
            where = db.DTrans((left + right) / 2, (bottom + top) / 2)
            cell.shapes(layout.layer(*layer)).insert(db.DText(port, where))

    def drawn(contract, changes):
        return {port: value for port, value in {**contract, **(changes or {})}.items() if value is not None}

    box((189, 0), 0.0, 0.0, WIDTH, height)

    for port, edges in drawn(RAILS, rails).items():
        box((30, 0), *edges)
        label((30, 25), port, *edges)

    for port, edges in drawn(TRACKS, tracks).items():
        box((10, 0), *edges)
        label((10, 25), port, *edges)

    for port, (metal, text, edges) in drawn(PADS, pads).items():
        box(metal, *edges)
        label(text, port, *edges)

    for layer, edges in shapes:
        box(layer, *edges)

    return layout


@pytest.fixture
def draw():
    return _draw


@pytest.fixture(scope="session")
def built_gds():
    return ROOT / "build" / "gds"


@pytest.fixture(scope="session")
def comparison():
    """One run of the whole comparison of `make accuracy`, shared by the tests that read it."""
    return compare.collect()

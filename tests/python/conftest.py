from pathlib import Path

import klayout.db as db
import pytest

from benches import compare

ROOT = Path(__file__).resolve().parents[2]

# Hand-made cell in um, drawn to the contract with room to spare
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


def _draw(rails=None, tracks=None, unlabelled=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sh_cell")

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def label(layer, name, left, bottom, right, top):
        if name not in unlabelled:
            where = db.DTrans((left + right) / 2, (bottom + top) / 2)
            cell.shapes(layout.layer(*layer)).insert(db.DText(name, where))

    box((189, 0), 0.0, 0.0, WIDTH, HEIGHT)

    for name, edges in {**RAILS, **(rails or {})}.items():
        box((30, 0), *edges)
        label((30, 25), name, *edges)

    for name, edges in {**TRACKS, **(tracks or {})}.items():
        box((10, 0), *edges)
        label((10, 25), name, *edges)

    for name, (metal, text, edges) in PADS.items():
        box(metal, *edges)
        label(text, name, *edges)

    return layout


@pytest.fixture
def draw():
    return _draw


@pytest.fixture(scope="session")
def built_gds():
    return ROOT / "build" / "gds" / "sh_cell.gds"


@pytest.fixture(scope="session")
def comparison():
    """One run of the whole comparison of `make accuracy`, shared by the tests that read it."""
    return compare.collect()

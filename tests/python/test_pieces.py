from pathlib import Path

import klayout.db as db
import pytest

from benches.design import coupling, pieces
from benches.design.coupling import CouplingError, Piece

ROOT = Path(__file__).resolve().parents[2]
SPLITS = ROOT / "benches" / "design" / "splits"

PLAN = """
cell = "two_wires"
layout = "{layout}"
first = "in"
second = "hold"
ports = "in hold"
schematic = ".subckt two_wires in hold\\n.ends two_wires\\n"
unlabel = ["in"]

[[cut]]
layer = "Via1"
at = [1.0, 0.5]

[[label]]
layer = "Metal2"
text = "in_upper"
at = [1.0, 0.5]

[[label]]
layer = "Metal1"
text = "in"
at = [0.5, 0.5]
"""


def _two_wires(path):
    """A Metal1 wire with a via up to a Metal2 pad, labelled in."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("two_wires")
    for layer, box in (((8, 0), (0.0, 0.3, 1.2, 0.7)), ((19, 0), (0.9, 0.4, 1.1, 0.6)), ((10, 0), (0.8, 0.3, 1.2, 0.7))):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    cell.shapes(layout.layer(8, 25)).insert(db.DText("in", db.DTrans(0.2, 0.5)))
    layout.write(str(path))


def _plan(tmp_path, text=PLAN):
    layout = tmp_path / "two_wires.gds"
    _two_wires(layout)
    path = tmp_path / "plan.toml"
    path.write_text(text.format(layout=layout))
    return pieces.read_plan(path)


# Plan

@pytest.mark.parametrize("name", ["hold_cell.toml", "hold_cell_f2.toml", "hold_cell_f2_contact.toml"])
def test_the_committed_plans_read(name):
    plan = pieces.read_plan(SPLITS / name)
    assert (plan.cell, plan.first, plan.second) == ("hold_cell", "in", "hold")
    assert ".subckt hold_cell" in plan.schematic


def test_the_plan_of_the_signal_cell_reads():
    plan = pieces.read_plan(SPLITS / "sh_cell.toml")
    assert (plan.cell, plan.first, plan.second) == ("sh_cell", "in", "hold")
    assert ".subckt sh_cell" in plan.schematic


@pytest.mark.parametrize(
    "change, message",
    [
        (('first = "in"\n', ""), "first = None"),
        (('layer = "Via1"', 'layer = "Via9"'), "layer 'Via9'"),
        (('layer = "Metal2"', 'layer = "Via2"'), "layer 'Via2'"),
        (("at = [1.0, 0.5]\n\n[[label]]", "at = [1.0]\n\n[[label]]"), "is not 2 numbers"),
        (('unlabel = ["in"]', 'unlabel = "in"'), "is not a list of labels"),
        (("[[cut]]\nlayer = \"Via1\"\nat = [1.0, 0.5]\n", ""), "cuts nothing"),
        (("[[cut]]", "[[cut]"), "cannot read the plan"),
    ],
)
def test_a_garbled_plan_fails(tmp_path, change, message):
    with pytest.raises(CouplingError, match=message):
        _plan(tmp_path, PLAN.replace(*change))


# Parted layout

def _parted(tmp_path, plan):
    out = tmp_path / "parted.gds"
    pieces.parted(plan, out)
    layout = db.Layout()
    layout.read(str(out))
    return layout.top_cell(), layout


def test_the_cut_parts_the_wire_and_every_piece_gets_its_label(tmp_path):
    cell, layout = _parted(tmp_path, _plan(tmp_path))
    assert cell.shapes(layout.layer(19, 0)).is_empty()
    labels = {
        (shape.text_string, layout.get_info(index).layer)
        for index in layout.layer_indexes()
        for shape in cell.shapes(index).each()
        if shape.is_text()
    }
    assert labels == {("in_upper", 10), ("in", 8)}


@pytest.mark.parametrize(
    "change, message",
    [
        (("at = [1.0, 0.5]\n\n[[label]]", "at = [3.0, 0.5]\n\n[[label]]"), r"no Via1 at \(3.0, 0.5\)"),
        (('text = "in_upper"\nat = [1.0, 0.5]', 'text = "in_upper"\nat = [0.2, 0.5]'), "lies on no Metal2"),
        (('unlabel = ["in"]', 'unlabel = ["out"]'), "has no label out"),
        (('cell = "two_wires"', 'cell = "three_wires"'), "has no cell three_wires"),
    ],
)
def test_a_plan_for_another_layout_fails(tmp_path, change, message):
    plan = _plan(tmp_path, PLAN.replace(*change))
    with pytest.raises(CouplingError, match=message):
        pieces.parted(plan, tmp_path / "parted.gds")


def test_a_missing_layout_fails(tmp_path):
    plan = _plan(tmp_path, PLAN.replace("{layout}", str(tmp_path / "none.gds")))
    with pytest.raises(CouplingError, match="cannot read"):
        pieces.parted(plan, tmp_path / "parted.gds")


def test_the_plans_of_the_f2_layout_refuse_the_layout_built_now():
    for name in ("hold_cell_f2.toml", "hold_cell_f2_contact.toml"):
        plan = pieces.read_plan(SPLITS / name)
        with pytest.raises(CouplingError, match=r"no Via1 at \(21.35, 0.5\)"):
            pieces.parted(plan, Path("/dev/null"))


def test_the_config_names_the_parted_cell_and_its_ports(tmp_path):
    text = pieces.config_text(_plan(tmp_path))
    assert 'name = "two_wires"' in text and 'ports = "in hold"' in text and 'kit = "ihp-sg13g2"' in text


# Pairs of pieces

@pytest.mark.parametrize("order", [1, -1], ids=["as written", "reversed"])
def test_pieces_are_summed_in_either_order_and_the_largest_comes_first(order):
    wiring = (
        ("in_bar", "hold", 5e-18),
        ("in_switch", "hold_row", 1e-17),
        ("hold_row", "in_switch", 2e-17),
        ("in_bar", "vss", 9e-16),
        ("hold", "xfer", 8e-16),
        ("inx", "hold", 7e-16),
    )[::order]
    assert pieces.pieces_of(wiring, "in", "hold") == (
        Piece("in_switch", "hold_row", pytest.approx(0.03)),
        Piece("in_bar", "hold", pytest.approx(0.005)),
    )


def test_nets_without_a_coupled_piece_fail():
    with pytest.raises(CouplingError, match="no wiring capacitor joins a piece of in to a piece of hold"):
        pieces.pieces_of((("in", "vss", 1e-16),), "in", "hold")


# The plan of the layout built now

def test_the_pieces_of_the_built_hold_cell_add_up_to_its_whole(tmp_path):
    found = pieces.split(SPLITS / "hold_cell.toml")
    assert {piece.first for piece in found} <= {"in", "in_switch", "in_bar"}

    whole_path = coupling.extract(["hold_cell"], folder=tmp_path)["hold_cell"]
    whole = coupling.coupling_ff(coupling.read_extracted(whole_path, "hold_cell"), "in", "hold")

    # Cutting a via takes a little of the coupling away, about 0.5 aF of 1.5 aF here
    assert sum(piece.coupling_ff for piece in found) == pytest.approx(whole, abs=0.001)


def test_the_pieces_of_the_built_signal_cell_add_up_to_its_whole(tmp_path):
    found = pieces.split(SPLITS / "sh_cell.toml")
    assert {piece.first for piece in found} <= {"in", "in_n", "in_p"}
    assert {piece.second for piece in found} <= {"hold", "hold_row", "hold_riser", "hold_plate"}

    whole_path = coupling.extract(["sh_cell"], folder=tmp_path)["sh_cell"]
    whole = coupling.coupling_ff(coupling.read_extracted(whole_path, "sh_cell"), "in", "hold")

    # The cuts take about 0.75 aF of the 7.3 aF away
    assert sum(piece.coupling_ff for piece in found) == pytest.approx(whole, abs=0.002)

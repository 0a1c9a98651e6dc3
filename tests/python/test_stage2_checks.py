import math
from pathlib import Path

import pytest

from benches import spice
from benches.design import compare, decks, stage2
from benches.design.compare import Differential
from benches.design.slate import CompareError
from benches.spice import Deck, SpiceError

CASES = Path(__file__).resolve().parents[1] / "cases"
TT = spice.Corner("tt", "tt", 27.0, 3.3)
SIZING = decks.read_sizing(CASES / "equations_sizing.toml")


# Ratios of the stage-2 terms

@pytest.mark.parametrize("simulated, predicted, inside", [
    (1.51, 1.0, False),
    (1.49, 1.0, True),
    (1.0, 1.51, False),
    (1.0, 1.49, True),
    (-7.6, -5.1, True),
    (-7.7, -5.1, False),
])
def test_stage2_terms_hold_a_factor_of_one_and_a_half_either_way(simulated, predicted, inside):
    row = compare.Row(compare.Point("stage2_absorption", "tt", 1.25), predicted, simulated)
    assert row.within is inside


def test_a_negative_ratio_is_a_failure_and_the_worst():
    row = compare.Row(compare.Point("stage2_injection", "tt", 1.25), 5.0, -5.0)
    assert not row.within
    assert compare.optimism(row.ratio, "either") == math.inf
    assert compare.worst([1.4, -0.1], "either") == -0.1
    assert compare.worst([-0.1, 1.4], "either") == -0.1


@pytest.mark.parametrize("values, expected", [
    ([1.2, 0.7], 0.7),
    ([0.7, 1.2], 0.7),
    ([0.9, 1.2], 1.2),
    ([1.2, 0.9], 1.2),
])
def test_worst_either_way_in_both_orders(values, expected):
    assert compare.worst(values, "either") == expected


def differential(corner, n, dummy, minus, plus):
    return Differential(corner, n, dummy, (minus, plus), (0.0, 0.0))


@pytest.mark.parametrize("first, second", [((0.2, -0.1), (-0.3, 0.1)), ((-0.3, 0.1), (0.2, -0.1))])
def test_budget_takes_the_largest_magnitude_in_either_order(first, second):
    steps = [differential("tt", 1, True, *first), differential("ff_cold", 1, True, *second)]
    chosen = compare.stage2_budget(steps, 1, True)
    assert chosen.worst_mv == pytest.approx(0.3)
    assert chosen.simulated == (-0.3, 0.1)


def test_budget_keeps_scales_and_variants_apart():
    steps = [differential("tt", 1, True, 0.2, -0.1), differential("tt", 4, True, -1.0, 0.5)]
    steps.append(differential("tt", 1, False, -1.7, 1.8))
    assert compare.stage2_budget(steps, 1, True).worst_mv == pytest.approx(0.2)
    assert compare.stage2_budget(steps, 1, False).worst_mv == pytest.approx(1.8)
    with pytest.raises(CompareError, match="n = 2"):
        compare.stage2_budget(steps, 2, True)


# Terms and fractions from the steps

def steps(bare, dummy):
    labels = ("signal_minus", "signal_mid", "signal_plus", "reference_2", "reference_4")
    return stage2.Steps(dict(zip(labels, bare)), dict(zip(labels, dummy)), 560.0)


def test_terms_and_differential_steps_by_their_definitions():
    measured = steps((3.4, 5.1, 6.9, 5.6, 5.9), (-2.2, -2.4, -2.5, -1.9, -1.6))
    assert measured.injection("reference_4") == 5.9
    assert measured.absorption("signal_plus") == pytest.approx(-2.5 - 6.9)
    # Signal minus reference, at n = 1 the signal cell at mid-span
    assert measured.differential(1, False) == pytest.approx((3.4 - 5.1, 6.9 - 5.1))
    assert measured.differential(4, True) == pytest.approx((-2.2 + 1.6, -2.5 + 1.6))


def equations_terms(charge, overlap, dummy_charge):
    return {"stage2_terms": [{"vin": 1.65, "switch_charge_mv": charge, "switch_overlap_mv": overlap, "dummy_charge_mv": dummy_charge}]}


def test_half_split_differential_by_hand():
    figures = {"stage2_terms": [
        {"vin": 1.25, "switch_charge_mv": 4.0, "switch_overlap_mv": 0.9, "dummy_charge_mv": 6.4},
        {"vin": 1.65, "switch_charge_mv": 6.0, "switch_overlap_mv": 0.7, "dummy_charge_mv": 8.6},
        {"vin": 2.05, "switch_charge_mv": 8.4, "switch_overlap_mv": 0.5, "dummy_charge_mv": 10.9},
    ]}
    middle = 3.0 + 0.7 - 8.6
    minus, plus = stage2.half_split_differential(figures)
    assert minus == pytest.approx(2.0 + 0.9 - 6.4 - middle)
    assert plus == pytest.approx(4.2 + 0.5 - 10.9 - middle)


def test_fractions_by_hand():
    measured = steps((0, 5.0, 0, 5.5, 6.0), (0, -2.2, 0, -1.7, -1.2))
    fractions = stage2.fractions(measured, equations_terms(6.0, 0.8, 8.0))
    assert fractions[1] == pytest.approx(((5.0 - 0.8) / 6.0, 7.2 / 8.0))
    assert fractions[4] == pytest.approx(((6.0 - 0.8) / 6.0, 7.2 / 8.0))


@pytest.mark.parametrize("bare, dummy, name", [
    ((0, 6.9, 0, 5.5, 6.0), (0, -1.1, 0, -2.5, -2.0), "switch"),
    ((0, 5.0, 0, 5.5, 6.0), (0, -3.1, 0, -1.7, -1.2), "dummy"),
    ((0, 0.5, 0, 5.5, 6.0), (0, -2.2, 0, -1.7, -1.2), "switch"),
    ((0, 5.0, 0, 5.5, 6.0), (0, 5.5, 0, -1.7, -1.2), "dummy"),
])
def test_fractions_outside_0_to_1_are_refused(bare, dummy, name):
    with pytest.raises(CompareError, match=f"the {name} fraction at n = 1"):
        stage2.fractions(steps(bare, dummy), equations_terms(6.0, 0.8, 8.0))


def test_fractions_need_the_terms_at_mid_span():
    with pytest.raises(CompareError, match="0 stage2_terms at vin 1.65"):
        stage2.fractions(steps((0, 5, 0, 5, 5), (0, -2, 0, -2, -2)), {"stage2_terms": []})


# Split fractions file

def test_split_file_reads_back(tmp_path):
    path = tmp_path / "split.toml"
    measured = {1: (0.7174, 0.867), 2: (0.7905, 0.8694), 4: (0.8496, 0.8713)}
    path.write_text(stage2.split_text(measured, "ngspice-45"))
    assert stage2.read_split(path) == measured


@pytest.mark.parametrize("name, message", [
    ("split_garbled.toml", "cannot read split fractions"),
    ("split_missing.toml", "cannot read split fractions"),
])
def test_a_garbled_or_missing_split_file_is_refused(name, message):
    with pytest.raises(CompareError, match=message):
        stage2.read_split(CASES / name)


def test_a_split_file_at_other_scales_is_refused(tmp_path):
    path = tmp_path / "split.toml"
    path.write_text(stage2.split_text({1: (0.7, 0.9), 2: (0.8, 0.9)}, "ngspice-45"))
    with pytest.raises(CompareError, match=r"n = \(1, 2\)"):
        stage2.read_split(path)


# Start-up frames

def test_frames_by_hand():
    held = {"rising": [0.5, 1.0, 1.5, 1.999, 2.0, 2.0], "quick": [1.9, 2.0, 2.0]}
    assert stage2.settled_frames(held) == 4
    assert stage2.rise_per_transfer(held["rising"]) == pytest.approx(0.5)


@pytest.mark.parametrize("miss_mv, frames", [(1.001, 4), (0.999, 2)])
def test_frames_just_either_side_of_one_millivolt(miss_mv, frames):
    held = {"out": [1.0, 2.0 - 0.5e-3, 2.0 - miss_mv * 1e-3, 2.0, 2.0]}
    assert stage2.settled_frames(held) == frames


@pytest.mark.parametrize("first, second", [("slow", "quick"), ("quick", "slow")])
def test_frames_take_the_slowest_output_in_either_order(first, second):
    values = {"slow": [0.5, 1.0, 1.5, 2.0, 2.0], "quick": [1.5, 2.0, 2.0, 2.0, 2.0]}
    assert stage2.settled_frames({first: values[first], second: values[second]}) == 4


@pytest.mark.parametrize("held, message", [
    ({"out": [0.5, 1.0, 1.5, 2.0, 2.0002]}, "still moves"),
    ({"out": [2.0]}, "two or more"),
    ({"out": [1.0, math.nan, 2.0]}, "two or more"),
    ({}, "no held outputs"),
])
def test_frames_that_cannot_be_counted_are_refused(held, message):
    with pytest.raises(CompareError, match=message):
        stage2.settled_frames(held)


# Reading the bench's output

def driven_figures():
    return stage2.driven_deck(SIZING, TT, True).figures


def test_driven_output_is_read():
    figures = spice.read_figures((CASES / "ngspice_driven.out").read_text(), "", driven_figures())
    assert figures["signal_plus_mv"] == pytest.approx(-2.50076575)
    assert figures["current_na"] == pytest.approx(562.0417567217)


@pytest.mark.parametrize("name, message", [
    ("ngspice_driven_missing.out", "no figure reference_2_mv, reference_4_mv, signal_plus_mv"),
    ("ngspice_driven_garbled.out", "cannot read a number in 'signal_plus_mv"),
])
def test_a_missing_or_garbled_measurement_is_refused(name, message):
    with pytest.raises(SpiceError, match=message):
        spice.read_figures((CASES / name).read_text(), "", driven_figures())


def test_the_reference_cell_is_scaled_in_width_only():
    sizing = decks.read_sizing()
    follower, load, switch = sizing["follower"], sizing["load"], sizing["switch"]
    name, text = decks.scaled_cell(4)
    assert name == "sh_cell_n4"
    assert ".subckt sh_cell_n4 vdd vss in sel selb vbp hold out" in text

    def width(w):
        return decks.um(round(w / 4 / decks.GRID_UM) * decks.GRID_UM)

    assert f"Xfollower vss hold out out sg13_hv_pmos w={width(follower['w'])} l={decks.um(follower['l'])}" in text
    assert f"Xload out vbp vdd vdd sg13_hv_pmos w={width(load['w'])} l={decks.um(load['l'])}" in text
    assert f"Xswitch_p hold selb in vdd sg13_hv_pmos w={decks.um(switch['pmos_w'])} l={decks.um(switch['pmos_l'])}" in text
    assert text.rstrip().endswith(".ends sh_cell_n4")
    with pytest.raises(SpiceError, match="whole number"):
        decks.scaled_cell(0)


# The measurements on circuits of ideal elements

def run_check(tmp_path, name, netlist, control, figures):
    deck = Deck(name=name, corner=TT, netlist=netlist, control=control, figures=figures)
    return spice.run(deck, runs=tmp_path)


def test_hold_steps_of_a_switch_and_a_dummy_by_hand(tmp_path):
    """200 fF coupled by 1 fF to the rising xferb, and the same with 2 fF to the falling
    xfer: +3.3 V x 1/201 and 3.3 V x (1 - 2)/203."""
    xfer, xferb = decks.selects_opening(3.3, decks.TRANSFER_OPEN_NS)
    netlist = f"""
Vxfer xfer 0 {xfer}
Vxferb xferb 0 {xferb}
Cswitch_a a xferb 1f
Ca a 0 200f
Ra a 0 1e15
Cswitch_b b xferb 1f
Cdummy_b b xfer 2f
Cb b 0 200f
Rb b 0 1e15
"""
    figures = run_check(tmp_path, "hold_steps", netlist, decks.hold_steps({"a": "a", "b": "b"}, decks.TRANSFER_OPEN_NS), ("a_mv", "b_mv"))
    assert figures["a_mv"] == pytest.approx(3300.0 / 201, rel=0.01)
    assert figures["b_mv"] == pytest.approx(-3300.0 / 203, rel=0.01)


def test_frames_of_a_switched_rc_by_hand(tmp_path):
    """An ideal switch closes onto 2.4 V through 100 kOhm and 4 pF for each 400 ns select,
    so each transfer leaves e^-1 of the gap: 2.4 V e^-k is within 1 mV from k = 8, and the
    rise from the second frame to the third is 2.4 V (e^-2 - e^-3)."""
    frames = 12
    xfer, _ = decks.select_train(3.3, 0, frames, frame_ns=decks.SLOT_NS)
    netlist = f"""
Vxfer xfer 0 {xfer}
Vsource source 0 dc 2.4
Sxfer source out xfer 0 transfer
.model transfer sw vt=1.65 vh=0 ron=100k roff=1e15
Cout out 0 4p
.ic v(out)=0
"""
    read_ns = decks.SELECT_START_NS + decks.SELECT_NS + decks.EDGE_NS + decks.SETTLED_NS
    control = decks.held_frames({"out": "out"}, frames, read_ns, frame_ns=decks.SLOT_NS, max_step_ns=1.0)
    figures = run_check(tmp_path, "frames", netlist, control, tuple(f"out_{k}" for k in range(1, frames + 1)))
    held = stage2.held_values(figures, ["out"], frames)
    assert stage2.settled_frames(held) == math.ceil(math.log(2.4 / 1e-3)) == 8
    assert stage2.rise_per_transfer(held["out"]) == pytest.approx(2.4 * (math.exp(-2) - math.exp(-3)), rel=0.02)

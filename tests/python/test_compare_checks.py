import dataclasses
import json
import math
import tomllib
from pathlib import Path

import pytest

from benches import spice
from benches.design import compare, decks, stage2
from benches.design.compare import CompareError, Point
from benches.spice import Deck, SpiceError

CASES = Path(__file__).resolve().parents[1] / "cases"
TT = spice.Corner("tt", "tt", 27.0, 3.3)
BOLTZMANN = 1.380649e-23


def case_json(name):
    return json.loads((CASES / name).read_text())


# Ratios

@pytest.mark.parametrize("simulated, predicted, inside", [
    (2.01, 1.0, False),
    (1.99, 1.0, True),
    (1.0, 2.01, False),
    (1.0, 1.99, True),
])
def test_factor_of_two_either_way(simulated, predicted, inside):
    assert compare.within(compare.ratio(simulated, predicted), 2.0) is inside


@pytest.mark.parametrize("ratio, inside", [(1.151, False), (1.149, True), (1 / 1.151, False), (1 / 1.149, True)])
def test_stage2_noise_within_its_tolerance(ratio, inside):
    assert compare.within(ratio, compare.FIGURES["noise_stage2"].tolerance) is inside


def test_swapped_sign_is_outside():
    assert not compare.within(compare.ratio(-1.0, 1.0), 2.0)
    assert not compare.within(compare.ratio(1.0, -1.0), 1.1)


def test_zero_prediction_cannot_be_compared():
    with pytest.raises(CompareError):
        compare.ratio(1.0, 0.0)


@pytest.mark.parametrize("values, worse, expected", [
    ([1.2, 1.7], "higher", 1.7),
    ([1.7, 1.2], "higher", 1.7),
    ([0.8, 0.6], "lower", 0.6),
    ([0.6, 0.8], "lower", 0.6),
    ([1.5, -0.9], "higher", -0.9),
    ([-0.9, 1.5], "higher", -0.9),
])
def test_worst_ratio_in_either_order(values, worse, expected):
    assert compare.worst(values, worse) == expected


def test_worst_of_nothing_raises():
    with pytest.raises(CompareError):
        compare.worst([], "higher")


# Reading ngspice's output

def read_case(out, err=None):
    stderr = (CASES / err).read_text() if err else ""
    return spice.read_figures((CASES / out).read_text(), stderr, ("vsg_v", "gm_us", "settle_ns"))


def test_figures_are_read():
    figures = read_case("ngspice_follower.out", "ngspice_follower.err")
    assert figures == {"vsg_v": 0.6952209129276, "gm_us": 8.37319592027, "settle_ns": 310.12}


def test_missing_output_raises(tmp_path):
    with pytest.raises(SpiceError, match="no ngspice output"):
        spice.read_output(tmp_path, ("vsg_v",))


def test_garbled_figure_line_raises():
    with pytest.raises(SpiceError, match="cannot read a number"):
        read_case("ngspice_garbled.out")


def test_failed_measure_raises():
    with pytest.raises(SpiceError, match="failed"):
        read_case("ngspice_failed.out")


def test_error_on_stderr_alone_raises():
    with pytest.raises(SpiceError, match="Error"):
        read_case("ngspice_follower.out", "ngspice_failed.err")


def test_empty_output_raises():
    with pytest.raises(SpiceError, match="printed nothing"):
        read_case("ngspice_empty.out")


def test_missing_figure_raises():
    with pytest.raises(SpiceError, match="no figure droop_mv"):
        spice.read_figures((CASES / "ngspice_follower.out").read_text(), "", ("vsg_v", "droop_mv"))


def test_figure_printed_twice_raises():
    text = (CASES / "ngspice_follower.out").read_text()
    with pytest.raises(SpiceError, match="twice"):
        spice.read_figures(text + "vsg_v = 1.0\n", "", ("vsg_v",))


NOISE_FIGURES = ("current_na", "noise_uv")


def read_noise_case(name):
    err = CASES / name.replace(".out", ".err")
    return spice.read_figures((CASES / name).read_text(), err.read_text() if err.is_file() else "", NOISE_FIGURES)


def test_noise_figures_are_read():
    assert read_noise_case("ngspice_noise.out") == {"current_na": 476.1813893037, "noise_uv": 234.0815828746}


def test_garbled_noise_figure_raises():
    with pytest.raises(SpiceError, match="cannot read a number in 'noise_uv"):
        read_noise_case("ngspice_noise_garbled.out")


def test_missing_noise_figure_raises():
    with pytest.raises(SpiceError, match="no figure noise_uv"):
        read_noise_case("ngspice_noise_missing.out")


def test_aborted_noise_analysis_raises():
    with pytest.raises(SpiceError, match="aborted|Error"):
        read_noise_case("ngspice_noise_aborted.out")


def test_missing_simulator_raises(tmp_path):
    deck = Deck("no_simulator", TT, "R1 a 0 1k\nV1 a 0 1", "op\nprint v(a)", ("a",))
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.run(deck, runs=tmp_path, program="nongspice")


def test_failed_run_reads_as_an_error():
    results = spice.Results({"good": {"x": 1.0}, "bad": SpiceError("bad: ngspice exited with 1")})
    assert results["good"] == {"x": 1.0}
    with pytest.raises(SpiceError):
        results["bad"]


def test_decks_sharing_a_folder_are_refused(tmp_path):
    deck = Deck("twice", TT, "V1 a 0 1\nR1 a 0 1k", "op\nprint v(a)", ("a",))
    with pytest.raises(SpiceError, match="share"):
        spice.run_all([deck, deck], runs=tmp_path)


# Decks and corners

def test_corners_are_read_with_their_mim_corner():
    corners = spice.read_corners(CASES / "limits_two_corners.toml")
    assert corners["tt"].cap_section == "cap_typ"
    assert corners["ff_hot"].cap_section == "cap_bcs"
    assert corners["ff_hot"].mos_section == "mos_ff"
    assert corners["ff_hot"].temp == 85.0


def test_limits_without_corners_are_refused():
    with pytest.raises(SpiceError, match="no \\[\\[corner\\]\\]"):
        spice.read_corners(CASES / "limits_no_corner.toml")


def test_deck_carries_corner_gmin_and_one_thread():
    corner = spice.Corner("ff_hot", "ff", 85.0, 3.3, "bcs")
    text = Deck("header", corner, "R1 a 0 1k", "op", ("a",)).text()
    lines = text.splitlines()
    for line in (".lib cornerMOShv.lib mos_ff", ".lib cornerCAP.lib cap_bcs", ".temp 85",
                 ".option gmin=1e-15", "set num_threads=1"):
        assert line in lines
    assert lines.index(".control") < lines.index("set num_threads=1") < lines.index(".endc")


# Comparison logic on hand-made equations

def hand_rows(simulated):
    by_corner = {"tt": case_json("equations_hand.json")}
    points = [Point(*key) for key in simulated]
    values = {Point(*key).key: value for key, value in simulated.items()}
    return compare.build_rows(points, values, by_corner, case_json("paper_hand.json"))


def test_rows_pick_their_point_of_the_equations():
    rows = hand_rows({
        ("ron_c", "tt", 1.65): 2.4,
        ("pedestal_stage1", "tt", 1.25): -4.02,
        ("pedestal_stage2", "tt", 2.8): 3.98,
        ("droop", "tt", 2.05, 1.25): 0.0032,
        ("leakage", "tt", 1.25, 2.05): -210.0,
        ("ktc_stage2", "tt"): 172.0,
        ("follower_slew", "tt"): 3.0,
        ("paper_ron_c", "tt"): 1.2,
    })
    ratios = {row.point.figure: round(row.ratio, 6) for row in rows.values()}
    assert ratios == {
        "ron_c": 0.8,
        "pedestal_stage1": 2.01,
        "pedestal_stage2": 0.995,
        "droop": -1.0,
        "leakage": 1.05,
        "ktc_stage2": 1.0,
        "follower_slew": 0.75,
        "paper_ron_c": 0.8,
    }
    inside = {row.point.figure for row in rows.values() if row.within}
    assert inside == {"ron_c", "pedestal_stage2", "leakage", "ktc_stage2", "paper_ron_c"}


@pytest.mark.parametrize("n, expected", [(None, 198.6), (2, 200.9), (4, 202.1)])
def test_noise_point_picks_its_side(n, expected):
    point = Point("noise_stage2", "tt", 1.65, n=n)
    assert compare.predicted(point, {"tt": case_json("equations_hand.json")}, {}) == expected


@pytest.mark.parametrize("change, message", [
    (lambda figures: figures.pop("noise_stage2"), "noise_stage2"),
    (lambda figures: figures["noise_stage2"]["sides"].pop(1), "0 stage-2 noise entries"),
    (lambda figures: figures["noise_stage2"]["sides"].append({"n": 2, "noise_uv": 1.0}), "2 stage-2 noise entries"),
    (lambda figures: figures["noise_stage2"]["sides"][1].update(noise_uv="200.9"), "not a number"),
    (lambda figures: figures["noise_stage2"]["sides"][1].pop("noise_uv"), "no noise_uv"),
])
def test_garbled_noise_of_the_equations_raises(change, message):
    figures = case_json("equations_hand.json")
    change(figures)
    with pytest.raises(CompareError, match=message):
        compare.predicted(Point("noise_stage2", "tt", 1.65, n=2), {"tt": figures}, {})


def test_noise_equations_are_asked_for_the_signal_current_of_the_side(monkeypatch):
    asked = []

    def answer(corner, current_na):
        asked.append(current_na)
        figures = case_json("equations_hand.json")
        figures["follower"]["current_na"] = 560.0
        return figures

    monkeypatch.setattr(compare, "equations", answer)
    compare.noise_equations(Point("noise_stage2", "tt", 1.65, n=4), 140.0)
    compare.noise_equations(Point("noise_stage2", "tt", 1.65), 560.0)
    assert asked == [560.0, 560.0]
    with pytest.raises(CompareError, match="not the bench's 600"):
        compare.noise_equations(Point("noise_stage2", "tt", 1.65, n=2), 300.0)


def test_noise_deck_ties_the_held_node_and_turns_the_switch_on():
    deck = decks.noise_stage2_deck(decks.read_sizing(CASES / "equations_sizing.toml"), TT, n=2)
    lines = deck.netlist.splitlines()
    assert "Vsel sel 0 dc 0" in lines and "Vxferb xferb 0 dc 0" in lines
    assert "Vheld held 0 dc 1.65 ac 1" in lines
    assert "Rheld hold_side held 1e+09 noisy=0" in lines
    assert any(line.startswith("Xcell_side ") and line.endswith(" sh_cell_n2") for line in lines)
    loads = [line for line in lines if line.startswith("Xloads_")]
    assert [line.split()[-1] for line in loads] == ["m=8", "m=7"]
    assert "noise v(out_side) vheld" in deck.control
    assert deck.figures == NOISE_FIGURES


def test_point_missing_from_the_equations_raises():
    with pytest.raises(CompareError, match="0 ron_c entries"):
        hand_rows({("ron_c", "tt", 0.9): 1.0})


def test_point_given_twice_by_the_equations_raises():
    figures = case_json("equations_hand.json")
    figures["pedestal"]["stage2"].append(dict(figures["pedestal"]["stage2"][0]))
    with pytest.raises(CompareError, match="2 stage2 pedestal entries"):
        compare.predicted(Point("pedestal_stage2", "tt", 2.0), {"tt": figures}, {})


def test_equations_without_a_section_raise():
    figures = case_json("equations_hand.json")
    del figures["follower"]
    with pytest.raises(CompareError, match="follower"):
        compare.predicted(Point("follower_gm", "tt"), {"tt": figures}, {})


def test_equations_that_ignore_the_bench_current_are_refused():
    figures = case_json("equations_hand.json")
    compare.check_overrides(figures, 560.0, 140.0)
    with pytest.raises(CompareError, match="current_na"):
        compare.check_overrides(figures, 600.0, 140.0)


def test_missing_simulated_value_raises():
    with pytest.raises(CompareError, match="no simulated value"):
        compare.build_rows([Point("ron_c", "tt", 1.25)], {}, {"tt": case_json("equations_hand.json")}, {})


def hand_comparison(rows):
    settling = {"ron_c_ns": 1.5, "multiple": 10.0, "remaining_rising": 1e-5, "remaining_falling": 2e-6}
    differentials = [
        compare.Differential("tt", n, dummy, (-0.1 * n, 0.2 * n), (0.0, 0.0))
        for n in (1, 2, 4)
        for dummy in (False, True)
    ]
    startup = stage2.Startup(n=4, corner="tt", frames=6, predicted_frames=7, rise_v=0.45, predicted_rise_v=0.4)
    return compare.Comparison(
        rows,
        {},
        settling,
        {"tt": 560.0},
        "ngspice-45",
        1.0,
        driven_current_na={"tt": 561.0},
        differentials=differentials,
        split={1: (0.7, 0.9), 2: (0.8, 0.9), 4: (0.85, 0.9)},
        startup=startup,
        half_split=(1.3, -1.3),
        sizing=decks.read_sizing(CASES / "equations_sizing.toml"),
    )


def test_swapped_sign_is_the_worst_in_the_accuracy_file():
    rows = hand_rows({("droop", "tt", 1.25, 2.05): 0.016, ("droop", "tt", 2.05, 1.25): -0.0048})
    data = tomllib.loads(compare.toml_text(hand_comparison(rows), {"droop": compare.FIGURES["droop"]}))
    droop = data["figure"][0]
    assert droop["worst_ratio"] == -1.0 and droop["least_margin"] == math.inf and droop["misses"] == 1


def test_accuracy_file_is_marked_generated_and_parses():
    rows = hand_rows({(figure, "tt"): 1.0 for figure in compare.FOLLOWER_FIGURES})
    figures = {name: f for name, f in compare.FIGURES.items() if name in compare.FOLLOWER_FIGURES}
    text = compare.toml_text(hand_comparison(rows), figures)
    assert text.startswith("# Generated by `python -m benches.design.compare`")
    data = tomllib.loads(text)
    gm = next(f for f in data["figure"] if f["name"] == "follower_gm")
    assert gm["worst_ratio"] == 0.125 and gm["least_margin"] == 8.0 and gm["misses"] == 1
    assert data["simulator"] == "ngspice-45"
    budget = {(b["n"], b["dummy"]): b["worst_mv"] for b in data["stage2_budget"]}
    assert budget[(4, True)] == pytest.approx(0.8) and budget[(1, False)] == pytest.approx(0.2)
    assert data["startup"]["frames"] == 6 and data["startup"]["within"] is True


# Measurements against hand calculations, in ngspice

def ideal_follower():
    """A follower of ideal elements with the equations' behaviour: it cuts off while the
    output is more than I/gm short of its final value, and is linear with gm beyond. The
    bleeder gives the output a path at the first operating point, where the follower is off."""
    low, high = decks.FOLLOWER_STEP
    at = decks.FOLLOWER_STEP_NS
    source = f"dc {decks.MIDSPAN_V:g} " + decks.pwl((0, low), (at, low), (at + 0.01, high))
    return f"""
Vin in 0 {source}
Iload 0 out dc 560n
Bfollower out 0 I=max(0, 560n + 8u * (v(out) - v(in) - 0.7))
Cload out 0 140f
Rbleed out 0 1e12
"""


def gm_check_deck(sizing):
    """The cell's follower with its output held near its bias point, so that a second
    simulation reads its current from the supply and its gm by finite difference."""
    vin = decks.MIDSPAN_V
    hold = f"Vout out 0 dc {vin + 0.7:g}"
    netlist = decks.sh_cell_bench(sizing, TT, f"dc {vin:g}", decks.selects_on(3.3), extra=hold)
    control = decks.follower_bias("hold", "out", *decks.FOLLOWER_PROBES) + f"""
dc vin {vin - 0.001:g} {vin + 0.001:g} 0.001
let supply_na = i(vss)[1] * 1e9
let difference_us = (i(vss)[0] - i(vss)[2]) / 0.002 * 1e6
print supply_na difference_us
"""
    return Deck("check-follower_gm", TT, netlist, control, ("gm_us", "current_na", "supply_na", "difference_us"))


def noise_ladder(source_noise):
    """A source of 100 kOhm with 10 fF on its output, standing for the follower, and a
    switch of 25 kOhm onto 100 fF."""
    return f"Vin in 0 dc 0 ac 1\nRsource in out 100k {source_noise}\nCout out 0 10f\nRswitch out hold 25k\nChold hold 0 100f"


def check_decks():
    sel, selb = decks.selects_opening(3.3)
    switch = ".model ideal sw vt=1.65 vh=0.1 ron=1k roff=1e18"

    def rc_bench(corner, vin):
        return f"Vin in 0 {vin}\nR1 in hold 1k\nC1 hold 0 1p\n"

    return [
        Deck("check-time_constant", TT, f"Vin in 0 {decks.small_step(1.65)}\nR1 in hold 20k\nC1 hold 0 200f",
             decks.time_constant("hold", 1.65), ("ron_c_ns",)),
        Deck("check-hold_step", TT,
             f"Vsel sel 0 {sel}\nVselb selb 0 {selb}\nCh hold 0 200f\nCsel sel hold 2f\nCselb selb hold 1f\n"
             "Rbleed hold 0 1e15",
             decks.hold_step("hold", 0.0), ("pedestal_mv",)),
        Deck("check-leakage", TT, "Vforce hold 0 dc 1.25\nIleak hold 0 dc 100f", decks.leakage("vforce"),
             ("leak_fa",)),
        Deck("check-droop", TT,
             f"Vin in 0 dc 1.25\nVsel sel 0 {sel}\nS1 in hold sel 0 ideal\n{switch}\nCh hold 0 200f\n"
             "Ileak hold 0 dc 100f",
             decks.droop("hold", 1.25), ("droop_mv",)),
        Deck("check-noise", TT, "Vin in 0 dc 0 ac 1\nR1 in hold 10k\nC1 hold 0 200f",
             decks.sampled_noise("hold", "vin"), ("ktc_uv",)),
        Deck("check-noise_ladder", TT, noise_ladder(""), decks.sampled_noise("hold", "vin", "noise_uv"),
             ("noise_uv",)),
        Deck("check-noise_shunted", TT, noise_ladder("noisy=0"), decks.sampled_noise("hold", "vin", "noise_uv"),
             ("noise_uv",)),
        Deck("check-follower", TT, ideal_follower(),
             decks.follower_bias("in", "out", "560e-9", "8e-6") + decks.follower_step("out"),
             ("vsg_v", "gm_us", "current_na", "slew_v_per_us", "tau_ns", "settle_ns")),
        dataclasses.replace(decks.paper_settling_deck(TT, 1.0, 10.0, bench=rc_bench), name="check-settling"),
        gm_check_deck(decks.read_sizing()),
        Deck("check-broken", TT, "V1 a 0 1\nXbroken a 0 nokit", "op\nprint v(a)", ("a",)),
    ]


@pytest.fixture(scope="module")
def checks():
    return spice.run_all(check_decks())


def close(value, expected, relative):
    return abs(value - expected) <= relative * abs(expected)


def test_time_constant_of_an_rc(checks):
    assert close(checks["check-time_constant"]["ron_c_ns"], 4.0, 0.01)


def test_hold_step_of_a_capacitive_divider(checks):
    # sel falls by 3.3 V through 2 fF and selb rises through 1 fF onto 203 fF in all
    step_mv = -3.3 * (2.0 - 1.0) / 203.0 * 1e3
    assert close(checks["check-hold_step"]["pedestal_mv"], step_mv, 0.01)


def test_leakage_of_a_current_sink(checks):
    assert close(checks["check-leakage"]["leak_fa"], 100.0, 0.01)


def test_droop_of_a_current_sink(checks):
    # 100 fA for 16 us on 200 fF, falling
    assert close(checks["check-droop"]["droop_mv"], 100e-15 * 16e-6 / 200e-15 * 1e3, 0.02)


def test_ktc_of_200_ff_at_27_c(checks):
    hand_uv = math.sqrt(BOLTZMANN * 300.15 / 200e-15) * 1e6
    assert round(hand_uv, 1) == 143.9
    assert close(checks["check-noise"]["ktc_uv"], 143.9, 0.01)


def test_noise_of_a_resistor_ladder(checks):
    # In equilibrium the hold node carries kT/C whatever the ladder
    ktc_uv = math.sqrt(BOLTZMANN * 300.15 / 100e-15) * 1e6
    assert round(ktc_uv, 1) == 203.6
    assert close(checks["check-noise_ladder"]["noise_uv"], ktc_uv, 0.01)


def test_noise_of_the_switch_alone_on_a_ladder(checks):
    # With a noiseless source the switch leaves a / (1 + a) of kT/C, a = 25k/100k + 10f/100f
    share = 0.35 / 1.35
    assert close(checks["check-noise_shunted"]["noise_uv"], math.sqrt(BOLTZMANN * 300.15 / 100e-15 * share) * 1e6, 0.01)


def test_follower_figures_of_an_ideal_follower(checks):
    figures = checks["check-follower"]
    # 560 nA on 140 fF slews at 4 V/us down to I/gm = 70 mV of error, then decays with 17.5 ns
    settle_ns = (0.8 - 0.07) / 4.0 * 1e3 + 17.5 * math.log(70 / 0.2)
    assert close(figures["vsg_v"], 0.7, 0.001)
    assert close(figures["slew_v_per_us"], 4.0, 0.02)
    assert close(figures["tau_ns"], 17.5, 0.02)
    assert close(figures["settle_ns"], settle_ns, 0.02)


def test_follower_bias_against_a_second_simulation(checks):
    figures = checks["check-follower_gm"]
    assert close(figures["current_na"], figures["supply_na"], 0.005)
    assert close(figures["gm_us"], figures["difference_us"], 0.02)


def test_settling_after_ten_time_constants(checks):
    figures = checks["check-settling"]
    assert close(figures["remaining_rising"], math.exp(-10), 0.03)
    assert close(figures["remaining_falling"], math.exp(-10), 0.03)


def test_ngspice_error_raises(checks):
    with pytest.raises(SpiceError, match="exited|unknown subckt"):
        checks["check-broken"]

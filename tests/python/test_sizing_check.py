import copy
import json
import math
import tomllib
from pathlib import Path

import pytest

from benches import spice
from benches.design import decks, slate
from benches.design import sizing_check as check
from benches.design.slate import CompareError
from benches.design.sizing_check import Reading
from benches.spice import Deck, SpiceError

CASES = Path(__file__).resolve().parents[1] / "cases"
TT = spice.Corner("tt", "tt", 27.0, 3.3)
SIZING = decks.read_sizing(CASES / "equations_sizing.toml")
CORNERS = ("tt", "ss_cold")


# Measurements on channels of ideal elements

# The ideal switches close and open where their select crosses 3.2 V
CLOSES_NS = decks.SELECT_START_NS + decks.EDGE_NS * 3.2 / 3.3
READ_NS = decks.SELECT_START_NS + decks.SELECT_NS
OPENS_NS = READ_NS + decks.EDGE_NS * 0.1 / 3.3

HOLD_FF = 200.0
OUT_FF = 100.0
# Channel 0 tracks in 5 ns and transfers in 80 ns; channel 7 tracks in 80 ns and transfers in 2 ns
TRACK_OHM = {0: 25e3, 7: 400e3}
TRANSFER_OHM = {0: 792e3, 7: 20e3}
# Coupling of each hold node to its own select, fF, by half label
HOLD_KICK_FF = {"ch0_signal": 2.0, "ch0_reference": 1.0, "ch7_signal": 0.0, "ch7_reference": 0.0}
OUT_KICK_FF = {"ch0_signal": 1.0, "ch0_reference": 1.0, "ch7_signal": 3.0, "ch7_reference": 1.0}
OFFSET_V = {"signal": 0.7, "reference": 0.75}
# 1 uA always, 0.4 uA more in the last frame, and 200 nA for the master mirror
LAST_FRAME_NS = (len(check.FRAMES) - 1) * decks.FRAME_NS


def ideal_half(half, slot: int) -> str:
    """A switch and resistor onto the hold node, a follower of gain 1 with an offset, and
    a switch and resistor onto the output, each node coupled to the edge that opens it."""
    h = half.label
    lines = [
        f"Vin_{h} {half.input} 0 {half.source or f'dc {half.vin:g}'}",
        f"Strack_{h} {half.input} track_{h} {half.select} 0 ideal",
        f"Rtrack_{h} track_{h} {half.hold} {TRACK_OHM[slot]:g}",
        f"Chold_{h} {half.hold} 0 {HOLD_FF:g}f",
        f"Efollower_{h} {half.follower} shift_{h} {half.hold} 0 1",
        f"Vshift_{h} shift_{h} 0 dc {OFFSET_V[h.split('_')[1]]:g}",
        f"Stransfer_{h} {half.follower} transfer_{h} xfer 0 ideal",
        f"Rtransfer_{h} transfer_{h} {half.out} {TRANSFER_OHM[slot]:g}",
        f"Cout_{h} {half.out} 0 {OUT_FF:g}f",
        f"Ckick_out_{h} {half.out} xferb {OUT_KICK_FF[h]:g}f",
    ]
    if HOLD_KICK_FF[h]:
        lines.append(f"Ckick_hold_{h} {half.hold} {half.select} {HOLD_KICK_FF[h]:g}f")
    return "\n".join(lines)


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    channels = check.channels(4)
    lines = [
        "Vdd vdd 0 dc 3.3",
        "Rdd vdd 0 3.3Meg",
        "Imirror vdd 0 dc 200n",
        f"Ilast vdd 0 {decks.pwl((0, 0), (LAST_FRAME_NS, 0), (LAST_FRAME_NS + decks.EDGE_NS, 400e-9))}",
        ".model ideal sw vt=3.2 vh=0 ron=1 roff=1e15",
        *(decks.select_pair(name, *pair).strip() for name, pair in check.selects(3.3).items()),
    ]
    for channel in channels:
        lines += [ideal_half(half, channel.slot) for half in (channel.signal, channel.reference)]
    deck = Deck(
        name="sizing_check_ideal",
        corner=TT,
        netlist="\n".join(lines) + "\n",
        control=check.measurements(channels, max_step_ns=1.0),
        figures=check.figure_names(channels),
    )
    return spice.run(deck, runs=tmp_path_factory.mktemp("runs"))


def kick_mv(coupling_ff: float, node_ff: float) -> float:
    return 3.3 * coupling_ff / (node_ff + coupling_ff) * 1e3


def transfer_tau_ns(label: str) -> float:
    return TRANSFER_OHM[0] * (OUT_FF + OUT_KICK_FF[label]) * 1e-6


def transfer_gaps_mv(label: str) -> list[float]:
    """What channel 0's stage 2 still lacks when it opens, frame by frame. Frame 1 starts
    from the operating point, before the first stage-1 step, so it transfers that step."""
    held = math.exp(-(OPENS_NS - CLOSES_NS) / transfer_tau_ns(label))
    levels = check.FRAMES if label.endswith("signal") else (check.REFERENCE_V,) * len(check.FRAMES)
    gaps = [-kick_mv(HOLD_KICK_FF[label], HOLD_FF) * held]
    for frame in range(1, len(levels)):
        gaps.append(((levels[frame] - levels[frame - 1]) * 1e3 + gaps[-1]) * held)
    return gaps


def test_acquisition_reads_hold_less_input_where_the_select_starts_to_fall(ideal):
    tau_ns = TRACK_OHM[7] * HOLD_FF * 1e-6
    remaining = math.exp(-(READ_NS - CLOSES_NS) / tau_ns)
    held = math.exp(-(OPENS_NS - CLOSES_NS) / tau_ns)
    assert ideal["acquisition_ch7_frame2"] == pytest.approx(-1500.0 * remaining, rel=0.01)
    assert ideal["acquisition_ch7_frame3"] == pytest.approx(1500.0 * (1 - held) * remaining, rel=0.01)
    assert abs(ideal["acquisition_ch0_frame2"]) < 1e-3


def test_pedestal_of_channel_0_takes_both_stages_and_what_stage_2_lacks(ideal):
    stage1 = kick_mv(HOLD_KICK_FF["ch0_signal"], HOLD_FF) - kick_mv(HOLD_KICK_FF["ch0_reference"], HOLD_FF)
    signal, reference = transfer_gaps_mv("ch0_signal"), transfer_gaps_mv("ch0_reference")
    for frame in (4, 5, 6):
        expected = -stage1 - (signal[frame - 1] - reference[frame - 1])
        assert ideal[f"pedestal_ch0_frame{frame}"] == pytest.approx(expected, rel=0.01)


def test_pedestal_of_channel_7_keeps_only_the_stage_2_step(ideal):
    expected = kick_mv(OUT_KICK_FF["ch7_signal"], OUT_FF) - kick_mv(OUT_KICK_FF["ch7_reference"], OUT_FF)
    for frame in (4, 5, 6):
        assert ideal[f"pedestal_ch7_frame{frame}"] == pytest.approx(expected, rel=0.01)


def test_rise_residue_is_follower_less_output_where_sel7_starts_to_fall(ideal):
    gaps = transfer_gaps_mv("ch0_signal")
    step = (check.FRAMES[check.RISE_FRAME - 1] - check.FRAMES[check.RISE_FRAME - 2]) * 1e3
    remaining = math.exp(-(READ_NS - CLOSES_NS) / transfer_tau_ns("ch0_signal"))
    assert ideal["residue_ch0"] == pytest.approx((step + gaps[check.RISE_FRAME - 2]) * remaining, rel=0.01)
    assert 0.0 < ideal["residue_ch7"] < 1.0


def test_channel_supply_averages_the_last_frame_less_the_mirror(ideal):
    simulated = check.simulated_of(ideal, 200.0)
    assert simulated.channel_supply_ua.value == pytest.approx((1.0 + 0.4 + 0.2 - 0.2) / 2, rel=0.01)


# Worst over channels and directions

def readings(**values):
    figures = dict.fromkeys(check.figure_names(check.channels(4)), 0.0)
    figures["supply_ua"] = 1.45
    return figures | values


@pytest.mark.parametrize("values, worst", [
    ({"acquisition_ch0_frame2": 0.3, "acquisition_ch7_frame3": -0.5}, Reading(0.5, "channel 7, falling")),
    ({"acquisition_ch0_frame3": -0.5, "acquisition_ch7_frame2": 0.3}, Reading(0.5, "channel 0, falling")),
    ({"acquisition_ch0_frame2": 0.5, "acquisition_ch7_frame3": -0.3}, Reading(0.5, "channel 0, rising")),
])
def test_acquisition_takes_the_largest_over_channels_and_directions(values, worst):
    assert check.simulated_of(readings(**values), 200.0).acquisition_error_mv == worst


@pytest.mark.parametrize("values, minus, plus", [
    (
        dict(pedestal_ch0_frame4=-1.2, pedestal_ch7_frame6=0.9, pedestal_ch0_frame5=0.4, pedestal_ch7_frame5=-0.7),
        Reading(-1.2, "channel 0, frame 4"),
        Reading(-0.7, "channel 7, frame 5"),
    ),
    (
        dict(pedestal_ch0_frame6=0.9, pedestal_ch7_frame4=-1.2, pedestal_ch0_frame5=-0.7, pedestal_ch7_frame5=0.4),
        Reading(-1.2, "channel 7, frame 4"),
        Reading(-0.7, "channel 0, frame 5"),
    ),
])
def test_pedestal_keeps_the_sign_of_the_largest_in_either_order(values, minus, plus):
    simulated = check.simulated_of(readings(**values), 200.0)
    assert simulated.pedestal_minus_mv == minus
    assert simulated.pedestal_plus_mv == plus


def test_rise_residue_is_channel_0s_and_channel_7s_is_shown():
    simulated = check.simulated_of(readings(residue_ch0=0.001, residue_ch7=0.5), 200.0)
    assert simulated.rise_residue_mv.value == 0.001
    assert simulated.channel7_residue_mv == 0.5


def test_largest_of_nothing_raises():
    with pytest.raises(CompareError):
        check.largest({})


# Tolerances

@pytest.mark.parametrize("simulated, inside", [
    (1.26, False), (1.24, True), (1 / 1.26, False), (1 / 1.24, True), (-1.0, False),
])
def test_supply_ratio_just_either_side_of_its_tolerance(simulated, inside):
    point = check.ratio_point("channel_supply_ua", "tt", 1.0, Reading(simulated, ""), 1.25)
    assert point.within is inside
    assert point.measure == "ratio"


@pytest.mark.parametrize("simulated, inside", [(1.01, False), (0.99, True), (0.2495, False), (0.2505, True)])
def test_acquisition_ratio_just_either_side_of_a_factor_of_two(simulated, inside):
    point = check.ratio_point("acquisition_error_mv", "tt", 0.5, Reading(simulated, ""), 2.0, limit=1.0)
    assert point.within is inside


@pytest.mark.parametrize("simulated, predicted, limit, measure, inside", [
    (0.0099, 1e-11, 1.0, "none", True),
    (0.0101, 1e-11, 1.0, "ratio", False),
    (1e-11, 0.0101, 1.0, "ratio", False),
    (0.00199, 2e-4, 0.2, "none", True),
    (0.00201, 2e-4, 0.2, "ratio", False),
    (-0.00201, 2e-4, 0.2, "ratio", False),
])
def test_floor_just_either_side_of_one_percent_of_the_limit(simulated, predicted, limit, measure, inside):
    point = check.ratio_point("rise_residue_mv", "tt", predicted, Reading(simulated, ""), 1.25, limit=limit)
    assert point.measure == measure
    assert point.within is inside
    assert point.reason == (check.FLOOR_REASON if measure == "none" else "")


@pytest.mark.parametrize("simulated, inside", [(-2.49, True), (-2.51, False), (2.49, True), (2.51, False)])
def test_pedestal_within_the_margined_figure_either_sign(simulated, inside):
    point = check.pedestal_point("pedestal_minus_mv", "tt", -1.5, Reading(simulated, ""), 2.5)
    assert point.within is inside
    assert point.measure == "difference"
    assert point.measured == pytest.approx(simulated + 1.5)


# Reading ngspice's output

def check_figures():
    return check.check_deck(SIZING, TT).figures


def test_check_output_is_read():
    figures = spice.read_figures((CASES / "ngspice_sizing_check.out").read_text(), "", check_figures())
    assert figures["pedestal_ch7_frame5"] == pytest.approx(-0.8026303)
    assert figures["supply_ua"] == pytest.approx(1.645151)


@pytest.mark.parametrize("name, message", [
    ("ngspice_sizing_check_missing.out", "no figure pedestal_ch7_frame6, residue_ch7"),
    ("ngspice_sizing_check_garbled.out", "cannot read a number in 'pedestal_ch7_frame5"),
])
def test_a_missing_or_garbled_figure_is_refused(name, message):
    with pytest.raises(SpiceError, match=message):
        spice.read_figures((CASES / name).read_text(), "", check_figures())


def test_the_deck_runs_both_channels_from_tracking_nodes():
    deck = check.check_deck(SIZING, TT)
    assert deck.name == "sizing_check-tt"
    assert "reltol=1e-8" in deck.options
    assert "Vin_ch7_signal in_ch7_signal 0 PWL(0n 0.9 15000n 0.9 15005n 2.4" in deck.netlist
    assert "Vin_ch0_reference in_ch0_reference 0 dc 1.65" in deck.netlist
    assert "Vxfer xfer 0 PWL(0n 3.3 100n 3.3 105n 0 7300n 0 7305n 3.3 7700n 3.3 7705n 0" in deck.netlist


# Predictions of slate size

def evaluation():
    return json.loads((CASES / "size_evaluate.json").read_text())


def test_predictions_are_read():
    predicted = check.predictions_of(evaluation(), CORNERS, 4)
    assert predicted["ss_cold"].pedestal_margined_mv == 2.290
    assert predicted["tt"].pedestal_minus_mv == -1.559
    assert predicted["tt"].channel_supply_ua == 0.625


@pytest.mark.parametrize("change, message", [
    (lambda data: data["corners"][1].pop("rise_residue_mv"), "corner ss_cold: rise_residue_mv"),
    (lambda data: data["corners"][0]["rules"].pop("pedestal"), "corner tt: rules.pedestal.figure"),
    (lambda data: data["corners"][0].update(pedestal_plus_mv="n/a"), "is not a number"),
    (lambda data: data["corners"].pop(), "0 entries for corner ss_cold"),
    (lambda data: data.update(reference_scale=2), "reference scale of 2"),
    (lambda data: data.pop("channel_supply_ua"), "channel_supply_ua"),
])
def test_an_evaluation_without_a_figure_is_refused(change, message):
    data = copy.deepcopy(evaluation())
    change(data)
    with pytest.raises(CompareError, match=message):
        check.predictions_of(data, CORNERS, 4)


def fake_slate(tmp_path, monkeypatch, answer: str, status: int = 0):
    (tmp_path / "answer.json").write_text(answer)
    program = tmp_path / "slate"
    program.write_text(f"#!/bin/sh\ncat {tmp_path / 'answer.json'}\nexit {status}\n")
    program.chmod(0o755)
    monkeypatch.setattr(slate, "SLATE", program)


def test_a_garbled_evaluation_is_refused(tmp_path, monkeypatch):
    fake_slate(tmp_path, monkeypatch, (CASES / "size_evaluate_garbled.json").read_text())
    with pytest.raises(CompareError, match="printed no JSON"):
        check.evaluate()


def test_a_failed_evaluation_is_refused(tmp_path, monkeypatch):
    fake_slate(tmp_path, monkeypatch, (CASES / "size_evaluate.json").read_text(), status=1)
    with pytest.raises(CompareError, match="failed"):
        check.evaluate()


# Accuracy file and sizes

def test_tolerances_are_read():
    assert check.tolerances(CASES / "sizing_check_accuracy.toml") == {
        "ron_c": 2.0,
        "follower_settle": 1.25,
        "follower_slew": 1.25,
    }


@pytest.mark.parametrize("name, message", [
    ("sizing_check_accuracy_missing.toml", r"no tolerance above 1 for \[\[figure\]\] follower_settle"),
    ("accuracy_garbled.toml", "cannot read the accuracy"),
])
def test_a_missing_or_garbled_accuracy_figure_is_refused(name, message):
    with pytest.raises(CompareError, match=message):
        check.tolerances(CASES / name)


def netlist_of(sizing: dict) -> str:
    s = sizing
    c1_w, c1_l = decks.mim_size(s["hold"]["c1_ff"])
    return f"""
Xswitch_n hold sel in vss sg13_hv_nmos w={s['switch']['nmos_w']}u l={s['switch']['nmos_l']}u ng=1 m=1
Xswitch_p hold selb in vdd sg13_hv_pmos w={s['switch']['pmos_w']}u l={s['switch']['pmos_l']}u ng=1 m=1
Xc1 hold vss cap_cmim w={c1_w}u l={c1_l}u m=1
Xfollower vss hold out out sg13_hv_pmos w={s['follower']['w']}u l={s['follower']['l']}u ng=1 m=1
Xload out vbp vdd vdd sg13_hv_pmos w={s['load']['w']}u l={s['load']['l']}u ng=1 m=1
"""


def test_a_cell_netlist_of_other_sizes_is_refused():
    check.check_sizes(SIZING, netlist_of(SIZING))
    wider = copy.deepcopy(SIZING)
    wider["follower"]["w"] = 6.0
    with pytest.raises(CompareError, match="draws Xfollower"):
        check.check_sizes(SIZING, netlist_of(wider))


def test_a_dummy_of_another_size_is_refused():
    sizing = copy.deepcopy(SIZING)
    sizing["stage2"]["dummy_w"] = 0.45
    with pytest.raises(CompareError, match="dummy"):
        check.check_sizes(sizing, netlist_of(sizing))


# The file

def test_the_file_reads_back():
    points = [
        check.ratio_point("acquisition_error_mv", "tt", 1e-11, Reading(0.004, "channel 7, rising"), 2.0, limit=1.0),
        check.pedestal_point("pedestal_minus_mv", "tt", -1.5, Reading(-0.9, "channel 0, frame 6"), 2.5),
        check.ratio_point("channel_supply_ua", "tt", 0.625, Reading(0.72, "channels 0 and 7"), 1.25),
    ]
    text = check.toml_text(check.Check(points, {"tt": 0.0015}, SIZING, "ngspice-45", 1.0))
    data = tomllib.loads(text)
    floor, pedestal, supply = data["point"]
    assert floor["measure"] == "none" and "ratio" not in floor and floor["reason"] == check.FLOOR_REASON
    assert pedestal["difference"] == pytest.approx(0.6) and pedestal["tolerance"] == 2.5
    assert supply["ratio"] == pytest.approx(0.72 / 0.625, rel=1e-5) and supply["within"]
    assert data["sizing"] == SIZING


def test_the_committed_check_was_made_for_the_committed_sizing():
    text = check.CHECK.read_text()
    assert text.startswith("# Generated by `python -m benches.design.sizing_check` (make sizing-check). Do not edit.")
    assert tomllib.loads(text)["sizing"] == decks.read_sizing()


def test_every_point_outside_its_tolerance_has_its_pending_row():
    pending = (Path(__file__).resolve().parents[2] / "signoff" / "pending").read_text()
    rows = {line.split()[0] for line in pending.splitlines() if line.strip()}
    misses = {f"miss:sizing_check:{p['key']}" for p in tomllib.loads(check.CHECK.read_text())["point"] if not p["within"]}
    recorded = {row for row in rows if row.startswith("miss:sizing_check:")}
    assert misses <= recorded, f"signoff/pending lacks {sorted(misses - recorded)}"
    assert recorded <= misses, f"signoff/pending keeps {sorted(recorded - misses)}, which data/sizing_check.toml meets"


# Another sizing

def test_another_sizing_is_checked_into_a_file_beside_it_named_after_it():
    assert check.check_path(decks.SIZING) == check.CHECK
    noise = decks.SIZING.with_name("noise_sizing.toml")
    assert check.check_path(noise) == decks.SIZING.with_name("noise_sizing_check.toml")
    assert check.command(decks.SIZING) == "python -m benches.design.sizing_check"
    assert check.command(noise) == "python -m benches.design.sizing_check data/noise_sizing.toml"


def test_the_file_of_another_sizing_names_it():
    points = [check.ratio_point("channel_supply_ua", "tt", 0.625, Reading(0.72, "channels 0 and 7"), 1.25)]
    noise = decks.SIZING.with_name("noise_sizing.toml")
    text = check.toml_text(check.Check(points, {"tt": 0.0015}, SIZING, "ngspice-45", 1.0, noise))
    assert text.startswith(
        "# Generated by `python -m benches.design.sizing_check data/noise_sizing.toml` "
        "(make sizing-check SIZING=data/noise_sizing.toml). Do not edit.\n"
        "# The sizing of data/noise_sizing.toml on channels 0 and 7"
    )
    assert tomllib.loads(text)["command"] == "python -m benches.design.sizing_check data/noise_sizing.toml"


def test_the_cell_of_another_sizing_is_written_from_it(tmp_path):
    sizing = tmp_path / "wide_follower.toml"
    sizing.write_text((CASES / "equations_sizing.toml").read_text().replace("w = 4.0", "w = 8.0", 1))
    cell = check.cell_netlist(sizing)
    wider = copy.deepcopy(SIZING)
    wider["follower"]["w"] = 8.0
    check.check_sizes(wider, cell.read_text(), sizing)
    with pytest.raises(CompareError, match="draws Xfollower .* as wide_follower.toml gives"):
        check.check_sizes(SIZING, cell.read_text(), sizing)


def test_a_sizing_that_slate_cannot_read_is_refused(tmp_path):
    with pytest.raises(CompareError, match="failed"):
        check.cell_netlist(CASES / "sizing_garbled.toml")
    with pytest.raises(CompareError, match="cannot read the sizing"):
        check.collect(tmp_path / "absent.toml")

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.array import harness, transfer
from benches.array.harness import CHANNELS, TRANSFER_SLOT, BenchError
from benches.array.transfer import FRAMES, HIGH, HIGH_MIXED, INTERIOR, LOW, LOW_MIXED, Samples

import ideal_run
import rows

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
IDEAL_ARRAY = CASES / "transfer_ideal_array.spice"

# The ideal array with vin coupled onto h1s[4] by 2 fF. When channel 7 takes the other
# end, vin moves 0.8 V while h1s[4] holds on its 1 pF, which moves the held outs[4] by
# 0.8 V x 2 fF / (1000 + 2) fF = 1.59681 mV, up at the low end and down at the high end.
COUPLING_LINE = "Ccross vin h1s[4] 2f\n"
HAND_CROSSTALK_MV = 0.8 * 2.0 / 1002.0 * 1e3


def _samples(held_mv=None, read_mv=None, settle_mv=None):
    """Samples of a transfer that is ideal except where given, in mV as [frame, channel]."""
    levels = transfer.levels_mv()
    held = levels / 1e3 if held_mv is None else np.asarray(held_mv) / 1e3
    read = levels / 1e3 if read_mv is None else np.asarray(read_mv) / 1e3
    settled = np.full((FRAMES, TRANSFER_SLOT), 1.9)
    transferred = settled if settle_mv is None else settled + np.asarray(settle_mv) / 1e3
    return Samples(held, read, transferred, settled)


def _environment(folder, netlist=IDEAL_ARRAY):
    return ideal_run.environment(folder, netlist)


# Stimulus

def test_frames_carry_the_ends_then_the_mixed_ends_then_the_interior_levels():
    levels = transfer.levels_mv()
    assert levels.shape == (5, CHANNELS)
    assert (HIGH, LOW, HIGH_MIXED, LOW_MIXED, INTERIOR) == (0, 1, 2, 3, 4)
    assert np.all(levels[HIGH] == 400.0) and np.all(levels[LOW] == -400.0)
    assert np.all(levels[HIGH_MIXED, :7] == 400.0) and levels[HIGH_MIXED, 7] == -400.0
    assert np.all(levels[LOW_MIXED, :7] == -400.0) and levels[LOW_MIXED, 7] == 400.0
    interior = levels[INTERIOR]
    assert len(set(interior)) == CHANNELS and np.all(np.abs(interior) < 400.0)
    assert abs(interior[7]) <= 50.0
    assert transfer.input_levels()[INTERIOR][7] == pytest.approx(1.70)


def test_each_mixed_frame_follows_what_its_partner_follows():
    # Channels 0 to 6 come from the same end into both frames of a pair, and the first
    # frame comes from the preset at the low end
    levels = np.vstack([np.full(CHANNELS, -400.0), transfer.levels_mv()])
    for uniform, mixed in transfer.MIXED_PAIRS:
        assert np.all(levels[uniform][:7] == levels[mixed][:7])
        assert np.all(levels[uniform + 1][:7] == levels[mixed + 1][:7])


def test_settling_is_read_before_vin_leaves_the_frame():
    for frame in range(FRAMES):
        fallen = harness.read_ns(frame, 7) + 5.0
        assert transfer.settled_ns(frame) == fallen + 290.0
        assert transfer.settled_ns(frame) == (frame + 1) * 8000.0 - 5.0
    assert transfer.stop_ns() > transfer.settled_ns(FRAMES - 1)


def test_the_transient_deck_presets_stage_2_and_runs_five_frames(tmp_path):
    place = harness.setting(_environment(tmp_path))
    text = transfer.transfer_deck(place, {"outs[0]": 1.95, "outr[0]": 2.35})
    assert ".ic v(outs[0])=1.95" in text and ".ic v(outr[0])=2.35" in text
    assert f"tran 1n {transfer.stop_ns():g}n 0 {harness.SIMULATION.max_step_ns:g}n" in text
    assert "-400 mV" in text.splitlines()[0] and "channel 7 at the other end" in text.splitlines()[0]


def test_the_preset_deck_holds_every_select_high_at_the_low_end(tmp_path):
    text = transfer.preset_deck(harness.setting(_environment(tmp_path)))
    assert "Vin vin 0 1.25" in text
    assert "Vsel_7 sel[7] 0 3.3" in text and "Vselb_7 selb[7] 0 0" in text
    assert "v(xdut.f1r[7])" in text


def test_the_step_is_set_or_refused(tmp_path):
    place = harness.setting(_environment(tmp_path))
    halved = transfer.transfer_deck(place, {}, simulation=harness.Simulation(1e-5, 1e-6, "gear", 1.0))
    assert f"tran 1n {transfer.stop_ns():g}n 0 1n" in halved
    assert f" 0 {harness.SIMULATION.max_step_ns:g}n" not in halved
    with pytest.raises(BenchError, match="not a positive number"):
        harness.Simulation(1e-5, 1e-6, "gear", 0.0)


# Reading

def test_each_node_is_read_at_its_own_instant():
    # Every trace is a ramp of 1 V per us, so each value gives back the instant it was read at
    time = np.arange(0.0, transfer.stop_ns() + 1.0) * 1e-9
    ramp = time * 1e6
    traces = {}
    for k in range(CHANNELS):
        traces[harness.probe(f"outs[{k}]")] = ramp
        traces[harness.probe(f"outr[{k}]")] = np.zeros_like(time)
        traces[harness.probe(f"f1s[{k}]")] = ramp + 1.0
        traces[harness.probe(f"f1r[{k}]")] = np.full_like(time, 0.5)
    found = transfer.sample(time, traces)
    assert found.held[0, 3] == pytest.approx(7.725)
    assert found.held[2, 0] == pytest.approx(23.725)
    assert found.read[1, 3] == pytest.approx(8.0 + 3.0 + 0.7 + 0.5)
    assert found.read[0, 7] == pytest.approx(7.7 + 0.5)
    assert found.transferred.shape == (5, 7)
    assert found.transferred[2, 6] == pytest.approx(23.7)
    assert found.settled[0, 0] == pytest.approx(7.995 + 1.0)
    assert found.settled[4, 6] == pytest.approx(39.995 + 1.0)


def test_a_run_that_stops_short_fails():
    time = np.linspace(0.0, 20e-6, 201)
    traces = {harness.probe(net): np.zeros_like(time) for net in transfer.outputs() + transfer.followers()}
    with pytest.raises(BenchError, match="outside the run"):
        transfer.sample(time, traces)


def test_a_missing_trace_fails():
    with pytest.raises(BenchError, match=r"no trace v\(xdut.f1r\[5\]\)"):
        transfer.read_run(CASES / "transfer_missing_trace.raw", {})


def test_a_garbled_raw_file_fails(tmp_path):
    garbled = CASES / "transfer_garbled.raw"
    with pytest.raises(BenchError, match="cannot read"):
        transfer.read_run(garbled, {})

    # The same file with the value mended reads, so it was the value that failed
    mended = tmp_path / "mended.raw"
    mended.write_text(garbled.read_text().replace("1.9x5", "1.95"))
    time, traces = harness.waves(mended, [harness.probe("f1s[3]")])
    assert traces[harness.probe("f1s[3]")][1] == pytest.approx(1.95)


def test_an_output_that_missed_its_preset_fails():
    time = np.array([0.0, 1e-9])
    traces = {harness.probe("outs[0]"): np.array([1.95, 1.95]), harness.probe("outr[0]"): np.array([2.3, 2.3])}
    transfer.check_preset(time, traces, {"outs[0]": 1.9505})
    with pytest.raises(BenchError, match=r"outr\[0\] at 2.3000 V, not 2.3500 V"):
        transfer.check_preset(time, traces, {"outs[0]": 1.95, "outr[0]": 2.35})


# Figures

def test_pedestal_is_held_less_read():
    held = np.array([[0.105, -0.2]])
    read = np.array([[0.1025, -0.2015]])
    assert transfer.pedestals_mv(held, read) == pytest.approx(np.array([[2.5, 1.5]]))
    with pytest.raises(BenchError, match="held values"):
        transfer.pedestals_mv(held, read[:, :1])


@pytest.mark.parametrize("values", [[-2.5, 1.0, 0.5], [0.5, 1.0, -2.5]])
def test_the_worst_is_the_largest_magnitude_wherever_it_lies(values):
    assert transfer.worst(np.array(values)) == 2.5


def test_the_worst_pedestal_is_found_first_or_last():
    levels = transfer.levels_mv()
    first = levels.copy()
    first[0, 0] += 2.2
    first[2, 7] -= 1.1
    last = levels.copy()
    last[0, 0] += 1.1
    last[2, 7] -= 2.2
    assert transfer.figures(levels, _samples(held_mv=first))["pedestal_mv"] == pytest.approx(2.2)
    assert transfer.figures(levels, _samples(held_mv=last))["pedestal_mv"] == pytest.approx(2.2)


def test_inl_of_a_hand_made_bow():
    # Channel 4 bows by 2e-5 / mV x (x^2 - 400^2): at its interior level of +150 mV that is
    # 2e-5 x (22500 - 160000) = -2.75 mV. Channel 1 has a gain of 0.98 and 7 mV of offset,
    # which its own line takes out.
    levels = transfer.levels_mv()
    held = levels.copy()
    held[:, 4] += 2e-5 * (levels[:, 4] ** 2 - 400.0**2)
    held[:, 1] = 0.98 * levels[:, 1] + 7.0
    deviations = transfer.deviations_mv(levels, held / 1e3)
    assert deviations[4] == pytest.approx(-2.75)
    assert np.delete(deviations, 4) == pytest.approx(np.zeros(CHANNELS - 1), abs=1e-9)
    assert transfer.figures(levels, _samples(held_mv=held))["inl_mv"] == pytest.approx(2.75)


@pytest.mark.parametrize("channels", [(0, 6), (6, 0)])
def test_the_worst_inl_is_found_first_or_last(channels):
    larger, smaller = channels
    levels = transfer.levels_mv()
    held = levels.copy()
    held[INTERIOR, larger] -= 1.8
    held[INTERIOR, smaller] += 0.9
    assert transfer.figures(levels, _samples(held_mv=held))["inl_mv"] == pytest.approx(1.8)


def test_end_points_that_do_not_rise_fail():
    levels = transfer.levels_mv()
    levels[HIGH, 3] = levels[LOW, 3]
    with pytest.raises(BenchError, match="rising pair"):
        transfer.deviations_mv(levels, levels / 1e3)


def test_offsets_are_each_line_at_mid_span():
    levels = transfer.levels_mv()
    held = levels.copy()
    held[:, 2] = 1.02 * levels[:, 2] + 3.0
    held[:, 5] -= 1.5
    offsets = transfer.offsets_mv(levels, held / 1e3)
    assert offsets[2] == pytest.approx(3.0) and offsets[5] == pytest.approx(-1.5)
    assert transfer.figures(levels, _samples(held_mv=held))["offset_spread_mv"] == pytest.approx(4.5)


def test_settling_is_outs_less_the_settled_follower():
    transferred = np.array([[1.9, 2.1]])
    settled = np.array([[1.9003, 2.0999]])
    assert transfer.settle_mv(transferred, settled) == pytest.approx(np.array([[-0.3, 0.1]]))


@pytest.mark.parametrize("where", [(0, 0), (4, 6)])
def test_the_worst_settling_is_found_first_or_last(where):
    residue = np.zeros((FRAMES, 7))
    residue[where] = -0.15
    residue[FRAMES - 1 - where[0], 6 - where[1]] = 0.05
    assert transfer.figures(transfer.levels_mv(), _samples(settle_mv=residue))["transfer_settle_mv"] == pytest.approx(0.15)


def test_crosstalk_is_each_channel_against_its_uniform_frame():
    levels = transfer.levels_mv()
    held = levels.copy()
    held[LOW_MIXED, 2] += 0.13
    held[HIGH_MIXED, 5] -= 0.07
    expected = np.zeros((2, 7))
    expected[0, 2] = 0.13
    expected[1, 5] = -0.07
    assert transfer.crosstalks_mv(levels, held / 1e3) == pytest.approx(expected, abs=1e-9)

    # channel 7's own sample and the interior frame are no part of it
    held[LOW_MIXED, 7] += 5.0
    held[INTERIOR, 0] += 5.0
    assert transfer.crosstalks_mv(levels, held / 1e3) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("larger, smaller", [((LOW_MIXED, 0), (HIGH_MIXED, 6)), ((HIGH_MIXED, 6), (LOW_MIXED, 0))])
def test_the_worst_crosstalk_is_found_at_either_end(larger, smaller):
    held = transfer.levels_mv().copy()
    held[larger] -= 0.15
    held[smaller] += 0.05
    assert transfer.figures(transfer.levels_mv(), _samples(held_mv=held))["crosstalk_mv"] == pytest.approx(0.15)


def test_frames_that_are_no_mixed_pair_fail():
    levels = transfer.levels_mv()
    moved = levels.copy()
    moved[LOW_MIXED, 3] = 0.0
    with pytest.raises(BenchError, match="differs in channel 7 alone"):
        transfer.crosstalks_mv(moved, moved / 1e3)
    same = levels.copy()
    same[HIGH_MIXED, 7] = 400.0
    with pytest.raises(BenchError, match="differs in channel 7 alone"):
        transfer.crosstalks_mv(same, same / 1e3)
    with pytest.raises(BenchError, match="held values of shape"):
        transfer.crosstalks_mv(levels, levels[:3] / 1e3)


def test_a_value_that_is_no_number_fails():
    with pytest.raises(BenchError, match="not a number"):
        transfer.worst(np.array([0.1, np.nan]))
    with pytest.raises(BenchError, match="no values"):
        transfer.spread(np.array([]))


# Limits: a figure just past its limit must print past it, and one just inside, inside

@pytest.mark.parametrize("past", [True, False])
def test_pedestal_near_its_limit(past, capsys):
    limit = rows.limit("transfer.pedestal_mv")
    step = limit + (0.001 if past else -0.001)
    held = transfer.levels_mv().copy()
    held[1, 3] += step
    printed = rows.printed(transfer.figures(transfer.levels_mv(), _samples(held_mv=held)), capsys)
    assert (printed["pedestal_mv"] > limit) is past


@pytest.mark.parametrize("past", [True, False])
def test_inl_near_its_limit(past, capsys):
    limit = rows.limit("transfer.inl_mv")
    held = transfer.levels_mv().copy()
    held[INTERIOR, 7] -= limit + (0.001 if past else -0.001)
    printed = rows.printed(transfer.figures(transfer.levels_mv(), _samples(held_mv=held)), capsys)
    assert (printed["inl_mv"] > limit) is past


@pytest.mark.parametrize("past", [True, False])
def test_settling_near_its_row(past, capsys):
    limit = rows.limit("transfer.transfer_settle_mv")
    residue = np.zeros((FRAMES, 7))
    residue[2, 4] = -(limit + (0.0001 if past else -0.0001))
    printed = rows.printed(transfer.figures(transfer.levels_mv(), _samples(settle_mv=residue)), capsys)
    assert (printed["transfer_settle_mv"] > limit) is past


@pytest.mark.parametrize("past", [True, False])
def test_crosstalk_near_its_row(past, capsys):
    limit = rows.limit("transfer.crosstalk_mv")
    held = transfer.levels_mv().copy()
    held[HIGH_MIXED, 3] -= limit + (0.001 if past else -0.001)
    printed = rows.printed(transfer.figures(transfer.levels_mv(), _samples(held_mv=held)), capsys)
    assert (printed["crosstalk_mv"] > limit) is past


# The bench on an array of ideal elements, tests/cases/transfer_ideal_array.spice, whose
# header gives the hand calculation of every figure

@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    place = harness.setting(_environment(tmp_path_factory.mktemp("transfer")))
    return transfer.preset(place), transfer.measure(place)


def test_ideal_preset_is_each_follower_at_the_low_end(ideal):
    ics, _ = ideal
    assert ics["outs[0]"] == pytest.approx(1.25 + 0.7, abs=1e-6)
    assert ics["outs[5]"] == pytest.approx(1.25 + 0.697, abs=1e-6)
    assert ics["outr[7]"] == pytest.approx(1.65 + 0.7, abs=1e-6)


def test_ideal_pedestals(ideal):
    _, found = ideal
    expected = np.array([5.0, 5.0, 3.5, 5.0, 5.0, 5.0, 5.0, 10.0])
    assert transfer.pedestals_mv(found.held, found.read) == pytest.approx(np.tile(expected, (FRAMES, 1)), abs=0.005)


def test_ideal_inl_and_offsets(ideal):
    _, found = ideal
    levels = transfer.levels_mv()
    expected = np.zeros(CHANNELS)
    expected[3] = -3.15
    assert transfer.deviations_mv(levels, found.held) == pytest.approx(expected, abs=0.005)
    offsets = np.array([5.0, 5.0, 3.5, 5.0, 5.0, 2.0, 5.0, 10.0])
    assert transfer.offsets_mv(levels, found.held) == pytest.approx(offsets, abs=0.005)


def test_ideal_settling(ideal):
    _, found = ideal
    expected = np.zeros((FRAMES, 7))
    expected[:, 2] = -1.5
    assert transfer.settle_mv(found.transferred, found.settled) == pytest.approx(expected, abs=0.005)


def test_ideal_figures_as_the_bench_prints_them(tmp_path):
    environment = dict(os.environ, **_environment(tmp_path))
    finished = subprocess.run(
        [sys.executable, "-m", "benches.array.transfer"], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300
    )
    assert finished.returncode == 0, finished.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in finished.stdout.splitlines())}
    assert printed == pytest.approx(
        {"pedestal_mv": 10.0, "inl_mv": 3.15, "crosstalk_mv": 0.0, "transfer_settle_mv": 1.5, "offset_spread_mv": 8.0},
        abs=0.005,
    )


def test_ideal_crosstalk_of_a_known_coupling_capacitor(tmp_path):
    netlist = tmp_path / "coupled.spice"
    text = IDEAL_ARRAY.read_text()
    assert text.count(".ends") == 1
    netlist.write_text(text.replace(".ends", COUPLING_LINE + ".ends"))
    place = harness.setting(_environment(tmp_path, netlist))
    found = transfer.measure(place)
    expected = np.zeros((2, 7))
    expected[0, 4] = HAND_CROSSTALK_MV
    expected[1, 4] = -HAND_CROSSTALK_MV
    assert HAND_CROSSTALK_MV == pytest.approx(1.59681, abs=1e-5)
    assert transfer.crosstalks_mv(transfer.levels_mv(), found.held) == pytest.approx(expected, abs=0.005)
    assert transfer.figures(transfer.levels_mv(), found)["crosstalk_mv"] == pytest.approx(HAND_CROSSTALK_MV, abs=0.005)


def test_a_netlist_without_the_followers_fails(tmp_path):
    netlist = tmp_path / "no_followers.spice"
    netlist.write_text(IDEAL_ARRAY.read_text().replace("f1r[5]", "follower_r5"))
    environment = dict(os.environ, **_environment(tmp_path, netlist))
    finished = subprocess.run(
        [sys.executable, "-m", "benches.array.transfer"], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300
    )
    assert finished.returncode != 0
    assert finished.stdout == ""
    assert "no trace v(xdut.f1r[5])" in finished.stderr

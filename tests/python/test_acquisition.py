import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches.array import acquisition, harness
from benches.array.harness import BenchError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
IDEAL_ARRAY = CASES / "acquisition_ideal_array.spice"


def _limit_mv():
    limits = tomllib.loads((ROOT / "signoff" / "sampler.limits.toml").read_text())
    [row] = [row for row in limits["spec"] if row["figure"] == "acquisition.error_mv"]
    return row["max"]


LIMIT_MV = _limit_mv()


def _tracking(entries):
    """Tracking errors in mV as [frame, channel], small everywhere but at the given entries."""
    tracking = np.full((acquisition.FRAMES, harness.CHANNELS), 1e-4)
    for (frame, channel), value in entries.items():
        tracking[frame, channel] = value
    return tracking


def _settling(entries):
    """Settling errors in mV as [transfer, bus, channel], small everywhere but at the given
    entries, with the bus named."""
    settling = np.full((acquisition.FRAMES, 2, harness.CHANNELS), 1e-4)
    for (transfer, bus, channel), value in entries.items():
        settling[transfer, acquisition.STAGE2_BUSES.index(bus), channel] = value
    return settling


def _transfer(read_mv=None, moved_mv=None, settled_v=2.4):
    """A transfer whose stage-2 values lie at `settled_v`, but for the given nodes, read
    `read_mv` away and still moving by `moved_mv` over the last 100 ns."""
    settled = np.full((2, harness.CHANNELS), settled_v)
    read, earlier = settled.copy(), settled.copy()
    for (bus, channel), value in (read_mv or {}).items():
        read[acquisition.STAGE2_BUSES.index(bus), channel] += value * 1e-3
    for (bus, channel), value in (moved_mv or {}).items():
        earlier[acquisition.STAGE2_BUSES.index(bus), channel] -= value * 1e-3
    return acquisition.Transfer(read, settled, earlier)


def _quiet():
    return _settling({})


# Stimulus

def test_every_sample_is_a_full_step_and_each_channel_rises_once_and_falls_once():
    levels = acquisition.levels()
    before = np.vstack([acquisition.presets(), levels[:-1]])
    assert np.abs(levels - before) == pytest.approx(np.full(levels.shape, 1.5))

    rising = acquisition.rising()
    assert rising.sum(axis=0).tolist() == [1] * harness.CHANNELS
    assert rising[0].tolist() == [False, True] * (harness.CHANNELS // 2)


def test_together_every_channel_takes_the_same_full_step_in_both_frames():
    levels = acquisition.levels("together")
    before = np.vstack([acquisition.presets("together"), levels[:-1]])
    assert np.abs(levels - before) == pytest.approx(np.full(levels.shape, 1.5))
    assert acquisition.rising("together").tolist() == [[True] * harness.CHANNELS, [False] * harness.CHANNELS]


def test_an_unknown_pattern_is_refused():
    with pytest.raises(BenchError, match="no stimulus pattern 'mixed'"):
        acquisition.presets("mixed")


def test_each_pattern_runs_in_folders_of_its_own():
    names = {acquisition.run_name(pattern, run) for pattern in acquisition.PATTERNS for run in ("acquisition", "acquisition_first_frame", "acquisition_preset")}
    assert len(names) == 6 and "acquisition_together_first_frame" in names and "acquisition" in names


def test_vin_steps_at_every_slot_but_where_the_second_frame_starts():
    serial = acquisition.levels().ravel()
    steps = np.flatnonzero(np.diff(serial)) + 1
    assert steps.tolist() == [slot for slot in range(1, serial.size) if slot != harness.CHANNELS]


def test_the_last_transfer_keeps_its_select_high_for_4_us_and_the_instant_it_would_have_fallen():
    normal = harness.select_waves(3.3, acquisition.FRAMES)
    found = acquisition.selects(3.3, acquisition.FRAMES)
    assert {net: wave for net, wave in found.items() if not net.endswith("[7]")} == {
        net: wave for net, wave in normal.items() if not net.endswith("[7]")
    }
    for net, level in (("sel[7]", "3.3"), ("selb[7]", "0")):
        up_to_read = f"15700n {level} "
        assert found[net].split(up_to_read)[0] == normal[net].split(up_to_read)[0]
        assert found[net].endswith(f"15700n {level} 19300n {level} 19305n {3.3 - float(level):g})")
    assert acquisition.selects(3.3, 1)["sel[7]"] == "pwl(0n 0 7300n 0 7305n 3.3 7700n 3.3 11300n 3.3 11305n 0)"


def test_each_run_ends_once_its_long_select_has_fallen():
    assert acquisition.settled_ns(0) == 11300.0 and acquisition.settled_ns(1) == 19300.0
    assert acquisition.stop_ns(1) == 11305.0 and acquisition.stop_ns() == 19305.0


# Limit

@pytest.mark.parametrize("error_mv, within", [(LIMIT_MV * 1.001, False), (LIMIT_MV * 0.999, True)])
def test_an_error_either_side_of_the_limit(error_mv, within):
    inputs = np.full((acquisition.FRAMES, harness.CHANNELS), 2.4)
    held = inputs.copy()
    held[1, 3] -= error_mv * 1e-3

    found = acquisition.figures(acquisition.tracking_mv(held, inputs), _quiet(), 0)
    assert found["error_mv"] == pytest.approx(error_mv, rel=1e-9)
    assert (found["error_mv"] <= LIMIT_MV) == within
    assert (found["stage1_error_mv_ch3"] <= LIMIT_MV) == within
    assert all(found[f"stage1_error_mv_ch{k}"] == 0.0 for k in range(harness.CHANNELS) if k != 3)


@pytest.mark.parametrize("error_mv, within", [(LIMIT_MV * 1.001, False), (LIMIT_MV * 0.999, True)])
def test_a_stage_2_error_either_side_of_the_limit(error_mv, within):
    transfers = [_transfer(), _transfer({("outs", 5): -error_mv}, settled_v=1.7)]
    settling, _ = acquisition.settling_mv(transfers)
    assert settling[1, 0, 5] == pytest.approx(-error_mv, rel=1e-9)

    found = acquisition.figures(_tracking({}), settling, 0)
    assert found["error_mv"] == pytest.approx(error_mv, rel=1e-9)
    assert found["stage2_error_mv"] == found["stage2_error_mv_ch5"] == found["error_mv"]
    assert (found["error_mv"] <= LIMIT_MV) == within
    assert all(found[f"stage2_error_mv_ch{k}"] == 0.0 for k in range(harness.CHANNELS) if k != 5)


# Worst

@pytest.mark.parametrize("larger, smaller", [(0, 7), (7, 0)])
def test_the_worst_channel_is_picked_first_or_last(larger, smaller):
    found = acquisition.figures(_tracking({(0, larger): -0.6, (1, smaller): 0.4}), _quiet(), 0)
    assert found["error_mv"] == pytest.approx(0.6)
    assert found[f"stage1_error_mv_ch{larger}"] == pytest.approx(0.6)
    assert found[f"stage1_error_mv_ch{smaller}"] == pytest.approx(0.4)


@pytest.mark.parametrize("first, second", [(-0.7, 0.2), (0.2, -0.7)])
def test_the_worst_direction_is_picked_first_or_last(first, second):
    found = acquisition.figures(_tracking({(0, 3): first, (1, 3): second}), _quiet(), 0)
    assert found["stage1_error_mv_ch3"] == pytest.approx(0.7)
    assert found["error_mv"] == pytest.approx(0.7)


@pytest.mark.parametrize("stage1, stage2", [(0.9, 0.3), (0.3, 0.9)])
def test_the_worse_stage_is_picked_either_way(stage1, stage2):
    found = acquisition.figures(_tracking({(1, 4): stage1}), _settling({(0, "outs", 4): -stage2}), 0)
    assert found["error_mv"] == pytest.approx(max(stage1, stage2))
    assert found["stage1_error_mv"] == found["stage1_error_mv_ch4"] == pytest.approx(stage1)
    assert found["stage2_error_mv"] == found["stage2_error_mv_ch4"] == pytest.approx(stage2)


@pytest.mark.parametrize("larger, smaller", [(0, 7), (7, 0)])
def test_the_worst_stage_2_channel_is_picked_first_or_last(larger, smaller):
    found = acquisition.figures(_tracking({}), _settling({(1, "outs", larger): 0.6, (0, "outs", smaller): -0.4}), 0)
    assert found["stage2_error_mv"] == pytest.approx(0.6)
    assert found[f"stage2_error_mv_ch{larger}"] == pytest.approx(0.6)
    assert found[f"stage2_error_mv_ch{smaller}"] == pytest.approx(0.4)


@pytest.mark.parametrize("first, second", [(-0.7, 0.2), (0.2, -0.7)])
def test_the_worst_stage_2_direction_is_picked_first_or_last(first, second):
    found = acquisition.figures(_tracking({}), _settling({(0, "outs", 2): first, (1, "outs", 2): second}), 0)
    assert found["stage2_error_mv_ch2"] == pytest.approx(0.7)
    assert found["error_mv"] == pytest.approx(0.7)


@pytest.mark.parametrize("signal, reference", [(0.8, -0.5), (-0.5, 0.8)])
def test_the_worse_of_outs_and_outr_is_picked_either_way(signal, reference):
    found = acquisition.figures(_tracking({}), _settling({(1, "outs", 6): signal, (1, "outr", 6): reference}), 0)
    assert found["stage2_error_mv_ch6"] == pytest.approx(0.8)
    assert found["stage2_error_mv"] == pytest.approx(0.8)


def test_figures_name_the_row_both_stages_and_every_channel():
    found = acquisition.figures(_tracking({}), _quiet(), 0)
    channels = range(harness.CHANNELS)
    assert list(found) == (
        ["error_mv", "stage1_error_mv", "stage2_error_mv", "stage2_unsettled"]
        + [f"stage1_error_mv_ch{k}" for k in channels]
        + [f"stage2_error_mv_ch{k}" for k in channels]
    )


def test_a_stage_2_node_reads_against_its_settled_value_with_its_sign():
    settling, _ = acquisition.settling_mv([_transfer({("outr", 0): 0.25}), _transfer({("outs", 7): -0.5})])
    assert settling.shape == (acquisition.FRAMES, 2, harness.CHANNELS)
    assert settling[0, 1, 0] == pytest.approx(0.25, rel=1e-6)
    assert settling[1, 0, 7] == pytest.approx(-0.5, rel=1e-6)
    assert np.count_nonzero(np.abs(settling) > 1e-9) == 2


# Failures

@pytest.mark.parametrize(
    "name, message",
    [
        ("acquisition_missing_trace.raw", r"no trace v\(xdut.h1s\[5\]\)"),
        ("acquisition_garbled.raw", "cannot read"),
        ("acquisition_truncated.raw", "cannot read"),
        ("acquisition_short_run.raw", "outside the run"),
    ],
)
def test_an_unreadable_run_fails(name, message):
    with pytest.raises(BenchError, match=message):
        acquisition.samples(CASES / name)


@pytest.mark.parametrize(
    "name, message",
    [
        ("acquisition_missing_stage2_trace.raw", r"no trace v\(outr\[5\]\)"),
        ("acquisition_garbled.raw", "cannot read"),
        ("acquisition_truncated.raw", "cannot read"),
        ("acquisition_short_run.raw", "7700 ns lies outside the run"),
    ],
)
def test_an_unreadable_transfer_fails(name, message):
    with pytest.raises(BenchError, match=message):
        acquisition.transfer_samples(CASES / name, 0)


@pytest.mark.parametrize("moved_mv, settled", [(acquisition.STILL_MV * 1.01, False), (acquisition.STILL_MV * 0.99, True)])
@pytest.mark.parametrize("transfer", [0, 1])
def test_a_settled_value_still_moving_is_counted(moved_mv, settled, transfer):
    transfers = [_transfer(), _transfer()]
    transfers[transfer] = _transfer(moved_mv={("outr", 4): -moved_mv})
    settling, moving = acquisition.settling_mv(transfers)
    assert settling == pytest.approx(np.zeros((2, 2, harness.CHANNELS)), abs=1e-9)
    if settled:
        assert moving == []
    else:
        name = acquisition.TRANSFER_NAMES[transfer]
        assert moving == [f"outr[4] of the {name} transfer by 0.0101 mV"]
    found = acquisition.figures(_tracking({}), settling, len(moving))
    assert found["stage2_unsettled"] == (0.0 if settled else 1.0)


def test_every_node_still_moving_is_counted_in_both_transfers():
    transfers = [_transfer(moved_mv={("outs", 0): 0.5, ("outr", 7): -0.5}), _transfer(moved_mv={("outs", 3): 0.02})]
    _, moving = acquisition.settling_mv(transfers)
    assert len(moving) == 3


@pytest.mark.parametrize(
    "transfers",
    [
        [_transfer()],
        [_transfer(), _transfer(), _transfer()],
        [_transfer(), acquisition.Transfer(np.zeros((2, 8)), np.zeros((2, 7)), np.zeros((2, 8)))],
        [_transfer(), acquisition.Transfer(np.zeros((2, 0)), np.zeros((2, 0)), np.zeros((2, 0)))],
        [_transfer(), _transfer(moved_mv={("outs", 1): float("nan")})],
    ],
)
def test_transfers_that_are_no_table_of_numbers_fail(transfers):
    with pytest.raises(BenchError):
        acquisition.settling_mv(transfers)


def test_a_hold_node_off_its_preset_fails():
    start = acquisition.presets()
    acquisition.check_presets(start + 0.5e-3, acquisition.presets())
    start[5] += 1.5e-3
    with pytest.raises(BenchError, match=r"h1s\[5\] at 0.9015 V"):
        acquisition.check_presets(start, acquisition.presets())


@pytest.mark.parametrize(
    "held, inputs",
    [(np.zeros((2, 8)), np.zeros((2, 7))), (np.zeros((0, 8)), np.zeros((0, 8)))],
)
def test_samples_that_do_not_pair_fail(held, inputs):
    with pytest.raises(BenchError, match="held values against"):
        acquisition.tracking_mv(held, inputs)


@pytest.mark.parametrize("tracking", [np.zeros(8), np.zeros((2, 0)), _tracking({(1, 2): float("nan")})])
def test_tracking_errors_that_are_no_table_of_numbers_fail(tracking):
    with pytest.raises(BenchError):
        acquisition.figures(tracking, _quiet(), 0)


@pytest.mark.parametrize(
    "settling", [np.zeros((2, 8)), np.zeros((2, 2, 7)), np.zeros((2, 2, 0)), _settling({(0, "outr", 2): float("nan")})]
)
def test_settling_errors_that_are_no_table_of_numbers_fail(settling):
    with pytest.raises(BenchError):
        acquisition.figures(_tracking({}), settling, 0)


# Deck

def _place(tmp_path):
    return harness.Setting(IDEAL_ARRAY, IDEAL_ARRAY, tmp_path, "tt", 3.3)


def test_the_deck_runs_at_the_bench_settings_or_those_asked_for(tmp_path):
    place = _place(tmp_path)
    both, first = acquisition.stop_ns(), acquisition.stop_ns(1)
    assert f"tran 1n {both:g}n 0 1.9n\n" in acquisition.acquisition_text(place, {})
    assert f"tran 1n {first:g}n 0 1.9n\n" in acquisition.first_transfer_text(place, {})
    halved = harness.Simulation(1e-5, 1e-6, "gear", 0.95)
    assert f"tran 1n {both:g}n 0 0.95n\n" in acquisition.acquisition_text(place, {}, simulation=halved)
    assert f"tran 1n {first:g}n 0 0.95n\n" in acquisition.first_transfer_text(place, {}, simulation=halved)


@pytest.mark.parametrize("step", ["0", "-1"])
def test_a_step_that_is_no_time_is_refused(step):
    with pytest.raises(SystemExit):
        acquisition.main(["--max-step-ns", step])


# Ideal array

# Hand calculation: an ideal switch of 250 kOhm onto 200 fF + k x 20 fF tracks for 400 ns up
# to the read instant and stays closed until sel[k] has fallen, 5 ns later. The first step
# is the whole 1.5 V, and the second starts from what the first left.
TIME_CONSTANTS_NS = np.array([0.25 * (200.0 + 20.0 * k) for k in range(harness.CHANNELS)])
FIRST_MV = 1500.0 * np.exp(-400.0 / TIME_CONSTANTS_NS)
SECOND_MV = (1500.0 - FIRST_MV * np.exp(-5.0 / TIME_CONSTANTS_NS)) * np.exp(-400.0 / TIME_CONSTANTS_NS)

# A rising step that has not settled leaves the hold node below the input
HAND_TRACKING_MV = np.where(acquisition.rising(), -1.0, 1.0) * np.vstack([FIRST_MV, SECOND_MV])

# The ideal followers shift by 0.8 V and 0.9 V
FOLLOWER_SHIFT_V = {"outs": 0.8, "outr": 0.9}

# Stage 2 is 100 kOhm onto 700 fF - k x 30 fF and the bench's 20 fF, closed for the same
# 405 ns of each sel[7] as channel 7's stage 1. Channels 0 to 6 follow a held follower
# output as one exponential. Channel 7's follower settles with its stage 1 meanwhile, so
# its stage 2 follows the sum of two exponentials.
STAGE2_TIME_CONSTANTS_NS = np.array([0.1 * (720.0 - 30.0 * k) for k in range(harness.CHANNELS)])


def _following_mv(start_mv, driven_mv, elapsed_ns):
    """How far stage 2 is from its settled value `elapsed_ns` after the switch closed at
    `start_mv` from it, while the follower starts `driven_mv` from its own settled value
    and settles with stage 1."""
    tau1, tau2 = TIME_CONSTANTS_NS, STAGE2_TIME_CONSTANTS_NS
    driven = driven_mv * tau1 / (tau1 - tau2)
    return driven * np.exp(-elapsed_ns / tau1) + (start_mv - driven) * np.exp(-elapsed_ns / tau2)


def _hand_settling_mv():
    presets, levels = acquisition.presets() * 1e3, acquisition.levels() * 1e3
    transfer_slot = np.arange(harness.CHANNELS) == harness.TRANSFER_SLOT

    # Stage 1 as each select opens, relative to its settled value
    first_start = presets - levels[0]
    first_held = levels[0] + first_start * np.exp(-405.0 / TIME_CONSTANTS_NS)
    second_start = first_held - levels[1]
    second_held = levels[1] + second_start * np.exp(-405.0 / TIME_CONSTANTS_NS)

    # Stage 2 starts at the followers' output at the presets, and a transfer leaves it
    # where sel[7] opened
    start = np.where(transfer_slot, first_start, presets - first_held)
    driven = np.where(transfer_slot, first_start, 0.0)
    first = _following_mv(start, driven, 400.0)
    left = _following_mv(start, driven, 405.0)
    start = np.where(transfer_slot, levels[0] - levels[1], first_held - second_held) + left
    driven = np.where(transfer_slot, second_start, 0.0)
    return np.vstack([first, _following_mv(start, driven, 400.0)])


HAND_SETTLING_MV = _hand_settling_mv()


def _run_bench(folder, netlist):
    header = folder / "header.spice"
    header.write_text(".option gmin=1e-15\n")
    environment = dict(
        os.environ,
        SIGNOFF_HEADER=str(header),
        SIGNOFF_NETLIST=str(netlist),
        SIGNOFF_DIR=str(folder),
        SIGNOFF_CORNER="tt",
        SIGNOFF_VDD="3.3",
    )
    return subprocess.run(
        [sys.executable, "-m", "benches.array.acquisition"], cwd=ROOT, env=environment, capture_output=True, text=True
    )


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("acquisition")
    finished = _run_bench(folder, IDEAL_ARRAY)
    assert finished.returncode == 0, finished.stderr

    figures = {}
    for line in finished.stdout.splitlines():
        name, number = line.split(" = ")
        figures[name] = float(number)
    return figures, folder


def test_hand_calculation_of_the_ideal_array():
    # Channel 0 on 200 fF, 50 ns: 1.5 V x exp(-8) = 0.5032 mV; channel 7 on 340 fF, 85 ns: 13.563 mV
    assert FIRST_MV[0] == pytest.approx(0.503194, rel=1e-5)
    assert FIRST_MV[7] == pytest.approx(13.5629, rel=1e-5)


def test_hand_calculation_of_the_ideal_stage_2():
    # Channel 0 falls by 1500 mV less the 0.455 mV that stage 1 left, on 72 ns:
    # 1499.545 mV x exp(-400 / 72) = 5.797 mV
    assert HAND_SETTLING_MV[0, 0] == pytest.approx(5.79712, rel=1e-5)
    # Channel 7 rises with its stage 1 on 85 ns and 51 ns:
    # 1.5 V x (85 exp(-400 / 85) - 51 exp(-400 / 51)) / 34 = 33.02 mV
    assert HAND_SETTLING_MV[0, 7] == pytest.approx(-33.0243, rel=1e-5)
    assert np.sign(HAND_SETTLING_MV).tolist() == np.where(acquisition.rising(), -1.0, 1.0).tolist()


def test_ideal_array_prints_the_hand_calculation(ideal_run):
    figures, _ = ideal_run
    stage1 = np.maximum(FIRST_MV, SECOND_MV)
    stage2 = np.abs(HAND_SETTLING_MV).max(axis=0)
    channels = range(harness.CHANNELS)
    assert list(figures) == (
        ["error_mv", "stage1_error_mv", "stage2_error_mv", "stage2_unsettled"]
        + [f"stage1_error_mv_ch{k}" for k in channels]
        + [f"stage2_error_mv_ch{k}" for k in channels]
    )
    assert figures["error_mv"] == pytest.approx(max(stage1.max(), stage2.max()), rel=5e-3)
    assert figures["stage1_error_mv"] == pytest.approx(stage1.max(), rel=5e-3)
    assert figures["stage2_error_mv"] == pytest.approx(stage2.max(), rel=5e-3)
    for k in channels:
        assert figures[f"stage1_error_mv_ch{k}"] == pytest.approx(stage1[k], rel=5e-3), k
        assert figures[f"stage2_error_mv_ch{k}"] == pytest.approx(stage2[k], rel=5e-3), k


def test_ideal_array_samples_carry_the_sign_of_their_step(ideal_run):
    _, folder = ideal_run
    found = acquisition.samples(folder / "acquisition" / "run.raw")
    assert found.start == pytest.approx(acquisition.presets(), abs=1e-6)
    assert acquisition.tracking_mv(found.held, found.inputs) == pytest.approx(HAND_TRACKING_MV, rel=5e-3)


def test_ideal_array_stage_2_carries_the_sign_of_its_step(ideal_run):
    _, folder = ideal_run
    transfers = [
        acquisition.transfer_samples(folder / "acquisition_first_frame" / "run.raw", 0),
        acquisition.transfer_samples(folder / "acquisition" / "run.raw", 1),
    ]
    settling, _ = acquisition.settling_mv(transfers)
    assert settling[:, 0, :] == pytest.approx(HAND_SETTLING_MV, rel=5e-3)
    # The reference followers hold still, so outr starts settled
    assert settling[:, 1, :] == pytest.approx(np.zeros((2, harness.CHANNELS)), abs=1e-6)


def test_ideal_array_moves_stage_2_together_by_the_same_hand_calculation(ideal_run):
    # The ideal array is linear, so every channel starting at the bottom leaves each
    # error of the same size, with the sign of its own step
    _, folder = ideal_run
    transfers = [
        acquisition.transfer_samples(folder / "acquisition_together_first_frame" / "run.raw", 0),
        acquisition.transfer_samples(folder / "acquisition_together" / "run.raw", 1),
    ]
    settling, moving = acquisition.settling_mv(transfers, "together")
    expected = np.abs(HAND_SETTLING_MV) * np.where(acquisition.rising("together"), -1.0, 1.0)
    assert settling[:, 0, :] == pytest.approx(expected, rel=5e-3)
    assert moving == []


def test_ideal_array_first_frame_alone_matches_both_frames_up_to_its_read(ideal_run):
    _, folder = ideal_run
    first, both = folder / "acquisition_first_frame" / "run.raw", folder / "acquisition" / "run.raw"
    assert acquisition.samples(first, 1).held[0] == pytest.approx(acquisition.samples(both).held[0], abs=1e-9)
    assert acquisition.transfer_samples(first, 0).read == pytest.approx(acquisition.transfer_samples(both, 0).read, abs=1e-9)


def test_a_stage_2_that_has_not_settled_in_4_us_is_counted(tmp_path):
    # 10 pF on outs[3], a time constant of 1 us, still moves by 2.9 mV in the last 100 ns
    slow = tmp_path / "slow_stage2.spice"
    text = IDEAL_ARRAY.read_text()
    assert "Chold_s3 outs[3] vss 610f\n" in text
    slow.write_text(text.replace("Chold_s3 outs[3] vss 610f\n", "Chold_s3 outs[3] vss 10p\n"))
    finished = _run_bench(tmp_path, slow)
    assert finished.returncode == 0, finished.stderr
    assert re.search(r"not settled in the 4000 ns select: outs\[3\] of the first transfer by \d\.\d+ mV.*, every channel together", finished.stderr)
    printed = dict(line.split(" = ") for line in finished.stdout.splitlines())
    assert float(printed["stage2_unsettled"]) >= 1.0


def test_ideal_array_starts_stage_2_at_the_follower_outputs(ideal_run):
    _, folder = ideal_run
    for run in ("acquisition_first_frame", "acquisition"):
        deck = (folder / run / "deck.cir").read_text()
        presets = {
            match[0]: float(match[1])
            for match in re.findall(r"^\.ic v\((out[sr]\[\d\])\)=(\S+)$", deck, flags=re.MULTILINE)
        }
        expected = {}
        for k, level in enumerate(acquisition.presets()):
            expected[f"outs[{k}]"] = level + FOLLOWER_SHIFT_V["outs"]
            expected[f"outr[{k}]"] = harness.REFERENCE_V + FOLLOWER_SHIFT_V["outr"]
        assert presets == pytest.approx(expected, abs=1e-6), run

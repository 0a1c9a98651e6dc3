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


# Stimulus

def test_every_sample_is_a_full_step_and_each_channel_rises_once_and_falls_once():
    levels = acquisition.levels()
    before = np.vstack([acquisition.presets(), levels[:-1]])
    assert np.abs(levels - before) == pytest.approx(np.full(levels.shape, 1.5))

    rising = acquisition.rising()
    assert rising.sum(axis=0).tolist() == [1] * harness.CHANNELS
    assert rising[0].tolist() == [False, True] * (harness.CHANNELS // 2)


def test_vin_steps_at_every_slot_but_where_the_second_frame_starts():
    serial = acquisition.levels().ravel()
    steps = np.flatnonzero(np.diff(serial)) + 1
    assert steps.tolist() == [slot for slot in range(1, serial.size) if slot != harness.CHANNELS]


# Limit

@pytest.mark.parametrize("error_mv, within", [(LIMIT_MV * 1.001, False), (LIMIT_MV * 0.999, True)])
def test_an_error_either_side_of_the_limit(error_mv, within):
    inputs = np.full((acquisition.FRAMES, harness.CHANNELS), 2.4)
    held = inputs.copy()
    held[1, 3] -= error_mv * 1e-3

    found = acquisition.figures(acquisition.tracking_mv(held, inputs))
    assert found["error_mv"] == pytest.approx(error_mv, rel=1e-9)
    assert (found["error_mv"] <= LIMIT_MV) == within
    assert (found["error_mv_ch3"] <= LIMIT_MV) == within
    assert all(found[f"error_mv_ch{k}"] == 0.0 for k in range(harness.CHANNELS) if k != 3)


# Worst

@pytest.mark.parametrize("larger, smaller", [(0, 7), (7, 0)])
def test_the_worst_channel_is_picked_first_or_last(larger, smaller):
    found = acquisition.figures(_tracking({(0, larger): -0.6, (1, smaller): 0.4}))
    assert found["error_mv"] == pytest.approx(0.6)
    assert found[f"error_mv_ch{larger}"] == pytest.approx(0.6)
    assert found[f"error_mv_ch{smaller}"] == pytest.approx(0.4)


@pytest.mark.parametrize("first, second", [(-0.7, 0.2), (0.2, -0.7)])
def test_the_worst_direction_is_picked_first_or_last(first, second):
    found = acquisition.figures(_tracking({(0, 3): first, (1, 3): second}))
    assert found["error_mv_ch3"] == pytest.approx(0.7)
    assert found["error_mv"] == pytest.approx(0.7)


def test_figures_name_the_row_and_every_channel():
    found = acquisition.figures(_tracking({}))
    assert list(found) == ["error_mv"] + [f"error_mv_ch{k}" for k in range(harness.CHANNELS)]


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
        acquisition.figures(tracking)


# Deck

def _place(tmp_path):
    return harness.Setting(IDEAL_ARRAY, IDEAL_ARRAY, tmp_path, "tt", 3.3)


def test_the_deck_runs_at_the_bench_settings_or_those_asked_for(tmp_path):
    stop = acquisition.stop_ns()
    assert f"tran 1n {stop:g}n 0 1.9n\n" in acquisition.acquisition_text(_place(tmp_path), {})
    halved = harness.Simulation(1e-5, 1e-6, "gear", 0.95)
    assert f"tran 1n {stop:g}n 0 0.95n\n" in acquisition.acquisition_text(_place(tmp_path), {}, simulation=halved)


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


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("acquisition")
    header = folder / "header.spice"
    header.write_text(".option gmin=1e-15\n")
    environment = dict(
        os.environ,
        SIGNOFF_HEADER=str(header),
        SIGNOFF_NETLIST=str(IDEAL_ARRAY),
        SIGNOFF_DIR=str(folder),
        SIGNOFF_CORNER="tt",
        SIGNOFF_VDD="3.3",
    )
    finished = subprocess.run(
        [sys.executable, "-m", "benches.array.acquisition"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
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


def test_ideal_array_prints_the_hand_calculation(ideal_run):
    figures, _ = ideal_run
    worst = np.maximum(FIRST_MV, SECOND_MV)
    assert list(figures) == ["error_mv"] + [f"error_mv_ch{k}" for k in range(harness.CHANNELS)]
    assert figures["error_mv"] == pytest.approx(worst.max(), rel=5e-3)
    for k in range(harness.CHANNELS):
        assert figures[f"error_mv_ch{k}"] == pytest.approx(worst[k], rel=5e-3), k


def test_ideal_array_samples_carry_the_sign_of_their_step(ideal_run):
    _, folder = ideal_run
    found = acquisition.samples(folder / "acquisition" / "run.raw")
    assert found.start == pytest.approx(acquisition.presets(), abs=1e-6)
    assert acquisition.tracking_mv(found.held, found.inputs) == pytest.approx(HAND_TRACKING_MV, rel=5e-3)


def test_ideal_array_starts_stage_2_at_the_follower_outputs(ideal_run):
    _, folder = ideal_run
    deck = (folder / "acquisition" / "deck.cir").read_text()
    presets = {
        match[0]: float(match[1]) for match in re.findall(r"^\.ic v\((out[sr]\[\d\])\)=(\S+)$", deck, flags=re.MULTILINE)
    }
    expected = {}
    for k, level in enumerate(acquisition.presets()):
        expected[f"outs[{k}]"] = level + FOLLOWER_SHIFT_V["outs"]
        expected[f"outr[{k}]"] = harness.REFERENCE_V + FOLLOWER_SHIFT_V["outr"]
    assert presets == pytest.approx(expected, abs=1e-6)

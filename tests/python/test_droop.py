import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.array import droop, harness
from benches.array.harness import CHANNELS, BenchError

import ideal_run
import rows

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
IDEAL_ARRAY = CASES / "droop_ideal_array.spice"


def _environment(folder, netlist=IDEAL_ARRAY):
    return ideal_run.environment(folder, netlist)


def _ramp(start_ns, stop_ns, shape):
    """A trace over a run that covers the window, as time in s and volts."""
    time = np.linspace(start_ns - 1000.0, stop_ns + 100.0, 2001) * 1e-9
    return time, 1.5 + shape(time * 1e9)


# Stimulus

def test_the_leakage_run_loads_alternate_ends_and_parks_vin_low():
    run = droop.leakage_run()
    assert run.levels_mv[0] == (400.0, -400.0) * (CHANNELS // 2)
    assert all(level == -400.0 for frame in run.levels_mv[1:] for level in frame)
    assert run.selects == ((0,),) * CHANNELS
    assert set(run.nodes) == {f"{bus}[{k}]" for bus in ("h1s", "h1r", "outs", "outr") for k in range(CHANNELS)}


def test_the_feedthrough_run_reloads_channels_0_to_6_at_the_other_end():
    run = droop.feedthrough_run()
    assert run.levels_mv[0] == (-400.0,) * CHANNELS
    assert run.levels_mv[1] == (400.0,) * CHANNELS
    assert run.selects[:7] == ((0, 1),) * 7 and run.selects[7] == (0,)
    assert set(run.nodes) == {f"{bus}[{k}]" for bus in ("outs", "outr") for k in range(CHANNELS)}


def test_the_deck_states_its_start_and_holds_sel_7_low_after_the_transfer(tmp_path):
    place = harness.setting(_environment(tmp_path))
    text = droop.deck_text(place, droop.feedthrough_run(), {"outs[0]": 1.95})
    assert "preset by .ic" in text.splitlines()[0]
    assert ".ic v(outs[0])=1.95" in text
    sel7 = next(line for line in text.splitlines() if line.startswith("Vsel_7 "))
    assert sel7.count("3.3") == 2
    sel0 = next(line for line in text.splitlines() if line.startswith("Vsel_0 "))
    assert "8300n 0 8305n 3.3" in sel0
    assert f"tran 1n {droop.stop_ns(droop.feedthrough_run()):g}n 0 {harness.SIMULATION.max_step_ns:g}n" in text


def test_each_channel_is_preset_at_its_own_level():
    run = droop.leakage_run()
    presets = {
        level: {f"{bus}[{k}]": level / 1e3 + k for bus in ("h1s", "h1r", "outs", "outr") for k in range(CHANNELS)}
        for level in (-400.0, 400.0)
    }
    ics = droop.channel_presets(run, presets)
    assert ics["outs[0]"] == pytest.approx(0.4) and ics["outs[1]"] == pytest.approx(0.6)
    assert len(ics) == 4 * CHANNELS
    with pytest.raises(BenchError, match="no preset for channel 0"):
        droop.channel_presets(run, {-400.0: presets[-400.0]})


# Windows

def test_a_window_starts_100_ns_after_its_switch_opens_and_lasts_16_us():
    assert droop.window_ns("h1s[3]") == (3805.0, 19805.0)
    assert droop.window_ns("h1r[0]") == (805.0, 16805.0)
    assert droop.window_ns("outs[2]") == (7805.0, 23805.0)
    assert droop.window_ns("outr[7]") == (7805.0, 23805.0)
    assert droop.stop_ns(droop.leakage_run()) > 23805.0


@pytest.mark.parametrize("node", ["f1s[0]", "outs[8]", "outs", "h1s[-1]"])
def test_a_node_that_is_not_held_is_refused(node):
    with pytest.raises(BenchError, match="not a hold node"):
        droop.window_ns(node)


# Excursion

def test_a_ramp_reads_its_whole_fall_over_the_window():
    time, trace = _ramp(1000.0, 17000.0, lambda t: -1e-4 * t / 1000.0)
    assert droop.excursion_mv(time, trace, 1000.0, 17000.0) == pytest.approx(1.6, rel=1e-6)


def test_a_disturbance_that_returns_before_the_window_ends_still_counts():
    pulse = lambda t: np.where((t > 5000.0) & (t < 6000.0), 0.3e-3, 0.0)
    time, trace = _ramp(1000.0, 17000.0, pulse)
    assert trace[-1] == trace[0]
    assert droop.excursion_mv(time, trace, 1000.0, 17000.0) == pytest.approx(0.3)


def test_a_move_before_the_window_does_not_count():
    step = lambda t: np.where(t > 900.0, 2e-3, 0.0)
    time, trace = _ramp(1000.0, 17000.0, step)
    assert droop.excursion_mv(time, trace, 1000.0, 17000.0) == pytest.approx(0.0, abs=1e-9)


def test_the_excursion_of_a_move_within_the_last_step_counts():
    time = np.array([0.0, 1000.0, 16999.0, 17000.0]) * 1e-9
    trace = np.array([1.5, 1.5, 1.5, 1.5006])
    assert droop.excursion_mv(time, trace, 1000.0, 17000.0) == pytest.approx(0.6)


@pytest.mark.parametrize("window", [(0.0, 20000.0), (-1.0, 1000.0), (2000.0, 2000.0)])
def test_a_window_outside_the_run_or_empty_fails(window):
    time, trace = _ramp(1000.0, 17000.0, lambda t: 0.0 * t)
    with pytest.raises(BenchError):
        droop.excursion_mv(time, trace, *window)


def test_a_value_that_is_no_number_fails():
    time, trace = _ramp(1000.0, 17000.0, lambda t: 0.0 * t)
    trace[1000] = np.nan
    with pytest.raises(BenchError, match="not all finite"):
        droop.excursion_mv(time, trace, 1000.0, 17000.0)


# Worst and figures

@pytest.mark.parametrize("order", [("outs[3]", "h1s[4]"), ("h1s[4]", "outs[3]")])
def test_the_worst_node_is_found_in_either_order(order):
    values = {"outs[3]": 0.21, "h1s[4]": 0.34}
    assert droop.worst({node: values[node] for node in order}) == ("h1s[4]", 0.34)


@pytest.mark.parametrize("found", [{}, {"outs[0]": float("nan")}])
def test_no_excursion_or_one_that_is_no_number_fails(found):
    with pytest.raises(BenchError):
        droop.worst(found)


@pytest.mark.parametrize(
    ("leakage", "feedthrough", "droop_mv"),
    [(0.42, 0.37, 0.42), (0.03, 0.37, 0.37)],
)
def test_droop_is_the_worse_of_the_two_runs(leakage, feedthrough, droop_mv):
    found = droop.figures({"h1s[1]": leakage, "outs[0]": 0.01}, {"outs[6]": feedthrough, "outr[6]": 0.02})
    assert found == {
        "droop_mv": droop_mv,
        "leakage_mv": leakage,
        "leakage_channel": 1,
        "feedthrough_mv": feedthrough,
        "feedthrough_channel": 6,
    }


@pytest.mark.parametrize(("offset_mv", "passes"), [(-0.001, True), (0.001, False)])
def test_an_excursion_just_either_side_of_the_limit(offset_mv, passes):
    limit = rows.limit("droop.droop_mv")
    time, trace = _ramp(7805.0, 23805.0, lambda t: -(limit + offset_mv) * 1e-3 * np.clip((t - 7805.0) / 16000.0, 0, 1))
    held = droop.excursion_mv(time, trace, *droop.window_ns("outs[0]"))
    found = droop.figures({"outs[0]": held}, {"outs[0]": 0.0})
    assert (found["droop_mv"] <= limit) is passes


# Reading a run

def test_a_missing_trace_fails():
    with pytest.raises(BenchError, match=r"no trace v\(outr\[6\]\)"):
        droop.read_run(CASES / "droop_missing_trace.raw", droop.feedthrough_run(), {})


def test_a_garbled_raw_file_fails(tmp_path):
    garbled = CASES / "droop_garbled.raw"
    with pytest.raises(BenchError, match="cannot read"):
        droop.read_run(garbled, droop.feedthrough_run(), {})

    # The same file with the value mended reads, so it was the value that failed
    mended = tmp_path / "mended.raw"
    mended.write_text(garbled.read_text().replace("3x+00", "3e+00"))
    time, traces = harness.waves(mended, [harness.probe("outr[2]")])
    assert traces[harness.probe("outr[2]")][1] == pytest.approx(2.35)


def test_a_run_too_short_for_its_windows_fails():
    time = np.linspace(0.0, 20e-6, 101)
    traces = {harness.probe(node): np.full(time.size, 2.0) for node in droop.feedthrough_run().nodes}
    with pytest.raises(BenchError, match="outside the run"):
        droop.excursions(time, traces, droop.feedthrough_run().nodes)


# Ideal array

# Hand calculation, from the header of tests/cases/droop_ideal_array.spice:
#   50 pA x 16 us / 1 pF on h1s[2] = 0.800 mV
#   10 pA x 16 us / 100 fF on outr[6] = 1.600 mV
#   0.8 V x 0.5 fF / 100.5 fF on outs[5] = 3.980 mV
HAND_MV = {"h1s[2]": 0.800, "outr[6]": 1.600}
FEEDTHROUGH_MV = 0.8e3 * 0.5 / 100.5


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("droop")
    place = harness.setting(_environment(folder))
    return place, droop.measure(place)


@pytest.fixture(scope="module")
def ideal(measured):
    return measured[1]


def test_the_ideal_array_gives_each_hand_calculation(ideal):
    leakage, feedthrough = ideal
    for node, expected in HAND_MV.items():
        assert leakage[node] == pytest.approx(expected, rel=0.005), node
    assert feedthrough["outs[5]"] == pytest.approx(FEEDTHROUGH_MV, rel=0.005)
    assert feedthrough["outr[6]"] == pytest.approx(1.6, rel=0.005)

    untouched = [node for node in leakage if node not in HAND_MV]
    assert max(leakage[node] for node in untouched) < 0.005


def test_a_hold_node_that_starts_away_from_its_preset_fails(measured):
    place, _ = measured
    run = droop.feedthrough_run()
    raw = place.folder / run.name / "run.raw"
    time, traces = harness.waves(raw, [harness.probe("outs[0]")])
    start = harness.at(time, traces[harness.probe("outs[0]")], 0.0)

    # The run reads at the level where outs[0] started, and not 10 mV away from it
    assert "outs[0]" in droop.read_run(raw, run, {"outs[0]": start})
    with pytest.raises(BenchError, match=r"the preset did not take: outs\[0\] at"):
        droop.read_run(raw, run, {"outs[0]": start + 0.010})


def test_the_bench_prints_the_worst_of_each_run(tmp_path):
    finished = subprocess.run(
        [sys.executable, "-m", "benches.array.droop"],
        cwd=ROOT,
        env=dict(os.environ, **_environment(tmp_path)),
        capture_output=True,
        text=True,
        timeout=300,
    )
    assert finished.returncode == 0, finished.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in finished.stdout.splitlines())}
    assert printed["droop_mv"] == pytest.approx(FEEDTHROUGH_MV, rel=0.005)
    assert printed["feedthrough_channel"] == 5
    assert printed["leakage_mv"] == pytest.approx(1.6, rel=0.005)
    assert printed["leakage_channel"] == 6
    assert "leakage worst on outr[6]" in finished.stderr and "feedthrough worst on outs[5]" in finished.stderr


def test_a_netlist_without_the_labels_fails(tmp_path):
    environment = _environment(tmp_path)
    cut = tmp_path / "cut.spice"
    cut.write_text(IDEAL_ARRAY.read_text().replace("h1s[2]", "h1s_2"))
    environment["SIGNOFF_NETLIST"] = str(cut)
    finished = subprocess.run(
        [sys.executable, "-m", "benches.array.droop"],
        cwd=ROOT,
        env=dict(os.environ, **environment),
        capture_output=True,
        text=True,
        timeout=300,
    )
    assert finished.returncode != 0
    assert finished.stdout == ""

from pathlib import Path

import numpy as np
import pytest

from benches.array import startup
from benches.array.harness import BenchError, setting

CASES = Path(__file__).resolve().parents[1] / "cases"
TARGET_V = 1.65


def held(*rows):
    return np.array(rows, dtype=float)


# Frames to settle

@pytest.mark.parametrize("error_mv, frames", [(1.001, 4), (0.999, 3)])
def test_an_output_just_past_one_millivolt_counts_one_frame_more(error_mv, frames):
    values = held([0.0, 1.2, TARGET_V - error_mv * 1e-3, TARGET_V, TARGET_V, TARGET_V])
    assert startup.settled_frames(["outs[0]"], values) == frames


def test_an_output_that_leaves_the_band_again_is_counted_from_its_return():
    values = held([0.0, TARGET_V, TARGET_V + 2e-3, TARGET_V, TARGET_V])
    assert startup.settled_frames(["outr[2]"], values) == 4


SLOW = [0.0, 1.0, 1.6, 1.64, TARGET_V, TARGET_V]
FAST = [0.0, TARGET_V - 0.5e-3, TARGET_V, TARGET_V, TARGET_V, TARGET_V]


@pytest.mark.parametrize("rows", [(SLOW, FAST), (FAST, SLOW)])
def test_the_slowest_output_sets_the_count_in_either_order(rows):
    assert startup.settled_frames(["outs[0]", "outr[0]"], held(*rows)) == 5


def test_frames_within_are_counted_for_each_output():
    settled = [TARGET_V] * 6
    assert startup.frames_within(held(SLOW, FAST, settled)).tolist() == [5, 2, 1]


@pytest.mark.parametrize("move_mv, settles", [(0.049, True), (0.051, False)])
def test_an_output_still_moving_in_the_last_frame_fails(move_mv, settles):
    values = held(FAST, [0.0, 1.0, 1.6, TARGET_V, TARGET_V - move_mv * 1e-3, TARGET_V])
    names = ["outs[0]", "outr[5]"]
    if settles:
        assert startup.settled_frames(names, values) == 4
    else:
        with pytest.raises(BenchError, match=r"outr\[5\] by 0.051 mV.*6 frames are too few"):
            startup.settled_frames(names, values)


@pytest.mark.parametrize("values, names", [
    (held([0.0, 1.0, np.nan, TARGET_V]), ["outs[0]"]),
    (held([TARGET_V]), ["outs[0]"]),
    (held([0.0, TARGET_V]), ["outs[0]", "outr[0]"]),
    (np.zeros((0, 4)), []),
])
def test_held_values_that_cannot_be_counted_fail(values, names):
    with pytest.raises(BenchError):
        startup.settled_frames(names, values)


# Initial state and deck

@pytest.mark.parametrize("volts, discharged", [(0.9e-3, True), (-1.1e-3, False)])
def test_a_hold_node_must_start_discharged(volts, discharged):
    start = np.array([0.0, volts])
    if discharged:
        startup.check_discharged(["outs[0]", "h1r[3]"], start)
    else:
        with pytest.raises(BenchError, match=r"h1r\[3\] at -1.1 mV"):
            startup.check_discharged(["outs[0]", "h1r[3]"], start)


def place(folder: Path, corner: str = "tt", netlist: Path = CASES / "startup_ideal_array.spice"):
    header = folder / "header.spice"
    header.write_text(".option gmin=1e-15\n")
    return setting({
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(folder / "run"),
        "SIGNOFF_CORNER": corner,
        "SIGNOFF_VDD": "3.3",
    })


def test_the_deck_states_every_hold_node_discharged(tmp_path):
    text = startup.startup_deck(place(tmp_path))
    for k in range(8):
        for node in (f"xdut.h1s[{k}]", f"xdut.h1r[{k}]", f"outs[{k}]", f"outr[{k}]"):
            assert f".ic v({node})=0\n" in text
    assert "Vin vin 0 pwl(0n 1.65)\n" in text
    assert f"tran 1n 80000n 0 {startup.SIMULATION.max_step_ns:g}n\n" in text
    quartered = startup.Simulation(1e-5, 1e-6, "gear", 0.5)
    assert "tran 1n 80000n 0 0.5n\n" in startup.startup_deck(place(tmp_path), simulation=quartered)


# Reading the run

def test_a_missing_trace_fails():
    with pytest.raises(BenchError, match=r"no trace v\(outr\[7\]\)"):
        startup.held_values(CASES / "startup_missing_trace.raw", startup.FRAMES)


@pytest.mark.parametrize("name", ["startup_garbled.raw", "startup_cut_short.raw"])
def test_a_garbled_raw_file_fails(name):
    with pytest.raises(BenchError, match="cannot read"):
        startup.held_values(CASES / name, startup.FRAMES)


def test_outputs_that_never_settle_fail():
    names, values = startup.held_values(CASES / "startup_ramp.raw", startup.FRAMES)
    assert values.shape == (16, startup.FRAMES)
    with pytest.raises(BenchError, match="frames are too few to settle"):
        startup.settled_frames(names, values)


# Corners

def test_other_corners_print_no_figure_and_say_why(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    assert startup.main([]) == 0
    said = capsys.readouterr()
    assert said.out == ""
    assert "no figure at ff_hot" in said.err and "tt and ss_cold" in said.err


def test_the_bench_refuses_a_corner_it_does_not_serve(tmp_path):
    with pytest.raises(BenchError, match="not at ss_hot"):
        startup.bench(place(tmp_path, "ss_hot"))


def test_a_served_corner_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert startup.main([]) == 1
    assert "not set" in capsys.readouterr().err


@pytest.mark.parametrize("step", ["0", "-1"])
def test_a_maximum_step_that_is_not_a_positive_time_is_refused(step):
    with pytest.raises(SystemExit):
        startup.main(["--max-step-ns", step])


# Ideal array

def test_the_ideal_array_settles_in_the_frames_a_hand_calculation_gives(tmp_path):
    # Of channels 0 to 6 a signal output keeps 1/4 of its error in each frame and a
    # reference output 1/8, so the signal outputs set the count. Against frame 10,
    # 1.65 V (4^-5 - 4^-10) = 1.610 mV is outside 1 mV and 1.65 V (4^-6 - 4^-10) = 0.401 mV
    # inside, so 6 frames. The last frame moves by 1.65 V x 3 x 4^-10 = 4.72 uV.
    where = place(tmp_path)
    figures = startup.bench(where)
    assert figures["frames"] == 6
    assert figures["last_move_mv"] == pytest.approx(1.65e3 * 3 * 4.0**-10, rel=0.01)

    names, values = startup.held_values(where.folder / startup.NAME / "run.raw", startup.FRAMES)
    frames = np.arange(1, startup.FRAMES + 1)
    expected = {
        "outs[0]": TARGET_V * (1 - 4.0**-frames),
        "outr[3]": TARGET_V * (1 - 8.0**-frames),
        "outs[7]": np.full(startup.FRAMES, TARGET_V),
    }
    for name, volts in expected.items():
        assert values[names.index(name)] == pytest.approx(volts, abs=1e-5)

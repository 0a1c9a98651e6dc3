import json
import tomllib
from pathlib import Path

import pytest

from benches.array import convergence
from benches.array.convergence import Move, StudyError
from benches.array.harness import DEFAULTS, SIMULATION, Simulation


def _found(chosen, tightened, bench="transfer", corner="tt", point="step"):
    return {(bench, corner, "chosen"): chosen, (bench, corner, point): tightened}


# Points

def test_each_point_tightens_one_setting_of_the_chosen():
    found = convergence.points(Simulation(1e-5, 1e-6, "gear", 2.0))
    assert found["chosen"] == Simulation(1e-5, 1e-6, "gear", 2.0)
    assert found["reltol"] == Simulation(1e-6, 1e-6, "gear", 2.0)
    assert found["vntol"] == Simulation(1e-5, 1e-7, "gear", 2.0)
    assert found["method"] == Simulation(1e-5, 1e-6, "trap", 2.0)
    assert found["step"] == Simulation(1e-5, 1e-6, "gear", 1.0)
    assert found["before"] == DEFAULTS


def test_the_start_up_is_studied_at_its_own_corners():
    assert convergence.corners_of("startup") == ("tt", "ss_cold")
    assert convergence.corners_of("droop") == ("tt", "ff_hot")


# Tolerances

@pytest.mark.parametrize(
    ("figure", "value", "limit"),
    [("pedestal_mv", 0.6, 0.02), ("current_ua", 6.0, 0.12), ("current_ua", -6.0, 0.12), ("frames", 3.0, 0.1)],
)
def test_each_kind_of_figure_has_its_tolerance(figure, value, limit):
    assert convergence.allowed(figure, value) == pytest.approx(limit)


@pytest.mark.parametrize(("move", "held"), [(0.0, True), (1.0, False)])
def test_a_count_of_unsettled_nodes_may_not_move(move, held):
    assert convergence.allowed("stage2_unsettled", 0.0) == 0.0
    assert convergence.Move("acquisition", "tt", "reltol", "stage2_unsettled", 0.0, move, 0.0).held == held


def test_an_unmoved_count_is_not_the_largest_move():
    count = convergence.Move("acquisition", "tt", "reltol", "stage2_unsettled", 0.0, 0.0, 0.0)
    error = convergence.Move("acquisition", "tt", "reltol", "error_mv", 0.5, 0.501, 0.02)
    assert convergence.largest([count, error]) == error
    assert convergence.largest([error, count]) == error


def test_a_channel_is_not_judged_and_an_unknown_figure_fails():
    assert convergence.allowed("leakage_channel", 3.0) is None
    with pytest.raises(StudyError, match="no tolerance"):
        convergence.allowed("gain_db", 40.0)


@pytest.mark.parametrize(("move", "held"), [(0.0199, True), (0.0201, False)])
def test_a_move_just_either_side_of_0_02_mv(move, held):
    judged = convergence.moves(_found({"inl_mv": 0.2}, {"inl_mv": 0.2 - move}))
    assert [m.held for m in judged] == [held]


@pytest.mark.parametrize(("move", "held"), [(0.119, True), (0.121, False)])
def test_a_current_just_either_side_of_2_percent(move, held):
    judged = convergence.moves(_found({"current_ua": 6.0}, {"current_ua": 6.0 + move}, bench="supply"))
    assert [m.held for m in judged] == [held]


@pytest.mark.parametrize(("frames", "held"), [(3.0, True), (4.0, False)])
def test_a_start_up_that_moves_by_a_frame_does_not_hold(frames, held):
    judged = convergence.moves(_found({"frames": 3.0}, {"frames": frames}, bench="startup"))
    assert [m.held for m in judged] == [held]


def test_the_old_settings_are_recorded_but_not_judged():
    found = _found({"inl_mv": 0.2}, {"inl_mv": 0.2}) | {("transfer", "tt", "before"): {"inl_mv": 0.31}}
    assert all(move.point == "step" for move in convergence.moves(found))


# Largest move

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_largest_share_of_the_tolerance_is_found_in_either_order(order):
    moves = [
        Move("transfer", "tt", "step", "inl_mv", 0.2, 0.215, 0.02),
        Move("supply", "tt", "step", "current_ua", 6.0, 6.1, 0.12),
    ]
    found = convergence.largest([moves[i] for i in order])
    assert found.figure == "current_ua"


def test_nothing_to_judge_fails():
    with pytest.raises(StudyError):
        convergence.largest([])
    with pytest.raises(StudyError, match="no tightened run"):
        convergence.moves({("transfer", "tt", "chosen"): {"inl_mv": 0.2}})


# Missing or garbled runs

def test_a_tightened_run_without_a_chosen_one_fails():
    with pytest.raises(StudyError, match="no run at the chosen settings"):
        convergence.moves({("droop", "tt", "reltol"): {"droop_mv": 0.4}})


def test_a_run_that_lacks_a_figure_fails():
    with pytest.raises(StudyError, match="figures"):
        convergence.moves(_found({"inl_mv": 0.2, "pedestal_mv": 0.6}, {"inl_mv": 0.2}))


def test_a_figure_that_is_no_number_fails():
    with pytest.raises(StudyError, match="not a number"):
        convergence.moves(_found({"inl_mv": 0.2}, {"inl_mv": float("nan")}))


def test_a_missing_header_fails(tmp_path):
    with pytest.raises(StudyError, match="header.spice is missing"):
        convergence.place(tmp_path, "tt", "chosen", "droop")


# Record

def test_the_record_reads_back(tmp_path):
    found = _found({"inl_mv": 0.2}, {"inl_mv": 0.21}) | {("transfer", "tt", "before"): {"inl_mv": 0.31}}
    seconds = {key: convergence.Timing(40.0, 3) for key in found}
    text = convergence.record_text(found, seconds, convergence.moves(found))
    record = tomllib.loads(text)
    assert record["converged"] is True
    assert record["largest"]["figure"] == "inl_mv" and record["largest"]["move"] == pytest.approx(0.01)
    assert {point["name"] for point in record["point"]} == set(convergence.points())
    chosen = next(point for point in record["point"] if point["name"] == "chosen")
    assert Simulation(chosen["reltol"], chosen["vntol"], chosen["method"], chosen["max_step_ns"]) == SIMULATION
    assert len(record["run"]) == 3
    assert {run["at_once"] for run in record["run"]} == {3}
    assert text.startswith(f"# Generated by `{convergence.COMMAND}`")


def test_the_acquisition_figures_of_each_stage_and_channel_are_judged_in_mv():
    assert convergence.allowed("stage2_error_mv_ch7", 0.03) == pytest.approx(0.02)
    assert convergence.allowed("stage1_error_mv", 0.03) == pytest.approx(0.02)


# Kept figures

def test_kept_figures_read_back_only_at_their_own_settings(tmp_path):
    kept = tmp_path / "figures.json"
    kept.write_text(
        json.dumps({"simulation": SIMULATION.describe(), "seconds": 41.0, "at_once": 7, "figures": {"inl_mv": 0.18}})
    )
    assert convergence.read_kept(kept, SIMULATION) == ({"inl_mv": 0.18}, convergence.Timing(41.0, 7))
    with pytest.raises(StudyError, match="was run at"):
        convergence.read_kept(kept, DEFAULTS)


@pytest.mark.parametrize("text", ["", "{", '{"figures": {}}', '{"simulation": 1, "seconds": "x", "figures": []}'])
def test_garbled_kept_figures_fail(tmp_path, text):
    kept = tmp_path / "figures.json"
    kept.write_text(text)
    with pytest.raises(StudyError):
        convergence.read_kept(kept, SIMULATION)


# Document table

def _every_run(shift=0.0):
    found = {}
    for bench, figure in convergence.SHOWN:
        for corner in convergence.corners_of(bench):
            for point in convergence.points():
                found.setdefault((bench, corner, point), {})[figure] = 1.0 + (shift if point == "step" else 0.0)
    return found


def test_the_table_gives_each_move_with_its_sign():
    text = convergence.document_table(_every_run(shift=-0.0123))
    assert text.startswith(f".. Generated by `{convergence.COMMAND}`")
    assert text.count("``droop_mv``") == 2 and text.count("``frames``") == 2
    assert "     - -0.0123" in text and "     - +0.0000" in text
    assert "0.95 ns" in text


def test_a_table_without_a_run_fails():
    found = _every_run()
    del found[("droop", "ff_hot", "before")]
    with pytest.raises(StudyError, match="droop at ff_hot, before"):
        convergence.document_table(found)


def test_a_corner_that_the_limits_do_not_name_fails(tmp_path):
    (tmp_path / "hot").mkdir()
    for name in ("header.spice", "cells.spice"):
        (tmp_path / "hot" / name).write_text("*\n")
    with pytest.raises(StudyError, match="no supply for the corner hot"):
        convergence.place(tmp_path, "hot", "chosen", "droop")
    (tmp_path / "tt").mkdir()
    for name in ("header.spice", "cells.spice"):
        (tmp_path / "tt" / name).write_text("*\n")
    assert convergence.place(tmp_path, "tt", "chosen", "droop").vdd == 3.3


def test_a_relative_folder_gives_decks_that_include_absolute_files(tmp_path, monkeypatch):
    (tmp_path / "sim" / "tt").mkdir(parents=True)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / "sim" / "tt" / name).write_text("*\n")
    monkeypatch.chdir(tmp_path)
    where = convergence.place(Path("sim"), "tt", "chosen", "droop")
    assert where.header == tmp_path / "sim" / "tt" / "header.spice"
    assert where.netlist.is_absolute()

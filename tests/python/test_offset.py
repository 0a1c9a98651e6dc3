import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.array import harness, offset, transfer
from benches.array.harness import CHANNELS, BenchError
from benches.array.transfer import Samples

import ideal_run

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
IDEAL_ARRAY = CASES / "transfer_ideal_array.spice"

NETLIST = """\
.subckt sampler_array vdd vss
Cw0 f1r[0] sel[7] 4.292e-17
Cw1 f1r[7] sel[7] 5.391e-17
Cw2 f1r[7] vss 8e-15
Cw3 selb[7] outs[7] 2f
Cw4 outs[0] selb[7] 1.5f
.ends sampler_array
"""


def _load(text, net):
    return sum(value for _, first, second, value in offset.capacitors(text.splitlines()).values() if net in (first, second))


def _lines(text, name):
    return [line.split() for line in text.splitlines() if line.split()[0] in (name, f"{name}_vss")]


# Parts

def test_the_parts_add_up_to_each_offset():
    levels = transfer.levels_mv()
    read = levels + 1.7
    read[:, 5] -= 3.0
    held = read.copy()
    held[transfer.LOW] += 0.2
    held[transfer.HIGH] += 0.3
    held[:, 7] = read[:, 7] - 0.05
    split = offset.parts(levels, Samples(held / 1e3, read / 1e3, np.zeros((3, 7)), np.zeros((3, 7))))

    stage_1 = np.full(CHANNELS, 1.7)
    stage_1[5] = -1.3
    stage_2 = np.full(CHANNELS, 0.25)
    stage_2[7] = -0.05
    assert split["stage_1"] == pytest.approx(stage_1)
    assert split["stage_2"] == pytest.approx(stage_2)
    assert split["offset"] == pytest.approx(stage_1 + stage_2)


# Ties

def test_a_tie_moves_the_whole_capacitor_and_keeps_the_load():
    text, moved = offset.tie(NETLIST, [offset.parse_tie("f1r[7]:sel[7]")])
    assert _lines(text, "Cw1") == [["Cw1", "f1r[7]", "sel[7]", "0"], ["Cw1_vss", "f1r[7]", "vss", "5.391e-17"]]
    assert _load(text, "f1r[7]") == pytest.approx(_load(NETLIST, "f1r[7]"))
    assert _lines(text, "Cw0") == [["Cw0", "f1r[0]", "sel[7]", "4.292e-17"]]
    assert len(moved) == 1


def test_a_tie_finds_the_nets_in_either_order_and_reads_units():
    text, _ = offset.tie(NETLIST, [offset.parse_tie("outs[7]:selb[7]")])
    assert _lines(text, "Cw3") == [["Cw3", "outs[7]", "selb[7]", "0"], ["Cw3_vss", "outs[7]", "vss", "2e-15"]]


def test_a_share_moves_that_part():
    text, _ = offset.tie(NETLIST, [offset.parse_tie("f1r[7]:sel[7]:0.5")])
    assert float(_lines(text, "Cw1")[1][3]) == pytest.approx(2.6955e-17)


def test_above_a_channel_moves_only_the_excess():
    text, _ = offset.tie(NETLIST, [offset.parse_tie("f1r[7]:sel[7]:1:0")])
    coupled, grounded = _lines(text, "Cw1")
    assert float(coupled[3]) == pytest.approx(4.292e-17)
    assert float(grounded[3]) == pytest.approx(1.099e-17)

    text, _ = offset.tie(NETLIST, [offset.parse_tie("outs[7]:selb[7]:1:0")])
    assert float(_lines(text, "Cw3")[1][3]) == pytest.approx(0.5e-15)

    # outs[0] has less than outs[7], so nothing moves
    text, _ = offset.tie(NETLIST, [offset.parse_tie("outs[0]:selb[7]:1:7")])
    assert _lines(text, "Cw4") == [["Cw4", "outs[0]", "selb[7]", "1.5e-15"], ["Cw4_vss", "outs[0]", "vss", "0"]]


@pytest.mark.parametrize("share, fails", [("1", False), ("1.0001", True), ("1e-6", False), ("0", True)])
def test_the_share_lies_above_0_and_at_most_1(share, fails):
    if fails:
        with pytest.raises(BenchError, match="share"):
            offset.parse_tie(f"f1r[7]:sel[7]:{share}")
    else:
        assert offset.parse_tie(f"f1r[7]:sel[7]:{share}").share == float(share)


@pytest.mark.parametrize("channel, fails", [(0, False), (-1, True), (7, False), (8, True)])
def test_the_channel_is_one_of_the_array(channel, fails):
    if fails:
        with pytest.raises(BenchError, match="no channel"):
            offset.parse_tie(f"f1r[7]:sel[7]:1:{channel}")
    else:
        assert offset.parse_tie(f"f1r[7]:sel[7]:1:{channel}").above == channel


@pytest.mark.parametrize("text", ["f1r[7]", "f1r[7]:", ":sel[7]", "f1r[7]:sel[7]:half", "f1r[7]:sel[7]:1:0:2"])
def test_a_garbled_tie_fails(text):
    with pytest.raises(BenchError, match="tie"):
        offset.parse_tie(text)


@pytest.mark.parametrize(
    "ties, message",
    [
        (["f1s[7]:sel[7]"], "no capacitor on f1s"),
        (["f1r[0]:selb[7]"], "no capacitor joins"),
        (["f1r[7]:sel[7]", "f1r[7],outs[7]:sel[7],selb[7]"], "two ties"),
        (["f1r[7]:sel[7]:1:3"], "no f1r.3."),
        (["vss:f1r[7]:1:0"], "belongs to no channel"),
    ],
)
def test_a_tie_that_cannot_be_made_fails(ties, message):
    with pytest.raises(BenchError, match=message):
        offset.tie(NETLIST, [offset.parse_tie(text) for text in ties])


@pytest.mark.parametrize("line", ["Cw5 f1r[7] outs[7] 4.2x-17", "Cw5 f1r[7] outs[7] 1f m=2", "Cw5 f1r[7] 1f"])
def test_a_garbled_capacitor_fails(line):
    with pytest.raises(BenchError, match="capaci"):
        offset.tie(NETLIST.replace(".ends", f"{line}\n.ends"), [offset.parse_tie("f1r[7]:sel[7]")])


# Runs read back

def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        offset.read_folder(tmp_path)


def test_a_garbled_run_fails(tmp_path, ideal):
    folder, _ = ideal
    shutil.copytree(folder, tmp_path / "runs")
    shutil.copy(CASES / "transfer_garbled.raw", tmp_path / "runs" / "transfer" / "run.raw")
    with pytest.raises(BenchError, match="cannot read"):
        offset.read_folder(tmp_path / "runs")


def test_a_source_without_its_netlist_fails(tmp_path):
    source = tmp_path / "tt"
    source.mkdir()
    (source / "header.spice").write_text(".option gmin=1e-15\n")
    with pytest.raises(BenchError, match="cells.spice is missing"):
        offset.place(source, tmp_path / "runs")


# The ideal array of tests/cases/transfer_ideal_array.spice, whose header gives the hand
# calculation: stage 2 steps every outs by +10 mV and stage 1 every h1r by +5 mV, which
# only channel 7 leaves out of its stage-2 part

@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset")
    place = harness.setting(ideal_run.environment(folder, IDEAL_ARRAY))
    transfer.measure(place)
    return place.folder, folder


def test_ideal_parts(ideal):
    folder, _ = ideal
    split = offset.parts(transfer.levels_mv(), offset.read_folder(folder))
    stage_1 = np.zeros(CHANNELS)
    stage_1[5] = -3.0
    stage_2 = np.array([5.0, 5.0, 3.5, 5.0, 5.0, 5.0, 5.0, 10.0])
    assert split["stage_1"] == pytest.approx(stage_1, abs=0.005)
    assert split["stage_2"] == pytest.approx(stage_2, abs=0.005)


def test_ideal_parts_as_printed(ideal):
    folder, _ = ideal
    finished = subprocess.run(
        [sys.executable, "-m", "benches.array.offset", "parts", str(folder)],
        cwd=ROOT,
        env=dict(os.environ),
        capture_output=True,
        text=True,
        timeout=300,
    )
    assert finished.returncode == 0, finished.stderr
    lines = finished.stdout.splitlines()
    assert lines[-1] == "offset_spread_mv = 8.0000"
    assert [float(value) for value in lines[8].split()] == pytest.approx([7, 10.0, 0.0, 10.0], abs=0.005)


@pytest.mark.parametrize("share, stage_2", [(1.0, -5.0), (0.5, 0.0)])
def test_ideal_run_without_the_stage_2_step_of_channel_0(tmp_path, share, stage_2):
    source = tmp_path / "tt"
    source.mkdir()
    (source / "header.spice").write_text(".option gmin=1e-15\n")
    shutil.copy(IDEAL_ARRAY, source / "cells.spice")
    split = offset.run(source, tmp_path / "runs", [offset.parse_tie(f"outs[0]:step2:{share}")])
    assert split["stage_2"][0] == pytest.approx(stage_2, abs=0.005)
    assert split["stage_2"][1] == pytest.approx(5.0, abs=0.005)


def test_a_missing_folder_prints_no_table(tmp_path):
    finished = subprocess.run(
        [sys.executable, "-m", "benches.array.offset", "parts", str(tmp_path / "none")],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=300,
    )
    assert finished.returncode == 1
    assert finished.stdout == ""
    assert "cannot read" in finished.stderr

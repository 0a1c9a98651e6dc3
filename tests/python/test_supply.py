import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.array import harness, supply, transfer
from benches.array.harness import BenchError

import ideal_run
import rows

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
IDEAL_ARRAY = CASES / "supply_ideal_array.spice"

# Hand calculation of tests/cases/supply_ideal_array.spice: 3.3 V / 1 MOhm, the bench's
# 200 nA, and 100 uA for 400 ns of the 8 us frame
IDEAL_UA = 3.3 + 0.2 + 100.0 * 400.0 / 8000.0


def _environment(folder, netlist=IDEAL_ARRAY):
    return ideal_run.environment(folder, netlist)


# Deck

def test_the_deck_runs_the_first_frame_of_the_transfer_stimulus(tmp_path):
    place = harness.setting(_environment(tmp_path))
    text = supply.supply_deck(place, {"outs[0]": 1.95})
    assert f"tran 1n {supply.STOP_NS:g}n 0 {harness.SIMULATION.max_step_ns:g}n" in text and supply.STOP_NS > 8000.0
    assert ".ic v(outs[0])=1.95" in text
    assert harness.input_wave(transfer.input_levels()[:1]) in text
    assert "save i(vdd) " in text
    assert "-400 mV" in text.splitlines()[0]


# Mean current

def test_the_mean_of_a_ramp_is_its_middle():
    time = np.linspace(0.0, 10e-6, 11)
    assert supply.mean(time, time * 1e6, 2000.0, 6000.0) == pytest.approx(4.0)


def test_the_mean_takes_a_pulse_at_its_width():
    # 100 uA for 400 ns between points that do not meet the window's ends
    time = np.array([0.0, 300e-9, 305e-9, 700e-9, 705e-9, 8020e-9])
    current = np.array([0.0, 0.0, 100e-6, 100e-6, 0.0, 0.0])
    assert supply.mean(time, current, 0.0, 8000.0) == pytest.approx(100e-6 * 400.0 / 8000.0)


def test_the_drawn_current_is_minus_the_current_into_the_source():
    time = np.linspace(0.0, 8.02e-6, 5)
    assert supply.drawn_ua(time, np.full_like(time, -8.5e-6)) == pytest.approx(8.5)
    assert supply.drawn_ua(time, np.full_like(time, 2e-6)) == pytest.approx(-2.0)


def test_a_window_outside_the_run_fails():
    time = np.linspace(0.0, 7.9e-6, 5)
    with pytest.raises(BenchError, match="outside the run"):
        supply.drawn_ua(time, np.zeros_like(time))
    with pytest.raises(BenchError, match="empty window"):
        supply.mean(time, np.zeros_like(time), 100.0, 100.0)


def test_a_current_that_is_no_number_fails():
    time = np.linspace(0.0, 8.02e-6, 5)
    current = np.full_like(time, -8.5e-6)
    current[2] = np.nan
    with pytest.raises(BenchError, match="not all finite"):
        supply.drawn_ua(time, current)


@pytest.mark.parametrize("past", [True, False])
def test_current_near_its_limit(past, capsys):
    limit = rows.limit("supply.current_ua")
    time = np.linspace(0.0, 8.02e-6, 5)
    drawn = limit + (0.001 if past else -0.001)
    harness.report({"current_ua": supply.drawn_ua(time, np.full_like(time, -drawn * 1e-6))})
    printed = float(capsys.readouterr().out.split(" = ")[1])
    assert (printed > limit) is past


# Reading

def test_a_missing_current_fails():
    with pytest.raises(BenchError, match=r"no trace i\(vdd\)"):
        supply.read_run(CASES / "supply_missing_current.raw", {})


def _mended(folder):
    mended = folder / "mended.raw"
    mended.write_text((CASES / "supply_garbled.raw").read_text().replace("x-06", "e-06"))
    return mended


def test_a_garbled_raw_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        supply.read_run(CASES / "supply_garbled.raw", {})

    # The same file with the value mended reads, so it was the value that failed
    assert supply.read_run(_mended(tmp_path), {"outs[0]": 1.95, "h1r[7]": 1.65}) == pytest.approx(8.5)


def test_an_output_that_missed_its_preset_fails(tmp_path):
    with pytest.raises(BenchError, match=r"outs\[0\] at 1.9500 V, not 1.9000 V"):
        supply.read_run(_mended(tmp_path), {"outs[0]": 1.9})


# The bench on tests/cases/supply_ideal_array.spice

def test_ideal_current_as_the_bench_prints_it(tmp_path):
    environment = dict(os.environ, **_environment(tmp_path))
    finished = subprocess.run(
        [sys.executable, "-m", "benches.array.supply"], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300
    )
    assert finished.returncode == 0, finished.stderr
    name, value = finished.stdout.strip().split(" = ")
    assert name == "current_ua"
    assert float(value) == pytest.approx(IDEAL_UA, rel=0.005)

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches.array import harness
from benches.array.harness import BenchError

import ideal_run

ROOT = Path(__file__).resolve().parents[2]


def _points(wave):
    numbers = wave.removeprefix("pwl(").removesuffix(")").split()
    return [(float(t.removesuffix("n")), float(v)) for t, v in zip(numbers[::2], numbers[1::2])]


# Timing

def test_read_instants_of_the_plan():
    # sel[k] starts to fall 700 ns into slot k, and the held values are read 20 ns after sel[7] has fallen
    assert harness.read_ns(0, 0) == 700.0
    assert harness.read_ns(1, 3) == 8000.0 + 3000.0 + 700.0
    assert harness.held_ns(0) == 7000.0 + 700.0 + 5.0 + 20.0


def test_each_select_is_high_in_its_own_slot_only():
    waves = harness.select_waves(3.3, 2)
    sel3 = _points(waves["sel[3]"])
    assert (3300.0, 0.0) in sel3 and (3305.0, 3.3) in sel3 and (3700.0, 3.3) in sel3 and (3705.0, 0.0) in sel3
    assert (11305.0, 3.3) in sel3
    for (t, v), (_, complement) in zip(sel3, _points(waves["selb[3]"])):
        assert v + complement == pytest.approx(3.3), t
    assert len(waves) == 16


def test_input_changes_at_the_start_of_each_slot():
    levels = [[0.9, 2.4] + [2.4] * 6, [2.4] * 8]
    points = _points(harness.input_wave(levels))
    assert points == [(0.0, 0.9), (1000.0, 0.9), (1005.0, 2.4)]


# Setting

def test_a_missing_variable_fails(tmp_path):
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        harness.setting({"SIGNOFF_HEADER": str(tmp_path), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3"})


def test_a_garbled_supply_fails(tmp_path):
    (tmp_path / "h.spice").write_text("* header\n")
    environment = {
        "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "h.spice"),
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_VDD": "three",
    }
    with pytest.raises(BenchError, match="not a voltage"):
        harness.setting(environment)


def test_a_missing_netlist_fails(tmp_path):
    (tmp_path / "h.spice").write_text("* header\n")
    environment = {
        "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "missing.spice"),
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_VDD": "3.3",
    }
    with pytest.raises(BenchError, match="missing"):
        harness.setting(environment)


# Reading

def test_at_interpolates_and_refuses_an_instant_outside_the_run():
    time = np.array([0.0, 1e-9, 2e-9])
    trace = np.array([0.0, 1.0, 3.0])
    assert harness.at(time, trace, 1.5) == pytest.approx(2.0)
    with pytest.raises(BenchError, match="outside the run"):
        harness.at(time, trace, 2.5)


def test_a_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "run.raw"
    raw.write_bytes(b"not a raw file\n\x00\x01")
    with pytest.raises(BenchError, match="cannot read"):
        harness.waves(raw, ["v(outs[0])"])


@pytest.mark.parametrize("number", [float("nan"), float("inf")])
def test_a_figure_that_is_no_number_fails(number, capsys):
    with pytest.raises(BenchError, match="not a number"):
        harness.report({"error_mv": number})


def test_figures_print_as_signoff_reads_them(capsys):
    harness.report({"error_mv": 0.25, "frames": 4.0})
    assert capsys.readouterr().out == "error_mv = 0.25\nframes = 4\n"


def test_probes_name_ports_and_inner_nets():
    assert harness.probe("outs[3]") == "v(outs[3])"
    assert harness.probe("h1s[3]") == "v(xdut.h1s[3])"
    assert harness.probe("vin") == "v(vin)"


# Simulator settings

SETTINGS_CASES = {
    "acquisition": "acquisition_ideal_array.spice",
    "transfer": "transfer_ideal_array.spice",
    "supply": "supply_ideal_array.spice",
    "startup": "startup_ideal_array.spice",
    "droop": "droop_ideal_array.spice",
    "noise": "noise_ideal_array.spice",
}


def _missing_settings(text, simulation=harness.SIMULATION):
    """What a deck lacks of the given settings: their options line, and the maximum step
    unless it is a deck of .noise runs, which take no time step."""
    lines = text.splitlines()
    missing = [] if simulation.options() in lines else [simulation.options()]
    if any(line.startswith("noise ") for line in lines) and not any(line.startswith("tran ") for line in lines):
        return missing
    steps = [line for line in lines if line.startswith("tran ")]
    if not steps or any(not line.endswith(f" 0 {simulation.max_step_ns:g}n") for line in steps):
        missing.append(f"maximum step {simulation.max_step_ns:g} ns")
    return missing


def test_a_deck_at_other_settings_is_found_out():
    place = harness.Setting(ROOT, ROOT, ROOT, "tt", 3.3)
    chosen = harness.deck("chosen", place, "1.65", {}, 100.0, ["v(vin)"])
    assert _missing_settings(chosen) == []
    for other in (
        harness.DEFAULTS,
        harness.Simulation(harness.SIMULATION.reltol, 1e-7, harness.SIMULATION.method, harness.SIMULATION.max_step_ns),
        harness.Simulation(harness.SIMULATION.reltol, harness.SIMULATION.vntol, harness.SIMULATION.method, 0.95),
    ):
        assert _missing_settings(harness.deck("other", place, "1.65", {}, 100.0, ["v(vin)"], simulation=other))
    assert _missing_settings(chosen.replace(harness.SIMULATION.options() + "\n", ""))


def test_every_bench_of_the_configuration_has_a_settings_case():
    benches = tomllib.loads((ROOT / "signoff" / "sampler.toml").read_text())["bench"]
    modules = {bench["command"].split("benches.array.")[-1] for bench in benches}
    assert modules == set(SETTINGS_CASES)


@pytest.mark.parametrize("bench", SETTINGS_CASES)
def test_every_deck_a_bench_writes_runs_at_the_chosen_settings(bench, tmp_path):
    environment = dict(os.environ, **ideal_run.environment(tmp_path, ROOT / "tests" / "cases" / SETTINGS_CASES[bench]))
    finished = subprocess.run(
        [sys.executable, "-m", f"benches.array.{bench}"], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600
    )
    assert finished.returncode == 0, finished.stderr
    decks = sorted((tmp_path / "runs").glob("*/deck.cir"))
    assert decks
    for deck in decks:
        assert _missing_settings(deck.read_text()) == [], deck


def test_the_chosen_settings_are_those_the_study_found_converged():
    record = tomllib.loads((ROOT / "data" / "convergence.toml").read_text())
    assert record["converged"] is True
    chosen = next(point for point in record["point"] if point["name"] == "chosen")
    found = harness.Simulation(chosen["reltol"], chosen["vntol"], chosen["method"], chosen["max_step_ns"])
    assert found == harness.SIMULATION

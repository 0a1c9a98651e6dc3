import numpy as np
import pytest

from benches import array
from benches.array import BenchError


def _points(wave):
    numbers = wave.removeprefix("pwl(").removesuffix(")").split()
    return [(float(t.removesuffix("n")), float(v)) for t, v in zip(numbers[::2], numbers[1::2])]


# Timing

def test_read_instants_of_the_plan():
    # sel[k] starts to fall 700 ns into slot k, and the held values are read 20 ns after sel[7] has fallen
    assert array.read_ns(0, 0) == 700.0
    assert array.read_ns(1, 3) == 8000.0 + 3000.0 + 700.0
    assert array.held_ns(0) == 7000.0 + 700.0 + 5.0 + 20.0


def test_each_select_is_high_in_its_own_slot_only():
    waves = array.select_waves(3.3, 2)
    sel3 = _points(waves["sel[3]"])
    assert (3300.0, 0.0) in sel3 and (3305.0, 3.3) in sel3 and (3700.0, 3.3) in sel3 and (3705.0, 0.0) in sel3
    assert (11305.0, 3.3) in sel3
    for (t, v), (_, complement) in zip(sel3, _points(waves["selb[3]"])):
        assert v + complement == pytest.approx(3.3), t
    assert len(waves) == 16


def test_input_changes_at_the_start_of_each_slot():
    levels = [[0.9, 2.4] + [2.4] * 6, [2.4] * 8]
    points = _points(array.input_wave(levels))
    assert points == [(0.0, 0.9), (1000.0, 0.9), (1005.0, 2.4)]


# Setting

def test_a_missing_variable_fails(tmp_path):
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        array.setting({"SIGNOFF_HEADER": str(tmp_path), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3"})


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
        array.setting(environment)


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
        array.setting(environment)


# Reading

def test_at_interpolates_and_refuses_an_instant_outside_the_run():
    time = np.array([0.0, 1e-9, 2e-9])
    trace = np.array([0.0, 1.0, 3.0])
    assert array.at(time, trace, 1.5) == pytest.approx(2.0)
    with pytest.raises(BenchError, match="outside the run"):
        array.at(time, trace, 2.5)


def test_a_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "run.raw"
    raw.write_bytes(b"not a raw file\n\x00\x01")
    with pytest.raises(BenchError, match="cannot read"):
        array.waves(raw, ["v(outs[0])"])


@pytest.mark.parametrize("number", [float("nan"), float("inf")])
def test_a_figure_that_is_no_number_fails(number, capsys):
    with pytest.raises(BenchError, match="not a number"):
        array.report({"error_mv": number})


def test_figures_print_as_signoff_reads_them(capsys):
    array.report({"error_mv": 0.25, "frames": 4.0})
    assert capsys.readouterr().out == "error_mv = 0.25\nframes = 4\n"


def test_probes_name_ports_and_inner_nets():
    assert array.probe("outs[3]") == "v(outs[3])"
    assert array.probe("h1s[3]") == "v(xdut.h1s[3])"
    assert array.probe("vin") == "v(vin)"

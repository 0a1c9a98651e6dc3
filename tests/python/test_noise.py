import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches.array import harness, noise
from benches.array.harness import BenchError
from benches.array.noise import Parts, Reading

import ideal_run
import rows

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
IDEAL_ARRAY = CASES / "noise_ideal_array.spice"

# The hand calculation in the ideal array's header: sqrt(kT/C) at 27 C, in uV
KT = 1.380649e-23 * 300.15


def _ktc_uv(farads):
    return math.sqrt(KT / farads) * 1e6


HAND = {
    "stage1_signal_uvrms": 0.95 * _ktc_uv(200e-15),
    "stage1_reference_uvrms": 0.9 * _ktc_uv(250e-15),
    "stage2_signal_uvrms": _ktc_uv(100e-15),
    "stage2_reference_uvrms": _ktc_uv(80e-15),
}
HAND["output_uvrms"] = math.sqrt(sum(value**2 for value in HAND.values()))


def _parts(level_v=1.65, parts=(100.0, 100.0, 200.0, 200.0), widened=None):
    return Parts(level_v, *parts, tuple(parts) if widened is None else widened)


def _output(figures):
    lines = [f"{name} = {value}" for name, value in figures.items()]
    return "\n".join(["Circuit: noise", *lines]) + "\n"


READING = {"signal_span": 1.1e-4, "signal_wide": 1.11e-4, "reference_span": 1.2e-4, "reference_wide": 1.21e-4}
GAINS = {"signal_gain": 0.99, "reference_gain": 0.98}


# Probe copy

def test_the_probe_copy_brings_the_tied_nets_out_after_the_ports():
    text = IDEAL_ARRAY.read_text()
    copied = noise.probe_copy(text, ["h1s[1]", "f1r[0]"])
    lines = copied.splitlines()
    header = next(number for number, line in enumerate(lines) if line.startswith(".subckt"))
    assert lines[header + 1].startswith("+ outs[0]")
    assert lines[header + 2] == "+ h1s[1] f1r[0]"
    assert copied.replace("+ h1s[1] f1r[0]\n", "") == text


def test_a_net_the_array_lacks_is_refused():
    with pytest.raises(BenchError, match=r"no net h1s\[9\]"):
        noise.probe_copy(IDEAL_ARRAY.read_text(), ["h1s[1]", "h1s[9]"])


def test_a_net_named_only_in_a_comment_is_refused():
    text = IDEAL_ARRAY.read_text().replace(".ends", "* spare h1s[12]\n.ends")
    with pytest.raises(BenchError, match=r"no net h1s\[12\]"):
        noise.probe_copy(text, ["h1s[12]"])


def test_a_netlist_without_the_array_or_its_end_fails():
    with pytest.raises(BenchError, match="no subcircuit sampler_array"):
        noise.probe_copy(".subckt other a b\n.ends\n", ["a"])
    with pytest.raises(BenchError, match="no .ends"):
        noise.probe_copy(".subckt sampler_array a b\nR1 a b 1k\n", ["a"])


def test_each_run_ties_every_held_node_to_what_it_tracked():
    first, second = noise.stage1(), noise.stage2()
    assert first.high == (0,) and second.high == (7,)
    assert ("h1s[0]", "vin") not in first.ties and ("h1s[3]", "vin") in first.ties
    assert ("outs[5]", "f1s[5]") in first.ties and ("outr[7]", "f1r[7]") in first.ties
    assert ("h1s[0]", "vin") in second.ties and ("h1r[6]", "vref") in second.ties
    assert not any(held.startswith(("outs", "outr", "h1s[7]", "h1r[7]")) for held, _ in second.ties)


def test_the_deck_reads_both_sides_over_both_spans(tmp_path):
    place = harness.Setting(tmp_path / "header.spice", tmp_path / "array.spice", tmp_path, "tt", 3.3)
    text = noise.noise_deck(place, tmp_path / "copy.spice", noise.stage1(), 2.05)
    assert "noise v(xdut.h1s[0]) vin dec 20 10000 1e+10" in text
    assert "noise v(xdut.h1r[0]) vref dec 20 1000 1e+11" in text
    assert "Vin vin 0 dc 2.05 ac 1" in text
    assert "Rtie0 probe_h1s_1 vin 1e+09 noisy=0" in text
    assert "tf v(probe_f1s_0) vin" in text and "tf v(probe_f1r_0) vref" in text
    second = noise.noise_deck(place, tmp_path / "copy.spice", noise.stage2(), 1.25)
    assert "noise v(outs[0]) vin dec 20 10000 1e+10" in second
    assert "noise v(outr[0]) vref dec 20 1000 1e+11" in second
    assert "tf " not in second


# Reading a run

def test_a_run_is_read_in_volts():
    reading = noise.read_run(_output(READING | GAINS), "", gains=True)
    assert reading == Reading(1.1e-4, 1.11e-4, 1.2e-4, 1.21e-4, 0.99, 0.98)
    assert noise.read_run(_output(READING), "", gains=False).signal_gain is None


def test_a_garbled_noise_output_fails():
    text = _output(READING | GAINS).replace("reference_span = 0.00012", "reference_span = 1.2e-4V?")
    with pytest.raises(BenchError, match="cannot read a number"):
        noise.read_run(text, "", gains=True)


def test_a_missing_integral_or_gain_fails():
    missing = dict(READING)
    del missing["reference_wide"]
    with pytest.raises(BenchError, match="no figure reference_wide"):
        noise.read_run(_output(missing | GAINS), "", gains=True)
    with pytest.raises(BenchError, match="no figure reference_gain"):
        noise.read_run(_output(READING | {"signal_gain": 0.99}), "", gains=True)


def test_a_run_that_ngspice_stopped_fails():
    with pytest.raises(BenchError, match="ngspice reports"):
        noise.read_run(_output(READING), "Error: singular matrix", gains=False)


def test_a_wider_span_with_less_noise_fails():
    shrunk = READING | {"signal_wide": 1.0e-4}
    with pytest.raises(BenchError, match="falls"):
        noise.read_run(_output(shrunk), "", gains=False)


def test_no_noise_fails():
    with pytest.raises(BenchError, match="not above zero"):
        noise.read_run(_output(READING | {"reference_span": 0.0}), "", gains=False)


@pytest.mark.parametrize("gain", [0.0, -0.99, 2.0])
def test_a_gain_that_is_no_followers_fails(gain):
    with pytest.raises(BenchError, match="gain"):
        noise.read_run(_output(READING | GAINS | {"signal_gain": gain}), "", gains=True)


# Figures

def test_the_stage1_parts_are_carried_by_their_own_gains():
    first = Reading(100e-6, 101e-6, 120e-6, 121e-6, 0.9, 0.5)
    second = Reading(200e-6, 202e-6, 210e-6, 212e-6)
    parts = noise.combine(1.65, first, second)
    assert parts.stage1_signal == pytest.approx(90.0)
    assert parts.stage1_reference == pytest.approx(60.0)
    assert parts.stage2_signal == pytest.approx(200.0)
    assert parts.stage2_reference == pytest.approx(210.0)
    assert parts.output() == pytest.approx(math.sqrt(90**2 + 60**2 + 200**2 + 210**2))
    assert parts.widened == pytest.approx((90.9, 60.5, 202.0, 212.0))
    assert parts.gains == (0.9, 0.5)


def test_a_stage1_run_without_gains_is_refused():
    with pytest.raises(BenchError, match="no follower gain"):
        noise.combine(1.65, Reading(1e-4, 1e-4, 1e-4, 1e-4), Reading(1e-4, 1e-4, 1e-4, 1e-4))


def test_parts_that_are_no_noise_fail():
    with pytest.raises(BenchError):
        noise.total(100.0, -1.0)
    with pytest.raises(BenchError):
        noise.total(100.0, float("nan"))
    with pytest.raises(BenchError):
        noise.total()


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_level_is_found_first_or_last(order):
    quiet = _parts(1.25, (100.0, 100.0, 200.0, 200.0))
    loud = _parts(2.05, (100.0, 100.0, 200.0, 201.0))
    levels = [quiet, loud][::order]
    assert noise.worst(levels) is loud
    figures = noise.figures(levels)
    assert figures["stage2_reference_uvrms"] == 201.0


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_widening_is_found_at_either_level(order):
    narrow = (100.0, 100.0, 200.0, 200.0)
    steady = _parts(1.25, narrow, (100.0, 100.0, 200.0, 200.5))
    moving = _parts(2.05, narrow, (101.0, 100.0, 202.0, 200.0))
    figures = noise.figures([steady, moving][::order])
    assert figures["widened_percent"] == pytest.approx(moving.widened_percent())
    assert figures["widened_percent"] > steady.widened_percent()


def test_no_level_fails():
    with pytest.raises(BenchError, match="no input level"):
        noise.figures([])


@pytest.mark.parametrize("past", [True, False])
def test_output_near_the_stretch_row(past, capsys):
    limit = rows.limit("noise.output_uvrms")
    target = limit + (0.001 if past else -0.001)
    side = math.sqrt(target**2 / 4)
    printed = rows.printed(noise.figures([_parts(parts=(side, side, side, side))]), capsys)
    assert (printed["output_uvrms"] > limit) is past


@pytest.mark.parametrize("past", [True, False])
def test_widening_near_the_span_row(past, capsys):
    limit = rows.limit("noise.widened_percent")
    scale = 1.0 + (limit + (0.001 if past else -0.001)) / 100.0
    narrow = (100.0, 100.0, 200.0, 200.0)
    printed = rows.printed(noise.figures([_parts(parts=narrow, widened=tuple(scale * x for x in narrow))]), capsys)
    assert (printed["widened_percent"] > limit) is past


def test_the_span_is_printed_in_its_units(capsys):
    printed = rows.printed(noise.figures([_parts()]), capsys)
    assert printed["span_low_khz"] == 10.0 and printed["span_high_ghz"] == 10.0


# The bench on an array of ideal elements, whose header gives the hand calculation

@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    place = harness.setting(ideal_run.environment(tmp_path_factory.mktemp("noise"), IDEAL_ARRAY))
    return noise.measure(place)


def test_the_ideal_parts_are_kt_over_c(ideal):
    for parts in ideal:
        assert parts.stage1_signal == pytest.approx(HAND["stage1_signal_uvrms"], rel=0.002)
        assert parts.stage1_reference == pytest.approx(HAND["stage1_reference_uvrms"], rel=0.002)
        assert parts.stage2_signal == pytest.approx(HAND["stage2_signal_uvrms"], rel=0.002)
        assert parts.stage2_reference == pytest.approx(HAND["stage2_reference_uvrms"], rel=0.002)
        assert 0.0 < parts.widened_percent() < 0.2
        assert parts.gains == pytest.approx((0.95, 0.9), abs=1e-6)


def test_the_ideal_figures_as_the_bench_prints_them(tmp_path):
    environment = dict(os.environ, **ideal_run.environment(tmp_path, IDEAL_ARRAY))
    finished = subprocess.run(
        [sys.executable, "-m", "benches.array.noise"], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300
    )
    assert finished.returncode == 0, finished.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in finished.stdout.splitlines())}
    assert set(printed) == set(HAND) | {"span_low_khz", "span_high_ghz", "widened_percent"}
    for name, value in HAND.items():
        assert printed[name] == pytest.approx(value, rel=0.002), name


def test_an_array_without_a_tied_net_fails(tmp_path):
    netlist = tmp_path / "no_follower.spice"
    netlist.write_text(IDEAL_ARRAY.read_text().replace("f1r[5]", "follower_r5"))
    environment = dict(os.environ, **ideal_run.environment(tmp_path, netlist))
    finished = subprocess.run(
        [sys.executable, "-m", "benches.array.noise"], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300
    )
    assert finished.returncode != 0
    assert finished.stdout == ""
    assert r"sampler_array has no net f1r[5]" in finished.stderr


def test_a_point_count_that_is_no_count_is_refused(capsys):
    with pytest.raises(SystemExit):
        noise.main(["--points-per-decade", "0"])
    assert "not a positive count" in capsys.readouterr().err

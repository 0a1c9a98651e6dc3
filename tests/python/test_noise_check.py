import math
import tomllib
from pathlib import Path

import pytest

from benches.array import noise, noise_check
from benches.array.noise_check import CheckError, Comparison, Hold

ROOT = Path(__file__).resolve().parents[2]
HOLD = ROOT / "tests" / "cases" / "noise_check_hold.spice"
FIGURES = (1.5e-15, 40e-18)


# C1 from the extraction

def test_the_hold_capacitance_of_a_known_node():
    hold = noise_check.hold_capacitance(HOLD.read_text(), "h1s[0]", "hold", FIGURES)
    assert hold.area == pytest.approx(330e-15)
    assert hold.perimeter == pytest.approx(3.12e-15)
    assert hold.wiring == pytest.approx(5e-15)
    assert hold.total == pytest.approx(338.12e-15)


def test_the_kits_mim_figures():
    assert noise_check.mim_figures() == pytest.approx(FIGURES)


def test_a_node_without_a_mim_fails():
    with pytest.raises(CheckError, match=r"no cap_cmim on f1s\[0\]"):
        noise_check.hold_capacitance(HOLD.read_text(), "f1s[0]", "hold", FIGURES)


@pytest.mark.parametrize(
    "old, new",
    [("l=10u", "l=ten"), ("l=10u w=20u", "w=20u"), ("Cw1 h1s[0] vss 4e-15", "Cw1 h1s[0] vss four"), ("l=5u", "l=-5u")],
)
def test_a_garbled_card_on_the_node_fails(old, new):
    with pytest.raises(CheckError):
        noise_check.hold_capacitance(HOLD.read_text().replace(old, new), "h1s[0]", "hold", FIGURES)


def test_a_model_file_without_its_figures_fails(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (models / "cornerCAP.lib").write_text(".lib cap_typ\n.param cap_carea = 1.5E-15\n.endl cap_typ\n")
    (models / "capacitors_mod.lib").write_text(".model cmim_core C (TC1=3.6E-6 CJ=cap_carea)\n")
    with pytest.raises(CheckError, match="no CJSW"):
        noise_check.mim_figures(models)
    (models / "capacitors_mod.lib").write_text(".model cmim_core C (CJ=cap_carea CJSW=forty)\n")
    with pytest.raises(CheckError, match="not a number"):
        noise_check.mim_figures(models)
    with pytest.raises(CheckError, match="cannot read"):
        noise_check.mim_figures(tmp_path / "nowhere")


def test_kt_over_c_by_hand():
    assert noise_check.ktc_uv(300e-15) == pytest.approx(117.530, abs=0.001)
    with pytest.raises(CheckError):
        noise_check.ktc_uv(0.0)


# Comparisons

@pytest.mark.parametrize("ratio, inside", [(1.1001, False), (1.0999, True), (0.9001, True), (0.8999, False)])
def test_the_stage1_part_near_its_tolerance(ratio, inside):
    hold = Hold(300e-15, 0.0, 0.0)
    expected = noise_check.ktc_uv(hold.total)
    parts = noise.Parts(1.65, 0.9 * expected * ratio, 100.0, 200.0, 200.0, (0.0,) * 4, (0.9, 1.0))
    stage1 = noise_check.comparisons(hold, parts, {"stage2_signal_uv": 200.0, "stage2_reference_uv": 200.0}, (0.5, 2.0))[0]
    assert stage1.within is inside


@pytest.mark.parametrize("ratio, inside", [(1.0501, False), (1.0499, True), (0.8701, True), (0.8695, False)])
def test_a_stage2_part_between_the_tolerance_and_the_margin(ratio, inside):
    comparison = Comparison("stage2_signal", 240.0, 240.0 * ratio, 1 / 1.15, 1.05)
    assert comparison.within is inside


@pytest.mark.parametrize("order", [1, -1])
def test_each_stage2_side_meets_its_own_prediction(order):
    predicted = dict(zip(noise_check.SIDES, (200.0, 250.0)[::order]))
    parts = noise.Parts(1.65, 100.0, 100.0, *(200.0, 250.0)[::order], (0.0,) * 4)
    found = noise_check.comparisons(Hold(300e-15, 0, 0), parts, predicted, (0.9, 1.1))
    assert [comparison.ratio for comparison in found[1:]] == pytest.approx([1.0, 1.0])


def test_a_comparison_with_no_number_fails():
    with pytest.raises(CheckError):
        Comparison("stage2_signal", 240.0, float("nan"), 0.9, 1.1).within


# The sizer's prediction and bounds

EVALUATED = {"corners": [{"corner": "tt", "noise_parts": {"stage2_signal_uv": 243.6, "stage2_reference_uv": 247.0}}]}


def test_the_prediction_is_read_at_its_corner():
    assert noise_check.predicted_parts(EVALUATED) == {"stage2_signal_uv": 243.6, "stage2_reference_uv": 247.0}


@pytest.mark.parametrize(
    "evaluated",
    [
        {"corners": []},
        {"corners": EVALUATED["corners"] * 2},
        {"corners": [{"corner": "tt"}]},
        {"corners": [{"corner": "tt", "noise_parts": {"stage2_signal_uv": 243.6}}]},
        {"corners": [{"corner": "tt", "noise_parts": {"stage2_signal_uv": "high", "stage2_reference_uv": 1.0}}]},
        {},
    ],
)
def test_a_prediction_that_cannot_be_read_fails(evaluated):
    with pytest.raises(CheckError):
        noise_check.predicted_parts(evaluated)


def test_the_bounds_are_the_comparisons_tolerance_and_the_margin():
    low, high = noise_check.sizer_bounds(ROOT / "data" / "accuracy.toml", ROOT / "data" / "sizer.toml")
    tolerance = next(f["tolerance"] for f in tomllib.loads((ROOT / "data" / "accuracy.toml").read_text())["figure"] if f["name"] == "noise_stage2")
    margin = tomllib.loads((ROOT / "data" / "sizer.toml").read_text())["margin"]["noise"]
    assert (low, high) == pytest.approx((1 / tolerance, margin))


def test_bounds_that_cannot_be_read_fail(tmp_path):
    accuracy = tmp_path / "accuracy.toml"
    settings = tmp_path / "sizer.toml"
    settings.write_text("[margin]\nnoise = 1.05\n")
    accuracy.write_text('[[figure]]\nname = "ktc_stage1"\ntolerance = 1.1\n')
    with pytest.raises(CheckError, match="0 figures noise_stage2"):
        noise_check.sizer_bounds(accuracy, settings)
    accuracy.write_text('[[figure]]\nname = "noise_stage2"\ntolerance = 0.8\n')
    with pytest.raises(CheckError, match="no factor"):
        noise_check.sizer_bounds(accuracy, settings)
    settings.write_text("[margin]\nstartup = 1.0\n")
    with pytest.raises(CheckError, match="cannot read"):
        noise_check.sizer_bounds(accuracy, settings)


def test_a_folder_without_the_extraction_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        noise_check.run(tmp_path, EVALUATED, (0.9, 1.1))


# The record

def test_every_point_of_the_record_is_within_or_pending():
    record = tomllib.loads((ROOT / "data" / "noise_check.toml").read_text())
    assert record["corner"] == "tt" and record["channel"] == noise.CHANNEL
    assert record["c1_ff"] == pytest.approx(record["mim_area_ff"] + record["mim_perimeter_ff"] + record["wiring_ff"], rel=1e-5)
    names = {point["name"] for point in record["point"]}
    assert names == {"stage1_signal", "stage2_signal", "stage2_reference"}
    for point in record["point"]:
        ratio = point["simulated_uv"] / point["expected_uv"]
        assert ratio == pytest.approx(point["ratio"], rel=1e-5)
        assert point["within"] == (point["low"] <= ratio <= point["high"])
    stage1 = next(point for point in record["point"] if point["name"] == "stage1_signal")
    assert stage1["expected_uv"] == pytest.approx(noise_check.ktc_uv(record["c1_ff"] * 1e-15), rel=1e-5)
    pending = (ROOT / "signoff" / "pending").read_text()
    rows = {line.split()[0] for line in pending.splitlines() if line.startswith("miss:noise_check:")}
    misses = {f"miss:noise_check:{point['name']}" for point in record["point"] if not point["within"]}
    assert rows == misses

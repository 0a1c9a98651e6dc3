import pytest

from benches.design import cases, compare, decks
from benches.spice import read_corners


@pytest.fixture(scope="module")
def figures():
    return cases.collect()


def test_s1_full_span_rise_is_the_one_a_slow_follower_misses(figures):
    full = figures["s1-starved-full"]
    interior = figures["s1-starved-interior"]
    assert full["rise_v"] > interior["rise_v"] + 0.08
    assert interior["residue_mv"] > 1.0, "the starved follower should miss the interior rise too"
    assert full["residue_mv"] > 2 * interior["residue_mv"]


def test_s1_starting_sizes_settle_the_full_span_rise_at_every_corner(figures):
    for name in read_corners():
        run = figures[f"s1-start-{name}"]
        assert run["rise_v"] > 0.79, name
        assert 0 <= run["residue_mv"] < 0.2, f"{name}: {run['residue_mv']} mV left"


def test_s2_coupling_is_the_capacitive_divider(figures):
    held_ff = compare.equations("tt", sizing=cases.STARTING)["hold_ff"]["stage2"]
    for coupling in cases.COUPLING_FF[1:]:
        measured = figures[f"coupling-tt-{decks.point_name(coupling)}"]["excursion_uv"]
        assert measured == pytest.approx(cases.hand_coupling_uv(coupling, held_ff), rel=0.05)


def test_s2_the_off_switch_alone_barely_couples(figures):
    assert figures["coupling-tt-0"]["excursion_uv"] < 10.0


def test_s3_stage2_hold_step_is_bowed(figures):
    for name in cases.S3_CORNERS:
        steps = [figures[f"pedestal_stage2-{name}-{decks.point_name(v)}"]["pedestal_mv"] for v in cases.S3_INPUTS_V]
        assert cases.bow_mv(steps) > 0.05, name


def test_bow_of_a_straight_line_is_zero_and_of_a_bent_one_its_bend():
    assert cases.bow_mv([1.0, 2.0, 3.0]) == pytest.approx(0.0)
    assert cases.bow_mv([1.0, 2.5, 3.0]) == pytest.approx(0.5)
    assert cases.bow_mv([3.0, 1.5, 1.0]) == pytest.approx(-0.5)


@pytest.mark.parametrize("steps", [[], [1.0, 2.0], [1.0, 2.0, 3.0, 4.0]])
def test_bow_needs_three_steps(steps):
    with pytest.raises(ValueError):
        cases.bow_mv(steps)


def test_hand_divider():
    assert cases.hand_coupling_uv(0.09, 140.0) == pytest.approx(0.8 * 0.09 / 140.09 * 1e6)

"""Ladder figures from recorded tap tables."""

import re
from pathlib import Path

import pytest

from artrim import figures
from artrim.taptable import TapError, figures as ladder_figures, read_taps

CASES = Path(__file__).resolve().parent / "cases" / "ladder"
READ_LEVELS_MV = (50, 300)
BODY_EFFECT = {50: 0.2732, 300: 0.2728}

# Ideal ladder of the recorded tables, in uV at 40 nA (50 mV read) and 39.6 nA (300 mV read):
# coarse step R 3010 and overlap r 100, fine step 190 and overlap 10, finer step 14.
IDEAL = {
    "step_min_uv": 14 * 0.99,  # the finer step at 39.6 nA
    "cover_pct": 100 * 3210 / 3110,  # fine span R + 2r over the coarse step R + r
    "cover_max_pct": 100 * 210 / 200,  # finer span over the fine step
    "jump_max_uv": 100 * 0.2732,  # the coarse overlap at 40 nA, input-referred at the 50 mV read
    "il_change_pct": 1.0,  # 39.6 nA over 40 nA
}


def computed(name):
    table = read_taps(CASES / name, READ_LEVELS_MV)
    found = {figure.name: figure.value for figure in ladder_figures(table, BODY_EFFECT)}
    print(f"{name}: {', '.join(f'{key} {value:.6g}' for key, value in found.items())}", flush=True)
    return found


def test_ideal_ladder_gives_the_hand_figures():
    found = computed("ideal.csv")
    assert list(found) == list(IDEAL)
    for name, value in IDEAL.items():
        assert found[name] == pytest.approx(value, abs=1e-3), name


def test_step_just_below_zero_gives_a_negative_least_step():
    found = computed("step_below_zero.csv")
    assert found["step_min_uv"] == pytest.approx(-0.1, abs=1e-3)
    assert found["cover_pct"] == pytest.approx(IDEAL["cover_pct"], abs=1e-3)


def test_span_just_under_a_step_shows_in_the_cover():
    found = computed("span_under.csv")
    assert found["cover_pct"] == pytest.approx(99.9, abs=1e-3)
    assert found["cover_pct"] < 100


def test_jump_just_over_40_uv_shows_input_referred():
    found = computed("jump_over.csv")
    assert found["jump_max_uv"] == pytest.approx(40.1, abs=1e-3)
    assert found["jump_max_uv"] > 40


@pytest.mark.parametrize("name, expected", [("step_min_uv", -0.3), ("cover_pct", 99.5), ("cover_max_pct", 107.0),
                                            ("jump_max_uv", 50.0), ("il_change_pct", 2.0)])
def test_unequal_defects_in_both_orders_pick_the_same_worst(name, expected):
    first, last = computed("worst_first.csv"), computed("worst_last.csv")
    assert first[name] == pytest.approx(expected, abs=1e-3)
    assert last[name] == pytest.approx(first[name], abs=1e-6)


def test_places_of_the_worst_follow_the_defect():
    first = read_taps(CASES / "worst_first.csv", READ_LEVELS_MV)
    last = read_taps(CASES / "worst_last.csv", READ_LEVELS_MV)
    where = [{figure.name: figure.where for figure in ladder_figures(table, BODY_EFFECT)} for table in (first, last)]
    print(where, flush=True)
    assert "(0, 7, 4) to (0, 7, 5)" in where[0]["step_min_uv"]
    assert "(15, 8, 10) to (15, 8, 11)" in where[1]["step_min_uv"]
    assert where[0]["il_change_pct"].startswith("code 116,") and where[1]["il_change_pct"].startswith("code 3971,")


@pytest.mark.parametrize("name, message", [
    ("absent.csv", "no such tap table"),
    ("truncated.csv", "472 of the 736 codes that the figures need lack a row at the 300 mV read"),
    ("one_level.csv", "no rows at the 300 mV read"),
    ("garbled.csv", "line 14: tap_uv '-24726.x0000' is not a number"),
    ("duplicate.csv", "line 23: a second row for code 6 at 50 mV"),
    ("missing_column.csv", "the header lacks column trim_current_na"),
    ("extra_column.csv", "the header has unknown column tap_mv"),
])
def test_unreadable_table_fails_with_a_clear_message(name, message):
    with pytest.raises(TapError, match=re.escape(message)) as error:
        read_taps(CASES / name, READ_LEVELS_MV)
    print(error.value, flush=True)
    assert str(error.value).startswith(str(CASES / name))


def test_missing_body_effect_fails():
    table = read_taps(CASES / "ideal.csv", READ_LEVELS_MV)
    with pytest.raises(TapError, match="no gmb/gm for the 300 mV read"):
        ladder_figures(table, {50: 0.2732})


def test_ladder_figure_writes_a_png(tmp_path):
    path = figures.ladder_figure({"ideal": CASES / "ideal.csv", "span under": CASES / "span_under.csv"},
                                 tmp_path / "ladder_taps.png")
    print(f"wrote {path}", flush=True)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size > 10_000

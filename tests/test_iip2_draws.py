import math

import pytest

from megrim import iip2_draws, iip3, model
from megrim.spice import SpiceError

LEVEL = iip2_draws.LEVELS_DBM[0]


def draw(iip2=(50.0, 55.0), slope=2.0, floor_margin=40.0, halves=0.0, ron_scale=1.0):
    result = {}
    for path, value in zip(iip2_draws.PATHS, iip2):
        result[f"iip2_{LEVEL:g}_{path}_dbm"] = value
        result[f"product_{LEVEL:g}_{path}_dbm"] = 2 * LEVEL - value
        result[f"slope_{path}"] = slope
        result[f"floor_margin_{path}_db"] = floor_margin
        result[f"halves_{path}_db"] = halves
        result[f"model_iip2_{path}_dbm"] = value + 3
    for index, switch in enumerate(model.SWITCHES):
        result[f"ron_{switch}_ohm"] = 80.0 * (1 + 0.01 * (index - 3.5))
        result[f"model_ron_{switch}_ohm"] = 80.0 * (1 + 0.01 * ron_scale * (index - 3.5))
    return result


BALANCED = {path: {f"iip2_{LEVEL:g}_dbm": 70.0} for path in iip2_draws.PATHS}


def test_figure_well_above_the_no_imbalance_product():
    (row,) = iip2_draws.draw_rows({"1": draw()}, BALANCED)
    assert row["i"] == (pytest.approx(50.0), "figure")
    assert row["q"] == (pytest.approx(55.0), "figure")
    assert row["model_q"] == pytest.approx(58.0)


def test_bound_near_the_no_imbalance_product():
    # I at 62 dBm against 70 dBm with no imbalance: 8 dB apart
    (row,) = iip2_draws.draw_rows({"1": draw(iip2=(62.0, 50.0))}, BALANCED)
    value, status = row["i"]
    assert "bound" in status
    own = 10 ** ((2 * LEVEL - 62) / 20) + 10 ** ((2 * LEVEL - 70) / 20)
    assert value == pytest.approx(2 * LEVEL - 20 * math.log10(own))
    assert value < 62.0
    assert row["q"][1] == "figure"


@pytest.mark.parametrize("kwargs, word", [({"slope": 1.1}, "slope"), ({"floor_margin": 12.0}, "floor"),
                                          ({"halves": 0.7}, "halves")])
def test_unsound_draw_is_marked(kwargs, word):
    (row,) = iip2_draws.draw_rows({"1": draw(**kwargs)}, BALANCED)
    assert word in row["i"][1]


def test_ron_correlation_tells_same_draws_from_others():
    (same,) = iip2_draws.draw_rows({"1": draw()}, BALANCED)
    (mirrored,) = iip2_draws.draw_rows({"1": draw(ron_scale=-1.0)}, BALANCED)
    assert same["ron"][2] == pytest.approx(1.0)
    assert mirrored["ron"][2] == pytest.approx(-1.0)
    assert same["ron"][0] == pytest.approx(100 * 0.035, rel=1e-3)


def test_spread_known_answer():
    assert iip2_draws.spread([90.0, 110.0]) == pytest.approx([-10.0, 10.0])


def test_table_worst_and_median():
    rows = iip2_draws.draw_rows({"1": draw((50.0, 55.0)), "2": draw((45.0, 60.0)), "3": draw((58.0, 52.0))},
                                BALANCED)
    text = iip2_draws.table(rows)
    assert "transistors +45.0 dBm (median +50.0)" in text
    assert "model +48.0 dBm (median +53.0)" in text


def test_missing_figure_fails():
    broken = draw()
    del broken[f"slope_q"]
    with pytest.raises(KeyError):
        iip2_draws.draw_rows({"1": broken}, BALANCED)


def test_correlation_needs_equal_sets():
    with pytest.raises(ValueError):
        iip2_draws.correlation([1.0, 2.0, 3.0], [1.0, 2.0])


def test_ron_deck_opens_every_pin_and_reads_each_switch():
    deck = iip2_draws.ron_deck(iip3.DECK.read_text())
    for switch in model.SWITCHES:
        assert f"vpin{switch} pin{switch} vgb 0" in deck
        assert f'echo "up_{switch} = $&drop" >> ron.txt' in deck
    assert "voffset" not in deck
    assert deck.count("\nop\n") == 8
    assert ".tran" in deck and "\nrun\n" not in deck


def test_ron_deck_refuses_a_deck_it_cannot_open():
    with pytest.raises(SpiceError):
        iip2_draws.ron_deck(iip3.DECK.read_text().replace("+ pin0p vgb", "+ pin0p vgx"))

"""Crossing deck rewriting."""

import pytest

import crossing

DECK = """* a bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/bias.sp
"""


def test_crossing_sets_section_passives_temperature_and_supply():
    print("rewrite a bench for slow and cold with high passives")
    text = crossing.crossing_deck(DECK, "ss", -40, 1.71, "high")
    assert "sky130.lib.spice ss\n" in text and "sky130.lib.spice tt" not in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert ".temp -40" in text
    assert ".param vdd=1.71" in text and ".param vdd=1.8" not in text


def test_crossing_refuses_a_deck_without_kit_or_supply():
    with pytest.raises(SystemExit):
        crossing.crossing_deck(DECK.replace(".lib", "*.lib"), "ss", -40, 1.71, "high")
    with pytest.raises(SystemExit):
        crossing.crossing_deck(DECK.replace(".param vdd=1.8", ""), "ss", -40, 1.71, "high")

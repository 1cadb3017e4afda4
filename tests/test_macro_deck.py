"""Length factor of res_xhigh_po over temperature"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import macro_deck  # noqa: E402

# res_xhigh_po in sky130_fd_pr's card: tc1 = -1.47e-3 - 5e-7 * var_mult * rsheet and tc2 = 2.7e-6 about 25 C, with
# rsheet = 2000 and var_mult 0, 0.15 and -0.15 at the typical, high and low resistor corners.
# Each factor is 1 + tc1 (T - 25) + tc2 (T - 25)^2, worked by hand.
CARD = [
    ("typ", -40, 1.1069575),   # 1 + 0.09555 + 0.0114075
    ("typ", 125, 0.880),       # 1 - 0.147 + 0.027
    ("high", -40, 1.1167075),  # tc1 = -1.62e-3
    ("high", 125, 0.865),
    ("low", -40, 1.0972075),   # tc1 = -1.32e-3
    ("low", 125, 0.895),
]


@pytest.mark.parametrize("corner, temperature, factor", CARD)
def test_factor_follows_the_card(corner, temperature, factor):
    assert macro_deck.resistor_factor(temperature, corner) == pytest.approx(factor, abs=1e-9)


@pytest.mark.parametrize("corner", ["typ", "high", "low"])
def test_factor_is_one_at_25_c(corner):
    assert macro_deck.resistor_factor(25.0, corner) == pytest.approx(1.0, abs=1e-12)


def test_high_corner_falls_faster_than_low():
    # A higher sheet resistance has the steeper coefficient, in both directions from 25 C
    assert macro_deck.resistor_factor(125, "high") < macro_deck.resistor_factor(125, "typ") < macro_deck.resistor_factor(125, "low")
    assert macro_deck.resistor_factor(-40, "high") > macro_deck.resistor_factor(-40, "typ") > macro_deck.resistor_factor(-40, "low")


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        macro_deck.resistor_factor(125, "nominal")

"""dVBE hand value against the dvbe_value row."""
from __future__ import annotations

import math
import tomllib

import pytest
from scipy.optimize import brentq

from tests.conftest import ROOT

# Gummel-Poon card of sky130_fd_pr__pnp_05v5_W3p40L3p40 at tt (sw_nw_rs_mult = 1)
NF = 1.000 * 1.0009
VAR = 4.3
BF = 16.603 * 1.1288
ISE = 1.0310e-15 * 0.745
NE = 1.64
IKF = 0.00038589
NKF = 0.426
RE = 5.3848
IS = 7.1190e-18 * 1.0046

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TEMP_K = 300.15
THERMAL_V = BOLTZMANN * TEMP_K / CHARGE

# Q_A and Q_B are two units each, so the 1-unit BJT runs half a unit current per device.
UNIT_CURRENT = 0.425e-6
RATIO = 5


def emitter_current(vbe: float, early=True, injection=True, base=True) -> float:
    forward = math.exp(vbe / (NF * THERMAL_V)) - 1
    q1 = 1 / (1 - vbe / VAR) if early else 1.0
    q2 = IS * forward / IKF if injection else 0.0
    qb = q1 / 2 * (1 + (1 + 4 * q2) ** NKF)
    collector = IS * forward / qb
    base_current = IS * forward / BF + ISE * (math.exp(vbe / (NE * THERMAL_V)) - 1) if base else 0.0
    return collector + base_current


def vbe_at(current: float, resistance=True, **terms) -> float:
    junction = brentq(lambda v: emitter_current(v, **terms) - current, 0.3, 0.9, xtol=1e-12)
    return junction + (RE * current if resistance else 0.0)


def dvbe_mv(**terms) -> float:
    low = vbe_at(UNIT_CURRENT / 2, **terms)
    high = vbe_at(RATIO * UNIT_CURRENT / 2, **terms)
    return (high - low) * 1e3


def dvbe_row() -> dict:
    config = tomllib.loads((ROOT / "signoff/frontend.toml").read_text())
    rows = [row for row in config["spec"] if row["name"] == "dvbe_value"]
    assert len(rows) == 1, "signoff/frontend.toml must hold exactly one dvbe_value row"
    return rows[0]


def test_ideal_junction_gives_nf_kt_ln5():
    expected = NF * THERMAL_V * math.log(RATIO) * 1e3
    assert dvbe_mv(early=False, injection=False, base=False, resistance=False) == pytest.approx(expected, rel=1e-6)


def test_early_term_matches_the_closed_form_eta():
    """eta = NF (1 + ln(q1(5I) / q1(I)) / ln 5), with q1 = 1 / (1 - VBE / VAR)."""
    terms = dict(injection=False, base=False, resistance=False)
    low = vbe_at(UNIT_CURRENT / 2, **terms)
    high = vbe_at(RATIO * UNIT_CURRENT / 2, **terms)
    early = math.log(1 - low / VAR) - math.log(1 - high / VAR)
    eta = NF * (1 + early / math.log(RATIO))
    assert eta == pytest.approx(1.00805, abs=2e-5)
    assert dvbe_mv(**terms) == pytest.approx(eta * THERMAL_V * math.log(RATIO) * 1e3, rel=1e-6)


def test_full_gummel_poon_value_is_the_row_centre():
    hand = dvbe_mv()
    assert hand == pytest.approx(42.11, abs=0.01)
    row = dvbe_row()
    assert row["min"] == pytest.approx(0.99 * hand, abs=0.01)
    assert row["max"] == pytest.approx(1.01 * hand, abs=0.01)
    assert row["min"] < hand < row["max"]


def test_window_is_no_wider_than_one_percent():
    hand = dvbe_mv()
    row = dvbe_row()
    assert row["min"] >= 0.99 * hand - 0.01
    assert row["max"] <= 1.01 * hand + 0.01


def test_window_refuses_the_two_steering_faults():
    """A 2:4 steering in every state gives ln 2 instead of ln 5, and every tile inverted
    swaps the pair's roles, so ΔVBE turns negative."""
    row = dvbe_row()
    two_to_four = dvbe_mv() * math.log(2) / math.log(RATIO)
    inverted = -dvbe_mv()
    print(f"2:4 steering {two_to_four:.3f} mV, every tile inverted {inverted:.3f} mV")
    assert not row["min"] <= two_to_four <= row["max"]
    assert not row["min"] <= inverted <= row["max"]

"""Figures of the sign-off run read back and computed a second way.

These tests read what `make signoff` left in build/signoff/frontend: run them after it
(as `.ci/run` does). A missing run folder fails, it is never skipped.
"""
from __future__ import annotations

import re

import pytest

from intratherm.analysis.dem import dem_figures
from tests.conftest import ROOT

DEM_RUNS = ROOT / "build/signoff/frontend/spec/dem"
SAMPLES = 40  # the dvbe_spread row's Monte Carlo samples
FIGURE = re.compile(r"^(dvbe_(?:\d_)?mv) = (\S+)$", re.M)


def dem_logs():
    logs = sorted(DEM_RUNS.glob("*/run.log"))
    if not logs:
        pytest.fail(f"no dem runs under {DEM_RUNS}: run `make signoff` first")
    return logs


def test_every_mismatch_sample_of_the_dem_bench_ran():
    assert len(dem_logs()) == SAMPLES


def test_dem_average_equals_the_mean_of_the_printed_states():
    """ngspice's DEM average against Python's mean of the six states it printed (6
    significant digits each, so agreement to 1e-6 relative)."""
    for log in dem_logs():
        found = dict(FIGURE.findall(log.read_text()))
        states = [float(found[f"dvbe_{k}_mv"]) for k in range(6)]
        assert float(found["dvbe_mv"]) == pytest.approx(dem_figures(states)["dvbe_mv"], rel=1e-6), log

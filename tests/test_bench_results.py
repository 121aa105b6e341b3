"""Sign-off figures computed a second way."""
from __future__ import annotations

import re

import pytest

from tests.conftest import ROOT

# Read what `make signoff` left behind, so run these after it
DEM_RUNS = ROOT / "build/signoff/frontend/spec/dem"
DEM_STATES = 6
SAMPLES = 40  # the dvbe_spread row's Monte Carlo samples
FIGURE = re.compile(r"^(dvbe_(?:\d_)?mv) = (\S+)$", re.M)


def dem_logs():
    """Every run log of the dem bench; a missing run folder fails, never skips."""
    logs = sorted(DEM_RUNS.glob("*/run.log"))
    if not logs:
        pytest.fail(f"no dem runs under {DEM_RUNS}: run `make signoff` first")
    return logs


def test_every_mismatch_sample_of_the_dem_bench_ran():
    samples = [log for log in dem_logs() if "_sample_" in log.parent.name]
    assert len(samples) == SAMPLES


def test_dem_average_equals_the_mean_of_the_printed_states():
    """ngspice's DEM average against the mean of the six states it printed.

    Each value is printed to 6 significant digits, so they agree to 1e-6 relative.
    """
    for log in dem_logs():
        found = dict(FIGURE.findall(log.read_text()))
        missing = [name for name in ["dvbe_mv"] + [f"dvbe_{k}_mv" for k in range(DEM_STATES)]
                   if name not in found]
        assert not missing, f"{log}: no {', '.join(missing)}"
        states = [float(found[f"dvbe_{k}_mv"]) for k in range(DEM_STATES)]
        assert float(found["dvbe_mv"]) == pytest.approx(sum(states) / DEM_STATES, rel=1e-6), log

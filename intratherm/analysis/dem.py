"""Figures of the DEM bench: the mean dVBE of the six rotations and their spread.

The bench measures dVBE at 27 C once per DEM state (architecture, section 2); the
specification's `dem.dvbe_mv` is their mean, the value DEM delivers.  The spread between
the states shows how much mismatch DEM is averaging away.
"""
from __future__ import annotations

import math

import numpy as np

from .sweep import DEM_STATES, dem_average


def dem_figures(per_state_mv: list[float]) -> dict[str, float]:
    """dvbe_mv (mean of the six states) and dvbe_state_spread_pct (100 (max - min) / mean)."""
    values = [float(value) for value in per_state_mv]
    if len(values) != DEM_STATES:
        raise ValueError(f"expected {DEM_STATES} values, one per DEM state; got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"a DEM state has no finite dVBE: {values}")
    mean = float(dem_average(np.array([values]))[0])
    if not mean > 0.0:
        raise ValueError(f"mean dVBE {mean:g} mV is not positive: no spread can be stated")
    return {"dvbe_mv": mean,
            "dvbe_state_spread_pct": 100.0 * (max(values) - min(values)) / mean}

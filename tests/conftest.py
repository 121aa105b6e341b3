"""Shared test fixtures."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from intratherm import tech
from intratherm.build import write_gds

ROOT = Path(__file__).resolve().parent.parent


def read_layout(path: Path) -> tuple[kdb.Layout, kdb.Cell]:
    """A GDS file read back with klayout.db, with its top cell."""
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout: kdb.Layout, top: kdb.Cell, layer: tech.Layer) -> kdb.Region:
    index = layout.find_layer(layer.layer, layer.datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def labels(layout: kdb.Layout, top: kdb.Cell, layer: tech.Layer) -> dict[str, kdb.DPoint]:
    """Text labels of the top cell alone (sign-off keeps only those)."""
    index = layout.find_layer(layer.layer, layer.datatype)
    found = {}
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = shape.text_dpos
    return found


@pytest.fixture(scope="session")
def array_layout(tmp_path_factory):
    """The PNP array written to a scratch folder and read back with klayout.db."""
    from intratherm.primitives.pnp import pnp_array

    path = write_gds(pnp_array(), tmp_path_factory.mktemp("gds") / "pnp_array.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell(), path


def run_module(module: str, *args: str, signoff_dir: Path | None = None) -> subprocess.CompletedProcess:
    """Run a post-processing command as signoff does, with SIGNOFF_DIR set or unset."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", module, *args],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def kit_file(relative: str) -> Path:
    """A file under $PDK_ROOT; a missing kit or file fails the test, never skips it."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the SKY130 kit cannot be found")
    path = Path(root) / relative
    if not path.is_file():
        pytest.fail(f"the kit file is missing: {path}")
    return path

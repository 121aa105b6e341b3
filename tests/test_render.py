"""Layout picture."""
from __future__ import annotations

import struct

import pytest

from intratherm import render
from intratherm.build import write_gds
from intratherm.primitives.pnp import bias_pnp


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n", "not a PNG file"
    return struct.unpack(">II", header[16:24])


def test_a_layout_is_drawn_to_the_width_asked_for(tmp_path):
    gds = write_gds(bias_pnp(), tmp_path / "bias_pnp.gds")
    png = render.render(gds, tmp_path / "bias_pnp.png", width=300)
    width, height = png_size(png)
    print(f"picture {width} x {height} px")
    assert width == 300
    assert height == 300


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no layout"):
        render.render(tmp_path / "absent.gds", tmp_path / "absent.png")
    assert render.main([str(tmp_path / "absent.gds"), str(tmp_path / "absent.png")]) == 1
    assert not (tmp_path / "absent.png").exists()

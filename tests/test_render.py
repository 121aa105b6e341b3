"""Floorplan picture."""
from __future__ import annotations

import hashlib
import json
import struct
import subprocess

import gdstk
import pytest

from intratherm import render, tech
from intratherm.build import write_gds
from intratherm.primitives.pnp import bias_pnp
from tests.conftest import ROOT


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n", "not a PNG file"
    return struct.unpack(">II", header[16:24])


def box_cell(name: str, width: float, height: float) -> gdstk.Cell:
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0), (width, height), layer=tech.MET1.layer, datatype=tech.MET1.datatype))
    return cell


@pytest.fixture
def small_chip(tmp_path):
    """A 100 x 100 um top cell: a plate under most of it, a core, three abutting tiles and three pins."""
    plate = gdstk.Cell("plate")
    plate.add(gdstk.rectangle((0, 0), (100, 100), layer=tech.MET2.layer, datatype=tech.MET2.datatype))
    core, tile = box_cell("core", 30, 30), box_cell("tile", 4, 6)
    top = gdstk.Cell("chip")
    top.add(gdstk.Reference(plate), gdstk.Reference(core, (10, 40)))
    top.add(*(gdstk.Reference(tile, (60 + 4 * k, 20)) for k in range(3)))
    for name, where in (("VDD", (50, 0.2)), ("OUT", (99.8, 70)), ("A", (25, 55))):
        top.add(gdstk.Label(name, where, layer=tech.MET1_LABEL.layer, texttype=tech.MET1_LABEL.datatype))
    return write_gds(top, tmp_path / "chip.gds")


def test_a_layout_is_drawn_to_the_width_asked_for(tmp_path):
    gds = write_gds(bias_pnp(), tmp_path / "bias_pnp.gds")
    for width in (300, 1001):
        png = tmp_path / f"bias_pnp_{width}.png"
        render.render(gds, png, width=width, caption_text="a scratch picture")
        size = png_size(png)
        print(f"picture {size[0]} x {size[1]} px")
        assert size[0] == width


def test_blocks_are_named_by_cell_and_counted(small_chip, tmp_path):
    plan = render.render(small_chip, tmp_path / "chip.png", width=600, caption_text="make floorplan, commit abc1234")
    assert [(block.label, block.background) for block in plan.blocks] == \
        [("plate", True), ("core", False), ("tile × 3", False)]
    print(f"texts drawn: {plan.texts}")
    for text in ("plate", "core", "tile × 3", "VDD", "OUT", "A", "make floorplan, commit abc1234"):
        assert text in plan.texts
    assert png_size(tmp_path / "chip.png")[0] == 600


def test_block_footprints_sit_where_their_instances_are(small_chip):
    plan = render.read_floorplan(small_chip)
    core = plan.blocks[1].region().bbox().to_dtype(plan.dbu)
    tiles = plan.blocks[2].region().bbox().to_dtype(plan.dbu)
    assert (core.left, core.bottom, core.right, core.top) == (10, 40, 40, 70)
    assert (tiles.left, tiles.bottom, tiles.right, tiles.top) == (60, 20, 72, 26)


def test_pins_are_sorted_to_their_edge(small_chip):
    plan = render.read_floorplan(small_chip)
    assert {pin.name: (pin.edge, pin.layer) for pin in plan.pins} == {
        "VDD": ("bottom", "met1.label"), "OUT": ("right", "met1.label"), "A": (None, "met1.label")}


def test_crowded_edge_labels_are_spread_to_their_pitch():
    assert render._spread([0.0, 0.1, 0.2, 10.0], 1.0) == pytest.approx([-0.9, 0.1, 1.1, 10.0])
    assert render._spread([0.0, 5.0], 1.0) == [0.0, 5.0]


def write_report(folder, inputs):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": inputs}))
    return folder


def test_caption_says_whether_the_layout_is_the_signed_off_one(small_chip, tmp_path):
    digest = hashlib.sha256(small_chip.read_bytes()).hexdigest()
    signed = write_report(tmp_path / "signed", {str(small_chip): digest})
    other = write_report(tmp_path / "other", {str(small_chip): "0" * 64})
    assert render.layout_caption("make floorplan", "abc1234", small_chip, None) == \
        f"make floorplan of {small_chip}, commit abc1234"
    assert render.layout_caption("make floorplan", "abc1234", small_chip, signed) == \
        f"make floorplan of {small_chip}, the layout of the make signoff run, commit abc1234"
    assert render.layout_caption("make floorplan", "abc1234 + local changes", small_chip, other) == \
        (f"make floorplan of {small_chip}, not the layout of the make signoff run in {other}, "
         f"commit abc1234 + local changes")


def test_command_names_its_commit(small_chip, tmp_path, capsys):
    png = tmp_path / "chip.png"
    assert render.main([str(small_chip), str(png), "--width", "400", "--command", "make floorplan",
                        "--commit", "abc1234"]) == 0
    captured = capsys.readouterr()
    assert f'caption "make floorplan of {small_chip}, commit abc1234"' in captured.err
    assert "3 blocks, 3 pins" in captured.out
    assert png_size(png)[0] == 400


def test_a_missing_layout_fails(tmp_path, capsys):
    with pytest.raises(FileNotFoundError, match="no layout .*; run make or make signoff to build it"):
        render.render(tmp_path / "absent.gds", tmp_path / "absent.png")
    assert render.main([str(tmp_path / "absent.gds"), str(tmp_path / "absent.png"), "--commit", "abc1234"]) == 1
    assert "run make or make signoff" in capsys.readouterr().err
    assert not (tmp_path / "absent.png").exists()


@pytest.mark.parametrize("target", ["floorplan", "figures"])
def test_make_target_leaves_the_layout_alone(target):
    done = subprocess.run(["make", "--dry-run", "--always-make", target], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    print(done.stdout)
    assert "intratherm.build" not in done.stdout
    assert ("intratherm.render" if target == "floorplan" else "intratherm.figures") in done.stdout

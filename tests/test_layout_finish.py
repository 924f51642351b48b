# ============================================================================
# test_layout_finish.py : EXTBlock over Magic's rppd bodies
# ============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "finish.py"

sys.dont_write_bytecode = True
_spec = importlib.util.spec_from_file_location("finish", SCRIPT)
finish = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(finish)


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def write_case(path, with_body=True, with_block=True, other_block=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("rppd_unit")
    if with_block:
        box(layout, child, finish.SALBLOCK, -0.7, -10, 0.7, 10)
    if with_body:
        box(layout, child, finish.POLYRES, -0.5, -10, 0.5, 10)
    if other_block:
        box(layout, top, finish.SALBLOCK, 20, 0, 22, 5)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(5, 0))))
    layout.write(str(path))


def blocks_of(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("top")
    region = db.Region(top.begin_shapes_rec(layout.layer(*finish.EXTBLOCK)))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def test_block_covers_the_resistor_only(tmp_path):
    write_case(tmp_path / "raw.gds", other_block=True)
    finish.finish(str(tmp_path / "raw.gds"), str(tmp_path / "out.gds"), "top")
    found = blocks_of(tmp_path / "out.gds")
    # the salicide block of the resistor, placed at x = 5, and not the lone one
    assert len(found) == 1
    assert (found[0].left, found[0].bottom, found[0].right, found[0].top) == \
        pytest.approx((4.3, -10, 5.7, 10))


def test_no_resistor_no_block(tmp_path):
    write_case(tmp_path / "raw.gds", with_body=False)
    finish.finish(str(tmp_path / "raw.gds"), str(tmp_path / "out.gds"), "top")
    assert blocks_of(tmp_path / "out.gds") == []


def test_body_without_salicide_block_fails(tmp_path):
    write_case(tmp_path / "raw.gds", with_block=False)
    with pytest.raises(SystemExit, match="no salicide block"):
        finish.finish(str(tmp_path / "raw.gds"), str(tmp_path / "out.gds"), "top")


def test_missing_top_cell_fails(tmp_path):
    write_case(tmp_path / "raw.gds")
    with pytest.raises(SystemExit, match="no cell tick_osc"):
        finish.finish(str(tmp_path / "raw.gds"), str(tmp_path / "out.gds"), "tick_osc")


def test_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        finish.finish(str(tmp_path / "absent.gds"), str(tmp_path / "out.gds"), "top")

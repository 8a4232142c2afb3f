import importlib.util
import pathlib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("wide_space", ROOT / "layout/wide_space.py")
wide_space = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wide_space)


def metal2_pair(width, gap, run):
    """Two Metal2 lines side by side, in a cell of their own."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    metal = layout.layer(10, 0)
    cell.shapes(metal).insert(db.DBox(0, 0, run, width))
    cell.shapes(metal).insert(db.DBox(0, width + gap, run, 2 * width + gap))
    return wide_space.violations(layout, cell, wide_space.rules())


def test_wide_lines_too_close():
    found = metal2_pair(1.85, 0.215, 1.85)
    assert [name for name, _, _ in found] == ["M2.e"]


def test_wide_lines_at_the_space():
    assert metal2_pair(1.85, 0.24, 1.85) == []


def test_narrow_lines():
    assert metal2_pair(0.3, 0.215, 1.85) == []


def test_short_run():
    assert metal2_pair(1.85, 0.215, 0.9) == []

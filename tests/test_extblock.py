# ==============================================================================
# test_extblock.py    EXTBlock added over rppd bodies
# ==============================================================================

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "extblock.py"
spec = importlib.util.spec_from_file_location("extblock", SCRIPT)
extblock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extblock)


def write_gds(path, with_resistor):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    resistor = layout.create_cell("res")
    if with_resistor:
        resistor.shapes(layout.layer(128, 0)).insert(db.Box(-500, -5000, 500, 5000))
        resistor.shapes(layout.layer(5, 0)).insert(db.Box(-500, 5000, 500, 5430))
        resistor.shapes(layout.layer(5, 0)).insert(db.Box(-500, -5430, 500, -5000))
    else:
        resistor.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(db.Point(20000, 0))))
    layout.write(str(path))


def test_extblock_covers_body_and_heads(tmp_path):
    path = tmp_path / "one.gds"
    write_gds(path, with_resistor=True)
    extblock.add_extblock(str(path))

    layout = db.Layout()
    layout.read(str(path))
    boxes = [shape.box for shape in layout.cell("res").shapes(layout.layer(111, 0)).each()]
    assert boxes == [db.Box(-680, -5610, 680, 5610)]
    assert layout.cell("top").shapes(layout.layer(111, 0)).is_empty()


def test_no_resistor_fails(tmp_path):
    path = tmp_path / "none.gds"
    write_gds(path, with_resistor=False)
    with pytest.raises(SystemExit):
        extblock.add_extblock(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        extblock.add_extblock(str(tmp_path / "absent.gds"))

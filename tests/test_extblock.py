# ------------------------------------------------------------------------------
# test_extblock.py  tests of the EXTBlock step
# ------------------------------------------------------------------------------
"""layout/extblock.py: EXTBlock over each rppd's pSD, and its refusals."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "extblock.py"
CASES = ROOT / "tests" / "cases"


def write_gds(path, cells):
    """cells: {name: [(layer, datatype, (x1, y1, x2, y2) in um), ...]} under one top."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, datatype, box in shapes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(5.0, 7.0))))
    layout.write(str(path))


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def region(path, cell_name, layer):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.shapes(index))


def test_block_equals_psd(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    psd = (-0.43, -12.11, 0.43, 12.11)
    write_gds(source, {
        "rppd_A1": [(14, 0, psd), (5, 0, (-0.25, -11.93, 0.25, 11.93))],
        "sg13_hv_nmos_B2": [(14, 0, (0, 0, 2, 1)), (1, 0, (0, 0, 2, 1))],
    })
    result = run(source, target)
    assert result.returncode == 0, result.stderr
    block = region(target, "rppd_A1", (111, 0))
    assert block.count() == 1
    assert block.bbox() == db.Region(db.DBox(*psd).to_itype(0.001)).bbox()
    # a wrong size (half the pSD) or the block on another cell would fail here
    assert block.area() == round(0.86 * 24.22 / 0.001 ** 2)
    assert region(target, "sg13_hv_nmos_B2", (111, 0)).is_empty()


def test_two_resistors_both_marked(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    write_gds(source, {
        "rppd_A1": [(14, 0, (-0.43, -2.0, 0.43, 2.0))],
        "rppd_C3": [(14, 0, (-0.43, -5.0, 0.43, 5.0))],
    })
    result = run(source, target)
    assert result.returncode == 0, result.stderr
    assert "2 rppd" in result.stdout
    assert region(target, "rppd_A1", (111, 0)).bbox().height() == 4000
    assert region(target, "rppd_C3", (111, 0)).bbox().height() == 10000


def test_no_resistor_fails(tmp_path):
    source = tmp_path / "in.gds"
    write_gds(source, {"sg13_hv_nmos_B2": [(14, 0, (0, 0, 2, 1))]})
    result = run(source, tmp_path / "out.gds")
    assert result.returncode != 0
    assert "no rppd" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_resistor_without_psd_fails(tmp_path):
    source = tmp_path / "in.gds"
    write_gds(source, {"rppd_A1": [(5, 0, (-0.25, -2.0, 0.25, 2.0))]})
    result = run(source, tmp_path / "out.gds")
    assert result.returncode != 0
    assert "no pSD" in result.stderr


def test_garbled_input_fails(tmp_path):
    result = run(CASES / "extblock_garbled.gds", tmp_path / "out.gds")
    assert result.returncode != 0
    assert not (tmp_path / "out.gds").exists()


def test_missing_input_fails(tmp_path):
    result = run(tmp_path / "absent.gds", tmp_path / "out.gds")
    assert result.returncode != 0

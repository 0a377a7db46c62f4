import klayout.db as db
import pytest

from layout.resistor_marks import EXTBLOCK, NSD, PSD, add_marks


def write_layout(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    psd = layout.layer(*PSD)
    for name, box in cells.items():
        cell = layout.create_cell(name)
        if box:
            cell.shapes(psd).insert(db.Box(*box))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(str(path))


def boxes(path, cell_name, mark):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    return sorted(shape.bbox().to_s() for shape in cell.shapes(layout.layer(*mark)).each())


def test_rppd_gets_extblock_only_and_rhigh_gets_both(tmp_path):
    path = tmp_path / "core.gds"
    write_layout(path, {"rppd_AB12": (-1180, -2860, 1180, 2860), "rhigh_CD34": (-430, -2000, 430, 2000),
                        "sg13_lv_nmos_EF56": (0, 0, 100, 100)})
    assert add_marks(path) == 2
    assert boxes(path, "rppd_AB12", EXTBLOCK) == ["(-1180,-2860;1180,2860)"]
    assert boxes(path, "rppd_AB12", NSD) == []
    assert boxes(path, "rhigh_CD34", EXTBLOCK) == ["(-430,-2000;430,2000)"]
    assert boxes(path, "rhigh_CD34", NSD) == ["(-430,-2000;430,2000)"]
    assert boxes(path, "sg13_lv_nmos_EF56", EXTBLOCK) == []


def test_marking_twice_leaves_one_copy(tmp_path):
    path = tmp_path / "core.gds"
    write_layout(path, {"rhigh_CD34": (-430, -2000, 430, 2000)})
    add_marks(path)
    add_marks(path)
    assert boxes(path, "rhigh_CD34", NSD) == ["(-430,-2000;430,2000)"]


def test_layout_without_resistors_fails(tmp_path):
    path = tmp_path / "core.gds"
    write_layout(path, {"sg13_lv_nmos_EF56": (0, 0, 100, 100)})
    with pytest.raises(ValueError, match="no rppd or rhigh"):
        add_marks(path)


def test_resistor_without_psd_fails(tmp_path):
    path = tmp_path / "core.gds"
    write_layout(path, {"rppd_AB12": None})
    with pytest.raises(ValueError, match="no pSD"):
        add_marks(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        add_marks(tmp_path / "absent.gds")

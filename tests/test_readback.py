import random

import klayout.db as db
import pytest

from tia import params
from rhomatch.kit import layer_number, snap
from rhomatch.readback import (ReadbackError, centroid_spread, check_array, read_arrays,
                               read_units)

CELLS = ["tia_input_pair", "tia_load_mirror", "tia_bias"]
PITCH = 2000


def unit_size(cell, device):
    """(W, L, fingers) that the parameter file gives the units of a cell's arrays."""
    value = params.load()
    if cell == "tia_bias":
        side = "n" if device == "nmos" else "p"
        keys, table = (f"{side}_unit_w_um", f"{side}_unit_l_um", f"{side}_unit_ng"), value["bias"]
    else:
        keys = ("unit_w_um", "unit_l_um", "unit_ng")
        table = value["input" if cell == "tia_input_pair" else "load"]
    w, l, ng = (table[key] for key in keys)
    return (snap(w), snap(l), ng)


@pytest.fixture(params=CELLS)
def built(request, root):
    cell = request.param
    gds = root / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is not built; run make gds (make test builds it first)")
    return cell, read_arrays(gds, root / "cells" / f"{cell}.toml")


def test_units_have_the_parameter_file_size(built):
    cell, arrays = built
    for array in arrays:
        sizes = {unit.size for _, unit in array.units}
        assert sizes == {unit_size(cell, array.device)}, array.name


def test_units_are_unrotated_and_unmirrored(built):
    _, arrays = built
    for array in arrays:
        assert {unit.orientation for _, unit in array.units} == {(0, False)}, array.name


def test_group_centroids_coincide(built):
    _, arrays = built
    for array in arrays:
        assert centroid_spread(array) <= 1, (array.name, array.centroids)
        check_array(array)


def test_group_counts_and_dummies_at_both_ends(built):
    _, arrays = built
    for array in arrays:
        drawn = [group for group, _ in array.units]
        for group in set(array.pattern):
            assert drawn.count(group) == array.pattern.count(group), (array.name, group)
        assert drawn[0] == drawn[-1] == array.dummy, array.name


# small cases: fake units of an Activ box and two GatPoly stripes, in a row at PITCH
def write_row(path, count, tall=None, turned=None, pmos=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    activ, poly, psd = (layout.layer(*layer_number(name)) for name in ("Activ", "GatPoly", "pSD"))

    def unit(height):
        cell = layout.cell(f"mos{height}")
        if cell is None:
            cell = layout.create_cell(f"mos{height}")
            cell.shapes(activ).insert(db.Box(0, 0, 1000, height))
            for x in (200, 600):
                cell.shapes(poly).insert(db.Box(x, -180, x + 130, height + 180))
            if pmos:
                cell.shapes(psd).insert(db.Box(-180, -300, 1180, height + 300))
        return cell

    for place in range(count):
        trans = db.Trans(place * PITCH, 0)
        if place == turned:
            # turned half round its own centre, so that it stays on the row
            trans = db.Trans(db.Trans.R180, place * PITCH + 1000, 1000)
        top.insert(db.CellInstArray(unit(1200 if place == tall else 1000).cell_index(), trans))
    # a tap (Activ, no GatPoly) and a resistor (GatPoly, no Activ) on the row are not units
    tap = layout.create_cell("tap")
    tap.shapes(activ).insert(db.Box(0, 0, 300, 300))
    res = layout.create_cell("res")
    res.shapes(poly).insert(db.Box(0, -200, 500, 1200))
    for cell, x in ((tap, -PITCH), (res, count * PITCH)):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
    layout.write(str(path))
    return path


def write_intent(path, pattern, device="nmos"):
    letters = ", ".join(f'"{letter}"' for letter in pattern)
    path.write_text(f'cell = "t"\n[[array]]\nname = "row"\ndevice = "{device}"\n'
                    f'pattern = [{letters}]\ndummy = "D"\n')
    return path


def test_small_row_reads_back(tmp_path):
    units = read_units(write_row(tmp_path / "t.gds", 5, pmos=True))
    assert len(units) == 5 and {unit.device for unit in units} == {"pmos"}
    assert {unit.size for unit in units} == {(2.0, 0.13, 2)}
    [array] = read_arrays(tmp_path / "t.gds", write_intent(tmp_path / "t.toml", "DABAD", "pmos"))
    assert array.centroids == {"A": (2 * PITCH + 500, 500), "B": (2 * PITCH + 500, 500)}
    check_array(array)


@pytest.mark.parametrize("pattern", ["DAABD", "DBBAD"])
def test_unequal_centroids_are_reported(tmp_path, pattern):
    [array] = read_arrays(write_row(tmp_path / "t.gds", 5), write_intent(tmp_path / "t.toml", pattern))
    assert centroid_spread(array) == 1.5 * PITCH
    with pytest.raises(ReadbackError, match="centroids differ"):
        check_array(array)


@pytest.mark.parametrize("fault, message", [({"tall": 2}, "differ in"), ({"turned": 2}, "rotated")])
def test_odd_unit_is_reported(tmp_path, fault, message):
    [array] = read_arrays(write_row(tmp_path / "t.gds", 5, **fault),
                          write_intent(tmp_path / "t.toml", "DABAD"))
    with pytest.raises(ReadbackError, match=message):
        check_array(array)


def test_missing_and_garbled_gds(tmp_path):
    with pytest.raises(ReadbackError, match="missing"):
        read_units(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(1).randbytes(4000))
    with pytest.raises(ReadbackError, match="can't be read"):
        read_units(garbled)


@pytest.mark.parametrize("pattern, device", [("DABBAD", "nmos"), ("DABAD", "pmos")])
def test_array_without_its_row(tmp_path, pattern, device):
    with pytest.raises(ReadbackError, match="array row needs one"):
        read_arrays(write_row(tmp_path / "t.gds", 5), write_intent(tmp_path / "t.toml", pattern, device))


@pytest.mark.parametrize("text, message", [
    ('cell = "t"\n', "no \\[\\[array\\]\\]"),
    ('cell = "t"\n[[array]]\nname = "row"\ndevice = "nmos"\npattern = "DABAD"\n', "pattern"),
    ('cell = "t"\n[[array', "can't be read"),
])
def test_bad_intent(tmp_path, text, message):
    (tmp_path / "t.toml").write_text(text)
    with pytest.raises(ReadbackError, match=message):
        read_arrays(write_row(tmp_path / "t.gds", 5), tmp_path / "t.toml")

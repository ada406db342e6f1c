"""Parts placed with their boundaries touching are clean in the kit's DRC deck, and the half
spaces they keep come from the kit's rules."""

from types import SimpleNamespace

import klayout.db as db
import pytest

from rhomatch import kit, spacing
from rhomatch.kit import Kit, KitError, grid, rule

from kit_decks import drc, located, report_of, violations
from test_mos import run_case

RULES = sorted({name for name in spacing.OWN.values()}
               | {name for _, _, name in spacing.BETWEEN}
               | {name for pairs in spacing.WIDE.values() for pair in pairs for name in pair})


# the table

@pytest.mark.parametrize("layer, half, source", [
    ("Activ", 0.105, "Act_b"),
    ("GatPoly", 0.09, "Gat_b"),
    ("Cont", 0.1, "Cnt_b1"),
    ("Metal1", 0.09, "M1_b"),
    ("Metal3", 0.105, "Mn_b"),
    ("Via2", 0.145, "Vn_b1"),
    ("TopMetal1", 0.82, "TM1_b"),
    ("TopMetal2", 1.0, "TM2_b"),
    ("MIM", 0.3, "Mim_b"),
    ("SalBlock", 0.21, "Sal_b"),
    ("EXTBlock", 0.155, "EXTB_b"),
    ("NWell", 0.9, "NW_b1"),
    ("nBuLay", 1.6, "NBL_c"),
])
def test_a_layer_keeps_half_its_own_space(layer, half, source):
    assert spacing.OWN[layer] == source
    assert spacing.halves()[layer] == pytest.approx(half) == pytest.approx(rule(source) / 2)


def test_psd_keeps_what_an_nfet_gate_leaves_of_psd_j():
    halves = spacing.halves()
    assert halves["pSD"] == pytest.approx(rule("pSD_j") - halves["Activ"]) == pytest.approx(0.195)
    assert halves["pSD"] > rule("pSD_b") / 2


@pytest.mark.parametrize("layer, name", sorted(spacing.OWN.items()))
def test_two_halves_of_a_layer_keep_its_rule(layer, name):
    assert 2 * spacing.halves()[layer] >= rule(name) - 1e-9


@pytest.mark.parametrize("layer, other, name", spacing.BETWEEN)
def test_halves_of_two_layers_keep_the_rule_between_them(layer, other, name):
    halves = spacing.halves()
    assert halves[layer] + halves[other] >= rule(name) - 1e-9


def test_every_half_is_on_the_grid_and_no_larger_than_one_rule_needs():
    halves = spacing.halves()
    for layer, half in halves.items():
        assert round(half / grid(), 6).is_integer(), layer
        needs = [spacing.up(rule(spacing.OWN[layer]) / 2)]
        needs += [spacing.up(rule(name) - halves[other]) for carrier, other, name in spacing.BETWEEN
                  if carrier == layer]
        assert half == pytest.approx(max(needs)), layer


@pytest.mark.parametrize("layer", sorted(spacing.WIDE))
def test_a_wide_line_keeps_its_rule_from_a_narrow_one(layer):
    narrow = spacing.halves()[layer]
    for (width_name, space_name), (width, half) in zip(spacing.WIDE[layer], spacing.wide_halves()[layer]):
        assert width == rule(width_name)
        assert half == pytest.approx(spacing.up(rule(space_name) - narrow))
        assert half + narrow >= rule(space_name) - 1e-9


@pytest.mark.parametrize("name", RULES)
def test_a_rule_missing_from_the_kit_is_refused(monkeypatch, name):
    params = {key: value for key, value in kit.tech_params().items() if key != name}
    monkeypatch.setattr(kit, "tech_params", lambda: params)
    with pytest.raises(KitError, match=f"the kit has no rule {name}$"):
        spacing.halves()
        spacing.wide_halves()


@pytest.mark.parametrize("space, half", [(0.21, 0.105), (0.215, 0.11), (0.205, 0.105)])
def test_an_odd_rule_rounds_its_half_up_to_the_grid(monkeypatch, space, half):
    params = dict(kit.tech_params(), Act_b=space)
    monkeypatch.setattr(kit, "tech_params", lambda: params)
    assert spacing.halves()["Activ"] == pytest.approx(half)


# boundaries of drawn boxes, without the kit's PCells

FAKE = SimpleNamespace(db=db, layout=SimpleNamespace(dbu=0.001))


def box(left, bottom, right, top):
    return db.DBox(left, bottom, right, top)


def boundary(extents, lines=()):
    regions = {}
    for layer, shape in lines:
        regions.setdefault(layer, db.Region()).insert(shape.to_itype(0.001))
    return spacing.boundary(FAKE, extents, regions)


@pytest.mark.parametrize("left, right", [("Activ", "NWell"), ("NWell", "Activ")])
def test_each_side_takes_the_layer_that_needs_most_there(left, right):
    halves = spacing.halves()
    found = boundary({left: box(0, 0, 1, 1), right: box(2, 0, 3, 1)})
    assert found.left == pytest.approx(-halves[left])
    assert found.right == pytest.approx(3 + halves[right])
    assert found.bottom == pytest.approx(-max(halves[left], halves[right]))


def test_a_layer_without_a_space_rule_stays_inside_with_nothing_around_it():
    assert boundary({"PolyRes": box(0, 0, 1, 1), "Metal1.pin": box(0, 0, 2, 1)}) == box(0, 0, 2, 1)


@pytest.mark.parametrize("layer, width, half", [
    ("Metal2", 0.39, 0.105), ("Metal2", 0.395, 0.135),
    ("Metal1", 0.3, 0.09), ("Metal1", 0.305, 0.13),
    ("Metal5", 10.0, 0.135), ("Metal5", 10.005, 0.495),
])
def test_a_line_just_past_a_width_rule_keeps_the_wide_space(layer, width, half):
    line = box(0, 0, 20, width)
    assert boundary({layer: line}, [(layer, line)]).left == pytest.approx(-half)


def test_a_wide_line_widens_the_boundary_only_where_it_lies():
    narrow, wide = box(0, 0, 0.2, 5), box(3, 0, 4, 5)
    found = boundary({"Metal2": narrow + wide}, [("Metal2", narrow), ("Metal2", wide)])
    assert found.left == pytest.approx(-spacing.halves()["Metal2"])
    assert found.right == pytest.approx(4 + spacing.wide_halves()["Metal2"][0][1])


def test_a_layer_that_is_not_the_kits_is_refused():
    layout = db.Layout()
    index = layout.layer(999, 9)
    with pytest.raises(KitError, match="layer 999/9 is not one of the kit's"):
        Kit.layer_name(SimpleNamespace(layout=layout), index)


# parts placed with their boundaries touching, in the kit's deck

def words(line):
    return dict(item.split("=", 1) for item in line.split() if "=" in item)


def numbers(text):
    return db.DBox(*[float(value) for value in text.split(",")])


@pytest.fixture(scope="module")
def placements(tmp_path_factory):
    folder = tmp_path_factory.mktemp("boundaries")
    gds = folder / "boundaries.gds"
    result = run_case("boundaries.py", gds)
    assert result.returncode == 0 and gds.is_file(), result.stdout + result.stderr
    lines = [line.split() for line in result.stdout.splitlines() if line.strip()]
    # flat: in deep mode KLayout 0.30.8 crashed on leaving the maximal deck in two of eight runs
    # on this GDS (signal 11 in the DeepShapeStore destructor), which leaves no merged report
    counts = drc(gds, folder / "drc", mode="flat")
    return lines, counts, located(report_of(folder / "drc"))


def rows(lines, kind):
    return [line for line in lines if line[0] == kind]


def window(line):
    return numbers(words(" ".join(line))["window"])


def inside(marker, box):
    left, bottom, right, top = marker.box
    return box.contains(db.DPoint(left, bottom)) and box.contains(db.DPoint(right, top))


def test_parts_of_every_kind_touching_in_both_orders_both_ways_are_clean(placements):
    lines, _, markers = placements
    slots = rows(lines, "slot")
    kinds = {line[1] for line in slots}
    assert len(kinds) == 7 and len(slots) == 2 * len(kinds) ** 2
    assert {(line[1], line[2], line[3]) for line in slots} == {
        (a, b, way) for a in kinds for b in kinds for way in "xy"}
    overlaps = [window(line) for line in rows(lines, "overlap")]
    stray = [marker for marker in markers
             if marker.cell != "boundaries" or not any(inside(marker, box) for box in overlaps)]
    assert stray == []


def test_boundaries_overlapping_by_two_grid_steps_break_the_rule_that_binds(placements):
    lines, counts, markers = placements
    overlaps = rows(lines, "overlap")
    assert len(overlaps) == 3
    for line in overlaps:
        rule_name, box = line[4], window(line)
        assert [marker.rule for marker in markers if inside(marker, box)] == [rule_name], line
    assert set(violations(counts)) == {line[4] for line in overlaps}


def test_every_boundary_holds_its_bbox(placements):
    lines, _, _ = placements
    shown = rows(lines, "part") + rows(lines, "cell")
    assert len(shown) == 19
    for line in shown:
        said = words(" ".join(line))
        assert numbers(said["bbox"]).inside(numbers(said["boundary"])), line


def test_a_part_boundary_grows_as_the_part_draws(placements):
    lines, _, _ = placements
    said = {line[1]: words(" ".join(line)) for line in rows(lines, "part")}
    for before, after in (("nmos_row_placed", "nmos_row_wired"), ("rppd_routed", "rppd_tied"),
                          ("cap_row_routed", "cap_row_tied")):
        small, large = numbers(said[before]["boundary"]), numbers(said[after]["boundary"])
        assert small.inside(large) and large != small


def test_a_cell_boundary_covers_its_parts_and_its_own_shapes(placements):
    lines, _, _ = placements
    cells = {line[1]: words(" ".join(line)) for line in rows(lines, "cell")}
    parts = {line[1]: words(" ".join(line)) for line in rows(lines, "part")}
    ring = numbers(cells["nmos_ring"]["boundary"])
    for name in ("nmos_row_wired", "ptap1_ring"):
        assert numbers(parts[name]["boundary"]).inside(ring)
    # the block holds the ring cell left of x = 0, the rppd cell right of it, and a TopMetal1
    # pad from y = -12 um to -10 um
    block, rppd = numbers(cells["block"]["boundary"]), numbers(cells["rppd"]["boundary"])
    assert block.left == pytest.approx(-ring.width())
    assert block.right == pytest.approx(rppd.width())
    assert block.bottom == pytest.approx(-12.0 - spacing.halves()["TopMetal1"])

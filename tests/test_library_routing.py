"""The rows route what they placed, into the cell they are given: the review's cases, the
example block and the refusals that name what would pass."""

import os
import re
import subprocess
import tomllib
from fractions import Fraction

import klayout.db as db
import pytest

from rhomatch import capacitor, guard, mos, route
from rhomatch.kit import layer_number, layer_table, least_area, rule

from conftest import ROOT
from layout_nets import LayoutNets
from test_mos import run_case


def run(script, tmp_path, **values):
    out = tmp_path / "case.gds"
    result = run_case(script, out, **values)
    assert result.returncode == 0 and out.is_file(), result.stdout + result.stderr
    return result.stdout, out


def words(text):
    return dict(item.split("=", 1) for item in text.split() if "=" in item)


def numbers(text):
    return [float(value) for value in text.split(",")]


def same_box(printed):
    """The box a row and its ring keep of what they drew is the box of the cell they drew into."""
    assert numbers(printed["bbox"]) == pytest.approx(numbers(printed["cell_bbox"]), abs=1e-6)


def centre(box):
    return ((box.left + box.right) / 2, (box.bottom + box.top) / 2)


# case 1: the ring of a pair wired with the default reach

def ring_nets(gds):
    nets = LayoutNets(gds)
    bars = nets.of("ptap1")
    ring = {nets.net("Metal1", *centre(bar.parts["Metal1"][0])) for bar in bars}
    units = sorted(nets.of("nmos"), key=lambda unit: unit.box.left)
    source = nets.net("Metal1", *centre(sorted(units[0].parts["Metal1"], key=lambda b: b.left)[0]))
    return nets, bars, ring, source


def test_ring_is_on_the_rail_with_the_default_reach(tmp_path):
    out, gds = run("ring_tie.py", tmp_path)
    nets, bars, ring, source = ring_nets(gds)
    assert len(bars) == 4 and len(ring) == 1
    assert ring == {source}, "the ring is on a net of its own, apart from the dummies' vss"

    # both tie vias sit on the rail's own Metal2 track, which runs across the row
    printed = words(out)
    rail_y = float(printed["rail_y"])
    metal2 = nets.region("Metal2").merged()
    vias = nets.region("Via1")
    for x in numbers(printed["bars"]):
        tie = [via for via in vias.each() if abs(via.bbox().center().x * 0.001 - x) < 0.2]
        assert len(tie) == 1, f"no single tie via at x = {x}"
        track = [polygon for polygon in metal2.each() if polygon.inside(tie[0].bbox().center())]
        assert track and track[0].bbox().width() * 0.001 > 10.0, "the tie via's Metal2 is an island"
        assert track[0].bbox().bottom * 0.001 < rail_y < track[0].bbox().top * 0.001
    assert min(polygon.area() for polygon in metal2.each()) * 1e-6 >= rule("Mn_d")
    same_box(printed)


def test_ring_drawn_without_ties_reads_as_floating(tmp_path):
    _, gds = run("ring_tie.py", tmp_path, tie=0)
    _, bars, ring, source = ring_nets(gds)
    assert len(bars) == 4 and len(ring) == 1
    assert ring != {source}


# case 2: every middle metal of a stack meets its least area

def test_every_middle_metal_of_a_stack_meets_its_least_area(tmp_path):
    out, gds = run("via_stacks.py", tmp_path)
    nets = LayoutNets(gds)
    stacks = [line.split() for line in out.splitlines() if line.strip()]
    assert len(stacks) == 4 * 28
    checked = 0
    for bottom, top, _, _, x, y in stacks:
        x, y = float(x), float(y)
        for layer in route.METALS[route.METALS.index(bottom) + 1:route.METALS.index(top)]:
            least = least_area(layer)
            window = nets.region(layer).merged().each()
            near = [p for p in window if abs(p.bbox().center().x * 0.001 - x) < 2.9
                    and abs(p.bbox().center().y * 0.001 - y) < 2.9]
            assert len(near) == 1, f"{bottom} to {top} at ({x}, {y}): {len(near)} {layer} shapes"
            assert near[0].area() * 1e-6 >= least - 1e-9, (
                f"{bottom} to {top} at ({x}, {y}): {layer} of {near[0].area() * 1e-6:.4f} um2")
            checked += least > 0
    assert checked > 100


@pytest.mark.parametrize("layer, rule_name", [("Metal1", "M1_d"), ("Metal2", "Mn_d"),
                                              ("Metal5", "Mn_d")])
def test_least_areas_come_from_the_kit(layer, rule_name):
    assert least_area(layer) == rule(rule_name) > 0


def test_a_stack_the_wrong_way_names_the_order_that_passes():
    with pytest.raises(route.RouteError, match="ask for Metal1 to Metal3"):
        route.via(None, "Metal3", "Metal1", 0.0, 0.0)


# case 3: a 1:3 row whose chains interleave

def head_nets(gds):
    nets = LayoutNets(gds)
    units = sorted(nets.of("rppd"), key=lambda unit: unit.box.left)
    heads = [[nets.net("Metal1", *centre(box)) for box in unit.parts["Metal1"]] for unit in units]
    return nets, units, heads


def chains(sequence, heads):
    """Each group's units joined through shared head nets, and the nets each group reaches."""
    reached = {}
    for group, pair in zip(sequence, heads):
        reached.setdefault(group, set()).update(pair)
    return reached


def shorted(sequence, heads):
    reached = chains(sequence, heads)
    groups = sorted(set(sequence) - {"D"})
    return any(reached[a] & reached[b] for a in groups for b in groups if a < b)


def test_library_keeps_the_chains_of_a_1_to_3_row_apart(tmp_path):
    out, gds = run("series_links.py", tmp_path)
    printed = words(out)
    assert printed["chain_A"] == "2,7" and printed["chain_B"] == "1,3,4,5,6,8"
    nets, units, heads = head_nets(gds)
    sequence = list("DBABBBBABD")
    assert len(units) == 10
    assert not shorted(sequence, heads)
    reached = chains(sequence, heads)
    # a chain of n units in series reaches n + 1 nets, every unit's heads on two of them
    assert len(reached["A"]) == 3 and len(reached["B"]) == 7
    assert all(len(set(pair)) == 2 for group, pair in zip(sequence, heads) if group != "D")
    # the dummies are shorted, and tied together
    assert len(reached["D"]) == 1
    same_box(printed)


def test_straight_links_short_the_chains(tmp_path):
    _, gds = run("series_links.py", tmp_path, naive=1)
    _, _, heads = head_nets(gds)
    assert shorted(list("DBABBBBABD"), heads)


@pytest.mark.parametrize("spans, layers", [
    ([(1, 3), (2, 7), (4, 5), (6, 8)], ["Metal2", "Metal3", "Metal2", "Metal2"]),
    ([(2, 7), (1, 3), (4, 5), (6, 8)], ["Metal3", "Metal2", "Metal2", "Metal2"]),
    ([(0, 9), (1, 8), (2, 3)], ["Metal2", "Metal2", "Metal2"]),
])
def test_crossing_links_take_the_next_layer(spans, layers):
    placed = route.layered_depths(spans, ["Metal2", "Metal3"])
    assert [layer for layer, _ in placed] == layers


def test_nested_links_go_one_track_out():
    assert route.layered_depths([(0, 9), (1, 8), (2, 3)], ["Metal2"]) == [
        ("Metal2", 2), ("Metal2", 1), ("Metal2", 0)]


def test_links_that_cross_on_every_layer_are_refused():
    with pytest.raises(route.RouteError, match="crosses a span on each of Metal2"):
        route.layered_depths([(1, 3), (2, 7)], ["Metal2"])


# the example block, run as a user would run it

def union(sequence_of_pairs):
    groups = []
    for members, nets in sequence_of_pairs:
        joined = [g for g in groups if g[1] & nets]
        for g in joined:
            groups.remove(g)
            members = members | g[0]
            nets = nets | g[1]
        groups.append((members, nets))
    return groups


def centroid(boxes):
    return (sum(Fraction(round((b.left + b.right) * 1000), 2) for b in boxes) / len(boxes),
            sum(Fraction(round((b.bottom + b.top) * 1000), 2) for b in boxes) / len(boxes))


@pytest.fixture(scope="module")
def example(tmp_path_factory):
    out = tmp_path_factory.mktemp("example") / "block.gds"
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    env = dict(os.environ, KLAYOUT_PATH=kit, KLAYOUT_PYTHONPATH=str(ROOT))
    command = ["klayout", "-zz", "-r", str(ROOT / "examples" / "matched_block.py"), "-rd", f"out={out}"]
    result = subprocess.run(command, capture_output=True, text=True, env=env,
                            cwd=out.parent)
    assert result.returncode == 0 and out.is_file(), result.stdout + result.stderr
    return LayoutNets(out), out


PARTS = ("ratio_res", "pair", "mirror", "ratio_cap")


def test_example_imports_the_library_alone():
    text = (ROOT / "examples" / "matched_block.py").read_text()
    imports = set(re.findall(r"^(?:from|import) (\w+)", text, re.M))
    assert imports == {"rhomatch"}
    assert "sys.path" not in text


def test_example_places_every_unit_in_sub_cells(example):
    nets, _ = example
    counts = {name: len(nets.of(name)) for name in ("rppd", "cmim", "nmos", "pmos", "ptap1", "ntap1")}
    assert counts == {"rppd": 10, "cmim": 8, "nmos": 6, "pmos": 7, "ptap1": 6, "ntap1": 4}
    assert sorted(i.name for i in nets.instances if i.name in PARTS) == sorted(PARTS)


def test_example_resistor_groups_share_a_centroid(example):
    nets, _ = example
    units = sorted(nets.of("rppd"), key=lambda unit: unit.box.left)
    heads = [{nets.net("Metal1", *centre(box)) for box in unit.parts["Metal1"]} for unit in units]
    active = [(frozenset([k]), heads[k]) for k in range(1, len(units) - 1)]
    groups = union(active)
    assert sorted(len(members) for members, _ in groups) == [2, 6]
    centres = {centroid([units[k].box for k in members]) for members, _ in groups}
    assert len(centres) == 1
    # dummies tied to the tap under the row, which carries the vss pin
    assert len(heads[0] | heads[-1]) == 1
    assert not any((heads[0] & nets_of) for _, nets_of in groups)


def test_example_pair_shares_a_centroid_in_a_closed_tied_ring(example):
    nets, _ = example
    units = sorted(nets.of("nmos"), key=lambda unit: unit.box.left)
    gates = [nets.net("GatPoly", *centre(unit.parts["GatPoly"][0])) for unit in units]
    groups = {}
    for unit, gate in zip(units[1:-1], gates[1:-1]):
        groups.setdefault(gate, []).append(unit.box)
    assert sorted(len(boxes) for boxes in groups.values()) == [2, 2]
    assert len({centroid(boxes) for boxes in groups.values()}) == 1

    activ = nets.region("Activ").merged()
    rings = [polygon for polygon in activ.each() if polygon.holes() > 0
             and polygon.to_dtype(0.001).bbox().contains(units[0].box.center())]
    assert len(rings) == 1 and rings[0].holes() == 1, "the pair's ring is not one closed loop"
    inner = db.DPolygon(list(rings[0].to_dtype(0.001).each_point_hole(0))).bbox()
    for unit in units:
        assert inner.contains(unit.box.p1) and inner.contains(unit.box.p2)
    outer = rings[0].to_dtype(0.001).bbox()
    bar = [i for i in nets.of("ptap1") if outer.contains(i.box.center())][0]
    ring_net = nets.net("Metal1", *centre(bar.parts["Metal1"][0]))
    source = nets.net("Metal1", *centre(sorted(units[0].parts["Metal1"], key=lambda b: b.left)[0]))
    assert ring_net == source == gates[0] == gates[-1]


def test_example_mirror_shares_a_centroid_in_a_closed_ring_on_vdd(example):
    nets, _ = example
    units = sorted(nets.of("pmos"), key=lambda unit: unit.box.left)
    drains = [nets.net("Metal1", *centre(sorted(unit.parts["Metal1"], key=lambda b: b.left)[1]))
              for unit in units]
    gates = [nets.net("GatPoly", *centre(unit.parts["GatPoly"][0])) for unit in units]
    groups = {}
    for unit, drain in zip(units[1:-1], drains[1:-1]):
        groups.setdefault(drain, []).append(unit.parts["Activ"][0])
    assert sorted(len(boxes) for boxes in groups.values()) == [1, 4]
    assert len({centroid(boxes) for boxes in groups.values()}) == 1
    # one gate net, which is the diode's drain
    assert len(set(gates[1:-1])) == 1
    diode = [drain for drain, boxes in groups.items() if len(boxes) == 1][0]
    assert gates[1] == diode

    activ = nets.region("Activ").merged()
    rings = [polygon.to_dtype(0.001) for polygon in activ.each() if polygon.holes() > 0]
    around = [ring for ring in rings if ring.bbox().contains(units[0].box.center())]
    assert len(around) == 1 and around[0].holes() == 1
    bar = [i for i in nets.of("ntap1") if around[0].bbox().contains(i.box.center())][0]
    ring_net = nets.net("Metal1", *centre(bar.parts["Metal1"][0]))
    source = nets.net("Metal1", *centre(sorted(units[0].parts["Metal1"], key=lambda b: b.left)[0]))
    assert ring_net == source == gates[0] == gates[-1]
    labels = {text.string: nets.net("Metal1", text.position().x * 0.001, text.position().y * 0.001)
              for text in db.Texts(nets.top.begin_shapes_rec(nets.layout.find_layer(*layer_number("Metal1.text"))))
              .each()}
    assert labels["vdd"] == ring_net


def gaps(boxes):
    boxes = sorted(boxes, key=lambda box: box.left)
    return {round(b.left - a.right, 3) for a, b in zip(boxes, boxes[1:])}


def test_example_rows_and_rings_sit_at_the_least_values_the_library_names(example):
    nets, _ = example
    activ = [polygon.to_dtype(0.001) for polygon in nets.region("Activ").merged().each()]
    for device, kind in (("nmos", "ptap1"), ("pmos", "ntap1")):
        units = [unit.parts["Activ"][0] for unit in nets.of(device)]
        assert gaps(units) == {mos.least_gap(device)}
        ring = [polygon for polygon in activ if polygon.holes() == 1
                and polygon.bbox().contains(units[0].center())][0]
        inner = db.DPolygon(list(ring.each_point_hole(0))).bbox()
        left = min(unit.left for unit in units)
        assert round(left - inner.left, 3) == guard.least_clearance(kind, device)


def test_example_capacitor_groups_share_a_centroid_with_dummies_tied(example):
    nets, _ = example
    units = sorted(nets.of("cmim"), key=lambda unit: unit.box.left)
    tops = [nets.net("TopMetal1", *centre(unit.parts["TopMetal1"][0])) for unit in units]
    bottoms = [nets.net("Metal5", unit.parts["Metal5"][0].left + 0.3, centre(unit.box)[1])
               for unit in units]
    groups = {}
    for unit, top, bottom in zip(units[1:-1], tops[1:-1], bottoms[1:-1]):
        groups.setdefault((top, bottom), []).append(unit.box)
    assert sorted(len(boxes) for boxes in groups.values()) == [2, 4]
    assert all(top != bottom for top, bottom in groups)
    assert len({top for top, _ in groups}) == 2 and len({bottom for _, bottom in groups}) == 2
    assert len({centroid(boxes) for boxes in groups.values()}) == 1
    # both plates of both dummies on the rail
    assert len({tops[0], tops[-1], bottoms[0], bottoms[-1]}) == 1
    assert tops[0] not in {net for key in groups for net in key}


def test_example_top_cell_holds_only_its_parts_their_ports_and_its_outline(example):
    _, out = example
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    assert sorted(layout.cell(i.cell_index).name for i in top.each_inst()) == sorted(PARTS)
    ports = tomllib.loads((ROOT / "signoff" / "example.toml").read_text())["cell"][0]["ports"].split()
    labels, pins, metal, outlines = [], db.Region(), db.Region(), []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = [key for key, value in layer_table().items() if value == (info.layer, info.datatype)][0]
        shapes = top.shapes(index)
        if name.endswith(".text"):
            labels += [shape.text_string for shape in shapes.each()]
        elif name.endswith(".pin"):
            pins.insert(shapes)
        elif name == "prBoundary.drawing":
            outlines += [shape.box for shape in shapes.each()]
        else:
            metal.insert(shapes)
    # each port once on its sub-cell's pin, vss once in each part that taps the substrate
    assert sorted(set(labels)) == sorted(ports)
    assert sorted(labels) == sorted(ports + ["vss", "vss"])
    assert (metal.merged() ^ pins.merged()).is_empty()
    # one prBoundary, with room around everything the parts draw
    outline = layout.find_layer(*layer_number("prBoundary"))
    drawn = db.Box()
    for index in layout.layer_indexes():
        if index != outline:
            drawn += top.bbox_per_layer(index)
    assert len(outlines) == 1
    assert outlines[0].contains(drawn.p1) and outlines[0].contains(drawn.p2) and outlines[0] != drawn


def test_example_schematic_is_the_one_its_script_types_out(tmp_path):
    out = tmp_path / "matched_block.spice"
    subprocess.run(["python3", str(ROOT / "examples" / "matched_block_netlist.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "examples" / "matched_block.spice").read_text()
    assert out.read_text().startswith("* matched_block: typed out by examples/matched_block_netlist.py")


# refusals name the value that passes

def refusals(tmp_path, what, *values):
    """What the case says for each value, drawn one after another in one KLayout run."""
    out, _ = run("refusals.py", tmp_path, what=what, value=",".join(f"{value:g}" for value in values))
    said = [line for line in out.splitlines() if line.startswith(("refused:", "drawn"))]
    assert len(said) == len(values), out
    return said


def refused(tmp_path, what, value=0.0):
    return refusals(tmp_path, what, value)[0]


@pytest.mark.parametrize("what, tight, named, least", [
    ("mos_gap", 0.5, "the least gap is 0.61 um", 0.61),
    # the value named before, which left neighbouring pSD 0.25 um apart
    ("pmos_gap", 0.61, "the least gap is 0.67 um", 0.67),
    ("ring_ptap1_nmos", 0.1, "the least clearance is 0.21 um", 0.21),
    ("ring_ntap1_pmos", 0.15, "the least clearance is 0.24 um", 0.24),
    ("ring_ntap1_nmos", 0.21, "the least clearance is 0.55 um", 0.55),
    ("ring_ptap1_pmos", 0.21, "the least clearance is 0.55 um", 0.55),
    # placed at once at a gap that only route() used to refuse
    ("cap_unrouted", 1.41, "the least gap is 1.99 um, a pitch of 3.99 um for 2 um units", 1.99),
    ("cap_gap", 1.41, "the least gap is 1.68 um, a pitch of 6.68 um for 5 um units", 1.68),
    ("cap_step", 0.7, "the least step for 0.5 um tracks is 0.71 um", 0.71),
    ("res_step", 0.7, "the least step for 0.5 um links is 0.71 um", 0.71),
    # the tracks' width is snapped to the grid, so 1.495 um carries three of 0.2 um
    ("tracks", 1.49, "a unit of 1.495 um in 1 finger carries them", 1.495),
])
def test_refusal_names_the_least_that_passes(tmp_path, what, tight, named, least):
    message, at_least, under = refusals(tmp_path, what, tight, least, round(least - 0.005, 3))
    assert message.startswith("refused:") and named in message, message
    assert at_least == "drawn"
    assert under.startswith("refused:") and named in under, under


PLACES = ["res_left", "res_tie", "cap_bottom", "mos_left", "mos_centre", "loop_left", "strip_bottom", "place"]


@pytest.mark.parametrize("what", PLACES)
def test_a_place_off_the_grid_is_refused_and_the_grid_value_taken(tmp_path, what):
    under, on, over = refusals(tmp_path, what, 20.999, 21.0, 21.001)
    assert on == "drawn"
    assert under.startswith("refused:") and "20.999 um is off the 0.005 um grid; the nearest values on it " \
        "are 20.995 um and 21 um" in under, under
    assert over.startswith("refused:") and "21.001 um is off the 0.005 um grid; the nearest values on it " \
        "are 21 um and 21.005 um" in over, over


def test_a_place_off_the_grid_by_rounding_alone_is_on_it():
    from rhomatch.kit import check_grid
    from rhomatch.resistor import check_units
    check_grid(ValueError, left=0.1 + 0.2, bottom=3 * 0.005 * 7)
    check_units(2.0, 8.0, 1.0, left=0.1 + 0.2, bottom=20.000000000001)


def test_capacitor_row_box_is_its_cell_box(tmp_path):
    out, _ = run("refusals.py", tmp_path, what="cap_gap", value=1.68)
    same_box(words(out))


def test_capacitor_dummies_tied_before_the_stacks_are_refused(tmp_path):
    assert refused(tmp_path, "tie_first").startswith("refused: the row's stacks are drawn by route()")


def test_missing_terminal_is_the_library_error(tmp_path):
    message = refused(tmp_path, "terminal")
    assert message.startswith("refused: group A has no net for terminal s")


def test_gap_refusals_without_the_kit_name_their_least():
    with pytest.raises(mos.MosError, match=r"least gap is 0.61 um"):
        mos.MosRow(None, "nmos", list("DABBAD"), 4.0, 0.5, 2, 0.5)
    with pytest.raises(capacitor.CapacitorError, match=r"least gap is 1.41 um, a pitch of 6.41 um"):
        capacitor.CapacitorRow(None, list("DABBAD"), 5.0, 1.0)


@pytest.mark.parametrize("side, plate, least", [(1.8, 1.26, 1.41), (5.0, 5.04, 1.68), (10.0, 10.08, 1.72)])
def test_least_capacitor_gap_takes_the_wider_plate(side, plate, least):
    assert capacitor.least_gap(side, plate) == pytest.approx(least)
    assert capacitor.least_gap() == pytest.approx(2 * rule("Mim_c") + rule("Mn_b"))


@pytest.mark.parametrize("width, fingers, named", [
    (0.29, 2, "the least width in 2 fingers is 0.3 um"),
    (5.005, 2, "the nearest widths that it contacts in 2 fingers are 5 um and 5.01 um"),
    (0.14, 1, "the least width in 1 finger is 0.15 um"),
])
def test_unit_refusal_names_a_width_that_passes(width, fingers, named):
    with pytest.raises(mos.MosError, match=re.escape(named)):
        mos.check_unit("nmos", width, 0.13, fingers)


# a ratio with one common plate

def plate_nets(gds):
    """Each group unit's (top, bottom) plate nets, the dummies left out."""
    nets = LayoutNets(gds)
    units = sorted(nets.of("cmim"), key=lambda unit: unit.box.left)[1:-1]
    return [(nets.net("TopMetal1", *centre(unit.parts["TopMetal1"][0])),
             nets.net("Metal5", unit.parts["Metal5"][0].left + 0.3, centre(unit.box)[1])) for unit in units]


def counts(nets):
    return sorted(nets.count(net) for net in set(nets))


@pytest.mark.parametrize("common", ["bottom", "top"])
def test_ratio_with_a_common_plate_reads_back_on_one_net_of_that_plate(tmp_path, common):
    out, gds = run("common_plate.py", tmp_path, common=common)
    plates = plate_nets(gds)
    shared, own = (1, 0) if common == "bottom" else (0, 1)
    assert len({pair[shared] for pair in plates}) == 1
    assert counts([pair[own] for pair in plates]) == [2, 6]
    assert not {top for top, _ in plates} & {bottom for _, bottom in plates}
    other = "top" if common == "bottom" else "bottom"
    said = words(out)
    assert said[f"A_{common}"] == said[f"B_{common}"] and said[f"A_{other}"] != said[f"B_{other}"]


def test_ratio_without_a_common_plate_reads_back_on_two_bottom_nets(tmp_path):
    _, gds = run("common_plate.py", tmp_path, common="none")
    plates = plate_nets(gds)
    groups = {}
    for top, bottom in plates:
        groups.setdefault(top, set()).add(bottom)
    assert sorted(len(members) for members in groups.values()) == [1, 1]
    assert len({bottom for _, bottom in plates}) == 2
    assert counts([top for top, _ in plates]) == [2, 6]


def test_a_plate_that_the_row_has_not_is_refused(tmp_path):
    out, _ = run("common_plate.py", tmp_path, common="middle")
    assert "refused: no plate 'middle' to join; the plates are top, bottom" in out


# wells of MOS rows and rings

def layer_region(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*layer_number(name)))).merged()


def test_pmos_row_at_its_least_gap_sits_in_one_nwell(tmp_path):
    _, gds = run("refusals.py", tmp_path, what="pmos_gap", value=0.67)
    well = layer_region(gds, "NWell")
    active = layer_region(gds, "Activ")
    assert well.count() == 1
    assert (active - well).is_empty()


def test_ntap1_ring_around_nmos_keeps_its_nwell_off_the_row(tmp_path):
    _, gds = run("refusals.py", tmp_path, what="ring_ntap1_nmos", value=0.55)
    well = layer_region(gds, "NWell")
    nmos = layer_region(gds, "Activ").merged()
    inside = [polygon for polygon in nmos.each() if polygon.holes() == 0]
    assert len(inside) == 6
    assert (db.Region(inside) & well).is_empty()
    assert well.count() == 1 and next(well.each()).holes() == 1


def test_pins_of_a_sub_cell_are_drawn_again_where_it_is_placed(tmp_path):
    out, _ = run("refusals.py", tmp_path, what="lift", value=0)
    said = words(out)
    assert said["lifted"] == "a"
    assert numbers(said["top_bbox"]) == pytest.approx([10.0, 5.0, 10.5, 5.5])
    assert out.splitlines()[-1] == "drawn"


def test_a_label_without_a_pin_shape_is_refused_when_lifted(tmp_path):
    message = refused(tmp_path, "lift", 1)
    assert message == "refused: the label b on Metal2 of part has no pin shape under it"


# the refusals of the third block's review each name a value, and those values draw clean

def named_values(tmp_path):
    from rhomatch.patterns import PatternError, common_centroid_row
    said = {}
    said["tracks"] = refused(tmp_path, "tracks", 0.15)
    with pytest.raises(mos.MosError) as gap:
        mos.MosRow(None, "nmos", list("DABBAD"), 4.0, 0.5, 2, 0.582)
    said["gap"] = str(gap.value)
    for name, counts in (("split", {"A": 3, "B": 5}), ("row", {"A": 3, "B": 5, "C": 7})):
        with pytest.raises(PatternError) as split:
            common_centroid_row(counts)
        said[name] = str(split.value)
    return said


def test_each_refusal_names_a_value_in_a_whole_sentence(tmp_path):
    said = named_values(tmp_path)
    assert "a unit of 1.495 um in 1 finger carries them" in said["tracks"]
    assert "do not fit over a 0.15 um unit in 1 finger" in said["tracks"]
    assert said["gap"].endswith("the least gap is 0.61 um")
    assert said["split"].endswith("the doubled split A 6, B 10 has no odd group, and this generator arranges it")
    assert re.search(r"but the row (D( [ABC])+ D) has one centroid, and a row given as that sequence is taken$",
                     said["row"]), said["row"]


def test_the_values_named_draw_clean(tmp_path):
    from kit_decks import drc, violations
    said = named_values(tmp_path)
    width = re.search(r"a unit of ([0-9.]+) um", said["tracks"]).group(1)
    gap = re.search(r"the least gap is ([0-9.]+) um", said["gap"]).group(1)
    split = ",".join(name + count for name, count in
                     re.findall(r"([A-Z]) (\d+)", said["split"].split("the doubled split")[1]))
    row = re.search(r"the row (D( [ABC])+ D)", said["row"]).group(1).replace(" ", "")
    out = tmp_path / "named.gds"
    result = run_case("named_values.py", out, width=width, gap=gap, split=split, row=row)
    assert result.returncode == 0 and out.is_file(), result.stdout + result.stderr
    assert violations(drc(out, tmp_path / "drc")) == {}

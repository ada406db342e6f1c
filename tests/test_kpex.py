import pytest

from rhomatch import kpex, spice
from rhomatch.resistor import rppd_ohms

from conftest import ROOT

CASE = ROOT / "tests" / "cases" / "kpex_pair.spice"
SCHEMATIC = ROOT / "tests" / "cases" / "kpex_pair_schematic.spice"


@pytest.fixture
def raw():
    return CASE.read_text()


@pytest.fixture
def schematic():
    return SCHEMATIC.read_text()


def element(text, name):
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) <= 1
    return lines[0] if lines else None


def test_substrate_joins_the_taps(raw, schematic):
    text = kpex.reconcile(raw, "pair", schematic)
    assert ".subckt pair a b out vss\n" in text
    assert "sub!" not in text and "ptap1" not in text
    assert element(text, "X$3").split()[1:5] == ["out.P0.nSD", "a.P0.GatPoly", "vss.P2.nSD", "vss.P0.pSD"]
    assert element(text, "Cext_1") == "Cext_1 a vss.P0.pSD 0.5f"
    assert element(text, "Rext_2") == "Rext_2 vss vss.P0.pSD 12.5"
    # the tap's own capacitance to the substrate is now inside one node
    assert element(text, "Cext_3") is None


def test_inner_net_takes_the_schematic_name(raw, schematic):
    text = kpex.reconcile(raw, "pair", schematic)
    assert "$7" not in text
    assert element(text, "X$4").split()[1:3] == ["a.P1.GatPoly", "mid"]
    assert element(text, "X$5").split()[1:3] == ["mid.P1.GatPoly", "b.P0.GatPoly"]
    assert element(text, "Rext_6") == "Rext_6 mid mid.P1.GatPoly 2.58"


def test_inner_net_of_a_subcircuit_is_named_as_signoff_names_it(raw):
    hierarchy = "\n".join([
        ".subckt chain a b vss", "XR1 a mid vss rppd w=1e-6 l=2e-6 m=1 b=0",
        "XR2 mid b vss rppd w=1e-6 l=2e-6 m=1 b=0", ".ends",
        ".subckt pair a b out vss", "XM1 out a vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1",
        "xchain a b vss chain", ".ends", ""])
    text = kpex.reconcile(raw, "pair", hierarchy)
    assert element(text, "X$4").split()[2] == "xchain_mid"


def test_fingers_of_one_schematic_device_match_single_layout_devices(raw, schematic):
    two = raw.replace("X$3 out.P0.nSD a.P0.GatPoly vss.P2.nSD sub! sg13_lv_nmos w=1e-06 l=1.3e-07",
                      "X$3 out.P0.nSD a.P0.GatPoly vss.P2.nSD sub! sg13_lv_nmos w=1e-06 l=1.3e-07\n"
                      "X$6 vss.P2.nSD a.P0.GatPoly out.P0.nSD sub! sg13_lv_nmos w=1e-06 l=1.3e-07")
    fingers = schematic.replace("w=1e-6 l=0.13e-6 ng=1", "w=2e-6 l=0.13e-6 ng=2")
    assert "X$6 vss.P2.nSD" in kpex.reconcile(two, "pair", fingers)
    with pytest.raises(kpex.KpexError, match="don't match"):
        kpex.reconcile(two, "pair", schematic)


def test_shorted_dummies_are_left_out_on_both_sides(raw, schematic):
    # a dummy MIM unit whose plates are tied together but not to vss, against one on vss
    floating = raw.replace("Rext_1 vss", "X$6 \\$9 \\$9.P0.Metal5 cap_cmim w=1.8e-06 l=1.8e-06 m=1\nRext_1 vss")
    tied = schematic.replace(".ends", "XCD1 vss vss cap_cmim w=1.8e-6 l=1.8e-6 m=1\n.ends")
    text = kpex.reconcile(floating, "pair", tied)
    assert element(text, "X$6") == "X$6 \\$9 \\$9.P0.Metal5 cap_cmim w=1.8e-06 l=1.8e-06 m=1"
    assert element(text, "X$4").split()[2] == "mid"


def test_schematic_with_a_device_more_fails(raw, schematic):
    more = schematic.replace(".ends", "XR3 mid vss vss rppd w=1e-6 l=2e-6 m=1 b=0\n.ends")
    with pytest.raises(kpex.KpexError, match="don't match"):
        kpex.reconcile(raw, "pair", more)


def test_nets_that_cannot_be_told_apart_fail(raw, schematic):
    twin = raw.replace("Rext_1 vss", "X$6 a.P2.GatPoly \\$8 sub! rppd w=1e-06 l=2e-06 ps=0 b=0 m=1\n"
                       "X$7 \\$8.P1.GatPoly b.P1.GatPoly sub! rppd w=1e-06 l=2e-06 ps=0 b=0 m=1\nRext_1 vss")
    parallel = schematic.replace(".ends", "XR3 a other vss rppd w=1e-6 l=2e-6 m=1 b=0\n"
                                 "XR4 other b vss rppd w=1e-6 l=2e-6 m=1 b=0\n.ends")
    with pytest.raises(kpex.KpexError, match="can't be told apart"):
        kpex.reconcile(twin, "pair", parallel)


def test_schematic_name_that_is_another_layout_net_fails(raw, schematic):
    # the layout's inner net is mid, the schematic's is b2; a net named b2 elsewhere in the layout
    clash = raw.replace("\\$7", "b2x").replace("Cext_4 b sub! 0.375f", "Cext_4 b sub! 0.375f\nCext_6 b2 sub! 1f")
    with pytest.raises(kpex.KpexError, match="already a layout net"):
        kpex.reconcile(clash, "pair", schematic.replace("mid", "b2"))


def test_title_names_the_tool_and_its_version(raw, schematic):
    assert kpex.reconcile(raw, "pair", schematic).splitlines()[0] == (
        "* pair: klayout-pex 0.11.1, KPEX/2.5D engine, RC, reconciled by rhomatch.kpex")


@pytest.mark.parametrize("engine", ["KPEX/FasterCap", "KPEX/FastCap2", "KPEX/Magic", "KPEX/2.5Dx", ""])
def test_engine_other_than_2_5d_fails(raw, schematic, engine):
    other = raw.replace("Extraction Engine: KPEX/2.5D", f"Extraction Engine: {engine}")
    with pytest.raises(kpex.KpexError, match="engine"):
        kpex.reconcile(other, "pair", schematic)


def test_title_block_without_engine_or_technology_fails(raw, schematic):
    for line in ("***     Extraction Engine: KPEX/2.5D\n", "***     Technology: ihp_sg13g2\n"):
        assert line in raw
        with pytest.raises(kpex.KpexError, match="title block"):
            kpex.reconcile(raw.replace(line, ""), "pair", schematic)


def test_other_technology_fails(raw, schematic):
    with pytest.raises(kpex.KpexError, match="technology nokit"):
        kpex.reconcile(raw.replace("Technology: ihp_sg13g2", "Technology: nokit"), "pair", schematic)


def without(text, *names):
    return "\n".join(line for line in text.splitlines() if line.split()[:1] not in [[name] for name in names])


def test_netlist_without_wire_resistors_fails(raw, schematic):
    # what klayout-pex writes with --mode CC: the same title block, and no R element
    capacitive = without(raw, *[f"Rext_{index}" for index in range(1, 8)])
    assert "\nR" not in capacitive
    with pytest.raises(kpex.KpexError, match="no wire resistor"):
        kpex.reconcile(capacitive, "pair", schematic)
    one = without(raw, *[f"Rext_{index}" for index in range(2, 8)])
    assert "Rext_1 vss vss.P0.pSD 12.5" in kpex.reconcile(one, "pair", schematic)


def test_postsim_only_on_a_resistor_whose_ends_carry_wire_resistance(raw, schematic):
    # without Rext_5 the head of X$4 at a.P1.GatPoly has no wiring drawn
    text = kpex.reconcile(without(raw, "Rext_5"), "pair", schematic)
    assert "postsim" not in element(text, "X$4")
    assert element(text, "X$5").endswith(" postsim=1")


RESISTOR = ("Rext_6 \\$7 \\$7.P1.GatPoly ", "Rext_6 mid mid.P1.GatPoly ")
CAPACITOR = ("Cext_2 a out ", "Cext_2 a out ")


# a wire resistor must be above 0 ohm, and a capacitance 0 or more
@pytest.mark.parametrize("element_, value, message", [
    (RESISTOR, "1e-9", None), (RESISTOR, "0", "must be above 0"), (RESISTOR, "0.0", "must be above 0"),
    (RESISTOR, "-1e-9", "must be above 0"), (RESISTOR, "-3827", "must be above 0"),
    (CAPACITOR, "0", None), (CAPACITOR, "1e-21", None), (CAPACITOR, "-1e-21", "0 or more"),
    (CAPACITOR, "-0.5f", "0 or more")])
def test_wire_values_at_their_bounds(raw, schematic, element_, value, message):
    (before, after), name = element_, element_[0].split()[0]
    line = element(raw, name)
    changed = raw.replace(line, before + value)
    assert changed != raw
    if message is None:
        assert element(kpex.reconcile(changed, "pair", schematic), name) == after + value
    else:
        with pytest.raises(kpex.KpexError, match=message):
            kpex.reconcile(changed, "pair", schematic)


@pytest.mark.parametrize("end", ["b", "a.P1.GatPoly", "out"])
def test_resistor_across_two_nets_fails(raw, schematic, end):
    # Rext_6 moved from the inner net onto a neighbour: the devices still match, the wires don't
    changed = raw.replace("Rext_6 \\$7 \\$7.P1.GatPoly 2.58", f"Rext_6 {end} \\$7.P1.GatPoly 2.58")
    assert changed != raw
    with pytest.raises(kpex.KpexError, match="Rext_6 joins the nets"):
        kpex.reconcile(changed, "pair", schematic)


def test_resistor_between_pieces_of_one_net_passes(raw, schematic):
    changed = raw.replace("Rext_6 \\$7 \\$7.P1.GatPoly 2.58", "Rext_6 \\$7.P0.Metal1 \\$7.P1.GatPoly 2.58")
    assert element(kpex.reconcile(changed, "pair", schematic), "Rext_6") == "Rext_6 mid.P0.Metal1 mid.P1.GatPoly 2.58"


@pytest.mark.parametrize("where", ["after", "before"])
@pytest.mark.parametrize("line", ["Cext_5 \\$7 sub! 0.0625f", "Rext_7 b b.P0.GatPoly 1.29",
                                  "X$5 \\$7.P1.GatPoly b.P0.GatPoly sub! rppd w=1e-06 l=2e-06 ps=0 b=0 m=1"])
def test_element_outside_the_subcircuit_fails(raw, schematic, where, line):
    assert line in raw
    moved = raw.replace(line + "\n", "")
    if where == "after":
        moved = moved.replace(".ENDS pair", f".ENDS pair\n{line}")
    else:
        moved = moved.replace(".SUBCKT pair", f"{line}\n.SUBCKT pair")
    with pytest.raises(kpex.KpexError, match="outside .SUBCKT pair"):
        kpex.reconcile(moved, "pair", schematic)


def test_last_element_just_inside_the_subcircuit_passes(raw, schematic):
    assert raw.splitlines()[-2] == "Cext_5 \\$7 sub! 0.0625f"
    assert element(kpex.reconcile(raw, "pair", schematic), "Cext_5") == "Cext_5 mid vss.P0.pSD 0.0625f"


def test_poly_resistor_gets_postsim_and_the_transistor_does_not(raw, schematic):
    text = kpex.reconcile(raw, "pair", schematic)
    assert element(text, "X$4").endswith(" rppd w=1e-06 l=2e-06 ps=0 b=0 m=1 postsim=1")
    assert "postsim" not in element(text, "X$3")
    assert element(text, "X$3").endswith("sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06")


def test_substrate_without_a_tie_goes_to_ground(raw, schematic):
    untied = "\n".join(line for line in raw.splitlines() if "ptap1" not in line)
    bulk_at_ground = schematic.replace("vss vss sg13_lv_nmos", "vss 0 sg13_lv_nmos").replace(
        "vss rppd", "0 rppd")
    text = kpex.reconcile(untied, "pair", bulk_at_ground)
    assert element(text, "Cext_3") == "Cext_3 vss.P0.pSD 0 0.25f"
    assert element(text, "X$3").split()[4] == "0"


def test_tie_to_a_port_puts_the_substrate_on_the_port(raw, schematic):
    text = kpex.reconcile(raw.replace("X$2 vss.P1.pSD sub! ptap1", "X$2 vss sub! ptap1"), "pair", schematic)
    assert element(text, "Cext_1") == "Cext_1 a vss 0.5f"
    assert element(text, "Rext_1") is None
    assert element(text, "X$3").split()[4] == "vss"


def test_order_of_the_ties_does_not_matter(raw, schematic):
    lines = raw.splitlines()
    first, second = lines.index("X$1 vss.P0.pSD sub! ptap1"), lines.index("X$2 vss.P1.pSD sub! ptap1")
    lines[first], lines[second] = lines[second], lines[first]
    swapped = "\n".join(lines)
    assert kpex.reconcile(swapped, "pair", schematic) == kpex.reconcile(raw, "pair", schematic)
    flipped = raw.replace("X$1 vss.P0.pSD sub! ptap1", "X$1 sub! vss.P0.pSD ptap1")
    assert kpex.reconcile(flipped, "pair", schematic) == kpex.reconcile(raw, "pair", schematic)


def test_well_tie_joins_the_well_to_its_tap(raw, schematic):
    raw = raw.replace(".SUBCKT pair a b out vss sub!", ".SUBCKT pair a b out vss vdd sub!")
    raw = raw.replace("X$2 vss.P1.pSD sub! ptap1", "X$2 vss.P1.pSD sub! ptap1\nX$9 vdd.P0.nSD \\$5 ntap1\n"
                      "X$10 out.P1.pSD a.P2.GatPoly vdd.P0.pSD \\$5 sg13_lv_pmos w=1e-06 l=1.3e-07")
    schematic = schematic.replace("subckt pair a b out vss", "subckt pair a b out vss vdd").replace(
        ".ends", "XM2 out a vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1\n.ends")
    text = kpex.reconcile(raw, "pair", schematic)
    assert "ntap1" not in text
    assert element(text, "X$10").split()[4] == "vdd.P0.nSD"


def resistance_a_to_b(raw, schematic, folder):
    netlist = folder / "pair.spice"
    folder.mkdir(exist_ok=True)
    netlist.write_text(kpex.reconcile(raw, "pair", schematic))
    deck = "\n".join([
        "* reconciled case",
        f".lib {spice.models() / 'cornerMOSlv.lib'} mos_tt",
        f".lib {spice.models() / 'cornerRES.lib'} res_typ",
        f".include {netlist}",
        "x1 a b out 0 pair",
        "va a 0 dc 0.6",
        "vb b 0 dc 0",
        "vo out 0 dc 0.6",
        ".control", "op", "let rab = 0.6 / i(vb)", "print rab", ".endc", ".end", ""])
    return spice.value(spice.run(deck, folder / "run"), "rab")


# two 1 um by 2 um rppd units in series, about 575 ohm each with postsim, and the
# wiring on the path from a to b (Rext_5, Rext_6, Rext_7)
HAND_OHMS = 2 * rppd_ohms(1.0, 2.0, postsim=True) + 1.29 + 2.58 + 1.29


def test_reconciled_case_runs_in_ngspice(raw, schematic, tmp_path):
    assert resistance_a_to_b(raw, schematic, tmp_path) == pytest.approx(HAND_OHMS, rel=0.01)


def test_doubled_lengths_miss_the_hand_value(raw, schematic, tmp_path):
    longer = resistance_a_to_b(raw.replace("l=2e-06", "l=4e-06"), schematic.replace("l=2e-6", "l=4e-6"), tmp_path)
    assert longer != pytest.approx(HAND_OHMS, rel=0.01)


@pytest.mark.parametrize("change, message", [
    (("*** NGSPICE file created by KLayout-PEX 0.11.1", "*** netlist"), "title"),
    ((".SUBCKT pair a b out vss sub!", ".SUBCKT other a b out vss sub!"), "not pair"),
    ((".SUBCKT pair a b out vss sub!", ".SUBCKT pair b a out vss sub!"), "schematic"),
    ((".SUBCKT pair a b out vss sub!", ".SUBCKT pair a b out vss"), "schematic"),
    ((".ENDS pair", ""), "one .SUBCKT and one .ENDS"),
    ((".ENDS pair", ".ENDS pair\n.SUBCKT pair a b out vss sub!\n.ENDS pair"), "one .SUBCKT"),
    (("Rext_1 vss vss.P0.pSD 12.5", "Vext_1 vss vss.P0.pSD 12.5"), "not a device"),
    (("Rext_1 vss vss.P0.pSD 12.5", "Rext_1 vss vss.P0.pSD 1.2.5"), "not a number"),
    (("Cext_1 a sub! 0.5f", "Cext_1 a sub! 0.5ff"), "not a number"),
    (("Cext_1 a sub! 0.5f", "Cext_1 a sub!"), "two nodes and a value"),
    (("X$1 vss.P0.pSD sub! ptap1", "X$1 vss a sub! ptap1"), "other than two nodes"),
    (("X$1 vss.P0.pSD sub! ptap1", "X$1 vss a ptap1"), "joins the ports"),
    (("ps=0 b=0 m=1\nX$5", "ps=0 b=0 m=1 postsim=0\nX$5"), "already sets postsim"),
    (("ps=0 b=0 m=1\nX$5", "ps=0 b= m=1\nX$5"), "not read"),
    (("ps=0 b=0 m=1\nX$5", "ps=0 b=0x m=1\nX$5"), "not a number"),
    (("X$1 vss.P0.pSD sub! ptap1", "X$1 ptap1"), "not read"),
    (("X$4 a.P1.GatPoly \\$7 sub! rppd", "X$4 a.P1.GatPoly \\$7 rppd"), "terminals"),
])
def test_garbled_netlist_fails(raw, schematic, change, message):
    garbled = raw.replace(*change)
    assert garbled != raw
    with pytest.raises(kpex.KpexError, match=message):
        kpex.reconcile(garbled, "pair", schematic)


@pytest.mark.parametrize("change, message", [
    ((".subckt pair", ".subckt other"), "no .subckt pair"),
    (("XR1 a mid vss rppd", "R1 a mid"), "only subcircuits and kit devices"),
    (("w=1e-6 l=0.13e-6", "w=1x l=0.13e-6"), "not a number"),
])
def test_garbled_schematic_fails(raw, schematic, change, message):
    garbled = schematic.replace(*change)
    assert garbled != schematic
    with pytest.raises(kpex.KpexError, match=message):
        kpex.reconcile(raw, "pair", garbled)


def test_continuation_with_nothing_before_fails(raw, schematic):
    with pytest.raises(kpex.KpexError, match="continuation"):
        kpex.reconcile("+ w=1e-06\n" + raw, "pair", schematic)


def test_command_line(tmp_path, schematic):
    schematic_file = tmp_path / "pair.spice"
    schematic_file.write_text(schematic)
    out = tmp_path / "pex.spice"
    assert kpex.main([str(CASE), str(schematic_file), "pair", str(out)]) == 0
    assert out.read_text() == kpex.reconcile(CASE.read_text(), "pair", schematic)
    assert kpex.main([str(tmp_path / "none.spice"), str(schematic_file), "pair", str(out)]) == 1
    assert kpex.main([str(CASE), str(tmp_path / "none.spice"), "pair", str(out)]) == 1
    assert kpex.main([str(CASE), str(schematic_file), "other", str(out)]) == 1
    assert kpex.main([str(CASE)]) == 2

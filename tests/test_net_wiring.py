import pytest

from rhomatch.spice import SpiceError, capacitance_by_net


def netlist(tmp_path, lines):
    path = tmp_path / "cell.spice"
    path.write_text("* cell, extracted\n.subckt cell a b vss\n" + "\n".join(lines) + "\n.ends\n")
    return path


def test_pieces_count_on_their_net_and_both_ends_count(tmp_path):
    path = netlist(tmp_path, ["Cw0 a__label0xt1 vss 2e-15", "Cw1 a b__label1xn2 1.5f",
                              "Cw2 b vss 0.25e-15", "Rw0 a a__label0xt1 3.5"])
    by_net = capacitance_by_net(path)
    assert by_net["a"] == pytest.approx(3.5)
    assert by_net["b"] == pytest.approx(1.75)
    assert by_net["vss"] == pytest.approx(2.25)
    assert by_net[None] == pytest.approx(3.75)


def test_klayout_pex_pieces_count_on_their_net(tmp_path):
    path = netlist(tmp_path, ["Cext_1 a.P0.MIM vss 2f", "Cext_2 a.$3.Metal1 b.P1.GatPoly 1.5f",
                              "Cext_3 xbias_nb.P2.GatPoly vss.P0.pSD 0.25f"])
    by_net = capacitance_by_net(path)
    assert by_net["a"] == pytest.approx(3.5)
    assert by_net["b"] == pytest.approx(1.5)
    assert by_net["xbias_nb"] == pytest.approx(0.25)
    assert by_net["vss"] == pytest.approx(2.25)


@pytest.mark.parametrize("line", ["Cw0 a vss", "Cw0 a vss 2e-15 m=2", "Cw0 a vss two"])
def test_unread_capacitor_fails(tmp_path, line):
    with pytest.raises(SpiceError, match="not read"):
        capacitance_by_net(netlist(tmp_path, [line]))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        capacitance_by_net(tmp_path / "none.spice")

import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from rhomatch import gmid, spice
from tia import bench, params, schematic, sizing

from conftest import ROOT

HEADROOM_CORNERS = ("ss_hot", "ss_cold", "ff_hot_low")


@pytest.fixture(scope="module")
def netlist():
    path = ROOT / "build" / "netlist" / "tia.spice"
    assert path.exists(), "run make first"
    return path


@pytest.fixture(scope="module")
def ac_runs(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac")
    corners = list(bench.corners())
    with ThreadPoolExecutor(spice.workers(len(corners))) as pool:
        runs = pool.map(lambda corner: bench.run("ac", corner, netlist, folder / corner,
                                                 need=("f3db_mhz", "zt_ohm", "vocm_v")), corners)
    return dict(zip(corners, runs))


# sized point against the rows it was sized for

def test_sized_point_reaches_09_ghz_at_ss_hot(ac_runs):
    assert ac_runs["ss_hot"]["f3db_mhz"] >= 900


def test_quarter_input_width_falls_clearly_below_700_mhz(tmp_path):
    value = params.load()
    value["input"]["unit_w_um"] /= 4
    file = tmp_path / "quarter.toml"
    sizing.write(value, file)
    quarter = schematic.build(tmp_path / "schematic", file)
    assert "w=1.25e-6" in quarter.read_text().replace("1.25e-06", "1.25e-6")
    figures = bench.run("ac", "ss_hot", quarter, tmp_path / "ac", need=("f3db_mhz",))
    assert figures["f3db_mhz"] <= 0.85 * 700


def test_output_common_mode_at_every_corner(ac_runs):
    bench.common_mode(ac_runs)


@pytest.mark.parametrize("corner", HEADROOM_CORNERS)
def test_saturated_devices_keep_50_mv(netlist, tmp_path, corner):
    margin = sizing.margins(netlist, corner, tmp_path)
    value = params.load()
    expected = 2 * value["input"]["units"] + value["load"]["diode_units"] + 2 * value["load"]["load_units"]
    assert len(margin) >= expected
    short = {device: round(volts, 3) for device, volts in margin.items() if volts < sizing.HEADROOM}
    assert not short, f"under {sizing.HEADROOM} V of VDS - Vdsat at {corner}: {short}"


def test_start_up_is_off_once_running(netlist, tmp_path):
    deck = tmp_path / "kick.sp"
    deck.write_text("* start-up current\nxdut inp inn outp outn vdd 0 tia\nvdd vdd 0 {vdd}\n"
                    ".control\nop\nlet kick_ua = @n.xdut.xbias.xmkick.nsg13_lv_nmos[ids] * 1e6\n"
                    "let pair_ua = @n.xdut.xbias.xm1_1.nsg13_lv_nmos[ids] * 1e6\nprint kick_ua\nprint pair_ua\n"
                    ".endc\n.end\n")
    for corner in bench.corners():
        figures = bench.run(deck, corner, netlist, tmp_path / corner, need=("kick_ua", "pair_ua"))
        assert figures["kick_ua"] < 0.01 * figures["pair_ua"], corner


def test_table_point_against_the_sized_input_device(netlist, tmp_path):
    value = params.load()["input"]
    width = value["unit_w_um"]
    deck = tmp_path / "input.sp"
    device = "@n.xdut.xpair.xminp1.nsg13_lv_nmos"
    deck.write_text("* input device\nxdut inp inn outp outn vdd 0 tia\nvdd vdd 0 {vdd}\n.control\nop\n"
                    f"let vgs = {device}[vgs]\nlet id = {device}[ids]\nlet gm = {device}[gm]\n"
                    "print vgs\nprint id\nprint gm\n.endc\n.end\n")
    figures = bench.run(deck, "tt", netlist, tmp_path / "op", need=("vgs", "id", "gm"))
    point = gmid.load("nmos", "tt").at(value["unit_l_um"], vgs=figures["vgs"])
    current = point["id_per_um"] * width
    assert current == pytest.approx(figures["id"], rel=0.05)
    assert point["gm_id"] * current == pytest.approx(figures["gm"], rel=0.05)


def test_sizing_gives_the_committed_parameter_file(tmp_path):
    value = sizing.size(tmp_path, log=lambda line: None)
    written = tmp_path / "sized.toml"
    sizing.write(value, written)
    assert tomllib.loads(written.read_text()) == params.load()


# selection rules, with unequal values in both orders

def ac(**figures):
    return figures


@pytest.mark.parametrize("order", [1, -1])
def test_pick_input_takes_widest_bandwidth_within_the_floor(order):
    sweep = {3: {"ss_hot": ac(f3db_mhz=950, vocm_v=0.66)},
             4: {"ss_hot": ac(f3db_mhz=970, vocm_v=0.62)},
             5: {"ss_hot": ac(f3db_mhz=990, vocm_v=0.599)}}
    sweep = dict(list(sweep.items())[::order])
    assert sizing.pick_input(sweep) == 4


def test_pick_input_with_nothing_above_the_floor():
    with pytest.raises(sizing.SizingError, match="common mode"):
        sizing.pick_input({5: {"ss_hot": ac(f3db_mhz=990, vocm_v=0.599)}})


@pytest.mark.parametrize("order", [1, -1])
def test_pick_rf_takes_fewest_units_over_target(order):
    sweep = {3: {"ss_lowr_hot": ac(zt_ohm=3149.9)}, 4: {"ss_lowr_hot": ac(zt_ohm=3150.0)},
             5: {"ss_lowr_hot": ac(zt_ohm=4200.0)}}
    assert sizing.pick_rf(dict(list(sweep.items())[::order])) == 4


def test_pick_rf_with_nothing_over_target():
    with pytest.raises(sizing.SizingError, match="no Rf"):
        sizing.pick_rf({3: {"ss_lowr_hot": ac(zt_ohm=3149.9)}})


@pytest.mark.parametrize("order", [1, -1])
def test_pick_cf_takes_smallest_unit_under_target_at_worst_corner(order):
    sweep = {1.4: {"tt": ac(peaking_db=0.1), "ss_cold": ac(peaking_db=0.1501)},
             1.5: {"tt": ac(peaking_db=0.15), "ss_cold": ac(peaking_db=0.12)},
             1.6: {"tt": ac(peaking_db=0.0), "ss_cold": ac(peaking_db=0.1)}}
    assert sizing.pick_cf(dict(list(sweep.items())[::order])) == 1.5


def test_pick_cf_with_nothing_under_target():
    with pytest.raises(sizing.SizingError, match="peaking"):
        sizing.pick_cf({2.0: {"ss_cold": ac(peaking_db=0.1501)}})


@pytest.mark.parametrize("order", [1, -1])
def test_pick_pair_takes_nearest_supply_current(order):
    runs = {2: ac(idd_ma=1.90), 4: ac(idd_ma=1.60), 6: ac(idd_ma=1.50)}
    assert sizing.pick_pair(dict(list(runs.items())[::order]), 1.73e-3) == 4
    assert sizing.pick_pair(dict(list(runs.items())[::order]), 1.76e-3) == 2


def test_pick_pair_with_no_run():
    with pytest.raises(sizing.SizingError):
        sizing.pick_pair({}, 1.7e-3)


# output common mode window

@pytest.mark.parametrize("volts", [0.5499, 0.8001])
def test_common_mode_just_outside_fails(volts):
    runs = {"tt": ac(vocm_v=0.66), "ff_hot_low": ac(vocm_v=volts)}
    with pytest.raises(bench.BenchError, match="ff_hot_low"):
        bench.common_mode(runs)
    with pytest.raises(bench.BenchError, match="ff_hot_low"):
        bench.common_mode(dict(reversed(list(runs.items()))))


def test_common_mode_at_the_limits_passes():
    bench.common_mode({"a": ac(vocm_v=0.55), "b": ac(vocm_v=0.8)})


def test_common_mode_missing_figure_fails():
    with pytest.raises(bench.BenchError, match="tt None"):
        bench.common_mode({"tt": ac(idd_ma=1.0)})
    with pytest.raises(bench.BenchError, match="no corner"):
        bench.common_mode({})


# saturation margins: a netlist without the devices fails

def test_margins_need_the_tia(tmp_path):
    file = tmp_path / "other.spice"
    file.write_text(".subckt other a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(sizing.SizingError, match="no .subckt tia"):
        sizing.saturated_devices(file)

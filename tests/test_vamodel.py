"""The Verilog-A model against the extracted transistor netlist, and the pieces of its fit."""

import importlib.util
import math
import re
import shutil
import subprocess
import sys

import pytest

from rhomatch import spice
from tia import bench, vamodel

from conftest import ROOT


def cards(path=vamodel.CARDS):
    found = {}
    for match in re.finditer(r"^\.model tia_(\w+) tia_va\n((?:\+ .*\n)+)", path.read_text(), re.M):
        found[match.group(1)] = {name: float(value) for name, value in re.findall(r"\+ (\w+)=(\S+)", match.group(2))}
    return found


@pytest.fixture(scope="module")
def transistors(tmp_path_factory):
    return vamodel.transistor_runs(vamodel.NETLIST, tmp_path_factory.mktemp("transistors"))


@pytest.fixture(scope="module")
def named(transistors):
    return vamodel.extremes({corner: run["figures"] for corner, run in transistors.items()})


@pytest.fixture(scope="module")
def heavy(tmp_path_factory):
    return vamodel.transistor_runs(vamodel.NETLIST, tmp_path_factory.mktemp("heavy"), load=vamodel.HEAVY_LOAD)


def documented_loads():
    """The loads (F) of the rows of doc/vamodel.rst."""
    text = (ROOT / "doc" / "vamodel.rst").read_text()
    rows = re.findall(r"^   \* - \w+.*\n     - ([0-9.]+)$", text, re.M)
    assert rows, "doc/vamodel.rst has no row with a load"
    return sorted({float(value) * 1e-15 for value in rows})


def patched_copy(source, patch, folder):
    """A copy of the project's file source (relative to the root) in folder, with a test patch
    applied; returns the copy."""
    copy = folder / source
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / source, copy)
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(ROOT / "tests" / "cases" / patch)],
                            cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0 and "offset" not in result.stdout, result.stdout + result.stderr
    return copy


def compiled(patch, folder):
    """models/tia.va with a test patch applied in a copy, compiled into folder."""
    patched_copy("models/tia.va", patch, folder)
    osdi = folder / "tia.osdi"
    result = subprocess.run(["openvaf", "models/tia.va", "-o", str(osdi)], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0 and osdi.is_file(), result.stdout + result.stderr
    return osdi


# the check itself

def test_model_against_transistors(transistors, named, tmp_path):
    rows, picked = vamodel.check(folder=tmp_path, transistors=transistors)
    print(vamodel.table(rows, picked))
    assert picked == named
    assert set(rows) == set(bench.corners())
    assert vamodel.failures(rows) == []


def test_model_against_transistors_at_the_heavy_load(heavy, tmp_path):
    # every corner, so the corners of least bandwidth and most peaking at this load among them
    rows, picked = vamodel.check(folder=tmp_path, transistors=heavy, load=vamodel.HEAVY_LOAD)
    print(vamodel.table(rows, picked))
    assert set(rows) == set(bench.corners())
    assert vamodel.failures(rows) == []

    # the table of doc/vamodel.rst reaches this load and no further
    assert documented_loads() == [pytest.approx(vamodel.bench_loads()[1]), pytest.approx(vamodel.HEAVY_LOAD)]
    table = vamodel.rst([(vamodel.HEAVY_LOAD, rows, picked)], "a test")
    assert table.count("   * - ") == len(rows) + 1
    assert f"{picked[0]} (least bandwidth" in table


def patched_vamodel(patch, folder):
    """tia/vamodel.py with a test patch applied in a copy, imported as a module of its own."""
    copy = patched_copy("tia/vamodel.py", patch, folder)
    spec = importlib.util.spec_from_file_location(f"vamodel_{folder.name}", copy)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def test_a_fit_at_the_bench_load_alone_fails_at_the_heavy_load(heavy, tmp_path):
    # the cards of a fit that leaves out the heavy load pass at the bench's load and miss at the
    # heavy one, at the corners of least bandwidth and most peaking there
    least, most = vamodel.extremes({corner: run["figures"] for corner, run in heavy.items()})
    corners = sorted({"tt", least, most})
    broken = patched_vamodel("va_one_load_fit.patch", tmp_path / "copy")
    fitted = broken.fit(vamodel.NETLIST, tmp_path / "fit", corners)
    shutil.copy(vamodel.MODEL, tmp_path / "tia.va")
    cards = tmp_path / "cards.spice"
    broken.write(fitted, "a test", tmp_path / "tia.va", cards, tmp_path / "record.toml")

    rows, _ = vamodel.check(cards=cards, folder=tmp_path / "heavy", corners=[least, most], transistors=heavy,
                            load=vamodel.HEAVY_LOAD)
    print(vamodel.table(rows, (least, most)))
    failed = vamodel.failures(rows)
    for corner in (least, most):
        assert f"{corner} f3db_mhz" in failed

    rows, _ = vamodel.check(cards=cards, folder=tmp_path / "bench", corners=[least, most])
    print(vamodel.table(rows, (None, None)))
    assert vamodel.failures(rows) == []


# each test bug as the fit's own loop sees it, with the ac bench's loads
BROKEN = {
    "va_zt_doubled.patch": ("zt_ohm", lambda card, cpd, cload: {**card, "rf": 2 * card["rf"]}),
    "va_input_pole.patch": ("f3db_mhz", lambda card, cpd, cload: {**card, "cin": 1.2 * card["cin"] + 0.2 * cpd}),
    "va_output_pole.patch": ("f3db_mhz", lambda card, cpd, cload: {**card, "cout": 1.2 * card["cout"] + 0.2 * cload}),
}


@pytest.mark.parametrize("patch", list(BROKEN))
def test_check_fails_on_a_broken_model(patch, transistors, named, tmp_path):
    figure, broken = BROKEN[patch]
    corners = ["tt", *named]
    rows, _ = vamodel.check(osdi=compiled(patch, tmp_path / "model"), folder=tmp_path / "runs",
                            corners=corners, transistors=transistors)
    print(vamodel.table(rows, named))
    failed = vamodel.failures(rows)
    cpd, cload = vamodel.bench_loads()
    for corner in corners:
        assert f"{corner} {figure}" in failed

        # the patched model does what its patch says, and no more
        expected = vamodel.response_figures(broken(cards()[corner], cpd, cload), cpd, cload)
        found = {row[0]: row[1] for row in rows[corner]}
        assert found[figure] == pytest.approx(expected[figure], rel=0.005)


@pytest.mark.parametrize("photodiode", ["100f", "400f"])
def test_model_follows_another_photodiode(photodiode, tmp_path, monkeypatch):
    # the loop is the transistor TIA's own, so it should hold for a source the fit never saw
    decks = tmp_path / "benches"
    decks.mkdir()
    for name in ("ac", "noise"):
        text = (bench.BENCHES / f"{name}.sp").read_text()
        for line in ("cpdp inp 0 200f", "cpdn inn 0 200f"):
            assert line in text
            text = text.replace(line, line.replace("200f", photodiode))
        (decks / f"{name}.sp").write_text(text)
    monkeypatch.setattr(bench, "BENCHES", decks)
    transistors = vamodel.transistor_runs(vamodel.NETLIST, tmp_path / "transistors", ["tt"])
    rows, _ = vamodel.check(folder=tmp_path, corners=["tt"], transistors=transistors)
    print(vamodel.table(rows, (None, None)))
    assert vamodel.failures(rows) == []


def test_check_fails_without_the_compiled_model(transistors, tmp_path):
    with pytest.raises(vamodel.ModelError, match="compiled model .* is missing"):
        vamodel.check(osdi=tmp_path / "tia.osdi", folder=tmp_path, corners=["tt"], transistors=transistors)


def test_check_fails_on_an_ac_output_without_a_figure(tmp_path, monkeypatch):
    decks = tmp_path / "benches"
    decks.mkdir()
    for name in ("ac", "noise"):
        shutil.copy(bench.BENCHES / f"{name}.sp", decks)
    text = (decks / "ac.sp").read_text()
    assert "print f3db_mhz\n" in text
    (decks / "ac.sp").write_text(text.replace("print f3db_mhz\n", ""))
    monkeypatch.setattr(bench, "BENCHES", decks)
    netlist = vamodel.model_netlist("tt", tmp_path / "model")
    with pytest.raises(vamodel.ModelError, match="printed no f3db_mhz"):
        vamodel.measure("tt", netlist, tmp_path / "run", osdi=(vamodel.OSDI,))


def test_check_fails_without_the_transistor_netlist(tmp_path):
    with pytest.raises(vamodel.ModelError, match="transistor netlist .* is missing"):
        vamodel.transistor_runs(tmp_path / "tia.spice", tmp_path)


# the fit, at tt, against a hand calculation from the extracted figures

def hand_zt(card, frequency, cpd, cload):
    """Vout per ampere into one half's input, by nodal analysis of the model's loop."""
    s = 2j * math.pi * frequency
    y_in = s * (card["cin"] + cpd)
    y_out = 1 / card["rout"] + s * (card["cout"] + cload)
    y_f = 1 / card["rf"] + s * card["cf"]
    # [[y_in + y_f, -y_f], [gm - y_f, y_out + y_f]] [vin, vout] = [1, 0]
    determinant = (y_in + y_f) * (y_out + y_f) - (-y_f) * (card["gm"] - y_f)
    return -(card["gm"] - y_f) / determinant


def test_fit_against_hand_calculation(transistors, tmp_path):
    card = cards()["tt"]
    extracted = vamodel.read_record()["tt"]["extracted"]
    cpd, cload = vamodel.bench_loads()

    # DC: all the input current flows through rf
    gf = 1 / card["rf"]
    zt_dc = (card["gm"] - gf) / (gf * (1 / card["rout"] + card["gm"]))
    assert zt_dc == pytest.approx(extracted["zt_ohm"], rel=0.01)
    assert abs(hand_zt(card, 1e6, cpd, cload)) == pytest.approx(extracted["zt_ohm"], rel=0.01)

    # -3 dB by bisection above the peak
    target = abs(hand_zt(card, 1e6, cpd, cload)) / math.sqrt(2)
    low, high = 1e8, 1e10
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(hand_zt(card, middle, cpd, cload)) > target else (low, middle)
    assert low / 1e6 == pytest.approx(extracted["f3db_mhz"], rel=0.01)

    # the compiled model in ngspice
    run = vamodel.model_runs(vamodel.OSDI, vamodel.CARDS, tmp_path, ["tt"])["tt"]["figures"]
    assert run["zt_ohm"] == pytest.approx(extracted["zt_ohm"], rel=0.01)
    assert run["f3db_mhz"] == pytest.approx(extracted["f3db_mhz"], rel=0.01)
    assert extracted["zt_ohm"] == pytest.approx(transistors["tt"]["figures"]["zt_ohm"], rel=1e-4)


def test_fitted_gm_and_rout_against_the_operating_point(tmp_path):
    # a second simulation: gm and the output conductance of one half at the schematic's operating
    # point at tt, the four input devices and the four load devices of half P. The extraction
    # adds source wiring that degenerates gm by a few percent; a fit at one load had gm 20 % low
    # and rout 37 % high
    deck = bench.deck("ac", "tt", ROOT / "build" / "netlist" / "tia.spice")
    prints = []
    for k in range(1, 5):
        prints += [f"print @n.xdut.xpair.xminp{k}.nsg13_lv_nmos[gm] @n.xdut.xpair.xminp{k}.nsg13_lv_nmos[gds]",
                   f"print @n.xdut.xmirror.xmloadp{k}.nsg13_lv_pmos[gds]"]
    assert "print idd_ma\n" in deck
    output = spice.run(deck.replace("print idd_ma\n", "print idd_ma\n" + "\n".join(prints) + "\n", 1), tmp_path)
    values = [(name, float(value)) for name, value in
              re.findall(r"^@n\.xdut\.(\S+)\[\w+\] = (\S+)$", output, re.M)]
    gm = sum(float(value) for value in re.findall(r"^@n\.xdut\.xpair\.\S+\[gm\] = (\S+)$", output, re.M))
    gds = sum(float(value) for value in re.findall(r"^@n\.xdut\.\S+\[gds\] = (\S+)$", output, re.M))
    assert len(values) == 12, output
    card = cards()["tt"]
    print(f"operating point: gm {gm * 1e3:.3f} mS, rout {1 / gds:.0f} ohm; card: gm {card['gm'] * 1e3:.3f} mS, "
          f"rout {card['rout']:.0f} ohm")
    assert card["gm"] == pytest.approx(gm, rel=0.1)
    assert card["rout"] == pytest.approx(1 / gds, rel=0.1)


def test_with_load_replaces_both_output_capacitors():
    deck = (bench.BENCHES / "ac.sp").read_text()
    loaded = vamodel.with_load(deck, 200e-15)
    assert re.search(r"^cloadp outp 0 2e-13 ", loaded, re.M | re.I)
    assert re.search(r"^cloadn outn 0 2e-13 ", loaded, re.M | re.I)
    assert "50f" not in "".join(line for line in loaded.splitlines() if line.lower().startswith("cload"))
    with pytest.raises(vamodel.ModelError, match="cloadp and cloadn"):
        vamodel.with_load(deck.replace("cloadn outn 0", "cloadn outn vss"), 200e-15)


def test_compiled_model_follows_its_loop(tmp_path):
    # OpenVAF has compiled this model wrongly when both halves held the same compound
    # capacitance beside the two noise terms, so every card is held to the fit's own loop
    runs = vamodel.model_runs(vamodel.OSDI, vamodel.CARDS, tmp_path)
    record = vamodel.read_record()
    for corner, run in runs.items():
        loop = record[corner]["model"]
        assert run["figures"]["zt_ohm"] == pytest.approx(loop["zt_ohm"], rel=0.001), corner
        assert run["figures"]["f3db_mhz"] == pytest.approx(loop["f3db_mhz"], rel=0.002), corner
        assert run["figures"]["peaking_db"] == pytest.approx(loop["peaking_db"], abs=0.01), corner


def test_model_defaults_are_the_tt_card():
    defaults = dict(re.findall(r"parameter real (\w+) = (\S+) from", vamodel.MODEL.read_text()))
    assert set(defaults) == set(vamodel.PARAMETERS)
    assert {name: float(value) for name, value in defaults.items()} == cards()["tt"]


def test_a_card_for_every_corner():
    assert set(cards()) == set(bench.corners())
    assert set(vamodel.read_record()) == set(bench.corners())


# comparisons at their bounds

@pytest.mark.parametrize("name", list(vamodel.TOLERANCES))
def test_tolerance_edges(name):
    kind, bound = vamodel.TOLERANCES[name]
    reference = 2.0
    step = reference * bound if kind == "relative" else bound
    for sign in (1, -1):
        inside = {name: reference + sign * 0.99 * step}
        outside = {name: reference + sign * 1.01 * step}
        rows = {row[0]: row for row in vamodel.compare({**figures_at(reference), **inside}, figures_at(reference))}
        assert rows[name][5]
        rows = {row[0]: row for row in vamodel.compare({**figures_at(reference), **outside}, figures_at(reference))}
        assert not rows[name][5]


def figures_at(value):
    return {name: value for name in vamodel.TOLERANCES}


def test_compare_fails_on_a_missing_or_garbled_figure():
    whole = figures_at(1.0)
    for side in range(2):
        for broken in ({k: v for k, v in whole.items() if k != "f3db_mhz"}, {**whole, "f3db_mhz": float("nan")}):
            pair = (broken, whole) if side == 0 else (whole, broken)
            with pytest.raises(vamodel.ModelError, match="f3db_mhz"):
                vamodel.compare(*pair)


def test_extremes_in_both_orders():
    slow = {"f3db_mhz": 790.0, "peaking_db": 0.05}
    peaky = {"f3db_mhz": 830.0, "peaking_db": 0.33}
    assert vamodel.extremes({"a": slow, "b": peaky}) == ("a", "b")
    assert vamodel.extremes({"b": peaky, "a": slow}) == ("a", "b")
    assert vamodel.extremes({"a": peaky, "b": slow}) == ("b", "a")
    with pytest.raises(vamodel.ModelError, match="peaking_db"):
        vamodel.extremes({"a": slow, "b": {"f3db_mhz": 1.0}})
    with pytest.raises(vamodel.ModelError):
        vamodel.extremes({})


# the fit's pieces

KNOWN = {"gm": 6e-3, "rout": 2.2e3, "cout": 115e-15, "cin": 45e-15, "rf": 4.3e3, "cf": 20e-15}


def known_curve(cload, cpd=200e-15, loop=KNOWN):
    curve = [(f, *vamodel.half(loop, f, cpd, cload)) for f in vamodel.frequencies(1e6, 1e10)]
    return cload, vamodel.response_figures(loop, cpd, cload)["f3db_mhz"], curve


def test_fit_recovers_a_known_loop():
    fitted = vamodel.fit_loop([known_curve(50e-15), known_curve(200e-15)], 200e-15)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4), name
    assert fitted["fit_rms"] < 1e-6


def test_fit_loop_refuses_one_load():
    with pytest.raises(vamodel.ModelError, match="at least two loads"):
        vamodel.fit_loop([known_curve(50e-15)], 200e-15)
    with pytest.raises(vamodel.ModelError, match="a load of their own"):
        vamodel.fit_loop([known_curve(50e-15), known_curve(50e-15)], 200e-15)


def test_fit_loop_refuses_a_short_or_non_inverting_curve():
    with pytest.raises(vamodel.ModelError, match="at 200 fF holds fewer than ten points"):
        cload, f3db, curve = known_curve(200e-15)
        vamodel.fit_loop([known_curve(50e-15), (cload, f3db, curve[:9])], 200e-15)
    curve = [(f, complex(3000, 0), complex(400, 0)) for f in vamodel.frequencies(1e6, 1e9)]
    with pytest.raises(vamodel.ModelError, match="inverting"):
        vamodel.fit_loop([(50e-15, 900, curve), (200e-15, 700, curve)], 200e-15)


def test_fit_noise_recovers_input_and_output_noise():
    loop = {"gm": 5e-3, "rout": 3e3, "cout": 80e-15, "cin": 45e-15, "rf": 4.3e3, "cf": 20e-15}
    at_input, at_output = 2.0e-24, 6.0e-23
    spectrum = [(f, math.sqrt((at_input + at_output * vamodel.output_referral(loop, f, 200e-15)) / 2))
                for f in vamodel.frequencies(1e4, 7e8, 50)]
    found = vamodel.fit_noise(spectrum, loop, 200e-15)
    assert found[0] == pytest.approx(at_input, rel=1e-6)
    assert found[1] == pytest.approx(at_output, rel=1e-6)
    with pytest.raises(vamodel.ModelError, match="fewer than three"):
        vamodel.fit_noise(spectrum[:5], loop, 200e-15)


def test_output_noise_refers_to_the_input_by_hand():
    # a current into the output reaches the input as (1/rf + s (cin + cpd + cf)) / (gm - 1/rf - s cf)
    # of itself. At DC that is 2.3256e-4 / 4.7674e-3; at 1 GHz the squared magnitude is
    # (2.3256e-4^2 + 1.6650e-3^2) / (4.7674e-3^2 + 1.2566e-4^2) = 0.1243
    loop = {"gm": 5e-3, "rout": 3e3, "cout": 80e-15, "cin": 45e-15, "rf": 4.3e3, "cf": 20e-15}
    assert vamodel.output_referral(loop, 1.0, 200e-15) == pytest.approx((2.3256e-4 / 4.7674e-3) ** 2, rel=1e-4)
    assert vamodel.output_referral(loop, 1e9, 200e-15) == pytest.approx(0.1243, rel=1e-3)


def test_figures_of_follows_the_ac_bench():
    grid = [1e6, 1e7, 1e8, 1e9]
    # 0 dB, +1 dB, -2 dB, -4 dB: the cut at -3 dB falls halfway between 1e8 and 1e9
    magnitudes = [10 ** (db / 20) for db in (0, 1, -2, -4)]
    figures = vamodel.figures_of(magnitudes, grid)
    assert figures["peaking_db"] == pytest.approx(1.0)
    assert figures["f3db_mhz"] == pytest.approx(550.0)
    with pytest.raises(vamodel.ModelError, match="never falls"):
        vamodel.figures_of([1.0, 0.9, 0.8], [1, 2, 3])
    with pytest.raises(vamodel.ModelError, match="differ in length"):
        vamodel.figures_of([1.0, 0.5], [1, 2, 3])
    with pytest.raises(vamodel.ModelError, match="fewer than two"):
        vamodel.figures_of([1.0], [1])


def test_columns_that_cant_be_read_fail(tmp_path):
    path = tmp_path / "curve.txt"
    with pytest.raises(vamodel.ModelError, match="wrote no"):
        vamodel.read_columns(path, 1)
    path.write_text(" 1e6 2.0\n 1e7 x\n")
    with pytest.raises(vamodel.ModelError, match="not read"):
        vamodel.read_columns(path, 1)
    path.write_text(" 1e6 2.0 1e6\n")
    with pytest.raises(vamodel.ModelError, match="columns"):
        vamodel.read_columns(path, 1)
    path.write_text("\n")
    with pytest.raises(vamodel.ModelError, match="empty"):
        vamodel.read_columns(path, 1)


def test_write_round_trip_and_refusals(tmp_path):
    model = tmp_path / "tia.va"
    shutil.copy(vamodel.MODEL, model)
    fitted = {corner: {"params": {**values, "fit_rms": 0.0}, "extracted": {"zt_ohm": 1.0}, "model": {"zt_ohm": 1.0},
                       "extracted_heavy": {"zt_ohm": 2.0}, "model_heavy": {"zt_ohm": 2.0}}
              for corner, values in cards().items()}
    fitted["tt"]["params"]["gm"] = 1.234567e-3
    vamodel.write(fitted, "a test", model, tmp_path / "cards.spice", tmp_path / "record.toml")
    assert "parameter real gm = 1.234567e-03 from (0:inf);" in model.read_text()
    assert cards(tmp_path / "cards.spice")["tt"]["gm"] == 1.234567e-3
    assert vamodel.read_record(tmp_path / "record.toml")["ss_hot"]["extracted"]["zt_ohm"] == 1.0

    assert vamodel.read_record(tmp_path / "record.toml")["ss_hot"]["model_heavy"]["zt_ohm"] == 2.0
    partial = {**fitted, "ss_hot": {kind: value for kind, value in fitted["ss_hot"].items() if kind != "extracted_heavy"}}
    with pytest.raises(vamodel.ModelError, match="at ss_hot has no extracted_heavy"):
        vamodel.write(partial, "a test", model, tmp_path / "c", tmp_path / "r")
    with pytest.raises(vamodel.ModelError, match="no tt set"):
        vamodel.write({"ss_hot": fitted["ss_hot"]}, "a test", model, tmp_path / "c", tmp_path / "r")
    model.write_text(model.read_text().replace("// begin fitted", "// fitted"))
    with pytest.raises(vamodel.ModelError, match="begin fitted"):
        vamodel.write(fitted, "a test", model, tmp_path / "c", tmp_path / "r")


def test_bench_loads(tmp_path):
    assert vamodel.bench_loads() == (pytest.approx(200e-15), pytest.approx(50e-15))
    deck = tmp_path / "ac.sp"
    deck.write_text((bench.BENCHES / "ac.sp").read_text().replace("cloadp outp 0", "cloadp outp vss"))
    with pytest.raises(vamodel.ModelError, match="cloadp"):
        vamodel.bench_loads(deck)
    with pytest.raises(vamodel.ModelError, match="missing"):
        vamodel.bench_loads(tmp_path / "none.sp")
    deck.write_text((bench.BENCHES / "ac.sp").read_text().replace("cpdp inp 0 200f", "cpdp inp 0 2x0f"))
    with pytest.raises(vamodel.ModelError, match="cpdp"):
        vamodel.bench_loads(deck)


def test_model_netlist_needs_a_card(tmp_path):
    with pytest.raises(vamodel.ModelError, match="no card tia_nocorner"):
        vamodel.model_netlist("nocorner", tmp_path)
    with pytest.raises(vamodel.ModelError, match="cards .* are missing"):
        vamodel.model_netlist("tt", tmp_path, tmp_path / "none.spice")


def test_spiceinit_loads_compiled_models(tmp_path):
    path = spice.spiceinit(tmp_path, osdi=(vamodel.OSDI,))
    assert f"osdi {vamodel.OSDI.resolve()}" in path.read_text()
    with pytest.raises(spice.SpiceError, match="compiled model .* is missing"):
        spice.spiceinit(tmp_path, osdi=(tmp_path / "none.osdi",))

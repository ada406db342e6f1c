"""Every finger width a MOS row takes is drawn connected and clean, or refused with a width that is:
the sweep of tests/cases/mos_sweep.py through the kit's extraction and DRC deck."""

import re
from collections import defaultdict

import pytest

from rhomatch.mos import MosError, check_unit, contacted, nearest_contacted

from kit_decks import drc, extract, violations
from test_mos import run_case

LINE = re.compile(r"^row (\d+) (nmos|pmos) (\d) ([0-9.]+) (below|above) ([0-9.]+) (drawn (\S+)|refused: (.*))$")
TAPS = {"nmos": "ptap1", "pmos": "ntap1"}


def base(net):
    """A labelled net's name without the $n that the extraction adds to a second net of that name."""
    return net.split("$")[0]


def read_rows(text):
    rows = []
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            raise AssertionError(f"the sweep printed a line it should not: {line!r}")
        index, device, fingers, finger, where, width, _, rail, refusal = match.groups()
        rows.append(dict(index=int(index), device=device, fingers=int(fingers), finger=float(finger),
                         below=where == "below", width=float(width), rail=rail, refusal=refusal))
    if not rows:
        raise AssertionError("the sweep printed no row")
    return rows


def width_of(device):
    return float(device.parameters["W"].rstrip("u"))


def check_nets(rows, devices):
    """Misses of the drawn rows: every gate, source and drain on its intended net, every unit's
    whole width there, and the bulk tied to the row's rail through its ring."""
    misses = []
    mos = [device for device in devices if device.model in ("sg13_lv_nmos", "sg13_lv_pmos")]
    taps = defaultdict(set)
    for device in devices:
        if device.model in TAPS.values():
            taps[device.nets["m"]].add(base(device.nets["p"]))
            taps[device.nets["p"]].add(base(device.nets["m"]))
    by_gate = defaultdict(list)
    for device in mos:
        by_gate[base(device.nets["g"])].append(device)
    unlabelled = [device.name for device in mos if device.nets["g"].startswith("$")]
    if unlabelled:
        misses.append(f"{len(unlabelled)} devices with an open gate, among them {unlabelled[:5]}")

    dummies = defaultdict(float)
    for row in [row for row in rows if row.get("rail")]:
        k = row["index"]
        for group, drain in (("a", f"da{k}"), ("b", f"db{k}")):
            found = by_gate.get(f"g{group}{k}", [])
            total = sum(width_of(device) for device in found)
            if abs(total - 2 * row["width"]) > 1e-6:
                misses.append(f"row {k}: group {group.upper()} has {total:g} um on its gate, not {2 * row['width']:g}")
            for device in found:
                channel = {base(device.nets["d"]), base(device.nets["s"])}
                if channel != {drain, f"s{k}"} or device.model != f"sg13_lv_{row['device']}":
                    misses.append(f"row {k}: {device.name} of group {group.upper()} on {sorted(channel)}")
                if row["rail"] not in taps[device.nets["b"]]:
                    misses.append(f"row {k}: {device.name}'s bulk {device.nets['b']} is not tied to {row['rail']}")
        dummies[row["rail"]] += 2 * row["width"]
    for rail, width in dummies.items():
        found = by_gate.get(rail, [])
        total = sum(width_of(device) for device in found)
        if abs(total - width) > 1e-6:
            misses.append(f"dummies on {rail}: {total:g} um, not {width:g}")
        for device in found:
            if {base(device.nets["d"]), base(device.nets["s"])} != {rail}:
                misses.append(f"a dummy on {rail} has its channel on {device.nets['d']}, {device.nets['s']}")
    expected = {f"g{group}{row['index']}" for row in rows if row.get("rail") for group in "ab"} | set(dummies)
    stray = sorted(set(by_gate) - expected)
    if stray:
        misses.append(f"devices on gates no row drew: {stray[:5]}")
    return misses


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mos_sweep")
    gds = folder / "sweep.gds"
    result = run_case("mos_sweep.py", gds)
    assert result.returncode == 0 and gds.is_file(), result.stdout + result.stderr
    return folder, gds, read_rows(result.stdout)


def test_every_drawn_row_is_connected_in_the_kit_extraction(sweep):
    folder, gds, rows = sweep
    drawn = [row for row in rows if row["rail"]]
    assert len(drawn) > 200 and len(rows) - len(drawn) > 200
    assert check_nets(rows, extract(gds, folder / "extract")) == []


def test_every_drawn_row_is_clean_in_the_kit_deck(sweep):
    folder, gds, _ = sweep
    assert violations(drc(gds, folder / "drc")) == {}


def test_every_refused_row_names_a_width_or_the_tracks_below(sweep):
    _, _, rows = sweep
    for row in [row for row in rows if row["refusal"]]:
        refusal = row["refusal"]
        named = [float(value) for value in re.findall(r"([0-9.]+) um", refusal.split(";")[-1])]
        assert named, refusal
        for width in named:
            check_unit(row["device"], width, 0.13, row["fingers"])
        if "tracks do not fit" in refusal:
            assert not row["below"] and "below=True" in refusal
    # both the narrow widths the PCell leaves open and the tracks that do not fit are refused
    assert any("without source and drain contacts" in (row["refusal"] or "") for row in rows)
    assert any("tracks do not fit" in (row["refusal"] or "") for row in rows)


# the contact rule that the refusals follow, as read from the PCell

@pytest.mark.parametrize("finger, expected", [
    (0.15, True), (0.155, False), (0.16, True), (0.225, False), (0.22, True), (0.295, False),
    (0.3, True), (0.305, True), (0.5, True),
])
def test_contacted_finger_widths(finger, expected):
    assert contacted(finger) is expected


@pytest.mark.parametrize("finger, below, above", [
    (0.225, 0.22, 0.23), (0.155, 0.15, 0.16), (0.2251, 0.22, 0.23), (0.2249, 0.22, 0.23),
    (0.295, 0.29, 0.3), (0.151, 0.15, 0.16),
])
def test_nearest_contacted_widths_lie_either_side(finger, below, above):
    assert nearest_contacted(finger) == (pytest.approx(below), pytest.approx(above))


@pytest.mark.parametrize("width, fingers, named", [
    (0.9, 4, "the nearest widths that it contacts in 4 fingers are 0.88 um and 0.92 um"),
    (0.155, 1, "the nearest widths that it contacts in 1 finger are 0.15 um and 0.16 um"),
    (0.6002, 4, "the nearest widths that it contacts in 4 fingers are 0.6 um and 0.64 um"),
])
def test_an_open_finger_is_refused_naming_contacted_widths(width, fingers, named):
    with pytest.raises(MosError, match=re.escape(named)):
        check_unit("nmos", width, 0.13, fingers)


# the net reading itself, on made-up extractions

def rows_of(*drawn):
    return [dict(index=k, device="nmos", fingers=1, finger=w, below=True, width=w, rail="vss", refusal=None)
            for k, w in drawn]


def device(name, d, g, s, width, b="$1", model="sg13_lv_nmos"):
    from kit_decks import Device
    return Device(name, model, {"d": d, "g": g, "s": s, "b": b}, {"W": f"{width}u"})


def tap(name, p, m):
    from kit_decks import Device
    return Device(name, "ptap1", {"p": p, "m": m}, {})


def good(k, width):
    return [device(f"A{k}", f"da{k}", f"ga{k}", f"s{k}", 2 * width), device(f"B{k}", f"s{k}", f"gb{k}", f"db{k}", 2 * width),
            device(f"D{k}", "vss", "vss", "vss", 2 * width)]


def test_net_reading_passes_a_connected_row():
    assert check_nets(rows_of((0, 0.2)), good(0, 0.2) + [tap("T", "vss", "$1")]) == []


@pytest.mark.parametrize("change, found", [
    (lambda ds: ds[:0] + [device("A0", "da0", "$7", "s0", 0.4)] + ds[1:], "open gate"),
    (lambda ds: [device("A0", "da0", "ga0", "$9", 0.4)] + ds[1:], "group A"),
    (lambda ds: [device("A0", "da0", "ga0", "s0", 0.2)] + ds[1:], "0.2 um on its gate"),
    (lambda ds: [device("A0", "da0", "ga0", "s0", 0.8)] + ds[1:], "0.8 um on its gate"),
    (lambda ds: ds[:2], "dummies on vss"),
    (lambda ds: [device("A0", "db0", "ga0", "s0", 0.4)] + ds[1:], "group A"),
])
def test_net_reading_finds_each_fault(change, found):
    misses = check_nets(rows_of((0, 0.2)), change(good(0, 0.2)) + [tap("T", "vss", "$1")])
    assert any(found in miss for miss in misses), misses


def test_a_bulk_without_its_tie_is_found():
    misses = check_nets(rows_of((0, 0.2)), good(0, 0.2))
    assert any("not tied" in miss for miss in misses), misses


@pytest.mark.parametrize("text", ["", "row 1 nmos 1 0.2 below 0.2 drawn", "row x nmos 1 0.2 below 0.2 drawn vss",
                                  "Traceback (most recent call last):"])
def test_a_garbled_sweep_line_fails(text):
    with pytest.raises(AssertionError):
        read_rows(text)

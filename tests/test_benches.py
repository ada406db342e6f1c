"""The bench decks that xschem netlists from the testbenches."""

import re

import pytest

FIGURES = {
    "ac": ["idd_ma", "vocm_v", "zt_ohm", "f3db_mhz", "peaking_db"],
    "noise": ["in_rms_na", "onoise_1meg_nv", "in_1meg_pa"],
    "step": ["overshoot_pct", "rise_ps"],
    "supply": ["startup_ns", "psrr_db"],
    "offset": ["vod_mv", "vod_abs_mv"],
}

DUT = "xdut inp inn outp outn vdd 0 tia"

# node, capacitance
CAPACITORS = [("inp", 200e-15), ("inn", 200e-15), ("outp", 50e-15), ("outn", 50e-15)]

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE value (200f, 200e-15, 1.5meg) as a float, or None."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2), 1)


def top_lines(text):
    """The deck's lines outside its .subckt blocks, lower case, blanks dropped."""
    lines, inside = [], False
    for line in text.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif not inside:
            lines.append(" ".join(words))
    return lines


def problems(deck, figures):
    """What is wrong with a netlisted bench deck, or an empty list."""
    if not deck.exists():
        return [f"{deck} is missing"]
    lines = top_lines(deck.read_text())
    found = []

    # device under test
    if DUT not in lines:
        found.append(f"no '{DUT}' line")

    # photodiode and load capacitors
    for node, farads in CAPACITORS:
        matched = False
        for line in lines:
            words = line.split()
            if words[0].startswith("c") and len(words) >= 4 and sorted(words[1:3]) == sorted([node, "0"]):
                value = number(words[3])
                matched = matched or (value is not None and abs(value - farads) < 1e-3 * farads)
        if not matched:
            found.append(f"no {farads * 1e15:g} fF capacitor from {node} to 0")

    # models come from the run, never from the deck
    found += [f"model line '{line}'" for line in lines if line.startswith(".lib")]

    # figures
    named = set()
    for line in lines:
        words = line.split()
        if words[0] == "print":
            named.update(words[1:])
        elif words[0] in ("meas", "measure") and len(words) > 2:
            named.add(words[2])
    found += [f"no figure {name}" for name in figures if name not in named]
    return found


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_netlisted_bench(root, bench):
    assert problems(root / "benches" / f"{bench}.sp", FIGURES[bench]) == []


GOOD = """** sch_path: tb_ac.sch
**.subckt tb_ac
xdut inp inn outp outn vdd 0 tia
Vdd vdd 0 {vdd}
cpdp inp 0 200f m=1
cpdn inn 0 200e-15 m=1
cloadp outp 0 50f m=1
cloadn 0 outn 0.05p
iinp 0 inp dc 0 ac 0.5
.control
op
let idd_ma = -i(vdd) * 1e3
print idd_ma
ac dec 50 1e6 1e11
meas ac zt_ohm find zt at=1e6
.endc
**.ends
.subckt tia inp inn outp outn vdd vss
c1 inp 0 1p
.ends
.end
"""


def test_good_deck(tmp_path):
    deck = tmp_path / "ac.sp"
    deck.write_text(GOOD)
    assert problems(deck, ["idd_ma", "zt_ohm"]) == []


@pytest.mark.parametrize("old, new, complaint", [
    ("print idd_ma\n", "", "no figure idd_ma"),
    ("meas ac zt_ohm", "let zt_ohm", "no figure zt_ohm"),
    ("Vdd vdd 0 {vdd}\n", "Vdd vdd 0 {vdd}\n.lib cornerMOSlv.lib mos_tt\n", "model line"),
    ("outp outn vdd 0 tia", "outn outp vdd 0 tia", "no 'xdut"),
    ("cpdn inn 0 200e-15", "cpdn inn 0 20e-15", "200 fF capacitor from inn"),
    ("cloadp outp 0 50f", "cloadp outp 0 fifty", "50 fF capacitor from outp"),
    ("cpdp inp 0 200f m=1\n", "", "200 fF capacitor from inp"),
])
def test_faulty_deck(tmp_path, old, new, complaint):
    deck = tmp_path / "ac.sp"
    deck.write_text(GOOD.replace(old, new, 1))
    assert any(complaint in problem for problem in problems(deck, ["idd_ma", "zt_ohm"]))


def test_missing_deck(tmp_path):
    assert problems(tmp_path / "ac.sp", ["idd_ma"]) == [f"{tmp_path / 'ac.sp'} is missing"]

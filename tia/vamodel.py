"""The TIA's Verilog-A model: its fit to the extracted netlist, and the check of one against the other.

The fit runs the ac and noise benches on the extracted netlist at each corner of the lock, with
the bench's load and with a heavy one on each output, and fits one parameter set per corner.
DC fixes rf (all the input current flows through it) and ties gm to rout; cin, cout, cf and
rout then follow from a least-squares fit of the complex transimpedance and input impedance at
both loads, each up to twice its -3 dB frequency. A fit at the bench's load alone can't tell
the output capacitance from the transconductance, and its cards lost bandwidth too fast as the
load grew. The tt set goes into models/tia.va as its defaults and every set into
models/tia_corners.spice as a .model card.

The check runs the same two benches on the compiled model and on the extracted netlist, at
either load, and compares |Zt| at 1 MHz, the -3 dB frequency, the peaking, the integrated input
noise, the output common mode and the supply current.
"""

import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
from scipy import optimize

from rhomatch import spice
from rhomatch.kpex import KpexError, number_of
from tia import bench

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "models" / "tia.va"
CARDS = ROOT / "models" / "tia_corners.spice"
RECORD = ROOT / "models" / "tia_fit.toml"
OSDI = ROOT / "build" / "models" / "tia.osdi"
NETLIST = ROOT / "build" / "pex" / "tia.spice"
MODULE = "tia_va"

# model against transistors: (kind, bound)
TOLERANCES = {
    "zt_ohm": ("relative", 0.01),
    "f3db_mhz": ("relative", 0.02),
    "peaking_db": ("absolute", 0.1),
    "in_rms_na": ("relative", 0.03),
    "vocm_v": ("absolute", 0.005),
    "idd_ma": ("relative", 0.01),
}
FIGURES = {"ac": ("zt_ohm", "f3db_mhz", "peaking_db", "idd_ma", "vocm_v"), "noise": ("in_rms_na",)}

# the heaviest load on each output that the model is fitted to and checked at, beside the bench's
# own; a post-amplifier's input can be this heavy
HEAVY_LOAD = 200e-15

# the ac bench's sweep, which the fit evaluates on too
SWEEP = (1e6, 1e11, 50)
# the noise fit leaves out the flicker noise below this
NOISE_FROM_HZ = 3e6
FIT_EVALUATIONS = 2000
PARAMETERS = ("gm", "rout", "cout", "cin", "rf", "cf", "vocm", "idd", "noise_input", "noise_output")


class ModelError(RuntimeError):
    pass


# bench loads

def bench_loads(deck=bench.BENCHES / "ac.sp"):
    """The photodiode and load capacitance on one half in the ac bench, in F."""
    try:
        text = Path(deck).read_text()
    except FileNotFoundError:
        raise ModelError(f"bench deck {deck} is missing; run make benches") from None
    found = {}
    for name, node in (("cpdp", "inp"), ("cloadp", "outp")):
        match = re.search(rf"^{name}\s+{node}\s+0\s+(\S+)", text, re.M | re.I)
        if match is None:
            raise ModelError(f"{deck} has no capacitor {name} from {node} to ground")
        try:
            found[name] = number_of(match.group(1))
        except KpexError as error:
            raise ModelError(f"{deck}: {name}: {error}") from None
    return found["cpdp"], found["cloadp"]


# one half's loop

def half(params, frequency, cpd, cload):
    """(Zt, Zin) of one half at frequency (a number or an array): output and input voltage per
    ampere into the input."""
    s = 2j * numpy.pi * numpy.asarray(frequency)
    feedback = 1 / params["rf"] + s * params["cf"]
    output = 1 / params["rout"] + s * (params["cout"] + cload) + feedback
    denominator = output * (s * (params["cin"] + cpd) + feedback) - feedback * (feedback - params["gm"])
    return (feedback - params["gm"]) / denominator, output / denominator


def frequencies(start=SWEEP[0], stop=SWEEP[1], per_decade=SWEEP[2]):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def figures_of(magnitudes, grid):
    """zt_ohm, peaking_db and f3db_mhz as the ac bench measures them from |Zt| on grid."""
    if len(magnitudes) != len(grid):
        raise ModelError("the response and its frequencies differ in length")
    if len(grid) < 2:
        raise ModelError("the response holds fewer than two frequencies")
    decibels = [20 * math.log10(value) for value in magnitudes]
    reference = decibels[0]
    cut = reference - 3
    crossing = None
    for k in range(1, len(grid)):
        if decibels[k - 1] > cut >= decibels[k]:
            share = (decibels[k - 1] - cut) / (decibels[k - 1] - decibels[k])
            crossing = grid[k - 1] + share * (grid[k] - grid[k - 1])
    if crossing is None:
        raise ModelError("the response never falls 3 dB below its value at the first frequency")
    return {"zt_ohm": magnitudes[0], "peaking_db": max(decibels) - reference, "f3db_mhz": crossing / 1e6}


def response_figures(params, cpd, cload):
    grid = frequencies()
    return figures_of([float(abs(half(params, f, cpd, cload)[0])) for f in grid], grid)


# the fit

def fit_loop(curves, cpd):
    """gm, rout, cout, cin, rf and cf of one half from its curves, each (cload, f3db_mhz,
    [(f, Zt, Zin)]), all taken at the same operating point with different loads."""
    if len(curves) < 2:
        raise ModelError("the fit needs the curves of at least two loads")
    if len({cload for cload, _, _ in curves}) != len(curves):
        raise ModelError("the fit's curves must each have a load of their own")
    for cload, _, curve in curves:
        if len(curve) < 10:
            raise ModelError(f"the ac curve at {cload * 1e15:g} fF holds fewer than ten points")
    _, _, first = curves[0]
    _, zt_dc, zin_dc = first[0]
    zt, zin = zt_dc.real, zin_dc.real
    if not (zt < 0 < zin):
        raise ModelError(f"an inverting half with a positive input resistance was expected, not Zt {zt:.1f} "
                         f"and Zin {zin:.1f} ohm")
    rf = zin - zt
    gf = 1 / rf

    def loop(point):
        go, cin, cout, cf = numpy.exp(point)
        total = (go / gf + 1) / zin
        return {"gm": gf * (1 - zt * total), "rout": 1 / go, "cout": cout, "cin": cin, "rf": rf, "cf": cf}

    # each load's curve up to twice its own -3 dB frequency
    data = []
    for cload, f3db_mhz, curve in curves:
        kept = [(f, a, b) for f, a, b in curve if f <= 2 * f3db_mhz * 1e6]
        f, measured_zt, measured_zin = (numpy.array(column) for column in zip(*kept))
        data.append((cload, f, measured_zt, measured_zin))

    def residuals(point):
        params = loop(point)
        values = []
        for cload, f, measured_zt, measured_zin in data:
            model_zt, model_zin = half(params, f, cpd, cload)
            values += [(model_zt - measured_zt).real / abs(zt), (model_zt - measured_zt).imag / abs(zt),
                       (model_zin - measured_zin).real / zin, (model_zin - measured_zin).imag / zin]
        return numpy.concatenate(values)

    # natural logarithms of go, cin, cout and cf, kept within bounds that no half of this TIA
    # comes near, so that a step of the solver can't overflow
    start = numpy.log([1e-3, 20e-15, 20e-15, 15e-15])
    bounds = (numpy.log([1e-6, 1e-16, 1e-16, 1e-16]), numpy.log([1.0, 1e-11, 1e-11, 1e-11]))
    result = optimize.least_squares(residuals, start, bounds=bounds, method="trf", xtol=1e-12, ftol=1e-12,
                                    gtol=1e-12, max_nfev=FIT_EVALUATIONS)
    if not result.success:
        raise ModelError(f"the fit did not converge: {result.message}")
    params = loop(result.x)
    params["fit_rms"] = float(numpy.sqrt(numpy.mean(result.fun ** 2)))
    return params


def output_referral(params, frequency, cpd):
    """|input current per output current|^2 of one half: a current into the output node, as
    the loop refers it to the input through the input node and the feedback."""
    s = 2j * math.pi * frequency
    feedback = 1 / params["rf"] + s * params["cf"]
    return abs((s * (params["cin"] + cpd) + feedback) / (params["gm"] - feedback)) ** 2


def fit_noise(spectrum, params, cpd, start=NOISE_FROM_HZ):
    """noise_input and noise_output (A2/Hz, each half) from the input-referred density of the
    noise bench's floating source, by least squares in relative error.

    Each half's input-referred PSD is noise_input + noise_output * output_referral; the
    floating source sees the two halves in series, which halves it.
    """
    points = [(output_referral(params, f, cpd), density * density) for f, density in spectrum if f >= start]
    if len(points) < 3:
        raise ModelError(f"the noise spectrum holds fewer than three points from {start:g} Hz")
    referral, psd = (numpy.array(column) for column in zip(*points))
    # rows scaled by 1/psd, so the fit is in relative error
    matrix = numpy.column_stack([numpy.full_like(referral, 0.5), referral / 2]) / psd[:, None]
    found, _, rank, _ = numpy.linalg.lstsq(matrix, numpy.ones_like(psd), rcond=None)
    if rank < 2:
        raise ModelError("the noise fit's two terms can't be told apart")
    for name, value in zip(("input", "output"), found):
        if value <= 0:
            raise ModelError(f"the {name} noise fitted at or below zero ({value:g} A2/Hz)")
    return float(found[0]), float(found[1])


# bench runs

def with_lines(deck, lines, after=None):
    """deck with lines added at the end of its first control block, or after the line after."""
    marker = after if after is not None else ".endc"
    if marker not in deck:
        raise ModelError(f"the bench deck has no line {marker!r}")
    text = "\n".join(lines)
    if after is None:
        return deck.replace(".endc", f"{text}\n.endc", 1)
    return deck.replace(after, f"{after}\n{text}", 1)


def read_columns(path, pairs):
    """Rows of a wrdata file: frequency and pairs values each."""
    try:
        lines = Path(path).read_text().split("\n")
    except FileNotFoundError:
        raise ModelError(f"ngspice wrote no {path}") from None
    rows = []
    for line in lines:
        if not line.strip():
            continue
        try:
            numbers = [float(word) for word in line.split()]
        except ValueError:
            raise ModelError(f"{path}: line not read: {line}") from None
        if len(numbers) != 2 * pairs:
            raise ModelError(f"{path}: {len(numbers)} columns where {2 * pairs} were expected")
        rows.append([numbers[0]] + numbers[1::2])
    if not rows:
        raise ModelError(f"{path} is empty")
    return rows


def with_load(deck, load):
    """deck with load (F) on each output in place of the bench's own capacitors."""
    count = 0
    for name, node in (("cloadp", "outp"), ("cloadn", "outn")):
        deck, found = re.subn(rf"^({name}\s+{node}\s+0\s+)\S+", rf"\g<1>{load:.6g}", deck,
                              flags=re.M | re.I)
        count += found
    if count != 2:
        raise ModelError("the bench deck has no capacitors cloadp and cloadn from outp and outn to ground")
    return deck


def measure(corner, netlist, folder, osdi=(), load=None):
    """The ac and noise benches at corner: their figures, the ac curve and the noise spectrum.
    load (F) replaces the bench's own capacitance on each output."""
    folder = Path(folder)
    if corner not in bench.corners():
        raise ModelError(f"the lock has no corner {corner}")
    ac = with_lines(bench.deck("ac", corner, netlist),
                    ["let vod = v(outp) - v(outn)", "let vid = v(inp) - v(inn)",
                     "wrdata curve.txt real(vod) imag(vod) real(vid) imag(vid)"])
    noise = with_lines(bench.deck("noise", corner, netlist), ["wrdata spectrum.txt inoise_spectrum"],
                       after="setplot noise1")
    if load is not None:
        ac, noise = with_load(ac, load), with_load(noise, load)
    found = {}
    for name, deck in (("ac", ac), ("noise", noise)):
        output = spice.run(deck, folder / name, osdi=osdi)
        values = bench.figures(output)
        missing = [figure for figure in FIGURES[name] if figure not in values]
        if missing:
            raise ModelError(f"the {name} bench at {corner} printed no {', '.join(missing)}; "
                             f"see {folder / name / 'run.out'}")
        found.update({figure: values[figure] for figure in FIGURES[name]})
    curve = [(f, complex(a, b), complex(c, d)) for f, a, b, c, d in read_columns(folder / "ac" / "curve.txt", 4)]
    spectrum = [(f, density) for f, density in read_columns(folder / "noise" / "spectrum.txt", 1)]
    return {"figures": found, "curve": curve, "spectrum": spectrum}


def model_netlist(corner, folder, cards=CARDS):
    """A netlist of subcircuit tia that holds the model with its card for corner."""
    text = Path(cards).read_text() if Path(cards).is_file() else None
    if text is None:
        raise ModelError(f"model cards {cards} are missing; run python3 -m tia.vamodel fit")
    if not re.search(rf"^\.model\s+tia_{corner}\s+{MODULE}\b", text, re.M):
        raise ModelError(f"{cards} has no card tia_{corner}")
    path = Path(folder) / "tia_model.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* the Verilog-A model of the TIA with its {corner} card\n"
                    f".include {Path(cards).resolve()}\n"
                    ".subckt tia inp inn outp outn vdd vss\n"
                    f"Ntia inp inn outp outn vdd vss tia_{corner}\n"
                    ".ends\n")
    return path


def pool_map(function, items):
    items = list(items)
    with ThreadPoolExecutor(spice.workers(len(items))) as pool:
        return list(pool.map(function, items))


# writing the model

def number(value):
    return f"{value:.6e}"


def fit(netlist, folder, corners=None):
    """One fitted parameter set per corner, with the extracted figures that it was fitted to,
    at the bench's load and at the heavy one."""
    corners = list(corners or bench.corners())
    cpd, cload = bench_loads()
    loads = {"bench": cload, "heavy": HEAVY_LOAD}
    jobs = [(corner, kind) for corner in corners for kind in loads]
    runs = dict(zip(jobs, pool_map(lambda job: measure(job[0], netlist, Path(folder) / f"{job[0]}_{job[1]}",
                                                       load=loads[job[1]]), jobs)))
    fitted = {}
    for corner in corners:
        light, heavy = runs[(corner, "bench")], runs[(corner, "heavy")]
        curves = [(loads[kind], runs[(corner, kind)]["figures"]["f3db_mhz"], runs[(corner, kind)]["curve"])
                  for kind in loads]
        params = fit_loop(curves, cpd)
        noise_input, noise_output = fit_noise(light["spectrum"], params, cpd)
        params.update(vocm=light["figures"]["vocm_v"], idd=light["figures"]["idd_ma"] * 1e-3,
                      noise_input=noise_input, noise_output=noise_output)
        fitted[corner] = {"params": params, "extracted": light["figures"],
                          "model": response_figures(params, cpd, cload),
                          "extracted_heavy": heavy["figures"],
                          "model_heavy": response_figures(params, cpd, HEAVY_LOAD)}
    return fitted


def write(fitted, source, model=MODEL, cards=CARDS, record=RECORD):
    """tt's set as the model's defaults, a .model card per corner and the record of the fit."""
    if "tt" not in fitted:
        raise ModelError("the fit has no tt set for the model's defaults")
    kinds = ("extracted", "model", "extracted_heavy", "model_heavy")
    for corner, entry in fitted.items():
        missing = [kind for kind in ("params", *kinds) if kind not in entry]
        if missing:
            raise ModelError(f"the fit at {corner} has no {', '.join(missing)}")
    text = Path(model).read_text()
    block = re.search(r"( *)// begin fitted\n(.*?)\n *// end fitted", text, re.S)
    if block is None:
        raise ModelError(f"{model} has no begin fitted / end fitted block")
    indent = block.group(1)
    lines = []
    for line in block.group(2).split("\n"):
        match = re.match(r"\s*parameter real (\w+) = \S+ (from .*);$", line)
        if match is None or match.group(1) not in PARAMETERS:
            raise ModelError(f"{model}: line not read in the fitted block: {line}")
        lines.append(f"{indent}parameter real {match.group(1)} = "
                     f"{number(fitted['tt']['params'][match.group(1)])} {match.group(2)};")
    text = text[:block.start(2)] + "\n".join(lines) + text[block.end(2):]
    Path(model).write_text(text)

    head = [f"* .model cards of {MODULE} (models/tia.va), one for each corner of the lock",
            f"* generated by python3 -m tia.vamodel fit from {source}; do not edit"]
    body = []
    for corner, entry in fitted.items():
        body.append(f".model tia_{corner} {MODULE}")
        body += [f"+ {name}={number(entry['params'][name])}" for name in PARAMETERS]
    Path(cards).write_text("\n".join(head + body) + "\n")

    out = [f"# the fit of models/tia.va, generated by python3 -m tia.vamodel fit from {source}",
           "# extracted: the benches on the extracted netlist; model: the fitted loop, worked out by the fit;",
           f"# _heavy: the same with {HEAVY_LOAD * 1e15:g} fF on each output in place of the bench's load"]
    for corner, entry in fitted.items():
        out.append(f"\n[{corner}]")
        out.append("fit_rms = " + number(entry["params"]["fit_rms"]))
        for kind in kinds:
            pairs = ", ".join(f"{name} = {entry[kind][name]:.6g}" for name in sorted(entry[kind]))
            out.append(f"{kind} = {{ {pairs} }}")
    Path(record).write_text("\n".join(out) + "\n")


def read_record(record=RECORD):
    try:
        return tomllib.loads(Path(record).read_text())
    except FileNotFoundError:
        raise ModelError(f"fit record {record} is missing; run python3 -m tia.vamodel fit") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"fit record {record} can't be read: {error}") from None


# the check

def extremes(by_corner):
    """(corner of least bandwidth, corner of most peaking); a tie goes to the first listed."""
    if not by_corner:
        raise ModelError("no corner to choose from")
    for name in ("f3db_mhz", "peaking_db"):
        missing = [corner for corner, figures in by_corner.items() if name not in figures]
        if missing:
            raise ModelError(f"no {name} at {', '.join(missing)}")
    corners = list(by_corner)
    least = min(corners, key=lambda corner: by_corner[corner]["f3db_mhz"])
    most = max(corners, key=lambda corner: by_corner[corner]["peaking_db"])
    return least, most


def compare(model, transistors, tolerances=TOLERANCES):
    """A row per figure: (name, model, transistors, error, bound, passed); a missing figure fails."""
    rows = []
    for name, (kind, bound) in tolerances.items():
        for side, figures in (("model", model), ("transistor netlist", transistors)):
            if name not in figures or not math.isfinite(figures[name]):
                raise ModelError(f"the {side} gave no {name}")
        ours, theirs = model[name], transistors[name]
        if kind == "relative":
            if theirs == 0:
                raise ModelError(f"{name} of the transistor netlist is zero, so no relative error")
            error = abs(ours - theirs) / abs(theirs)
        else:
            error = abs(ours - theirs)
        rows.append((name, ours, theirs, error, bound, error <= bound))
    return rows


def transistor_runs(netlist, folder, corners=None, load=None):
    """The benches on the transistor netlist, by corner; load (F) in place of the bench's own."""
    if not Path(netlist).is_file():
        raise ModelError(f"transistor netlist {netlist} is missing; run make pex")
    corners = list(corners or bench.corners())
    runs = pool_map(lambda corner: measure(corner, netlist, Path(folder) / corner, load=load), corners)
    return dict(zip(corners, runs))


def model_runs(osdi, cards, folder, corners=None, load=None):
    """The benches on the compiled model with each corner's card, by corner."""
    if not Path(osdi).is_file():
        raise ModelError(f"compiled model {osdi} is missing; run make models")
    corners = list(corners or bench.corners())
    runs = pool_map(lambda corner: measure(corner, model_netlist(corner, Path(folder) / corner, cards),
                                           Path(folder) / corner, osdi=(osdi,), load=load), corners)
    return dict(zip(corners, runs))


def check(netlist=NETLIST, osdi=OSDI, cards=CARDS, folder=None, corners=None, transistors=None, load=None):
    """Model against transistors at every corner: {corner: rows}, and the two extreme corners.
    transistors may hold runs of transistor_runs already made, at the same load."""
    folder = Path(folder)
    if transistors is None:
        transistors = transistor_runs(netlist, folder / "transistors", corners, load)
    corners = list(corners or transistors)
    missing = [corner for corner in corners if corner not in transistors]
    if missing:
        raise ModelError(f"no transistor run at {', '.join(missing)}")
    models = model_runs(osdi, cards, folder / "model", corners, load)
    rows = {corner: compare(models[corner]["figures"], transistors[corner]["figures"]) for corner in corners}
    named = extremes({corner: run["figures"] for corner, run in transistors.items()})
    return rows, named


def failures(rows):
    return [f"{corner} {row[0]}" for corner, corner_rows in rows.items() for row in corner_rows if not row[5]]


def table(rows, named):
    lines = []
    least, most = named
    for corner, corner_rows in rows.items():
        notes = [note for note, pick in (("least bandwidth", least), ("most peaking", most)) if pick == corner]
        label = corner + (f" ({', '.join(notes)})" if notes else "")
        for name, ours, theirs, error, bound, passed in corner_rows:
            kind = TOLERANCES[name][0]
            shown = f"{100 * error:.2f} %" if kind == "relative" else f"{error:.3f}"
            limit = f"{100 * bound:g} %" if kind == "relative" else f"{bound:g}"
            lines.append(f"{label:32} {name:11} model {ours:10.4g} transistors {theirs:10.4g} "
                         f"error {shown:>9} of {limit:>5} {'pass' if passed else 'FAIL'}")
    return "\n".join(lines)


SHOWN = (("zt_ohm", "Zt (ohm)", "{:.1f}"), ("f3db_mhz", "-3 dB (MHz)", "{:.1f}"),
         ("peaking_db", "peaking (dB)", "{:.3f}"), ("in_rms_na", "noise (nA)", "{:.2f}"))


def rst(checks, run):
    """The comparison as a reStructuredText list-table, for doc/design.rst. checks holds
    (load in F, rows, named) for each load, and the table has a row for each corner and load."""
    lines = [f".. list-table:: Model and extracted transistor netlist ({run})", "   :header-rows: 1", "",
             "   * - Corner", "     - Load (fF)"]
    for _, title, _ in SHOWN:
        lines += [f"     - {title}, model", f"     - {title}, transistors"]
    corners = list(checks[0][1])
    for corner in corners:
        for load, rows, named in checks:
            if corner not in rows:
                raise ModelError(f"the check at {load * 1e15:g} fF has no {corner}")
            found = {row[0]: row for row in rows[corner]}
            notes = [note for note, pick in zip(("least bandwidth", "most peaking"), named) if pick == corner]
            lines.append(f"   * - {corner}" + (f" ({', '.join(notes)})" if notes else ""))
            lines.append(f"     - {load * 1e15:g}")
            for name, _, form in SHOWN:
                lines += [f"     - {form.format(found[name][1])}", f"     - {form.format(found[name][2])}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tia.vamodel")
    parser.add_argument("action", choices=("fit", "check"))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--osdi", default=str(OSDI))
    parser.add_argument("--folder", default=str(ROOT / "build" / "models" / "runs"))
    parser.add_argument("--source", default="build/pex/tia.spice",
                        help="how the written files name the netlist that was fitted")
    parser.add_argument("--rst", help="also write the comparison as a table into this file")
    parser.add_argument("--run", default="the last check", help="how the table names its run")
    args = parser.parse_args(argv)
    try:
        if args.action == "fit":
            fitted = fit(args.netlist, Path(args.folder) / "fit")
            write(fitted, args.source)
            for corner, entry in fitted.items():
                for kind in ("extracted", "model", "extracted_heavy", "model_heavy"):
                    print(corner, kind, {k: round(v, 4) for k, v in entry[kind].items()})
                print(corner, f"fit rms {entry['params']['fit_rms']:.2e}")
            return 0
        checks = []
        for load in (bench_loads()[1], HEAVY_LOAD):
            rows, named = check(args.netlist, args.osdi, CARDS, Path(args.folder) / f"check_{load * 1e15:g}f",
                                load=load)
            checks.append((load, rows, named))
    except (ModelError, bench.BenchError, spice.SpiceError) as error:
        print(f"tia.vamodel: {error}", file=sys.stderr)
        return 1
    failed = []
    for load, rows, named in checks:
        print(f"with {load * 1e15:g} fF on each output")
        print(table(rows, named))
        failed += [f"{item} at {load * 1e15:g} fF" for item in failures(rows)]
    if args.rst:
        Path(args.rst).write_text(rst(checks, args.run))
    if failed:
        print(f"tia.vamodel: the model misses the transistor netlist on {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

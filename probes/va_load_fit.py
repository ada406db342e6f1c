"""The Verilog-A model's loop against the extracted netlist at loads from 50 fF to 300 fF a side,
fitted at one load or at two, and with a second pole in two places.

Run: build/venv/bin/python probes/va_load_fit.py [FOLDER]
"""
import sys
from pathlib import Path

import numpy
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tia import bench, vamodel  # noqa: E402

LOADS = (50e-15, 100e-15, 150e-15, 200e-15, 300e-15)
CORNERS = ("tt", "ss_cold", "ff_cold")


def nodal(matrix):
    """Zt and Zin of one half from its admittance matrix: node 0 is the input, the last node the
    output, and one ampere goes into the input."""
    drive = numpy.zeros(matrix.shape[:-1], complex)
    drive[..., 0] = 1
    voltages = numpy.linalg.solve(matrix, drive[..., None])[..., 0]
    return voltages[..., -1], voltages[..., 0]


def loop(p, s, cpd, cload, gm=None):
    """The model's own loop."""
    gm = p["gm"] if gm is None else gm
    feedback = p["gf"] + s * p["cf"]
    matrix = numpy.zeros(s.shape + (2, 2), complex)
    matrix[..., 0, 0] = s * (p["cin"] + cpd) + feedback
    matrix[..., 0, 1] = -feedback
    matrix[..., 1, 0] = gm - feedback
    matrix[..., 1, 1] = p["go"] + s * (p["cout"] + cload) + feedback
    return nodal(matrix)


def gm_pole(p, s, cpd, cload):
    """The loop with a pole in the transconductance."""
    return loop(p, s, cpd, cload, gm=p["gm"] / (1 + s * p["tau"]))


def output_wire(p, s, cpd, cload):
    """The loop with a resistance between the drains (cdrain) and the output pin, where the
    feedback network and the load sit (cpin)."""
    feedback = p["gf"] + s * p["cf"]
    matrix = numpy.zeros(s.shape + (3, 3), complex)
    matrix[..., 0, 0] = s * (p["cin"] + cpd) + feedback
    matrix[..., 0, 2] = -feedback
    matrix[..., 1, 0] = p["gm"]
    matrix[..., 1, 1] = p["go"] + s * p["cdrain"] + p["gwire"]
    matrix[..., 1, 2] = -p["gwire"]
    matrix[..., 2, 0] = -feedback
    matrix[..., 2, 1] = -p["gwire"]
    matrix[..., 2, 2] = p["gwire"] + s * (p["cpin"] + cload) + feedback
    return nodal(matrix)


START = {"gm": 5e-3, "go": 3e-4, "cin": 40e-15, "gf": 2.3e-4, "cf": 20e-15}
FORMS = {
    "the model's loop": (loop, {**START, "cout": 80e-15}),
    "with a pole in gm": (gm_pole, {**START, "cout": 80e-15, "tau": 10e-12}),
    "with an output wire": (output_wire, {**START, "cdrain": 60e-15, "cpin": 20e-15, "gwire": 1e-2}),
}


def fit(form, start, runs, loads, cpd):
    """Every parameter free, on the complex Zt and Zin at loads, each up to twice its -3 dB."""
    names = list(start)
    data = []
    for load in loads:
        run = runs[load]
        kept = [row for row in run["curve"] if row[0] <= 2 * run["figures"]["f3db_mhz"] * 1e6]
        data.append((load, *(numpy.array(column) for column in zip(*kept))))
    scale_zt, scale_zin = abs(data[0][2][0]), abs(data[0][3][0])

    def residuals(point):
        p = dict(zip(names, numpy.exp(point)))
        values = []
        for load, f, zt, zin in data:
            model_zt, model_zin = form(p, 2j * numpy.pi * f, cpd, load)
            values += [(model_zt - zt).real / scale_zt, (model_zt - zt).imag / scale_zt,
                       (model_zin - zin).real / scale_zin, (model_zin - zin).imag / scale_zin]
        return numpy.concatenate(values)

    result = optimize.least_squares(residuals, numpy.log([start[name] for name in names]), method="trf",
                                    xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=5000)
    return dict(zip(names, numpy.exp(result.x)))


def figures(form, p, cpd, load):
    grid = vamodel.frequencies()
    zt, _ = form(p, 2j * numpy.pi * numpy.array(grid), cpd, load)
    return vamodel.figures_of([float(value) for value in numpy.abs(zt)], grid)


def main(folder):
    cpd, bench_load = vamodel.bench_loads()
    jobs = [(corner, load) for corner in CORNERS for load in LOADS]
    measured = vamodel.pool_map(lambda job: vamodel.measure(job[0], vamodel.NETLIST,
                                                            Path(folder) / f"{job[0]}_{job[1] * 1e15:g}f",
                                                            load=job[1]), jobs)
    runs = dict(zip(jobs, measured))
    print("-3 dB error (%) and peaking error (dB) of each form against the extracted netlist, by load (fF)")
    print(f"{'form':22} {'fitted at':14} {'corner':8} " + " ".join(f"{load * 1e15:>14g}" for load in LOADS))
    for fitted_at in ((bench_load,), (bench_load, vamodel.HEAVY_LOAD)):
        label = " and ".join(f"{load * 1e15:g}" for load in fitted_at) + " fF"
        for name, (form, start) in FORMS.items():
            for corner in CORNERS:
                by_load = {load: runs[(corner, load)] for load in LOADS}
                p = fit(form, start, by_load, fitted_at, cpd)
                cells = []
                for load in LOADS:
                    model = figures(form, p, cpd, load)
                    extracted = by_load[load]["figures"]
                    cells.append(f"{100 * (model['f3db_mhz'] / extracted['f3db_mhz'] - 1):+6.2f}/"
                                 f"{model['peaking_db'] - extracted['peaking_db']:+.3f}")
                print(f"{name:22} {label:14} {corner:8} " + " ".join(f"{cell:>14}" for cell in cells))
                if name == "with an output wire" and len(fitted_at) == 2:
                    print(f"{'':46} wire {1 / p['gwire']:.1f} ohm, cdrain {p['cdrain'] * 1e15:.1f} fF, "
                          f"cpin {p['cpin'] * 1e15:.1f} fF, gm {p['gm'] * 1e3:.2f} mS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "probes" / "va_load_fit"))

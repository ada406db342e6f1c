# rhomatch

rhomatch is a Python library on `klayout.db` that draws matched devices on IHP SG13G2
from the kit's own SG13_dev PCells: segmented rppd arrays, common-centroid cap_cmim
rows, interleaved MOS pairs and mirrors with dummies, and closed guard rings. Its proof is a
differential shunt-feedback TIA for a lidar receiver, signed off after extraction over
corners and mismatch. The design is described in `doc/design.rst`, and the findings of
the design reviews with the runs behind them in `doc/design_review.rst`.

## Running it

Two commands set up a fresh machine and run everything:

    make signoff    # builds every layout and netlist, then runs signoff on every configuration
    make test       # builds the same, then runs the project's tests (pytest)

Both install what they use on the first run (`scripts/setup.sh`: Debian packages if
missing, a Python venv in `build/venv` with CACE, and klayout-pex in `build/kpex`). CI runs
`.ci/run`, which installs the Debian packages that make needs, calls `make test`, runs
`signoff run signoff/tia.toml` whole and `signoff run signoff/example.toml` on the
example block of the library (below), runs the CACE table whole at tt on the schematic and
on the extracted netlist (`make cace-runs CACE_CORNER=tt`) and prints its summaries and verdict, then
prints `signoff/pending` and the extraction that each cell was signed off on. It prints
the cores it had and the time of each part.

signoff's DRC leaves out the kit's antenna rules, so `make test` runs them on every built
layout (`tests/test_antenna.py`). The layouts are taken from the `[library]` layout
pattern and `[[cell]]` names of each configuration in `signoff/`, so a listed cell whose
GDS is missing fails, and each run's report is read marker by marker and must hold none.
The density rules are left for a finished tile, because signoff runs DRC on a block
without them and none of these cells is one. `pytest tests/test_antenna.py` at commit
4876206 took 32 s on this machine's eight cores, about 3 s a layout (TIA design,
Antenna rules).

`make datasheet RUN="..."` runs the CACE table at all seven corners on both netlists and
writes `doc/datasheet.rst` and its plots in `doc/datasheet/` from those runs and the last
signoff run's `report.json`; RUN names that run.

Builds run side by side on the cores that the process may use, and so do the project's own
ngspice runs, each with one thread. CI must finish within 60 minutes on eight cores or on
two, and should stay under 40. On this machine's eight cores (clean clone at commit
dbf0425) it took 20 min 39 s: 568 s for `make test`, 586 s for the TIA's signoff, 7 s for
the example's and 78 s for CACE at tt. On two of its cores (`taskset -c 0,1`, clean clone
at commit fc9f562, before the antenna rules and the model's second load were added) it
took 33 min 8 s: 566 s, 1304 s, 11 s and 107 s. The runs are listed in the design review
(Review of the TIA's views, Review of a third block, and CI on a two-core machine).

## Using the library in your own block

A cell script runs under KLayout, which loads the kit's SG13_dev PCells from `KLAYOUT_PATH`.
KLayout has its own Python and does not see `build/venv`, so the folder that holds
`rhomatch/` (this checkout) goes into `KLAYOUT_PYTHONPATH`:

    export PDK_ROOT=/opt/pdk
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout KLAYOUT_PYTHONPATH=$PWD \
      klayout -zz -r examples/matched_block.py -rd out=block.gds

`examples/matched_block.py` draws a 1:3 rppd pair, a common-centroid nmos pair in a p+
ring, a 1:4 pmos mirror in an n+ ring and a 1:2 cap_cmim pair with the library alone, each
into a sub-cell of its own, places them side by side and draws each sub-cell's pins again
in the top cell as its ports (`route.lift_pins`). Last it draws the top cell's outline on
the kit's prBoundary layer (`kit.draw_boundary()`), from which its LEF takes its size. Its
MOS rows and rings sit at the least gap and clearance that the library names. The tests run
it and read its GDS back, and `signoff run signoff/example.toml` signs it off against its
schematic (`examples/matched_block.spice`, typed out by `examples/matched_block_netlist.py`)
with DRC, LVS, extraction, its LEF (`lef/matched_block.lef`, below) and a bench of the four
ratios (`examples/matched_block_ratios.sp`).
The steps for each part are:

| Part | Place | Route | Tie | Least gap or clearance |
| --- | --- | --- | --- | --- |
| rppd row | `ResistorRow(kit, sequence, width, length, gap, cell=...)` | `route_series()`: series chains, chain ends led out | `tie_dummies(y)` to a tap's Metal1 at y | 0.82 um (`resistor.least_gap()`) |
| cap_cmim row | `CapacitorRow(kit, sequence, side, gap, cell=...)` | `route()`: plate stacks and one track per group and plate; `route(common="bottom")` joins that plate of every group on one track | `tie_dummies(y)` | the gap that its routing takes: 1.99 um for 2 um units, 1.68 um for 5 um (`capacitor.routed_gap`) |
| MOS row | `MosRow(kit, device, sequence, width, length, fingers, gap, cell=...)` | `wire(nets, rail)`: source, drain and gate tracks | dummies on the rail by `wire` | nmos 0.61 um, pmos 0.67 um (`mos.least_gap(device)`) |
| ring or tap | `guard.around_row(kit, kind, row, tracks, rail, clear)`, `guard.ring(...)`, `guard.strip(...)` | | `around_row` ties the ring to the rail's track | ptap1 around nmos 0.21 um, ntap1 around pmos 0.24 um, either around the other device 0.55 um (`guard.least_clearance(kind, device)`) |

Sequences come from `rhomatch.patterns.common_centroid_row`, which arranges at most 20
units, or 21 with one odd group. Every row and ring has a `bbox` (a `klayout.db.DBox` in
um) of all it has drawn, and `Kit.cell(name)` makes a sub-cell to draw into. A pmos row
sits in one NWell of its own.

Every row, ring and strip also has a `boundary`, a `klayout.db.DBox` in um that holds half
the kit's least space to a neighbour on any net for every layer it draws (for a strip it
is carried on the Metal1 box that `guard.strip` returns). `Kit.boundary(cell)` gives the
same for a whole sub-cell, so parts and sub-cells placed with their boundaries touching
are clean in the kit's DRC deck whatever their neighbours hold. The wells set most of it:
an n+ ring's boundary lies 1.84 um outside its active area, for the nBuLay that the ntap1
PCell draws. `Kit.draw_boundary(cell)` draws the box on prBoundary (189/0), in the top cell
unless another is given, and replaces any prBoundary drawn there before.

The library takes the sizes and places below and draws each of them clean and connected.
Anything else is refused before it is drawn, and the refusal names a value that passes
every check of the call. A value off the kit's 5 nm grid is refused rather than snapped,
since snapping would change the device or move every shape placed there.

| Value | Taken | Refused, for example |
| --- | --- | --- |
| MOS unit width (`width` is the unit's whole width, over all its fingers) | fingers of 0.15 um or more on the grid that the kit's PCell contacts: every finger from 0.3 um up, and under 0.3 um those an even number of grid steps under it (0.15, 0.16 to 0.29 um) | 0.9 um in 4 fingers, "the nearest widths that it contacts in 4 fingers are 0.88 um and 0.92 um" |
| MOS source and drain tracks across the unit (`wire`) | as many as fit on the unit's active area, 0.2 um wide and 0.3 um apart | 0.15 um in 1 finger, "a unit of 1.495 um in 1 finger carries them, or they can run under the row (below=True)" |
| MOS gate length | 0.13 um and up | 0.125 um, "the least length is 0.13 um" |
| rppd unit | 1 um to 1000 um wide, 0.5 um to 1000 um long | 0.495 um long, "under the kit's least 0.5 um" |
| cap_cmim unit side | 1.145 um to 75 um | 1.14 um, "the least side is 1.145 um" |
| gaps and clearances | the least value of the table above and up | a pmos gap of 0.61 um, "the least gap is 0.67 um" |
| places: a row's `left`, `bottom` or `centre`, a ring's or tap's edges, the `y` of `tie_dummies`, `Kit.place` | any point on the grid | 20.999 um, "the nearest values on it are 20.995 um and 21 um" |
| unit counts of `common_centroid_row` | at most one odd group | A 3 and B 5, "the doubled split A 6, B 10 has no odd group, and this generator arranges it"; where no split of the ratio fits, a row of the counts asked for whose groups share one centroid, to give as a sequence |

The routing of each array, where each least value comes from and how the kit's PCell
sets the contacted widths are described in `doc/design.rst` (The library's rows).

A routed cap_cmim row adds wiring between each group's plates that does not follow its
unit count, so the group whose tracks lie further out reads high. On klayout-pex's
extraction, with one group's top plate driven at a time, the ratio error at the least
routed gap is (`probes/cap_row_ratio.py` at eb40035):

| Row | 2 um units | 5 um units | 10 um units |
| --- | --- | --- | --- |
| 1:2, a track per group and plate | +1.41 % | +0.31 % | +0.10 % |
| 2:3, a track per group and plate | +0.59 % | +0.08 % | +0.01 % |
| 2:3, one bottom track (`route(common="bottom")`) | +1.40 % | +0.24 % | +0.09 % |

A ratio that must hold to a few tenths of a percent therefore takes units of 5 um or more.

The size of a matched unit comes from `rhomatch.scaling`: equations 7.4 (a capacitor pair)
and 7.5 (a resistor pair) of The Art of Analog Layout (Hastings), section 7.2.1, each with
its k_a and k_p, equations 7.6A and 7.6B and the width that takes the larger of the two,
and the ratios of two drawn widths, lengths or rectangles under a process bias (section
7.2.2). `make unit-width PAIR="100000 100000" REFERENCE="6 10000"` prints the width of a
matched rppd pair by 7.6A and 7.6B, from a pair that matches as wanted (6 um at 10 kOhm
here, the text's example), and what the kit's mismatch model gives for both. The kit's
constants are in the design description (Unit sizing): for rppd k_a = 0.117 ohm um^2 and
k_p = 0.052 ohm um^3, for cap_cmim k_a = 3.0e-4 fF on the area part of C and k_p = 0.

`python3 -m rhomatch.lef GDS CELL OUT --netlist NETLIST --power vdd --ground vss` writes a
block's LEF abstract from its GDS, and `make lef` writes the example's this way into
`build/lef/matched_block.lef`. The pins are the labelled pin shapes of the top cell, in the
order and with the directions of the netlist's `.subckt`, and every other piece of metal is
under an obstruction. The netlist must give every port a direction, as xschem writes it: one
`*.PININFO` line (`ga:I da:O vdd:B`) or `*.ipin`, `*.opin` and `*.iopin` lines after the
`.subckt` line. A netlist without them is refused, and `examples/matched_block_netlist.py`
shows the first form.

A supply named by `--power` or `--ground` becomes one PIN with a PORT for each of its pin
shapes. The example's vss has three, one in each part that taps the substrate. A block that
must be fed at exactly one point names that net with `--single NET` as well, and the writer
then refuses it unless it is one pin shape, naming every shape it found. The TIA's `make lef`
does this for vdd and vss, so a block that feeds matched halves from a star point can't be
offered a second feed.

The macro's SIZE, ORIGIN and FOREIGN come from the top cell's own prBoundary shape (189/0,
or 189/4 as the kit's standard cells draw it). A second prBoundary shape, one that is not a
rectangle, or anything drawn outside it is refused. A top cell without prBoundary takes its
bounding box, which is tighter than the spaces its neighbours need.

## Tools the project needs

| Tool | Use |
| --- | --- |
| `signoff` | the sign-off: DRC, LVS, extraction, the specification's rows over corners and mismatch, and the faults. Only a run whose last line is `SIGNOFF PASS` is signed off. |
| KLayout | the cell scripts in `cells/`, run as `klayout -zz -r` with the kit's PCells |
| xschem | schematics in `xschem/`, netlisted for LVS with the project's `xschemrc` |
| ngspice | benches and the project's own checks |
| OpenVAF | `make models`: the TIA's Verilog-A model (`models/tia.va`) compiled to `build/models/tia.osdi`, which ngspice loads |
| CACE | the datasheet: `cace/tia.yaml` drives the same testbenches as signoff, on the schematic and on the extracted netlist. Pinned (2.13.0) in `pyproject.toml` and installed into `build/venv` by `scripts/setup.sh`; where it does not install, the plain ngspice runner of `tia.cace` runs the same table and the datasheet says so. |
| klayout-pex | `make pex`: every cell's extraction with wire resistance (2.5D engine, RC mode), reconciled by `rhomatch.kpex`; sign-off runs on it. Pinned in `scripts/setup.sh` and installed in its own venv, as it needs Python 3.12 or later. |
| Magic, Netgen | used by `signoff` for LVS, and for the extraction that klayout-pex's is compared with and that a cell falls back to |
| ihp-sg13g2 | the process kit, under `$PDK_ROOT` (default `/opt/pdk`) |

These come with the machine and are not installed by the project, except klayout-pex and CACE.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `rhomatch/` | the library: kit access, patterns, resistor, capacitor and MOS rows, guard rings, routing, unit sizing by the mismatch equations, gm/ID tables, ngspice runs and the corners of a limits file |
| `tia/` | the TIA's design code (the parameter file's reader, sizing, benches, typed-out schematics, the comparison of two extractions of the feedback network, signoff's decks from the testbench templates, the CACE table and its runs, and the datasheet writer), which the library never imports |
| `params/tia.toml` | the one parameter file that schematics, layouts and benches read, written by `make sizing` |
| `cells/` | one script per cell, with its matching intent (`CELL.toml`) beside it |
| `xschem/` | schematics, most typed out from the parameter file by the scripts beside them |
| `cace/` | the CACE table `tia.yaml`, typed out from the locked limits by `python3 -m tia.cace table`, and the testbenches (`templates/tb_*.sch`), which carry CACE's placeholders |
| `benches/` | signoff's ngspice decks, which make writes from the testbenches (not committed) |
| `doc/datasheet.rst` | the datasheet, written by `make datasheet`, with its plots in `doc/datasheet/` |
| `lef/` | the LEF abstracts of the TIA (`tia.lef`) and of the example block (`matched_block.lef`), written by `make lef` from their GDS; signoff compares each with the one just built |
| `models/` | the TIA's Verilog-A model, its `.model` card for each corner and the record of its fit, written by `make va-fit` from the extracted netlist with the bench's 50 fF and with 200 fF on each output; the model holds its tolerances over that range at every corner (TIA design, Verilog-A model) |
| `signoff/` | the sign-off configurations (the TIA's and the example block's), the locked limits and the pending list |
| `tests/` | pytest tests, cases written by the project (`cases/`), files taken from tool runs (`fixtures/`) and the fault patches (`faults/`) |
| `examples/` | a block drawn with the library alone, as a user of the library would write it, with its typed-out schematic and the bench of its ratios |
| `rhomatch/tables/` | gm/ID tables of the kit's lv devices, written by `make tables` |
| `scripts/`, `probes/` | set-up, sizing calculations, the extraction table from a signoff run, and short ngspice runs behind figures in the docs |

`signoff/pending` lists everything that is not built or not met yet, each with its
reason. A release needs it empty.

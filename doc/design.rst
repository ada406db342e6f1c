TIA design
==========

The TIA is a differential shunt-feedback amplifier with two identical halves and one
shared bias. Each half is an NMOS common-source stage with a PMOS current-source load,
and a feedback network of Rf in parallel with Cf runs from its output back to its
input. At DC no current flows in Rf, so each input sits at its output voltage and the
NMOS device is biased as a diode through Rf. The whole circuit is drawn as xschem
schematics and simulated at the seven corners of the lock before layout. Its four
sub-cells and the top cell that joins them pass DRC and LVS, and every row of the
specification is met after extraction of the whole layout with wire resistance.

Circuit
-------

The schematic hierarchy follows the planned layout cells, so each cell's schematic
will also be its LVS netlist. Every schematic is typed out from ``params/tia.toml``
by ``xschem/tia_sch.py`` (and ``xschem/tia_feedback_sch.py``), and every matched
device is drawn as repeated equal units.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - ``tia``
     - inp inn outp outn vdd vss
     - the four cells below, joined by the mirror gate net ``pb``
   * - ``tia_input_pair``
     - inp inn outp outn vss
     - input NMOS of both halves, 4 units of 5 um / 0.13 um (ng 2) each
   * - ``tia_load_mirror``
     - pb outp outn vdd
     - PMOS mirror diode (1 unit) and the two loads (4 units each), 26 um / 0.3 um
       (ng 4) per unit
   * - ``tia_bias``
     - pb vdd vss
     - beta multiplier with start-up, and the sink that feeds the mirror diode
   * - ``tia_feedback``
     - inp inn outp outn vss
     - Rf and Cf of both halves (see Feedback network)

The bias is a constant-gm (beta multiplier) reference. M1 is the NMOS diode (2 units of
5 um / 1 um), M2 has K = 4 times its units and carries Rs, two rppd units of the Rf
unit's size in series (2150 ohm at tt), in its source. The PMOS pair M3 and M4 (6 units
of 5 um / 1 um each) closes the loop, with M4 as its diode. The sink (8 units, so 4
times M1) copies the pair current into the mirror diode, and the loads copy that 4
times again. A half therefore carries 16 times the pair current.

The start-up has three devices. A long PMOS (0.5 um / 16 um, gate on vss) lifts the
node ``su`` while the bias is off, and ``su`` turns on the kick device (1 um / 0.5 um),
which pulls the PMOS gate ``nx`` down until current flows. The sense device on the bias
gate ``nb`` then pulls ``su`` low. The sense device is one full pair unit, because a
first sizing with a 1 um / 1 um sense device lost to the pull-up at tt, ss_cold and
ff_cold, where ``nb`` sits near 0.3 V with the pair in moderate inversion. Its kick
device stayed on and added 9 uA to 26 uA to the pair current. With the unit-sized sense
device ``su`` stays below 25 mV and the kick device carries under 0.04 uA at every
corner (``scripts/sizing_report.py``, below).

Sizing
------

The TIA's own design code is the package ``tia`` beside the library. ``tia.params``
reads the parameter file, ``tia.sizing`` writes it, ``tia.schematic`` types out the
schematics for a candidate and ``tia.bench`` runs the benches at the lock corners. The
library ``rhomatch`` never imports it, so the next blocks can be built on the library
alone (``tests/test_layering.py`` reads every import of the library). Only ``rhomatch``
is installed into the venv, and the cell scripts, generators, scripts and tests reach
``tia`` from the project's root.

``python3 -m tia.sizing`` writes the parameter file in two steps. A first cut
comes from the gm/ID tables in ``rhomatch/tables``, which ``scripts/gmid_tables.py``
writes from ngspice sweeps of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` (W = 10 um, L of
0.13 um, 0.3 um and 1 um, at tt and the four extreme corners). Then ngspice sweeps of
the whole schematic, built in a scratch folder for each candidate, settle the rest.

.. list-table::
   :header-rows: 1

   * - Step
     - Rule
     - Result
   * - pair and PMOS pair
     - gm/ID of 14 (NMOS) and 10 (PMOS) at L = 1 um and 47 uA, for headroom at 1.08 V
     - 4 and 6 units, Rs of 2 units from the tables' gate-voltage difference
   * - load
     - PSP's Vdsat at most 0.28 V at ss_hot, L = 0.3 um for gate area
     - 26 um units, 4 per load
   * - pair current
     - Rs comes in whole units, so the pair width is swept (2, 4 or 6 units) for a supply
       current nearest 1.78 mA at tt
     - 2 units (1.846 mA)
   * - input width
     - widest bandwidth at ss_hot among widths whose output common mode stays at
       0.60 V or more at every corner
     - 4 units (20 um)
   * - Rf
     - fewest units with Zt of 3150 ohm or more at ss_lowr_hot
     - 4 units (3390 ohm)
   * - Cf
     - smallest unit side (two units per half) with peaking of 0.15 dB or less at
       every corner on the schematic, which leaves room for the 0.2 dB to 0.3 dB that
       the whole layout's wiring adds
     - 1.8 um (10.3 fF per half)

The input width and Cf move each other's optimum, so the last three steps run twice.
The second pass of the run that wrote the committed file gave these sweeps (all on
the schematic):

.. list-table::
   :header-rows: 1

   * - Input units
     - f3db at ss_hot (MHz)
     - Lowest common mode (V)
   * - 2
     - 756
     - 0.729
   * - 3
     - 886
     - 0.665
   * - 4
     - 907
     - 0.620
   * - 5
     - 889
     - 0.589
   * - 6
     - 856
     - 0.565
   * - 8
     - 773
     - 0.530

Bandwidth peaks at 20 um, as the plan expected, because the gate-drain overlap of a
wider device sits across Rf. Wider devices also need less gate-source voltage, and
from 25 um on the output common mode at ff_hot_low drops below the 0.60 V floor. The
Cf sweep at the sized width ran from 0.47 dB of peaking at ss_cold with the least unit
(1.145 um, set by the kit's 1.3 um2 least MIM area) down to 0.03 dB at 2 um, while the
bandwidth at ss_hot fell from 1042 MHz to 859 MHz. With 1.8 um units the peaking is
0.10 dB at ss_cold and the bandwidth 907 MHz at ss_hot. ``tests/test_sizing.py`` runs
the sizing again and requires it to give the committed parameter file.

Until commit 7d27f9e the target was 0.3 dB, which chose 1.5 um units. After extraction
of the whole layout that design peaked by 0.55 dB at ss_cold and its step overshoot
reached 11.2 %, past the 10 % stretch row (Whole TIA layout), so the target came down
to 0.15 dB. The tables of this description that name an earlier commit were made with
the 1.5 um units.

Headroom and bias currents
~~~~~~~~~~~~~~~~~~~~~~~~~~

``scripts/sizing_report.py`` prints the saturation margin (VDS - Vdsat, with PSP's own
Vdsat) of every device that must be saturated, and the currents at each corner.

.. list-table:: Least VDS - Vdsat at 1.08 V (V)
   :header-rows: 1

   * - Corner
     - Input pair
     - Load mirror
     - Bias
   * - ss_hot
     - 0.438
     - 0.121
     - 0.190
   * - ss_cold
     - 0.514
     - 0.235
     - 0.295
   * - ff_hot_low
     - 0.339
     - 0.151
     - 0.120

.. list-table:: Currents
   :header-rows: 1

   * - Corner
     - Pair (uA)
     - Half (mA)
   * - tt
     - 46.1
     - 0.778
   * - ss_hot
     - 52.4
     - 0.800
   * - ss_cold
     - 27.9
     - 0.432
   * - ff_cold
     - 44.8
     - 0.842
   * - ff_hot
     - 79.9
     - 1.384
   * - ss_lowr_hot
     - 68.2
     - 1.001
   * - ff_hot_low
     - 72.9
     - 1.169

The current spans 0.56 to 1.78 times its tt value, more than the 0.63 to 1.39 of the
plan. That is the nature of a constant-gm bias, whose current goes as 1/(mu Rs^2), so
it rises with temperature as the mobility falls. The bandwidth profits from it at
ss_hot. The supply current reaches 3.27 mA at ff_hot, 18 % under its row, and ss_cold
runs the halves at 0.43 mA, where the bandwidth is still 969 MHz.

The same script builds the sized point and a copy with a quarter of the input width
and runs the ac bench at ss_hot: 907 MHz at 20 um and 284 MHz at 5 um, so the quarter
width falls 59 % below the 700 MHz row. ``tests/test_sizing.py`` holds the sized point
to 0.9 GHz, the quarter width to 595 MHz (15 % below the row), every margin to 50 mV at
ss_hot, ss_cold and ff_hot_low, the kick current to 1 % of the pair current at every
corner, and the table's prediction for the sized input device (at its operating gate
voltage at tt) to the ngspice operating point within 5 % on ID and gm.

Benches
-------

The benches are xschem testbenches (``cace/templates/tb_*.sch``), and one testbench
serves CACE, ``signoff sim`` and ``signoff run``. Each carries CACE's placeholders and
two elements that only CACE reads: ``cace_setup`` (the kit's models at the run's corner,
the TIA's netlist and the temperature) and ``cace_output`` (the figures in SI units on the
line of the file that CACE reads, and the curves for the datasheet's plots). make writes
signoff's decks in ``benches/`` with ``tia.decks``, which drops those two elements, writes
signoff's names in the placeholders' place (``{vdd}`` for the supply, ``xdut.xbias.nb``
for the node that the supply bench holds) and netlists the result with xschem. Each deck
says in its first lines that it is generated and from which template. signoff supplies the
models, the temperature and ``vdd`` for each corner, and ``tia.bench`` does the same for
the project's own runs on any netlist of the TIA, with the model lines that
``rhomatch.spice`` writes for a corner of the lock. Each input carries a 200 fF
photodiode model and each output 50 fF. Written from the templates, the five decks are
the decks that xschem wrote before from ``xschem/tb_*.sch``, line for line, except one
comment of the supply bench (compared by diff at the commit that moved them).

Every ngspice run that the project starts from Python goes through ``rhomatch.spice.run``:
the benches of ``tia.bench``, the sizing sweeps, the gm/ID tables, the plain runner of
``tia.cace`` and the tests. The run's folder gets the kit's ``.spiceinit`` with
``set num_threads=1`` added, because ngspice otherwise starts two OpenMP threads a run
whatever ``OMP_NUM_THREADS`` says, and four such runs at once on a two-core machine took
longer than the tests allowed (design review, CI on a two-core machine). The same file is
written for CACE, and the probes' shell scripts write it with
``python3 -m rhomatch.spice spiceinit FOLDER``. Runs that go side by side are pooled with
``rhomatch.spice.workers``, which gives the cores that the process may use
(``os.sched_getaffinity``), no more than the runs. No run is limited by seconds. Instead
each analysis is limited by count: ``rhomatch.spice.run`` puts ``stop after N`` at the
top of the deck's control block, so ngspice stops any analysis that would take more than
``rhomatch.spice.POINTS`` points (100,000), and the run fails with the bound named. The
longest analysis of the project is the step bench's transient, 8 ns at 1 ps, with 8014
points, and the supply bench's 4 us transient takes 4018 to 4025 (ngspice's count of data
rows at the seven lock corners, on the schematic and on klayout-pex's netlist, in a one-off
run of both benches through ``tia.bench`` at commit 1c1ae45). A deck without a control
block is refused, as its analyses could not be bounded. CACE runs its decks itself: they take the
same ``.spiceinit``, so one thread a run, but the project puts no bound on their points.

Zt is defined as Vod/(Iinp - Iinn). The ac, step and offset benches drive +i/2 into inp
and -i/2 into inn with two sources. The noise bench uses one floating source, which
pushes 1 A into inp and pulls 1 A out of inn, so Iinp - Iinn is 2 A and ngspice's
input-referred noise against that source is half the figure referred to
Iinp - Iinn. The bench prints twice ngspice's value. ``tests/test_noise_referral.py``
checks that at 1 MHz the bench's referred density equals the differential output
noise over the magnitude of Zt from the ac bench within 2 %.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Definition
   * - ac
     - zt_ohm, f3db_mhz, peaking_db, idd_ma, vocm_v
     - magnitude of Vod at 1 MHz, the last fall through 3 dB below it, the largest rise above it,
       supply current and (outp + outn)/2 at the operating point
   * - noise
     - in_rms_na, onoise_1meg_nv, in_1meg_pa
     - integrated from 10 kHz to 700 MHz, and the two densities at 1 MHz
   * - step
     - overshoot_pct, rise_ps
     - 10 uA differential step, overshoot of Vod over its value 7 ns later (floored at
       0), and the 10 % to 90 % rise time
   * - supply
     - startup_ns, psrr_db
     - start-up after a 1 us ramp with ``nb`` clamped to vss until the ramp ends, and
       supply ripple over differential output ripple at 100 MHz
   * - offset
     - vod_mv, vod_abs_mv
     - Vod at the operating point, signed and as a magnitude

In the supply bench a switch from ``xdut.xbias.nb`` to ground holds the bias in its
zero-current state until 1 us, because on a plain ramp a beta multiplier comes up
through its own capacitances whether the start-up works or not. The final value is the
supply current of a DC operating point at the full supply. The start-up time is the
last moment after the ramp at which the supply current is more than 5 % away from it,
floored at zero. A run that never settles reports the end of the transient, 2990 ns
after the ramp. With the start-up devices removed (``tests/faults/startup_removed.patch``)
the bench gives 2990 ns at ss_cold, so the row fails, and signoff's fault
``startup_removed`` is caught by spec:startup on the schematic.

PSRR needs mismatch to mean anything, because the ripple is common to both halves of a
symmetric schematic. Without mismatch the bench floors the output ripple at 1 nV per
volt and prints 180 dB.

Results before layout
---------------------

``signoff run signoff/tia.toml`` at commit ccbc989 ran every row on the schematic
(build/signoff/tia/spec/values.csv). Every binding row is met at every corner. The
figures after extraction of the whole layout are in Whole TIA layout, Sign-off after
extraction.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - ss_lowr_hot
     - ff_hot_low
     - Limit
   * - Zt (ohm)
     - 3855
     - 4202
     - 4171
     - 3488
     - 3512
     - 3390
     - 3450
     - 3000 min
   * - f3db (MHz)
     - 1204
     - 974
     - 1028
     - 1397
     - 1301
     - 1114
     - 1192
     - 700 min
   * - peaking (dB)
     - 0.09
     - 0.00
     - 0.25
     - 0.19
     - 0.00
     - 0.00
     - 0.00
     - 1.5 max
   * - noise (nA)
     - 97.5
     - 111.9
     - 90.6
     - 87.8
     - 111.8
     - 117.4
     - 113.9
     - 300 max
   * - supply (mA)
     - 1.85
     - 1.92
     - 1.03
     - 1.98
     - 3.27
     - 2.41
     - 2.78
     - 4 max
   * - offset, 3 sigma (mV)
     - 12.7
     - 12.2
     - 12.7
     - 13.0
     - 12.2
     - 
     - 
     - 30 max
   * - start-up (ns)
     - 15.4
     - 7.1
     - 23.4
     - 16.0
     - 10.3
     - 9.1
     - 6.1
     - 1000 max
   * - overshoot (%)
     - 6.6
     - 4.0
     - 8.5
     - 7.8
     - 3.9
     - 3.4
     - 3.3
     - 10 max (stretch)

The offset row runs 40 fixed-seed mismatch samples at each of its five corners. The
systematic offset reads at most 0.34 nV on the schematic, because the two halves are
exactly alike there, so it tests nothing until the layout is extracted. PSRR over 40
samples at tt is 53.1 dB at worst (stretch row, 20 dB). Noise stays between 88 nA and
117 nA, against the plan's estimate of 95 nA to 130 nA.

The sub-schematics gained their layout's dummy devices at commit 9ad3f65. In the run
at 33a69dd every row of the table without mismatch reads the same. The two rows that
draw mismatch samples moved, to 12.5 mV of offset at 3 sigma (ff_cold) and 55.1 dB of
PSRR, because the fixed-seed draws now also go to the dummies. The systematic offset
reads 1.4 uV at ss_cold, which is still the solver's noise on two equal halves.

Feedback network
----------------

Every value comes from ``params/tia.toml``, which the schematic generator, the cell
script and later the benches read. Rf and Cf of one half are built from equal
units:

.. list-table::
   :header-rows: 1

   * - Element
     - Unit
     - Units per half
     - Value per half at tt
   * - Rf
     - rppd, w = 2.0 um, l = 8.05 um, 1075 ohm
     - 4 in series
     - 4301 ohm
   * - Cf
     - cap_cmim, 1.8 um x 1.8 um, 5.15 fF
     - 2 in parallel
     - 10.3 fF

The unit value of rppd is the sheet resistance times the squares plus one end
resistance at each head, 260 ohm/sq x l / (w + 0.012 um) + 2 x 35 ohm um / w, with
the sheet resistance, width offset and end term read from the kit's model files.
ngspice gives the same 4301 ohm for each half of the schematic netlist at tt
(``tests/test_rf_value.py``). A cap_cmim unit is 1.5 fF/um2 of area and 40 aF/um of
edge in the kit's model, 5.15 fF for a 1.8 um square, and an ngspice AC run of one unit
at tt reads 5.148 fF. Rf of about 4.3 kohm at tt is the plan's value, which
gives the transimpedance row its margin at ss_lowr_hot, and the sizing's sweep
confirms 4 units. Cf is set by the sizing's peaking sweep, which simulates the input
device with its gate-drain overlap, so the overlap is counted with it.

Unit width
~~~~~~~~~~

The width of the rppd unit was chosen with equation 7.5 of The Art of Analog
Layout, section 7.2.1. The kit's local mismatch model for rppd gives three terms
(sheet resistance over the area, width over the long edges, length at the two
ends). The first two map onto the areal and peripheral constants of equation 7.5,
k_a = 0.117 ohm um^2 and k_p = 0.052 ohm um^3 for a pair, and the end term is
added per unit. ``scripts/rf_width.py`` prints the mismatch of the two halves' Rf
at 4301 ohm:

.. list-table::
   :header-rows: 1

   * - w (um)
     - l (um)
     - sigma of one Rf (%)
     - 3 sigma of the P/N ratio (%)
   * - 1.0
     - 3.91
     - 0.44
     - 1.86
   * - 1.5
     - 5.98
     - 0.28
     - 1.18
   * - 2.0
     - 8.05
     - 0.20
     - 0.86
   * - 3.0
     - 12.19
     - 0.13
     - 0.56

We want the halves' Rf to match within 1 % at 3 sigma, because a mismatch there
turns straight into a difference of the two halves' transimpedance. The narrowest
width that meets it is 1.75 um, so the unit is 2.0 um wide. The formula was
checked against a Monte Carlo run of two 4-unit strings with the kit's mismatch
corner (``scripts/rf_width_mc.sp``, 1000 samples, seed 42), which gives a ratio
sigma of 0.609 % at 1 um and 0.282 % at 2 um against 0.622 % and 0.288 % from the
formula. ``tests/test_rf_width.py`` repeats that comparison with a 10 % bound.

Note that the kit's mismatch draws have a mean of one standard deviation, not
zero, so a single Rf in the mismatch corner reads about 0.3 % high on average.
The shift is common to both halves and drops out of the ratio.

Arrangement
~~~~~~~~~~~

The Rf units of both halves share one row, and the Cf units share a second row
below it. Each row is symmetric about its centre, which puts the centroid of both
halves on the centre of the row, and it ends in a dummy at each side so that every
active unit has a unit of the same kind on both sides:

.. list-table::
   :header-rows: 1

   * - Row
     - Sequence
     - Pitch
     - Centroid of P and N
   * - Rf
     - D P N N P P N N P D
     - 3.0 um (1.0 um between bodies)
     - position 4.5 of 0 to 9
   * - Cf
     - D P N N P D
     - 4.2 um
     - position 2.5 of 0 to 5

All units have the same orientation. The row generator in ``rhomatch.patterns``
picks, among the symmetric rows, the one whose groups have the closest second
moments, so a quadratic gradient also cancels as far as the row allows.

The series links of Rf alternate between the top and the bottom heads. They run on
Metal2 tracks above and below the row, nested so that no two cross (see The library's
rows). At the top the
P links enclose the N links, and at the bottom it is the other way round. Each
chain starts and ends at a bottom head, which gives inp and inn on the left and
outp and outn on the right. The capacitor top plates (TopMetal1) reach the inputs
through via stacks and Metal3 tracks, and the bottom plates (Metal5) reach the
outputs through Metal4 tracks, with the P tracks enclosing the N tracks on both
layers. The dummy resistors are shorted by Metal1 over both heads and tied to the
vss rail, and the dummy capacitors have both plates on vss. A ptap strip under the
whole cell ties the substrate to vss.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - inp, inn
     - Metal2
     - inputs of the P and N halves, left end of the Rf chains
   * - outp, outn
     - Metal2
     - outputs of the P and N halves, right end of the Rf chains
   * - vss
     - Metal1
     - substrate strip and all dummies

Sizes the rows refuse
~~~~~~~~~~~~~~~~~~~~~

The kit's rppd PCell does not refuse a length under its least: it prints "Length <
0.5" and draws 0.5 um, so a row would silently differ from what was asked for.
``ResistorRow`` therefore refuses, before it places anything, a length under the kit's
``rppd_minL`` (0.5 um) or over ``rppd_maxL``, a width under 1 um (the library's floor
for matched units, above the kit's 0.5 um) or over ``rppd_maxW``, and a gap under the
kit's spacing. The limits are read from the kit's technology parameters.

Along its body the PCell draws pSD 0.18 um (``Rppd_b``) past the poly, and SalBlock
and EXTBlock 0.2 um (``Sal_c``). Two units side by side therefore need
2 x 0.18 + 0.31 = 0.67 um for pSD.b, 2 x 0.2 + 0.31 = 0.71 um for EXTB.b and
2 x 0.2 + 0.42 = 0.82 um for Sal.b, so the least gap is 0.82 um. ``tests/test_sizes.py``
draws a row of 1 um x 0.5 um units at 0.82 um and measures 0.42 um of SalBlock,
0.46 um of pSD and 0.42 um of EXTBlock between neighbours, and a PolyRes body of
0.5 um. In a one-off run of the kit's DRC deck on rows drawn with the library at
ee9faec (before it refused such gaps; 1 um x 2 um units, D A B B A D), 0.82 um and
1.0 um were clean and 0.81 um gave five Sal.b errors. Gaps of 0.18 um and 0.3 um were
clean too, because the three layers of neighbours overlap there and merge. The
library does not offer them: there each unit's implant and blocking layers depend on
its neighbours, and the end dummies have a neighbour on one side only.

``CapacitorRow`` refuses a unit whose area passes the kit's largest MIM area of
5625 um2 (Mim.g), a side of 75 um. The kit's DRC deck has no check of Mim.g, so
this refusal is the only guard. Every row class, and the guard ring, also refuses a
size, gap or place that is not a finite number (NaN, infinity, a string), naming the
argument; before, a NaN width reached the grid snap and stopped with "cannot convert
float NaN to integer". The TIA's cells keep their sizes (gap 1.0 um, units of
8.05 um and 1.8 um), and their GDS did not change (KLayout XOR of all five cells
before and after, empty).

Sign-off and extraction
~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/tia.toml`` passes drc, lvs and pex for ``tia_feedback`` and
catches both of its faults, a short across Rf of the P half (lvs) and a Metal2
spacing cut to 0.1 um (drc). With the 1.5 um Cf units of the sizing, the run at
commit ccbc989 reports 703.70 um2 of area and 47.09 fF of wiring. Magic extracts the
cell with wire resistance (``parasitics = "rc"``). The cell is now signed off on
klayout-pex's extraction instead, and the comparison of the two is in Extraction.

``probes/feedback_ac.py`` runs the schematic netlist and klayout-pex's extraction side
by side at tt, with the deck of the comparison in Extraction. The inputs are driven in
opposite phase, as the TIA drives them, so the coupling between inp and inn loads each
input twice and the coupling from one half's input to the other half's output takes
away from Cf. The capacitances are the imaginary parts of the currents at 1 GHz, so
the in-to-out figure includes the distributed capacitance of Rf. The figures below
come from the probe on the build of commit a149159.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - Extracted, P
     - Extracted, N
   * - Rf (ohm)
     - 4301.0
     - 4318.4
     - 4316.9
   * - in to out at 1 GHz (fF)
     - 8.95
     - 9.27
     - 9.17
   * - all that loads the input at 1 GHz (fF)
     - 13.24
     - 22.02
     - 20.25

Each extracted Rf is 17 ohm above the schematic's. ``postsim=1`` takes 18 ohm of
contact resistance out of the model at the eight unit ends, so the wiring carries
about 35 ohm (see Extraction). The two halves differ by 1.5 ohm (0.03 %). The P input carries 1.8 fF more than the N input because its Metal3 track is
the outer one. Against the 200 fF photodiode model this is under 1 %, so we left it.

Transistor cells
----------------

The input pair, the load mirror and the bias are drawn by ``rhomatch.mos`` and
``rhomatch.guard`` from the same parameter file as their schematics. Each cell
keeps its matching intent in ``cells/CELL.toml`` beside its script.

Unit rows
~~~~~~~~~

A row is a checked sequence of equal units with a dummy at each end, as for the
feedback resistors. Every unit is its own instance of the kit's ``nmos`` or ``pmos``
PCell, unrotated, so no diffusion is shared and every unit has a unit of the same
size on both sides. The PCell leaves the gate fingers of a unit apart, so a poly
bar joins them above the active area and one poly contact sits in the middle of the
bar. The PCell alternates source and drain columns, starting with a source, and all
units face the same way.

The source and drain nets run on Metal2 tracks straight across the active area of
the whole row, one track per net, and each column gets one via to its own net's
track. Every unit therefore has the same metal over it, and only the places of the
vias differ between groups. A unit too short for its tracks (three tracks of the least
Metal2 width with 0.3 um between them need 1.5 um of active area) gets them under the
row instead, reached by Metal1 drops from its columns, and its guard ring grows down
around them; ``tests/test_mos.py`` builds rows of 1.5 um and 1.49 um. The gate nets run on Metal2 tracks above the poly
contacts, reached by a short Metal1 stub from each contact. A dummy has every
terminal on the rail (vss for NMOS, vdd for PMOS), with its gate contact tied to its
first source column in Metal1. Where a net has both a gate and a drain track (the
mirror diode, the bias diodes), the two tracks are joined by Metal3 jumpers at both
ends of the row, or at the bias cell's Metal3 spine.

The dummies are also in the sub-schematics (``MDUMMY``, ``MNDUMMY``, ``MPDUMMY`` and
``RSDUMMY`` devices with every terminal on a rail), so layout and schematic have the
same devices. The benches see them as devices with no bias, and the headroom check
leaves them out.

Guard rings
~~~~~~~~~~~

A ring is four bars of the kit's ``ptap1`` or ``ntap1``. The top and bottom bars run
the full outer width and the side bars butt against them, so the diffusion is one
closed loop, and Metal1 is laid over all four bars so that the metal is closed too.
An ntap1 bar is 1 um wide, because the PCell draws nBuLay with it and NBL.a asks for
1 um, and the n+ ring gets one NWell over its whole outer box for the PMOS inside.

The PCell centres its contacts along a bar. In the first DRC run of the bias cell,
the side bars' end contacts came 0.16 um from the contacts of the top and bottom
bars, under Cnt.b (0.18 um). The ring now lengthens its side bars in 5 nm steps, by
at most one contact pitch, until the contacts clear.

The kit's deck checks LU.b (every part of an N+ area outside a well within 20 um of a
substrate tie), and it holds in every cell. With the p+ ring taken out of the input
pair, the deck reports ten LU.b errors, one for each unit, because no other tie is
near. That is the fault ``guard_ring_removed`` of ``signoff/tia.toml``. The plan also
asks the match lint to catch it, which comes with the lint.

Cells
~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Row
     - Sequence
     - Unit
     - Pitch
   * - ``tia_input_pair``
     - input NMOS
     - D P N N P P N N P D
     - 5 um / 0.13 um, 2 fingers
     - 2.02 um
   * - ``tia_load_mirror``
     - mirror PMOS
     - D P N N P M P N N P D
     - 26 um / 0.3 um, 4 fingers
     - 3.72 um
   * - ``tia_bias``
     - 1:K NMOS pair
     - D B B A B B B B A B B D
     - 5 um / 1 um
     - 2.38 um
   * - ``tia_bias``
     - sink and sense
     - D S S S S T S S S S D
     - 5 um / 1 um
     - 2.38 um
   * - ``tia_bias``
     - PMOS pair
     - D A B B A B A A B A B B A D
     - 5 um / 1 um
     - 2.38 um
   * - ``tia_bias``
     - Rs
     - D R R D
     - rppd, 2 um x 8.05 um
     - 3.0 um

P and N are the two halves, M the mirror diode. In the bias, A is the diode side of
each pair (M1, M4), B the other side (M2 with K = 4, M3), S the sink and T the
start-up sense device, which is one sink unit and takes the middle of the sink row.
Every row reads the same from both ends, so all groups of a row share its centre.

The input pair sits in a p+ ring on vss and the load mirror in an n+ ring on vdd.
The pins of half P are at the left end of the tracks and those of half N at the
right end. The rail (vss of the pair, vdd of the mirror) leaves on a Metal3 riser
from the middle of its track, on the row's axis, and is pinned above the ring, so
the top cell can feed both halves from one point between them. The ring is tied to
the rail track at both ends of the row.

The bias cell stacks the three NMOS rows (the pair, the sink with the sense device,
then the kick device) in one p+ ring, and the PMOS pair with the long pull-up above
it in an n+ ring. The pull-up is only 0.5 um wide, so its source and drain tracks
run under it instead of across it. Every track runs out to the right, where a Metal3
spine for each net joins the rows. Rs and its dummies stand right of the spines on a
ptap strip, and reach the ns and vss spines on Metal4, above the row tracks that end
under the spines. A first draw joined them on Metal2 and shorted nb and ns to vss,
which LVS reported.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Layer
   * - ``tia_input_pair``
     - inp, outp (left), inn, outn (right)
     - Metal2
   * - ``tia_input_pair``
     - vss, on the axis above the ring
     - Metal3
   * - ``tia_load_mirror``
     - outp, pb (left), outn (right)
     - Metal2
   * - ``tia_load_mirror``
     - vdd, on the axis above the ring
     - Metal3
   * - ``tia_bias``
     - pb, vdd, vss
     - Metal3, at the top of their spines

Sign-off of the cells
~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/tia.toml`` at commit 33a69dd passes drc, lvs and pex for all
four sub-cells, and catches all four faults, including ``guard_ring_removed`` (ten
LU.b errors) and ``startup_removed``, whose patch now also takes the sense unit, the
kick and the pull-up out of the bias cell's layout. Magic extracts each cell with wire
resistance.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices in LVS
     - Area (um2)
     - Wiring (fF)
   * - ``tia_input_pair``
     - 10
     - 197.27
     - 24.50
   * - ``tia_load_mirror``
     - 11
     - 591.49
     - 55.27
   * - ``tia_bias``
     - 43
     - 2095.17
     - 134.53
   * - ``tia_feedback``
     - 16
     - 703.70
     - 47.09

The bias cell is the largest, because its two rings, the spines and the Rs row stand
side by side. The sum of the four is about 3590 um2, against the stretch row's
0.01 mm2 for the whole block.

``tests/test_readback.py`` reads every MOS unit back from the built GDS and maps the
rows onto the intent's patterns. Every unit of a row has the parameter file's W, L and
finger count and is unrotated, and the groups' centroids of every row coincide to the
database unit (0 dbu apart in all five rows).

``probes/subcell_dc.sh`` runs the two halves of the pair and of the mirror at DC, on
the schematic and on signoff's extraction of that run. The pair has both gates at
0.660 V (0.78 mA a half on the schematic at tt) and both drains at 0.65 V. The offset
is the gate difference that brings the two drain currents together, and a hand
estimate of the current difference over gm agrees with it within 6 %. The mirror
diode is fed 0.195 mA, a quarter of the half current, with both outputs at 0.65 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, schematic
     - tt, extracted
     - ff_hot, schematic
     - ff_hot, extracted
   * - pair current P / N (mA)
     - 0.7800 / 0.7800
     - 0.7389 / 0.7384
     - 1.4943 / 1.4943
     - 1.3917 / 1.3905
   * - pair offset (uV)
     - 0
     - 81
     - 0
     - 158
   * - gm of a half (mS)
     - 6.38
     - 5.85
     - 8.29
     - 7.43
   * - mirror ratio P / N
     - 3.955 / 3.955
     - 3.920 / 3.916
     - 4.088 / 4.088
     - 4.056 / 4.052
   * - mirror P/N difference (%)
     - 0
     - 0.12
     - 0
     - 0.11

At a fixed gate voltage the wiring costs the pair 5 % of its current at tt and 7 % at
ff_hot, from the drop in the vss track and the source vias, and about 3 % of gm at
equal current. The
halves differ by far less, 81 uV at tt and 158 uV at ff_hot, against 3 mV for the
whole block's systematic offset. The rail is fed from the axis, so the drop is the
same on both sides, but it is not linear along the row, and the P units (positions
1, 4, 5 and 8) and the N units (2, 3, 6 and 7) of D P N N P P N N P D sample it at
different distances from the feed. The first draw (commit 9ad3f65), with the vss
pin at the row's left end, gave 83 uV and 164 uV, so most of the remainder comes from that curvature and
from the drain tracks, which leave at opposite ends. The mirror's halves differ by
0.12 %, which moves one output's current by about 0.9 uA.

The library's rows
------------------

Every array is placed and routed by the library, so that a cell script only joins the
arrays to each other and to its pins. A row draws into the cell it is given (the kit's
top cell by default, or a sub-cell made with ``Kit.cell``), and it keeps the box of
everything it has drawn as ``bbox``. ``examples/matched_block.py`` draws a 1:3 rppd pair,
a ringed nmos pair, a 1:4 pmos mirror in an n+ ring and a 1:2 cap_cmim pair this way, each
in a sub-cell, with nothing but ``rhomatch``, and ``route.lift_pins`` draws each sub-cell's
pins again in the top cell, where signoff looks for the ports. Its MOS rows and rings sit
at the least gap and clearance that the library names. ``tests/test_library_routing.py``
runs it and reads the GDS back (unit counts, group centroids from the extracted nets,
closed rings on vss and vdd, the gaps and clearances drawn), and ``signoff run
signoff/example.toml`` checks it on every landing with the kit's DRC deck, LVS against
``examples/matched_block.spice`` and Magic's extraction with wire resistance. Its bench
(``examples/matched_block_ratios.sp``) measures the four ratios on the extracted netlist
at tt, ss_hot and ff_cold, each held to within 1 % of its unit count.

.. list-table::
   :header-rows: 1

   * - Ratio
     - Drawn
     - Bench
     - Range at the three corners
   * - rppd chains B to A
     - 6 units to 2
     - 0.2 V across each chain
     - 2.9834 to 2.9866
   * - nmos pair A to B
     - 2 units to 2
     - 0.7 V on both gates, 0.6 V on both drains
     - 1.0003 to 1.0004
   * - pmos mirror out to in
     - 4 units to 1
     - 10 uA out of the diode, the output held at the diode's voltage
     - 4.0002
   * - cap_cmim B to A
     - 4 units to 2
     - 1 V at 1 MHz on both top plates, bottom plates' currents
     - 1.9869 to 1.9892

The figures are from ``signoff run signoff/example.toml`` in the clean-clone CI run at
f08bdc0 on eight cores. With the wiring extracted the resistor ratio is 0.5 % short of 3
and the capacitor ratio 0.6 % short of 2. The resistor ratio has not been traced to its
wires yet. The capacitor ratio is short because the bench drives both top plates at once
(Capacitor rows, below).

.. list-table::
   :header-rows: 1

   * - Array
     - Routing call
     - What it draws
   * - rppd row
     - ``ResistorRow.route_series``, ``tie_dummies``
     - series chains on tracks above and below the heads, both ends of every chain
       led out, dummies shorted and tied
   * - cap_cmim row
     - ``CapacitorRow.route``, ``tie_dummies``
     - plate tabs and stacks, one track per group and plate, dummy plates tied
   * - MOS row
     - ``MosRow.wire``
     - source, drain and gate tracks (see Transistor cells), dummies on the rail
   * - guard ring
     - ``guard.around_row``
     - a closed ring around a row, tied to the rail's track at both side bars

Resistor rows
~~~~~~~~~~~~~

Each group's units are joined in series, left to right, alternately at the top and
the bottom heads, so a group of an even count starts and ends at a bottom head. Every
group unit gets a four-cut Metal1 to Metal2 via on both heads, and each link runs on a
0.5 um track 1.2 um out from the heads. A link that holds another goes one track
further out. A link that would cross another one on Metal2 goes on Metal3 instead, or
on Metal4 after that. The 1:3 row D B A B B B B A B D shows why. A's one link, at the
top from unit 2 to unit 7, crosses B's top links 1 to 3 and 6 to 8, so it runs on
Metal3 while B's links stay on Metal2. Drawn straight on one layer, as a first script
would do, the two chains are shorted, and DRC does not see it. A chain end leaves its
head outwards on the lowest of these layers that no link of its side spans, and stops
one track past the outermost track, where the caller can turn it either way.
``tie_dummies(y)`` covers each dummy's heads with Metal1 and carries it to y, where the
caller's substrate tap has its Metal1.

In ``tia_feedback`` every link is on Metal2, and the cell checks that its four chain
ends leave on Metal2, because its port straps carry on down to the capacitor tracks.
``tia_bias`` links its single group straight at the heads and drops the vss end to its
tap in Metal1, and it ties its dummies with ``tie_dummies``.

Capacitor rows
~~~~~~~~~~~~~~

Each unit's top plate has a TopMetal1 tab up to a Metal3 to TopMetal1 stack 0.9 um left
of the unit's centre, and its bottom plate a 0.7 um Metal5 tab up to a Metal4 to Metal5
stack 0.9 um right of it. The stacks sit 1.12 um above the row. A group's top plates are
joined on a Metal3 track and its bottom plates on a Metal4 track, the first 1.4 um above
the stacks and each next one 1.2 um further up, and a group whose span holds another's
goes one track out. This is what ``tia_feedback`` draws (D P N N P D). Where a strap up
to its track would cross another group's track, as in the 1:2 row D B A B B A B D, every
unit's tabs run straight up to tracks of their own levels instead (the top plates' tracks
first, then the bottom plates'), and the stacks sit on the tracks. TopMetal1 and Metal5
cross the Metal3 and Metal4 tracks without touching them. ``Routing.direct`` says which
of the two was drawn. ``tie_dummies(y)`` joins both plates of each dummy on Metal4 at its
stacks and takes them on Metal1, 1 um outside the dummy's bottom plate, to y.
``route(common="bottom")`` (or ``"top"``) joins that plate of every group on one track,
as a ratio with a common plate needs. The other plate keeps a track per group, and every
group's entry for the common plate in ``Routing.tracks`` is the one shared track.

The gap between units is the gap between their MIM edges, as for the other rows. Both
Metal5 plates reach 0.6 um past the MIM (Mim.c) and need 0.21 um between them, so the
least gap is 1.41 um. On large units the PCell's TopMetal1 plate also grows past the MIM
(5.04 um on a 5 um unit), and TM1.b asks for 1.64 um between plates. For 5 um units the
least gap is therefore 1.68 um, a pitch of 6.68 um. The review's case had named a pitch of
6.41 um for them, which meets the Metal5 rule only. In a one-off run of the kit's DRC deck
on a D A D row of 5 um units at 1.41 um, TM1.b failed, and the example's row at 1.68 um
was clean. The routed row also keeps its tabs 1.64 um apart. The top plate's tab reaches
from the PCell's plate out to the stack 0.9 um left of the centre, so on small units the
tabs set the least gap (``capacitor.routed_gap``): 1.99 um for 2 um units, and 2.19 um
for the TIA's 1.8 um units, where ``tia_feedback`` uses 2.4 um (a pitch of 4.2 um). The
row refuses such a gap when it is made, not only when it is routed.

The routing adds capacitance between each group's own plates, and not in proportion to its
units. ``probes/cap_row_ratio.py`` measures it. It draws 1:2 rows (A 2 units, B 4) and 2:3
rows (the doubled split, A 4 and B 6) from ``common_centroid_row`` with 2, 5 and 10 um units
at the least routed gap (1.99, 1.68 and 1.72 um), each in a cell of its own with its
dummies tied to a ptap1 strip and pins on its tracks. Each row is extracted as ``make pex``
extracts a cell (klayout-pex, 2.5D, RC, cap_cmim kept as a device) and benched in ngspice
at 1 MHz with the kit's typical cap_cmim. A group's capacitance is the current into its
bottom plate, held at 0 V, with 1 V on its top plate and every other net at 0 V. All of
these rows take the straight tabs. The error is the ratio's, in % of the unit count ratio
(run at eb40035):

.. list-table::
   :header-rows: 1

   * - Row
     - Tracks
     - 2 um units
     - 5 um units
     - 10 um units
   * - 1:2, D B A B B A B D
     - one per group and plate
     - 2.0281 (+1.41 %)
     - 2.0061 (+0.31 %)
     - 2.0021 (+0.10 %)
   * - 2:3, D B A A B B B B A A B D
     - one per group and plate
     - 1.5088 (+0.59 %)
     - 1.5013 (+0.08 %)
     - 1.5001 (+0.01 %)
   * - 2:3, D B A A B B B B A A B D
     - one bottom track (``common="bottom"``)
     - 1.5210 (+1.40 %)
     - 1.5037 (+0.24 %)
     - 1.5013 (+0.09 %)

B, whose tracks lie further out, reads high in every row. The script also breaks each
group's plate-to-plate wiring down by layer, and by unit from where klayout-pex's report
places each node. In the 1:2 row of 2 um units that wiring is 1.05 fF for A and 2.49 fF
for B, and three quarters or more of it lies between the top plate's TopMetal1 and the
bottom plate's Metal5. With straight tabs, a unit's TopMetal1 tab runs up to the group's
top track alongside the unit's own Metal5 tab (over it on 5 um and 10 um units, whose
plates reach past the tab), and B's tracks lie one step further out than A's (the top
plates' tracks on the first two levels, the bottom plates' on the next two). Each B unit
therefore carries 0.464 fF of it against 0.388 fF for an A unit at 2 um, 0.940 against
0.821 fF at 5 um and 1.61 against 1.45 fF at 10 um. At 2 um that alone puts B about 1.1 %
high in both rows. A unit's TopMetal1 tab also couples to the bottom plate of its left
neighbour, which counts only where the neighbour is of the same group. In the 1:2 row only
B has such a pair (the two B units in the middle, 0.13 fF), which adds 0.5 %. In the 2:3
row both groups have one pair for every two units, and B's longer tabs make that 0.2 %.
The other layers (the Metal5 tabs across the top tracks, the stacks' pads) come to more
per unit for A and take back 0.2 % at 2 um in the 1:2 row and 0.7 % in the 2:3 row. The
error falls with the unit's size, since the wiring grows with its side and the unit with
its area.

With one bottom track, B's top track (Metal3) runs along the shared track (Metal4) on the
next level. B's top plate couples 0.54 fF on Metal3 to the bottom plates' Metal4 at 2 um
and 1.64 fF at 10 um, against 0.06 fF and 0.19 fF for A's, whose track lies a level
further away. This is what makes the common-bottom row worse than the one with a track
per group.

The example's bench drives both top plates at once, so each bottom plate also collects the
other group's top plate. B's top track runs along A's bottom track on the next level, and
in the 1:2 row of 5 um units B's top plate couples 1.06 fF to A's bottom plate against
0.64 fF the other way. Read that way, the same extraction gives 1.9875 for that row, close
to the 1.9869 to 1.9892 that the example's bench reads on Magic's extraction, and 1.4616
for the 2:3 row of 2 um units. Which of the two readings matters depends on the circuit.
One that switches a group's top plate alone sees the first, and one that drives both top
plates from one node sees the second. ``tests/test_cap_row_ratio.py`` runs the 2:3 row of
2 um units through the same code and holds each group's reading to within 0.2 % of its
units at the kit's area and edge capacitance (``capacitor.unit_farads``, read from the
kit's model files) plus the extracted capacitance between its plates.

Rings and via stacks
~~~~~~~~~~~~~~~~~~~~

``guard.around_row`` puts a Metal1 to Metal2 via in each side bar at the height of the
rail's track. Where the row was wired with a reach short of the bar (the default reach
of 0 stops the tracks at the row), the rail's track is carried on to the bar's outer
edge, so the ring is on the rail whatever the reach. Before, the review's pair (D A B B A
D, 4 um in 2 fingers, 0.5 um long, 0.8 um apart, ringed at 0.5 um) drawn with the library
of bf5668c got a ring on a net of its own and two Metal2 islands of 0.058 um2 at the tie
vias. ``guard.strip`` draws a straight tap
with Metal1 along it, for dummies and rails. An ntap1 ring draws one NWell over itself and
the row only around a pmos row. Around nmos each bar keeps the PCell's own NWell, so the
row stays in the substrate.

The kit's via_stack PCell leaves its middle metals small when a stack has few cuts. One
cut from Metal1 to Metal3 leaves 0.29 um x 0.2 um of Metal2 (0.058 um2), and one column
of two cuts 0.2 um x 0.7 um (0.14 um2), both under Mn.d (0.144 um2). ``route.via`` gives
every middle metal short of its least area (M1.d for Metal1, Mn.d for Metal2 to Metal5;
the kit gives none for TopMetal1) a pad that is longer along the stack's longer side,
0.72 um x 0.2 um for one cut. ``tests/test_library_routing.py`` draws every bottom and
top pair with one or two cuts each way and measures each middle metal.

Boundaries
~~~~~~~~~~

The ``bbox`` of a part is only what it drew, and two parts placed with their bboxes
touching break the kit's rules (Act.b between their active areas, for one). So every row, ring and strip also keeps a ``boundary``: each layer it has drawn, grown by
half the least space that layer needs to any neighbour on any net. Parts and sub-cells
placed with their boundaries touching are then clean in the kit's deck, whatever the
neighbour holds. ``guard.strip`` still returns the Metal1 box that callers tie to, and that
box carries the strip's ``bbox`` and ``boundary``. ``Kit.boundary(cell)`` gives the
boundary of a whole sub-cell from everything in it, shapes drawn outside the library's
parts included, so a block is built by placing its sub-cells with ``kit.place`` at their
boundaries. Like ``bbox``, a boundary grows as the part draws its routing and ties.

The half spaces are read from the kit's rules in ``rhomatch.spacing``. A layer keeps half
of its own space (Act.b, Gat.b, M1.b, Mn.b, TM1.b, pSD.b, Sal.b and so on), and more
where a rule to another layer needs more than the two halves give. pSD, for example,
keeps 0.195 um instead of half of pSD.b, because an NFET gate can lie on the edge of a
neighbour's active area, and pSD.j asks for 0.3 um to it. Contacts and vias keep half of
their array spaces (Cnt.b1, V1.b1, Vn.b1), so that they never join a neighbour's array.
Lines wider than the wide-line widths keep M1.e, Mn.e, M1.f or Mn.f less a narrow
neighbour's half, and only where such a line lies, so a part with one wide track does not
grow on every side. The wells need most. NWell keeps 0.9 um, half of NW.b1 between wells
of different nets, and the nBuLay that the ntap1 PCell draws keeps 1.6 um, half of
NBL.c, so an n+ ring's boundary lies 1.84 um outside its active area. The nBuLay that the
deck makes in a wide NWell lies 1 um inside the well, so the well's half covers it.

``tests/test_boundary.py`` draws seven kinds of part, each in a sub-cell: an nmos row in
a ptap1 ring, a pmos row in an ntap1 ring, a pmos row with an ntap1 strip in its NWell, a
routed rppd row with its dummies tied to a strip, a routed cap_cmim row, a lone strip and
a block of two of these with a TopMetal1 pad of its own. It places every ordered pair with
their boundaries touching, side by side and one above the other, in one GDS, and the kit's
deck gives no marker on them. Three pairs whose halves add up to exactly their rule are
placed again with their boundaries overlapping by 10 nm, and each gives one marker of that
rule: Sal.b between rppd rows, NW.b1 between the pmos rows with strips and NBL.c between
the ringed pmos rows. In its deep mode the deck gives two instances of one cell the same
nets, and NW.b1 and NBL.c hold between different nets only, so each pair is drawn from two
copies of the cells. The test runs the deck in flat mode, because in deep mode KLayout
0.30.8 crashed on leaving the deck in two of eight runs on this GDS.

Refusals
~~~~~~~~

A size that the kit or the routing can't take is refused before anything is drawn, and
the message names a value that would pass. ``tests/test_library_routing.py`` draws each
least value at the value named and 5 nm under it.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Refused
     - Least that passes
     - Where it comes from
   * - nmos gap between units
     - 0.61 um
     - Act.b (0.21 um) and 0.4 um of room for the gate bars
   * - pmos gap between units
     - 0.67 um
     - each unit's pSD, drawn by the PCell pSD.c (0.18 um) past its active area,
       and pSD.b (0.31 um) between neighbours; the gate bars' 0.61 um is less
   * - ptap1 ring around nmos
     - 0.21 um
     - Act.b, and pSD.d (0.18 um) from the ring's pSD, which the PCell draws
       pSD.c1 (0.03 um) past its active area
   * - ntap1 ring around pmos
     - 0.24 um
     - the ring's nBuLay, drawn NW.e (0.24 um) past its active area like its NWell
       (see below); Act.b and pSD.d1 from the units' pSD ask for 0.21 um
   * - ntap1 ring around nmos
     - 0.55 um
     - NW.d (0.31 um) from the ring's NWell, drawn NW.e past its active area
   * - ptap1 ring around pmos
     - 0.55 um
     - NW.f (0.24 um) from the row's NWell, drawn NW.c (0.31 um) past its
       active area
   * - MOS finger width that the PCell leaves without contacts
     - the nearest contacted widths (0.88 um and 0.92 um for 0.9 um in four fingers)
     - the PCell's contact heads (below)
   * - MOS row whose source and drain tracks don't fit across the unit
     - the least unit width for them (1.495 um in one finger for three tracks)
     - Mn.a and 0.3 um between tracks, or ``below=True``
   * - MOS row wider than its ``most_width``
     - the width the row needs
     -
   * - cap_cmim gap
     - 1.41 um, or what the routing takes (1.68 um for 5 um units, 1.99 um for 2 um)
     - Mim.c and Mn.b between the Metal5 plates, TM1.b between the TopMetal1
       plates and the tabs of ``route``
   * - track step of a routed resistor or capacitor row
     - the track width plus Mn.b (0.71 um for 0.5 um tracks)
     - Mn.b
   * - a size off the 5 nm grid (widths, lengths, sides, gaps, clearances, track
       steps and widths)
     - the grid values either side (3 um and 3.005 um for 3.003 um), or the one
       of them that the kit's limits take
     - the kit's grid; a snapped size would change the device or the spacing
   * - a place off the 5 nm grid (a row's ``left``, ``bottom`` or ``centre``, a
       ring's or tap's edges, the ``y`` of ``tie_dummies``, ``Kit.place``)
     - the grid values either side (20.995 um and 21 um for 20.999 um)
     - every shape of what is placed there would be off the grid (the review's
       2:2 rppd row at 0.001 um gave 768 off-grid markers)
   * - a split with more than one odd group
     - the doubled split (A 2, B 6 for A 1, B 3), the least split of the same
       ratio where the doubled one is too large, or else a row of the counts
       asked for whose groups share one centroid without the row reading the same
       from both ends (``patterns.one_centroid_row``)
     - a row that reads the same from both ends has room for one odd group, in
       its middle
   * - a sequence given to a row whose groups do not share a centroid
     - a row of the same counts that has one
     - ``patterns.check_row``
   * - a sequence past the generator's reach
     - 20 units, or 21 with one odd group
     - each half of the row is searched whole, up to ten units
   * - a group's nets without a terminal
     - ``MosError`` naming the terminal, instead of a bare ``KeyError``
     -

A size is checked against its least and largest values before the grid, so the grid
values that a refusal names pass those checks too. The review of a third block had an nmos
gap of 0.582 um refused with 0.58 um and 0.585 um, both under the least gap of 0.61 um,
which is now named instead. A value off the grid by floating-point rounding alone (0.1 +
0.2) is on it.

Narrow MOS units follow the kit's PCell. Its source and drain heads need 0.3 um of active
area across a contact (Cnt.c, Cnt.a and Cnt.c). A narrower finger gets heads 0.3 um high,
with its channel centred on them by an offset that the PCell rounds down to the grid. An
odd number of grid steps under 0.3 um leaves that offset half a step short, the heads
come out 5 nm short of a contact and the PCell draws none, so every source and drain is
open while DRC stays clean. ``mos.contacted`` gives the rule (0.15, 0.16 and 0.22 um are
contacted, 0.155 and 0.225 um are not), ``check_unit`` refuses the rest naming the
nearest contacted widths, and a row confirms from the PCell it placed that every column
holds a contact. The centred channel also ends its gates below the row's gate bar (35 nm
short at 0.15 um, 10 nm at 0.2 um, joined from 0.22 um up), so the row draws each finger's
poly up to the bar where it falls short. ``tests/test_mos_sweep.py`` draws every finger
width from 0.15 um to 0.5 um in 5 nm steps, nmos and pmos, in one and in four fingers,
with the tracks under the row and across it, and fingers of 1, 1.5 and 2 um with the
tracks across it, 580 rows of D A B B A D in one GDS, each in its ring. In its run at
498ad17, 228 rows were drawn and 352 refused (120 for open contacts, 232 for tracks that
do not fit across the unit, which only 2 um fingers carry). The kit's net-only extraction finds every drawn unit's gate, source
and drain on its own net with its whole width, every dummy on the rail and every bulk
tied to the rail through its ring, and the kit's DRC deck finds nothing. With the
library as it was before (e30bb3b) the same sweep gave 840 devices with an open gate in
the extraction, and 1176 Gat.b and 840 Gat.e markers.

A clearance is taken from the units' active area to the ring's at the sides, and from
the row's poly ends (nmos) or NWell (pmos) to the ring below, and ``guard.least_clearance``
takes whichever of the rules in the table needs most at either place. Each value of the
table was drawn with the kit's DRC deck, without density, on a D A B B A D row of 2 um
units in one finger and of 4 um units in two, 0.5 um long, at the value and 5 nm under
it, with the library's own refusal bypassed for the second (one-off KLayout scripts,
not committed). At every value the deck was clean but for LU.a or LU.b where a row had
no tap of its own kind. 5 nm under, it gave pSD.b on the pmos rows, Act.b with pSD.d on
the ptap1 ring around nmos, NW.d on the ntap1 ring around nmos and NW.f on the ptap1 ring
around pmos. The ntap1 ring around pmos was drawn at 0.21 um (clean) and 0.205 um (Act.b
and pSD.d1), before LVS moved its least value to 0.24 um. The nmos gap is not the deck's
edge: nmos rows 0.21 um apart were clean too, at 4 um in two fingers 0.5 um long and at
1 um in one finger 0.13 um long, so its 0.4 um for the gate bars is margin that we keep.

The ntap1 ring around pmos was clean in the deck at 0.21 um, but LVS was not. Magic
reads P+ diffusion that overlaps a narrow nBuLay region as the emitter of a pnpMPA, and
the ntap1 PCell draws nBuLay 0.24 um past its active area, into the ring. The example's mirror at
0.235 um failed signoff's lvs with one pnpMPA in the layout, and passed at 0.24 um.

A pmos row draws one NWell over all its units. The PCell's own wells end NW.c past each
unit, so at the least gap they would be 0.05 um apart, which NW.b refuses (five markers
on a lone D A B B A D row at 0.67 um before the common well).

The move of the routing from ``cells/tia_feedback.py`` into the library left the TIA's
layout as it was. A KLayout XOR of every layer of the five cells built at ccfe04c
against those built at bf5668c was empty.

Unit sizing
-----------

``rhomatch.scaling`` holds the sizing rules of The Art of Analog Layout (Hastings),
section 7.2, once for every block: equation 7.4 (the random mismatch of a capacitor pair),
equation 7.5 (of a resistor pair), each with its constants k_a and k_p, equations 7.6A
and 7.6B with the width that takes the larger of the two, and the ratios of two drawn
widths, two drawn lengths (each length may be divided into equal segments) and the
areas of two drawn rectangles under a process bias (section 7.2.2). A pair of two
different values is given as a pair, and the smaller value is used, as section 7.2.1 says.
A width, resistance, capacitance or matching target at or below zero, or one that is not
a finite number, is refused with an error that names the argument, and so is a negative
constant or a bias that leaves nothing of a size. ``scripts/rf_width.py`` takes
equation 7.5 from the module.

The worked examples of the text, as ``tests/test_scaling.py`` computes them from their
sizes (run with ``pytest -s`` at commit 4dae039):

.. list-table::
   :header-rows: 1

   * - Example
     - Computed
     - The text
   * - 6 um at 10 kOhm scaled to 100 kOhm, 7.6A and 7.6B
     - 1.897 um and 2.785 um; the larger is 7.6B
     - 1.90 um and 2.78 um
   * - 6 um at 10 kOhm scaled to 1 kOhm, 7.6A and 7.6B
     - 18.974 um and 12.927 um; the larger is 7.6A
     - (not worked in the text)
   * - widths 2 um and 4 um, bias 0.1 um
     - 0.5122
     - 0.512
   * - lengths 20 um and 40 um, bias 0.2 um
     - 0.50249
     - 0.503
   * - the same in 20 um segments
     - 0.5 exactly
     - 0.5
   * - capacitors 10 um x 10 um and 10 um x 20 um, bias 0.1 um
     - 102.01 um2 / 203.01 um2 = 0.50249
     - 102.1 um2 and 0.5029

The text's 0.503 is 0.5025 rounded up, and the test holds 0.50249. The capacitor
example is not recomputed in the text: 10.1 squared is 102.01, not 102.1, and the ratio is
0.5025, not 0.5029. The test holds 0.5025 and prints the text's figure beside it only.

The kit's constants
~~~~~~~~~~~~~~~~~~~

The kit's mismatch models map onto the two equations. For rppd (res_typ_mismatch) the
fit of ``scripts/rf_width.py`` (Feedback network, Unit width) gives k_a = 2 rsh
(smm_rsh / 100)^2 = 0.117 ohm um^2 and k_p = 2 rsh smm_w^2 = 0.052 ohm um^3, on the drawn width
plus 0.012 um. For cap_cmim (cap_typ_mismatch) the kit draws one factor per instance with a
relative sigma of 1 % and divides its deviation by the square root of the area in um2,
so the mismatch scales with the area alone: with C the area part of the capacitance,
k_a = 2 x (1 %)^2 x 1.5 fF/um2 = 3.0e-4 fF and k_p = 0. ``scripts/unit_width.py``
reads both from the model files and refuses a cap_cmim model whose draw or scale has
another form. The edge term of cap_cmim (40 aF/um) adds 0.8 fF to a 5 um unit of
37.5 fF, so equation 7.4 on the whole capacitance would read 1 % low there.

Both were checked against a Monte Carlo of the kit's models,
``scripts/unit_width_mc.sp`` (1000 samples, seed 7), which ``tests/test_scaling.py``
runs and holds within 10 %:

.. list-table::
   :header-rows: 1

   * - Pair
     - Sigma of the pair, Monte Carlo
     - Equation
   * - two rppd units of 2 um x 40 um
     - 0.2705 %
     - 0.2595 % (7.5 on the 5169 ohm body, diluted by the 35 ohm of heads)
   * - two cap_cmim units of 10 um x 10 um
     - 0.1417 %
     - 0.1414 % (7.4 on 150 fF)

The rppd figure leaves out the ends' term of the model, 0.5 % of the sigma at this
length; ``scripts/rf_width.py`` adds it for the Rf strings.

With the kit's constants the section's claim holds: the width that equation 7.5 needs
lies between the two of 7.6A and 7.6B, and the larger matches at least as well as the
reference. ``make unit-width PAIR="R_A R_B" REFERENCE="W R"`` prints the widths of 7.6A
and 7.6B for a pair, with the matching target given as a pair that matches as wanted (as
the text's example does), the larger rounded up to the 5 nm grid, and what the kit's
model gives for both (bodies only). For the text's example it printed, at commit 4dae039:

.. list-table::
   :header-rows: 1

   * - New pair
     - 7.6A
     - 7.6B
     - Unit width
     - 3 sigma, reference / new pair (kit)
     - Width for the reference's 3 sigma (kit)
   * - 100 kOhm
     - 1.897 um
     - 2.785 um
     - 2.785 um
     - 0.1769 % / 0.1249 %
     - 2.014 um
   * - 1 kOhm
     - 18.974 um
     - 12.927 um
     - 18.975 um
     - 0.1769 % / 0.1729 %
     - 18.552 um

The kit's rppd is areal: k_p / k_a is 0.44 um, so above a few um the width follows 7.6A,
and 7.6B, the larger at high resistance, leaves margin there. The section's advice that
matched poly resistors be at least 2 um to 3 um wide because of the poly grains is not
in the kit's model, so it is not in the figures either.

Whole TIA layout
----------------

The top cell ``tia`` (``cells/tia.py``) reads the four sub-cells from their own GDS
files and places them on the block's axis, x = 0. From the bottom up:

.. list-table::
   :header-rows: 1

   * - Sub-cell
     - Placed
     - Why
   * - ``tia_bias``
     - bottom, its bounding box centred on the axis
     - its pins (vss, vdd, pb) sit at the top of its spines, on the right
   * - ``tia_feedback``
     - above the bias, its own axis on the block's axis
     - its port straps lie just under the resistor row, where the columns from
       the pair land
   * - ``tia_input_pair``
     - above the feedback, upside down
     - its vss riser points down to the vss star, and its gate tracks face the
       feedback
   * - ``tia_load_mirror``
     - top
     - its vdd riser points up to the vdd star

The block's prBoundary (Views, LEF abstract) is 59.085 um by 87.47 um, 5168 um2 against
the stretch row's 10000 um2 (signoff's ``tia.area_um2`` with ``--only drc,lef,rebuilt,lvs``
at commit 962d374). The bias cell alone is 2095 um2, so the plan's 60 um by 60 um was not
reached.

Columns of the halves
~~~~~~~~~~~~~~~~~~~~~

Each of the four nets of the halves runs on one straight Metal3 column at the x of
its port strap in the feedback cell: inp at -10.5 um, inn at -7.5 um, outn at
+7.5 um and outp at +10.5 um. An input column starts on the pair's gate track. An
output column starts on the mirror's drain track, passes the pair's drain track with
a via and goes on down to Rf. The load current thus enters the pair's track at the
one point that Rf senses, and since Rf carries no current at DC, the gate of each
half sits at the drain voltage of that point. The drops along the Metal2 tracks
change only VDS, which moves the current by far less than the offset row can see.

The columns are not a mirror image of P onto N. The feedback cell nests the P chain
of D P N N P P N N P D outside the N chain, so each half has one Rf end on each side
of the axis, and the columns are mirror images in the pairs inp and outp, inn and
outn. Each half has one column on each side, all on Metal3. In the extraction of the
run below (``probes/net_wiring.py``, whose totals per netlist equal signoff's wiring
figures, 282.03 fF for ``tia``) inp and inn carry 15.0 fF and 13.8 fF of wiring and
outp and outn 32.8 fF and 31.4 fF. The top cell's own columns add about 3 fF to an
output and 1.6 fF to an input. The rest comes from the sub-cells, the most from the mirror's
46 um drain tracks (16 fF each).

Supply and ground straps
~~~~~~~~~~~~~~~~~~~~~~~~

vss has one star point, a Metal4 pad on the axis 1.2 um under the end of the pair's
riser, and vdd one on Metal5 on the end of the mirror's riser. Each pad is the top
cell's only pin of its supply. The pair's sources, which both halves share on one
interleaved track, reach the vss star through the riser at the row's axis. The
mirror's sources reach the vdd star the same way. The bias has its own Metal4 (vss)
and Metal5 (vdd) straps from the stars down the right-hand side, so its current
meets the halves' current only at the star. vdd runs on Metal5 so that the two
straps can cross whichever of the bias's two pins is higher. In the start-up fault
the bias cell is shorter and the order of the two pins changes, and on one layer the
straps shorted vdd to vss. The feedback's substrate tie carries no current and joins
the bias's vss strap. pb runs from the bias's sink on Metal4 and then up a Metal3
column on the far right to the right end of the mirror's pb track.

Magic's extraction joins every vss tap (the rings of the pair and the bias and the
feedback's tie) through one substrate node with no resistance, so besides the strap
the pair's ring also returns current, from both ends of the source track.

Sign-off after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/tia.toml`` in the clean-clone CI at commit 60d61fb passes drc,
lvs and pex for ``tia`` (80 devices, 6 ports) and its four sub-cells, and runs every
row on Magic's extraction of the whole block with wire resistance. The table and the
figures of this section come from that run. Sign-off now runs on klayout-pex's
extraction, and its worst figures are in Extraction. Every row is
met at every corner, the stretch rows too. The schematic figures beside them come from
``signoff sim signoff/tia.toml BENCH --schematic`` on the same netlists. The offset row
runs 40 fixed-seed mismatch samples at each of its five corners, and the table gives
the larger magnitude of the mean plus or minus 3 sigma. In each cell of the table the
first figure is the schematic's and the second the extraction's.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - ss_lowr_hot
     - ff_hot_low
     - Limit
   * - Zt (ohm)
     - 3855 / 3879
     - 4202 / 4215
     - 4171 / 4195
     - 3488 / 3514
     - 3512 / 3535
     - 3390 / 3390
     - 3450 / 3463
     - 3000 min
   * - f3db (MHz)
     - 1130 / 1033
     - 907 / 833
     - 969 / 879
     - 1321 / 1202
     - 1219 / 1128
     - 1053 / 947
     - 1120 / 1028
     - 700 min
   * - peaking (dB)
     - 0.01 / 0.18
     - 0.00 / 0.00
     - 0.10 / 0.34
     - 0.06 / 0.33
     - 0.00 / 0.01
     - 0.00 / 0.00
     - 0.00 / 0.00
     - 1.5 max
   * - noise (nA)
     - 97.9 / 102.0
     - 112.6 / 117.9
     - 91.2 / 95.8
     - 88.2 / 91.4
     - 112.2 / 116.2
     - 117.9 / 122.7
     - 114.4 / 118.7
     - 300 max
   * - supply (mA)
     - 1.85 / 1.76
     - 1.92 / 1.83
     - 1.03 / 0.99
     - 1.98 / 1.88
     - 3.27 / 3.10
     - 2.41 / 2.27
     - 2.78 / 2.63
     - 4 max
   * - offset, 3 sigma (mV)
     - 12.2 / 11.3
     - 11.6 / 10.9
     - 12.3 / 11.2
     - 12.5 / 11.5
     - 11.5 / 11.0
     -
     -
     - 30 max
   * - systematic offset (uV)
     - 0 / 56
     - 0 / 42
     - 1 / 33
     - 0 / 70
     - 0 / 105
     - 0 / 29
     - 0 / 68
     - 3000 max
   * - start-up (ns)
     - 15.4 / 15.6
     - 7.1 / 12.5
     - 23.4 / 22.1
     - 16.0 / 15.3
     - 10.3 / 12.8
     - 9.1 / 4.4
     - 6.1 / 4.3
     - 1000 max
   * - overshoot (%)
     - 5.0 / 7.7
     - 2.8 / 4.5
     - 6.8 / 9.4
     - 6.2 / 9.2
     - 2.8 / 5.1
     - 2.5 / 3.7
     - 2.3 / 4.0
     - 10 max (stretch)

PSRR, the other stretch row, is 53.6 dB at worst over 40 samples at tt after
extraction (55.1 dB on the schematic), against 20 dB.

Extraction cost the most in bandwidth: 7.5 % to 10 % at every corner, 833 MHz left at
ss_hot against the 700 MHz row. About 31 fF to 33 fF of wiring lands on each output
next to the 50 fF load, half of it from the mirror's drain tracks. The same
capacitance raises the peaking, to 0.34 dB at ss_cold, and the overshoot of the step
bench, to 9.4 % at ss_cold against the 10 % stretch row. The first whole layout, with
the 1.5 um Cf units of the earlier sizing (clean-clone CI at commit aa8c73b), left
884 MHz at ss_hot but peaked by 0.55 dB and overshot by 11.2 % at ss_cold, which
missed that stretch row. The sizing's peaking target then came down from 0.3 dB to
0.15 dB (Sizing), and ``signoff sim`` of Cf units of 1.7 um and 1.9 um in a copy of the
project gave 9.97 % and 8.75 % of overshoot with 851 MHz and 815 MHz at ss_hot.

The supply current falls by about 5 % with the wiring. The offset at 3 sigma reads
11.5 mV at worst after extraction, against 12.5 mV on the schematic, and the first
whole layout gave 9.1 mV, although Cf carries no current at DC. Magic extracts every
finger of a unit as its own device (a 5 um unit of two fingers becomes two 2.5 um
devices), and the fixed-seed draws follow the devices of the netlist, so two
extractions draw different samples, and 40 samples estimate sigma to about 11 %. All
three figures meet the 30 mV row by far. The systematic offset is 105 uV at worst
(ff_hot), a thirtieth of its row, and of the same order as the 158 uV that the pair
cell alone gave at its DC test point there (Transistor cells).

Faults of the whole TIA
~~~~~~~~~~~~~~~~~~~~~~~

The same run planted seven faults, each in a copy of the project:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - ``input_pair_quarter``
     - input unit width 5 um to 1.25 um in the parameter file
     - spec:bandwidth, 254 MHz at ss_hot
   * - ``feedback_half_units``
     - Rf units 4 to 2 in the parameter file
     - spec:transimpedance, 1628 ohm at ss_lowr_hot
   * - ``startup_removed``
     - start-up devices out of the bias schematic and layout
     - spec:startup, 2990 ns at ss_cold
   * - ``ground_strap``
     - the pair's ground fed from the left end of its source track
     - not caught, listed in signoff/pending
   * - ``rf_shorted``
     - Rf of half P shorted in the feedback cell
     - lvs
   * - ``spacing_cut``
     - one Metal2 spacing cut between the feedback's bottom link tracks, in the
       library's resistor routing
     - drc, M2.b
   * - ``guard_ring_removed``
     - the pair's p+ ring left out
     - drc, LU.b (ten errors, now seen in ``tia``)

Both parameter-file faults build with the whole flow, so the cells had to draw the
faulted values. A 1.25 um unit in two fingers has 0.625 um of active area, too short
for its three Metal2 tracks, so the pair's tracks now go under the row when they do
not fit (``MosRow.fits``), and the ring grows down around them. With two Rf units a
half has no bottom link, and the feedback cell now allows that. Where a short resistor
row sits over a wider capacitor row, the Metal4 stack to an outer output track now
stands one step higher, because its Metal3 landing fell on the half's input track.
With the parameters of that time (1.5 um Cf units) these changes left the feedback GDS
as it was: a KLayout XOR against the build before them was empty (commit 251da60).

signoff applies a patch with fuzz, so a patch whose context has drifted still lands. In
the CI run at commit 60d61fb the feedback_half_units patch went in "with fuzz 2", because
its context still held the 1.5 um Cf line, and four of the seven patches no longer applied
exactly after the changes of this section. They were written again against the current
files, and ``tests/test_faults.py`` now requires every patch to open with "Deliberate
test bug" and to apply with no fuzz and no offset.

``ground_strap`` cuts the pair's riser off the vss star and feeds the pair's source
track from its left end, on half P's side, through a strap about 17 um longer. The
systematic offset moves from 0.1046 mV to 0.1027 mV at ff_hot (``signoff sim`` of the
patched copy on Magic's extraction), far from the 3 mV row. On klayout-pex's extraction
it moves from 0.1049 mV to 0.1028 mV (the fault run of the clean-clone CI at commit
7435e83). The substrate node is not what hides it. With the substrate ties kept as the
kit's 262.8 ohm resistors instead of wires, the same patch moves the offset from
0.1044 mV to 0.1003 mV (``probes/substrate_ties.py`` on the netlists of commit e3c1b01
and of a patched copy). Both halves draw their current from one
interleaved track, so the top cell has no strap that carries one half's ground
current alone. The pair cell's DC probe already showed that the feed point hardly
matters (83 uV fed at one end, 81 uV fed at the axis), and the extraction adds the
ring's path through the substrate node. The fault stays in the configuration and in
signoff/pending as a miss. The design review's 3 ohm case put the resistance in one
half's source alone, which this layout does not have.

The clean-clone CI at commit 60d61fb ran in 3 min 14 s on this machine's eight cores:
51 s for ``make test`` (set-up, builds and 197 tests) and 143 s for the signoff run, of
which the rows took 86 s and the seven faults 57 s. The plan allows 60 minutes.

Antenna rules
~~~~~~~~~~~~~

signoff's DRC runs the kit's main and extra rules but not its antenna rules (Ant.a to
Ant.i, 31 categories), so ``make test`` runs them itself on every built layout.
``tests/test_antenna.py`` takes the layouts from the sign-off configurations
(``signoff/*.toml``, each one's ``[library]`` layout pattern and ``[[cell]]`` names), so
the TIA's five cells and the example block are checked today and the matched test cells
will be once their configuration is in. A listed cell whose GDS is missing fails. Each
layout goes through the kit's DRC runner with ``--antenna_only``, flat and on one process,
and the test reads the markers of every category from the report and allows none. The
runner exits 1 on markers as on a failure, so its exit code is not read. Instead a run
counts only when its log holds the runner's completion line and it wrote exactly one
report that names the antenna rules. A missing, doubled or garbled report fails.

We leave the density rules for a finished tile. signoff runs DRC on a block without
them, and none of these cells is a finished tile.

A planted gate shows that the rules see a gate drawn by the library.
``tests/cases/antenna_gate.py`` draws one nmos unit of 0.15 um by 0.13 um (0.0195 um2 of
gate) with the library's gate contact, no diode on the net, and a 0.16 um Metal1 line up
from the contact. Without a diode the kit allows 200 times the gate area in metal
(Ant.b), 3.9 um2 here. A 25.1 um line puts 5 % more Metal1 than that on the gate and
breaks Ant.b, and a 22.6 um line, 5 % less, is clean. Ant.b adds up the metal from
Metal1 upwards, so the one line breaks it at every level from Metal1 to TopMetal2, with
one marker each.

``pytest tests/test_antenna.py`` at commit 4876206 on this machine's eight cores took
32 s for 25 tests:

.. list-table::
   :header-rows: 1

   * - Layout
     - Categories read
     - Markers
     - Time (s)
   * - ``tia_feedback``
     - 31
     - 0
     - 3.2
   * - ``tia_input_pair``
     - 31
     - 0
     - 3.0
   * - ``tia_load_mirror``
     - 31
     - 0
     - 3.3
   * - ``tia_bias``
     - 31
     - 0
     - 3.1
   * - ``tia``
     - 31
     - 0
     - 3.2
   * - ``matched_block`` (the example)
     - 31
     - 0
     - 3.7
   * - planted gate, 5 % past Ant.b
     - 31
     - 7 (Ant.b, Metal1 to TopMetal2)
     - 6.5
   * - planted gate, 5 % short of Ant.b
     - 31
     - 0
     - 5.9

Extraction
----------

Every cell is signed off on klayout-pex's extraction with wire resistance. ``make pex``
runs klayout-pex 0.11.1 on each GDS with its 2.5D engine in RC mode and writes
``build/pex/CELL.spice``, and ``signoff/tia.toml`` hands that netlist over as
``extracted``. signoff then requires it to match the schematic and to hold at least
half of the capacitance of Magic's own extraction. klayout-pex needs Python 3.12 or
later, so ``scripts/setup.sh`` installs the pinned version in a venv of its own,
``build/kpex``. Setting ``-D pex=`` on a signoff command takes the hand-over away, and
the cells fall back to Magic's extraction with wire resistance (``parasitics = "rc"``).
That is also how the comparison below gets Magic's netlist.

``--blackbox y`` keeps each cap_cmim as a device. Without it, klayout-pex takes the MIM
devices out and leaves their plate capacitances in their place. The full network of
the whole TIA has 8457 wire resistors and 18376 capacitors, and the supply bench took
257 s on it at tt against 8 s on Magic's netlist. The netlist is therefore reduced by
TICER (``--reduce ticer``), which removes the nodes whose time constant is under
0.1 ps. The reduced TIA keeps 794 resistors and 7032 capacitors and runs the same
bench in 21 s. Its Zt, f3db, peaking and common mode at tt equal those of the full
network to within 3 ppm (``tests/test_extraction.py``). klayout-pex's own check of a
reduction gives up on the whole TIA at its limit of coupling updates, so we don't use it.

``rhomatch.kpex`` reconciles klayout-pex's netlist with the schematic in three ways.

* The substrate port sub! is dropped. We treat the tie devices (ptap1, ntap1) as
  wires, as the kit's LVS does. Their model carries a fixed 262.8 ohm that the
  schematic tool is meant to work out, and klayout-pex gives them no size. The
  substrate thus joins the diffusion nodes of the taps on the vss wiring, and each
  NWell joins its tap on vdd. ``tia_load_mirror`` has no substrate tie and no vss
  port, so its substrate goes to the bench's ground.
* Every rppd gets ``postsim=1``. klayout-pex draws the heads and contacts of each
  resistor as wiring (1.29 ohm of contacts and 0.28 fF from head to substrate at each
  end of a 2 um unit). ``postsim=1`` takes the same parts out of the kit's model, which
  are 2.25 ohm of contact and about 0.44 fF at each end, as Magic's netlist does in
  signoff. As a check by hand, the model gives each Rf 4301.0 ohm - 8 x 2.25 ohm =
  4283.0 ohm, so the 4318.4 ohm below carries 35 ohm of wiring, against 44 ohm in
  Magic's netlist.
* The nets inside the sub-cells carry no label, so klayout-pex numbers them
  (``$I24``). They are given the names that signoff uses for the schematic's nets
  (``xbias_nb`` for ``xbias/nb``), found by matching the device graph outward from the
  ports. Two nets that can't be told apart stop the build. The supply bench holds
  ``xdut.xbias.nb`` at zero until the ramp ends, and on the numbered netlist that
  hold went to a node of its own. The start-up row then read 0 ns at every corner,
  and the startup_removed fault was not caught (a signoff run in the working tree
  before the names were added). ``tests/test_extraction.py`` compares the operating
  point of each named net with the schematic's. At tt the bias cell's inner nets agree
  within 6.3 mV and pb within 10 mV. The feedback's inner nets carry no current at DC,
  so a swap among them would not show there.

The reconciler takes only what it can vouch for. The title block must name the
KPEX/2.5D engine and the ihp_sg13g2 technology, and the netlist must hold at least one
wire resistor. A run with ``--mode CC`` writes the same title block without any, and
its DC point would be the schematic's, so every row that rests on wire resistance
would read zero whatever the layout. A wire resistor must be above 0 ohm and must
join two pieces of one net after renaming, a capacitance must not be negative, and
every element must stand inside the subcircuit. An rppd gets ``postsim=1`` only where
both its ends carry a wire resistor (every unit of the five cells does). The title of
the reconciled netlist names the version and engine read from klayout-pex's title
block.

``tests/test_extraction.py`` also puts the two extractions of ``tia_feedback`` side by
side at tt, with the deck ``tia/feedback_ac.sp``. The inputs are driven in opposite
phase, as in the table of Feedback network. Each Rf must agree within 1 % and each
capacitance within 15 %, and a copy of klayout-pex's netlist with every capacitance
halved fails. A network of plain capacitors checks the deck's signs against a hand
calculation. The figures below come from ``probes/feedback_ac.py`` on the build of
commit a149159, with Magic's netlist from ``signoff extract -D pex=``.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - klayout-pex, P / N
     - Magic, P / N
   * - Rf (ohm)
     - 4301.0
     - 4318.4 / 4316.9
     - 4327.0 / 4325.5
   * - in to out at 1 GHz (fF)
     - 8.95
     - 9.27 / 9.17
     - 9.49 / 9.38
   * - all that loads the input at 1 GHz (fF)
     - 13.24
     - 22.02 / 20.25
     - 21.39 / 19.65

With the inputs in phase, as before commit a149159, klayout-pex's input figures read
18.73 fF and 16.97 fF. Of the 3.29 fF added at inp, 2.64 fF is the 1.32 fF of wiring
between inp and inn in klayout-pex's netlist, counted twice. The two extractions stay
within 3.1 % of each other on every capacitance.

In the clean-clone CI at commit 7435e83, on klayout-pex's extraction, every row is met
at every corner, and six of the seven faults are caught as before (ground_strap is
not, see Faults of the whole TIA). Beside it are the worst figures on Magic's
extraction of the same layout, from the clean-clone CI at commit 3e9b132.

.. list-table::
   :header-rows: 1

   * - Row
     - Magic
     - klayout-pex
     - Where (klayout-pex)
     - Limit
   * - Zt (ohm)
     - 3390
     - 3379
     - ss_lowr_hot
     - 3000 min
   * - f3db (MHz)
     - 833
     - 788
     - ss_hot
     - 700 min
   * - peaking (dB)
     - 0.34
     - 0.33
     - ss_cold
     - 1.5 max
   * - noise (nA)
     - 122.7
     - 124.8
     - ss_lowr_hot
     - 300 max
   * - supply (mA)
     - 3.10
     - 3.12
     - ff_hot
     - 4 max
   * - offset, 3 sigma (mV)
     - 10.9
     - 10.0
     - ff_cold
     - 30 max
   * - systematic offset (uV)
     - 105
     - 105
     - ff_hot
     - 3000 max
   * - start-up (ns)
     - 22.1
     - 20.8
     - ss_cold
     - 1000 max
   * - PSRR (dB)
     - 53.6
     - 51.2
     - tt, sample 10
     - 20 min (stretch)
   * - overshoot (%)
     - 9.36
     - 9.24
     - ss_cold
     - 10 max (stretch)

Bandwidth moved the most, 46 MHz lower at ss_hot, although klayout-pex counts less
wiring capacitance on each of inp, inn, outp and outn (``probes/net_wiring.py`` on both
runs, 30.3 fF against 32.8 fF on outp) and 264 fF against 282 fF on the whole block.
With every wire resistor of klayout-pex's netlist set to 1 mohm the same bench gives
815 MHz at ss_hot, so about 27 MHz of the difference is wire resistance that Magic's
netlist leaves out, and the rest is where the capacitance sits. The row keeps 88 MHz
of margin.

The repair of the hand-over that followed a review (design review page, findings 19
to 23) changed only the title line of the reconciled netlists. The clean-clone CI runs
before it, at commit 1ccd591, and after it, at commit a149159, printed the same 21
figures of report.json to the last digit, and the same seven fault results (ground_strap
at 0.1028 mV in both).

The table below is written by ``make report`` from the report of the run
(``scripts/extraction_report.py``). It takes the extraction of each cell from signoff's
copy of the netlist it signed off and, for the project's own netlist, from its title
line, which must be the file that the run read. ``.ci/run`` prints the same table for
every run.

.. include:: extraction.rst

Supply and ground
-----------------

A few ohms of difference in the two halves' ground returns use up the whole
systematic offset budget. The probe of the second design review put 3 ohm in
series with one half's NMOS source and moved Vod by -2.6 mV at ff_hot (see the
design review page). The whole layout must therefore bring vdd and vss each to one
star point on the block's axis, from which the two halves are fed through mirrored
straps. That shape is the only LEF pin of each supply, and the extraction port sits
on it, so the offset does not depend on where the user connects. The top cell draws
the two star points (Whole TIA layout, Supply and ground straps), and they are its
only supply pins. In ``lef/tia.lef`` each of them is the one pin shape of its supply,
and ``make lef`` has ``rhomatch.lef`` refuse either supply drawn as more than one
(``--single``, Views, LEF abstract).

Output common mode
------------------

The port table promises the next stage an output common mode of 0.55 V to 0.8 V,
but no row of the specification holds it. The ac bench prints (outp + outn)/2 at the
operating point as ``vocm_v``, and ``tia.bench.common_mode`` fails when it leaves
that window at any corner. ``tests/test_sizing.py`` applies it to the schematic at the
seven corners, and ``tests/test_extracted.py`` to the netlist that ``signoff extract``
hands to sign-off for the whole layout, with wire resistance. At commit 60d61fb Magic's
extraction gave 0.624 V at ff_hot_low and 0.714 V at ss_lowr_hot, against 0.620 V and 0.712 V on
the schematic.

The half probe of the second review showed why it matters, because a 24 um input
device already dropped the common mode to 0.54 V at ff_hot and ff_hot_low. The sized
20 um device, with the real bias, gives 0.620 V at ff_hot_low and 0.712 V at
ss_lowr_hot, the two ends of the range over the corners (ac runs of the signoff run at
commit ccbc989). The sizing keeps 50 mV above the window's floor for the extraction.

Datasheet
---------

``doc/datasheet.rst`` is written by ``make datasheet`` (``tia.datasheet``) from CACE's
runs of the table ``cace/tia.yaml`` and from signoff's ``report.json``.
``python3 -m tia.cace table`` types the table out from ``signoff/tia.limits.toml``: the
pins are the port table, and every row of the specification, binding and stretch, is a
parameter with the row's limit and unit and the testbench that gives its figure, so no
limit is typed twice. A stretch row's limit is shown and does not fail CACE's run.

CACE runs every combination of its conditions, while the lock names seven corners, each
a set of MOS, rppd and cap_cmim corners, supply and temperature. So ``tia.cace run``
writes a copy of the table for one corner of the lock, with the conditions ``vdd``,
``temperature``, ``corner``, ``res_corner`` and ``cap_corner`` set to that corner's
values, and runs CACE 2.13.0 on it with one job for each core that the process may use
(no more than the table's parameters) and one thread for each ngspice run (the
``.spiceinit`` that ``rhomatch.spice`` writes). The committed table holds the tt corner.

On the schematic, CACE netlists ``xschem/tia.sch`` itself with the project's xschemrc.
On the extracted netlist it runs as its source ``rcx`` on ``build/pex/tia.spice``, the
netlist that signoff signs off. CACE extracts with Magic whenever its rcx netlist is
older than the layout, so ``tia.cace`` copies the netlist in just before each run and
compares the two files after it. On the way CACE also extracts an LVS netlist with Magic
(``build/cace/netlist/layout``), which no parameter reads. The supply bench holds the
bias's node ``nb`` at start-up, and that node has another name in each netlist, so it is
a condition of the table too: ``xdut.xbias.nb`` in the schematic and ``xdut.xbias_nb``
in klayout-pex's flat netlist, as ``rhomatch.kpex`` labels it.

Two rows are judged over 40 mismatch samples (offset at 3 sigma, PSRR at the worst
sample). CACE's own statistics are the least, greatest, median and mean, so it can't
express the offset row. It could take the least PSRR over 40 samples, but one run of the
supply bench on the extracted netlist took about 19 s at tt in the run below, so the
samples would add about 13 minutes of one core to a table that took under 8 minutes whole. CACE runs
both benches without mismatch and judges neither; the datasheet shows signoff's figure
for the two rows and names the run. The area row is CACE's ``magic_area`` on the layout: Magic's bounding
box of the top cell gives 4998.7 um2, 0.29 % above the 4984.2 um2 of KLayout's
bounding box that signoff reports. Where the difference comes from was not looked into.
Both figures come from the datasheet's run, before the top cell drew its outline on
prBoundary. signoff's figure is now the outline's area, 5168.2 um2 (Whole TIA layout),
and the datasheet will show it from its next run.

``tests/test_cace.py`` runs CACE at tt on the extracted netlist for the five rows that
both CACE and ``signoff sim`` print (Zt, -3 dB frequency, peaking, supply current and
noise) and requires them to agree within 2 %, or within the 0.0005 that CACE's three
decimals can hide for peaking; a factor of 2 on any of them is far outside. The plain
ngspice runner of ``tia.cace``, which runs the same table where CACE does not install or
itself fails, is held to CACE's figures on those five rows in the same test. It does not
stand in when the project's own inputs are wrong: a missing extracted netlist, one that
CACE replaced, or a schematic netlist that is not ``build/netlist/tia.spice`` stops the
run. Its area is KLayout's
bounding box, as signoff's, and not Magic's.

The clean-clone CI run at commit 515f949 ran the whole table, both netlists at the seven
corners, and wrote the datasheet in 463 s: 79 s for the schematic and about 380 s for the
extracted netlist, with two jobs on the machine's two cores. Every row passed in CACE at
every corner. On the extracted netlist CACE's worst corner gives signoff's figure of the
same run on every row that both judge over all corners (3379 ohm, 787.6 MHz, 0.330 dB,
124.8 nA, 3.118 mA, 0.105 mV, 20.83 ns and 9.237 %); ``doc/datasheet.rst`` holds the
tables and the plots of that run.

CI no longer runs the whole table at every corner. On two cores of this machine the
seven corners on both netlists took 811 s with the datasheet (clean-clone CI at commit
1c1ae45), against 1596 s for signoff's whole run, which has just judged every row at
every corner on the same netlist with the same benches. So ``.ci/run`` runs the table
whole at tt on both netlists (``make cace-runs CACE_CORNER=tt``) and prints CACE's
summaries and its verdict (``python3 -m tia.datasheet --verdict tt``, which reads both
summaries with the datasheet's own reader and fails CI on one it can't read whole; a
failing row is printed, as the datasheet's verdict was), and ``make datasheet`` runs all
seven corners and writes the datasheet (design review, CI on a two-core machine).

Views
-----

A user of the TIA gets three views besides the schematic and the GDS: the xschem symbol,
the LEF abstract and a behavioural Verilog-A model.

Symbol
~~~~~~

``xschem/tia.sym`` is drawn in the style of the kit's own symbols: lines on layer 4, pin
boxes on layer 5, pin names in 0.15 text on layer 7, and ``@name`` and ``@symname`` in
0.2 text. The body is an amplifier outline with an arrow on each input, since the inputs
take current. We left off + and - marks because inp drives outp through an inverting
stage, and a mark would contradict the net names. The pins come in the port table's
order, and that order becomes the ``.subckt tia`` line of every netlist of the TIA.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Place
   * - inp, inn
     - in
     - left
   * - outp, outn
     - out
     - right
   * - vdd
     - inout
     - top
   * - vss
     - inout
     - bottom

``tests/cases/tia_symbol_tb.sch`` places the symbol once with a label on each pin.
``tests/test_symbol.py`` netlists it with xschem and ``tia.views.check_port_order``
requires its instance line to wire the nets in the order of ``.subckt tia`` in
``build/netlist/tia.spice``, which must also be the ports of the tia cell in
``signoff/tia.toml``. A copy of the symbol with outp and outn swapped
(``tests/cases/symbol_pins_swapped.patch``) fails with both orders named.

LEF abstract
~~~~~~~~~~~~

``make lef`` writes ``build/lef/tia.lef`` with ``rhomatch.lef`` from the GDS and the port
list of ``build/netlist/tia.spice``, and ``lef/tia.lef`` is the committed copy. It writes
the example block of the library the same way, from ``build/example/matched_block.gds`` and
``examples/matched_block.spice`` into ``build/lef/matched_block.lef``, with
``lef/matched_block.lef`` as its committed copy. signoff compares each pair
(``[[rebuilt]]`` in ``signoff/tia.toml`` and ``signoff/example.toml``) and checks the
committed one against the layout (its lef check: size, pins on their own nets, all metal
covered). At commit 962d374 both checks passed on both blocks, in a whole
``signoff run signoff/example.toml`` and in ``signoff run signoff/tia.toml --only
drc,lef,rebuilt,lvs``.

The outline of each block is its prBoundary (189/0), which the cell script draws last with
``kit.draw_boundary()``. That is ``Kit.boundary`` of the top cell (The library's rows,
Boundaries) rounded outwards to the grid, so a neighbour placed against the outline keeps
the kit's spaces. The LEF's SIZE, ORIGIN and FOREIGN come from it. The writer refuses a
second prBoundary shape, one that is not a rectangle, and any shape outside it. A top cell
without prBoundary takes its bounding box instead.

The LEF keeps the GDS coordinates. The TIA's prBoundary spans x from -30.24 um to
28.845 um and y from -0.195 um to 87.275 um, so ``ORIGIN 30.240 0.195`` moves its lower
left corner to the placement point and ``FOREIGN tia -30.240 -0.195`` says where that
corner lies in the GDS (``make lef`` at commit 962d374). signoff's lef check does not read
the FOREIGN point, so it was checked with KLayout's LEF/DEF reader instead (the klayout
0.30.14 module of ``build/venv``, at the same commit). A DEF with tia placed at (100, 50)
put the GDS's prBoundary exactly on the placement, from (100, 50) to (159.085, 137.47),
while ``FOREIGN tia 0 0`` put it 30.24 um to the left and 0.195 um lower.

The pins are the labelled pin shapes of the top cell. inp, inn, outp and outn are Metal3
pads on the columns of the halves. vss is the Metal4 pad and vdd the Metal5 pad of the two
star points on the block's axis, and each is the only pin shape of its supply, so both
halves return through equal paths wherever the user connects (design review, second
review, case 1). ``make lef`` names both supplies with ``--single``, so the writer refuses
either with more or fewer than one pin shape. It also refuses a port without a pin, a pin
that is not a port and a netlist that gives a port no direction.

Without ``--single`` a supply drawn as several pin shapes is one PIN with a PORT for each.
The example block's vss is such a supply, with a Metal1 pin in each of the three parts that
tap the substrate, and its schematic gives the directions on a ``*.PININFO`` line: ga, gb
and mg are inputs, da, db and mout outputs, and the resistor and capacitor terminals and
the supplies inout.

Metal1 and Metal2, the layers below the TIA's lowest pin, are obstructed over the whole
prBoundary. They hold the devices' own straps, and a wire threaded through their gaps would
couple unequally into the matched pairs. From Metal3 up the obstruction is the exact metal
with each pin shape left open, so the pins can be reached from the layer above. The example
has pins on Metal1, so every layer of it is obstructed by its exact metal. At commit
962d374 ``lef/tia.lef`` holds 157 rectangles in about 7 KB and ``lef/matched_block.lef``
387 rectangles in about 17 KB.

Verilog-A model
~~~~~~~~~~~~~~~

``models/tia.va`` models each half as the transistor TIA's own loop: a transconductance
``gm`` into ``rout`` and ``cout`` at the output, the input capacitance ``cin``, and ``rf``
in parallel with ``cf`` from the output back to the input. The photodiode and the load
that the user connects close the loop, so the model gives the two poles and the peaking
of the block for the source it is used with, and not only for the bench's 200 fF. The
output common mode ``vocm`` is the DC level of both input and output, and ``idd`` is the
supply current. Each half has a white noise current at its input (``noise_input``, mostly
the thermal noise of Rf) and one at its output (``noise_output``, the channel noise of the
input device and the load). The loop refers the output one to the input through the
input node's capacitance, so the input-referred noise current is white plus a term in f
squared, and that term follows the photodiode the user connects.

``make models`` compiles the model with OpenVAF into ``build/models/tia.osdi``. A deck
uses it through one card a corner, with the .osdi loaded in its ``.spiceinit``
(``osdi build/models/tia.osdi``; ``rhomatch.spice.run`` writes the line when given
``osdi=``)::

    .include models/tia_corners.spice
    Ntia inp inn outp outn vdd vss tia_tt

``make va-fit`` runs the ac and noise benches on the extracted netlist
(``build/pex/tia.spice``) at each of the seven corners, once with the bench's 50 fF on each
output and once with 200 fF, and fits one card per corner (``python3 -m tia.vamodel fit``).
At DC all of the input current flows through Rf, so ``rf`` is the input voltage minus the
output voltage per ampere, and the two DC voltages tie ``gm`` to ``rout``. ``rout``,
``cin``, ``cout`` and ``cf`` then come from a least-squares fit (scipy's
``least_squares``) of the complex Zt and input impedance at both loads, each from 1 MHz to
twice its own -3 dB frequency. The two noise currents are then a linear least-squares fit
of the noise bench's input-referred density at the bench's load from 3 MHz up, which leaves
out the MOS flicker noise below. The committed cards were fitted at commit 829e963. At tt
they give gm 6.10 mS, rout 2.14 kOhm, rf 4.33 kOhm, cf 21.2 fF, cin 43.5 fF and cout
116.8 fF, and noise currents of 4.44e-24 A2/Hz at the input (4kT/Rf is 3.83e-24 A2/Hz)
and 2.28e-22 A2/Hz at the output. The tt card is also written into the model as its
defaults, and ``models/tia_fit.toml`` records each corner's extracted figures and the
figures of the fitted loop at both loads.

The second load is there because one load does not pin the loop down. Fitted at 50 fF
alone, the cards met the bench to 0.02 % but gave gm 5.11 mS and rout 2.86 kOhm, and with
150 fF and 200 fF on each output the model's -3 dB frequency fell 2.35 % and 3.22 % below
the transistors' at tt, past its tolerance (design review, finding 44). The schematic's
operating point at tt gives the half 6.37 mS and 2.09 kOhm (four input devices and four
loads), and ``tests/test_vamodel.py`` holds the tt card within 10 % of both, so a fit that
trades gm for output capacitance again would fail there. The review expected a second
pole inside the amplifier. ``probes/va_load_fit.py`` (run at commit 829e963) fitted the
loop as it is, with a pole in gm and with a resistance between the drains and the output
pin, each at 50 fF alone and at 50 fF and 200 fF together, at tt, ss_cold and ff_cold.
Fitted at one load, none of the three followed the load: at 200 fF the first two read
2.9 % to 3.9 % low and the output wire 21 % to 24 % high. Fitted at both loads, the loop
as it is stays within 0.2 % and 0.021 dB from 50 fF to 300 fF, and the output wire (15 to
18 ohm) within 0.02 %. So the model keeps its loop and the fit takes both loads.

The check (``tia.vamodel.check``, run by ``tests/test_vamodel.py`` in CI and by
``make va-report``) runs the same ac and noise benches on the compiled model and on the
extracted netlist at every corner, with 50 fF and with 200 fF on each output, and
compares six figures. It names the corners of least bandwidth and most peaking at each
load, which are ss_hot and ss_cold at 50 fF and ss_cold and ff_cold at 200 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - Tolerance
   * - abs(Zt) at 1 MHz
     - 1 %
   * - -3 dB frequency
     - 2 %
   * - peaking
     - 0.1 dB
   * - integrated input noise, 10 kHz to 700 MHz
     - 3 %
   * - output common mode
     - 5 mV
   * - supply current
     - 1 %

The model holds these from the bench's 50 fF up to 200 fF on each output at every corner.
The fit lands within 0.23 % of the -3 dB frequency and 0.016 dB of the peaking at every
corner and either load (table below), so these bounds are tighter than a behavioural model
usually gets. We chose them to see a pole moved by 20 %. The figures of this paragraph
and the next come from ``tests/test_vamodel.py`` run with ``-s`` at commit 829e963. Three
test bugs (``tests/cases/va_*.patch``), each applied to a copy of the model, fail the
check at tt, ss_hot and ss_cold with 50 fF. At tt a doubled Rf gives 7895 ohm against
3871 ohm. 20 % more capacitance on each input node, with the photodiode, gives 884.7 MHz
against 970.8 MHz. 20 % more on each output node, with the load, gives 934.0 MHz (3.8 %)
and 0.364 dB against 0.165 dB, and 2.6 % at ss_hot, which a 5 % bound on the -3 dB
frequency would have passed. A fourth (``va_one_load_fit.patch``), applied to a copy of
``tia/vamodel.py``, fits the cards at the bench's load alone. Its cards pass at 50 fF and
fail at 200 fF at ss_cold (666.3 MHz against 686.4 MHz, and 1.331 dB against 1.229 dB)
and at ff_cold (897.5 MHz against 934.5 MHz). The check also fails on a missing .osdi, a
missing transistor netlist and an ac output without one of its figures.
``tests/test_vamodel.py`` also holds the tt card to a nodal analysis typed out in the
test, and the compiled model to the fit's own loop at every corner.

The same test runs the ac and noise benches at tt with the photodiode changed to 100 fF
and to 400 fF, which the fit never saw, and holds the model to the transistors with the
tolerances above. The -3 dB frequency then agrees within 0.12 % (1217 MHz against
1218 MHz, and 697.6 MHz against 698.4 MHz), and the integrated noise within 1.1 % and
2.4 %.

Note that OpenVAF compiled an earlier form of the model wrongly. That form had the input
noise as one contribution of ``white_noise`` plus ``flicker_noise`` between inp and inn.
When both halves also carried the same compound capacitance, such as
``(1.2 * cout + 10e-15) * ddt(V(outp, vss))``, each input node came out with about 1 F
and Zt read 1.3 uOhm at 1 MHz. With only one half changed, with either noise term alone,
or with the two capacitance terms written apart, it compiled correctly, and the present
model compiles the compound form correctly too. The test bugs write the terms apart all
the same, and the test of the compiled model against the fit's loop would show such a
fault.

.. include:: vamodel.rst

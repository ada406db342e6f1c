TIA design
==========

The TIA is a differential shunt-feedback amplifier with two identical halves. Each
half is an NMOS common-source stage with a PMOS current-source load, and a feedback
network of Rf in parallel with Cf from its output back to its input. So far the
feedback network is drawn and signed off as its own cell, ``tia_feedback``. The
amplifier, the load mirror and the bias follow.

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
(``tests/test_rf_value.py``). Rf of about 4.3 kohm at tt is the plan's value, which
gives the transimpedance row its margin at ss_lowr_hot. Cf is a placeholder of two
units until the sizing sets it, and the input device's gate-drain overlap will be
counted as part of it then.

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
Metal2 tracks above and below the row, nested so that no two cross. At the top the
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

Sign-off and extraction
~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/tia.toml`` passes drc, lvs and pex for ``tia_feedback`` and
catches both of its faults, a short across Rf of the P half (lvs) and a Metal2
spacing cut to 0.1 um (drc). It reports 712.72 um2 of area and 47.47 fF of wiring.
Magic extracts the cell with wire resistance (``parasitics = "rc"``).

``probes/feedback_ac.sh`` runs the schematic netlist and signoff's extraction side
by side at tt. The capacitances are the imaginary parts of the currents at 1 GHz,
so the in-to-out figure includes the distributed capacitance of Rf and reads below
the 10.3 fF of the two Cf units.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - Extracted, P
     - Extracted, N
   * - Rf (ohm)
     - 4301.0
     - 4327.0
     - 4325.5
   * - in to out at 1 GHz (fF)
     - 8.95
     - 10.42
     - 10.50
   * - all that loads the input at 1 GHz (fF)
     - 13.24
     - 18.34
     - 16.61

The wiring adds 26 ohm to each Rf, and the two halves differ by 1.5 ohm (0.03 %).
The P input carries 1.7 fF more than the N input because its Metal3 track is the
outer one. Against the 200 fF photodiode model this is under 1 %, so we left it.

Supply and ground
-----------------

A few ohms of difference in the two halves' ground returns use up the whole
systematic offset budget. The probe of the second design review put 3 ohm in
series with one half's NMOS source and moved Vod by -2.6 mV at ff_hot (see the
design review page). The whole layout must therefore bring vdd and vss each to one
star point on the block's axis, from which the two halves are fed through mirrored
straps. That shape is the only LEF pin of each supply, and the extraction port sits
on it, so the offset does not depend on where the user connects. This is open until
the top cell is drawn.

Output common mode
------------------

The port table promises the next stage an output common mode of 0.55 V to 0.8 V,
but no row of the specification holds it. The ac bench will print
(outp + outn)/2 at the operating point, and a project test will fail it outside
that range at any corner on the extracted netlist. The half probe shows why it
matters, because a 24 um input device already drops the common mode to 0.54 V at
ff_hot and ff_hot_low, while 16 um keeps it at 0.595 V or more.

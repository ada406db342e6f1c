Design review
=============

Two reviews of the plan came before any of the TIA was drawn. The findings of the
first one changed the plan, and none of them eased a limit. This page keeps the
findings of both together with the test or run that covers each one, and those of the
later reviews of the move of the TIA's design code out of the library and of the
extraction hand-over. A finding stays open until its test exists and passes.

First review
------------

The first review covered ordinary operation, limits and mode changes, and the
budgets. Its findings are numbered as in "Design review of the plan".

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 30 26 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 1
     - Input width taken from a gm/ID window of 12 to 15
     - high
     - At 0.75 mA the window asks for 64 um to 96 um. The gate-drain overlap of
       the input device (26 fF at 64 um) sits across Rf, and ss_hot drops to
       0.81 GHz at 64 um and 0.61 GHz at 96 um before layout. A quarter of
       64 um is 16 um, which is faster (1.07 GHz to 1.15 GHz), so the
       quarter-width fault would pass.
     - The width comes from a bandwidth sweep at ss_hot, which peaks between
       16 um and 24 um (gm/ID 7 to 9). The overlap is counted as part of Cf.
     - ``tia.sizing`` picks the width from a sweep at ss_hot (20 um,
       907 MHz before layout). tests/test_sizing.py holds the sized point to
       0.9 GHz and a quarter of its width to 595 MHz (it gives 284 MHz). After
       extraction of the whole layout the sized point gives 833 MHz at ss_hot,
       and the input_pair_quarter fault fails spec:bandwidth with 254 MHz
       there (signoff run of the clean-clone CI at commit 60d61fb).
   * - 2
     - Spec faults planted in the layout alone
     - high
     - Halving the feedback units in the layout makes the extracted netlist
       differ from the schematic. signoff refuses such a netlist with an
       error, and an error is not a catch, so spec:transimpedance never goes
       from pass to fail.
     - Both spec faults patch the sizing parameter file that the schematic,
       the layout and the benches read. Their build remakes the netlists, the
       GDS and the extraction.
     - The input_pair_quarter and feedback_half_units faults. In the signoff
       run of the clean-clone CI at commit 60d61fb the first fails
       spec:bandwidth (254 MHz at ss_hot) and the second spec:transimpedance
       (1628 ohm at ss_lowr_hot). To draw the faulted values, the input pair
       now takes its tracks under a row too short for them, and the feedback
       cell draws two units a half.
   * - 3
     - Rf of about 4 kohm is too small
     - high
     - With ss transistors, bcs passives, 125 C and 1.08 V the loop gain is
       lowest and rppd is at its low sheet resistance. A 4.0 kohm Rf then gives
       2.81 kohm to 3.07 kohm of Zt, and ff_cold gives 3.21 kohm rather than
       3.3 kohm.
     - Rf is sized at that crossing with the end resistance of rppd (35 ohm per
       end) and its temperature coefficient, which gives about 4.3 kohm at tt.
       The crossing is kept as the lock corner ss_lowr_hot.
     - Corner ss_lowr_hot of the transimpedance row. On the schematic it gives
       3390 ohm there, the least of the seven corners, with 4 units. After
       extraction of the whole layout it also gives 3390 ohm there (signoff
       run of the clean-clone CI at commit 60d61fb).
   * - 4
     - Extraction with capacitance only
     - medium
     - A netlist with capacitance alone has the schematic's DC point, so the
       systematic offset, pair offset, mirror ratio and resistor ratio rows
       read zero whatever the layout. A 3 ohm longer ground return on one half
       moves Vod by several millivolts at ff_hot (see case 1 below).
     - Extraction with wire resistance, by klayout-pex in RC mode or by Magic
       with ``parasitics = "rc"``, with a pending row starting with 'tool:'
       where one of them fails.
     - Every cell and the whole TIA are signed off on klayout-pex's
       extraction in RC mode, with Magic's (``parasitics = "rc"``) as the
       comparison and the fallback; the systematic offset reads 105 uV at
       worst after extraction on either (design description, Extraction). The
       ground_strap fault is built and not caught: both halves share one
       interleaved source track, so no strap of the top cell is one half's
       alone, and the offset moves by 2 uV (design description, Whole TIA
       layout). It is listed in signoff/pending (``tia:faults:ground_strap``).
       The source_strap fault (spec:pair_offset) comes with the nmos_pair
       test cell (``rhomatch:fault:source_strap``).
   * - 5
     - Start-up shown only on a supply ramp
     - medium
     - The probe reference without its start-up devices still comes up on a
       1 us or a 100 us ramp at all five corners it was run at. Held at zero
       until the ramp ends, it stays at zero at tt, ss_cold and ff_cold. A
       plain ramp also gives a negative settling time, and a measure that
       finds nothing voids the run.
     - The start-up bench holds the bias in its zero-current state until the
       ramp ends and floors the settling time at zero. The startup row's
       definition states both.
     - The supply bench clamps ``xdut.xbias.nb`` to ground until the ramp ends.
       tests/test_startup.py and the startup_removed fault remove the start-up
       devices from the schematic, and the row then fails with 2990 ns at
       ss_cold. Since commit 5219e68 the fault's patch also takes the sense
       unit, the kick and the pull-up out of the bias cell's layout, and since
       the whole layout exists the row runs on its extraction, where the fault
       still fails with 2990 ns at ss_cold.
   * - 6
     - Headroom at 1.08 V
     - medium
     - The 4x device of the probe reference is in triode at four of its five
       corners (VDS 0.10 V against a Vdsat of 0.27 V at ss_hot). Its current
       spans a factor of 2.2 and rises 52 % from 1.08 V to 1.32 V at ss_hot. A
       load with a large overdrive leaves saturation at ss and 1.08 V, and the
       mirror sink is in triode at ss_hot and at ff, 125 C, 1.08 V.
     - Every device that must be saturated keeps VDS at least 50 mV above
       Vdsat at 1.08 V at ss_hot, ss_cold and ff_hot_low. The load gets its
       matching from gate area rather than overdrive. Corner ff_hot_low is
       added to the lock.
     - test_saturated_devices_keep_50_mv in tests/test_sizing.py, on VDS - Vdsat
       of every pair, mirror and bias device at those three corners. The least
       margin is 0.120 V (see Headroom and bias currents in the design
       description).
   * - 7
     - xschem netlist without ``.subckt``
     - medium
     - With the kit's xschemrc, ``xschem -n -s -q -x`` writes the top level as
       a commented ``**.subckt``. signoff then stops on every cell with "the
       schematic of CELL has no .subckt CELL".
     - The project's xschemrc sets ``top_is_subckt``.
     - test_every_lvs_netlist_holds_its_subckt, which requires every file in
       build/netlist to hold ``.subckt`` with its cell's name, and the cases
       of a commented and a misnamed ``.subckt``.
   * - 8
     - Offset budget
     - low
     - 40 samples at tt give a sigma of 4.5 mV (13.4 mV at 3 sigma), above the
       12 mV first planned. The kit's 2 nm length mismatch does not shrink
       with area.
     - The budget is restated at 13.4 mV, still inside the 30 mV row.
     - The offset row (40 samples at five corners). On the schematic it gives
       12.5 mV at 3 sigma at worst (ff_cold), and 11.5 mV after extraction of
       the whole layout, where every finger is its own device (design
       description, Whole TIA layout).

Second review
-------------

A second review of the plan raised two cases. Both were checked with short
ngspice runs of the TIA half probe, before the TIA itself is built. The probe
feeds its mirror diode from an ideal 0.8 mA source, so its figures say where the
design starts and not where it ends.

.. list-table::
   :header-rows: 1
   :widths: 4 20 34 26 16

   * - Case
     - Finding
     - What the run showed
     - Fix
     - Status
   * - 1
     - The systematic offset depends on where the user connects vss.
     - ``probes/run.sh`` with the deck ``probes/tia_offset_ground.sp``. Two
       halves share one mirror diode, and 3 ohm is put in series with the NMOS
       source of half N. Vod goes from 0.000 mV to -2.645 mV at ff_hot and
       to -2.478 mV at tt. A single 3 ohm wire takes 88 % of the 3 mV row at
       ff_hot. "rhomatch architecture" (section Flow and views) quotes -3.2 mV
       for the same wire, and this probe does not reach that figure.
     - One star point for vdd and one for vss, placed on the block's axis.
       Only that shape is the LEF pin, and the extraction port sits on it, so
       both halves return through equal paths wherever the user connects.
     - The top cell draws both star points on the axis, and they are its
       only supply pins (design description, Whole TIA layout). In
       ``lef/tia.lef`` each is the one pin shape of its supply, and
       ``rhomatch.lef`` refuses a supply of more or fewer shapes;
       tests/test_lef.py holds both, and signoff's lef and rebuilt checks
       pass on the LEF (design description, Views).
   * - 2
     - No row holds the output common mode of 0.55 V to 0.8 V that the port
       table promises.
     - ``probes/run.sh`` with the deck ``probes/tia_output_cm.sp``. With a
       16 um input device v(out) stays between 0.595 V and 0.757 V at the
       seven corners. With 24 um it falls to 0.541 V at ff_hot and 0.536 V at
       ff_hot_low, below the 0.55 V floor.
     - The ac bench prints (outp+outn)/2, and a project test fails when it
       leaves 0.55 V to 0.8 V at any corner on the extracted netlist.
     - Built on the schematic. The ac bench prints ``vocm_v`` and
       tests/test_sizing.py fails it outside the window at any of the seven
       corners (0.620 V to 0.712 V with the sized 20 um device), and
       tests/test_extracted.py does the same on the extraction of the whole
       layout (0.624 V to 0.714 V at commit 60d61fb).

Runs of the second review
-------------------------

``probes/run.sh`` writes a copy of each deck per corner into a temporary folder
(or the folder given as its argument), puts the kit's .spiceinit with
``num_threads=1`` beside them and runs each copy with ngspice on one thread. Until
the repair of finding 35 the script set OMP_NUM_THREADS instead, which ngspice does
not read, and its runs took two threads; the figures below were the same after the
repair. It prints the tables below. The
corners are those of the lock.

In the offset deck the extra 3 ohm sits between the NMOS source and vss while
the bulk stays on vss, as it does through the guard ring around the pair. The
source of half N rises by 2.39 mV at ff_hot, and Vod moves a little further
because the raised source also sees body effect.

.. list-table:: Vod with 0 and 3 ohm in the ground return of half N
   :header-rows: 1

   * - Corner
     - Vod, 0 ohm (mV)
     - Vod, 3 ohm (mV)
   * - ff_hot
     - 0.000
     - -2.645
   * - tt
     - 0.000
     - -2.478

The output deck runs the half probe as it stands and changes only the input
width. Its half current is the current of the PMOS load.

.. list-table:: Output common mode of one half, ideal 0.8 mA reference
   :header-rows: 1

   * - Corner
     - v(out), 16 um (V)
     - v(out), 24 um (V)
     - Half current, 16 um (mA)
     - Half current, 24 um (mA)
   * - tt
     - 0.689
     - 0.634
     - 0.762
     - 0.772
   * - ss_hot
     - 0.700
     - 0.642
     - 0.709
     - 0.734
   * - ss_cold
     - 0.757
     - 0.708
     - 0.701
     - 0.724
   * - ff_cold
     - 0.665
     - 0.614
     - 0.789
     - 0.795
   * - ff_hot
     - 0.601
     - 0.541
     - 0.797
     - 0.802
   * - ss_lowr_hot
     - 0.700
     - 0.642
     - 0.709
     - 0.734
   * - ff_hot_low
     - 0.595
     - 0.536
     - 0.761
     - 0.773

Note that ss_lowr_hot reads the same as ss_hot. The two corners differ only in
the passives, and Rf carries no current at DC. The wider device needs less
gate-source voltage for the same current, and the common mode drops by 49 mV to
60 mV from 16 um to 24 um. With this probe 24 um misses the 0.55 V floor at
both hot ff corners while 16 um clears it by 45 mV or more. The sizing has to
settle the width against this with the real bias current.

Review of the plan for the matched cells
----------------------------------------

Before the work on the matched test cells, the match lint and the rule scripts was handed
out, one review of the plan and of the work orders for that part hunted faults in
ordinary operation, at limits and errors, and against the budgets. Its findings are
numbered as in "Design review of the plan" (section Review of the plan for the matched
cells, the lint and the rule scripts). Each stays open until the test or run named for it
exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 30 26 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 9
     - cap_ratio read from the current into the driven plate
     - high
     - On the TIA's extracted Cf at 1 MHz the driven top plate read 16.49 fF (P)
       and 15.09 fF (N), against 11.85 fF and 11.70 fF plate to plate, because the
       current into the driven plate adds that net's capacitance to vss. In a 1:2
       cell of 5 um units (76.6 fF and 153.2 fF) one unshared 1 fF lead to the
       substrate gives -0.64 %, past the 0.5 % row.
     - The bench reads the current in the 0 V source of the undriven plate, with
       every other net at AC ground, and a test drives either plate and gets the
       same value.
     - Open: comes with the cap_ratio cell and its bench (``matched:*`` in
       signoff/pending). The example block's capacitor bench reads the undriven
       bottom plates but drives both groups' top plates at once, and reads 0.6 %
       short of 2 (design description, The library's rows); it is not the cell's
       bench.
   * - 10
     - Two [[fault]] entries of one name
     - medium
     - unit_width on lvs and on the lint, and guard_ring_removed on drc and on the
       lint, each from one patch. signoff stops the whole faults check with "each
       [[fault]] needs a name, or a patch, of its own", so the faults caught today
       would fail with it.
     - Every entry has a name of its own: unit_width_lvs, unit_width_lint,
       guard_ring_removed_lint.
     - Open: the entries come with the segmented resistor array and the lint
       (``rhomatch:fault:unit_width`` and ``rhomatch:fault:guard_ring_removed`` in
       signoff/pending). The one guard_ring_removed entry of signoff/tia.toml today
       is the drc one.
   * - 11
     - A dummy dropped in the generator stops the build
     - medium
     - ``rhomatch.patterns.check_row`` refuses a row without end dummies, so the
       patched ``make gds`` exits 1 and signoff reports a failed build, which is not
       a catch.
     - The patch deletes a placed dummy in the cell script after the row is drawn,
       and a test requires ``make gds`` to succeed under each lint patch.
     - Open: comes with the lint (``rhomatch:fault:dummy_removed`` in
       signoff/pending).
   * - 12
     - Rule tests that do not pin LU.b's "every part"
     - medium
     - In the kit's deck a 40 um N+ strip with a tie 1 um from its near end gave no
       LU.b error, with its far end 41 um away. Cases of an area at 19.99 um and
       20.01 um also pass a script that measures the nearest point. Built cells have
       no TopMetal2, and tia_input_pair has no NWell, so "a GDS without the layers
       fails" would fail every cell.
     - Strips whose far end reaches 19.99 um and 20.01 um; a rule with nothing to
       measure in a cell says so and does not fail.
     - Open: comes with the rule scripts (``rhomatch:rules:lu_b`` and
       ``rhomatch:rules:wide_metal`` in signoff/pending).
   * - 13
     - Work orders of two or three pieces each
     - medium
     - The segmented resistor order held the scaling module, the ratio generator,
       the cell with its configuration, the lint's GDS reader for three device kinds
       and the fault, about nine hours. Rule scripts with crossings held about six.
     - Split into scaling; the res_ratio cell; the lint's geometry with unit_width;
       and the rules apart from the crossings.
     - No test covers a plan of work. The orders are split that way, and the
       first, the scaling module, was built and tested alone (tests/test_scaling.py;
       design description, Unit sizing). The others are open in signoff/pending
       (``matched:*``, ``rhomatch:lint``, ``rhomatch:rules:lu_b``,
       ``rhomatch:rules:wide_metal``, ``rhomatch:crossings``).

The review also found figures that hold. Those of the scaling module are now held by
tests/test_scaling.py: 7.6A gives 1.897 um and 7.6B 2.785 um for the text's example, 7.6A
is the larger at 1 kOhm (18.97 um against 12.93 um), 20.2/40.2 and 102.01/203.01 are both
0.50249, k_a = 2 rsh (smm_rsh / 100)^2 and k_p = 2 rsh smm_w^2 for the kit's rppd
(0.117 ohm um^2 and 0.052 ohm um^3), and the kit's cap_cmim mismatch is drawn per
instance and scales with the inverse square root of the area alone, so its k_p is zero
(the model's form is read and checked, and a Monte Carlo of two 10 um units gave 0.1417 %
against 0.1414 % from equation 7.4). The rest come with the cells that need them and are
not checked here: signoff's LVS compares device values exactly and flagged a 0.25 % width
change; the 0.1 % resistor row is reachable with even unit counts (extracted links of
10.4 ohm to 11.8 ohm and leads of 5.0 ohm leave a 2:4 array about 1 ohm off in 4.3 kohm);
a unit placed at 90 degrees shows as R90 in the GDS.

Review of the split of the design code
--------------------------------------

Before the TIA's sizing, bench, params and schematic modules moved out of the library
into the package ``tia``, the move was tried in a scratch copy with ``make -n`` and
``patch --dry-run``. Its findings are numbered as in "Design review of the plan"
(section Review of the split of the TIA's design code from the library).

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 30 26 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 14
     - Makefile rules name ``rhomatch/params.py``
     - high
     - The typed-out schematics list it as a prerequisite. After the move
       ``make -n netlist`` stops with "No rule to make target", so
       ``make test`` and every fault build that makes netlists fail.
     - The rules name ``tia/params.py``.
     - test_parameter_reader_remakes_every_gds_and_schematic in
       tests/test_makefile.py, and ``make test`` in the clean-clone CI, which
       builds every netlist through these rules.
   * - 15
     - Four fault patches land one line lower
     - high
     - The move splits the library import from ``params`` in the cell scripts,
       so guard_ring_removed, rf_shorted, spacing_cut and startup_removed
       apply with an offset, and tests/test_faults.py fails.
     - The four patches are written again in the commit of the move.
     - tests/test_faults.py (every patch applies with no fuzz and no offset),
       and the faults check of the signoff run in the clean-clone CI.
   * - 16
     - GDS no longer depend on the parameter reader
     - medium
     - The GDS rule's prerequisites were ``rhomatch/*.py``. After touching
       ``tia/params.py``, ``make -n gds`` had nothing to do, so a stale GDS
       could reach sign-off.
     - The GDS rule depends on ``tia/*.py`` as well.
     - test_every_module_of_either_package_remakes_every_gds in
       tests/test_makefile.py, for modules of both packages.
   * - 17
     - The library's gm/ID tables written through ``tia``
     - medium
     - ``scripts/gmid_tables.py`` read the corners through ``bench.corners()``
       and ``bench.LIMITS``, so after the move the library's own package data
       could only be written again through the TIA's package.
     - ``rhomatch.spice`` reads the corners of a limits file given as an
       argument and writes the model lines for a corner. ``tia.bench`` keeps
       the TIA's limits and decks.
     - tests/test_spice.py (the lock's corners in order, a missing, garbled
       or empty limits file, and the model sections of ss_lowr_hot, where a
       swapped key shows), and tests/test_layering.py, which reads every
       import of the library and finds none of ``tia``.
   * - 18
     - The sizing entry point and relative imports
     - medium
     - The Makefile ran ``-m rhomatch.sizing``. The moved modules imported
       gmid, capacitor, resistor, spice, kit and netlist relatively, which
       fails inside ``tia``, and sizing wrote its old module name into the
       head of ``params/tia.toml``.
     - ``make sizing`` runs ``-m tia.sizing``, the moved modules import the
       library by its name, and the parameter file's head names the new
       module.
     - test_sizing_runs_a_module_that_exists in tests/test_makefile.py, and
       tests/test_sizing.py, which builds and runs the sized point through
       ``tia.sizing`` and ``tia.schematic``.

Review of the extraction hand-over
----------------------------------

After the cells were signed off on klayout-pex's extraction, one review read the
reconciler, the extraction report and the comparison of the two extractions with
their tests, and ran each failing case in a scratch copy. Its findings are numbered
as in "Design review of the plan" (section Review of the extraction hand-over). The
repair changed no figure of the reconciled netlists other than their title line.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 30 26 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 19
     - The reconciler does not check which extraction it was given
     - high
     - klayout-pex run with ``--mode CC`` on tia_feedback writes the same title
       block with no wire resistor. ``rhomatch.kpex`` reconciled it with rc 0,
       titled it "2.5D engine, RC", put postsim=1 on all ten rppd units, and
       signoff's pex check passed with 0 resistors of wiring.
     - The engine and technology lines of the title block are read, and only
       KPEX/2.5D on ihp_sg13g2 passes. A netlist with no wire resistor is
       refused. A poly resistor gets postsim=1 only where both its ends carry
       a wire resistor. The title names the engine that was read.
     - tests/test_kpex.py: test_engine_other_than_2_5d_fails (FasterCap,
       FastCap2, Magic and a garbled name),
       test_title_block_without_engine_or_technology_fails,
       test_other_technology_fails, test_netlist_without_wire_resistors_fails
       (none refused, one passes),
       test_postsim_only_on_a_resistor_whose_ends_carry_wire_resistance and
       test_title_names_the_tool_and_its_version.
   * - 20
     - The extraction table passes a failed or missing cell
     - high
     - A report.json with one pex status removed, one set to "error" and one
       cell deleted gave rc 0. The table printed "?" and "error" and left the
       cell out.
     - An item without a status, or with any status but "pass", fails. The
       cells of the pex check must be exactly those that the configuration of
       the run extracts (every ``[[cell]]`` with ``parasitics`` or
       ``extracted``, its own or the library's, includes followed), and the
       report must be of that configuration.
     - tests/test_extraction_report.py:
       test_cell_whose_pex_item_did_not_pass_fails (no status, "error",
       "fail", empty, "PASS"), test_cell_missing_from_the_report_fails (either
       cell), test_cell_that_the_configuration_does_not_extract_fails,
       test_cell_listed_twice_fails, test_cell_without_extraction_is_not_expected,
       test_cells_of_an_included_file_count, test_report_of_another_run_fails
       and test_missing_or_garbled_configuration_fails.
   * - 21
     - Wire elements checked only for being numbers
     - medium
     - A resistor of -3827 ohm, a resistor moved from one feedback chain to
       the other (caught only by signoff as an unmatched net) and an element
       after ``.ENDS`` all reconciled with rc 0.
     - A wire resistor must be above 0 ohm and a capacitance 0 or more. A
       resistor whose ends land on two nets after renaming, and any element
       outside the subcircuit, are refused.
     - tests/test_kpex.py: test_wire_values_at_their_bounds (a resistor of
       1e-9 ohm passes and 0, -1e-9 and -3827 ohm fail, a capacitor of 0 and
       1e-21 F passes and -1e-21 F fails), test_resistor_across_two_nets_fails,
       test_resistor_between_pieces_of_one_net_passes,
       test_element_outside_the_subcircuit_fails (a C, an R and a device,
       before ``.SUBCKT`` and after ``.ENDS``) and
       test_last_element_just_inside_the_subcircuit_passes;
       test_wire_moved_to_the_other_feedback_chain_is_refused in
       tests/test_extraction.py, on klayout-pex's netlist of tia_feedback
       (Rred_1 moved so that it joins rfp2 and rfn2). The five reconciled
       netlists of the TIA have none of these.
   * - 22
     - A hand check that misses a factor of 2
     - medium
     - Two 1 um by 2 um rppd units read 1154.85 ohm in series, and the test
       accepted 1000 ohm to 3000 ohm, so doubled lengths (2182.5 ohm) passed.
     - The test holds the value within 1 % of the hand value, which
       ``rhomatch.resistor.rppd_ohms`` now gives with postsim (the kit's
       sheet resistance, width offset, and end resistance less its contact
       part, 30.5 ohm per end at 1 um) plus the case's 5.16 ohm of wiring.
     - test_reconciled_case_runs_in_ngspice (1154.85 ohm against
       1154.83 ohm by hand) and test_doubled_lengths_miss_the_hand_value
       (2182.51 ohm) in tests/test_kpex.py. Without postsim the value would
       be 1172.85 ohm, 1.6 % off, which also fails.
   * - 23
     - Inputs driven in phase in the extraction comparison
     - medium
     - With both inputs driven in phase, the 1.32 fF of wiring between inp
       and inn in klayout-pex's netlist never shows, and each in-to-out figure
       adds the coupling from the other half's input, which the TIA's drive in
       opposite phase takes away. Driven in opposite phase, the input figure
       of tia_feedback goes from 18.73 fF to 22.02 fF.
     - ``tia/feedback_ac.sp`` drives inn at 180 degrees, and the signs of the
       N figures follow. ``probes/feedback_ac.py`` uses the same deck, so
       both tables of the design description come from one bench.
     - test_figures_against_a_hand_network in tests/test_extraction.py: a
       network with 1 fF from inp to inn and 0.5 fF from inp to outn must
       read 17.5 fF and 15.0 fF at the inputs and 9.5 fF into outn, and the
       in-phase deck reads 10.5 fF there and fails. The comparison
       of the two extractions passes in opposite phase (22.02 fF against
       21.39 fF at inp, 2.9 % apart), see the design description, Extraction.

Review of a new user's own block
--------------------------------

One review used the library as a new user would, from the README and the docstrings
alone, to draw a 1:3 rppd pair, a ringed nmos pair and a 1:2 cap_cmim pair with
``rhomatch`` only, and checked them with the kit's DRC and a net-only extraction. It
took three drawings. Its findings are numbered as in "Design review of the plan"
(section A new user's own block). The repairs are described in the design description,
The library's rows. They left the TIA's five GDS as they were (KLayout XOR at ccfe04c
against bf5668c, empty). The cases of findings 24 and 25 were also drawn with the
library of bf5668c, where the ring was on a net of its own and the two tie vias and the
one-cut stack each left 0.058 um2 of Metal2.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 30 26 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 24
     - A guard ring left floating without a word
     - high
     - D A B B A D nmos pair, 4 um in 2 fingers, 0.5 um long, 0.8 um apart,
       wired with the default reach and ringed at 0.5 um: the ptap1 is on a
       net of its own, and M2.d flags both tie vias.
     - ``guard.around_row`` carries the rail's track to each side bar's outer
       edge where the reach stops it short, so the ring is tied whatever the
       reach.
     - test_ring_is_on_the_rail_with_the_default_reach (the ring's net is the
       dummies' vss, each tie via sits on the rail's track, no Metal2 under
       Mn.d) and test_ring_drawn_without_ties_reads_as_floating in
       tests/test_library_routing.py, case tests/cases/ring_tie.py.
   * - 25
     - A one-cut stack draws a Metal2 island
     - high
     - ``route.via`` from Metal1 to Metal3 with one cut leaves 0.29 um x
       0.2 um of Metal2 (0.058 um2) against Mn.d's 0.144 um2. One column of
       two cuts leaves 0.14 um2.
     - Every middle metal short of its least area (M1.d, Mn.d, read from the
       kit's rules) gets a pad lengthened along the stack's longer side.
     - test_every_middle_metal_of_a_stack_meets_its_least_area (all 28 bottom
       and top pairs, one or two cuts each way, case
       tests/cases/via_stacks.py) and test_least_areas_come_from_the_kit.
   * - 26
     - Array routing lives only in the TIA's cell script
     - high
     - D B A B B B B A B D with each group's links drawn straight on one layer
       shorts both chains, and DRC does not show it.
     - ``ResistorRow.route_series`` (chains on nested tracks, a crossing link on
       the next metal, chain ends led out), ``CapacitorRow.route`` (plate
       stacks and group tracks, tabs straight up where straps would cross) and
       ``tie_dummies`` on both rows. ``cells/tia_feedback.py`` calls them. The
       fault patches rf_shorted and spacing_cut were written again against the
       new code (spacing_cut now in ``rhomatch/resistor.py``), and each gives
       the same patched GDS as before (XOR empty).
     - test_library_keeps_the_chains_of_a_1_to_3_row_apart (A and B are
       chains of 2 and 6 units on nets of their own) and
       test_straight_links_short_the_chains (the straight drawing reads as
       shorted), case tests/cases/series_links.py;
       test_crossing_links_take_the_next_layer (both orders) and
       test_links_that_cross_on_every_layer_are_refused; the example's
       capacitor row D B A B B A B D in
       test_example_capacitor_groups_share_a_centroid_with_dummies_tied;
       signoff's faults check for rf_shorted (lvs) and spacing_cut (drc).
   * - 27
     - Rows draw only into the top cell, and have no bounding box
     - medium
     - A block of sub-cells needs the top cell swapped by hand.
     - Rows, rings and routes take the cell to draw into, ``Kit.cell`` makes
       one, and every row and ring keeps ``bbox`` of all it drew.
     - The three cases draw into a sub-cell and check that the row's box is
       the cell's box (test_capacitor_row_box_is_its_cell_box for the
       capacitor row); test_example_top_cell_holds_only_its_parts.
   * - 28
     - Refusals without the value that would pass, and a bare KeyError
     - low
     - A MOS gap of 0.5 um is refused without naming 0.61 um; a missing
       terminal raises KeyError: 's'.
     - Each refusal names its least passing value. For 5 um capacitor units
       that is a gap of 1.68 um (a pitch of 6.68 um), not the pitch of
       6.41 um that the review named: at 6.41 um the PCell's 5.04 um TopMetal1
       plates are 1.37 um apart, and a one-off run of the kit's DRC deck
       flags TM1.b there. A missing terminal raises ``MosError``.
     - test_refusal_names_the_least_that_passes (MOS gap, capacitor gap,
       track steps of both rows, tracks across a short unit: refused as
       named, drawn at the value named, refused 5 nm under it),
       test_missing_terminal_is_the_library_error,
       test_gap_refusals_without_the_kit_name_their_least and
       test_least_capacitor_gap_takes_the_wider_plate.
   * - 29
     - No word on how to use the library
     - medium
     - ``klayout -zz -r`` does not see the venv, so ``import rhomatch`` fails
       until KLAYOUT_PYTHONPATH is set, and nothing says so.
     - A README section (Using the library in your own block) with the run
       line, and ``examples/matched_block.py``, which imports ``rhomatch``
       alone.
     - test_example_imports_the_library_alone, and the example run under
       KLayout with KLAYOUT_PYTHONPATH by the test_example tests, its GDS read
       back (unit counts, equal group centroids from the extracted nets, a
       closed ring on vss).

Review of the library at its limits
-----------------------------------

After the rows learned to route themselves, one review drew rows of every kind at their
least sizes and gaps, and a second block from the README as a new user would (a 2:5 rppd
ratio, a 1:4 pmos mirror in an ntap1 ring, a 1:3 cap_cmim ratio), both checked with the
kit's DRC deck without density and a net-only extraction. Its findings are numbered as in
"Design review of the plan" (section The library at its limits). The repairs are
described in the design description, The library's rows (Refusals). They left the TIA's
five GDS as they were: a KLayout XOR of every layer, and of the labels, of the five cells
built after the repair against those built at c95bf25 was empty. The only new shapes in
them are the pmos rows' common NWell boxes, which lie inside the NWell of their n+ rings.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 30 26 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 30
     - The least MOS gap the library names fails DRC on pmos
     - high
     - D A B B A D of sg13_lv_pmos at 0.61 um: neighbouring pSD 0.25 um apart,
       pSD.b asks 0.31 um, five markers (drawn again here at 2 um in one finger
       and 4 um in two: five pSD.b each).
     - ``mos.least_gap(device)``: 0.61 um for nmos, and for pmos twice the
       PCell's pSD past the active area (measured from the unit, pSD.c) plus
       pSD.b, 0.67 um. A pmos row also draws one NWell over all its units,
       because the PCell's own wells would be 0.05 um apart at 0.67 um, and
       NW.b flagged a lone row five times there.
     - test_refusal_names_the_least_that_passes (pmos_gap: 0.61 um refused
       naming 0.67 um, drawn at 0.67 um, refused at 0.665 um),
       test_pmos_row_at_its_least_gap_sits_in_one_nwell; the example's mirror
       at 0.67 um in ``signoff run signoff/example.toml`` (drc, lvs).
   * - 31
     - A guard ring takes any clearance
     - medium
     - ``around_row`` at 0.1 um (nmos: Act.b, pSD.d, pSD.j) or 0.15 um (pmos:
       Act.b, Cnt.g1, pSD.e), 55 markers at 0.05 um.
     - ``guard.least_clearance(kind, device)`` from the rules and the PCells'
       layers: ptap1 around nmos 0.21 um, ntap1 around pmos 0.24 um, either
       around the other device 0.55 um; ``around_row`` refuses less, naming
       it. The 0.21 um that the review found clean for pmos passes the deck
       but not LVS: Magic reads the mirror's P+ over the ring's nBuLay as a
       pnpMPA (one in the layout at 0.235 um, none at 0.24 um). An ntap1 ring
       now draws its
       common NWell only around pmos.
     - test_refusal_names_the_least_that_passes (four ring cases, each drawn
       at its value and refused 5 nm under it),
       test_ntap1_ring_around_nmos_keeps_its_nwell_off_the_row; the example's
       pair and mirror at 0.21 um and 0.24 um in signoff's drc and lvs, and
       test_example_rows_and_rings_sit_at_the_least_values_the_library_names.
   * - 32
     - An off-grid size is snapped in silence
     - medium
     - An rppd unit 3.003 um wide is drawn 3.005 um wide.
     - ``kit.check_grid`` refuses widths, lengths, sides, gaps, clearances and
       track steps and widths off the 5 nm grid, naming the grid values either
       side, in every row and ring.
     - test_rppd_unit_off_the_grid_is_refused_rather_than_snapped,
       test_a_size_off_the_grid_is_refused_on_either_side_of_a_grid_value
       (eight sizes, 1 nm under and over a grid value) and
       test_grid_values_pass_and_values_between_are_refused
       (tests/test_sizes.py).
   * - 33
     - A capacitor row made at a gap its own routing refuses
     - low
     - 2 um units at 1.41 um are placed, and ``route()`` refuses them with
       "least gap 1.99 um".
     - ``CapacitorRow`` checks ``capacitor.routed_gap`` (the plates and the
       top plate's tabs, TM1.b) when it is made.
     - test_refusal_names_the_least_that_passes (cap_unrouted: refused at
       1.41 um naming 1.99 um, made and routed at 1.99 um, refused at
       1.985 um).
   * - 34
     - Refusals of a sequence without the value that passes
     - low
     - ``common_centroid_row`` with A 1 and B 3 names no split that passes; 22
       units are refused with no number.
     - The odd split names the doubled split, or the least split of the same
       ratio with one centroid when the doubled one is past the generator.
       The generator names its most, 20 units or 21 with one odd group, and
       now searches each half's distinct orders only (the same rows as
       before for every split of up to eight units in every order of the
       groups, 242 cases compared in a one-off run).
     - test_odd_split_refusal_names_a_split_that_passes (both orders),
       test_odd_split_with_no_passing_ratio_says_so and
       test_most_units_a_row_takes_is_named (20 and 21 drawn, 22 and 23
       refused, both orders) in tests/test_patterns.py.
   * - 
     - A ratio with one common plate needs a strap of its own
     - low
     - The review's 1:3 cap_cmim ratio got one track per group for each
       plate, and its block joined the two bottom tracks itself.
     - ``CapacitorRow.route(common="bottom")`` (or ``"top"``) joins that plate
       of every group on one track.
     - test_ratio_with_a_common_plate_reads_back_on_one_net_of_that_plate (for
       each plate: A 2 and B 6 units on their own nets of the other plate, one
       net of this one), test_ratio_without_a_common_plate_reads_back_on_two_bottom_nets and
       test_a_plate_that_the_row_has_not_is_refused; the kit's DRC deck found
       nothing on both plates joined, on that row and on D B A B B A B D of
       2 um units (one-off runs).

The README's example block, with its mirror, is signed off by ``signoff run
signoff/example.toml`` in CI, so the kit's deck and LVS hold the least values on every
landing. signoff does not take an analog configuration without a
specification row measured by a bench, so the example has one: the four ratios its parts
are drawn for, on the extracted netlist at three corners (design description, The
library's rows).

The clean-clone CI runs of the repair (``CI=true HOME=$(mktemp -d) bash .ci/run``, with
``shared/`` beside the clone, two cores by ``taskset -c 0,1``) both passed. Times are
those that ``.ci/run`` prints, in seconds. Between f08bdc0 and 7443282 only
``route.lift_pins`` changed, to draw into the cell that holds the instance.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18

   * - Part
     - eight cores, f08bdc0
     - two cores, 7443282
   * - ``make test`` (set-up, builds, 655 tests)
     - 359
     - 443 (pytest 245)
   * - ``signoff run signoff/tia.toml``
     - 678 (spec 355, faults 321)
     - 1484 (spec 1087, faults 397)
   * - ``signoff run signoff/example.toml``
     - 8, SIGNOFF PASS
     - 13, SIGNOFF PASS
   * - CACE at tt
     - 86
     - 127
   * - whole run
     - 1131 (18 min 51 s)
     - 2067 (34 min 27 s)

signoff's figures of the TIA in both runs equal those before the repair (Zt 3379.342 ohm,
f3db 787.63 MHz, offset 9.970 mV, systematic offset 0.1049 mV, tia_bias's wiring
124.68 fF), and the fault ground_strap stays not caught.

CI with the views
-----------------

The symbol, the LEF and the Verilog-A model (design description, Views) add the LEF's
build, the model's compilation and 51 tests. The clean-clone CI runs after them
passed on eight cores and on two. Between 3236d32 and b5c1218 only the docs, one
message of ``tia.vamodel`` and its tests changed.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18

   * - Part
     - eight cores, 3236d32
     - two cores, b5c1218
   * - ``make test`` (set-up, builds, 706 tests)
     - 385 (pytest 255)
     - 456 (pytest 298)
   * - ``signoff run signoff/tia.toml``
     - 590 (spec 287, faults 302)
     - 1269 (spec 982, faults 286)
   * - ``signoff run signoff/example.toml``
     - 10, SIGNOFF PASS
     - 11, SIGNOFF PASS
   * - CACE at tt
     - 78
     - 94
   * - whole run
     - 1063 (17 min 43 s)
     - 1830 (30 min 30 s)

signoff's lef and rebuilt checks passed in both, and its figures of the TIA equal those
of the repair's runs above. The fault ground_strap stays not caught.

CI on a two-core machine
------------------------

A machine of the project may have only two cores. ``.ci/run`` on a clean clone of
074cd44 pinned to two cores (``taskset -c 0,1``, empty HOME) was run once, and
signoff's spec check once more on its own. Its findings are numbered as in "Design
review of the plan" (section CI on a two-core machine). The repair changed no deck that
signoff runs and no figure of signoff's.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 30 26 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 35
     - The project's ngspice runs start two OpenMP threads each
     - high
     - ``make test`` on two cores failed after 22 min 50 s (2 min 17 s on
       eight): both tests of tests/test_startup.py stopped with "ngspice took
       over 300 s". Four supply decks at four corners pinned to two cores had
       not finished after 250 s, and took 5 s together with
       ``set num_threads=1``; OMP_NUM_THREADS=1 did not help, because ngspice
       sets its own count.
     - ``rhomatch.spice.spiceinit`` writes the kit's .spiceinit with
       ``set num_threads=1`` into every run folder: ``rhomatch.spice.run``
       (benches, sizing, gm/ID tables, tests), ``tia.cace`` for CACE and for
       its plain runner, which now runs through ``rhomatch.spice.run``, and
       the probes' shell scripts through ``python3 -m rhomatch.spice
       spiceinit``. Pools take ``rhomatch.spice.workers``: the cores of the
       process's affinity, no more than the runs (the tests had four,
       ``scripts/gmid_tables.py`` eight and CACE two jobs). The 300 s time-out
       is gone; every analysis is bounded by count instead (``stop after`` in
       the deck's control block, 100,000 points, the run fails with the bound
       named). The time-outs on the project's runs of xschem
       (``tia.schematic``) and of KLayout and signoff in the tests are gone
       too.
     - test_run_writes_the_kit_s_spiceinit_with_one_thread,
       test_spiceinit_command_writes_the_file_and_refuses_other_words
       (tests/test_spice.py); test_the_spiceinit_that_the_table_names_runs_one_thread
       and test_every_run_folder_of_both_runners_has_one_thread
       (tests/test_cace.py); both scripts in tests/test_probe_runs.py;
       test_pool_size_follows_the_cores_the_process_may_use (two and eight
       cores, fewer and more runs than cores) and
       test_cace_runs_as_many_at_once_as_the_process_has_cores;
       test_transient_past_its_bound_fails_with_the_bound_named,
       test_sweep_of_exactly_its_bound_runs_and_one_point_more_fails,
       test_every_analysis_after_the_first_is_bounded_too and
       test_a_deck_without_a_control_block_is_refused.
   * - 36
     - The CI budget on two cores
     - medium
     - With one thread a run (one line added in a scratch clone), ``.ci/run``
       on two cores passed in 1919 s: ``make test`` 332 s, signoff 1003 s
       (spec 761 s, faults 241 s), CACE and the datasheet 584 s.
     - ``.ci/run`` prints the cores it had and each part's time. The builds of
       ``make test`` and ``make signoff`` run side by side on the process's
       cores. CI runs the CACE table at tt only, on both netlists; signoff
       has just judged every row at every corner on the same netlist with the
       same benches, and ``make datasheet`` still runs all seven corners.
       signoff's checks, samples and faults are as they were.
     - The clean-clone CI runs below, on two cores and on eight.

Runs of the repair
~~~~~~~~~~~~~~~~~~

Each run is ``CI=true HOME=$(mktemp -d) bash .ci/run`` on a clean clone, with
``shared/`` beside it. Two cores are cores 0 and 1 of this machine's eight, by
``taskset -c 0,1``; ``nproc`` then gives 2, and so do the project's pools and signoff's
own count. Times are those that ``.ci/run`` prints, in seconds.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 18

   * - Part
     - two cores, 1c1ae45
     - two cores, 82d162b
     - eight cores, c1bcf9f
   * - ``make test`` (set-up, builds, pytest)
     - 609 (pytest 259)
     - 454 (pytest 250)
     - 341 (pytest 195)
   * - ``signoff run signoff/tia.toml``
     - 1596 (spec 1171, faults 424)
     - 1539 (spec 1153, faults 385)
     - 691 (spec 373, faults 318)
   * - CACE
     - 811 (seven corners and the datasheet)
     - 116 (tt)
     - 82 (tt)
   * - whole run
     - 3016 (50 min 16 s), rc 0
     - 2109 (35 min 9 s), rc 0
     - 1114 (18 min 34 s), rc 0

At 1c1ae45 every ngspice run of the project already had one thread and its pools
followed the cores, and ``make test`` passed on two cores (599 tests), but the whole run
took 50 minutes, past the 40 allowed. This machine is slower than the one of the
review's run: one run of the supply bench on klayout-pex's netlist at tt took 34.6 s
alone on one core here (a one-off ``tia.bench`` run at 1c1ae45), against the review's
19 s, and signoff's spec check took 1171 s against 761 s. So the repair trimmed the
project's own runs and left signoff's as they were: builds side by side (on two cores
the builds of ``make all`` took 154 s against 222 s one after another, a one-off run in
a scratch clone at 1c1ae45), and CACE in CI at tt only. signoff's run on two cores is
then 73 % of the whole, and the 32 minutes of the review's machine are out of reach
here without trimming signoff's checks, which is not done. signoff's figures of all
three runs equal those before the repair (for example Zt 3379.342 ohm at ss_lowr_hot,
f3db 787.63 MHz at ss_hot, offset 9.970 mV); only tia_bias's wiring capacitance moved, by
2 aF in 124.68 fF on eight cores, the run-to-run scatter of klayout-pex seen before. The
fault ground_strap stays not caught, as before. Between 82d162b and c1bcf9f only the
line that ``.ci/run`` prints for CACE's verdict changed.


Review of a third block
-----------------------

A third block was drawn from the README as a new user would: a 3:5 rppd ratio (drawn
as 6:10 after the library refused the odd split and named it), a 1:8 nmos mirror in a
ptap1 ring and a 2:3 cap_cmim ratio on a common bottom plate, each in a sub-cell, signed
off with a configuration modelled on the example's. It was clean on its first drawing,
and a random draw of 30 rows found none drawn wrong. The library was then pushed past
that block. Its findings are numbered as in "Design review of the plan" (section A third
block, and the views at held-out conditions). Findings 42, 44 and 46, on the LEF writer,
the Verilog-A model and the antenna rules, are repaired apart. The repairs below are
described in the design description, The library's rows (Refusals, Capacitor rows).
They left the TIA's five GDS and the example's as they were: a KLayout XOR of every layer,
and of the labels, of the six built at 498ad17 against those built at e30bb3b was empty.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 30 26 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 37
     - Narrow MOS units drawn with open gates
     - high
     - A 1:8 nmos mirror of 0.15 um single-finger units, tracks below: the PCell's
       gate ends 35 nm short of the row's gate bar, every gate is a net of its own
       (16 Gat.b, one Gat.e); 0.2 um the same, 0.25 um clean.
     - Under 0.3 um a finger the PCell centres the channel on 0.3 um contact heads,
       so its gates end below the bar. The row draws each finger's poly up to the
       bar where it falls short.
     - tests/test_mos_sweep.py: every finger width from 0.15 um to 0.5 um in 5 nm
       steps, nmos and pmos, one and four fingers, tracks under the row and across
       it, in one GDS (580 rows, 228 drawn). The kit's net-only extraction finds
       every gate, source and drain on its own net and the kit's DRC deck finds
       nothing. With the library of e30bb3b the same sweep gave 840 open gates in
       the extraction, and 1176 Gat.b and 840 Gat.e markers.
   * - 38
     - Fingers drawn without contacts
     - high
     - 0.9 um in four fingers (0.225 um a finger): no source or drain contact, DRC
       clean, every source and drain open.
     - The PCell rounds the channel's offset on its heads down to the grid, so a
       finger an odd number of grid steps under 0.3 um gets no contact.
       ``check_unit`` refuses those widths (``mos.contacted``), naming the nearest
       contacted ones (0.88 um and 0.92 um), and a row confirms from the placed
       PCell that every column holds a contact.
     - tests/test_mos_sweep.py (the sweep above, 120 rows refused for open
       contacts, each naming widths that ``check_unit`` takes), and the rule's
       cases at 0.15, 0.155, 0.16, 0.22, 0.225, 0.295 and 0.3 um.
   * - 39
     - A place off the grid is taken
     - medium
     - A 2:2 rppd row at left 0.001 um, its cell placed at x 20.001 um: 768
       off-grid markers in 13 categories.
     - ``kit.check_grid`` refuses a row's ``left``, ``bottom`` and ``centre``, a
       ring's or tap's edges, the ``y`` of ``tie_dummies`` and ``Kit.place`` off the
       grid, naming the grid values either side. A value within floating-point
       rounding of a grid value is on it.
     - test_a_place_off_the_grid_is_refused_and_the_grid_value_taken (eight places,
       each at 20.999, 21 and 21.001 um) and
       test_a_place_off_the_grid_by_rounding_alone_is_on_it.
   * - 40
     - Refusals that name a failing value, or stop mid-sentence
     - low
     - ``wire`` refuses a 0.15 um unit with "3 tracks do not fit on 0.3 um of active
       area"; an nmos gap of 0.582 um names 0.58 and 0.585 um, both under 0.61 um;
       the odd-split message ends "the doubled split A 6, B 10 has"; three odd
       groups past the generator are refused with no split named.
     - Limits are checked before the grid, and ``check_grid`` keeps the values it
       names within the kit's limits. ``wire`` names the unit asked for and a unit
       width that carries the tracks. The split messages are whole sentences, and
       where no split of the ratio fits the generator they name a row of the counts
       asked for whose groups share one centroid (``patterns.one_centroid_row``),
       which ``check_row`` takes. ``check_row`` names such a row too.
     - test_each_refusal_names_a_value_in_a_whole_sentence and
       test_the_values_named_draw_clean (the four values drawn in one GDS, each
       ringed, clean in the kit's DRC deck), tests/test_patterns.py.
   * - 41
     - Parts placed box to box are not clean
     - medium
     - Three sub-cells placed with their bounding boxes touching: six Act.b
       markers.
     - ``bbox`` stays the drawn extent. Every row, ring and strip also keeps a
       ``boundary``: each layer it drew, grown by half its least space to a
       neighbour on any net, from the kit's rules (``rhomatch.spacing``), and
       ``Kit.boundary(cell)`` gives it for a sub-cell.
     - tests/test_boundary.py: seven kinds of part placed boundary to boundary in
       every ordered pair, side by side and stacked (98 placements), clean in the
       kit's DRC deck; three pairs overlapping by 10 nm give one marker each of
       their binding rule (Sal.b, NW.b1, NBL.c).
   * - 43
     - The ratio error of a routed capacitor row is unstated
     - medium
     - A 2:3 row of 2 um units on a common bottom plate read 1.517 to 1.520 plate
       to plate on the extracted netlist, 1.503 at 5 um units.
     - The errors of 1:2 and 2:3 rows at 2, 5 and 10 um units are measured on
       klayout-pex's extraction and stated in the README and in ``CapacitorRow``'s
       docstring. The routing is unchanged: a trial that ran every unit's tabs up to
       the outermost track of its plate (a scratch copy, not committed) halved the
       errors at 2 um but left the neighbour term and worsened the reading with both
       top plates driven, so it does not make the wiring follow the unit count.
     - probes/cap_row_ratio.py at eb40035 (the 2:3 row on one bottom track reads
       1.5210 at 2 um and 1.5037 at 5 um, within 0.3 % of the review's figures), and
       tests/test_cap_row_ratio.py, which holds each group of one row to its units
       at the kit's area and edge capacitance plus its extracted wiring.
   * - 45
     - Docstrings that say what the code does not
     - low
     - ``Kit.shapes_of`` says um and returns database units; ``MosRow`` does not
       say its width is the whole unit's; ``capacitor.least_gap`` gives 1.41 um for
       every size.
     - The three docstrings say what the code does.
     -

The clean-clone CI runs of the repair (``CI=true HOME=$(mktemp -d) bash .ci/run``, with
``shared/`` beside the clone) both passed at fc9f562, on eight cores and on two
(``taskset -c 0,1``). Times are those that ``.ci/run`` prints, in seconds. The new tests
(the finger-width sweep, the boundaries, the named values, the places and the capacitor
row) add about two minutes to ``make test``, most of it in the kit's DRC deck and
extraction.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18

   * - Part
     - eight cores
     - two cores
   * - ``make test`` (set-up, builds, 908 tests)
     - 502 (pytest 381)
     - 566 (pytest 424)
   * - ``signoff run signoff/tia.toml``
     - 620 (spec 321, faults 298)
     - 1304 (spec 994, faults 309)
   * - ``signoff run signoff/example.toml``
     - 8, SIGNOFF PASS
     - 11, SIGNOFF PASS
   * - CACE at tt
     - 78
     - 107
   * - whole run
     - 1208 (20 min 8 s)
     - 1988 (33 min 8 s)

signoff's figures of the TIA equal those before the repair (f3db 787.63 MHz, offset
9.970 mV, systematic offset 0.1049 mV), and the fault ground_strap stays not caught.

Review of the TIA's views
--------------------------

The same review checked the TIA's three views with scripts written apart from the
project's tests, at conditions those tests do not use. The symbol's port order, every
LEF pin and obstruction against the GDS, and the LEF placed through a DEF came out right.
Three findings remained, numbered as in "Design review of the plan" (section A third
block, and the views at held-out conditions).

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 30 26 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 42
     - The README's LEF command fails on the README's example
     - medium
     - ``python3 -m rhomatch.lef`` on examples/matched_block: its schematic has no pin
       directions; with them, ``--ground vss`` is refused because the top cell has
       three vss pin shapes, one per sub-cell.
     - A supply of several pin shapes is one PIN with a PORT for each. A block fed at
       one point names the net with ``--single`` and keeps the refusal, which the
       TIA's ``make lef`` does for vdd and vss. The example's schematic carries a
       ``*.PININFO`` line, ``make lef`` writes ``lef/matched_block.lef`` and
       ``signoff/example.toml`` names it. The TIA and the example draw their outline
       on prBoundary (``Kit.draw_boundary``) and the LEF's SIZE, ORIGIN and FOREIGN
       come from it.
     - tests/test_lef.py: a block with two vss shapes gives one PIN with two PORTs and
       is refused with both shapes named under ``--single``; a netlist without
       directions, a port without its pin shape, a garbled GDS, two prBoundary shapes
       and metal outside the outline are refused; the example's vss is one PIN with
       three PORTs. ``signoff run signoff/example.toml`` at 962d374: SIGNOFF PASS with
       its lef check (133.2 by 16.275 um) and rebuilt check passing. The TIA's LEF
       grew from 57.3 by 86.985 um to 59.085 by 87.47 um and its area from 4984.2 to
       5168.2 um2, since the outline holds half the least space to a neighbour.
   * - 44
     - The Verilog-A model's agreement falls with the output load
     - low
     - With 150 fF and 200 fF on each output, the model's -3 dB frequency is 2.35 % and
       3.22 % below the transistors' at tt and its peaking 0.10 and 0.13 dB above.
     - No element was missing. The fit at 50 fF alone gave gm 5.11 mS and rout
       2.86 kOhm, where the schematic's operating point gives 6.37 mS and 2.09 kOhm, because one
       load does not tell the output capacitance from gm. The fit now takes the bench's
       curve and one with 200 fF on each output (``scipy.optimize.least_squares``),
       and gives gm 6.10 mS and rout 2.14 kOhm at tt. A pole in gm or a resistance
       between the drains and the output pin, each fitted at one load, did no better.
     - tests/test_vamodel.py at every corner with 50 fF and with 200 fF: largest
       errors 0.23 % of the -3 dB frequency and 0.016 dB of peaking. The deliberate
       test bug ``va_one_load_fit.patch`` fits at 50 fF alone, passes there and fails
       at 200 fF at ss_cold and ff_cold (2.93 % and 3.97 %). The tt card is held
       within 10 % of the operating point's gm and rout. probes/va_load_fit.py at
       829e963 gives the three forms fitted at one load and at two.
   * - 46
     - The kit's antenna rules are run by no check
     - medium
     - signoff's DRC notes that the antenna rules are not run, and the project ran
       none, so zero errors on the kit's full deck was not shown.
     - ``make test`` runs the kit's DRC runner with ``--antenna_only`` on every layout
       that a sign-off configuration lists, and reads each report's markers. A run
       counts only with the runner's completion line and one report that names the
       antenna rules. Density is left for a finished tile.
     - tests/test_antenna.py at 4876206: the TIA's five cells and the example read
       31 categories each with no marker. A 0.15 um by 0.13 um gate with 5 % more
       Metal1 than Ant.b allows gives seven Ant.b markers (Metal1 to TopMetal2), and
       5 % less is clean. A missing, doubled, garbled or rule-less report fails.

The clean-clone CI run of these repairs at dbf0425 on eight cores passed in 1239 s
(20 min 39 s). ``make test`` took 568 s, of which pytest took 460 s for 955 tests. The
TIA's signoff took 586 s (SIGNOFF OPEN on the listed ground_strap fault alone), the
example's 7 s (SIGNOFF PASS, with its lef check on three items), and CACE at tt 78 s.
signoff's figures of the TIA are those before the repairs (f3db 787.63 MHz, offset
9.970 mV, systematic offset 0.1049 mV), and its area is now the outline's, 5168.2 um2.

.. -----------------------------------------------------------------------------
.. design_review.rst    Design review of the ignis-carry plan
.. -----------------------------------------------------------------------------

=============
Design review
=============

1 Design
========

ignis-carry is a SKY130 standard-cell library on a 3.33 um row, characterised
at tt_025C_1v80 and ss_n40C_1v60 from the netlists that ``signoff extract``
writes. Its central cells are full adders. FAM_X1 is a 28-transistor mirror
adder. FAH_X1 and FAHN_X1 are hybrid adders whose sum path is two XNOR stages
with NMOS pass gates, each followed by a skewed restoring inverter, and whose
mirror carry stage has no output inverter, so a ripple chain alternates the two
with no inverter on the carry path. DFFR_X1 and DFFSR_X1 are static
master-slave flip-flops. ACC8 is an 8-bit accumulator tiled from these cells
and timed against the same function on sky130_fd_sc_hd by the fmax bench.

The plan's design review took place before any design work, with only the
requirements and the plan as input. It worked cases through normal operation
and through limits, errors and mode changes, and recomputed the budgets. Each
finding comes with a failing case, and the plan was fixed before drawing
started. DR-1 to DR-8 are its findings. DR-9 to DR-13 come from the review of
the plan's changes after the first cells were drawn, in which one reviewer
read the requirements and the changed plan and worked one case on a copy of
the project.

2 Findings
==========

The findings are listed in the table below. Where the part that covers a
finding is not built yet, the table names that part and its release, and the
part stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - After 0xFF plus 1 the planned second cycle keeps every carry at 1, so
       a falling ripple is never timed and a register that misses that edge
       still passes. The estimate also counted 8 carry delays on a path of 7.
     - high
     - Three cycles (load 0xFF, add 0x00 with CI = 1, add 0xFF with CI = 0)
       that each change every carry and every bit of Q. The estimate counts 7
       carry delays.
     - fmax bench with ACC8 and its planted register that misses one edge
       (release 3, not built yet)
   * - DR-2
     - At ss and 1.60 V a pass-gate node switches its restoring inverter after
       1.67 ns at -40 C and 0.70 ns at 100 C, so a hot slow corner bounds
       neither the sum delay nor the swing.
     - high
     - The slow corner is ss_n40C_1v60. Swing is judged at -40 C and 100 C,
       the restoring inverters are skewed to switch well below the pass-gate
       level, and the sizing study runs at both corners.
     - Corners of signoff/ignis.toml in every characterisation and arcs run.
       Swing bench with FAH_X1 and FAHN_X1 (release 1, not built yet)
   * - DR-3
     - Constraint tables of 6 by 6 points with 10-step searches at about
       0.6 s a probe take 109 core-minutes for both flip-flops at both
       corners, against 20 planned.
     - high
     - Constraint tables of 3 by 3 points. The first point takes 12 steps
       over 2 ns and every other starts from its neighbour with 50 ps either
       side and 8 steps.
     - The search tests of tests/test_sequential.py (12 steps at the first
       point, 8 within 50 ps either side at the others), DFFR_X1's 3 by 3
       tables at three corners in CI, and its measured time in
       doc/budget.rst, section 5. DFFSR_X1 is not built yet
   * - DR-4
     - The budget lines summed to 54 of 60 minutes with nothing for the ACC8
       sign-off, the fmax search on two extracted 8-bit designs (about 25
       core-minutes) or the reference bench (about 10).
     - high
     - Every step is budgeted in core-minutes. The fmax search takes 8
       probes between 0.6 and 1.6 times a Liberty estimate and fails when the
       bracket misses. Cuts fall on counts of probes and side states, never
       on checks.
     - Step times printed by .ci/run and the measured column of
       doc/budget.rst. Bracket rule of the fmax bench (release 3, not built
       yet)
   * - DR-5
     - An NMOS pass node into the restoring inverter reads 0.83 V at 20 ns and
       1.00 V at DC (ss, -40 C). A DC cross-check with a 10 mV tolerance
       fails a correct cell.
     - medium
     - The XNOR level is defined 20 ns after the node is driven high from low
       and checked against a second transient of that state alone. The DC
       check is kept for outputs only.
     - xnor_level bench and its cross-check test (release 1, not built yet)
   * - DR-6
     - With the restoring inverter's input cut, a swing deck that probes the
       internal XNOR net voids the run in ngspice. With ``.option rshunt``
       the cut gate holds S high in every state, which a high-level test
       alone passes.
     - medium
     - The swing bench probes ports only and prints the least margin of any
       output to its correct rail. The XNOR level has its own bench, which no
       fault runs.
     - Fault restoring_inverter_cut, which must fail the FAH_X1 swing row
       (release 1, not built yet)
   * - DR-7
     - In a degraded state the restoring inverter draws about 3 uA at tt, 2
       to 3 uW of static power against 3 to 6 uW dynamic. C V^2 f alone
       misses by more than 30%.
     - medium
     - The power cross-check adds the static current of each degraded state
       from a DC operating point. The datasheet gives that current per state.
     - Power cross-check test of the reference bench
       (tests/test_reference.py)
   * - DR-8
     - The dfrtp_1 hold table of sky130_fd_sc_hd runs from 5.0 ps to
       -19.4 ps. At a 5 ps entry the search must end within 1.5 ps, and a 5%
       stop rule asks for less than the 0.46 ps blur of the time step.
     - medium
     - A fixed count of steps that ends within 0.4 ps, the last two at a
       2 ps maximum step, with the passing end tabled.
     - test_entry_at_a_zero_crossing_is_found_to_four_tenths_of_a_ps and
       test_last_two_steps_are_fine (tests/test_sequential.py), the tabled
       setup of the stand-in passing and failing 0.5 ps short, and the
       DFFR_X1 setup entry against a 1 ps re-simulation
       (tests/test_flop_tables.py)
   * - DR-9
     - Fourteen constraint tables of 76 probes, 180 delay transients and 84
       pulse-width probes make 1,328 probes a corner, 40 core-minutes at
       three corners at 0.6 s a probe, against a budget line of 24. The
       reference bench costs 15 core-minutes at three corners, not 10.
     - high
     - The flip-flop line is set at 0.3 s a probe with rise and fall searched
       in one transient, every bench is costed at each of its corners, and
       an overrun is cut in a fixed order (simulator settings, paired
       searches, report-only benches at tt and ss, probe counts, never a
       check).
     - FAM_X1's characterisation time at both corners in a 2-core CI run
       (115 s and 138 s at commit 78275b7, doc/budget.rst), and the measured
       step times of each later cell. DFFR_X1 costs 0.60 to 0.63 s a probe
       at the three corners (doc/budget.rst, section 5), twice the line, so
       the miss stands on signoff/pending under budget:probe_cost
   * - DR-10
     - With the cell router held to li1 and met1, FAM_X1 still crowded A, B,
       CI, CON, S, SN and ZN after 120 rounds. Seven nets cross the cut right
       of the CI gate, where met1 has six free tracks, and an extra site
       leaves the same nets across the same cut.
     - high
     - Every pin keeps a way out for the block router (a via1 spot on a met2
       track with no cell metal above it, or met1 out of the cell). The
       generator counts the nets across each cut and refuses an order over
       the free met1 tracks, and FAM_X1's three-chain order has five. The
       cell router still uses some met2, priced at 30 times met1, and a
       second row of poly contacts follows if more cells need it.
     - Routed block block/rowtest (signoff ``routed``), the pin escape check
       of ignis.checks and the crossing count of ignis.layout, with their
       tests
   * - DR-11
     - A full-swing pulse is at least as wide as its ramp, 2.5 ns at a 1.5 ns
       clock slew. A search over -1 to 1 ns with a 50 ps neighbour bracket
       misses twice and fails the run, and a pulse that turns back at 30% of
       VDD could be tabled.
     - medium
     - Each width is searched upwards from its ramp time to the ramp plus
       2 ns, a neighbour's result is carried with the change in ramp, and a
       pulse passes when Q reaches its new rail and holds it.
     - The pulse-width search tests of tests/test_sequential.py (start at the
       ramp, a neighbour carried with the change in ramp, a pulse that never
       passes fails), each tabled width of the stand-in passing and failing
       0.5 ps short, and signoff's arcs check of DFFR_X1's widths at three
       corners
   * - DR-12
     - ``python3 -m ignis.characterise INV_X1 ff_n40C_1v95`` stops with "no
       corner ff_n40C_1v95", because the characteriser reads corners from the
       locked limits file alone, which keeps tt and ss.
     - low
     - Corners are read from signoff/ignis.toml and its includes.
     - test_corner_defined_only_in_the_configuration and the other corner
       tests of tests/test_characterise.py, and every cell characterised at
       ff_n40C_1v95 in CI
   * - DR-13
     - At ff a correct ACC8 fails at 0.6 times the estimate and passes at 1.6
       times, which the bracket rule as first written rejected, while it took
       a bracket that passes at both ends.
     - low
     - The fmax bench fails when the short end passes or the long end fails,
       with a test for each end.
     - fmax bench and its bracket tests (release 3, not built yet)

3 Second review
===============

A second review read the plan against the specification and simulated
nothing, so its cases carry no severity yet. Each is listed below with the
part that covers it. The reference bench now covers review2:3 and
review2:4. Each other case stands on signoff/pending under its key.

.. list-table::
   :header-rows: 1
   :widths: 6 40 28 26

   * - Key
     - Failing case
     - Suggested fix
     - Covered by
   * - review2:1
     - The slow-NMOS skew of the hybrid adders, which in this kit is fs (slow
       NMOS, fast PMOS). On an fs die at 1.60 V the stronger PMOS raises the
       restoring inverter's trip point towards the degraded XNOR level. An
       adder that just passes 90% at ss can then give a poor low level or a
       much later sum, and no row or Liberty corner bounds it.
     - Swing bench and a sum-delay check also at fs, 1.60 V, -40 C and 100 C,
       with the same 90% limit, and fs in the sizing study.
     - Failing. At fs, 1.60 V, -40 C the hybrid adders as built fail this
       case: a ripple chain of FAH_X1 and FAHN_X1 timed at the ss_n40C_1v60
       sign-off period captures wrong sums there. The sizing study's swing
       screen ran at sf, the fast-NMOS skew (doc/sizing.rst), and no bench
       or row at fs is built
   * - review2:2
     - Fast corner for hold. A shift register of DFFR_X1 with clock skew can
       break hold at ff_n40C_1v95, where no Liberty file exists. The fmax bench
       at ff has no estimate for its search range or its cross-check.
     - Characterise ff_n40C_1v95 too, hold and removal included, and use it for
       hold and for the fmax estimate at ff.
     - Every cell, DFFR_X1 with its hold and removal included, is
       characterised at ff_n40C_1v95 and passes signoff's liberty and arcs
       checks there. DFFSR_X1 and the fmax bench's estimate at ff are not
       built yet
   * - review2:3
     - Reference bench loads. A carry-load adder with its other inputs low
       keeps its pass gate from the carry input off, a lighter load than in a
       rippling chain. The sum load with B low has the same fault. fa_1 has no
       such load, so the ratio favours the hybrid adders.
     - Hold the carry-load adder in propagate and the sum-load adder's B high,
       for every adder including fa_1.
     - Reference bench (benches/reference.sp), whose carry-load adder has
       A high and B low and whose sum-load adder has B high
   * - review2:4
     - Input-driver energy in PDP. The hybrid adders charge their XNOR nodes
       through pass gates from the input pins, so that energy comes from the
       drivers' supply and is left out of PDP. fa_1's inputs drive only gates.
     - Add the supply energy of the final input-driver inverters to the PDP
       power, for every adder including fa_1.
     - Reference bench, whose final driver inverters run on a supply of
       their own that PDP adds (figure drive_uw in doc/reference.csv)
   * - review2:5
     - Flip-flop pulse widths. A 100 ps low pulse on RESET_B at ss_n40C_1v60
       ends before the latch flips and Q keeps its old 1, and a narrow CLK
       pulse fails the same way. The Liberty has no pulse-width limit, so
       static timing reports nothing.
     - Table minimum high and low CLK widths and minimum low RESET_B and SET_B
       widths at each corner, with a transient just either side of each.
     - DFFR_X1's CLK high, CLK low and RESET_B low widths at three corners,
       judged by signoff's arcs check, and
       test_tabled_width_passes_and_fails_just_short (tests/test_sequential.py)
       on the stand-in. SET_B of DFFSR_X1 is not built yet

4 Review of the drawn template
==============================

The row template changed some of the plan's numbers once the first cells were
drawn and checked. A reviewer with no part in the drawing then placed and
routed the cells with OpenROAD on the sky130hs technology LEF, ran Magic's
full rules and the kit's KLayout deck, and reported the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Item
     - Case
     - Severity
     - Fix
     - Covered by
   * - TR-1
     - INV_X1 carried its output across the channel on met1 0.055 um from the
       smallest mcon landing on its input pad, so OpenROAD found no access
       point for A (DRT-0073).
     - high
     - The generator keeps the least landing of every pin clear before it
       routes. INV_X1 takes a third site and wires its output in li1 alone.
     - ignis.checks pin landing check, tests/test_checks.py with the earlier
       layout as a planted case
   * - TR-2
     - FAM_X1 wired internal nets in horizontal met2 over 15 of its 17 met2
       tracks. With that met2 listed as an obstruction, block/rowtest routed
       CI into A on met1 inside each FAM_X1, because CI's pad was walled in.
       With it listed in the pins, an 8-bit ripple adder at 30% utilisation
       still routed two shorts into FAM_X1's pins at each of three seeds.
     - high
     - The abstract lists a pin's own met2 with the pin and every mcon and
       via1 cut as an obstruction. FAM_X1 takes a three-chain column order
       with five nets at its worst cut, and the cell router prices met2 at 30
       times met1, so less met2 is left over the pins. The router keeps cuts
       of one net apart as it does cuts of two, since Magic merged two
       overlapping via1 of B into a long cut that the abstract did not show.
     - Routed block block/rowtest, an 8-bit FAM_X1 ripple adder beside a
       4-bit FAH_X1 and FAHN_X1 chain at 33% utilisation (signoff
       ``routed``); the pin escape, cut spacing and crossing count tests in
       tests/test_checks.py and tests/test_layout.py
   * - TR-3
     - tapcell places taps every 13.44 um in the first and last rows, twice
       as dense as the inner rows.
     - low
     - None. It costs area only, and the latch-up distance holds.
     - Routed block of the next issue
   * - TR-4
     - The access grid listed points no pin can use, such as a site centre on
       track 3 beside a poly pad.
     - low
     - The grid is gate columns on track 3 and site centres on tracks 1, 2, 5,
       6 and 7.
     - tech/template.toml, ignis.checks

5 Review of the hybrid adders
=============================

Drawing and characterising FAH_X1 and FAHN_X1 changed the characteriser and
the abstracts. The cases below came from that work, and a reviewer with no
part in it then worked the changed cells, characteriser, benches, block and
README through the cases it could break, on a copy of the project at commit
191473d.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Item
     - Case
     - Severity
     - Fix
     - Covered by
   * - HA-1
     - The sum path of both hybrid adders is about 2.2 times fa_1's at
       ss_n40C_1v60: FAH_X1 A to S rise takes 2750 ps at 27 ps and 1.5 fF
       in its Liberty, fa_1's worst sum 1265 ps in the kit's. An XNOR node
       creeps towards VDD less a threshold and its restoring inverter, at
       the band limits (n 0.81 um, p 0.42 um), trips late. On the
       schematic at ss and -40 C the worst A to S went from 1351 ps to
       705 ps with nfet_01v8_lvt pass gates, 677 ps with an lvt restoring
       NMOS and 396 ps with both; a PMOS keeper gave 1594 ps.
     - high
     - None within the plan, which allows nfet_01v8_lvt on the carry path
       only. It needs lvt on the sum path or another XNOR, and then the
       hybrid sizing study.
     - Reference bench rows fah_sum and fahn_sum, missed at
       ss_n40C_1v60 after the sizing study as well (doc/reference.csv,
       doc/sizing.rst); review:HA-1 on signoff/pending
   * - HA-2
     - The slowest side state of a sum arc changes across the grid. FAH_X1
       A to S fall was swept in the state slowest at the screening point
       and tabled 850 ps at 0.2 ns and 0.1 pF, where signoff's slowest state
       gave 1484 ps, so arcs failed.
     - high
     - Every side state of every arc is swept, and each table point takes
       the state slowest there.
     - signoff ``arcs`` at both corners
   * - HA-3
     - Transition and energy came from the state of the greatest delay.
       FAHN_X1 A_N to S fall at ss tabled 135 ps where another state's edge
       took 2891 ps, 21 times as long, so static timing under-reports the
       slew into the next cell.
     - medium
     - Delay, transition and energy are each the greatest over the side
       states at every point.
     - tests/test_characterise.py (unequal values in both orders), signoff
       ``arcs``
   * - HA-4
     - Input capacitance was the mean over side states. FAH_X1 CI loads
       10.2 fF in the states that open its pass gates against 8.75 fF
       tabled, and an INV_X1 driving FAH_X1 A rose 13% slower than Liberty
       said.
     - low
     - The greatest over side states.
     - tests/test_characterise.py, signoff ``arcs``
   * - HA-5
     - The screening window, 2 ns past the ramp at 12 fF, ended before
       FAH_X1's S had crossed at ss (2.7 to 3.3 ns), and the characteriser
       stopped on measurements out of interval.
     - medium
     - 8 ns past the ramp, plus 100 ns for each pF of load.
     - The characteriser's settledness check at every point
   * - HA-6
     - The settled current of a degraded state understates what the cell
       draws in it. FAH_X1 in state 111 at tt draws 182 nA 20 ns after it
       is entered, 34 nA after 1 us, 11 nA after 20 us and 6 nA at DC.
     - medium
     - Datasheets give the current 20 ns into each degraded state beside
       the settled one, and the power cross-check of the reference bench
       must take the first.
     - tests/test_held.py (a second transient at a 1 ps step, within 5%)
   * - HA-7
     - A met4 strap on the core's right edge: block/rowtest with a 40.32 um
       core was left with two met3 spacing faults between port wires and
       VGND, and two ports shorted to VGND. The README example with a strap
       on its edge routed clean.
     - medium
     - block/rowtest's core is 38.40 um wide, and the README warns of the
       strap.
     - Routed block block/rowtest (signoff ``routed``)
   * - HA-8
     - A user routing the hybrid adders by the README failed the routed
       check, because its routed.toml listed FAM_X1, which the design did
       not use, and not FAHN_X1, which it did.
     - low
     - The README lists every drawn cell, says how FAH_X1 and FAHN_X1
       alternate, and that ``cells`` lists exactly the cells used.
     - README; tests/test_example.py holds its example to block/example
   * - HA-9
     - FAH_X1 and FAHN_X1 pass the crossing count with four nets, yet
       their router left met2 on 10 of 15 and 14 of 16 met2 tracks, where
       the plan allows met2 only where no column order passes.
     - low
     - None. The cell router prices met2 at 30 times met1 in place of the
       plan's rule, and an 8-bit chain of both cells in every orientation
       routed clean and passed the routed check.
     - Routed block block/rowtest
   * - HA-10
     - FAH_X1 takes 15 sites. A search of its column orders with one gate
       a column found none on 14, because each row needs four chains.
     - low
     - None on one gate row. The stretch row fah_area_target stays missed.
     - stretch:fah_area_target on signoff/pending
   * - HA-11
     - After the characteriser was made faster, INV_X1's transitions at
       the slowest input ramp are up to 2.4% off a 1 ps run, where they
       were 0.7%.
     - low
     - None. signoff's ``arcs`` allows 5%, and the step bound that would
       mend it made FAM_X1 much slower.
     - signoff ``arcs``; doc/budget.rst, section 3

6 Reference bench and sizing
============================

Building the reference bench and sizing the hybrid pair on it raised the
cases RB-1 to RB-3 below, found by the runs named in each row. A reviewer
with no part in that work then worked the bench, its tests and the sizing
pick through the cases it could break, on a copy of the project at commit
997efd1, and found RV5-1 to RV5-5.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Item
     - Case
     - Severity
     - Fix
     - Covered by
   * - RB-1
     - The reference bench at the plan's 10 ps bound on the time step took
       957 s a corner, 32 core-minutes for two corners against a budget of
       10.
     - high
     - trtol 0.3 sets the step within each edge and 200 ps bounds it while
       the cells sit still. Every figure moved by at most 0.83% against the
       10 ps run, and the worst FAM_X1 sum edge at tt_025C_1v80 simulated
       alone at a 1 ps step gave 384.0 ps against 384.2 ps from the 10 ps
       bench. The bench now takes about 3 minutes a corner.
     - tests/test_reference.py (the worst delay against a single edge at a
       1 ps step, within 5%); doc/budget.rst
   * - RB-2
     - signoff extracts the kit's fa_1 with its capacitance only, while the
       ignis adders are extracted with resistance and capacitance, so every
       ratio holds an fa_1 without wire resistance.
     - low
     - None. The issue asks for fa_1 from its ``signoff extract`` netlist,
       and no setting of it gives fa_1 resistance. The datasheets say so.
     - Datasheets of FAM_X1, FAH_X1 and FAHN_X1, section on the reference
       bench
   * - RB-3
     - The sizing study's best point puts FAH_X1's carry NMOS at 0.55 um,
       which the cell generator cannot draw (a notch in A on metal1 over the
       carry stage, and at 0.42 um a metal1 route between CI and S fails).
       FAHN_X1 draws with its carry NMOS at 0.42 to 0.65 um, but its CI_N
       pin then has no escape, which tests/test_checks.py caught after the
       first pick had taken 0.55 um. The chosen point keeps both at 0.73 um
       and scores 0.963 against the best 0.876.
     - medium
     - None yet. The study marks those widths undrawn and never picks them.
       The generator must learn to keep the pin escape and fill the notch
       before the better points can be used.
     - tests/test_sizing.py; tests/test_checks.py; doc/sizing.rst
   * - RV5-1
     - The test of the worst-delay pick failed in both orders once the
       bench took a 200 ps bound and trtol 0.3: the stand-in's carry read
       162.8 ps for a planted 150 ps. Its edges come from behavioural
       sources, whose error trtol does not see.
     - high
     - The stand-in delay tests bound the step at 10 ps, with the same
       bounds on the delay. The bench's own setting is held on the
       extracted cells by the single-edge test, and the reviewer found the
       worst ss sums of FAH_X1 and FAHN_X1 within 0.31% of a 1 ps single
       edge.
     - tests/test_reference.py
   * - RV5-2
     - The power cross-check allows 30%, and the counted estimates of the
       adder's own supply and of its input drivers lie within 30% of each
       other (fa_1 2.16 uW and 1.80 uW at tt_025C_1v80), so a bench that
       read one supply for the other would pass. The estimates are also 16%
       to 25% below the bench's own supply figures.
     - medium
     - None yet. The estimate leaves out short-circuit current, and a
       tighter check needs it counted first.
     - tests/test_reference.py (listed miss, expected to fail)
   * - RV5-3
     - The input power that PDP adds (review2:4) had no cross-check.
       Doubling FAH_X1's at tt_025C_1v80 moved its PDP ratio from 1.20 to
       1.72 and no test failed.
     - medium
     - The input power is held to its counted estimate within 30%, for
       FAH_X1 and fa_1.
     - tests/test_reference.py
   * - RV5-4
     - ``python3 -m ignis.reference record`` wrote a results file from the
       logs of another corner and of an older deck, under the current
       commit.
     - medium
     - record refuses a run whose deck names another corner, or is older
       than benches/reference.sp.
     - tests/test_reference.py
   * - RV5-5
     - Where several pins change in one vector, the delay is taken from
       each and the greatest kept, so from the pin that crosses first. The
       pins' crossings spread by up to 83 ps at ss_n40C_1v60 (FAHN_X1,
       vector 41), and FAM_X1's worst carry is 387.7 ps from A and
       382.3 ps from B.
     - low
     - None. This is the plan's definition of a worst delay, and it is
       applied alike to every adder and fa_1.
     - doc/reference.csv records the vector and pin of every worst delay

7 Review of the drive cells and the buffered block
==================================================

INV_X4, BUF_X4 and TIE_X1 joined the library, and block/rowtest became a
design synthesised by the flow, which buffers its ports, ties its constants
and sizes its inverters. A reviewer with no part in that work then worked the
cells, the BUF_X4 sweep, the drive bench, the platform settings and the block
through the cases it could break, on a copy of the project at commit a290dda,
and found RV10-1 to RV10-6.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Item
     - Case
     - Severity
     - Fix
     - Covered by
   * - RV10-1
     - The DEF input of the block tests was not in git, because .gitignore
       hides DEF files, so four tests failed in a fresh clone.
     - high
     - tests/cases/block/every_cell.def is committed.
     - tests/test_block.py in CI
   * - RV10-2
     - The drive bench's record test wrote no deck beside its logs, which
       record now requires since RV5-4, so it failed.
     - high
     - The test writes the head of each corner's deck.
     - tests/test_drive.py
   * - RV10-3
     - INV_X4 reaches the routed block only through a 24 ps setup
       violation at the 3.1 ns period, which timing repair after global
       routing mends by sizing two INV_X1 up. At OR_SEED 1 to 4 the result
       was the same, but at a 3.13 ns period no violation is left, no
       INV_X4 is placed, and ``make block`` fails on the missing cell. At
       2.95 ns and 2.8 ns the flow again placed just two INV_X4 and left
       30 ps and 180 ps of violation.
     - medium
     - None yet. The failure is loud, since ``python3 -m ignis.netlist``
       stops ``make block`` when a row cell is missing. A design whose
       repair must size up for a load rather than for a thin margin would
       mend it.
     - ``make block`` (ignis.netlist); tests/test_block.py
   * - RV10-4
     - The platform's comment gave ABC_LOAD_IN_FF as about two INV_X1
       inputs, where 2 fF is less than one (2.4 fF).
     - low
     - The comment gives the value and why it is below the kit's 5 fF.
     - platform/ignis/config.mk, written by ignis.platform
   * - RV10-5
     - doc/sizing.rst credited the last step of BUF_X4's MN1 with 3.7% and
       3.1% from a pair of points that also differ in MP1. MN1 alone gave
       5.5% and 5.0%.
     - low
     - The text quotes points 10 and 14 and says that a second finger was
       not tried.
     - doc/sizing.rst, section 12
   * - RV10-6
     - The INV_X1 check of the drive bench against Liberty had no case just
       past its 10% limit and none with the edges swapped.
     - low
     - The check is a function of the bench, tested at 9% and 11% either
       way and with swapped edges.
     - tests/test_drive.py

8 Review of the flip-flop and the fast corner
=============================================

DFFR_X1, the flip-flop characteriser, the ff_n40C_1v95 corner of every cell,
the flop bench and the registered block with its BUF_X4 clock tree joined the
library. A reviewer with no part in that work read the issue and the plan,
then worked the searches, the Liberty, the bench, the sizing sweep, the
routed block and the CI budget on a copy of the project at commit 43de11f
merged with the probe changes of commit 45070c7, and found RV11-1 to
RV11-10.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Item
     - Case
     - Severity
     - Fix
     - Covered by
   * - RV11-1
     - CI on 2 cores took about 49.5 minutes (build 1652 s, pytest 581 s,
       signoff 735 s) against the issue's 45. DFFR_X1 costs 19 core-minutes
       at three corners, 0.62 to 0.73 s a probe, and 192 of its 504 probes at
       tt_025C_1v80 come from neighbour brackets that missed and widened.
       DFFSR_X1 at the same cost would bring the plan's total to about 65
       minutes on 2 cores.
     - high
     - The probes were cut from 0.84 to about 0.62 s by their settings
       (doc/budget.rst, section 5), and .ci/run of commit cfc543c took
       2478 s on 2 cores while the other cores were mostly idle, against
       3027 s at ee33786 while other work loaded them. The probe cost stays
       twice the line, on signoff/pending as budget:probe_cost, and better
       starting points at the first row, the first point of a row and the
       middle width are the next step, before DFFSR_X1.
     - Step times printed by .ci/run; doc/budget.rst
   * - RV11-2
     - The hold entries at 1.5 ns data and clock slews fail at their own
       value at a 1 ps step: at tt_025C_1v80 they pass 2 to 2.5 ps above
       the table, and at ff_n40C_1v95 the rising one passes only 5 ps
       above. The 0.05 ns step outside the fine spans causes it.
     - medium
     - None yet. The miss stands on signoff/pending as
       accuracy:dffr_hold_slow_slews.
     - test_tabled_hold_at_slow_slews_holds_at_a_one_ps_step
       (tests/test_flop_tables.py), a listed expected failure
   * - RV11-3
     - The RESET_B low width at ss_n40C_1v60 failed at its tabled value at
       a 1 ps step, because a coarse probe had passed, every fine probe
       after it failed, and the search tabled that coarse pass.
     - medium
     - A passing end that only coarse probes found is probed again with
       fine steps and raised by the bisection's resolution until it passes,
       at most 8 times, or the run fails. The setup test now asks for a pass
       at the tabled value itself.
     - test_coarse_pass_that_fails_fine_is_raised_until_it_passes and the
       other confirmation tests (tests/test_sequential.py);
       test_tabled_setup_holds_at_a_one_ps_step (tests/test_flop_tables.py)
   * - RV11-4
     - DFFR_X1's Liberty had no leakage or internal power, so the block's
       power report gave its 38 registers none, against about 0.43 mW from
       the flop bench's energy per clock edge.
     - medium
     - Leakage in 12 states and internal energy of CLK, D, RESET_B and the
       CLK to Q and QN arcs at every corner, judged by signoff's arcs check
       within its factor of 1.35.
     - Energy and leakage tests of tests/test_sequential.py; signoff arcs
   * - RV11-5
     - CLK of DFFR_X1 can be reached only on met1 across its west edge. With
       FAH_X1 abutted there, no via1 landing fits on a met2 track, and the
       block routes only with a free site beside every cell and six access
       points a pin.
     - medium
     - None yet. The pin needs a via1 spot inside the cell, which is a
       generator change, and the escape check should refuse an exit that
       needs the neighbour's track. The miss stands on signoff/pending as
       review:RV11-5.
     - Routed block with padding (README, routed block section)
   * - RV11-6
     - The sizing sweep's pick sits at the top of the clock, input and
       driver ranges. With those pfets at 1.415 um clock-to-Q plus setup
       falls from 219.5 to 199.4 ps at tt_025C_1v80 and from 328.8 to
       289.9 ps at ss_n40C_1v60 on the schematic.
     - medium
     - None yet. The sweep must reach the band limits and the layout be
       drawn again. The miss stands on signoff/pending as review:RV11-6.
     - doc/sizing.rst, sections 14 to 16
   * - RV11-7
     - At ss_n40C_1v60 the hybrid sums reach the registers' D with 2.38 to
       2.64 ns transitions, past the 1.5 ns max_transition, so setup there
       is read beyond the table. A 2.64 ns ramp simulated against a 0.161 ns
       clock passes at the reported 1.282 ns.
     - low
     - None yet. The flow times at tt_025C_1v80 alone. The sum path is
       review:HA-1 on signoff/pending.
     - README, routed block section
   * - RV11-8
     - The first-point and widened searches end within 0.49 ps, not 0.4 ps,
       since 2 ns over 12 steps is 0.488 ps.
     - low
     - None. The plan sets 12 steps over -1 to 1 ns for those searches, and
       its 0.4 ps is that of the 8-step neighbour searches, which the
       zero-crossing test holds.
     - test_entry_at_a_zero_crossing_is_found_to_four_tenths_of_a_ps
   * - RV11-9
     - The review table still said "not built yet" for DR-3, DR-8, DR-11 and
       DR-12, signoff/pending kept DFFR_X1 as not drawn, and the README left
       it out of the drawn cells.
     - low
     - All three are brought up to date.
     - This table, sections 2 and 3; signoff/pending; README
   * - RV11-10
     - After the probe changes were merged the datasheet test and signoff's
       rebuilt check failed on the old setup entry.
     - low
     - The merged tree is built again and its views committed.
     - signoff rebuilt; tests/test_flop.py
   * - FF-1
     - Found after that review: the characterisers ran ngspice without the
       kit's spinit settings, so INV_X1's 0.01 ns, 0.1 pF rise entry at
       ff_n40C_1v95 was 5.7% slow.
     - medium
     - Every characteriser session runs with them.
     - test_fast_heavy_rise_matches_a_run_in_the_kit_mode

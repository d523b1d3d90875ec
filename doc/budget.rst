.. -----------------------------------------------------------------------------
.. budget.rst    CI time budget of the ignis-carry library
.. -----------------------------------------------------------------------------

==========
CI budget
==========

1 Budget
========

CI must end within 60 minutes on a machine with 2 cores. Steps run in
parallel through ``make -j``, and .ci/run prints the time of every step. The
estimates are core-minutes from single-thread ngspice timings of kit cells of
similar size with RC extraction (fa_1 about 0.5 s for a two-edge transient, a
flip-flop setup probe about 0.6 s, an 8-bit accumulator about 3.7 s per
simulated ns). Each estimate is replaced by a measured figure in the issue
that builds its step.

2 Steps
=======

The estimate and the measured figure of each step are given in the table
below. The measured figures come from .ci/run on a fresh clone of commit
7347ba2 with an empty HOME, held to 2 cores by ``taskset -c 0,1`` on this
8-core machine while other work ran on its other cores, unless a row names
another run. A figure given as
core-minutes adds the single-thread times that the characteriser printed in
that run.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Step
     - Estimate (core-minutes)
     - Measured
   * - Magic GDS and ``signoff extract`` of all cells
     - 2
     - 0.3: GDS 1 to 2 s a cell, extraction of all ten cells 17 s
   * - Adders, 3 cells at 2 corners, side states screened
     - 12
     - 7.7 for the three adders, 432 transients each, in ngspice CPU time:
       FAM_X1 91 s at tt_025C_1v80 and 86 s at ss_n40C_1v60, FAH_X1 69 s
       and 74 s, FAHN_X1 68 s and 73 s (section 3)
   * - DFFR_X1 and DFFSR_X1 at 2 corners, 3 by 3 constraint tables
     - 24
     - DFFR_X1 alone 19.3 at three corners in the .ci/run of commit
       ee33786: 367 s of ngspice CPU at tt_025C_1v80, 411 s at
       ss_n40C_1v60 and 382 s at ff_n40C_1v95 (section 5). DFFSR_X1 is not
       built yet
   * - Other cells at 2 corners
     - 6
     - 1.1 in ngspice CPU time at tt_025C_1v80 and ss_n40C_1v60: INV_X1
       8 s and 7 s, INV_X4 9 s and 8 s, BUF_X4 11 s and 9 s, TIE_X1 8 s and
       7 s (one operating point); TAP, FILL1 and FILL2 no simulation
   * - Routed block through OpenROAD-flow-scripts
     - 4
     - 119 s of wall time in that run. 215 s for block/rowtest
       synthesised from Verilog (an 8-bit FAM_X1 ripple adder and a 4-bit
       FAH_X1 and FAHN_X1 chain between 38 DFFR_X1 registers, with port
       buffering, tie insertion, a clock tree and timing repair), ``make
       block`` at commit 13352b4 with NUM_CORES=2 under ``taskset -c 6,7``
       on this 8-core machine while other work ran on its other cores.
       Detailed routing took 106 s and global routing 34 s of it, and the
       routed check then passed in 20 s. Without the registers it took
       111 s (commit b9139d9)
   * - signoff run on the library, with faults
     - 15
     - 445 s of wall time with one fault: spec 385 s, which holds the
       reference bench at both corners and the swing bench's 30 mismatch
       samples at ss_n40C_1v60, arcs 186 s and faults 59 s, side by side
   * - Reference bench at 2 corners
     - 10
     - 4.4: 133 s of wall time for both corners side by side, one ngspice
       session each, with trtol 0.3 and a 200 ps bound on the step (``make
       reference`` at commit 9d0f53b, on 2 of this machine's 8 cores). At a
       10 ps bound it took 957 s a corner (commit 9d3680b). On the cells of
       that commit every figure of the two settings was within 0.83% at
       either corner
   * - sky130_fd_sc_hd accumulator flow and its Magic extraction
     - 5
     - not built yet
   * - ACC8 tiling and signoff run, with its fault
     - 6
     - not built yet
   * - fmax bench, 2 designs at 3 corners
     - 25
     - not built yet
   * - Total
     - 109
     - 1229 s of wall time for all of .ci/run on 2 cores: packages 16 s,
       build 503 s, pytest 262 s (523 tests and 2 expected failures) and
       signoff 445 s. With DFFR_X1, the fast corner and the registered
       block, .ci/run of commit ee33786 took 3027 s on cores 0 and 1:
       build 1664 s, pytest 600 s (659 tests and 2 expected failures) and
       signoff 743 s (spec 675 s and arcs 506 s side by side), over the
       45 minutes that the DFFR_X1 issue sets, while other work ran on the
       machine's other 6 cores. .ci/run of commit cfc543c, with those cores
       mostly idle, took 2478 s: build 1446 s, pytest 462 s (672 tests and
       3 expected failures) and signoff 550 s (spec 491 s and arcs 463 s)

In that run the drawing took 112 s for FAM_X1 and 42 s and 58 s for FAH_X1
and FAHN_X1, each cell in a run of its own, and the cell router prices met2 at
30 times met1 (doc/design_review.rst, TR-2). Extraction of all cells is one
run, so characterisation waits for the slowest drawing. In the run of commit
de8b2ba the unit tests took 191 s, of which the README example through
floorplan and power grid (tests/test_example.py) took about 55 s, the 1 ps
table re-simulation (tests/test_tables.py) about 30 s and the swing and XNOR
cross-checks (tests/test_benches.py) about 25 s.

INV_X4, BUF_X4 and TIE_X1 joined the library after that run. They were
characterised in ``make -j2 update`` on the views of commit 5424fb7, held to
cores 4 and 5 of this machine by ``taskset`` while other work ran on its other
cores. The characteriser printed the times below, wall time first and the
CPU time of its ngspice session in parentheses. TIE_X1 has no input, so its
session is one operating point for leakage and output levels. INV_X1 of the
same run is given for comparison.

.. list-table::
   :header-rows: 1
   :widths: 16 14 35 35

   * - Cell
     - Transients
     - tt_025C_1v80
     - ss_n40C_1v60
   * - INV_X1
     - 36
     - 9.9 s (9.6 s)
     - 11.7 s (11.6 s)
   * - INV_X4
     - 36
     - 10.5 s (10.2 s)
     - 9.1 s (9.0 s)
   * - BUF_X4
     - 36
     - 15.3 s (9.1 s)
     - 8.3 s (8.2 s)
   * - TIE_X1
     - 0
     - 10.4 s (8.6 s)
     - 6.6 s (6.6 s)

The three cells add 52 s of ngspice CPU time at 2 corners, about 0.9
core-minutes, so the "other cells" step stands at about 1.2 core-minutes with
INV_X1. In the same run ``make update`` took 488 s of wall time on the 2
cores, the routed block 116 s of it.

Earlier runs on 2 cores took 1216 s at commit 2d836a7, 1003 s at commit de8b2ba, 506 s at commit 83330e8, 1053 s at 20e9390 once
the routed block joined the build, 680 s at 66bb332 with the redrawn FAM_X1
and the old characteriser (FAM_X1 373 s and 445 s, block 97 s), and 440 s at
78275b7 with the faster characteriser (FAM_X1 115 s and 138 s, block 90 s,
pytest 152 s, signoff 37 s).

3 Characterisation cost
=======================

FAM_X1 is characterised at each corner in one ngspice session: 12 screening
transients at the screening point (0.2 ns, 0.012 pF), then its 12 swept
vectors over the 6 by 6 grid, every transient with a rising and a falling
input edge. The entry at the screening point is taken from the screening
transient, which holds the same vector at the same slew and load, so the
session runs 432 transients in place of 444 and every table keeps its 36
entries. No arc, side state, table point or check was dropped. The
simulation settings were changed as given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 22 28 32

   * - Setting
     - Before (21247b1)
     - Now (fc09cb2)
     - Why the tables hold
   * - Slew, load and input levels of a transient
     - ``alterparam`` and ``reset`` before each transient
     - ``alter`` of the PWL sources and load capacitors in place, with no
       ``reset``
     - The circuit and its waveforms are the same. The reset re-read the
       deck at about 0.2 s a transient. In a trial of 36 transients,
       dropping it moved no delay by more than 0.01 ps and no slew by more
       than 0.06 ps.
   * - Integration
     - Gear, trtol 0.15
     - Trapezoidal, trtol 0.3
     - Trapezoidal integration follows these edges in fewer time points at
       the same error. The error is given below against a 1 ps step.
   * - Maximum time step
     - 10 ps at every point
     - A twentieth of the point's window, and above the screening load at
       most a tenth of the output slew expected at its load
     - Within the edges the truncation error sets the step. In trial runs
       without the slew bound, the slow output edges at 0.035 pF and 0.1 pF
       of tt_025C_1v80 were up to 4.6 ps in delay and 12.6 ps in slew off
       the reference below, and 1.3 ps and 3.8 ps with it.
   * - Settling time after each ramp
     - The largest delay and slew of all vectors at the screening point
     - The vector's own delay and slew there, grown with the load as before
     - Every window must still end with each output within 2% of its rail,
       or the run fails.

The characteriser prints its wall time and the CPU time of its ngspice
session. The times below come from runs on the 8-core development machine,
which other work shared during all of them, so the paired runs give the
fairest ratio.

.. list-table::
   :header-rows: 1
   :widths: 40 20 8 16 16

   * - Run
     - Commit
     - Cores
     - tt_025C_1v80
     - ss_n40C_1v60
   * - ``make -j3``, whole build
     - 21247b1
     - 3
     - 275 s
     - 305 s
   * - ``make -j3 update``, whole build
     - fc09cb2
     - 3
     - 103 s (102 s CPU)
     - 107 s (105 s CPU)
   * - Before and after side by side, one core each (``taskset``)
     - 21247b1 and fc09cb2
     - 2
     - 324 s before, 114 s (111 s CPU) after
     - 288 s before, 103 s (100 s CPU) after
   * - .ci/run on a fresh clone, FAM_X1 as redrawn at 66bb332
     - 78275b7
     - 2
     - 115 s (112 s CPU)
     - 138 s (121 s CPU)

Side by side, the new characteriser took 0.35 of the old one's time at
tt_025C_1v80 and 0.36 at ss_n40C_1v60. In CI the two FAM_X1 corners share
the 2 cores with the routed block, so the wall time printed there includes
time spent waiting for a core, while the CPU time does not.

Every delay and slew entry of FAM_X1 in lib/ (1296 at each corner) was
compared between commits 21247b1 and b633f78 with ``python3 -m
ignis.libcompare``. The largest differences are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 18 44 12 12

   * - Corner
     - Difference
     - Entry
     - Before
     - After
   * - tt_025C_1v80
     - 3.81 ps (0.76%), largest in both measures
     - B to S, when (!A&CI) | (A&!CI), negative unate, fall_transition at
       0.2 ns and 0.1 pF
     - 503.32 ps
     - 507.13 ps
   * - ss_n40C_1v60
     - 5.15 ps (0.35%), largest absolute
     - A to S, when (!B&!CI) | (B&CI), positive unate, rise_transition at
       0.55 ns and 0.1 pF
     - 1467.94 ps
     - 1473.09 ps
   * - ss_n40C_1v60
     - 0.67 ps (0.77%), largest relative
     - CI to CO, when (!A&B) | (A&!B), positive unate, fall_transition at
       1.5 ns and 0.004 pF
     - 87.35 ps
     - 88.02 ps

The same comparison was run on the redrawn FAM_X1, between the Liberty that
the old characteriser wrote at commit 66bb332 and the one that the new
characteriser wrote at 78275b7, both from the same layout. The largest
differences are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 18 44 12 12

   * - Corner
     - Difference
     - Entry
     - Before
     - After
   * - tt_025C_1v80
     - 3.89 ps (0.76%), largest absolute
     - A to S, when (!B&!CI) | (B&CI), positive unate, fall_transition at
       0.55 ns and 0.1 pF
     - 510.35 ps
     - 514.24 ps
   * - tt_025C_1v80
     - 0.98 ps (1.01%), largest relative
     - CI to S, when (!A&!B) | (A&B), positive unate, rise_transition at
       1.5 ns and 0.004 pF
     - 97.24 ps
     - 98.22 ps
   * - ss_n40C_1v60
     - 5.04 ps (0.69%), largest absolute
     - B to CO, when (!A&CI) | (A&!CI), positive unate, fall_transition at
       0.075 ns and 0.1 pF
     - 733.10 ps
     - 738.15 ps
   * - ss_n40C_1v60
     - 0.64 ps (0.90%), largest relative
     - CI to S, when (!A&!B) | (A&B), positive unate, rise_transition at
       1.5 ns and 0.0005 pF
     - 71.64 ps
     - 72.29 ps

The largest delay difference is 1.79 ps (0.42%) at tt_025C_1v80 and 2.10 ps
(0.28%) at ss_n40C_1v60, both in the cell_fall of A to S, positive unate, at
the screening point. That entry now comes from the screening transient,
whose settling time is 3.2 ns (tt_025C_1v80) rather than about 1 ns, so the
second edge finds the cell further settled.

INV_X1 moved by at most 2.94 ps in delay and 9.20 ps (1.29%) in slew. Its
largest relative change is 2.32% (fall_transition at 1.5 ns and 0.012 pF,
ss_n40C_1v60, 301.27 ps to 308.27 ps). At the slowest input ramp its output
edge follows the ramp smoothly, and the longer steps resolve it less finely:
against a 1 ps reference run of fc09cb2's characteriser its new tables are up
to 2.4% off in slew, at 1.5 ns and 0.0015 pF at ss_n40C_1v60, and its old ones
0.7%.

A reference characterisation with Gear integration at trtol 0.15 and a 1 ps
maximum step was run for FAM_X1 from the working tree of 864b6c9 (1258 s at
tt_025C_1v80 and 1651 s at ss_n40C_1v60, one core each). Against it the
tables of 21247b1 are within 0.34 ps in delay and 0.74 ps (0.88%) in slew,
and those of b633f78 within 2.07 ps in delay and 5.10 ps (1.61%) in slew. The
largest relative slew error is in CI to S, rise_transition at 1.5 ns and
0.0005 pF, ss_n40C_1v60.

tests/test_tables.py re-simulates the positive-unate A to S arc of FAM_X1 in
both side states at (0.01 ns, 0.0005 pF) and (1.5 ns, 0.1 pF), at both
corners, with a 1 ps maximum step. It holds the committed cell_rise,
cell_fall, rise_transition and fall_transition of those points to within 2%
of the slower state. On b633f78 the largest deviation was 0.84%
(fall_transition at 0.01 ns and 0.0005 pF, ss_n40C_1v60, 69.74 ps against
69.16 ps).

4 Three corners
===============

From Release 2 every cell is characterised at ff_n40C_1v95 as well. The
times below come from ``make -j2 update`` on the views of commit 68d244d,
held to cores 6 and 7 of this 8-core machine by ``taskset`` while other work
ran on its other cores. During the ff_n40C_1v95 runs of the adders a trial
flip-flop run shared core 7, so the CPU time of each ngspice session, in
parentheses after the wall time, is the fairer figure. TAP, FILL1 and FILL2
need no simulation and took under 0.1 s at each corner. The committed
Liberty of tt_025C_1v80 and ss_n40C_1v60 came out of this run unchanged.

.. list-table::
   :header-rows: 1
   :widths: 16 14 23 23 24

   * - Cell
     - Transients
     - tt_025C_1v80
     - ss_n40C_1v60
     - ff_n40C_1v95
   * - INV_X1
     - 36
     - 13.3 s (11.1 s)
     - 23.2 s (11.7 s)
     - 8.6 s (6.8 s)
   * - INV_X4
     - 36
     - 14.4 s (11.3 s)
     - 19.8 s (11.6 s)
     - 11.7 s (7.6 s)
   * - BUF_X4
     - 36
     - 17.6 s (12.3 s)
     - 11.5 s (8.6 s)
     - 12.8 s (8.0 s)
   * - TIE_X1
     - 0
     - 15.3 s (9.8 s)
     - 15.9 s (7.9 s)
     - 10.2 s (6.5 s)
   * - FAM_X1
     - 432
     - 162.2 s (113.1 s)
     - 206.7 s (112.7 s)
     - 152.7 s (103.1 s)
   * - FAH_X1
     - 432
     - 125.4 s (91.9 s)
     - 114.9 s (96.1 s)
     - 122.8 s (79.0 s)
   * - FAHN_X1
     - 432
     - 133.5 s (97.6 s)
     - 124.6 s (77.6 s)
     - 82.5 s (73.5 s)

The fast corner adds 285 s of ngspice CPU time, 4.7 core-minutes, of which
the three adders take 256 s. All cells at the three corners take 958 s,
16.0 core-minutes, against the plan's 22.5 for the adders and about 2 for
the other cells. ``signoff run signoff/ignis.toml`` on commit c79411b passed
rebuilt, liberty (150 items, 48 of them at ff_n40C_1v95) and arcs (527
items, 176 at ff_n40C_1v95), and ended SIGNOFF OPEN with every failure on
signoff/pending. It took 478 s in arcs and 589 s in spec on the same two
cores.

5 Flip-flop searches
====================

ignis.sequential characterises a D flip-flop with active-low clear in one
ngspice session a corner, taking one transient at a time so that each probe
can follow the last. A probe is one transient of a search. The rise and fall
searches of setup and of hold run in one transient each, and recovery and
removal share one. A search takes 12 bisection steps over -1 to 1 ns at its
first table point and 8 steps over a 50 ps bracket at the others, starting
from the plane through three searched neighbours where they are known, or
else from one neighbour. A bracket in which every probe gives the same
result is widened once to -1 to 1 ns, and a second miss stops the run.

A probe starts from its stored value rather than from a clock cycle. The
slave node S is held at the complement of the wanted Q through a 100 ohm
conductance (a B source gated by a PWL source), which sets the operating
point of the first window and flips the slave of a later window while CLK is
low and D already holds the same value. The hold is released at least
0.1 ns later, and Q and QN must be at their rails 0.3 ns after the release,
or the run fails. A probe ends at its last check, so the closing clock edge
of its last window is not simulated. Outside the fine steps the time step is
at most 0.25 ns with trtol 1, or 0.05 ns in a probe that holds a ramp of
1 ns or longer (the 1.5 ns slews). The last two steps of a bisection hold
the time step to 2 ps by the corners of a dummy source over the spans that
decide the probe. These are the 50% points of the constrained pin's edge and
of the clock edge, or of both edges of a pulse, each widened by a fifth of
that edge's ramp and by 20 ps, and 20 ps either side of each push-out check.
Before this change the fine steps covered the whole time from the first
deciding edge to the last push-out check. The delay sweeps are not probes
and run as before.

The runs below characterised DFFR_X1 from its ``signoff extract`` netlist
(RC parasitics) on this 8-core machine while other work ran on its other
cores. The runs before are ignis.sequential at commit 172e023,
tt_025C_1v80 alone on core 2 and the other two corners sharing cores 2 and 3
with trial runs. The runs after are ignis.sequential as committed in 2a0a2fe,
ff_n40C_1v95 in ``make -j2 lib`` under ``taskset -c 2,3``, and tt_025C_1v80
and ss_n40C_1v60 each alone on core 3 and core 2. The CPU times are those of
the ngspice session, so waiting for a core is not counted, and the CPU time
a probe counts the search transients alone. The figures are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 12 20 26

   * - Corner
     - Run
     - Transients
     - Probes
     - ngspice CPU time
     - CPU time a probe
   * - tt_025C_1v80
     - before
     - 592
     - 516
     - 483.6 s
     - 0.841 s
   * - tt_025C_1v80
     - after
     - 580
     - 504
     - 367.5 s
     - 0.630 s
   * - ss_n40C_1v60
     - before
     - 628
     - 552
     - 506.5 s
     - 0.831 s
   * - ss_n40C_1v60
     - after
     - 628
     - 552
     - 391.4 s
     - 0.604 s
   * - ff_n40C_1v95
     - before
     - 520
     - 444
     - 505.9 s
     - 1.005 s
   * - ff_n40C_1v95
     - after
     - 520
     - 444
     - 332.5 s
     - 0.618 s

The three corners now take 1091 s of ngspice CPU time, 18.2 core-minutes,
against 1496 s before. The plan's 0.3 s a probe is not reached at any corner
(0.60 to 0.63 s), which is a listed miss of DR-9. Two costs remain. A fine
probe costs about twice a coarse one, because each corner of the dummy source
restarts the step control at a tenth of the step, and a probe that holds a
1.5 ns ramp runs at the 0.05 ns step over windows of about 20 ns. In trial
searches of the setup table at tt_025C_1v80 with a 0.25 ns step throughout,
coarse probes took about 0.34 s and fine ones about 0.70 s. A looser reltol
(3e-3) or vntol (1e-4) saved up to a quarter of four trial probes, and the
Sparse solver cost twice KLU; the tolerances were not applied, because their
effect on the tables has not been measured.

A search whose passing end was found by coarse probes alone, because both
fine steps failed, probes that end again with fine steps and raises it by
the bisection's resolution until it passes (doc/design_review.rst, RV11-3).
In ``make -j8 update`` of commit 4a0b7e8, on all 8 cores of this machine,
this added 21, 16 and 16 probes, as the table below gives. Every constraint
and width entry moved by at most 1.0 ps.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 24 28

   * - Corner
     - Transients
     - Probes
     - ngspice CPU time
     - CPU time a probe
   * - tt_025C_1v80
     - 619
     - 525
     - 405.6 s
     - 0.646 s
   * - ss_n40C_1v60
     - 662
     - 568
     - 414.9 s
     - 0.615 s
   * - ff_n40C_1v95
     - 554
     - 460
     - 364.2 s
     - 0.641 s

These sessions also hold the leakage points and input-energy transients of
DFFR_X1, 18 transients a corner.

The 0.05 ns step of the slow probes was set from 1 ps re-simulations of the
hold entries at a 1.5 ns data and clock slew at tt_025C_1v80. Each
re-simulation bisected 7 times over a bracket 3 ps beyond the old and the
new entry, with a 1 ps maximum step over the whole transient. The thresholds
found are given in the table below, beside searches over the same bracket
with the characteriser's own settings.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Entry
     - 1 ps step
     - 172e023
     - 0.25 ns step
     - 0.05 ns step
   * - hold rise, 1.5 ns data and clock
     - 127.02 ps
     - 125.00 ps
     - 120.98 ps
     - 124.67 ps
   * - hold fall, 1.5 ns data and clock
     - -155.35 ps
     - -157.72 ps
     - -168.18 ps
     - -157.89 ps

With the fine spans or without them the searches at the 0.25 ns and the
0.05 ns step gave the same thresholds, so the error at these slews comes
from the step outside the spans. The tabled hold at these slews is still
about 2.4 ps below the 1 ps threshold, as before this change.

Every constraint and width entry of DFFR_X1 was compared between the runs
before and after. The largest change at each corner is in the RESET_B low
width at a 0.01 ns slew, and the 1 ps re-simulation agrees with the new
entry, as the table below gives. Every other entry moved by at most 1.2 ps,
except the RESET_B low width at a 0.2 ns slew at ss_n40C_1v60 (661.46 ps
before, 651.69 ps after), which has no re-simulation yet.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 18 24

   * - Corner
     - Before
     - After
     - 1 ps step
     - Change
   * - tt_025C_1v80
     - 283.27 ps
     - 273.01 ps
     - 273.06 ps
     - -10.25 ps
   * - ss_n40C_1v60
     - 514.23 ps
     - 531.32 ps
     - 531.97 ps
     - +17.09 ps
   * - ff_n40C_1v95
     - 193.91 ps
     - 188.54 ps
     - not run
     - -5.37 ps

``python3 -m ignis.libcompare`` finds the delay and slew tables of DFFR_X1
within 0.13 ps of those of commit 172e023 at every corner, because the delay
sweeps did not change. tests/test_flop_tables.py re-simulates the setup
entries at 0.2 ns data and clock slews at tt_025C_1v80 with a 1 ps step. It
requires a pass 0.5 ps above both tabled values and a failure 1 ps below
them, and passed on the tables before and after. In trial searches at that
point the threshold at a 1 ps step was 0.50 ps (rise) and 57.48 ps (fall).

The probe count is unchanged by this work. Without a miss the three paired
constraint searches would take 76 probes each and the three widths 28 each,
312 in all. At tt_025C_1v80, 16 of the 30 neighbour points a corner (a pair
of searches counted once) missed the 50 ps bracket and widened, most of them
where only one neighbour was known: the first row and the first point of
each later row, and the middle slew of each width. Carrying the change of
the settled clock-to-Q along the clock axis was tried on the tables of
172e023 and cut the misses of single tables from 20 to 14 at tt_025C_1v80
and from 29 to 19 at ss_n40C_1v60, but raised them from 10 to 13 at
ff_n40C_1v95, so it is not applied. Better starting points there are the
next lever.

Leakage and internal energy of DFFR_X1 add 12 DC operating points and 6
transients to each corner. The operating points hold one state each of D,
CLK, RESET_B and Q, with the slave node (and with CLK high the master node)
kept at its level by a conductance to the cell's own rail, so the kept
node's leakage is still drawn from VPWR. One transient at each of the 6
slews moves CLK, D and RESET_B with Q steady. The energy of CLK to Q and QN
is read from the 36 clock-to-Q transients of the delay sweep, which already
run. The runs were ignis.sequential as committed in 3f7acdd, tt_025C_1v80
and then ff_n40C_1v95 on core 2 and ss_n40C_1v60 on core 3, while other work
ran on the other cores. Their costs are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Transients
     - ngspice CPU time
     - Leakage and input energy
     - Share
   * - tt_025C_1v80
     - 598
     - 401.9 s
     - 5.38 s
     - 1.3%
   * - ss_n40C_1v60
     - 646
     - 439.9 s
     - 7.05 s
     - 1.6%
   * - ff_n40C_1v95
     - 538
     - 367.6 s
     - 6.88 s
     - 1.9%

The transient counts include the 12 operating points, 18 more than the
runs of the table above at each corner. The three corners spend 19.3 s of
ngspice CPU time on leakage and input energy.

The operating points run at ngspice's default gmin, as those of the other
cells do. At ss_n40C_1v60 the gmin conductances carry most of the leakage.
signoff's arcs check found 45.6 pW at the configured gmin and 2.1 pW at
1e-15 S for D&!CLK&RESET_B&!Q of DFFR_X1, where 38.0 pW is tabled, and
INV_X1 and FAM_X1 show the same at that corner.

6 Outlook
=========

At the CI figures of section 2, the three adders cost 9.6 core-minutes at 2
corners, about 14 at three corners, within the plan's target of 22.5. Every
side state of every arc is swept over the 6 by 6 grid, because on the hybrid
adders the slowest state changes across the grid (doc/design_review.rst,
HA-1), so a three-input adder always runs 12 vectors.

The drawing of FAM_X1 (93 s) is the longest step before characterisation
can start. The swing bench's mismatch samples are the largest part of the
signoff run.

The sizing sweep of FAM_X1 (doc/sizing.rst) is not part of CI. Its 171 points
took 3931 s at tt_025C_1v80 and 3896 s at ss_n40C_1v60, run side by side.
The sweep of FAH_X1 and FAHN_X1 is not part of CI either. Its 56 points took
1119 s at ss_n40C_1v60 and 929 s at tt_025C_1v80, and its swing screen
1046 s, each run over three ngspice sessions on three cores.

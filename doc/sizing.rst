.. -----------------------------------------------------------------------------
.. sizing.rst    Device widths of the full adders
.. -----------------------------------------------------------------------------

=================
Full adder sizing
=================

1 FAM_X1 design
===============

FAM_X1 is the 28-transistor mirror full adder. Its carry stage (10 devices)
gives CON, its sum stage (14 devices) takes CON with the three inputs and gives
SN, and two inverters turn them into CO and S. Every device is one finger of
L = 0.15 um in a fixed column, so the cell is 17 sites wide at any width, and
the widths trade speed against energy only. Each width lies between 0.42 um
and its diffusion band in tech/template.toml (0.81 um for nfet, 1.415 um for
pfet).

The devices are sized in eight groups. The chosen widths are given in the
table below against the starting sizes.

.. list-table::
   :header-rows: 1
   :widths: 16 34 16 16 18

   * - Group
     - Devices
     - Start W (um)
     - Chosen W (um)
     - Model
   * - carry_n
     - MN1 to MN5
     - 0.65
     - 0.73
     - nfet_01v8
   * - carry_p
     - MP1 to MP5
     - 1.00
     - 1.415
     - pfet_01v8
   * - sum_n
     - MN6 to MN12
     - 0.65
     - 0.42
     - nfet_01v8
   * - sum_p
     - MP6 to MP12
     - 1.00
     - 0.70
     - pfet_01v8
   * - co_n
     - MN13
     - 0.65
     - 0.55
     - nfet_01v8
   * - co_p
     - MP13
     - 1.00
     - 1.00
     - pfet_01v8
   * - s_n
     - MN14
     - 0.65
     - 0.65
     - nfet_01v8
   * - s_p
     - MP14
     - 1.00
     - 1.00
     - pfet_01v8

The chosen widths stand in cdl/FAM_X1.cdl. Every NMOS is
sky130_fd_pr__nfet_01v8 (section 5).

2 FAM_X1 bench
==============

The bench follows the test bench of Impact of Layout Style and Parasitic
Capacitances in Full Adder (section II). Each input is driven from an ideal
50 ps ramp through two INV_X1 in series. CO loads the CI input of a second
FAM_X1 with A high and B low, so that its own carry switches as it would in a
ripple chain, and S loads the A input of a third FAM_X1 with B high and CI low.
Both load adders have the widths under test. The adder under test has its own
supply. The kit's combined models are used, section tt at 1.80 V and 25 C for
tt_025C_1v80 and section ss at 1.60 V and -40 C for ss_n40C_1v60.

The inputs step through 57 vectors, one every 2 ns, that hold every ordered
pair of distinct input states once. The B and CI source edges are 4 ps and
8 ps after those of A, so no two sources bend at the same instant. The
transient runs with a maximum time step of 10 ps. A delay is taken from the
50% crossing of an input pin to the last 50% crossing of an output in the
same vector, for every pin that changes in a transition that changes that
output. The worst carry delay is the largest such delay to CO, and the worst
sum delay the largest to S. Energy is the charge drawn from the supply of the
adder under test over the 56 transitions, times VDD, per transition. Every
output must lie within 10% of its rail at the end of each vector, or the run
fails.

The schematic carries no diffusion geometry, so each source and drain is
given half the strip between two contacted gates (0.165 um by W, perimeter
W + 0.33 um). Without it a wider device would carry no junction load of its
own. The figures are from the schematic with no wiring, so they are not those
of the extracted cell.

3 FAM_X1 sweep
==============

The grid is the union of four blocks, each a full product of the lists shown
in the table below. The carry block moves the carry stage and the CO inverter,
and takes the sum stage below its starting size because it loads CON and the
inputs. The lvt block repeats part of the carry block with
sky130_fd_pr__nfet_01v8_lvt in the carry stage. The S inverter block moves
only MN14 and MP14, which drive no carry node. The lists were centred on a
coarse search from the starting sizes, which is not part of the recorded run.

.. list-table::
   :header-rows: 1
   :widths: 14 18 17 17 17 17

   * - Group
     - Devices
     - Start
     - Carry block
     - lvt block
     - S inverter block
   * - carry_n
     - MN1 to MN5
     - 0.65
     - 0.55, 0.65, 0.73
     - 0.55, 0.65, 0.73
     - 0.65
   * - carry_p
     - MP1 to MP5
     - 1.00
     - 1.20, 1.415
     - 1.20, 1.415
     - 1.00
   * - sum_n
     - MN6 to MN12
     - 0.65
     - 0.42, 0.55
     - 0.55
     - 0.65
   * - sum_p
     - MP6 to MP12
     - 1.00
     - 0.70, 0.85
     - 0.85
     - 1.00
   * - co_n
     - MN13
     - 0.65
     - 0.55, 0.65
     - 0.65
     - 0.65
   * - co_p
     - MP13
     - 1.00
     - 0.85, 1.00, 1.20
     - 0.85, 1.00, 1.20
     - 1.00
   * - s_n
     - MN14
     - 0.65
     - 0.65
     - 0.65
     - 0.55, 0.65, 0.81
   * - s_p
     - MP14
     - 1.00
     - 1.00
     - 1.00
     - 0.85, 1.00, 1.20
   * - Points
     -
     - 1
     - 144
     - 18
     - 8 more

A point is scored by its worse corner, each corner's worst carry delay taken
as a share of that corner's figure at the starting sizes. A point whose worst
sum delay is more than 10% above the start's at either corner is set aside.
Points that score within 1% of the best are counted as equal and the one that
draws the least energy is chosen.

The table below gives the starting sizes and the ten nfet points with the
best score. Widths are in um in the order carry_n / carry_p / sum_n / sum_p /
co_n / co_p, with the S inverter at 0.65 / 1.00 in every row. Delays are in
ps and energy in fJ per transition. The score and the sum share are each
taken at the worse corner.

.. list-table::
   :header-rows: 1
   :widths: 28 8 8 8 8 8 8 8 8

   * - Widths
     - tt carry
     - tt sum
     - tt energy
     - ss carry
     - ss sum
     - ss energy
     - Score
     - Sum share
   * - 0.65 / 1.00 / 0.65 / 1.00 / 0.65 / 1.00 (start)
     - 177.6
     - 262.0
     - 30.13
     - 289.6
     - 414.4
     - 21.44
     - 1.000
     - 1.000
   * - 0.73 / 1.415 / 0.42 / 0.70 / 0.65 / 1.20
     - 143.8
     - 249.1
     - 28.13
     - 228.3
     - 414.1
     - 19.99
     - 0.810
     - 0.999
   * - 0.73 / 1.415 / 0.42 / 0.70 / 0.55 / 1.00 (chosen)
     - 145.0
     - 244.1
     - 27.55
     - 228.6
     - 414.1
     - 19.58
     - 0.816
     - 0.999
   * - 0.65 / 1.20 / 0.42 / 0.70 / 0.65 / 1.00
     - 145.4
     - 250.5
     - 26.28
     - 234.7
     - 408.4
     - 18.66
     - 0.819
     - 0.986
   * - 0.65 / 1.20 / 0.42 / 0.70 / 0.65 / 0.85
     - 146.0
     - 247.8
     - 26.01
     - 230.1
     - 408.4
     - 18.48
     - 0.822
     - 0.986
   * - 0.65 / 1.20 / 0.42 / 0.70 / 0.55 / 0.85
     - 146.7
     - 245.5
     - 25.76
     - 235.1
     - 408.4
     - 18.30
     - 0.826
     - 0.986
   * - 0.73 / 1.415 / 0.42 / 0.70 / 0.65 / 1.00
     - 146.7
     - 246.0
     - 27.79
     - 223.1
     - 414.1
     - 19.75
     - 0.826
     - 0.999
   * - 0.73 / 1.415 / 0.55 / 0.70 / 0.65 / 1.20
     - 147.2
     - 264.0
     - 29.62
     - 234.0
     - 456.8
     - 21.15
     - 0.829
     - 1.102
   * - 0.65 / 1.415 / 0.42 / 0.70 / 0.55 / 1.20
     - 147.3
     - 244.5
     - 27.53
     - 226.5
     - 412.0
     - 19.46
     - 0.829
     - 0.994
   * - 0.73 / 1.20 / 0.42 / 0.70 / 0.65 / 0.85
     - 147.5
     - 250.7
     - 26.41
     - 238.5
     - 410.6
     - 18.84
     - 0.831
     - 0.991
   * - 0.73 / 1.415 / 0.42 / 0.85 / 0.65 / 1.20
     - 147.9
     - 261.7
     - 29.22
     - 234.3
     - 407.1
     - 20.76
     - 0.833
     - 0.999

Of the 153 nfet points, 147 keep their sum delay within the limit, and their
scores run from 0.810 to 1.019. In the S inverter block the worst carry delay
moves by no more than 0.3 ps at either corner, while the worst sum delay runs
from 253.5 to 271.7 ps at tt_025C_1v80 and from 401.1 to 432.1 ps at
ss_n40C_1v60.

4 FAM_X1 chosen sizes
=====================

The best score (0.810) and that of the chosen point (0.816) lie within 1% of
each other, and the chosen point draws 2% less energy at both corners. Its
figures are compared with the starting sizes in the table below. Input states
are written A B CI.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt start
     - tt chosen
     - ss start
     - ss chosen
   * - Worst carry delay (ps)
     - 177.6
     - 145.0
     - 289.6
     - 228.6
   * - Worst carry arc
     - A to CO fall, 101 to 001
     - CI to CO rise, 001 to 110
     - A to CO fall, 101 to 001
     - A to CO fall, 101 to 001
   * - Worst sum delay (ps)
     - 262.0
     - 244.1
     - 414.4
     - 414.1
   * - Energy per transition (fJ)
     - 30.13
     - 27.55
     - 21.44
     - 19.58

The worst carry delay falls by 18% at tt_025C_1v80 and by 21% at
ss_n40C_1v60, the worst sum delay by 7% and 0.1%, and the energy by 9% at
both. The carry stage gains drive, the sum stage shrinks so that it loads CON
and the input drivers less, and the CO inverter takes a smaller NMOS for the
same reason. At 001 to 110 the CI pin falls while A and B rise, and its
crossing comes first, so the delay from CI is the largest of that transition.

Three chosen widths lie at the end of their lists where the band allows
more: carry_n (0.73 um against a band of 0.81 um), sum_p (0.70 um against a
least width of 0.42 um) and co_n (0.55 um, likewise). carry_p is at its band
and sum_n at the least width. A second sweep should extend those three lists.
The S inverter at 0.55 / 1.20 cut the worst sum delay by 3% at both corners
for 0.4% more energy at the starting sizes, but was not run with the chosen
widths, so it is not taken.

5 FAM_X1 low-threshold carry NMOS
=================================

With sky130_fd_pr__nfet_01v8_lvt in the carry stage, the worst carry delay at
equal widths falls by 2.1% to 14.7% at tt_025C_1v80 and by 2.1% to 13.1% at
ss_n40C_1v60 over the 18 points of the lvt block, and the energy by 2% to 4%.
The four lvt points with the best score are compared with the nfet points of
the same widths in the table below (widths in the order of section 3, delays
in ps).

.. list-table::
   :header-rows: 1
   :widths: 10 40 12 12 12

   * - Carry NMOS
     - Widths
     - tt carry
     - ss carry
     - Score
   * - lvt
     - 0.65 / 1.415 / 0.55 / 0.85 / 0.65 / 1.20
     - 143.2
     - 227.8
     - 0.806
   * - nfet
     - 0.65 / 1.415 / 0.55 / 0.85 / 0.65 / 1.20
     - 159.3
     - 232.8
     - 0.897
   * - lvt
     - 0.73 / 1.415 / 0.55 / 0.85 / 0.65 / 0.85
     - 143.5
     - 225.6
     - 0.808
   * - nfet
     - 0.73 / 1.415 / 0.55 / 0.85 / 0.65 / 0.85
     - 161.3
     - 239.3
     - 0.908
   * - lvt
     - 0.65 / 1.415 / 0.55 / 0.85 / 0.65 / 1.00
     - 143.6
     - 222.6
     - 0.809
   * - nfet
     - 0.65 / 1.415 / 0.55 / 0.85 / 0.65 / 1.00
     - 163.7
     - 239.2
     - 0.922
   * - lvt
     - 0.73 / 1.415 / 0.55 / 0.85 / 0.65 / 1.00
     - 143.9
     - 229.6
     - 0.810
   * - nfet
     - 0.73 / 1.415 / 0.55 / 0.85 / 0.65 / 1.00
     - 156.9
     - 234.8
     - 0.883

The lvt carry stage speeds the rising carry, in which CON falls through the
NMOS stack, and that is where the large gains lie. The falling carry, in which
CON rises through the PMOS stack, gains only 2% to 3%. Every lvt point in the
table is limited by the falling carry at ss_n40C_1v60, and the first and last
at both corners. The nfet sizing already balances the two edges
by unloading CON, so the best lvt point scores 0.806 against 0.810 for the
best nfet point and 0.816 for the chosen one. That is 1.2% faster than the
chosen point at tt_025C_1v80 and 0.3% at ss_n40C_1v60. The lvt block held the
sum stage at 0.55 / 0.85, so lvt with the smaller sum stage of the chosen
point was not run.

The carry stage is a diffusion chain of its own, one site from the sum stage,
so an lvtn layer over its five NMOS would keep the kit's spacing from every
other gate. For a gain of about 1% lvt is not used.

6 FAM_X1 runs
=============

The figures of sections 3 to 5 come from the run below, made on the schematic
of cdl/FAM_X1.cdl with ngspice 45. Each sweep is one ngspice session of one
thread, which loads the models once for each carry NMOS and steps through the
points with ``alterparam`` and ``reset``. Its folder, build/sizing/CORNER/,
holds the decks, the log and results.tsv with one row per point.

.. code-block:: sh

   python3 -m ignis.sizing fam --corner tt_025C_1v80
   python3 -m ignis.sizing fam --corner ss_n40C_1v60
   python3 -m ignis.sizing fam --pick

The two corners ran side by side, 171 points each, in 3931 s at tt_025C_1v80
and 3896 s at ss_n40C_1v60, about 23 s a point while other ngspice work shared
the machine. The pick reads both results files and takes under a second. The
sweep is not part of CI. The reading of the log and the pick are covered by
tests/test_sizing.py.

The worst carry delay of the chosen widths at tt_025C_1v80, 145.0 ps from CI
to a rising CO in transition 25 of the sequence, was simulated again as that
one transition alone at a 1 ps maximum step (``sizing.cross_check``, run by
tests/test_sizing.py). It gave 147.0 ps, 1.4% apart, where the test allows 5%.

The FAM_X1 study stands as recorded above and was not run again when the tool
took the hybrid pair. At commit 669dd02 the same cross-check gave the same
145.0 ps and 147.0 ps.

7 FAH_X1 and FAHN_X1 design
===========================

FAH_X1 and FAHN_X1 alternate along a ripple chain, so they are sized
together. Each has a mirror carry stage with no output inverter (10 devices),
a first XNOR of A and B with NMOS pass gates and its restoring inverter, and a
second XNOR with CI and its restoring inverter. FAHN_X1 adds an inverter that
makes true CI from CI_N for its sum. Every device is one finger of
L = 0.15 um in a fixed column, so FAH_X1 stays 15 sites wide and FAHN_X1 16
sites at any width within the bands of section 1.

FAHN_X1's carry output drives FAH_X1's CI, which reaches FAH_X1's carry stage
and the diffusion of its second pass gates. FAH_X1's carry output drives
FAHN_X1's CI_N, which reaches FAHN_X1's carry stage and its CI inverter. The
carry stages and second XNOR stages are therefore sized per cell, and the
first XNOR, first restoring inverter and CI inverter are shared groups. The
groups are given in the table below with the starting and chosen widths.
Every other device keeps its starting width.

.. list-table::
   :header-rows: 1
   :widths: 20 34 14 14 18

   * - Group
     - Devices
     - Start W (um)
     - Chosen W (um)
     - Model
   * - fah_carry_n
     - FAH_X1 MN1 to MN5
     - 0.73
     - 0.73
     - nfet_01v8
   * - fah_carry_p
     - FAH_X1 MP1 to MP5
     - 1.415
     - 1.415
     - pfet_01v8
   * - fahn_carry_n
     - FAHN_X1 MN1 to MN5
     - 0.73
     - 0.73
     - nfet_01v8
   * - fahn_carry_p
     - FAHN_X1 MP1 to MP5
     - 1.415
     - 1.415
     - pfet_01v8
   * - xnor1_p
     - MP6, MP7
     - 0.42
     - 0.42
     - pfet_01v8
   * - xnor1_n
     - MN6, MN7
     - 0.81
     - 0.81
     - nfet_01v8
   * - restore1_n
     - MN8
     - 0.81
     - 0.81
     - nfet_01v8
   * - restore1_p
     - MP8
     - 0.42
     - 0.42
     - pfet_01v8
   * - fah_xnor2_p
     - FAH_X1 MP9, MP10
     - 0.42
     - 0.42
     - pfet_01v8
   * - fah_xnor2_n
     - FAH_X1 MN9, MN10
     - 0.81
     - 0.65
     - nfet_01v8
   * - fahn_xnor2_p
     - FAHN_X1 MP9, MP10
     - 0.42
     - 0.42
     - pfet_01v8
   * - fahn_xnor2_n
     - FAHN_X1 MN9, MN10
     - 0.81
     - 0.81
     - nfet_01v8
   * - fah_restore2_n
     - FAH_X1 MN11
     - 0.81
     - 0.81
     - nfet_01v8
   * - fah_restore2_p
     - FAH_X1 MP11
     - 0.42
     - 0.42
     - pfet_01v8
   * - fahn_restore2_n
     - FAHN_X1 MN11
     - 0.81
     - 0.81
     - nfet_01v8
   * - fahn_restore2_p
     - FAHN_X1 MP11
     - 0.42
     - 0.42
     - pfet_01v8
   * - cin_n
     - FAHN_X1 MN12
     - 0.42
     - 0.42
     - nfet_01v8
   * - cin_p
     - FAHN_X1 MP12
     - 0.64
     - 0.64
     - pfet_01v8

The chosen widths stand in cdl/FAH_X1.cdl and cdl/FAHN_X1.cdl. Every NMOS is
sky130_fd_pr__nfet_01v8. The placements in ignis/cells carry no widths.

8 FAH_X1 and FAHN_X1 bench and swing screen
===========================================

The pair runs on the bench of section 2 with these differences. Both adders
stand in one deck and share the three sources, each behind two INV_X1 of its
own, and FAHN_X1 takes the same waveforms on A_N, B_N and CI_N. FAH_X1's CON
loads the CI_N input of a FAHN_X1 with A_N high and B_N low, and FAHN_X1's CO
loads the CI input of a FAH_X1 with A high and B low, as in a chain. Each S
loads the A input of a like adder. A vector lasts 4 ns, because the sum takes
up to 2.3 ns at ss_n40C_1v60 in the grid. The second INV_X1 of each input
draws from the supply of the adder it drives, so the energy includes the
charge of that adder's input pins. The worst carry and sum delays are the
greater of the two adders, and the energy is their mean, that of an average
bit of a chain.

A point at which an output of either adder is more than 10% of VDD off its
rail at the end of a vector is recorded as unsettled and is never chosen.

Every point is also run on a swing screen at ss and sf, 1.60 V, at -40 C and
100 C. In this kit sf is the fast-NMOS, slow-PMOS skew, so the screen leaves
out fs (slow NMOS, fast PMOS), the skew whose stronger PMOS raises the
restoring inverters' trip points towards the degraded XNOR level. Each of the
8 input states is held for 20 ns in Gray order, as in the swing bench, and
every output is read at the end of its state. The margin is
the level of an output that should be high, or VDD less the level of one that
should be low, as a share of VDD, and the least over states, outputs and both
adders must be at least 90% at every condition. The screen also records the
least high level of each XNOR node 20 ns after it rose and the DC trip point
of each restoring inverter.

9 FAH_X1 and FAHN_X1 sweep
==========================

The grid holds 56 points in four parts, shown in the table below. The start
is run with nfet_01v8 and with nfet_01v8_lvt in both carry stages, the only
devices that the cells' lvt lists allow. The one-at-a-time part moves a single
group from the start. The carry block is a full product of the groups that
moved the worst carry delay most at tt_025C_1v80 in an earlier one-at-a-time
run, in which the two carry stages were still one group. The restore block
moves the second restoring inverters, which set the sum, on the carry block's
best point at ss_n40C_1v60 in a first run of the other 48 points. Neither
earlier run is part of the recorded one.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Group
     - One at a time
     - Carry block
     - Restore block
   * - fah_carry_n
     - 0.42, 0.55, 0.65
     - 0.55, 0.65, 0.73
     - 0.55
   * - fah_carry_p
     - 1.00, 1.20
     - 1.415
     - 1.415
   * - fahn_carry_n
     - 0.42, 0.55, 0.65
     - 0.42, 0.55
     - 0.42
   * - fahn_carry_p
     - 1.20
     - 1.415
     - 1.415
   * - xnor1_p
     - 0.55, 0.70
     - 0.42
     - 0.42
   * - xnor1_n
     - 0.65
     - 0.81
     - 0.81
   * - restore1_n
     - 0.65
     - 0.81
     - 0.81
   * - restore1_p
     - 0.55
     - 0.42
     - 0.42
   * - fah_xnor2_p
     - 0.55
     - 0.42
     - 0.42
   * - fah_xnor2_n
     - 0.55, 0.65, 0.73
     - 0.65, 0.81
     - 0.65
   * - fahn_xnor2_p
     - 0.55
     - 0.42
     - 0.42
   * - fahn_xnor2_n
     - 0.55, 0.65, 0.73
     - 0.81
     - 0.81
   * - fah_restore2_n
     - 0.55, 0.65
     - 0.81
     - 0.65, 0.81
   * - fah_restore2_p
     - 0.55, 0.70, 1.00
     - 0.42
     - 0.42, 0.55
   * - fahn_restore2_n
     - 0.55, 0.65
     - 0.81
     - 0.81
   * - fahn_restore2_p
     - 0.55, 0.70, 1.00, 1.415
     - 0.42
     - 0.70, 1.00
   * - cin_n
     - 0.55
     - 0.42
     - 0.42
   * - cin_p
     - 0.42, 0.85
     - 0.64
     - 0.64
   * - Points
     - 36, and the start with nfet and lvt
     - 12, 10 of them new
     - 8

The pick is that of section 3 with the sum in place of the energy as the
second key, and it passes over a point whose layout fails (section 10). A point scores its worse corner, each corner's worst carry delay
taken as a share of that corner's figure at the start. Among the points
within the swing limit, with a worst sum delay no more than 10% above the
start's at either corner and never unsettled, those that score within 1% of
the best are counted as equal. Of these the ones whose worst sum delay,
scored the same way, lies within 1% of the least are kept, and the one that
draws the least energy is chosen.

The table below gives the start and the points with the best carry score.
Widths are in um in the order fah_carry_n / fahn_carry_n / fah_xnor2_n, every
other group at its start. Delays are in ps and energy in fJ per transition.

.. list-table::
   :header-rows: 1
   :widths: 28 8 8 8 8 8 8 8 8

   * - Widths
     - tt carry
     - tt sum
     - tt energy
     - ss carry
     - ss sum
     - ss energy
     - Score
     - Sum share
   * - 0.73 / 0.73 / 0.81 (start)
     - 123.3
     - 322.9
     - 52.18
     - 202.7
     - 1835.6
     - 37.83
     - 1.000
     - 1.000
   * - 0.55 / 0.55 / 0.65 (not drawn)
     - 108.0
     - 318.9
     - 49.28
     - 176.4
     - 1813.4
     - 35.55
     - 0.876
     - 0.988
   * - 0.65 / 0.55 / 0.65 (not drawn)
     - 109.0
     - 318.9
     - 49.93
     - 177.8
     - 1813.4
     - 36.04
     - 0.884
     - 0.988
   * - 0.73 / 0.55 / 0.65 (not drawn)
     - 109.7
     - 318.9
     - 50.45
     - 178.9
     - 1813.4
     - 36.43
     - 0.890
     - 0.988
   * - 0.55 / 0.55 / 0.81 (not drawn)
     - 112.6
     - 318.9
     - 49.86
     - 184.4
     - 1813.4
     - 36.06
     - 0.913
     - 0.988
   * - 0.65 / 0.55 / 0.81 (not drawn)
     - 113.6
     - 318.9
     - 50.51
     - 185.8
     - 1813.4
     - 36.55
     - 0.921
     - 0.988
   * - 0.73 / 0.55 / 0.81 (not drawn)
     - 114.3
     - 320.0
     - 51.02
     - 186.9
     - 1813.4
     - 36.95
     - 0.927
     - 0.991
   * - 0.73 / 0.73 / 0.65 (chosen)
     - 118.7
     - 322.9
     - 51.60
     - 194.7
     - 1835.7
     - 37.31
     - 0.963
     - 1.000
   * - 0.55 / 0.42 / 0.65 (not drawn)
     - 121.9
     - 316.0
     - 48.44
     - 167.4
     - 1795.9
     - 34.90
     - 0.989
     - 0.978

The worst carry arc of the start and of the chosen point is A_N to a rising
CO of FAHN_X1 at both corners, where CO rises through the PMOS stack into
FAH_X1's CI. A narrower carry NMOS puts less drain junction on the carry node
and less gate load on the inputs, and FAH_X1's narrower second pass gates
put less diffusion on its CI. At 0.42 um FAHN_X1's falling CO becomes the
slower edge at tt_025C_1v80 (126.5 ps alone, 121.9 ps in the carry block),
so that width wins only at ss_n40C_1v60 (167.4 ps, the least of the grid).
FAHN_X1's carry PMOS at 1.20 um slowed its rising CO to 139.6 ps and
230.5 ps, and FAH_X1's at 1.00 um made its own rising CON the worst arc.
FAH_X1's carry PMOS at 1.20 um cut the worst carry by 2% at both corners
(120.9 ps and 198.9 ps), because its MP3 loads CI less, but it was not
taken into the carry block, so a further sweep should combine it with the
chosen widths.

Narrowing a second pass gate or a second restoring NMOS to 0.55 um left S
unsettled at ss_n40C_1v60 in 4 ns, as did FAH_X1's restoring NMOS at 0.65 um
together with its pass gates at 0.65 um. Widening FAHN_X1's second restoring
PMOS to 0.70 um or 1.00 um cut FAHN_X1's worst sum at ss_n40C_1v60 from
1795.9 ps to 1590.7 ps or 1500.4 ps in the restore block, but its worst sum
at tt_025C_1v80, now a falling S, went from 316.0 ps to 326.4 ps or
341.5 ps, so the sum share at the worse corner rose. With FAH_X1's second
restoring PMOS at 0.55 um as well, the worst sum at ss_n40C_1v60 fell to
1578.9 ps, but the carry rose 1.1% above the best point of that block. The
restore block was run on the carry block's best point at ss_n40C_1v60 alone,
not on the chosen one, and a point that trades the tt_025C_1v80 sum for the
ss_n40C_1v60 sum is never picked while both corners are scored alike.

10 FAH_X1 and FAHN_X1 chosen sizes
==================================

The best carry score (0.876) has FAH_X1's carry NMOS at 0.55 um, and every
point within 6% of it narrows FAHN_X1's carry NMOS below its starting
0.73 um. At 0.55 or 0.65 um the cell generator stops on FAH_X1 with a notch
in A on metal1 over the carry stage that it cannot fill, and at 0.42 um with
CI and S crowding on metal1. FAHN_X1 draws at 0.42, 0.55 and 0.65 um, but its
CI_N pin is then left with no escape for the block router, which
``ignis.checks`` refuses. The study therefore marks those widths undrawn in
both cells, and the pick takes the best point with both carry NMOS at
0.73 um, which narrows only FAH_X1's second pass gates to 0.65 um. It scores
0.963 against the best 0.876. Its figures are compared with the start in the
table below, for the pair and for each adder. Delays are in ps and energy in
fJ per transition.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt start
     - tt chosen
     - ss start
     - ss chosen
   * - Worst carry delay
     - 123.3
     - 118.7
     - 202.7
     - 194.7
   * - Worst carry arc
     - FAHN_X1 A_N to CO rise
     - FAHN_X1 A_N to CO rise
     - FAHN_X1 A_N to CO rise
     - FAHN_X1 A_N to CO rise
   * - Worst sum delay
     - 322.9
     - 322.9
     - 1835.6
     - 1835.7
   * - Worst sum arc
     - FAHN_X1 A_N to S rise
     - FAHN_X1 A_N to S rise
     - FAHN_X1 A_N to S rise
     - FAHN_X1 A_N to S rise
   * - Energy per transition
     - 52.18
     - 51.60
     - 37.83
     - 37.31
   * - FAH_X1 worst carry delay
     - 100.5
     - 100.7
     - 166.0
     - 166.9
   * - FAHN_X1 worst carry delay
     - 123.3
     - 118.7
     - 202.7
     - 194.7
   * - FAH_X1 worst sum delay
     - 320.0
     - 318.2
     - 1790.8
     - 1698.7
   * - FAHN_X1 worst sum delay
     - 322.9
     - 322.9
     - 1835.6
     - 1835.7
   * - FAH_X1 energy
     - 51.25
     - 50.48
     - 36.60
     - 35.85
   * - FAHN_X1 energy
     - 53.10
     - 52.72
     - 39.06
     - 38.76

The worst carry delay falls by 3.7% at tt_025C_1v80 and 3.9% at
ss_n40C_1v60, the worst sum delay stays as it was, and the energy falls by
1.1% and 1.4%. The sum at ss_n40C_1v60 stays about 5.7 times that at
tt_025C_1v80, because it waits for the second XNOR node, which rises slowly
towards VDD less a threshold, to trip the restoring inverter. The pass gates
and restoring NMOS of that stage start at the band limit, and narrowing
either to 0.55 um left S unsettled (Design review, section 5, HA-1).

Every point of the grid keeps its outputs within 0.5% of their rails at
every condition of the swing screen (least margin 99.53%, with FAHN_X1's
second restoring PMOS at 1.415 um), so the swing limit sets aside no point.
At the chosen point the lowest high level of FAH_X1's second XNOR at
ss_n40C_1v60 falls from 0.927 V to 0.919 V with its narrower pass gates, and
every restoring inverter still trips at 0.699 V there (0.606 V at
sf_n40C_1v60), since their widths are unchanged.

The Liberty arcs of the rebuilt cells are compared with those of the cells at
the starting widths in the table below, at an input slew of 27 ps and a load
of 1.5 fF, in ps. The sum of both cells at ss_n40C_1v60 is set by the falling
S. FAH_X1's A to S fall gains 5% from its narrower second pass gates, while
its CI to S fall slows from 539 ps to 849 ps, and FAHN_X1 keeps its starting
widths and arcs.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Arc
     - tt start
     - tt chosen
     - ss start
     - ss chosen
   * - FAH_X1 A to CON rise
     - 90
     - 90
     - 147
     - 147
   * - FAH_X1 A to CON fall
     - 60
     - 60
     - 72
     - 72
   * - FAH_X1 A to S rise
     - 343
     - 341
     - 634
     - 631
   * - FAH_X1 A to S fall
     - 383
     - 364
     - 2431
     - 2304
   * - FAH_X1 CI to S fall
     - 56
     - 68
     - 539
     - 849
   * - FAHN_X1 A_N to CO rise
     - 99
     - 99
     - 161
     - 161
   * - FAHN_X1 A_N to CO fall
     - 63
     - 63
     - 76
     - 76
   * - FAHN_X1 A_N to S rise
     - 344
     - 344
     - 638
     - 638
   * - FAHN_X1 A_N to S fall
     - 388
     - 388
     - 2456
     - 2456

Sizing alone therefore leaves the hybrid sum at ss_n40C_1v60 about twice the
1265 ps that the design review gives for the worst sum of
sky130_fd_sc_hd__fa_1 at the same point (Design review, section 5, HA-1).
The start's figures are read from the Liberty of commit 5b2e13f, and the
chosen ones of FAH_X1 from the Liberty that ``make update -j3`` rebuilt from
the schematics of commit 669dd02 on cores 5 to 7 of the same machine.

With nfet_01v8_lvt in both carry stages at the start, the worst carry delay
falls by 3.0% at tt_025C_1v80 (119.6 ps) and 3.1% at ss_n40C_1v60
(196.4 ps), a little less than the chosen widths give with nfet_01v8. The lvt
variant was not run at the chosen widths, and the pick takes nfet_01v8 only.

11 FAH_X1 and FAHN_X1 runs
==========================

The figures of sections 9 and 10 come from the runs below, made on the
schematics with ngspice 45 on an 8-core machine, each run split over three
ngspice sessions of one thread on cores 5 to 7. The two corners ran at
commit d6b35b4 and the swing screen at commit 0ae711e, on the same grid. The
results are committed in doc/sizing, one file for each corner and one for
the swing screen, each headed by the command, commit and time of its run.

.. code-block:: sh

   taskset -c 5-7 python3 -m ignis.sizing hybrid --corner ss_n40C_1v60 --jobs 3
   taskset -c 5-7 python3 -m ignis.sizing hybrid --corner tt_025C_1v80 --jobs 3
   taskset -c 5-7 python3 -m ignis.sizing hybrid --swing --jobs 3
   python3 -m ignis.sizing hybrid --pick

The 56 points took 1119 s at ss_n40C_1v60 and 929 s at tt_025C_1v80, and the
swing screen 1046 s over its four conditions, while other work shared the
machine. The sweep is not part of CI. tests/test_sizing.py reads the
committed results, holds the schematics' widths to the pick, and simulates
the recorded worst carry delay of the chosen widths at tt_025C_1v80 again as
that one transition alone at a 1 ps maximum step, which must agree within
5%. The recorded 118.7 ps from A_N to a rising CO of FAHN_X1 in transition 12
gave 121.5 ps alone, 2.3% apart.

12 BUF_X4 first stage
=====================

BUF_X4 is an inverter (MN1, MP1) that drives an output stage of four INV_X1
fingers (MN2 to MN5 at 0.65 um, MP2 to MP5 at 1.00 um), as INV_X4 is drawn.
Each first-stage device is one finger, so the cell is 6 sites wide at any
width in the diffusion bands, and the first stage trades its own input load
against the speed at which it drives the output stage.

The first stage was swept over MN1 of 0.42, 0.55, 0.65 and 0.81 um (0.81 um
is the top of the n-diffusion band) and MP1 of 0.70, 1.00, 1.20 and 1.415 um,
16 points, on the schematics with the kit's models. Each point is driven from
an ideal ramp of 0.05 ns through one INV_X1, X is loaded by the A inputs of
four INV_X4, and the delay is taken at 50% from the INV_X1 input to X, so a
wide first stage pays for the load it puts on its driver. All 16 points are
simulated in one transient of 3.2 ns per corner, one ngspice thread, Gear
integration with a 2 ps maximum step. The bench has no random element.

A point is judged by its worse edge. At each corner that delay is divided by
the least worse-edge delay of any point, and the score of the point is the
greater of its two ratios, so a width that helps one corner is not taken at
the cost of the other. The point of least score is chosen, and a tie within
0.1% goes to the smaller first stage. The sweep gave the delays below (ps).

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 14 14 14 14 14

   * - Point
     - MN1 W (um)
     - MP1 W (um)
     - Rise tt_025C_1v80
     - Fall tt_025C_1v80
     - Rise ss_n40C_1v60
     - Fall ss_n40C_1v60
     - Score
   * - 0
     - 0.42
     - 0.70
     - 166.7
     - 167.0
     - 238.7
     - 253.8
     - 1.261
   * - 1
     - 0.42
     - 1.00
     - 171.9
     - 142.3
     - 246.3
     - 201.6
     - 1.224
   * - 2
     - 0.42
     - 1.20
     - 175.1
     - 131.6
     - 251.1
     - 183.2
     - 1.248
   * - 3
     - 0.42
     - 1.415
     - 178.5
     - 123.7
     - 256.2
     - 169.8
     - 1.273
   * - 4
     - 0.55
     - 0.70
     - 152.9
     - 169.7
     - 212.4
     - 257.7
     - 1.281
   * - 5
     - 0.55
     - 1.00
     - 157.7
     - 144.6
     - 219.3
     - 204.7
     - 1.101
   * - 6
     - 0.55
     - 1.20
     - 160.7
     - 133.6
     - 223.7
     - 185.9
     - 1.122
   * - 7
     - 0.55
     - 1.415
     - 163.8
     - 125.6
     - 228.3
     - 172.3
     - 1.144
   * - 8
     - 0.65
     - 0.70
     - 144.2
     - 171.6
     - 201.1
     - 260.6
     - 1.295
   * - 9
     - 0.65
     - 1.00
     - 148.7
     - 146.2
     - 207.7
     - 206.9
     - 1.038
   * - 10
     - 0.65
     - 1.20
     - 151.5
     - 135.0
     - 211.9
     - 188.0
     - 1.058
   * - 11
     - 0.65
     - 1.415
     - 154.5
     - 126.9
     - 216.2
     - 174.2
     - 1.079
   * - 12
     - 0.81
     - 0.70
     - 136.3
     - 174.5
     - 191.1
     - 264.9
     - 1.317
   * - 13
     - 0.81
     - 1.00
     - 140.6
     - 148.6
     - 197.3
     - 210.4
     - 1.046
   * - 14 (chosen)
     - 0.81
     - 1.20
     - 143.2
     - 137.2
     - 201.2
     - 191.1
     - 1.000
   * - 15
     - 0.81
     - 1.415
     - 146.0
     - 129.0
     - 205.4
     - 177.1
     - 1.021

Point 14 (MN1 0.81 um, MP1 1.20 um) has the least worse-edge delay at both
corners, 143.2 ps at tt_025C_1v80 and 201.2 ps at ss_n40C_1v60, against
148.7 ps and 207.7 ps at INV_X1's sizes (point 9). Rise and fall are within
6.0 ps of each other at tt_025C_1v80 and 10.1 ps at ss_n40C_1v60. MN1 stands at
the top of its band, so a wider NMOS would need a second finger and a seventh
site. Across the band's last step of MN1 alone (0.65 um to 0.81 um, point 10
to point 14) the worse edge fell by 5.5% at tt_025C_1v80 and 5.0% at
ss_n40C_1v60. A second MN1 finger was not tried.

13 BUF_X4 run
=============

The sweep ran at commit b6fd434 on the 8-core machine, held to cores 4 and 5,
while other work shared the machine. Both corners took 97 s together. The
result is committed in doc/sizing/BUF_X4.tsv, headed by the commit of the
run, and the datasheet of BUF_X4 gives it again.

.. code-block:: sh

   taskset -c 4,5 python3 -m ignis.buffer_sizing run

The sweep is not part of CI. tests/test_buffer_sizing.py holds the pick, the
reading of the run's output and of the results file, and the schematic of
BUF_X4 to the chosen widths. It also simulates the chosen point again on its
own at tt_025C_1v80 with a 0.5 ps bound on the step, which must agree within
5%. At commit 4f1a65e's schematics that run gave 143.15 ps rising and
137.21 ps falling, against the recorded 143.2 ps and 137.2 ps.

14 DFFR_X1 circuit
==================

DFFR_X1 is a static master-slave flip-flop of 28 devices that captures D on
the rising edge of CLK. Two inverters give CLKN and CLKP from the one CLK pin.
The master is a transmission gate (MN3, MP3) that is open while CLK is low,
into node M, a NAND of M and RESET_B that gives MB, and a feedback inverter
and transmission gate (MN6, MP6, MN7, MP7) that close the loop while CLK is
high. The slave is a transmission gate (MN8, MP8) from MB into node S, open
while CLK is high, an inverter from S to SB, and a NAND of SB and RESET_B
whose output SF returns to S through a transmission gate (MN12, MP12) that is
closed while CLK is low. Q is the inverse of S and QN the inverse of SB, each
through an output inverter of its own, so no output load sits on a storage
node. A low RESET_B drives MB and SF high, which clears both latches at either
clock level. Every device is sky130_fd_pr__nfet_01v8 or
sky130_fd_pr__pfet_01v8 with L = 0.15 um.

The function of the schematic was checked in ngspice at both corners by
``python3 -m ignis.flop_sizing function``, which captures a 1 and a 0, then
asserts RESET_B for 0.8 ns while CLK is high and for 1 ns while CLK is low,
and reads Q and QN at ten points against their rails within 10% of VDD. Both
corners pass with the chosen widths.

15 DFFR_X1 sizing
=================

Four groups of devices set the clock-to-Q and setup times, and each was swept
over the (nfet, pfet) widths in um given in the table below. The other
devices only hold a state, and stay at the least width of 0.42 um.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Group
     - Devices
     - Widths (nfet/pfet, um)
   * - clock
     - MN1, MN2 / MP1, MP2
     - 0.42/0.65, 0.65/1.00
   * - input
     - MN3 / MP3
     - 0.42/0.42, 0.55/0.65, 0.81/1.00
   * - driver
     - MN4, MN5, MN8 / MP4, MP5, MP8
     - 0.55/0.65, 0.65/0.84, 0.81/1.00
   * - output
     - MN9, MN13, MN14 / MP9, MP13, MP14
     - 0.65/1.00, 0.81/1.415

The driver group is the master NAND with the slave's input gate, which
together carry MB into S, and the output group holds the slave inverter with
the two output inverters, because SB drives QN. The 36 points of the full
product were simulated on the schematics with the kit's models. CLK, D and
RESET_B are ideal ramps of 0.05 ns (20% to 80%), and Q and QN are each loaded
by the A inputs of four INV_X1. Two copies of the point run side by side, one
capturing a 1 at a first rising edge and one a 0 at a second, with a 10 ps
bound on the step and Gear integration.

Clock-to-Q is taken at 50% from CLK to Q, and clock-to-QN likewise, each the
worse of its two edges, with D set up 0.4 ns ahead. Setup is the least time
from D's 50% point to CLK's at which both outputs reach their new rails and
cross 50% no later than 1.1 times their settled delay. It is found by
bisection, in the same ngspice session, over -0.1 ns to 0.4 ns in 9 steps
(about 1 ps), with both captures bisected at once. The short end must fail
and the long end pass, or the run fails. The figure of a point is the worse
of clock-to-Q and clock-to-QN plus the worse setup, and at each corner it is
divided by the least figure of any point. The score is the greater of the two
ratios, the point of least score is chosen, and a tie within 0.5% goes to
the point of least total width.

The table below gives the eight points of best score and the starting sizes.
Widths are in the order clock / input / driver / output, delays in ps.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 8 7 8 8 7 8

   * - Point
     - Widths (um)
     - tt CLK to Q
     - tt CLK to QN
     - tt setup
     - ss CLK to Q
     - ss CLK to QN
     - ss setup
     - Score
   * - 34 (chosen)
     - 0.65/1.00 / 0.81/1.00 / 0.81/1.00 / 0.65/1.00
     - 174.4
     - 206.2
     - 13.3
     - 247.0
     - 309.6
     - 19.1
     - 1.000
   * - 28
     - 0.65/1.00 / 0.55/0.65 / 0.81/1.00 / 0.65/1.00
     - 170.4
     - 203.8
     - 18.2
     - 242.8
     - 307.4
     - 27.9
     - 1.020
   * - 35
     - 0.65/1.00 / 0.81/1.00 / 0.81/1.00 / 0.81/1.42
     - 178.0
     - 207.7
     - 13.3
     - 268.6
     - 320.1
     - 17.2
     - 1.026
   * - 29
     - 0.65/1.00 / 0.55/0.65 / 0.81/1.00 / 0.81/1.42
     - 175.1
     - 205.0
     - 18.2
     - 265.4
     - 317.0
     - 25.0
     - 1.040
   * - 16
     - 0.42/0.65 / 0.81/1.00 / 0.81/1.00 / 0.65/1.00
     - 192.8
     - 216.1
     - 11.3
     - 287.4
     - 325.8
     - 17.2
     - 1.044
   * - 22
     - 0.65/1.00 / 0.42/0.42 / 0.81/1.00 / 0.65/1.00
     - 168.1
     - 202.7
     - 22.1
     - 241.6
     - 306.0
     - 38.7
     - 1.049
   * - 10
     - 0.42/0.65 / 0.55/0.65 / 0.81/1.00 / 0.65/1.00
     - 186.8
     - 213.3
     - 16.2
     - 277.1
     - 322.8
     - 25.0
     - 1.058
   * - 32
     - 0.65/1.00 / 0.81/1.00 / 0.65/0.84 / 0.65/1.00
     - 183.1
     - 215.7
     - 12.3
     - 269.1
     - 332.6
     - 16.2
     - 1.061
   * - 6 (start)
     - 0.42/0.65 / 0.55/0.65 / 0.55/0.65 / 0.65/1.00
     - 205.7
     - 241.5
     - 13.3
     - 332.5
     - 394.4
     - 17.2
     - 1.252

Point 34 has the least figure at both corners, 219.5 ps at tt_025C_1v80 and
328.7 ps at ss_n40C_1v60, 14% and 20% below the starting sizes (point 6). QN
is the slower output at every point, by 23 ps to 65 ps, because it follows S
through two inverters. Setup is small beside clock-to-Q (13.3 ps and 19.1 ps),
and a wider input gate shortens it most: at the chosen clock, driver and
output widths the input gate at 0.42/0.42 um gave 38.7 ps at ss_n40C_1v60.
The larger output group loses at both corners, since S then carries the
bigger load. The input, driver and clock groups stand at the top of their
lists. The driver's nfet is at its band, and a wider pfet or clock inverter
was not tried, so a second sweep should extend those lists.

16 DFFR_X1 run
==============

The sweep ran at commit 9960533 on the 8-core machine, held to cores 4 and 5,
two ngspice sessions at a time, one a point and corner, while other work
shared the machine. It took 8 minutes 42 seconds. It ran again at commit
f5b42cb on cores 0 and 1, in 10 minutes 10 seconds, and gave the same figure
at every point. doc/sizing/DFFR_X1.tsv holds that second run, headed by its
commit, and the chosen widths stand in cdl/DFFR_X1.cdl.

.. code-block:: sh

   taskset -c 0,1 python3 -m ignis.flop_sizing run

The sweep is not part of CI. tests/test_flop_sizing.py holds the pick in both
orders, the reading of a session's output and of the results file, a bracket
that misses, and the schematic to the chosen widths. It also simulates the
chosen point again on its own at tt_025C_1v80 with a 2.5 ps bound on the
step, which must agree within 5%, and runs the function check at both
corners.

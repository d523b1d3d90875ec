# ignis-carry

ignis-carry is a standard-cell library for SKY130 (sky130A, 1.8 V devices) whose central cells are fast full adders: a 28-transistor mirror adder (FAM_X1) and a pair of hybrid pass-gate adders (FAH_X1 and FAHN_X1) that alternate along a ripple chain with no inverter on the carry path. Inverters, a buffer, tie, tap and fill cells, and two static flip-flops complete the library, and an 8-bit registered accumulator macro (ACC8) is tiled from it. Its figure of merit is speed after extraction, with area and energy reported beside the kit's own cells.

Every cell is drawn by a Python generator that writes Magic layout from the cell's CDL schematic and placement. The layout is checked by `signoff`, characterised by the project's own ngspice runs on the extracted netlist, and written out as LEF, Liberty (tt_025C_1v80, ss_n40C_1v60 and ff_n40C_1v95), Verilog and a datasheet. The cells drawn so far are TAP, FILL1, FILL2, INV_X1, INV_X4, BUF_X4, TIE_X1, FAM_X1, FAH_X1, FAHN_X1 and DFFR_X1, and every other part of the library stands on signoff/pending until it is built.

## Build and test

On a fresh machine one command installs what the project uses, builds every view and runs the tests and sign-off:

```
bash .ci/run
```

On a machine that is set up already, `make` builds every view into build/ and `make test` runs the unit tests and `signoff run signoff/ignis.toml`:

```
make -j$(nproc)
make test
```

`make update` copies the built views over the committed ones, which signoff's `rebuilt` check holds equal to a fresh build.

The reference bench (benches/reference.sp, written by `python3 -m ignis.reference deck`) measures the three adders beside the kit's sky130_fd_sc_hd__fa_1 in one run. Its figures reach the datasheets through doc/reference.csv, so after a change to an adder, and once the change is committed, `make reference` runs the bench at both corners with `signoff sim`, records its figures with `python3 -m ignis.reference record` and rewrites the datasheets. The results file and the datasheets are then committed together.

The drive bench (benches/drive.sp, written by `python3 -m ignis.drive deck`) measures INV_X1, INV_X4 and BUF_X4 beside the kit's sky130_fd_sc_hd__inv_1, inv_4 and buf_4 in the same way, each driven through two INV_X1 and loaded by four cells of its own kind. No specification row reads it, and `signoff run` runs only the benches that a row reads, so sign-off leaves it out. `make drive` runs it at both corners with `signoff sim`, records its delay, input capacitance, energy per transition and each cell's area in doc/drive.csv with `python3 -m ignis.drive record`, and rewrites the datasheets, once the tree is committed.

The flop bench (benches/flop.sp, written by `python3 -m ignis.flop deck`) measures DFFR_X1 beside the kit's sky130_fd_sc_hd__dfrbp_1 in one run a corner, at all three corners, with ideal 0.05 ns ramps and four INV_X1 inputs on each output. It gates no row either. `make flop` runs it with `signoff sim`, records clock-to-Q, setup, energy per clock edge, CLK capacitance and each cell's area in doc/flop.csv with `python3 -m ignis.flop record`, and rewrites the datasheets, once the tree is committed.

## Placing and routing a design on ignis

A design is placed and routed on ignis by OpenROAD-flow-scripts from a structural netlist of the library's cells. block/example holds a 4-bit ripple adder of four FAM_X1 and fourteen INV_X1 (adder4.v), its constraints (constraint.sdc), its flow settings (config.mk) and a configuration for its DRC and LVS (routed.toml). It runs as it stands, and a copy of it is the starting point for a design of one's own. block/rowtest, which `make block` routes, is synthesised from Verilog instead.

### Platform

The flow needs FLOW_HOME, the flow folder of OpenROAD-flow-scripts, and `make platform` needs PDK_ROOT too, the folder that holds sky130A. A design's config.mk finds the platform and the hook scripts through IGNIS_ROOT, the root of this repository. On the project's machines the first two are /opt/orfs/flow and /opt/pdk, as .ci/run sets them:

```
export FLOW_HOME=/opt/orfs/flow
export PDK_ROOT=/opt/pdk
export IGNIS_ROOT=$PWD
make platform
```

`make platform` writes the cells' GDS with Magic and assembles the platform in build/platform/ignis from platform/ignis, the library's LEF, Liberty and GDS, and the technology LEF, RC rules and layer map of the kit's platforms in $FLOW_HOME. The files in platform/ignis are written by `python3 -m ignis.platform write` from tech/template.toml, and `python3 -m ignis.platform check` holds them to it.

### Running the example

The flow is run from a work folder of one's own that holds a copy of the design:

```
mkdir -p ~/adder4
cp block/example/* ~/adder4/
cd ~/adder4
make -j1 -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/config.mk
```

The flow's own make must run serially (-j1), because under a parallel make it asked for 2_1_floorplan.sdc before the floorplan step had written it. NUM_CORES sets the threads of each OpenROAD run and is every core of the machine unless it is given. The routed design is written to results/ignis/adder4/base (6_final.gds, 6_final.odb, 6_final.v), the reports to reports/ignis/adder4/base and the logs to logs/ignis/adder4/base. The whole flow took 90 to 94 s with NUM_CORES=1 on an 8-core machine shared with other runs (library at commit 66bb332).

The example's config.mk follows.

```
# ------------------------------------------------------------------------------
# config.mk    Flow settings of the adder4 example
# ------------------------------------------------------------------------------

ifndef IGNIS_ROOT
$(error IGNIS_ROOT is not set; it names the ignis-carry folder)
endif
DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME  = adder4
export PLATFORM     = ignis
export PLATFORM_DIR = $(IGNIS_ROOT)/build/platform/ignis

# The netlist is structural, so synthesis is skipped.
export SYNTH_NETLIST_FILES = $(DESIGN_DIR)/adder4.v
export SDC_FILE            = $(DESIGN_DIR)/constraint.sdc

# Floorplan
# Edges lie on the 0.48 um site grid in x and on the 0.37 um met1 pitch in y.
export DIE_AREA  = 0 0 43.2 46.62
export CORE_AREA = 4.8 6.66 38.4 39.96

export OR_SEED = 1

# The example keeps to INV_X1 and FAM_X1, so every step that buffers is left out.
export REMOVE_ABC_BUFFERS      = 1
export DONT_BUFFER_PORTS       = 1
export GPL_TIMING_DRIVEN       = 0
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export PRE_RESIZE_TCL          = $(IGNIS_ROOT)/block/hooks/resize.tcl
export PRE_CTS_TCL             = $(IGNIS_ROOT)/block/hooks/cts.tcl
```

### A design of one's own

A design can be given as Verilog for synthesis (VERILOG_FILES), as block/rowtest is, or as a structural netlist of the library's cells (SYNTH_NETLIST_FILES), which skips synthesis, as the example is. The platform names the cells below to the flow, and synthesis, the clock tree step and the flow's repair steps use them.

| cell | setting | placed by |
|---|---|---|
| TIE_X1 HI and LO | TIEHI_CELL_AND_PORT, TIELO_CELL_AND_PORT | synthesis for every 1'b1 and 1'b0, then repair_tie_fanout in the floorplan step, which gives each load a tie of its own |
| BUF_X4 A X | MIN_BUF_CELL_AND_PORTS | synthesis for pass-through wires, buffer_ports on every port before global placement, and repair_design and timing repair where a net needs one |
| BUF_X4 | ABC_DRIVER_CELL | the driver that ABC assumes on every input |
| BUF_X4 | CTS_BUF_LIST | every buffer of the clock tree, and the clock tree step's dummy loads |
| DFFR_X1 | | Yosys's dfflibmap for every register with an active-low asynchronous clear, as rowtest.v writes them, with QN taken where the register's output is used inverted |
| INV_X1, INV_X4 | | ABC for every inversion, and timing repair in the floorplan, clock tree and global route steps, which sizes INV_X1 up to INV_X4 on a failing path |
| TAP | TAP_CELL_NAME | `tapcell -distance 13.44`, as tap and end cap |
| FILL1, FILL2 | FILL_CELLS | the fill step |

ABC maps inversions and constants only, because the library has no other gate of one output. The adders FAM_X1, FAH_X1 and FAHN_X1 are therefore instantiated as cells, with inputs that may be expressions such as `~a[0]` or `1'b0`. A ripple chain of the hybrid adders alternates FAH_X1 and FAHN_X1: FAH_X1 gives the inverted carry CON, which feeds the CI_N of the FAHN_X1 after it, and that bit takes its operands inverted (A_N, B_N), as block/rowtest shows. ABC reads its target from ABC_CLOCK_PERIOD_IN_PS in ps, which the flow otherwise takes from the SDC's period as written, so a design whose SDC is in ns sets it. The netlist leaves out VPWR and VGND, because the platform's pdn.tcl connects the VPWR and VGND pins of every cell to the nets of those names. The module name must equal DESIGN_NAME, which also names the results folder, and the `current_design` line of the SDC must name it too.

block/rowtest is synthesised from rowtest.v, and every row cell is in its routed netlist. Both adder chains lie between DFFR_X1 registers on every operand and sum, 38 in all, which reset_b clears and clk clocks through a tree of BUF_X4 built by the clock tree step. In the run at commit 13352b4 (seed 1, 2 cores) the flow placed 38 DFFR_X1, 8 FAM_X1, 2 FAH_X1, 2 FAHN_X1, 2 TIE_X1, 10 INV_X1, 1 INV_X4 and 48 BUF_X4, beside 80 TAP, 51 FILL1 and 431 FILL2. Of the BUF_X4, 39 buffer the ports, 3 split the reset net and 5 form the clock tree, a root and four leaf drivers of 8 to 11 loads each, and the tree's three dummy loads are the remaining BUF_X4, the INV_X4 and one INV_X1. The cells take 2185 um2, 60% of the 57.60 by 63.27 um core, and the routed check passed all 14 items at seeds 1, 2 and 3. `make block` took 215 s, of which detailed routing took 106 s and global routing 34 s. `make block` fails when 6_final.v lacks a row cell or holds any other cell (`python3 -m ignis.netlist`).

The flow times the block at tt_025C_1v80 alone, the corner of the platform's Liberty, against a 5.0 ns clock with 1.0 ns budgets on every other port. The routed block of that run was timed again with OpenSTA on 6_final.odb and the flow's 6_final.spef, with the Liberty of each corner, and gave the figures below.

| corner | setup slack (ns) | hold slack (ns) | least period (ns) | clock insertion delay (ns) | skew (ns) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.554 | 0.482 | 2.45 | 0.271 to 0.279 | 0.007 |
| ss_n40C_1v60 | 0.465 | 0.545 | 4.54 | 0.402 to 0.414 | 0.012 |
| ff_n40C_1v95 | 3.137 | 0.384 | 1.86 | 0.229 to 0.236 | 0.007 |

At ss_n40C_1v60 the sums of the four hybrid adders reach the registers with transitions of 2.38 to 2.64 ns, past the 1.5 ns max_transition of DFFR_X1's D, so their setup time there is read beyond the Liberty table. The worst setup path at that corner is FAH_X1's sum of bit 0 (2.70 ns). At tt_025C_1v80 and ff_n40C_1v95 no slew or capacitance limit is passed.

Two settings of block/rowtest/config.mk let DFFR_X1 route clean. CLK is on li1 alone and is boxed in by the cell's own met1 and met2, so the router can leave it only west on met1 across the cell edge, and CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT of 1 keep a free site on either side of every cell. With the router's default count of access points Q is reached on met1 alone, and every way out of it there crosses the cell's met1 at x 9.20 to 9.52 um or comes within via spacing of the via from Q's met1 to its met2, which the LEF lists as an obstruction. `-min_access_points 6` in DETAILED_ROUTE_ARGS adds points on Q's met2. Without the two settings the route at seed 1 was left with 82 violations after 15 iterations, at DFFR_X1's CLK and Q and on the clock wires beside them, with the padding alone with 35 after 10 iterations, every one at Q, and with the access points alone with 37 after 10 iterations, 33 of them on clock wires.

The example leaves the flow's buffering and clock tree steps out with the settings below, so it keeps to the cells of its netlist. The two hook scripts stand in block/hooks.

| setting | value | effect |
|---|---|---|
| REMOVE_ABC_BUFFERS | 1 | the floorplan step removes buffers in place of repairing timing |
| DONT_BUFFER_PORTS | 1 | no buffers on the ports |
| GPL_TIMING_DRIVEN | 0 | global placement without the resizer's timing estimates |
| SKIP_CTS_REPAIR_TIMING | 1 | no timing repair after the clock tree step |
| SKIP_INCREMENTAL_REPAIR | 1 | no repair during global routing |
| PRE_RESIZE_TCL | block/hooks/resize.tcl | writes the global placement as the resize step's result, so repair_design is not run |
| PRE_CTS_TCL | block/hooks/cts.tcl | writes the placement as the clock tree step's result |

### Floorplan

The power grid lays met4 straps 26.88 um apart and met5 straps 26.64 um apart over the core, and its step, 2_4_floorplan_pdn, stops with `[ERROR PDN-0185] Insufficient width` when the core cannot hold the first VPWR and VGND pair past the strap offset. The least core is 28.80 um wide (60 sites) and 29.97 um high (9 rows). With the example's netlist, a core of 28.80 by 29.97 um passed, 28.32 um wide (59 sites) failed on met4 and 26.64 um high (8 rows) failed on met5 (library at commit 21247b1). tests/test_example.py repeats these three runs.

CORE_UTILIZATION sizes the core from the cell area, which gives a small design too small a core. The example at CORE_UTILIZATION 30 got a core 23.52 um wide and stopped at PDN-0185. A small design therefore sets DIE_AREA and CORE_AREA, with every edge on the 0.48 um site grid in x and on the 0.37 um met1 pitch in y, and the core a whole number of 3.33 um rows high, as the example does. Its core of 33.60 by 33.30 um holds the adder at 16% utilisation. At OR_SEED 1, 2 and 3 it routed with no violation and passed the routed check below (library at commit 66bb332).

The core's right edge must not fall on a met4 strap. The straps stand 13.44 um into the core and every 26.88 um after that, so a core 40.32 um wide has one centred on its edge. block/rowtest with that core was left with two met3 spacing faults between port wires and VGND beside the strap, and LVS found those two ports shorted to VGND (cells as drawn at commit c1c853c). Its core is now 57.60 um wide, with straps 13.44 and 40.32 um into it, and 63.27 um high, with met5 straps 13.32 and 39.96 um into it, and it routes clean.

### Checking the routed design

The flow ends with exit 0 even when detailed routing leaves violations, which are listed only in reports/ignis/DESIGN/base/5_route_drc.rpt. That file is empty for a clean route, so it must be read after every run.

DRC and LVS of 6_final.gds are then run by signoff's `routed` check, which block/rowtest passes in `signoff run signoff/ignis.toml`. For a design of one's own it runs from routed.toml, a configuration that names the library's cells and the design's database and GDS:

```
# ------------------------------------------------------------------------------
# routed.toml    DRC and LVS of the routed adder4 example
# ------------------------------------------------------------------------------

name = "adder4"
kind = "cells"
kit  = "sky130"

# The work folder of the flow, given with -D work=FOLDER
[vars]
work = "."

[library]
cells     = ["TAP", "FILL1", "FILL2", "INV_X1", "FAM_X1"]
layout    = "mag/{cell}.mag"
schematic = "cdl/{cell}.cdl"
lef       = ["lef/{cell}.lef", "lef/ignis_core.lef"]
verilog   = "verilog/{cell}.v"
tap       = "TAP"
joined    = ["VPWR", "VGND"]

[routed]
odb = "$work/results/ignis/adder4/base/6_final.odb"
gds = "$work/results/ignis/adder4/base/6_final.gds"
```

A design of one's own changes `name` and the two paths to its DESIGN_NAME, and `cells` lists exactly the cells that the design uses, with TAP, FILL1 and FILL2: the check fails on a listed cell with no instance and on an instance of a cell not listed. The name must not be ignis, because every run empties build/signoff/NAME first. The check is run from the repository's root, with the work folder given as a variable:

```
cd $IGNIS_ROOT
signoff run ~/adder4/routed.toml --only routed -D work=$HOME/adder4 -v
```

It confirms that the block uses each cell as now drawn, and runs Magic's and KLayout's DRC and an LVS on the GDS. A clean design ends with `PASS  routed` and `SIGNOFF PARTIAL`, because --only leaves every other check out, and a faulty one with `FAIL  routed` and `SIGNOFF FAIL`. The example passed all 8 items in 16 to 19 s at each of the three seeds.

The router's report and the routed check can disagree, because KLayout's rules and LVS read the merged GDS, which the router never sees. A design is therefore checked as above even when 5_route_drc.rpt is empty.

## Tools

The project needs the tools below. Python packages and Debian packages are installed by .ci/run, and the others come with the machine image.

| tool | use |
|---|---|
| Python 3.11 and pytest | generators, characteriser, view writers and unit tests |
| GNU make | builds and runs characterisation in parallel |
| Magic and Netgen | GDS, extraction and LVS |
| ngspice 45 | characterisation and benches |
| KLayout | DRC |
| OpenROAD and OpenROAD-flow-scripts | routed test block |
| signoff | judges what the project has built |
| sky130A in $PDK_ROOT | devices, models and kit cells |

The library is signed off only when the last line of `signoff run` is SIGNOFF PASS. SIGNOFF OPEN means that every failure is on signoff/pending, the list of open items, and is not signed off.

## Repository

The repository is laid out as follows.

| path | content |
|---|---|
| tech/ | template.toml and the track file |
| ignis/ | the Python package: template reader, cell generators, Magic writer, LEF, Liberty, Verilog and datasheet writers, characteriser, sizing sweep, platform, row-template checks |
| cdl/, mag/, lef/, lib/, verilog/ | the library's views |
| platform/ignis/ | OpenROAD-flow-scripts platform files of the project's own |
| benches/ | ngspice decks of the swing, xnor_level and reference benches |
| block/ | rowtest (the routed test block), example (a 4-bit adder to start a design from) and hooks (the flow's resize and clock tree hooks) |
| signoff/ | ignis.toml, the locked ignis.limits.toml, pending |
| doc/ | datasheets, design_review.rst, budget.rst, sizing.rst, reference.csv (the reference bench figures), references/ (the reference document) |
| tests/ | pytest tests, with own inputs in tests/cases/ and planted faults in tests/faults/ |
| .ci/run | continuous integration from a fresh machine |
| build/ | everything built; never committed |

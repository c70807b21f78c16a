# Sequencer through the OpenROAD flow

The sequencer goes through the stock OpenROAD flow of $FLOW_HOME on the ihp-sg13g2 platform, from
rtl/gcdac_sequencer.sv to a routed, filled and extracted block. flow/run.py runs the flow's Makefile
with flow/config.mk and NUM_CORES from nproc, keeps every work folder of the flow in its own run
folder ($SIGNOFF_DIR under signoff, build/flow from `make flow`) and prints three figures:

- setup_slack_ns and hold_slack_ns, the worst over the slow and fast corners of the final timing,
  which the flow runs on its own OpenRCX extraction of the routed block
- route_violations, the count that the detailed router leaves after its last iteration

The flow's final metrics keep only the worst corner, so flow/corner_slack.tcl runs at the end of
the final report and writes each corner's worst setup and hold slack to 6_corner_slack.rpt. The
script takes the worst of the two corners from that report, checks it against the flow's own
finish__timing__setup__ws and finish__timing__hold__ws, and reads
detailedroute__route__drc_errors from the router's metrics. It exits non-zero and says why when the
flow fails, when a report or metric is missing, when a value is no number or is OpenSTA's 1e30 of an
unconstrained corner, or when the corner report and the metrics disagree by more than 1 ps. The
parsing has its unit tests in tests/test_flow.py, with their inputs in tests/cases/flow_*.

The signoff bench `flow` is this script with no_corners, because the flow reads the slow and fast
Liberty views itself and no SPICE corner bears on it. The rows flow_setup, flow_hold and flow_drc
judge it at tt only. The flow's `make lvs` fails as installed and is not run.

## Settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | The default reader stops at the `` `begin_keywords `` around the module |
| CORNERS | slow fast | Repair and the final timing see both Liberty corners (1.08 V at 125 C, 1.32 V at -40 C) |
| CORE_UTILIZATION | 30 | The cells fill 39% of the core after repair and the clock tree |
| MAKE_TRACKS | flow/make_tracks.tcl | Metal1 to Metal5 on the cells' grid, 0.48 um in x and 0.42 um in y |
| FASTROUTE_TCL | flow/fastroute.tcl | Layer adjustment 0.3 on Metal2 to Metal5 |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 binds the tree's leaves |
| CTS_BUF_DISTANCE | 100 | The same limit at the root |
| HOLD_SLACK_MARGIN | 0.1 ns | Hold repair aims 100 ps above zero |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | The platform's default list also holds decap cells, which are left out |

## Constraints

flow/constraint.sdc sets a 125 ns clock on clk and a derate of 0.95 early and 1.05 late on every
delay.

| Ports | Launched | Timed against | Max delay | Min delay |
|---|---|---|---|---|
| code, load, rst_n, pd (inputs, driven by sg13g2_buf_1) | rising clk in the receiver's digital | rising clk | 50 ns (0.4 of the period) | 0 |
| rst_cyc, track, sel, soft, busy, drive (outputs, 20 fF) | rising clk | falling clk | 31.25 ns | 0 |
| dbit (output, 20 fF) | falling clk | rising clk | 31.25 ns | 0 |

The clock generator latches dbit while clk is low and the other controls while clk is high, and each
latch closes at the end of its phase. Every output is therefore timed against the edge after its
launch, with a quarter period left for the wiring and the latch, and each must settle within
31.25 ns of its launch edge. busy leaves the macro at its own pin and gets the same budget, and so
does drive, the release control of out. A minimum input delay of zero leaves the receiver's
clock-to-output time as margin against hold. rst_n and pd clear their synchronisers at any time, so
only their release is timed, through the recovery and removal checks of the flops they clear.

## Results

`signoff sim signoff/gelcycledac.toml flow --corner tt --samples 0` at commit 1674977, with the
power-down of the sequencer, timing on the flow's extraction of its routed layout:

| Figure | slow | fast | Printed | Row |
|---|---|---|---|---|
| Worst setup slack | 30.1956 ns | 30.8206 ns | 30.1956 ns | flow_setup met |
| Worst hold slack | 0.2938 ns | 0.1229 ns | 0.1229 ns | flow_hold met |
| Route violations | | | 0 | flow_drc met |

The block is 121 cells on 2442 um2 of a 6516 um2 core (117.4 um square die), 28 of them flip-flops.
The flow added 11 input and 7 output buffers, 11 hold buffers, 6 clock buffers and a clock inverter.
The worst setup path is sync[1] through the gate of busy to its output port at the slow corner, so
setup slack is the output budget less about 1 ns. The worst hold path is still sync[0] to sync[1]
of the reset synchroniser at the fast corner, and the closest removal check, sync[1] to the reset
of sel, has 0.19 ns. The router went from 28 violations to 11 and to none in three iterations. A
run at cf0a2ba, before pd and drive were in the constraints, gave 30.1547 ns and 0.1162 ns with no
violation. `make flow` at c59c08e, with the same RTL and constraints, printed the same three figures
after 1 min 28 s of wall time and 5.5 CPU minutes on a shared machine.

The run before power-down, at commit 013fe5e:

| Figure | slow | fast | Printed | Row |
|---|---|---|---|---|
| Worst setup slack | 30.2947 ns | 30.8623 ns | 30.2947 ns | flow_setup met |
| Worst hold slack | 0.2962 ns | 0.1243 ns | 0.1243 ns | flow_hold met |
| Route violations | | | 0 | flow_drc met |

The flow bench in the CI run of 21e956d (doc/notes/cpu.md) printed the same three figures. The
block was then 92 cells on 1753 um2 of a 4442 um2 core (104.4 um square die), 19 of them
flip-flops.

That run took 1 min 13 s of wall time and 1.3 CPU minutes on 8 cores. An earlier `make flow`
before that commit, with the same settings and on a shared machine, took 4.9 CPU minutes for the
same layout (equal database checksums at every step). Its two global placement steps took 42 s
instead of under one.

A run by hand before commit 013fe5e, with the same settings except MAKE_TRACKS and FASTROUTE_TCL
set back to the platform's own files on the make command line, gave setup and hold slack within
0.011 ns of these and no violation, after four router iterations (30, 7, 2, 0) instead of three.
Detailed routing took 9 s there and 7 to 13 s in our runs, so on a block this small the tracks
change little.

## The bench can fail

A scratch copy of commit 013fe5e with the clock period set to 1 ns (not kept) gave setup slack
-0.6139 ns at slow and -0.0824 ns at fast, and hold slack -0.0065 ns and -0.0030 ns. The script
printed setup_slack_ns = -0.6139 and hold_slack_ns = -0.0065, flow_setup and flow_hold were
missed and `signoff sim` exited 1. A scratch copy of the files before that commit, with a syntax
error in the RTL, stopped the flow in synthesis, and the script exited 1 with "the flow exited
with 2" and the end of the flow's log.

## Not covered

The benches simulate the sequencer from its own Yosys netlist (digital/synth.tcl, build/sequencer),
not from this flow's netlist, and the flow's layout is not part of the macro's layout. The timing
here is the flow's OpenSTA with its own extraction.

The flow bench in the CI run of 2729214, with pd and drive in the sequencer, printed 30.22 ns of
setup slack, 0.1239 ns of hold slack and no route violation.

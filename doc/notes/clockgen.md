# Clock generator design notes

The clock generator is 276 transistors. Two NAND gates form the non-overlap core. Phase 1 starts when clk is high and the PMOS gates of every phase 2 output-side tgate (p2_b, trk_a_b, trk_b_b) have risen, and phase 2 starts when clk is low and one_b and zero_b have risen. Each core output runs through four slow inverters (0.3 um wide, 1 um long) to the early tap and two more (1.25 um long) to the normal tap. NAND gates combine the taps with the latched controls and drive the switch gates through 1u/2u inverters, or 0.74u/1.5u ones for the NMOS-only switches.

Five latches re-time the controls. We clock them from the core NAND outputs rather than from clk, so a latch opens only after every switch it gates has opened. The hold switches follow sel and soft with a sensed break-before-make.

The bench loads each output with the gate charge of the switch it drives, as sized in the array and the hold, plus 10 fF of wiring (15 to 35 fF).

## Failures met

- **Normal phase inverted.** The first netlist took the lead chain from the active-high early tap, so the normal phase was high outside its phase and the two phases overlapped. We now start the lead chain from the active-low node before the early tap.
- **Lead short at the fast corner.** With two 1 um long stages the lead was 0.47 ns at ff, 1.32 V and -40 C. We made the two lead stages 1.25 um long, which gives 0.66 ns there.
- **Thin break-before-make.** While the incoming top switch waited only for an inverter sensing the outgoing one, the margin was 0.2 ns at tt. It now waits for a NOR of the outgoing top and full switches followed by two slow stages, and the soft and full gates use the top switch delayed by two more.
- **No operating point.** In the sign-off deck ngspice found no operating point (gmin and source stepping both failed), because the latches and the hold interlock are bistable at DC. The bench ramps both supplies from 0 V and starts counting control violations at cycle 2, after the latches have settled. A bench of the whole macro needs the same kind of start.

## Delays for the command benches

The ratio, zero and codes benches drive the switch gates from PWL sources, timed from the clk edges by the table DELAYS in measure/deck.py. The clockgen bench prints every delay of that table except full_lag. Three of them were set by hand before (start 1 ns, latch 0.2 ns, pre 0.05 ns) and are now measured:

- start_ns is clk at the clock generator's pin to the early gates of the ending phase falling (on2e after a rising edge, on1e after a falling one), averaged over the 18 edges of cycles 2 to 10.
- latch_ns is the normal phase-2 gates falling to the outgoing top switch opening, averaged over the two swaps.
- pre_ns is the incoming soft switch opening to its full switch closing a cycle after each swap, averaged over the two swaps.

Schematic, `signoff sim signoff/gelcycledac.toml clockgen --corner C --samples 0` at commit a0ac408:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| start_ns | 2.537 | 2.989 | 2.329 |
| latch_ns | 0.720 | 1.183 | 0.509 |
| pre_ns | 0.066 | 0.120 | 0.037 |

start is longer than the 1 ns set by hand because the core NAND output passes the four slow stages before the early tap. At tt the rising edges gave 2.57 to 2.61 ns and the falling edges 2.48 to 2.49 ns, because a falling edge passes one more clock inverter. latch is the phase-1 latch opening after the last phase-2 gate has risen, then the top gate and its driver.

Each figure was shown to move in a plain ngspice run of the bench's tt deck with one device of the cell made 1 um long in the run's own copy (scratch, not kept):

| Change | start_ns | latch_ns | pre_ns |
|---|---|---|---|
| none | 2.537 | 0.720 | 0.066 |
| clk input inverter (ckn) | 2.775 | 0.720 | 0.066 |
| phase-1 latch clock inverter (l1) | 2.565 | 1.275 | 0.067 |
| sofdn inverter | 2.537 | 0.721 | 0.604 |

## Power-down and release

The clock input stages are NOR2 with pd, so in Off ck and ckn both sit low, neither phase starts and
every switch of the core and the hold is open. en and en_b drive the op-amps' power-down switches.
drive from the sequencer passes a phase 1 latch beside sel's and two slow stages, and with en it
gives hold_on, which every top, soft and full switch needs. The latch is reset by en, because clk
may stop with pd. The bench runs pd through Off and a first swap after it and counts every output
away from its open level and every closing of the cap that held before Off (off_errors, row
off_state). Without the reset the count was 2. doc/notes/powerdown.md gives the choice of the Off
state.

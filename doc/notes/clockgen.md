# Clock generator design notes

The clock generator is 276 transistors. Two NAND gates form the non-overlap core. Phase 1 starts when clk is high and the PMOS gates of every phase 2 output-side tgate (p2_b, trk_a_b, trk_b_b) have risen, and phase 2 starts when clk is low and one_b and zero_b have risen. Each core output runs through four slow inverters (0.3 um wide, 1 um long) to the early tap and two more (1.25 um long) to the normal tap. NAND gates combine the taps with the latched controls and drive the switch gates through 1u/2u inverters, or 0.74u/1.5u ones for the NMOS-only switches.

Five latches re-time the controls. We clock them from the core NAND outputs rather than from clk, so a latch opens only after every switch it gates has opened. The hold switches follow sel and soft with a sensed break-before-make.

The bench loads each output with the gate charge of the switch it drives, as sized in the array and the hold, plus 10 fF of wiring (15 to 35 fF).

## Failures met

- **Normal phase inverted.** The first netlist took the lead chain from the active-high early tap, so the normal phase was high outside its phase and the two phases overlapped. We now start the lead chain from the active-low node before the early tap.
- **Lead short at the fast corner.** With two 1 um long stages the lead was 0.47 ns at ff, 1.32 V and -40 C. We made the two lead stages 1.25 um long, which gives 0.66 ns there.
- **Thin break-before-make.** While the incoming top switch waited only for an inverter sensing the outgoing one, the margin was 0.2 ns at tt. It now waits for a NOR of the outgoing top and full switches followed by two slow stages, and the soft and full gates use the top switch delayed by two more.
- **No operating point.** In the sign-off deck ngspice found no operating point (gmin and source stepping both failed), because the latches and the hold interlock are bistable at DC. The bench ramps both supplies from 0 V and starts counting control violations at cycle 2, after the latches have settled. A bench of the whole macro needs the same kind of start.

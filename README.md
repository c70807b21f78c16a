# GelCycleDAC

GelCycleDAC is an 8-bit cyclic switched-capacitor DAC hard macro for IHP SG13G2. One instance per
I and Q channel sets the DC-offset correction voltage in the receive baseband of a low-power
transceiver. Two equal 1 pF MIM capacitors and one op-amp average each new bit with the residue,
LSB first, so a reset cycle and eight bit cycles make a conversion at an 8 MHz clock. A flip-around
track-and-hold with a second op-amp holds the result on `out` (0.3 to 0.9 V, 1 LSB = 2.344 mV) and
is refreshed by a new conversion of the latched code every 1.125 us, so `out` stays put however
long the code is held. The technique follows the paper on a switched-capacitor cyclic DAC for mobile
display drivers (section 2, the phase-by-phase charge equations and the offset attenuation) and the
paper on a cyclic DAC with a capacitor-sharing technique for automatic test equipment (section II,
principle of a cyclic DAC).

```
                   +------------------------------ gcdac_channel ----------------------------------+
 clk ------------->| gcdac_clockgen  non-overlap, early phases, control latches, switch drivers,   |
 pd -------------->|                 power-down and release of the hold                          |
 rst_n, load,  +-->|        |                  |                                                    |
 code[7:0] --->|   |        v                  v                                                    |
  gcdac_       |   |  gcdac_core: gcdac_array (Cs, Cf, trim)   gcdac_trackhold: gcdac_holdarray    |
  sequencer ---+   |     + gcdac_opamp  ---- dac_out ---->        + gcdac_opamp (own Miller cap) ---+--> out
 (sg13g2 cells)    |        ^                                         ^                            |
 busy <---------   |        ib_dac                                    ib_hold                      |
 trim[3:0] ------->|  vrefh, vrefl, vcm                                                            |
                   +-------------------------------------------------------------------------------+
                        gcdac_bias (beta multiplier, pd) gives ib_dac and ib_hold; gcdac_top is the
                        channel and its bias
```

## Results

The DAC core is drawn (doc/notes/floorplan.md), and every bench that holds it simulates its
extraction beside the schematics of the bias, the clock generator, the hold and the sequencer's cells
(transistors with junction areas and estimated wire loads). The last column of the table says which
netlist each row's figure comes from. doc/datasheet.md gives every figure with its minimum, typical
and maximum over the corners, the netlist and run that made it, the trim, the timing, the states of
power-down and the curves. scripts/results_table.py wrote the table from spec/values.csv and
spec/table.md of the whole sign-off run in one `.ci/run` of commit 2729214 in a clean clone with an
empty HOME, the timed run of doc/notes/cpu.md, which ended SIGNOFF PASS for the macro and for the
core alone, with all five planted faults caught. Each cell is the worst value at that corner, rows
with `_ends` are the worst of -40 C and 85 C at that corner, and rows over mismatch give the range of
their statistic. signoff's status words say "on the schematic" whenever any block of the bench is a
schematic. A row that is not met stands in signoff/pending with its reason. One status is not the
script's: refresh_step is met for refreshes in Running, which its bench runs, and fails for the
first refresh after a release, which no bench runs (see below).

| Row | Limit | tt | ss_cold | ff_hot | Status | Netlist |
|---|---|---|---|---|---|---|
| dnl_mid | -0.5 to 0.5 LSB | -0.0717 | 0.0156 | -0.0596 | met on the schematic | extracted core, other blocks schematic |
| trim_yield | at least 0.95  |  | 1 (mean of 100 samples) |  | met on the schematic | extracted core, other blocks schematic |
| code_error | -1.0 to 1.0 LSB | 0.1088 | 0.1006 | 0.1209 | met on the schematic | extracted core, other blocks schematic |
| inl_model | -0.75 to 0.75 LSB | -0.0329 | 0.0674 | -0.0283 | met on the schematic | model fitted to the extracted core |
| inl_model_stretch | -0.5 to 0.5 LSB | -0.0329 | 0.0674 | -0.0283 | met on the schematic (stretch) | model fitted to the extracted core |
| model_agreement | -0.5 to 0.5 LSB | -0.0381 |  |  | met on the schematic | model minus extracted core |
| ugb_phase1 | at least 55 MHz | 131.3 | 94.92 | 140.9 | met on the schematic | extracted core, other blocks schematic |
| ugb_phase2 | at least 55 MHz | 97.84 | 72.58 | 111.2 | met on the schematic | extracted core, other blocks schematic |
| ugb_reset | at least 55 MHz | 129.2 | 93.7 | 138.7 | met on the schematic | extracted core, other blocks schematic |
| pm_phase1 | at least 60 deg | 97.05 | 103.7 | 92.04 | met on the schematic | extracted core, other blocks schematic |
| pm_phase2 | at least 60 deg | 84.39 | 94.6 | 77.49 | met on the schematic | extracted core, other blocks schematic |
| pm_reset | at least 60 deg | 79.79 | 92.63 | 74.04 | met on the schematic | extracted core, other blocks schematic |
| th_pm_hold | at least 60 deg | 74.57 | 68.79 | 74.22 | met on the schematic | schematic |
| bias_startup | at most 2.0 us | 0.003439 | 0.008102 | 0.001034 | met on the schematic | schematic |
| supply_current | at most 700 uA | 411.1 |  |  | met on the schematic | extracted core, other blocks schematic |
| function_typical | -2.0 to 2.0 LSB | -0.2124 |  |  | met on the schematic | extracted core, other blocks schematic |
| function_corners | -2.0 to 2.0 LSB | -0.2124 | -0.09039 | -0.4297 | met on the schematic | extracted core, other blocks schematic |
| climb_ff | -1.0 to 1.0 LSB | -0.01969 |  |  | met on the schematic | extracted core, other blocks schematic |
| first_cycle_01 | -2.0 to 2.0 LSB | 0.3226 |  |  | met on the schematic | extracted core, other blocks schematic |
| final_01 | -0.5 to 0.5 LSB | -0.005483 |  |  | met on the schematic | extracted core, other blocks schematic |
| offset_attenuation | 0.9 to 1.005  | 1.003 |  |  | met on the schematic | extracted core, other blocks schematic |
| zero_error | -8 to 8 mV | -4.159 to 4.182 (3sigma of 100 samples) |  |  | met on the schematic (stretch) | extracted core, other blocks schematic |
| logic_bench | at most 0  | 0 |  |  | met | RTL and model in Icarus |
| logic_unknown | at most 0  | 0 |  |  | met | RTL and model in Icarus |
| flow_setup | at least 0 ns | 30.22 |  |  | met | routed sequencer, OpenROAD flow |
| flow_hold | at least 0 ns | 0.1239 |  |  | met | routed sequencer, OpenROAD flow |
| flow_drc | at most 0  | 0 |  |  | met | routed sequencer, OpenROAD flow |
| pd_current_typical | at most 0.5 uA | 0.08418 |  |  | met on the schematic | extracted core, other blocks schematic |
| pd_current | at most 5 uA | 0.08418 | 0.00239 | 1.773 | met on the schematic | extracted core, other blocks schematic |
| wake_time | at most 4 us | 2.516 | 2.509 | 2.545 | met on the schematic | extracted core, other blocks schematic |
| release_level | -2 to 2 LSB | -0.01271 | -0.007936 | -1.343 | met on the schematic | extracted core, other blocks schematic |
| release_leak | at most 47 nA | 1.363 | 0.6324 | 38.89 | met on the schematic | extracted core, other blocks schematic |
| switch_resistance | at most 4 kohm | 0.8052 | 2.355 | 0.5079 | met on the schematic | schematic |
| control_order | at most 0  | 0 | 0 | 0 | met on the schematic | schematic |
| nonoverlap_gap | 1 to 4 ns | 2.217 | 2.56 | 2.049 | met on the schematic | schematic |
| early_lead | at least 0.5 ns | 1.017 | 1.069 | 1 | met on the schematic | schematic |
| gate_edge | at most 0.5 ns | 0.1446 | 0.2198 | 0.1164 | met on the schematic | schematic |
| hold_excursion | at most 150 mV | 127.8 | 118.9 | 129.1 | met on the schematic | extracted core, other blocks schematic |
| th_pm_hold_ends | at least 60 deg | 74.27 | 68.79 | 74.22 | met on the schematic | schematic |
| pm_phase1_ends | at least 60 deg | 96.42 | 101.1 | 90.27 | met on the schematic | extracted core, other blocks schematic |
| pm_phase2_ends | at least 60 deg | 83.96 | 91.42 | 74.69 | met on the schematic | extracted core, other blocks schematic |
| pm_reset_ends | at least 60 deg | 77.62 | 90.63 | 64.36 | met on the schematic | extracted core, other blocks schematic |
| ugb_phase1_ends | at least 55 MHz | 116.7 | 79.56 | 140.9 | met on the schematic | extracted core, other blocks schematic |
| ugb_phase2_ends | at least 55 MHz | 89.7 | 63.19 | 111.2 | met on the schematic | extracted core, other blocks schematic |
| ugb_reset_ends | at least 55 MHz | 114.9 | 78.73 | 138.7 | met on the schematic | extracted core, other blocks schematic |
| refresh_step | -1.0 to 1.0 LSB | 0.6691 | -0.6725 | 0.8658 | met on the schematic in Running, fails for the first refresh after a release (signoff/pending) | extracted core, other blocks schematic |
| release_level_pd | -2 to 2 LSB | 0.2032 | 0.784 | -0.8398 | met on the schematic | extracted core, other blocks schematic |
| bias_startup_off | at most 2.0 us | 0.06483 | 0.07755 | 0.05328 | met on the schematic | schematic |
| off_state | at most 0  | 0 | 0 | 0 | met on the schematic | schematic |

The technique's three checks hold on the whole macro at tt: 0xFF climbs to 255/256 of full scale
(climb_ff), 0x01 gives half of full scale after its first cycle (first_cycle_01) and one LSB at the
end (final_01). An offset injected by moving vcm by 10 mV reappears at the output 1.0035 times
over (offset_attenuation). The offset bench runs two copies of the macro in one deck, at vcm 0.3 V
and 0.31 V, so that the solver's error cancels in their difference, and a three times tighter tolerance moves
the figure by 0.00008 on the extracted core (doc/notes/time_step.md). The held output is within 0.43 LSB of ideal at every corner (function_corners),
the worst being 0xFF two cycles after the first swap after reset at ff_hot.

The macro has a power-down pin, pd (doc/notes/powerdown.md). In Off the bias and both op-amps draw
no current, every switch is open and out is released to the receiver's load. pd falling starts the
bias and the op-amps at once, the sequencer counts eight cycles and converts the latched code, and
out is driven again from that conversion's swap. The supply in Off is 0.084 uA at tt and at most
1.8 uA at ff_hot with clk stopped (pd_current), and while released out stays within 1.4 LSB of the
load's level and draws at most 39 nA (release_level, release_level_pd, release_leak). wake_time
reads 2.5 us from pd falling to out within 0.5 LSB of its level 0.6 us after the first swap, where
out is still falling. out comes within 0.5 LSB of the level that it then keeps only after the first
refresh, 3.475 us after pd falls. supply_current (411 uA at tt) averages the wake conversion, while
out is released and the hold's output stage is off, together with one conversion in Running. The
supply in Running alone is higher and is not given.

The hold op-amp has its own compensation, and hsum carries 1.4 pF to the hold's reference, so the
hold loop keeps 68.8 deg or more in both its hold and its soft state at the three corners, and hsum
stays within 130 mV of vcm through the swaps. The crossings of doc/notes/crossings.md were run
before the hold's release switches went in and not again. While the idle hold cap tracks, the
hold's reference is cut off from the vcm pin and held, so the tracking charge that the pin takes no
longer reaches out, and in Running a refresh of an unchanged code moves out by less than 1 LSB
(refresh_step, doc/notes/hold_swap.md). The first value held after a release (rst_n rising or pd
falling) falls through its hold period, and the first refresh then moves out by more than 1 LSB at
ff_hot, so refresh_step fails for that refresh (signoff/pending). The refresh bench drives the hold
from power-up and does not run it. The settling of out at ss_cold two cycles after a full-scale
swap is still open (signoff/pending, doc/notes/hold_loop.md). trim_yield rests on the ratio bench, whose
prediction differs from the codes bench (doc/notes/ratio_vs_codes.md). At ss_cold out's midscale
step is about 0.3 LSB smaller than dac_out's, because the tracking cap does not finish following the
last cycle's step, and the trim reads out, the pin that a production trim measures
(doc/notes/out_vs_dac_out.md).

The real-number model (rtl/gcdac_model.sv, doc/notes/model.md) takes its capacitor ratio at both
ends of the trim, both op-amps' gain and offset, the summing-node pedestals, the settling of each
phase and the hold's offset, pedestal and tracking shares from block runs on the extracted core at
each corner, and it has pd, the wake count and the release of out. After its own trim search its
INL over all 256 codes is within 0.068 LSB at every corner (inl_model), and at tt it lies within
0.039 LSB of the transistors at the sixteen codes of the codes bench (model_agreement). The logic
bench runs the sequencer's RTL around the model with no failure and no unknown output after reset,
through power-down in every cycle, short pd pulses and stopped clocks (doc/notes/sequencer.md), and
the sequencer goes through the stock OpenROAD flow with 30.2 ns of setup slack, 0.12 ns of hold
slack and no route violation (doc/notes/flow.md). signoff/pending lists three of the project's own
rows: the settling of out at ss_cold and the agreement of the ratio bench with the codes bench, each
with its recorded attempts, and the first refresh after a release, which no bench runs yet. It also
lists the pair, the noise of out and the refresh spur, which are not built yet.

The plot below is dac_out, out and busy of the macro bench at tt in the CI run of 2729214, drawn
by `make datasheet` with the plot script of `make conversion`, on the extracted core and the other
blocks' schematics. After reset the sequencer counts its eight wake cycles with busy high and then
converts 0xFF and 0x01 back to back. The first swap takes out from the receiver's level, where the
released output sat, to 0xFF.

![conversion at tt](doc/img/conversion_tt.png)

The sign-off command is `signoff`, a tool that this project needs and does not contain. Its last
line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that
failed is listed in signoff/pending, which CI prints.

## Blocks

| Block | Cell | Content | Current at tt |
|---|---|---|---|
| Bias | gcdac_bias | Beta multiplier in weak inversion with start-up, rppd resistor, two 10 uA sinks, power-down that also disarms the start-up | 41 uA (opamp bench at the landing before this one, schematic) |
| Op-amp | gcdac_opamp | PMOS-input folded cascode, PMOS second stage, MIM Miller capacitor and rppd nulling resistor as instance parameters, power-down switches on every bias gate | 228 uA each (opamp bench at the landing before this one, schematic) |
| Switch | gcdac_tgate | Transmission gate, l = 0.3 um from the kit's threshold against length | |
| Array | gcdac_array | Cs and Cf of four 250 fF MIM units each, 8 fixed units of 1.145 um on Cs and 15 switched trim units on Cf, phase and reset switches | |
| Core | gcdac_core | gcdac_opamp and gcdac_array, drawn as one cell by layout/gcdac_core.py with a ring of dummy units (doc/notes/floorplan.md). Every bench that holds it simulates its extraction. | |
| Clock generator | gcdac_clockgen | Non-overlap core sensing the switch gates, early phases, six control latches, 31 switch drivers, the op-amps' enables and the hold's release, 320 transistors. In Off every switch is open (doc/notes/powerdown.md) | 5 uA (clockgen bench, schematic) |
| Hold array | gcdac_holdarray | Ch_a and Ch_b, their switches, the 14 kohm rppd soft path, 1.4 pF from hsum to the hold reference, the switch and 4 pF that hold that reference while a cap tracks, and the clamp that holds hsum while out is released | |
| Track-and-hold | gcdac_trackhold | The second gcdac_opamp with its own 1.6 pF Miller capacitor and 6 kohm nulling resistor beside gcdac_holdarray, and the switches that release out (gcdac_holdamp) | |
| Sequencer | gcdac_sequencer | SystemVerilog, 28 flip-flops and 47 other sg13g2_stdcell cells after Yosys, with the power-down synchroniser and the wake count | 4 uA (plain ngspice run of the cells) |
| Channel | gcdac_channel | The clock generator, the core, the track-and-hold and the sequencer's cells, without a bias | |
| Model | gcdac_model | Real-number SystemVerilog of the macro around the sequencer's RTL, block figures fitted at each corner (doc/notes/model.md) | |
| Macro | gcdac_top | gcdac_channel and gcdac_bias | 411 uA averaged over the wake conversion (out released) and one conversion in Running, 0.084 uA in Off with clk stopped (macro and wake benches in the CI run of doc/notes/cpu.md, extracted core, other blocks schematic) |

The design notes in doc/notes give the sizing of each block and every failure met on the way,
with its cause and fix.

## Using it

Two commands do the whole set-up on a fresh machine with the tools listed below:

| Command | What it does |
|---|---|
| `make conversion` | Synthesises the sequencer, draws the core, runs the macro bench at tt (gcdac_top with its sequencer as transistors, the wake count after reset, then codes 0xFF and 0x01), prints its figures and writes build/conversion_tt.png with dac_out, out and busy. It draws the plot whatever a row does, and stops only when the simulation leaves no waveform. The whole target took 9 minutes 7 s in a fresh clone of 2729214 with an empty HOME, with two other simulations running beside it, and the first call also installs matplotlib. |
| `make test` | Builds everything from source (the sequencer's netlist and the core's GDS), runs the unit tests of the measurement code and the sequencer's Icarus bench, then `signoff run` on every configuration in signoff/, and prints signoff/pending. |

`make test` is what CI runs (.ci/run installs its packages first). Its CPU time and wall time are in
doc/notes/cpu.md.

`make layout` draws the core into build/gds/gcdac_core.gds, and `make layout-png` draws
doc/img/gcdac_core_layout.png from it. signoff/gcdac_core.toml checks the drawn core alone: DRC in
the kit's deck, LVS, extraction and its own row core_offset (the op-amp's systematic offset in
reset, at most 0.3 mV). signoff/gelcycledac.toml lists the core as a leaf with its layout.

![gcdac_core](doc/img/gcdac_core_layout.png)

The production trim is a four-step successive search from code 8 on the sign of out's midscale
step (measure/trim.py). A trial code is kept while the midscale DNL it gives stays above minus
half a nominal step (0.13 LSB), not above zero. This is a design choice that centres the result
within half a step of zero instead of leaving up to a whole step above it.

Benches that feed no row and the crossing runs live in benches/design.toml, which CI does not run:
`make opamp`, `make array`, `make swap`, `make droop` (each at `CORNER=tt` unless given),
`make crossings`, `make long-idle`, `make startup-without-kick` and `make probe-check`.
`make logic` runs the logic bench around the model into build/logic, `make flow` takes the
sequencer through the OpenROAD flow into build/flow, and `make datasheet RUN_NAME="..."` writes
the datasheet's figure table and plots from the whole sign-off run in build/signoff/gelcycledac.

The project needs these tools on PATH: `signoff`, ngspice 45, Yosys with read_slang, Icarus
Verilog 13 and python3, and a Python with the klayout module ($PYTHON_EXE, else python3) for the
layout. The IHP SG13G2 kit must be under
$PDK_ROOT (default /opt/pdk), and OpenROAD with its stock flow under $FLOW_HOME (default
/opt/orfs/flow). `make conversion` also installs matplotlib into build/venv for its plot.

## Layout of the repository

| Folder | Contents |
|---|---|
| layout/ | The klayout.db script that draws gcdac_core, and the one that draws its PNG. |
| cells/ | One SPICE subcircuit per block. Leaf cells are listed in signoff/gelcycledac.toml, the wiring levels (gcdac_core, gcdac_trackhold, gcdac_analog, gcdac_top) are included by the benches. |
| rtl/ | The sequencer, its self-checking Icarus bench, the real-number model of the macro, the logic bench around the model and the reset test. |
| flow/ | The configuration, constraints and script that take the sequencer through the stock OpenROAD flow. |
| digital/ | Yosys script and the blackboxes of the kit's cells that let Yosys write build/sequencer/gcdac_sequencer.spice. |
| benches/ | ngspice decks, one per bench, benches/design.toml with the crossing corners and the benches outside CI, and the Icarus driver that converts codes on the model. |
| measure/ | The ratio, zero, codes, model and logic command benches, their deck generator, the model's fit and their arithmetic. |
| scripts/ | The generators of the README's results table, the datasheet's figure table and plots, and the conversion plot. |
| tests/ | Unit tests of measure/, flow/ and scripts/ with their inputs in tests/cases/, and the planted faults in tests/faults/. |
| signoff/ | The sign-off configurations (the macro, and the drawn core alone), the locked limits and the pending list. |
| doc/ | The datasheet, the design review table, design notes and failures met. |

## Pins

| Pin | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vrefh, vrefl | in | 0.9 V and 0.3 V references switched onto Cs |
| vcm | in | 0.3 V quiet reference for both op-amp inputs, the tracking top plate and the parked trim units |
| clk | in | 8 MHz, 50% duty |
| rst_n | in | asynchronous assert, released through a two-flop synchroniser, after which the wake count and a conversion of the cleared code follow; hold low 2 us after vdd reaches 1.08 V with clk running (doc/notes/startup_recovery.md) |
| pd | in | power-down, active high: acts on the analog at once and sets the sequencer's power-down synchroniser asynchronously, which releases through two flops; clk may stop as soon as pd rises (doc/notes/powerdown.md) |
| load | in | sampled on rising clk while busy is low or at the edge that ends cycle 8; held high, conversions repeat |
| code[7:0] | in | latched when load is sampled |
| trim[3:0] | in | static ratio trim, eight nominal units on each plate at code 8. On the extracted core the codes bench's trials move midscale DNL by 0.31 to 0.35 LSB a step at tt (0.31 to 0.34 at ss_cold, 0.33 to 0.36 at ff_hot), and without mismatch the search ends at 9 at tt and ff_hot and at 8 at ss_cold (CI run of 2729214) |
| out | out | held output into 2 pF in parallel with 100 kohm to 0.6 V, valid 250 ns after the first busy fall. Released (high impedance) in Off and Waking and from power-up until the first swap, when the load sets it: from 2 us after vdd reaches 1.08 V it is within 1.4 LSB of the load's level, and it rises to that level with the supply ramp without a peak at tt. At the first swap after release it jumps up above the receiver's level for 6 to 11 ns (to 0.93 V at ff_hot) and 160 to 200 ns after the swap it is within 0.5 LSB of where it stands 0.6 us after the swap. The first value held after a release falls through its hold period, and out comes within 0.5 LSB of the level that it keeps only after the first refresh, 1.125 us after the first swap. Two cycles after the first swap after reset out is within 0.43 LSB of ideal (function_corners), and 0.6 us after the first swap out stands 0.35 to 0.66 LSB below 0x00's ideal (wake bench), while still falling, which is not the level that it keeps. Settling after full-scale swaps in Running is in doc/notes/hold_loop.md (CI run of 2729214, extracted core and other blocks' schematics) |
| busy | out | high from the load edge to the edge that ends cycle 8, and from pd rising (or rst_n rising) to the first swap after the wake count |

Without a load the sequencer reconverts the latched code with busy low, so the hold capacitors are
refreshed. A load aborts such a refresh and starts cycle 0.

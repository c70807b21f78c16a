# Sequencer design notes

The sequencer is 28 flip-flops and 51 other cells of the SG13G2 library. A 3-bit counter holds the bit index, two flops mark the reset cycle and the track cycle, and the latched code feeds dbit through an 8-to-1 multiplexer into a flop on the falling clock edge. Two synchronisers, a 5-bit wake counter and a flop for drive make up the power-down.

## Ports

Yosys writes the subcircuit of build/sequencer/gcdac_sequencer.spice with its ports in the order of the RTL, which is the order in which gcdac_channel instantiates it:

| Order | Port | Dir | Launched on |
|---|---|---|---|
| 1 | clk | in | |
| 2 | rst_n | in | asynchronous assert |
| 3 | pd | in | asynchronous assert |
| 4 | load | in | |
| 5 to 12 | code0 to code7 | in | |
| 13 | busy | out | rising clk, and at once by pd or rst_n |
| 14 | dbit | out | falling clk |
| 15 to 18 | rst_cyc, track, sel, soft | out | rising clk |
| 19 | drive | out | rising clk, and low at once by pd or rst_n |
| 20, 21 | vdd, vss | supply | added by the Makefile |

## Power-down and wake-up

The reset synchroniser (sync) is cleared by rst_n and gives run_n. The power-down synchroniser (awake) is cleared at once by pd high or rst_n low and releases through two flops on rising clk, as the reset synchroniser does. Its output ready is the asynchronous reset of every control flop, so a pd pulse that starts and ends between two rising edges still takes the sequencer through Off and the wake count, and nothing needs clk to enter Off. Both synchronisers release at the same two edges after rst_n rises, so ready is never high while run_n is low.

| State | Entered by | busy | drive | rst_cyc, track, soft, dbit | sel and latched code |
|---|---|---|---|---|---|
| Reset | rst_n low, at once | low | low | low | cleared |
| Off | pd high, at once, or rst_n released with pd high | high | low | low | kept, a load is taken whenever clk runs |
| Waking | the edge that releases ready | high | low | low | kept, a load is taken |
| Running | the edge that starts cycle 0 of the wake conversion | as before | high from the first swap | as before | as before |

The wake count is WAKE_CYCLES clk cycles (8, a parameter of the RTL with its reason beside it) from the edge that releases ready to the edge that starts cycle 0 of the wake conversion. With clk running, rst_cyc therefore rises at the 10th rising edge after pd falls or after rst_n rises. The wake conversion converts the latched code, which is 0x00 after a reset unless a load came after it. At the edge that ends its cycle 8 the hold swaps, busy falls and drive rises. busy is the AND of run_n and the running busy flop, which ready sets, so busy is high from pd rising to the first swap and low in reset at once. The flow's timing includes the recovery and removal checks of the flops that ready clears.

## Bench of the sequencer

The Icarus bench (rtl/gcdac_sequencer_tb.sv) compares every output after every clock edge with a cycle-level reference that follows the four states. It also checks the bit order, the refresh, held and ignored loads, an abort and a reset in mid-conversion, and every power-down case of the bench around the model below. At pd rising and rst_n falling it checks 1 ns later that rst_cyc, track, soft, dbit and drive are low and that busy and sel are right, with clk running or not. After each release it counts the rising edges to rst_cyc (exactly WAKE_CYCLES + 2), checks busy high and drive low through them and through the wake conversion, the bits of the wake conversion and busy, drive and soft at its swap. We run the same bench on the synthesised netlist with the kit's Verilog (`make gate-test`). The netlist is synthesised at the default wake count, which the bench states beside its own constant.

## Bench around the model

The bench around the model (rtl/gcdac_model_tb.sv) drives gcdac_model, which holds the sequencer RTL, with the model's default block figures at trim 8, vrefh 0.9 V and vrefl and vcm at 0.3 V, and vrelease at 0.6 V. A cycle-level reference follows the sequencer through reset, Off, Waking and running. At every rising edge the bench compares rst_cyc, track, busy, sel, soft and drive with the reference, checks the bit that the new cycle averages in (dbit, and the level that the model took for it) and compares dac_out at the end of the closing cycle with the cyclic average of the bits so far, which is vcm after the reset cycle. After every hold swap out must lie within 0.5 LSB of vrefl + (vrefh - vrefl) code / 256. Each hold cap tracks from its own last level, so a code's out settles once both caps have tracked it twice. From the fourth swap in a row of one code on, a refresh must repeat the level before it within 0.01 LSB. While drive is low out must equal vrelease. out may move only at a swap and when it is released. The scenarios are:

- reset, release through the synchroniser and the wake count, and the wake conversion of the cleared code
- a single load of each of the 256 codes, followed by three whole refreshes, with busy high from the load edge to the edge that ends cycle 8
- load pulses during busy in cycles 0, 1, 4 and 7, and load held over the edges that end cycles 0 to 7, all of which are ignored
- load held high over four conversions with a fresh code for each, busy high throughout
- a load in each of cycles 0 to 7 of a refresh, which aborts it without a swap
- rst_n asserted in cycle 4 with dbit high, and in the high half of cycle 8 and released with load held high through part of the wake count
- pd raised in each of cycles 0 to 8 of a conversion and of a refresh, in the low half of even cycles and the high half of odd ones, held for three cycles
- pd pulses of 16 ns and 31 ns between two rising edges, in cycle 4 of a refresh and in the high half of cycle 8
- a load during Off and a load during the wake count, each of which sets the code of the wake conversion
- clk stopped as pd rises and two cycles after, for 20 cycles, and clk stopped while pd falls
- pd and rst_n in both orders of assertion and of release

After each pd rise and rst_n fall, the controls and drive must be low and out released 1 ns later. After each release the bench counts the rising edges to rst_cyc (exactly the model's WAKE_CYCLES + 2) and checks busy high, drive low and out at vrelease through the wake count and the wake conversion, the code converted, and busy low, drive high and out at its level at the first swap.

The model's defaults (the fit at tt, doc/notes/model.md) put dac_out within 0.313 LSB of its cyclic average and out within 0.207 LSB of ideal in this bench at c59c08e. A wrong bit moves a level by 1 LSB or more, so 0.5 LSB separates the two with room for a refit of the figures. If a fitted set leaves out more than about 0.4 LSB from ideal at trim 8, the tolerance must be set again from that set's error.

The reset test (rtl/gcdac_reset_tb.sv) counts unknown outputs, an X or Z on busy, dbit, rst_cyc, track, sel, soft or drive and an out that is not a finite number. It looks at every clock edge, 1 ns after it, 1 ns after every edge of pd and fall of rst_n and at every change of an output, from the first release through refreshes, single loads, a load held during busy, an abort, load held high over three conversions, a second reset asserted in cycle 4, pd in mid-conversion, a short pd pulse, loads during Off and Waking, clk stopped with pd high, and pd and rst_n in both orders. code is unknown whenever load is low, and load is unknown in reset, so that an output that takes either at the wrong time shows up as unknown. The model gives out as no number while drive is unknown.

`make logic` runs both into build/logic with `python3 -m measure.logic`, which signoff runs as the bench logic. It prints `failures` (the failed checks of the bench plus the unknown outputs of the reset test, row logic_bench) and `unknown_outputs` (row logic_unknown). It exits 1 when a compile or a run fails or a log does not end with its summary line. Two planted faults aim at logic_bench. tests/faults/bits_msb_first.patch launches the bits MSB first, and tests/faults/pd_sync_without_set.patch samples pd on rising clk instead of letting it clear the power-down synchroniser at once.

| Run at commit c59c08e | Checks | Failures | Reset test observations | Unknown outputs |
|---|---|---|---|---|
| `signoff sim signoff/gelcycledac.toml logic --corner tt --samples 0` | 165510 | 0 | 2008 | 0 |
| The same in a copy with bits_msb_first.patch applied | 165508 | 23203 | 2001 | 0 |
| The same in a copy with pd_sync_without_set.patch applied | 165337 | 988 | 1928 | 0 |
| `make rtl-test` (sequencer bench on the RTL) | 13667 | 0 | | |
| `make gate-test` (the same bench on the Yosys netlist) | 13758 | 0 | | |
| `make rtl-test` in the copy with pd_sync_without_set.patch | 13476 | 975 | | |

Before power-down, at commit ccf5092, the logic bench made 83643 checks with no failure and the
reset test 705 observations with no unknown output, and bits_msb_first gave 13565 failures.

These are runs of the RTL and the real-number model, with no netlist. Under bits_msb_first the failures are the bit of each cycle, dac_out after every cycle and out after every swap. Under pd_sync_without_set the short pulses are missed, and with clk stopped as pd rises the controls, drive and out stay as they were. We also ran both benches by hand on a scratch copy with the reset of drive removed, which gave 113 unknown outputs.

## Failures met

- **soft is a keyword.** IEEE 1800-2012 made `soft` a keyword, so Icarus with `-g2012` rejected the port. We read both files under `` `begin_keywords "1800-2009" ``. Slang accepts the same directive. Yosys writes the port as the escaped name `\soft` in Verilog and as plain `soft` in SPICE.
- **$isunknown on a concatenation.** Icarus 13 returned 1 for `$isunknown` of a concatenation of known bits, and the bench reported unknown outputs during reset. The bench now compares the XOR reduction of the outputs with `1'bx`.
- **Exit code and last line.** `$fatal` prints its own lines after any summary. The bench calls `$fatal` on a failure and prints the `N passed, N failed` line from a `final` block, which runs after it.
- **Outputs without drivers after mapping.** `check -assert` failed after `dfflibmap` because Yosys did not know the directions of the kit cells' pins. The script now reads the Liberty file with `read_liberty -lib` first.
- **SPICE netlist of the cells.** Yosys' write_spice orders each instance's pins as the module it knows, and for a cell read from Liberty that is the Liberty order, not the kit's SPICE order. The Makefile therefore reads blackboxes written from the kit's `.subckt` lines (digital/kit_stubs.awk), and adds the vdd and vss pins, which neither view carries, with sed. The netlist has the same 50 instances and connections as the one our earlier hand-written converter produced.
- **The MSB-first fault no longer applied.** Its context line was the old dbit line, so the patch was made again with the same slip on the new line (launch bit 7 - count).
- **A pulse that ended on the edge.** The first short pd pulse of the sequencer bench began a quarter period after a falling edge and lasted a quarter period, so it ended on the rising edge itself, and the reference and the RTL took that edge differently (25 failures). The pulses now last an eighth of a period.
- **Reset without an edge.** A variable declared with the value 0 gives no negedge at time 0, so the new synchroniser and drive stayed unknown until the first rising clk, and out moved away from a swap at 62.5 ns. The benches now assert rst_n from the initial block at time 0.
- **out through NaN.** With out as a continuous assignment of drive, held and vrelease, Icarus passed out through NaN for a moment each time drive fell (7 unknown outputs in the reset test). out is now set by a procedure, and starts as NaN so that a drive that never leaves X shows up.

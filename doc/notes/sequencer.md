# Sequencer design notes

The sequencer is 19 flip-flops and 31 other cells of the SG13G2 library. A 3-bit counter holds the bit index, two flops mark the reset cycle and the track cycle, and the latched code feeds dbit through an 8-to-1 multiplexer into a flop on the falling clock edge. The state right after reset (count 0 with neither rst_cyc nor track) behaves like the end of cycle 8, so the first edge after the synchroniser releases starts a cycle 0.

The Icarus bench compares every output after every clock edge with a cycle-level reference. It also checks the bit order, the refresh, held and ignored loads, an abort and a reset in mid-conversion. We run the same bench on the synthesised netlist with the kit's Verilog (`make gate-test`).

## Bench around the model

The bench around the model (rtl/gcdac_model_tb.sv) drives gcdac_model, which holds the sequencer RTL, with the model's default block figures at trim 8, vrefh 0.9 V and vrefl and vcm at 0.3 V. A cycle-level reference follows the sequencer. At every rising edge the bench compares rst_cyc, track, busy, sel and soft with the reference, checks the bit that the new cycle averages in (dbit, and the level that the model took for it) and compares dac_out at the end of the closing cycle with the cyclic average of the bits so far, which is vcm after the reset cycle. After every hold swap out must lie within 0.5 LSB of vrefl + (vrefh - vrefl) code / 256, and a refresh must repeat the level before it within 0.01 LSB. out may move only at a swap. The scenarios are:

- reset, release through the synchroniser and the refresh of the cleared code
- a single load of each of the 256 codes, followed by a whole refresh, with busy high from the load edge to the edge that ends cycle 8
- load pulses during busy in cycles 0, 1, 4 and 7, and load held over the edges that end cycles 0 to 7, all of which are ignored
- load held high over four conversions with a fresh code for each, busy high throughout
- a load in each of cycles 0 to 7 of a refresh, which aborts it without a swap
- rst_n asserted in cycle 4 with dbit high and in the high half of cycle 8, released once with load low and once with load high

After each rst_n assertion the six outputs must be low at once, out must keep its level and stay a number, and the first cycle 0 (or the held load) must come at the third rising edge after release.

The model's defaults (the fit of the model bench at tt, doc/notes/model.md) put dac_out within 0.137 LSB and out within 0.169 LSB of ideal over the 256 codes at trim 8 (the model's equation evaluated in Python, as in tests/test_model.py). Before that fit the defaults held an op-amp gain of 1882 and gave 0.149 and 0.285 LSB. A wrong bit moves a level by 1 LSB or more, so 0.5 LSB separates the two with room for a refit of the figures. If a fitted set leaves out more than about 0.4 LSB from ideal at trim 8, the tolerance must be set again from that set's error. Every conversion starts with a reset cycle, so the model gives a code the same out after each refresh whatever its figures, and 0.01 LSB covers no more than rounding.

The reset test (rtl/gcdac_reset_tb.sv) counts unknown outputs, an X or Z on busy, dbit, rst_cyc, track, sel or soft and an out that is not a finite number. It looks at every clock edge, 1 ns after it and at every change of an output, from the first release through refreshes, single loads, a load held during busy, an abort, load held high over three conversions and a second reset asserted in cycle 4. code is unknown whenever load is low, and load is unknown in reset, so that an output that takes either at the wrong time shows up as unknown.

`make logic` runs both into build/logic with `python3 -m measure.logic`, which signoff runs as the bench logic. It prints `failures` (the failed checks of the bench plus the unknown outputs of the reset test, row logic_bench) and `unknown_outputs` (row logic_unknown). It exits 1 when a compile or a run fails or a log does not end with its summary line. The planted fault tests/faults/bits_msb_first.patch launches the bits MSB first.

| Run at commit ccf5092 | Checks | Failures | Reset test observations | Unknown outputs |
|---|---|---|---|---|
| `signoff sim signoff/gelcycledac.toml logic --corner tt --samples 0` | 83643 | 0 | 705 | 0 |
| The same in a copy with bits_msb_first.patch applied | 83634 | 13565 | 705 | 0 |

These are runs of the RTL and the real-number model, with no netlist. Under the fault the failures are the bit of each cycle, dac_out after every cycle and out after every swap. We also ran both benches by hand on scratch copies of the sequencer with one line changed each. Taking load during busy, dropping busy a cycle early, a one-flop synchroniser, dbit without its reset, sel or soft held still, and latched taking code only while busy was low all gave failures above zero. Removing the reset of sel, latched or busy gave unknown outputs in the reset test.

## Failures met

- **soft is a keyword.** IEEE 1800-2012 made `soft` a keyword, so Icarus with `-g2012` rejected the port. We read both files under `` `begin_keywords "1800-2009" ``. Slang accepts the same directive. Yosys writes the port as the escaped name `\soft` in Verilog and as plain `soft` in SPICE.
- **$isunknown on a concatenation.** Icarus 13 returned 1 for `$isunknown` of a concatenation of known bits, and the bench reported unknown outputs during reset. The bench now compares the XOR reduction of the outputs with `1'bx`.
- **Exit code and last line.** `$fatal` prints its own lines after any summary. The bench calls `$fatal` on a failure and prints the `N passed, N failed` line from a `final` block, which runs after it.
- **Outputs without drivers after mapping.** `check -assert` failed after `dfflibmap` because Yosys did not know the directions of the kit cells' pins. The script now reads the Liberty file with `read_liberty -lib` first.
- **SPICE netlist of the cells.** Yosys' write_spice orders each instance's pins as the module it knows, and for a cell read from Liberty that is the Liberty order, not the kit's SPICE order. The Makefile therefore reads blackboxes written from the kit's `.subckt` lines (digital/kit_stubs.awk), and adds the vdd and vss pins, which neither view carries, with sed. The netlist has the same 50 instances and connections as the one our earlier hand-written converter produced.

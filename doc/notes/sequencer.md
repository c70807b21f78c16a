# Sequencer design notes

The sequencer is 19 flip-flops and 31 other cells of the SG13G2 library. A 3-bit counter holds the bit index, two flops mark the reset cycle and the track cycle, and the latched code feeds dbit through an 8-to-1 multiplexer into a flop on the falling clock edge. The state right after reset (count 0 with neither rst_cyc nor track) behaves like the end of cycle 8, so the first edge after the synchroniser releases starts a cycle 0.

The Icarus bench compares every output after every clock edge with a cycle-level reference. It also checks the bit order, the refresh, held and ignored loads, an abort and a reset in mid-conversion. We run the same bench on the synthesised netlist with the kit's Verilog (`make gate-test`).

## Failures met

- **soft is a keyword.** IEEE 1800-2012 made `soft` a keyword, so Icarus with `-g2012` rejected the port. We read both files under `` `begin_keywords "1800-2009" ``. Slang accepts the same directive. Yosys writes the port as the escaped name `\soft` in Verilog and as plain `soft` in SPICE.
- **$isunknown on a concatenation.** Icarus 13 returned 1 for `$isunknown` of a concatenation of known bits, and the bench reported unknown outputs during reset. The bench now compares the XOR reduction of the outputs with `1'bx`.
- **Exit code and last line.** `$fatal` prints its own lines after any summary. The bench calls `$fatal` on a failure and prints the `N passed, N failed` line from a `final` block, which runs after it.
- **Outputs without drivers after mapping.** `check -assert` failed after `dfflibmap` because Yosys did not know the directions of the kit cells' pins. The script now reads the Liberty file with `read_liberty -lib` first.
- **SPICE netlist of the cells.** Yosys' write_spice orders each instance's pins as the module it knows, and for a cell read from Liberty that is the Liberty order, not the kit's SPICE order. The Makefile therefore reads blackboxes written from the kit's `.subckt` lines (digital/kit_stubs.awk), and adds the vdd and vss pins, which neither view carries, with sed. The netlist has the same 50 instances and connections as the one our earlier hand-written converter produced.

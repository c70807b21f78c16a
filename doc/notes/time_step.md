# Time step of the conversion benches

The benches that run conversions (ratio, codes, zero, macro, offset) cap the transient step at
0.5 ns. We chose it from the midscale DNL after trim that the ratio bench gives at tt without
mismatch (schematic, `signoff sim signoff/gelcycledac.toml ratio --corner tt --samples 0` with the
step changed in the deck):

| Maximum step | dnl_after_trim_lsb | CPU |
|---|---|---|
| 0.5 ns | 0.1462 | 111 s |
| 0.125 ns | 0.1524 | 169 s |

An earlier run at 2 ns (0.1595 LSB, 80 s) used a previous op-amp netlist and is not comparable,
so it is left out. The 0.5 ns step is within 0.006 LSB of the one at a quarter of it, against 0.02 LSB allowed. Note
that CPU time hardly follows the step. Most time points fall on clock and switch edges, where the
step is set by the truncation error and not by the cap.

# Capacitor array

Cs and Cf are each four 250 fF cap_cmim units, so a common-centroid ABBA placement can follow. Cs
carries eight fixed trim units and Cf carries fifteen switched ones in groups of 1, 2, 4 and 8, so
trim code 8 makes the plates equal. Every top plate (PLUS) is on the summing-node side (ctop for Cs,
sum for Cf, the group nets for the trim units), so the MIM bottom-plate parasitic always sits on a
driven node. The hold capacitors Ch_a and Ch_b use the same large unit.

## Capacitors

| capacitor | w = l (um) | tt | ss_cold (wcs) | ff_hot (bcs) |
|---|---|---|---|---|
| large unit | 12.855 | 249.9 fF | 274.7 fF | 225.2 fF |
| trim unit u | 1.14 (now 1.145) | 2.132 fF | 2.327 fF | 1.937 fF |
| Cs, four units and 8u | | 1016.8 fF | 1117.2 fF | 916.3 fF |
| Cf at trim code 8 | | 1016.8 fF | 1117.2 fF | 916.3 fF |

A trim step is u over Cf, 0.21% of the ratio. The small units are now 1.145 um, the smallest that
the kit's MIM area rule allows (doc/notes/floorplan.md), which makes u about 0.9% larger. The
figures of this note were taken with 1.14 um units.

## Parasitic estimates

These estimates served the schematic until the core was drawn. The array's schematic no longer
carries them, and the benches simulate the extracted core instead (doc/notes/floorplan.md).

The MIM bottom plate is Metal5, taken 0.6 um past the top plate. With the kit's extraction figures
for Metal5 to substrate (7.1 aF/um2 and 27.5 aF/um of edge) a large unit has about 3.0 fF and a trim
unit about 0.3 fF. The edge term overstates plates that sit inside an array, so these are upper
estimates. Cs puts 14.3 fF on cbot, Cf with its fifteen units puts 16.4 fF on dac_out, and each hold
capacitor 11.9 fF on its bottom plate.

| net | wire estimate | total stray |
|---|---|---|
| ctop | 0.8 fF | 2.74 fF at tt, 2.90 fF at ss_cold, 2.60 fF at ff_hot |
| sum | 3 fF | 6.0 fF at tt, trim code 8, op-amp input not included |
| cbot | 3 fF | plus the 14.3 fF of bottom plates and three tgates |
| dac_out | 6 fF | 52 fF at tt beyond Cf and its eight on units, in phase 1 at trim code 8 |

The stray figures come from a small-signal run of the array with the other plate of the capacitor
held, less the capacitors alone. The ctop stray gives an offset ratio 1 + Cp/Cs of 1.0027 at tt.

## Charge sharing

`benches/array.sp` runs the array around the DAC op-amp and its bias, with the gates driven by
pulse sources. Eight reset cycles come first, then bits 1, 0 and 0 at trim code 8. Each y is the
held value in the following phase 1. Settling is counted from the start of the phase to the last
time dac_out (or the voltage across Cs in phase 1) sits more than 0.05 LSB from its final value.

| figure | tt | ss_cold |
|---|---|---|
| y0, after reset (V) | 0.30207 | 0.30145 |
| y1, bit 1 (V) | 0.60156 | 0.60110 |
| y2, bit 0 (V) | 0.45125 | 0.45086 |
| y3, bit 0 (V) | 0.37614 | 0.37578 |
| error1_lsb, error2_lsb, error3_lsb | 0.66, 0.53, 0.49 | 0.47, 0.37, 0.33 |
| settle_p1_ns, 0.6 V step across Cs | 21.6 | 38.3 |
| settle1_ns, settle2_ns, settle3_ns | 39.0, 35.6, 31.3 | 48.4, 46.0, 40.1 |
| step1_mv, as p2e and p2 open | 1.03 | 0.73 |

The errors fall towards about 0.45 LSB at tt. They are the halved reset error plus a fixed charge
added every cycle, described below. Halving the resistance of p2 and p2e moved the phase 2 settling
at ss_cold by less than 1 ns, so the op-amp sets it, not the switches.

## Switch charge

The charge that matters is what reaches the Cf island (sum and everything on it after p2e opens).
p2e closes onto ctop and sum, both on the island, and takes its channel charge from them. Half of
that deficit ends up on Cs and leaves with ctop when p2e opens, and the half of the channel that p2e
returns to sum on opening makes up the rest. So p2e cancels itself. The charge p1e leaves on ctop as
it opens has no such partner. Half of it stays on Cf, about +0.5 mV of dac_out a cycle at tt, which
adds up to about +1 mV (0.45 LSB) at the end of a conversion, the same for every code. rste opens
only in the reset cycle, whose error is halved by each of the eight bit cycles that follow.

## Leakage

At ff_hot, with sum held at 0.3 V and dac_out at 0.9 V, the off reset switch passes 0.5 pA, which
moves dac_out by 0.0002 LSB over 1.125 us. All leakage into sum from the array is 7.8 pA with every
trim group on (0.004 LSB over 1.125 us). The op-amp input adds its own gate current, 121 pA at ff_hot
at 0.3 V in a run of the op-amp alone.

## Failures and fixes

- **Trim switch gate leakage.** The first trim switches were 0.3u/0.2u. At ff_hot an on NMOS with
  its channel at 0.3 V leaks 44 pA through its gate, and three on groups put 133 pA into sum
  (0.064 LSB over 1.125 us). The trim pins are static, so these switches need neither speed nor low
  injection. We made them the smallest device, 0.15u/0.13u (1.9 pA each, 15 kohm at ss_cold, 0.3 ns
  with the eight-unit group).
- **Top-plate switch charge.** p1e and p2e were first given equal sizes in the belief that p2e takes
  back what p1e leaves on ctop. The array bench showed a fixed +0.5 mV a cycle, and its dependence on
  the p1e width (0.52, 0.38 and 0.29 mV for 1, 0.7 and 0.5 um at tt) showed it is p1e's charge alone.
  A narrower p1e cuts it, but at 0.5 um the Cs phase 1 settling at ss_cold took 58.8 ns of the 59 ns
  phase and at 0.7 um 53.1 ns. We kept 1 um (38.3 ns) and left the offset of about 0.45 LSB in the
  error budget. A dummy switch on ctop would cancel it but would break the 3 fF limit on ctop.

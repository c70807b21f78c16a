# Op-amp design notes

The op-amp is a PMOS-input folded cascode into a PMOS common-source second stage, Miller-compensated
with a MIM capacitor and an rppd nulling resistor.

## Mirror-loaded first stage ran out of headroom

A first stage with an NMOS mirror load and an NMOS second stage reached only 63 dB at 0.3 V out at tt.
Its output sits at the vgs of the NMOS second stage, about 0.37 V at tt and 0.30 V at ff_hot, and a
low-voltage cascode in the mirror needs more than that. At ff_hot the cascode fell into triode and the
gain dropped to 56 dB. We moved to the folded cascode, whose output sits one PMOS vsg below vdd, and
to a PMOS second stage at l=0.18u, which keeps its gate capacitance near 60 fF.

## Output-side cascode at ff_hot

The first-stage output rests at vdd minus the vsg of xm8, only 0.37 V at ff_hot, and the top mirror
and its cascode must share it. The triode device that sets vcp drops more at ff_hot than at ss_cold,
so the cascode fell to 0.07 V there. We put the top mirror and both cascodes in weak inversion and
sized the triode device for 0.11 V at ss_cold and 0.22 V at ff_hot.

## Bandwidth spread with the constant-gm bias

The reference current runs at 0.63 times its typical value at ss_cold and 1.41 times at ff_hot.
With the MIM spread on top, the crossover moves by a factor of 1.9 between those corners, while the
hold loop needs its phase margin at ff_hot and the DAC phase 2 needs 55 MHz at ss_cold. With 200 uA
the tightest case reached 54 MHz (phase 2, ss_cold, 0.9 V). We raised the sinks and the second stage
so that the op-amp draws 228 uA at tt. The input pair and the output device run in weak inversion, so
their gm follows the rppd of the reference. This leaves 66 MHz and 63 degrees in the tightest cases.

## Slew

Slewing the Miller capacitor is limited by the 26 uA of the fold sinks, and the falling output by the
157 uA of xm9. Into 2.3 pF plus the 1 pF feedback capacitor, the output slews 37 V/us at tt and 24 V/us
at ss_cold. Reaching 50 V/us at tt would take about 30 uA more.

## Loop benches

The DC servo that holds the summing node had too little authority at ff_hot. Leakage into the node
held dac_out at 0.1 V when 0.3 V was asked for. It now has a gain of 1000 into 100 Mohm, and 1 Gohm
shunts with a nodeset make the operating point converge without the transient fallback.

## Compensation as instance parameters

The Miller capacitor side (miller_side, default 21u, 0.66 pF) and the nulling resistor length
(nulling_length, default 19u, about 5 kohm) are instance parameters. The DAC op-amp in gcdac_core
takes the defaults. The hold op-amp takes 33u and 22u (1.6 pF, about 6 kohm) through gcdac_holdamp
in cells/gcdac_trackhold.spice, for the soft state of the hold loop (doc/notes/hold_loop.md).

## Operating point at the corners

The sizing comments in the cell give these figures with their corner. They come from the deck that
`signoff sim benches/design.toml opamp --corner tt --samples 0` writes, on the schematic, with 0 V
sources put in series with xmt, xm3, xm8 and xm9 in a copy of its cells and only the operating point
at out = 0.6 V run. ss_cold and ff_hot are the same deck with that corner's model sections,
temperature and supply. The full opamp bench did not finish at tt within 12 minutes on a loaded
machine, so its AC and slew figures were not rerun.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Tail current (xmt) | 35.6 uA | 21.4 uA | 51.5 uA |
| Voltage across the tail | 0.48 V | 0.31 V | 0.65 V |
| Fold sink current (xm3) | 26.1 uA | 17.3 uA | 36.1 uA |
| Voltage across the sinks (fold_n) | 0.30 V | 0.19 V | 0.42 V |
| Voltage across the top pair (xm5) | 0.18 V | 0.12 V | 0.23 V |
| First-stage output below vdd | 0.46 V | 0.53 V | 0.39 V |
| Output stage current (xm9) | 161 uA | 105 uA | 222 uA |

## Failure: phase margin in reset on the extracted core

The first whole sign-off run with the drawn core (a clean clone of commit c2915d8) missed
pm_reset_ends at ff, 1.32 V and -40 C: 59.04 deg against 60, where the schematic had given 62.5 deg.
The drawn output and first-stage nets carry 27 fF and 12 fF of wiring (doc/notes/floorplan.md), which
lowers the second pole, and in reset the loop has a feedback factor of 1, so it crosses highest.

We reran the nine dac_loop decks of that run in plain ngspice with one device of the extracted
netlist changed. At ff and -40 C a 22 um or 23 um Miller capacitor gave 61.1 or 63.0 deg, but it
cuts the crossover everywhere, and ugb_phase2 at ss and 85 C had only 69 MHz against 55. A longer
nulling resistor made it worse (21 um, 47.6 deg). A shorter one lifted the reset margin and cost
less crossover:

| Nulling rppd | Worst pm (reset, ff, -40 C) | Worst ugb (phase 2, ss, 85 C) |
|---|---|---|
| 19 um, as drawn then | 59.0 deg | 69.1 MHz |
| 18 um | 64.6 deg | 63.2 MHz |
| 17 um | 69.6 deg | 58.6 MHz |

We took 18 um, which leaves about the same share of margin on both rows. The DAC op-amp's default
nulling_length is 18u in the cell and in the layout. The hold op-amp keeps its own 22u. After the
change `signoff sim signoff/gelcycledac.toml dac_loop` on the redrawn core read 64.6 deg and
63.2 MHz as the worst values at the three corners and both temperature ends. The crossing corners of
doc/notes/crossings.md were not run again with this change.

## Power-down and the split output stage

en low pulls ibias and vcp to vdd and vbn and vcn to 0 V, and out_en pulls stage1 to vdd, so the
op-amp draws no current in Off. The cell also brings out stage1, xm8's gate (gate_p), vbn, xm8's
drain (out), xm9's drain (sink) and the Miller plate (miller), so that the hold can release its
output (doc/notes/powerdown.md). The DAC op-amp joins them as before inside gcdac_core, and the
drawn core only gained the five power-down switches. th_loop, with the hold's release switches in the loop, reads 68.8 deg at ss_cold, 74.6 deg at tt
and 74.2 deg at ff_hot over the soft and hold states (CI run of 2729214, schematic).

# Bias reference design notes

The reference is a PMOS beta multiplier (K = 4, rppd in the source of the wide device) with an NMOS
mirror, two 10 uA sinks, and a start-up that pulls the PMOS gates down while the NMOS gates are low.

## Strong-inversion core

Our first core ran in strong inversion, where the current goes with 1/(mobility x R^2). It gave
12 uA at ss_cold against 27 uA at ff_hot. We moved the core into weak inversion, with the same device
type and current density as the op-amp input pairs. Their gm then follows 1/R. The current still
spreads from 0.63 to 1.41 of typical, because a weak-inversion current goes with T/R.

## Narrow sink devices

Sinks drawn as single 0.67 um devices beside 2 um core devices delivered 11% less than their ratio at
ss_cold, from the narrow-width threshold shift. Every NMOS in the mirror now uses the same 2 um finger.

## Start-up sense

Once the core moved into weak inversion, its NMOS gate sat low enough that the 0.5 um sense device
left the start-up node at 50 mV. We widened the sense device to 2 um, which holds the node below
10 mV at ff_hot.

## Start-up bench

The start-up bench (benches/startup.sp) starts the bias in its zero-current state, with pgate and
degen at vdd and ngate at 0 held by .ic while the operating point is solved, and the supply at 0.3 V.
The supply then rises at the slope of a 1 us or a 1 ms ramp from 0 V. settle_us counts from the supply
reaching its final value, so it is negative when the currents settle during the slow ramp, and a
reference that does not start, or starts outside 5 to 20 uA, prints 99.

An earlier version started every node at 0 V with the supply at 0 V (uic). As vdd rose, pgate stayed
near 0 V and turned the PMOS mirror fully on, so the reference started whatever the start-up branch
did. With the pull-down xmst disabled (gate on vss) that version still read 10.13 uA and 3 ns at tt.

From the zero-current state, with and without the start-up pull-down (`make startup-without-kick`,
which reruns the startup decks at each corner with the gate of xmst on vss, schematic):

| corner | with start-up, 1 us ramp | with start-up, 1 ms ramp | without, 1 us ramp | without, 1 ms ramp |
|---|---|---|---|---|
| tt | 10.13 uA, settled 0.003 us after the ramp | 10.13 uA, settled 18.7 us before its end | 10.13 uA, 0.17 us | run stopped at 30 us, timestep too small at pgate |
| ss_cold | 6.41 uA, 0.008 us | 6.41 uA, 13.1 us before its end | 0.001 uA, no start | no start |
| ff_hot | 14.25 uA, 0.001 us | 14.25 uA, 24.8 us before its end | 14.25 uA, 0.001 us | 14.25 uA, 24.8 us before its end |

So the bench shows the start-up branch at work at ss_cold, where the reference stays off without
it, and on the slow ramp at tt. At ff_hot the loop starts from leakage alone, because a
weak-inversion beta multiplier with K = 4 has a loop gain above one at very low current, and there
the bench cannot tell whether the branch works. We keep the branch because silicon leakage gives no
such guarantee at every corner.

## Power-down

pd pulls pgate and degen to vdd and ngate to 0 V through minimum switches, turns the start-up's
pull-up off and holds kick at 0 V, so in Off the cell draws leakage only and the start-up does not
fight the power-down switch. The startup bench wakes the bias from Off with vdd up
(bias_startup_off). A copy whose pgate pull-up stayed on read 99, the figure of a bias that never
started. The whole of the power-down is in doc/notes/powerdown.md.

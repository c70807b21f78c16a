# Bias reference design notes

The reference is a PMOS beta multiplier (K = 4, rppd in the source of the wide device) with an NMOS
mirror, two 10 uA sinks, and a start-up that pulls the PMOS gates down while the NMOS gates are low.
These are the problems we met on the way and what we changed.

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
10 mV at ff_hot. In simulation the core also starts without the start-up branch, through gmin and
coupling on the supply ramp, so the start-up bench does not show that branch at work. We keep it
because silicon leakage gives no such guarantee.

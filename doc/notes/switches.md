# Switches

The output-side switches (Cs bottom plate to dac_out, hold tracking, hold full) are transmission gates
(`gcdac_tgate`, wn=6u wp=12u l=0.3u). The switches on the summing-node side pass 0.3 V and are single
NMOS devices. At ss_cold the NMOS gate sees only 0.48 V of gate-source voltage at 0.6 V, and the PMOS
0.6 V, so a minimum-length gate barely conducts in mid-range. The kit's threshold falls with channel
length (reverse short-channel effect), and we chose the length from that.

## Threshold against length

We ran plain ngspice with `mos_ss` at -40 C on 1 um wide devices, source at 0.6 V, NMOS body at
0 V and PMOS body at 1.08 V. For the threshold the drain sat 50 mV from the source. The first pair of
columns is the PSP operating-point `vth` at |vgs| = 0.4 V, and the second pair is the |vgs| that gives
100 nA x W/L. The last pair is the on-resistance with the gate at the rail (0 V or 1.08 V) and 10 mV
across the device.

| l (um) | NMOS vth (V) | PMOS vth (V) | NMOS vgs at 100 nA W/L (V) | PMOS vgs at 100 nA W/L (V) | NMOS ron (kohm um) | PMOS ron (kohm um) |
|---|---|---|---|---|---|---|
| 0.13 | 0.586 | 0.606 | 0.613 | 0.634 | 3490 | 67.6 |
| 0.15 | 0.571 | 0.583 | 0.590 | 0.615 | 1830 | 51.8 |
| 0.18 | 0.545 | 0.561 | 0.557 | 0.594 | 686 | 43.6 |
| 0.20 | 0.531 | 0.552 | 0.540 | 0.585 | 406 | 41.6 |
| 0.25 | 0.504 | 0.537 | 0.507 | 0.568 | 163 | 40.3 |
| 0.30 | 0.485 | 0.527 | 0.485 | 0.558 | 95.5 | 41.3 |
| 0.50 | 0.445 | 0.510 | 0.438 | 0.537 | 45.4 | 51.0 |

From 0.13 um to 0.3 um the NMOS threshold drops by about 100 mV and the PMOS threshold by about
80 mV. Past 0.3 um the PMOS gains nothing and the NMOS gains slowly while the gate area grows.

## Transmission gate size

We scanned wn, wp and l for the worst resistance over 0.3 to 0.9 V at ss_cold. For the same worst
resistance, l = 0.25 um and 0.3 um need the least gate area, and 0.3 um needs less total width (so
less overlap and junction capacitance, which dominates the off state). We took l = 0.3 um. The worst
point sits near 0.6 V, where the PMOS carries most of the current, so the PMOS is twice as wide.

Note that per-micron figures from 1 um wide devices overstate the width needed by about 1.4 times. A
wide NMOS has a lower threshold than a narrow one, so sizes were taken from the scan of real widths.

`benches/tgate.sp` measures the chosen output-side size with a 10 mV drop across the gate.

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| ron_0p3_kohm | 0.328 | 0.265 | 0.260 |
| ron_0p6_kohm | 2.323 | 0.582 | 0.370 |
| ron_0p9_kohm | 0.618 | 0.662 | 0.508 |
| ron_max_kohm | 2.355 | 0.805 | 0.508 |

The budget is 4 kohm at ss_cold, so the margin is about 40%.

## Other switches

| switch | device | at ss_cold | reason |
|---|---|---|---|
| p1e, p2e (Cs top plate) | NMOS 1u/0.2u | 2.5 kohm at 0.3 V | l = 0.2 um gives the lowest NMOS resistance at 0.3 V at ss_cold (3.4 kohm at 0.13 um) |
| rste | NMOS 1u/0.2u | 2.5 kohm | 2 pF discharged in 5 ns |
| one | tgate 2u/10u/0.3u | 0.73 kohm at 0.9 V | the PMOS carries it at vrefh |
| zero | tgate 6u/2u/0.3u | 0.33 kohm at 0.3 V | the NMOS carries it at vrefl |
| soft_X | tgate 4u/8u/0.3u | 3.8 kohm worst | small beside the 20 kohm rppd |
| trke_X, top_X | NMOS 1.5u/0.13u | 2.1 kohm at 0.3 V | see the leakage note below |
| trim on and off | NMOS 0.15u/0.13u | 15 kohm | static, see doc/notes/array.md |

On a hold capacitor, trke_X and top_X have equal sizes on purpose. The charge trke_X leaves on the
top plate as it opens is taken back by top_X as it closes, and the outgoing top switch's charge
reaches hsum and joins the incoming island too. In a swap run with the hold op-amp (tracking 0.6 V,
20 kohm soft cycle, then full) the held output was off by +0.05 mV at tt, -0.03 mV at ss_cold and
+0.15 mV at ff_hot, op-amp offset included. On Cs the same reasoning does not hold, see
doc/notes/array.md.

## Gate leakage of switches that stay on

An NMOS that is on with its channel at 0.3 V leaks gate current into the channel. At ff_hot the
amount depends strongly on length and width.

| NMOS (w/l, um) | gate leakage at ff_hot (pA) |
|---|---|
| 1.5/0.3 | 474 |
| 1.5/0.2 | 261 |
| 1.0/0.2 | 170 |
| 1.5/0.13 | 92 |
| 1.0/0.13 | 57 |
| 0.3/0.2 | 44 |
| 0.3/0.13 | 9 |
| 0.15/0.13 | 1.9 |

top_X stays on for a whole hold (1.125 us) and its gate current lands on the held charge. At 1.5u/0.2u
that would move the held output by 0.13 LSB per hold. We use l = 0.13 um for top_X and trke_X, which
gives 0.044 LSB at 1.5 um. The width of 1.5 um keeps the tracking time constant near 4.4 ns together
with the tracking tgate.

## Bench failure

The first version of the bench also searched for the level of the worst resistance with
`when ron=ron_max`. An exact match never occurs on a sampled sweep, the measure failed, and a failed
measure voids the run. We dropped that measure, and the scan above records where the worst point lies
(0.61 V at ss_cold, 0.78 V at tt).

# Hold swap

The track-and-hold holds each result on one of two 1 pF caps while the other tracks dac_out. At the
rising clk edge that ends cycle 8, sel toggles and the caps change over. The outgoing cap's top
switch (to hsum) and full switch (bottom plate to out) open first. The incoming cap's top plate then
joins hsum while its bottom plate still floats, its bottom plate reaches out through the 20 kohm soft
resistor for one cycle, and finally its full switch closes.

The result is set by the charge on the isolated node made of hsum and the incoming top plate. Any
voltage that hsum keeps away from vcm when it is cut off from the outgoing cap takes
Cp (hsum - vcm) / Ch off the held value, where Cp is the hold op-amp's input capacitance. We measured
Cp at about 0.2 pF in an AC run of the op-amp on its own, and 0.26 pF from the charge balance of the
failing swap below.

## Failure

Three back-to-back conversions of 0xFF at trim 8 (plain ngspice run of gcdac_analog, tt) held
the following, read two cycles after each swap. dac_out was 0.89760 V at the end of cycle 8 each time.

| conversion | held by | out (V) | error (LSB) |
|---|---|---|---|
| 1 | cap b | 0.89867 | +0.45 |
| 2 | cap a | 0.88987 | -3.30 |
| 3 | cap b | 0.89564 | -0.84 |

The codes bench saw errors up to -3.25 LSB that alternated between the caps and grew with
out - vcm, and the macro bench gave -3.24 LSB on a 0x01 that followed a 0xFF.

## Cause

The outgoing full switch opened before the outgoing top switch, by 0.12 ns when cap a went out and
0.39 ns when cap b went out at tt (0.20 ns and 0.64 ns at ss_cold). Both opened on the latch outputs
directly, the full switches on sel or soft, whichever came first. top_b waits for sell, which comes
one inverter after seln, so cap b had the longer lag. As the full tgate opens, its gates kick the
outgoing bottom plate (about +90 mV on bb with out at 0.9 V). The top switch was still closed and the
loop already open, so the kick went through the cap onto hsum. At the second swap hsum was cut off at
0.333 V and still sat at 0.330 V when top_a closed, while out was within 6 mV of its held value all
through the gap. That 30 mV on about 0.26 pF takes 7.7 mV off the result. The kick and the cut-off
value are larger when the outgoing out is high, and the shorter lag when cap a goes out leaves hsum
less time to follow, which is why the error grew with out - vcm and differed between the caps.

## Fix

The outgoing top switch now opens first, while the loop is still closed, so hsum is cut off at
vcm. The full switch follows two slow stages later. In the clock generator the full gates are NAND2
of top_X_d (the top switch delayed by the two slow stages it already had) and sofdn, a new inverter
on sofd. sel no longer gates the full switches, because top_X_d already carries it. The soft switches
are unchanged, and the incoming top plate still waits for both outgoing switches through the sensing
NOR. The clock generator has 276 transistors now.

The hold cell and its mirror in th_loop are unchanged, so the equal trke and top NMOS still cancel
their charge at the top plate.

## Results

Plain ngspice runs of gcdac_analog with trim 8, reading out two cycles after each swap.

| run | corner | conversion 1 (LSB) | conversion 2 (LSB) | conversion 3 (LSB) |
|---|---|---|---|---|
| 0xFF, 0xFF, 0xFF, before | tt | +0.45 | -3.30 | -0.84 |
| 0xFF, 0xFF, 0xFF, after | tt | -0.08 | -0.09 | -0.09 |
| 0x00, 0xFF, 0x00, before | tt | +0.55 | -0.14 | -0.76 |
| 0x00, 0xFF, 0x00, after | tt | +0.02 | -0.08 | -0.01 |
| 0xFF, 0xFF, 0xFF, before | ss_cold | +0.21 | -2.55 | -0.74 |
| 0xFF, 0xFF, 0xFF, after | ss_cold | -0.03 | -0.05 | -0.06 |
| 0xFF, 0xFF, 0xFF, before | ff_hot | +0.50 | -4.02 | -1.71 |
| 0xFF, 0xFF, 0xFF, after | ff_hot | -0.13 | -0.16 | -0.13 |

Errors are taken against dac_out at the end of cycle 8. After the fix hsum is cut off within 3 mV
of vcm at tt (vcm itself sits 3 mV low there, from the array switching).

The largest hsum excursion is unchanged by the fix, at 0.23 V for the 0x00 to 0xFF step and 0.33 V
for the 0xFF to 0x00 step at tt. Its peak comes about 6 ns after the incoming soft switch closes,
while out is still slewing towards the new value, so it does not depend on the order in which the
outgoing switches open.

The clock generator bench (benches/clockgen.sp) before and after. The full lag is the time from the
outgoing top switch opening to the outgoing full switch opening, at the two swaps of the bench.

| figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| violations | 0 | 0 | 0 | 0 | 0 | 0 |
| gap_ns | 2.216 | 2.217 | 2.558 | 2.561 | 2.048 | 2.049 |
| lead_ns | 1.017 | 1.017 | 1.068 | 1.070 | 1.000 | 1.000 |
| bbm_ns | 0.941 | 0.912 | 1.186 | 1.129 | 0.833 | 0.811 |
| soft_lag_ns | 1.136 | 1.137 | 1.417 | 1.421 | 0.999 | 0.998 |
| full lag (ns) | -0.12, -0.39 | 1.09, 0.93 | -0.20, -0.64 | 1.29, 0.97 | -0.10, -0.26 | 0.97, 0.90 |

The hold loop keeps its phase margin of 66.4 deg at tt (th_loop bench), as the hold cell did not
change.

# Refresh of an unchanged code

Without a load the sequencer converts the latched code again, and the swap at the end of each of
these refreshes must leave out where it was. benches/refresh.sp runs gcdac_analog with the
sequencer's controls from kit buffers, two conversions of one code at trim 8, and prints the
largest departure of out from its value at the swap edge over the two cycles that follow
(refresh_step_lsb). The row refresh_step asks for at most 1 LSB either way. The deck ties drive
high from t = 0, so the hold is never released and the row covers refreshes in Running. The first
refresh after a release is not run here (signoff/pending).

## Failure

The landed circuit misses it by a factor of ten. The figures come from the schematic, from
`signoff sim signoff/gelcycledac.toml refresh --corner C --samples 0` for 0xFF and from plain
ngspice runs of the deck that it writes, with the code parameter changed, for the other codes.

| Code | Corner | refresh_step_lsb | held_error_lsb |
|---|---|---|---|
| 0x00 | tt | -4.64 | +0.01 |
| 0x00 | ss_cold | -3.74 | +0.01 |
| 0x00 | ff_hot | -5.41 | +0.00 |
| 0x80 | tt | -3.90 | -0.04 |
| 0x80 | ss_cold | -2.77 | -0.02 |
| 0x80 | ff_hot | -5.15 | -0.07 |
| 0xFF | tt | -10.32 | -0.09 |
| 0xFF | ss_cold | -8.78 | -0.06 |
| 0xFF | ff_hot | -11.22 | -0.16 |

0xFF is the worst code at every corner, so the bench runs 0xFF. The movement is always downwards.

held_error_lsb is out two cycles after the swap against dac_out at the end of cycle 8, so the held
value is right and the movement is a transient of about 70 ns. Repeated every 1.125 us, it is a
spur at 889 kHz.

## Cause

The incoming cap floats with both plates from the moment its trke switch opens (2.8 ns after the
edge at tt) until its soft switch closes (7.7 ns). It has only about 15 fF to ground in that time,
so anything that moves its bottom plate moves its top plate too, and when its top plate joins hsum
the difference from vcm is shared with the roughly 50 fF on hsum while the loop is open. With 0xFF
at tt we saw three kicks, read from the waveforms of the runs below.

- The tracking tgate opens with its NMOS gate edge first. The PMOS gate edge follows one
  pre-inverter later (71 to 94 ps), after the NMOS edge (70 to 80 ps long) has ended, so the PMOS
  edge alone couples into the floating plate. The PMOS is twice as wide as the NMOS.
- dac_out itself jumps by about +40 mV at the same instant, because the output-side phase-2
  switches of the DAC array open on the same edges. ba follows dac_out until the tracking switch
  cuts off, so the pair keeps part of that jump.
- The incoming soft tgate closes on ba while ba still floats with hsum. At 0xFF its PMOS channel
  draws charge from ba, which pulled hsum down by 45 to 49 mV. This kick has the opposite sign and
  partly cancels the first two at 0xFF.

In the soft state the loop then puts out below ba by about ba's excess over its final value, so
out moves by roughly that excess. The held value is still right, because the charge of the island
{ta, hsum} is conserved.

## Attempts

All figures below are from plain ngspice runs of the refresh deck (as signoff sim writes it) with
the hold array or clock generator changed in the run's own copy, 0xFF at tt, on the schematic.
ta is the incoming top plate just before its top switch closes, and the hsum step is hsum 1 ns
after the top switch closes against just before it.

| Run | ta (V) | hsum step (mV) | refresh_step_lsb |
|---|---|---|---|
| landed (tracking tgate wn=6u wp=12u) | 0.487 | +49 | -10.32 |
| 1. tracking tgate wn=9u wp=9u (equal overlap, 2.39 kohm at ss_cold as before) | 0.400 | +31 | +9.91 |
| 2. as 1, and the NMOS gate edge delayed onto the PMOS one (xn_trk_X 0.6u, pre-inverter 1u/2u in the clock generator, skew 20 ps) | 0.374 | +26 | +12.66 |
| 3. as 2, and about 100 fF (cap_cmim 8.1u by 8.1u) from ba and from bb to vss | 0.325 | +19 | +11.18 |
| soft path: as 1, soft tgate moved to the out side of its 20 kohm rppd | 0.394 | +31 | -14.83 |
| soft path: as 2, soft tgate on the out side | 0.369 | +25 | -11.34 |

Equal overlap and aligned edges cut the top plate's excursion from 187 mV to 74 mV, and the
capacitor on ba to 25 mV, but the soft kick then dominated and out moved up instead of down. With
the capacitor the pair holds more charge at a smaller excursion, so the hsum step only fell from
+26 mV to +19 mV, because it holds the sampled dac_out jump as charge as well. With the soft tgate
on the out side its kick goes into out and not into ba, but the remaining excursion of the top
plate, about half of which is the dac_out jump, still moved out by 11 LSB.

No device-level change in the tracking switches reached 1 LSB, so the hold array and the clock
generator stay as landed.

## Interaction with the hold op-amp's compensation

We tried the direction of the hold op-amp's own compensation in the runs' copies only. A Miller
capacitor four times as large on the hold op-amp (cap_cmim 42u by 42u) gave -9.47 LSB with the
landed hold and +7.70 LSB with attempt 1. A 0.5 pF cap_cmim from hsum to vss gave -3.77 LSB with
the landed hold and -5.19 LSB with the soft tgate on the out side (as 2). A capacitor on hsum
divides all three kicks, but 0.5 pF alone does not reach 1 LSB.

## Plan: bottom plate first on a refresh

This is a change of the swap order and is not built. The three kicks all act while the incoming cap
floats, and each of them sets its common-mode voltage, not the charge between its plates. If the
incoming bottom plate reaches out before the incoming top plate joins hsum, the pair is pulled to
the right common mode first: ba goes to out, and ta to vcm + (out - dac_out at the end of cycle 8),
which for a refresh is vcm within the refresh error and the droop (well under 1 LSB). The top switch
then closes with almost no step on hsum.

- Order at the end of a refresh: outgoing top switch opens, outgoing full switch opens, incoming
  soft switch closes, incoming top switch closes two slow stages later, incoming full switch closes
  when soft falls a cycle later.
- Order at the end of a conversion after a load: as today (top first), because a new code would
  drive the floating top plate to vcm + (old out - new dac_out), down to -0.3 V, where the top
  plate's n+ junctions would conduct and lose island charge.
- The sequencer tells the two apart. A conversion that starts with busy low is a refresh, and a
  load aborts it, so the swap that ends it always has the latched code. It needs one more output
  (refresh, launched on rising clk with sel) and one more latch and two gates in the clock generator.
- With the loop open, out takes what the floating pair carries, its 15 fF times its excursion
  (2.8 fC or 0.6 LSB on 2 pF with the landed switches, 1.5 fC or 0.3 LSB with attempt 1), and the
  channel charge of the soft tgate as it closes. The soft tgate sits in series with 20 kohm, so it
  can shrink to a minimum tgate to cut the second part.

To see whether the order alone is enough, we ran it once in a run's own copy of the clock generator,
with the soft gates on the other cap's free signal and the top gates two slow stages after it, on
every swap. The deck converted 0xFF three times so that the refresh came after a swap of settled
values (the first swap starts from out at 0.23 V, which this order must not see). The swap that ends
the third conversion gave refresh_step_lsb = +4.17 at tt (held_error_lsb = -0.09), against -10.32
in the landed order. 0x00, converted twice because its first swap from 0.23 V to 0.30 V is harmless,
gave +4.55 (held_error_lsb = +0.01), against -4.64. The incoming top plate joined hsum at vcm within 21 mV and hsum moved by 4 mV,
so the common mode was right. What was left was out rising while the loop was open:

- the outgoing top switch leaves hsum 5.6 mV below vcm as it opens, and the op-amp integrates that
  for about 3 ns (1.2 ns longer than in the landed order, because of the two extra slow stages) until
  the incoming top plate joins,
- the outgoing full tgate (wn=6u wp=12u) kicks out by about +5 mV as it opens,
- the soft tgate's channel charge and the pair's excursion reach out through the soft path.

A second run of the same order with the full tgates at wn=9u wp=9u and the soft tgates at
wn=2u wp=2u gave -11.76 LSB at 0xFF. The smaller soft tgate had not pulled the pair to out when the
top switch closed two slow stages later (tb 0.389 V), and hsum stepped by +27 mV as before. The
delay from soft to top must cover several time constants of the soft path with the pair's 15 fF.

So the order change must come with a shorter open-loop window and an outgoing full switch with
equal overlap, and both must be checked on the refresh bench at every corner and code. The plan is
not built, and the refresh bench and the macro bench are its checks.

## With the hold's own compensation

The hold op-amp's own compensation and 1.4 pF from hsum to vcm (doc/notes/hold_loop.md) divide the
step that the floating pair brings to hsum. In the CI run of doc/notes/cpu.md the refresh bench gave
-2.08 LSB at tt, -1.85 at ss_cold and -2.28 at ff_hot, against about -10 with the landed hold, with
the tracking switches as landed. It is still above 1 LSB, and refresh_step stays in signoff/pending.
The runs with the tracking and full switches at equal overlap were made only at tt, with the
capacitor then on vss: -1.70 LSB (tracking tgate 7.5u and 10.5u), +1.96 (tracking 9u and 9u), -1.77
(full 9u and 9u) and -1.55 (both), so out moves about 1.7 LSB both ways whatever the overlap.

The refresh bench first looked only from the swap edge to two cycles after it. Its window now starts
at the first read point, two cycles after the first swap, so it covers the whole refresh with its
track cycle (`signoff sim signoff/gelcycledac.toml refresh --corner C --samples 0`, schematic, hsum
capacitor on vcm):

| Corner | refresh_step_lsb | highest out above the first read | lowest out below it |
|---|---|---|---|
| tt | +4.68 | +4.68 LSB | -2.02 LSB |
| ss_cold | -1.78 | +1.62 LSB | -1.78 LSB |
| ff_hot | +6.62 | +6.62 LSB | -2.35 LSB |

The rise comes in the refresh's track cycle, before the swap. trke charges the idle cap from the vcm
pin through its 200 ohm, and vcm is the hold op-amp's reference and now also the plate of the 1.4 pF
on hsum. With the landed hold the same cycle moved out by 0.6 to 0.7 LSB (refresh.md), so the
capacitor that holds the soft-state excursion makes this kick several times larger. A quiet
reference for the hold, apart from the one that trke charges from, is the direction to take.


## Lighter hold switches

With the hold's own compensation in place, the swap of a refresh still moved out by about 2 LSB.
We split the refresh into its cycles in plain ngspice runs of the refresh deck (as
`signoff sim signoff/gelcycledac.toml refresh` writes it, with the corner's model sections,
temperature and supply put in for the other corners, and the code parameter changed), schematic.
Each kick below was read from out, hsum and the incoming cap's plates.

- The outgoing full gate opens after the outgoing top switch, so the loop is open and its channel
  charge stays on out. With wn=6u wp=12u this was +4.2 mV at 0xFF and tt.
- The incoming tracking gate leaves its channel charge on the floating pair as it opens, 134 mV of
  common mode on ta at 0xFF and tt with 9u/9u, and about -100 mV at 0x00 at ff_hot, where the NMOS
  has the largest overdrive. hsum then steps by 4 to 7 mV as the top plate joins it.
- The incoming soft gate closes on the floating bottom plate and takes its channel charge from it.
  At 0x00 at ff_hot, with 4u/4u, this lifted ba by 6 mV above out and moved out by -2.85 LSB.
- One cycle later the soft gate opens and the full gate closes, up to -1.9 LSB with the old sizes.

Every one of these scales with the gate's channel charge, so the gates are now as small as their
jobs allow (gcdac_holdarray):

| Gate | Before | Now | Worst on-resistance of the new size (ss_cold, 0.3 to 0.9 V) |
|---|---|---|---|
| trk | wn=6u wp=12u | wn=6u wp=4u | 5.3 kohm |
| full | wn=6u wp=12u | wn=1u wp=2u | 18.4 kohm, in series with Ch in the hold state only |
| soft | wn=4u wp=8u | wn=2u wp=2u | 13.6 kohm |
| soft rppd | 20 kohm | 14 kohm | |

The resistances come from benches/tgate.sp swept over 0.3 to 0.9 V with the sizes changed. The
soft gate's resistance adds to the soft rppd, and the soft state's phase margin falls as the sum
grows. With the 2u soft gate, th_loop at ss_cold_bcs read 58.7 deg with 20 kohm, 61.9 deg with
14 kohm and 66.0 deg with 10 kohm. 10 kohm let hsum reach 151 mV from vcm at ff_hot on the macro
bench, so the rppd is 14 kohm. th_loop with the chosen sizes (both states, out at 0.3, 0.6 and
0.9 V, schematic, `signoff sim` on signoff/gelcycledac.toml and benches/design.toml):

| Corner | Worst pm (deg) |
|---|---|
| tt | 73.8 |
| ss_cold | 65.6 |
| ff_hot | 73.8 |
| ss_hot | 71.2 |
| ff_low_hot | 72.7 |
| ff_cold | 73.9 |
| ss_cold_bcs | 61.9 |
| tt_wcs | 75.1 |
| tt_bcs | 72.2 |

The worst case moved from 64.3 deg (ss_cold_bcs, doc/notes/hold_loop.md) to 61.9 deg.

The tracking gate is bounded from both sides. Its PMOS carries the kick at high codes: 0xFF at ff_hot
read -1.54 LSB with wn=6u wp=6u, -1.01 with 4u/4u and -0.52 with 6u/4u or 4u/3u. Its resistance
sets how far the idle cap gets in the track phase, because dac_out itself settles through the first
part of that phase. In the codes bench's search deck at ss_cold (trim 8, 0x7F after out held
vrefl), out two cycles after the swap sat above dac_out by 0.30 mV with the old 6u/12u gate,
2.77 mV with 4u/3u, 1.75 mV with 4u/4u and 0.56 mV with 6u/4u, which is the size kept.

A narrower tracking NMOS alone made 0x00 worse (-3.87 LSB at ff_hot with wn=2u wp=4u), because the
tracking gate's negative kick at low codes partly cancels the soft gate's positive one. A 1u NMOS
dummy on the bottom plate, gated by trk_b, also made 0x00 worse (-4.23 LSB). Neither is kept.

## Held reference while the idle cap tracks

When the idle cap starts tracking, its bottom plate steps from the value it last held to dac_out,
and trke draws C_h times that step from the vcm pin (up to 0.6 pC). The pin jumps by up to +14 mV
and recovers over some 20 ns, and out followed it through the hold op-amp's input and the hsum
capacitor: +3.2 LSB at tt and +4.7 LSB at ff_hot in the track cycle of the first refresh after out
came up from 0.23 V to 0xFF. This is the kick of doc/notes/refresh.md.

The hold op-amp's non-inverting input and the hsum capacitor's plate now sit on vcm_hold. A 2u NMOS
joins vcm_hold to the pin, and 4 pF of MIM holds it to vss. The switch's gate is NOR(trke_a,
trke_b), so vcm_hold is cut off from the pin from the early phase-2 edge, one lead before trk
closes, until trke opens at the end of the track phase. With the hsum capacitor on vcm_hold, out
follows the reference once over, and the switch (1.4 kohm at ss_cold) keeps vcm_hold within 8 ns of the pin during
the swaps. In the refresh deck the track cycle's kick fell from +4.7 to +0.3 LSB at ff_hot at 0xFF.

A 2 pF hold capacitor left out 1 mV low for the whole track phase, from the switch's channel charge
as it opens, and the 4 pF halves that. A minimum switch cut it further but left vcm_hold slow
(13 to 34 ns) during the soft-state excursion of a full-scale swap, which the second reviewer showed
would let hsum swing further (R32).

## Refresh figures

The refresh bench converts 0xFF twice from power-up and reads out over the whole refresh, its track
cycle and its swap, so its track cycle is also the first track after out came up from 0.23 V.
Schematic, with the held reference and the switch sizes above. The 0xFF rows are
`signoff sim signoff/gelcycledac.toml refresh --corner C --samples 0`, the others plain ngspice runs
of the same deck with the code parameter changed. The clean-clone CI run of commit c52f0fb printed
the same three 0xFF figures.

| Corner | Code | refresh_step_lsb |
|---|---|---|
| tt | 0xFF | -0.57 |
| ss_cold | 0xFF | -0.72 |
| ff_hot | 0xFF | -0.52 |
| tt | 0x00 | +0.67 |
| ff_hot | 0x00 | +0.76 |
| ff_hot | 0x80 | +0.57 |

Before this change the same bench read +4.68, -1.78 and +6.62 LSB at 0xFF. The largest part left
is the swap itself, within about 0.8 LSB. The codes bench at ss_cold, which reads out two cycles
after each swap, gave dnl_mid +0.070 LSB and code_error -0.160 to +0.120 LSB with these sizes.

0xFF alone left the worst code at ff_hot unjudged, so the bench now runs 0x00 and then 0xFF in one
deck (alterparam and reset in its control loop) and prints refresh_step_lsb and held_error_lsb for
each, and the row judges both. Schematic, `signoff sim signoff/gelcycledac.toml refresh --corner C
--samples 0` with the bench of commit 961ab14:

| Corner | 0x00 | 0xFF | held_error_lsb, 0x00 and 0xFF | CPU time |
|---|---|---|---|---|
| tt | +0.594 | -0.571 | +0.072, +0.033 | 3 min 38 s |
| ss_cold | -0.428 | -0.725 | +0.029, +0.014 | 3 min 36 s |
| ff_hot | +0.755 | -0.524 | +0.118, +0.062 | 3 min 48 s |

At ss_cold the bench with 0xFF alone (commit 103d03e, same command) printed -0.724779, as the loop
does for 0xFF, and at tt and ff_hot the 0xFF figures are those of the README's results table, so the
loop converts the code it names. 0x00 at ff_hot, +0.755 LSB, is now the worst case that the row
judges, 0.245 LSB inside the limit. 0x00 at tt reads +0.594 against +0.67 in the table above. That
difference was not traced.

## A filtered reference, tried and not kept

Before the held reference we tried a plain filter: the hold op-amp's non-inverting input on
vcm_hold behind rhigh and a MIM capacitor to vss (100 kohm with 2 pF, 50 kohm with 4 pF and 25 kohm
with 4 pF), with the hsum capacitor's plate on vss, because on a filtered node its soft-state charge
(1.4 pF times up to 150 mV) would move the filter by tens of mV. The plan had one reviewer, whose
findings are R27 to R31 of doc/design_review.rst.

With 25 kohm and 4 pF and the lighter switches the refresh deck stayed within 1 LSB at every corner
and code that we ran (worst -0.93 LSB at 0x00 at ff_hot), but the codes bench at ss_cold failed.
With the plate on vss a move of vcm_hold reaches out 2.4 times over, and the hold op-amp's input
pair kicks vcm_hold as hsum moves in a swap. vcm_hold recovered only with its own time constant, so
out read two cycles after a swap carried a history-dependent error. At trim 8, out was 2.2 mV above
dac_out for 0x7F and 1.0 mV below it for 0x80, the search ended at trim 3, and dnl_mid read
+0.441 LSB and code_error -0.663 LSB, against +0.201 and 0.366 in the CI run before
(`signoff sim signoff/gelcycledac.toml codes --corner ss_cold --samples 0`, schematic). A filter
must be slow for the track kick and fast for the read after a swap, so it was dropped for the held
reference above.

## Offset attenuation after the held reference

The first clean-clone CI run with the held reference (commit c52f0fb) read offset_attenuation
1.00503 at tt against at most 1.005, where it had read 0.9963 before. We ran the offset deck that
`signoff sim signoff/gelcycledac.toml offset --corner tt --samples 0` wrote, in plain ngspice, with
the cells changed in the run's copy, on the schematic, at the bench's reltol=1e-3 of that time.

- vcm_hold sits 0.42 mV below vcm through each track phase, from the reference switch's channel
  charge as it opens. A half-size dummy NMOS on vcm_hold, turned on by an inverter as the switch
  turns off, took that step to 0.4 uV, but ratio read 1.00771. The step is the same in both
  conversions, so it does not enter ratio, and the dummy was not kept.
- We took the hsum capacitor to store the hold op-amp's input error of the last hold (not shown
  by a run), so we split it into
  1.4 pF on each hold capacitor's top plate to vcm_hold, reset with its cap on each track. The
  hold then held the wrong value (ratio 8.98). In the first track cycle vcm_hold read 54 mV below
  vcm, and out after the swap 77 mV below vcm_hold. We read this as the idle top plate, floating
  between holds, jumping when trke closes while vcm_hold is cut off from the pin, with the
  capacitor keeping the step; this was not traced further. Not kept.
- The tracking tgate's widths spread ratio over 0.018 with no order in the widths (doc/notes/
  time_step.md), and a PMOS of 6 or 8 um put refresh_step at -1.54 and -2.63 LSB at ff_hot.

These runs showed that at reltol=1e-3 the figure follows the solver: the committed circuit reads
1.0016 at reltol=3e-4, 1.00294 at 1e-4 and 1.00205 at 3e-5. The offset bench now runs at 3e-4 with
a 2 ns step, and the circuit is unchanged.

# out against dac_out at midscale

The idle hold cap tracks dac_out only in phase 2 of cycle 8, the cycle whose bit moves dac_out by
about 0.3 V (up for 0x80, whose last bit is 1, and down for 0x7F). Its bottom plate follows dac_out
through the tracking tgate and its top plate stays on vcm through trke, so the cap charges with one
time constant, and it carries whatever it has not caught up at the edge that ends cycle 8 into the
hold. out therefore differs from dac_out by an amount that follows the direction of the last step,
and it keeps that difference for the whole hold. At midscale 0x7F and 0x80 step in opposite
directions, so the difference enters the midscale DNL in full.

The codes bench trims on out, which is the pin that a production trim measures, and now prints
dac_out's midscale DNL beside it as dnl_mid_dac_lsb, from the same four final conversions. No row
judges it.

## Figures

Schematic, `signoff sim signoff/gelcycledac.toml codes --corner C --samples 0` at commit 15deb6f (with
the measured switch timing of doc/notes/clockgen.md). The trim 8 columns come from the search's
first step, the others from the final runs at the chosen trim.

| Corner | Trim | dnl_mid_lsb | dnl_mid_dac_lsb | Difference | out at trim 8 | dac_out at trim 8 |
|---|---|---|---|---|---|---|
| tt | 8 | +0.053 | +0.074 | -0.021 | +0.021 | +0.074 |
| ss_cold | 7 | +0.071 | +0.390 | -0.319 | -0.211 | +0.150 |
| ff_hot | 8 | +0.065 | +0.080 | -0.015 | +0.034 | +0.077 |

At ss_cold the search took trim 7, where out reads +0.048 LSB and dac_out +0.409 LSB.

We ran the search's trim 8 deck of each corner again in plain ngspice with the hold cap's plates,
the vcm pin and the hold reference saved (same circuit and stimulus, so out and dac_out are those of
the codes run). The cap error is the voltage across the tracking cap less dac_out minus the vcm pin,
at the edge that ends cycle 8, and the time constant is taken from its decay over the last 10 ns.

| Corner | Time constant | Cap error 0x7F | Cap error 0x80 | out - dac_out 0x7F | out - dac_out 0x80 |
|---|---|---|---|---|---|
| tt | 3.5 ns | 0.000 mV | 0.000 mV | +0.195 mV | +0.071 mV |
| ss_cold | 6.5 ns | +0.791 mV | -0.263 mV | +0.610 mV | -0.236 mV |
| ff_hot | settled before the last 10 ns | -0.001 mV | +0.001 mV | +0.250 mV | +0.149 mV |

At ss_cold dac_out falls 0.3 V to 0x7F more slowly than it rises to 0x80, so the cap lags further
behind on 0x7F. About two thirds of the lag is across the tracking tgate (6u and 4u, 5.3 kohm worst)
and one third across trke (2 kohm). At tt and ff_hot the cap has caught up by the edge, and what is
left (out 0.07 to 0.25 mV above dac_out) is nearly the same for both codes, so it cancels in the DNL
to within 0.05 LSB.

## Tracking window against refresh_step

The lag could be cut by a faster tracking path or a longer tracking window.

- A faster path means wider tracking switches, whose channel charge lands on the floating pair as
  they open and moves out on every refresh (doc/notes/hold_swap.md). trke is as wide as the top
  switch, so that the two cancel their charge on the top plate, and is left alone.
- A longer window means tracking past the edge that ends cycle 8, so the swap and its order in the
  clock generator would move with it. This was not tried.

We tried the faster path once, in a copy of gcdac_holdarray under build/ with the tracking tgate's
NMOS at 12u (PMOS 4u as before, because a wider PMOS already cost 0xFF at ff_hot), at ss_cold on the
schematic, in plain ngspice runs of the decks that signoff sim wrote:

| Run | Landed hold | NMOS 12u |
|---|---|---|
| search deck at trim 8, out - dac_out for 0x7F and 0x80 | +0.610, -0.236 mV | +0.101, -0.073 mV |
| search deck at trim 8, out against dac_out midscale DNL | -0.361 LSB | -0.074 LSB |
| refresh deck, refresh_step_lsb at 0x00 and 0xFF | -0.428, -0.725 LSB | +1.918, +1.341 LSB |

The wider NMOS brings out within 0.08 LSB of dac_out at midscale, but a refresh then moves out by
up to 1.9 LSB at ss_cold, so refresh_step (at most 1 LSB either way) would be missed.

## Decision

The tracking window and switches stay as they are. The difference is a property of out at ss_cold,
and the trim search, which reads out, absorbs it: dnl_mid on out is +0.071 LSB at ss_cold after
trim. dac_out is an inner node that no user sees. A faster tracking path misses refresh_step at
ss_cold to return DNL that the trim already takes out, and a longer window is a change of the swap
timing that would need its own runs of the refresh and macro benches.

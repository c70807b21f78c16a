# Hold loop

The hold op-amp is a second gcdac_opamp. Its output drives out, and its inverting input (hsum)
sees one hold capacitor Ch (1 pF) flipped around it. The loop has two states:

- Hold. The holding capacitor's top switch (top_X) and full switch (full_X) are on, so the feedback
  runs out, the full tgate, Ch, hsum.
- Soft. For the cycle after each swap the incoming capacitor's top switch and soft switch are on and
  the outgoing capacitor is open, so the only feedback runs out, 20 kohm rppd, the soft tgate, Ch,
  hsum.

In both states the feedback factor is Ch/(Ch + C_hsum) at low frequency, where C_hsum is everything
on hsum besides Ch. In the soft state the 20 kohm and the series pair of Ch and C_hsum add a pole
(the soft-path pole). A full-scale swap also drives hsum away from vcm while out slews, by about
k (dV - a ln(1 + dV/a)) with k = Ch/(Ch + C_hsum), dV the step and a the slew rate times the
soft-path time constant.

The hold op-amp now has its own compensation. gcdac_opamp takes its Miller capacitor side
(miller_side) and its nulling resistor length (nulling_length) as instance parameters, whose
defaults (21u, 19u) are the DAC op-amp's, so gcdac_core is unchanged. gcdac_trackhold.spice holds the
hold op-amp as gcdac_holdamp, one gcdac_opamp with miller_side=33u (1.6 pF) and nulling_length=22u
(about 6 kohm), and gcdac_holdarray carries 1.4 pF from hsum to vcm.

## Bench

benches/th_loop.sp instances gcdac_holdamp (the hold's own instance of gcdac_opamp) and
gcdac_holdarray with the loop probe between the op-amp output and out (doc/notes/loop_probe.md),
the 2 pF and 100 kohm output load, and gate levels for the hold state (cap a) and the soft state
(cap b) at out levels 0.3, 0.6 and 0.9 V. Every state and level prints:

| Figure | Quantity |
|---|---|
| pm_hold_deg | 180 deg plus the phase of T where the loop gain T crosses 1, both states (row th_pm_hold) |
| th_loop_crossover_hold_mhz, th_loop_crossover_soft_mhz | where T crosses 1 |
| th_amp_crossover_hold_mhz, th_amp_crossover_soft_mhz | where T over the feedback factor (the loaded hold op-amp's gain) crosses 1 |
| th_feedback_hold, th_feedback_soft | feedback factor hsum/out at 1 MHz |
| th_soft_pole_mhz | where the soft state's feedback factor is 3 dB below its 1 MHz value |

None of these is the DAC op-amp's 55 MHz figure, so no hold figure is named ugb.

## Soft-path pole and hsum capacitance

We measured the pole before choosing any capacitor. In th_loop the feedback factor hsum/out is
0.838 at 1 MHz at tt with the hold cell as it was (no capacitor on hsum), so C_hsum is about
Ch (1/0.838 - 1) = 0.19 pF, close to the 0.2 pF of the op-amp's own AC run and well above the
47 to 94 fF of a charge balance. The soft state's feedback factor falls 3 dB at 27.7 to 30.3 MHz at
tt (24.0 to 28.2 MHz at ss_cold, 29.1 to 31.7 MHz at ff_hot), while the hold state's stays flat to
180 MHz or more, so this is the pole that the 20 kohm adds. Through T it shows as a soft-state
crossover of 28 to 46 MHz with 34 to 47 deg, against 56 to 77 deg in the hold state.

With 1.4 pF on hsum the feedback factor drops to 0.38 and the soft-path pole to 7.8 to 13.4 MHz
over the corners and crossings, because the series pair behind the 20 kohm is now nearly Ch.

## Compensation

A larger Miller capacitor alone lowers the crossover below the soft-path pole but slows the slew,
and the excursion grows with it. A larger nulling resistor puts the Miller zero near the soft-path
pole, which gives back the phase of that pole in the soft state. Both are rppd and MIM, like the
soft path, so the zero follows the pole over the corners. The resistor is bounded by the hold state
because above the zero the op-amp's gain flattens at about gm1 Rz, and with the feedback factor it
must stay below 1 or the hold crossover runs up to the second pole (nulling_length 24u with 28u of
Miller capacitor gave 29.5 deg in the hold state at ff_cold).

The 1.4 pF on hsum is there for the excursion (below). It lowers the feedback factor, so the same
crossover takes a smaller Miller capacitor, and the loop settles with 1.6 pF and about 6 kohm.

| miller_side, nulling_length, hsum capacitor | worst hold pm (deg) | worst soft pm (deg) | soft crossover (MHz) |
|---|---|---|---|
| 21u, 19u, none (as before, the DAC's values) | 56.3 (ff_cold) | 34.4 (ss_cold_bcs) | 27.9 to 46.3 |
| 35u, 12u, none | 94.8 | 67.1 | 13.1 to 22.4 |
| 33u, 14u, none | 95.8 | 66.0 | 14.9 to 25.3 |
| 40u, 12u, none, soft resistor 40 kohm | 100.7 | 62.9 | 9.2 to 15.0 |
| 36u, 14u, 0.5 pF | 93.6 | 63.4 | 7.9 to 13.9 |
| 36u, 18u, 1 pF | 96.3 | 66.1 | 6.0 to 10.8 |
| 33u, 22u, 1.4 pF (chosen) | 95.9 | 64.3 (ss_cold_bcs) | 5.8 to 10.7 |

Each row is th_loop at the nine corners and crossings (tt, ss_cold, ff_hot and the six of
benches/design.toml), three levels and both states, on the schematic. The rows other than the
chosen one were run on copies of the signoff decks with the instance line, the capacitor or the
soft resistor changed.

The hold state reads above 90 deg because the Miller zero sits below its crossover and lifts the
phase of T there.

## Figures per corner

th_loop with the chosen compensation, on the schematic. The commands are
`signoff sim signoff/gelcycledac.toml th_loop --corner C --samples 0` for tt, ss_cold and ff_hot,
`signoff sim benches/design.toml th_loop --corner C --samples 0` for the crossings, and for
ff, 1.32 V, -40 C with typical passives a corner of the same settings in a scratch configuration
that includes benches/design.toml. Levels are 0.3, 0.6 and 0.9 V.

| Corner | pm hold (deg) | pm soft (deg) | crossover hold (MHz) | crossover soft (MHz) | soft-path pole (MHz) |
|---|---|---|---|---|---|
| tt | 107.2, 106.7, 106.4 | 69.7, 68.7, 69.0 | 10.4 to 10.6 | 7.8 to 8.0 | 10.4 to 10.8 |
| ss_cold | 104.7, 100.7, 104.2 | 70.1, 67.0, 69.9 | 7.8 to 8.1 | 6.1 to 6.3 | 7.8 to 8.9 |
| ff_hot | 106.3, 106.3, 105.9 | 68.5, 67.7, 67.6 | 12.8 to 12.9 | 9.5 to 9.7 | 12.4 to 13.0 |
| ss_hot | 104.3, 102.7, 103.4 | 69.8, 68.2, 69.8 | 7.4 to 7.8 | 5.8 to 6.1 | 8.1 to 8.7 |
| ff_low_hot | 103.3, 102.7, 102.1 | 68.1, 67.0, 68.2 | 10.8 to 11.8 | 8.5 to 9.1 | 12.1 to 12.6 |
| ff_cold | 109.7, 109.6, 108.9 | 68.8, 68.0, 67.8 | 14.7 to 14.9 | 10.5 to 10.7 | 12.7 to 13.4 |
| ss_cold_bcs | 100.5, 95.9, 99.8 | 67.9, 64.3, 67.7 | 10.6 to 11.1 | 8.3 to 8.7 | 10.7 to 12.6 |
| tt_wcs | 109.3, 108.9, 108.6 | 70.6, 69.7, 70.0 | 9.0 to 9.2 | 6.7 to 6.8 | 8.8 to 9.2 |
| tt_bcs | 104.8, 104.2, 104.0 | 68.5, 67.5, 67.8 | 12.1 to 12.4 | 9.2 to 9.5 | 12.4 to 13.1 |
| ff, 1.32 V, -40 C, typical passives | 112.4, 112.4, 111.7 | 69.9, 69.2, 69.0 | 12.8 to 12.9 | 8.9 to 9.0 | 10.6 to 11.1 |

The new rows th_pm_hold_ends and the DAC loop's *_ends rows run every corner again at -40 and 85 C.
`signoff sim signoff/gelcycledac.toml th_loop --corner ff_hot --samples 0 --at temp=-40` gave
67.8 to 109.7 deg on both rows, the same as ff_cold.

The same bench with the DAC's compensation on the hold op-amp and no capacitor on hsum, before the
change (copies of the same decks with the old instance line):

| Corner | pm hold (deg) | pm soft (deg) | crossover hold (MHz) | crossover soft (MHz) | soft-path pole (MHz) |
|---|---|---|---|---|---|
| tt | 68.2, 66.4, 67.6 | 41.2, 40.5, 41.4 | 77.4 to 78.9 | 35.4 to 37.0 | 27.7 to 30.3 |
| ss_cold | 74.5, 68.4, 76.7 | 45.8, 43.7, 46.6 | 58.1 to 60.7 | 29.2 to 31.3 | 24.0 to 28.2 |
| ff_hot | 64.3, 63.3, 63.3 | 36.1, 35.5, 35.7 | 85.1 to 86.3 | 39.7 to 41.5 | 29.1 to 31.7 |
| ss_hot | 73.9, 70.8, 77.1 | 44.5, 43.3, 45.6 | 51.6 to 56.3 | 27.9 to 29.9 | 24.2 to 27.0 |
| ff_low_hot | 64.5, 63.1, 68.6 | 35.6, 34.8, 37.2 | 66.2 to 74.1 | 36.2 to 39.3 | 29.0 to 31.6 |
| ff_cold | 58.0, 56.6, 56.3 | 37.5, 37.0, 37.3 | 111.9 to 114.0 | 44.0 to 46.3 | 30.7 to 33.6 |
| ss_cold_bcs | 65.2, 58.2, 67.2 | 36.6, 34.4, 37.6 | 65.6 to 69.1 | 36.4 to 39.3 | 28.4 to 34.0 |
| tt_wcs | 70.2, 68.1, 69.3 | 45.5, 44.8, 45.6 | 76.2 to 77.7 | 31.9 to 33.3 | 25.2 to 27.6 |
| tt_bcs | 64.8, 63.1, 64.2 | 36.5, 35.8, 36.7 | 80.2 to 82.0 | 39.7 to 41.6 | 30.5 to 33.5 |

The measured feedback factors check the bench on a known answer. Before the change it read 0.838 at
tt, so C_hsum was 0.19 pF. With the 31u square capacitor (about 1.44 pF) it reads 0.377, so C_hsum is 1.65 pF, which is
the capacitor plus the same 0.2 pF. The planted fault tests/faults/hold_compensation_missing.patch
drops the instance parameters of the hold op-amp, and th_loop then misses its row in the soft state
(39.4 deg at tt, 39.0 at ss_cold, 37.7 at ff_hot, with the capacitor on hsum still there).

## DAC loop

The DAC op-amp is unchanged. dac_loop now reads ugb as the crossover of T over the feedback factor
(sum over dac_out), so its ugb figures are higher than the single-injection figures printed before
(104.6 against 79.7 MHz in phase 2 at tt). Its phase margins, from the same T, are unchanged. The
worst values over the nine corners and crossings of `signoff sim ... dac_loop --corner C --samples 0`,
on the schematic:

| Row | Worst | At |
|---|---|---|
| ugb_phase1 | 89.3 MHz | ss_hot |
| ugb_phase2 | 66.1 MHz | ss_hot |
| ugb_reset | 89.0 MHz | ss_hot |
| pm_phase1 | 85.8 deg | ff_cold |
| pm_phase2 | 72.0 deg | ff_cold |
| pm_reset | 62.1 deg | ff_cold |

At ff, 1.32 V, -40 C with typical passives pm_reset reads 60.08 deg, which meets 60 deg with
little to spare.

## Excursion of hsum

benches/swap.sp runs gcdac_analog (bias, clock generator, core and track-and-hold) through four
reset cycles and conversions of 0x00, 0xFF and 0x00, with the sequencer's controls fed through
sg13g2_buf_1 cells, and reads hsum over the two full-scale swaps (0x00 to 0xFF at 2750 ns, 0xFF to
0x00 at 3875 ns). It has no row. We ran it with `signoff sim CONFIG swap --corner tt --samples 0`,
where CONFIG is a scratch configuration that includes benches/design.toml and adds the bench, and
ran the other candidates on copies of that deck with the instance line, the hsum capacitor or the
soft resistor changed, at ss_cold with the corner's model sections. The macro bench's
hold_excursion row also counts the swaps of 0xFF to 0x01 and the first swap after power-up, so its
figure for the old hold (347 mV at ss_cold) is higher than this bench's.

Up is hsum above vcm (at the 0xFF to 0x00 swap), down is below. The residue is out 245 ns after the
0x00 to 0xFF swap less out just before the next swap, and the held error is out just before the next
swap less dac_out at the swap, both in LSB. All runs are on the schematic.

| Candidate | tt up, down (mV) | ss_cold up, down (mV) | hsum lowest at ss_cold (V) | residue tt, ss_cold (LSB) | held error tt, ss_cold (LSB) | out overshoot at tt (mV) |
|---|---|---|---|---|---|---|
| old hold, 21u, 19u, no capacitor | 333, 229 | 242, 310 | -0.010 | 0.04, 0.03 | -0.12, -0.06 | 164 |
| 35u, 12u, no capacitor | 395, 266 | 266, 363 | -0.063 | 0.07, 0.07 | -0.13, -0.08 | 45 |
| 33u, 14u, no capacitor | 382, 258 | | | 0.06 | -0.13 | 55 |
| 40u, 12u, 40 kohm soft resistor | 370, 227 | 272, 320 | -0.020 | 0.08, 0.10 | -0.13, -0.09 | 76 |
| 36u, 14u, 0.5 pF on hsum | 228, 187 | 202, 226 | 0.074 | 0.08, 0.11 | -0.13, -0.15 | 42 |
| 36u, 18u, 1 pF on hsum | 158, 142 | 156, 160 | 0.140 | 0.11, 0.20 | -0.17, -0.21 | 23 |
| 33u, 22u, 1.4 pF on hsum (chosen) | 122, 115 | 123, 124 | 0.176 | 0.11, 0.23 | -0.16, -0.20 | 29 |

The chosen hold at ff_hot, on a copy of the same deck with that corner's model sections, gives
120 and 113 mV, a residue of 0.17 LSB and a held error of -0.22 LSB.

A stable soft state without the capacitor makes the excursion worse than before, as the slew
estimate predicts, because the crossover has to come down by a factor of three and the slew rate
with it. A larger soft resistor raises the time constant but forces the crossover down by the same
factor, so it gains little. The capacitor on hsum lowers k directly, and only it reached 150 mV.

What the capacitor costs:

- Settling. Out comes within 0.23 LSB of its held value 245 ns after a full-scale swap at ss_cold
  and within 0.07 LSB 350 ns after it, against 0.03 LSB at 245 ns before. The crossovers of
  5.8 to 10.7 MHz sit below the 8 MHz that a 0.1 LSB settling in 250 ns needs at the ss corners.
- Offset. The noise gain of the hold becomes 1/0.38 = 2.6 (1.2 before). A slow tail of hsum after the
  full switch closes (0.2 mV at ss_cold) reaches out 2.6 times, so the held error moves by about
  0.04 LSB at tt and 0.14 LSB at ss_cold.
- Feedback factor. It falls from 0.84 to 0.38, and the hold loop's crossover with it.
- Area. 1.4 pF of MIM, about 960 um2.

## Failures met on the way

- **Offset attenuation with the hsum capacitor on vss.** The first whole CI run with the new hold
  (`.ci/run` in a clean clone, schematic) missed offset_attenuation at tt with 1.0437 against at
  most 1.005, where the landing before had 1.0011. The offset bench moves vcm by 10 mV, and hsum
  follows vcm, so the capacitor from hsum to vss drew 14 fC through the hold capacitor and moved out
  by 2.4 times the step while it held. The same deck in a run's own copy gave 0.99899 without the
  capacitor and 0.99633 with its bottom plate on vcm (`signoff sim signoff/gelcycledac.toml offset
  --corner tt --samples 0`). With the plate on vcm the capacitor still divides the soft-state step
  (hold_excursion 121.3 and 129.1 mV at tt on the macro bench), because vcm is a quiet node for it.
  The capacitor's bottom plate is now on vcm.
- Soft state unstable with the DAC's compensation. The soft-path pole at 24 to 34 MHz sat below the
  crossover of 28 to 46 MHz, which left 34 to 47 deg, and a full-scale swap overshot by 164 mV at
  tt. Fixed by the hold op-amp's own compensation above.
- Nulling resistor too long. With miller_side=28u and nulling_length=24u the soft state had 63 deg,
  but gm1 Rz times the feedback factor rose above 1, so the hold crossover ran up to 159 MHz and the
  hold state fell to 29.5 deg at ff_cold. The resistor is kept where the flat part stays below 1.
- Compensation alone made the excursion worse (395 mV at tt against 333 mV), as the slew estimate
  predicts. Fixed in part by the capacitor on hsum.
- th_loop's operating point at ss_cold, 0.3 V, soft state settled in a wrong state (feedback factor
  0.04) and its measures found nothing. The nodesets still named the op-amp's inner nodes one level
  up, since the hold op-amp now sits inside gcdac_holdamp. They now name xamp.xamp.
- th_loop at ff_cold failed on the hold state, whose feedback factor does not fall by 3 dB below
  3 GHz. The soft-path pole is now measured in the soft state only.

## Macro bench

`signoff sim signoff/gelcycledac.toml macro --corner C --samples 0` for tt and ff_hot and
`signoff sim benches/design.toml macro --corner ss_cold --samples 0` with the chosen hold, on the
schematic, against the figures of the old hold in the README:

| Figure | tt before | tt now | ss_cold before | ss_cold now | ff_hot before | ff_hot now |
|---|---|---|---|---|---|---|
| hold_excursion_mv, worst | 333.1 | 121.9 | 346.7 | 123.9 | 316.4 | 120.4 |
| out_error_lsb, worst | -0.104 | -0.220 | -0.057 | -0.362 | -0.165 | -0.161 |
| swap_error_lsb, range | | -0.197 to 0.210 | | -0.234 to 0.291 | | -0.162 to 0.118 |
| idd_ua | 472.2 | 476.8 | | 312.1 | | 662.5 |

The held output moves further from ideal at tt and ss_cold, by up to 0.3 LSB at ss_cold, which is
the settling and noise-gain cost above. Every row of the macro bench is met at the three corners.

## Still open

- The soft crossover is 5.8 to 6.3 MHz at ss_cold and ss_hot, below the 8 MHz that a 0.1 LSB
  settling of a full-scale step in 250 ns needs. The swap bench shows 0.23 LSB at 245 ns at ss_cold,
  and 0.28 LSB with the held reference and the lighter hold switches of doc/notes/hold_swap.md.
- The macro bench has not been run at the crossings with the chosen hold.

The compensation table above holds six variants beside the chosen one, each run at the nine corners
and crossings. The four without a capacitor on hsum keep the slowest soft crossover at 9.2 to 27.9
MHz, but the excursion section above records that only the capacitor on hsum brought the excursion
to 150 mV (333 mV at tt with the DAC's compensation, 395 mV with the hold's own compensation alone).
With 0.5 pF and 1 pF on hsum the slowest soft crossover is already 7.9 and 6.0 MHz, below the 8 MHz
that 0.1 LSB needs. No variant in the table with a capacitor on hsum reached 8 MHz, so the settling
stays open.

## With the release switches

The hold op-amp now reaches out through drain-side switches, and its Miller capacitor through a
transmission gate (doc/notes/powerdown.md). `signoff sim benches/design.toml swap` at commit 2729214
(schematic) reads out against dac_out 245 ns after the swap to 0xFF at +0.076, +0.046 and +0.085 LSB
at tt, ss_cold and ff_hot, and at -0.110, -0.109 and -0.239 LSB just before the next swap, so out
still moves by 0.19, 0.16 and 0.32 LSB after 245 ns. After the swap back to 0x00 it reads +0.016,
-0.028 and +0.053 LSB at 245 ns. hsum stays within 130 mV of vcm. The settling row stays open.

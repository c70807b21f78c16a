# Floorplan of the drawn core

gcdac_core is drawn by layout/gcdac_core.py (`make layout`, build/gds/gcdac_core.gds) from the kit's
PCells and explicit wires. It holds the DAC op-amp with its power-down switches, the capacitor
array with its trim units, the phase, reset and trim switches, the trim inverters and a ring of
dummy units, 17,850 um2 in all (`signoff run signoff/gcdac_core.toml` at commit 2b544f6). The
track-and-hold, the bias, the clock generator and the sequencer stay schematics.

![gcdac_core](../img/gcdac_core_layout.png)

## Placement

From the top down the cell holds the upper dummy row, the three capacitor blocks between the two
dummy columns, the Cs top-plate switch, the lower dummy row, the switch row with its Metal2 tracks,
and the op-amp.

- Capacitor blocks. Cs is one block of two columns in the middle and Cf is split into two
  one-column blocks on either side (B A A B), so both plates have their centroid at the array's
  centre, in x and in y. Each block stacks two rows of 250 fF units (12.855 um) with a strip of
  small units between the rows.
- Small units. The eight fixed units of Cs sit in the middle of the Cs strip, two rows of four
  about the array's centre. The fifteen trim units of Cf sit in the strips of the Cf blocks, one
  row for each group. The right block is the left one turned by 180 degrees about the array's
  centre, so trim groups 1 to 3 keep their centroid at the centre. Group 0 has a single unit and
  stands in the left block only, and its place in the right block is left empty.
- Dummy ring. Seven units above and seven below, four on each side, all of the large size. Both
  plates of each dummy are on vss, through a TopMetal1 tab and a TopVia1 on its outer side. The
  lower row stands about 6 um below the blocks, to leave room for the Cs top-plate switch, so the
  lower edge of the blocks sees a slightly wider gap than the other three.
- Switches. The Cs top-plate switch sits right below the Cs block. Every other switch stands in
  one row below the lower dummy row. Source and drain nets reach Metal2 tracks above the row and
  gate nets reach tracks below it, each through a Metal3 drop. The pins of the references, the
  supplies and the gates are at the left end of their tracks. The op-amp's en and en_b tracks
  lie between rste and the trim tracks.
- Op-amp. It is drawn in the op-amp section of the same script. The input pair is common-centroid
  (ABBA three times in finger pairs) with a dummy at each end, in its own NWell on tail. The
  folded-cascode sinks and the PMOS mirror are ABBA with end dummies. The Miller capacitor and the
  nulling resistor stand beside the output stage. Its inputs, supplies and bias reach the tracks
  through Metal3 columns left of the switch row.
- Power-down switches. Each of the op-amp's five switches stands beside the net that it pulls.
  xpd_s1 sits right above the stage1 track of xm8, in the output stage's NWell, so its drain adds
  under 1 um of Metal1 to stage1. xpd_ib stands right of xma with its drain on the ibias track,
  xpd_cp under xmpcr with its drain joined to the vcp strip of xmpcr, and xpd_bn and xpd_cn in
  the free band above the input pair with their drains on the vbn and vcn lanes. The gates reach
  the en and en_b tracks through Metal3 drops, and the NMOS sources reach the vss line of the bias
  row through a Metal3 lane with a substrate tie.

The op-amp output (amp_out) and the array's dac_out are separate ports of the core, joined in
gcdac_analog. The loop bench breaks the loop between them on the extracted core, which is why the
core also brings out its summing node (sum), unconnected above.

## What was matched and why

- Cs and Cf. Their ratio sets midscale DNL at 1.24 LSB per 1%, so they share a centroid, unit size,
  dummy surround and top-plate metal. The MIM top plate (TopMetal1) faces the summing node, as it
  has less stray to the substrate than the Metal5 bottom plate.
- Cs top plate (ctop). Every fF from ctop to anything but Cs's own bottom plate moves the offset
  ratio 1 + Cp/Cs by 0.001. A TopMetal1 ring on cbot, 1.64 um from the top plate and over an
  extended Metal5 bottom plate, takes the top plate's edge fringe that would otherwise reach the
  substrate. ctop leaves its plate through one TopVia1 into a hole of the bottom plate and drops on
  Metal3, shielded by that plate, to the drain that p1e and p2e share.
- Cf. Its blocks have the same kind of ring on dac_out on their three closed sides, so that both
  plates gain a similar wiring capacitance between their own plates. The open side lets the trim
  islands out to their vias. A ring's TopVia1s stand only where its bottom plate's Metal5
  encloses them by the 0.1 um of TV1.c, so the two ends of each Cf ring that reach past the plate
  at the open side have none.
- Trim units. Each island extends outward to a TopVia1 pad outside the Cf bottom plate, and its
  Metal3 column runs down the side of the array to its track. The tracks put vcm between dac_out
  and the trim tracks, because trim-to-dac_out coupling counts as part of Cf only while that group
  is on, which makes the steps unequal.
- Op-amp. The input pair and its loads set the offset, so they are common-centroid with dummies.
- en and en_b. Both are static while the DAC runs, but their wiring adds to the stray on sum.
  Their tracks run above the trim tracks, away from the Metal2 link of sum below the last track,
  and the gate drop of xpd_cp stands on the side away from the inn lane.

## Extracted capacitance

From the extraction of the layout of commit 2b544f6 (`signoff extract signoff/gcdac_core.toml
gcdac_core`, Magic, capacitance only), summing every coupling of a net.

| Net | Figure |
|---|---|
| All wiring of the core | 695 fF |
| ctop to cbot (free, adds to Cs) | 36.2 fF |
| ctop to anything else | 1.06 fF (vss 0.60, sum 0.20, vrefl 0.20, gates 0.06) |
| Drain diffusion on ctop | 0.38 um2 (two halves of 0.19 um2) |
| sum to dac_out (adds to Cf) | 28.9 fF |
| sum to the switch gates | p2e 1.14 fF (its own switch), every other gate 0.03 to 0.19 fF |
| sum to en and en_b | 0.10 fF and 0.08 fF |
| ctop to en and en_b | none |
| sum, all | 84.9 fF |
| dac_out, all | 92.7 fF |
| stage1, all wiring | 12.4 fF |
| Trim top plates to dac_out, groups 0 to 3 | 0.58, 1.27, 1.75, 4.56 fF |

Against the extraction of commit c30b268, the same layout before the power-down switches, the
figures of ctop, dac_out and sum to dac_out are unchanged to 0.01 fF. sum gains 0.25 fF, of which
0.18 fF is to en and en_b and 0.07 fF to vcm, because the op-amp stands one track pair lower and
the links of its inputs are 1.4 um longer. stage1 gains 0.26 fF of wiring (12.18 to 12.44 fF),
most of it to vdd, besides the drain of xpd_s1. vcn gains 1.4 fF, mostly to the en_b drop beside
its lane, and ibias, vbn and vcp gain 0.2 to 0.5 fF.

The schematic estimated 0.8 fF of wiring on ctop and two drains of 0.34 um2, so the drawn net adds
about 0.26 fF of wiring (+0.0003 of offset ratio) and has 0.3 um2 less diffusion. The offset bench
reads 1.00241 on the extracted core against 1.00274 on the schematic, both at tt and at the
bench's converged setting (doc/notes/time_step.md). The smaller drain and the 3.6% larger Cs
account for part of that, and the rest was not traced. The ring and the top plate over the strip add 36 fF to Cs, and the Cf
rings and the sum wiring 29 fF to Cf. Group 3's own 4.6 fF to dac_out, on at code 8, takes up most
of that 7 fF, and the trim search ends one code above the schematic's (`signoff sim` of codes at tt
picks trim 9 on the extracted core at commit b279075, against 8 on the schematic).

## Checks

- `signoff run signoff/gcdac_core.toml` gives zero DRC errors in the kit's deck and an LVS match,
  and its core_offset row judges the extracted core's op-amp offset in reset, with the op-amp
  powered up (-0.026 mV at tt, -0.030 mV at ss_cold, -0.041 mV at ff_hot, against 0.3 mV, at
  commit 2b544f6). Before the power-down switches, ff_hot read -0.034 mV (commit c30b268). The
  difference is inside the operating point's tolerance (reltol of 1e-4 on 0.3 V is 30 uV), and
  taking any one of xpd_s1, xpd_ib or xpd_cn out of the extracted netlist of that ff_hot run
  gives -0.034 mV again. With one 4 um finger of the inn-side input device removed from the
  extracted netlist of the tt run at b279075, the same deck read -5.75 mV, so the row can fail.
- The planted fault tests/faults/trim_island_short.patch draws the left block's trim islands 2 um
  short of their vias. LVS reports the floating trim plates (at commit 2b544f6 too).

## Failures met on the way

- **Smallest MIM unit.** The kit's 1.14 um cap_cmim has 1.2996 um2 of MIM, under the 1.30 um2 of
  MIM.f, and a 1.26 um top plate, under the 1.64 um of TM1.a. The small units are 1.145 um, in the
  schematic too, and each carries a top-plate island 0.3 um wider on every side.
- **Via stack PCell.** The kit's via_stack PCell fails on its via counts when they are passed as
  strings. The script passes whole numbers as they are, and draws its own vias with landings large
  enough for each metal's minimum area.
- **Extraction that did not end.** With the gate contact 0.32 um below the active area, the Metal2
  and Metal3 landings of a 0.15 um switch's gate came within 0.03 um of its source landing. Magic
  ran for over ten minutes on that cell without finishing. The gate bar now sits 0.52 um below the
  active area, which leaves 0.23 um between the landings.
- **Shorted trim nets.** The first switch row put trim switches under the Metal3 columns that come
  down from the trim islands, and two drops of different nets overlapped them. LVS found trimtop
  nets merged. Devices now keep clear of every column that comes down from the plates.
- **Phase margin in reset.** The first whole sign-off run on the extracted core read 59.0 deg in
  reset at ff and -40 C. The op-amp's nulling resistor is now 18 um (doc/notes/opamp.md).
- **Unequal trim steps.** With the dac_out track next to the trim tracks and the dac_out drop beside
  the trim columns, trimtop3 had 12.5 fF to dac_out, so group 3 weighed about 28 fF against 16 fF
  for the others together. vcm now parts the tracks and the dac_out drops moved inward, which left
  4.6 fF.
- **Power-down gates on sum.** With en and en_b as the two lowest gate tracks, right above the
  Metal2 link of sum, the first extraction gave 0.99 fF from en_b and 0.42 fF from en to sum. Their
  tracks now run above the trim tracks, and the gate drop of xpd_cp moved to the side away from the
  inn lane, which left 0.08 and 0.10 fF.
- **Implant gap.** xpd_cp under xmpcr left 0.1 um between their pSD layers, under the 0.31 um of
  pSD.b. One pSD box now covers the gap.
- **Drops of the power-down gates.** A gate drop of the op-amp crosses the trim_n tracks, and one
  stood 0.3 um from a trim switch's drop into that band (M3.b). The drops now keep 0.5 um from the
  trim switches' drops.

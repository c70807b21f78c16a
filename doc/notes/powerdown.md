# Power-down and wake-up

One pin, pd, takes the macro through three states. pd acts on the analog at once, through the clock
generator's enables and the bias's own inverter, and it sets the sequencer's power-down synchroniser
asynchronously. The sequencer releases that synchroniser through two flops, counts W cycles and then
converts the latched code. Its drive output tells the analog when out may be driven.

| State | Entered by | Bias and op-amps | Switches | Sequencer | out |
|---|---|---|---|---|---|
| Off | pd high, at once and without clk | no current | every switch open | stopped, busy high, code and sel kept, loads taken if clk runs | released |
| Waking | pd low, two rising edges later | on, settling | phases run, hold switches open, hsum clamped | counts W = 8 cycles with busy high, then converts the latched code | released |
| Running | the first swap after Waking | on | as before | as before | driven |

rst_n low clears the code to 0x00 and leads through Waking as well when it rises with pd low, so the
first swap after power-up releases out in the same way. Released means high impedance, and the
receiver's own bias (100 kohm to 0.6 V on the benches) sets the pin.

## Bias

pd pulls pgate and degen to vdd and ngate to 0 V, the zero-current state from which the start-up
works. The start-up pull-up xmsu takes pd on its gate, and xmsk holds kick at 0 V, so in Off the
start-up neither draws its 0.6 uA nor pulls pgate down against the power-down switch. The cell makes
its own pd_b with a minimum inverter. From Off with vdd up the bias settles to 1% within 0.065,
0.078 and 0.053 us at tt, ss_cold and ff_hot (bias_startup_off), and both op-amps used as followers
reach 1 mV of their final output within 0.48, 0.56 and 0.45 us.

## Op-amps

Both op-amps take en and en_b from the clock generator. en low pulls ibias and vcp to vdd and vbn
and vcn to 0 V, and out_en pulls stage1 to vdd, so no branch conducts. The cell now brings out
stage1, xm8's gate (gate_p), vbn, xm8's drain (out), xm9's drain (sink) and the Miller capacitor's
plate (miller). In the drawn core these are joined as before (gate_p on stage1, sink and miller on
amp_out), so the layout only gained the five power-down switches (doc/notes/floorplan.md).

## Clock generator

In Off the clock input stages (now NOR2 with pd) hold ck and ckn both low, so neither phase can
start whatever clk does, and every gate of the core and the hold sits at its open level: p1e, one,
zero, p2e, p2 and rste low, trke and trk low, top, soft and full low. We chose all switches open
because no switch then closes on an op-amp output that is losing its bias, the first conversion
after wake-up begins with a reset cycle that discards what the plates held, and the hold must be
open anyway for out to be released. The clock generator bench checks every output against its open
level through Off with clk running, and checks that the cap that held before Off never closes again
before the first swap (row off_state).

drive passes a phase 1 latch beside sel's and two slow stages, and the NAND with en gives hold_on.
hold_on gates every top, soft and full switch. At the first swap sel has turned before hold_on
rises, so the cap that held before Off never touches hsum.

## Hold while released

- The output devices reach out through switches on their drain side. xhead (PMOS) sits between
  xm8's drain and out, and xkeep takes xm8's drain to 0 V while xm8's gate (gate_p) is pulled to
  vdd, so xhead's gate and its far side both stand well away from out. xfoot (NMOS) sits between
  xm9's drain and out, and xm9 stays biased in Waking and holds its drain at 0 V. Driven, both act as
  cascodes.
- The Miller capacitor's out-side plate reaches out through a transmission gate (xmiller) that
  opens while released and leaves the plate floating.
- stage1 is parked on a 1/20 replica of the output stage (xrep_p, xrep_n) while released, so at the
  first swap xm8's gate joins stage1 at the level where xm8 carries what xm9 sinks.
- hsum is clamped to the hold reference by a minimum NMOS (xclamp) until the first swap, and every
  hold switch is open, so the receiver's pull on out and the gate current into the island leave hsum
  where it was.

## Nodes that float

| Transition | Node | State |
|---|---|---|
| pd rises | Cs, Cf and trim plates, ctop, sum, dac_out | float on their charge, every core switch open. dac_out drifts toward 0 V through the DAC op-amp's xm9 leakage |
| pd rises | ta, ba, tb, bb | float, all hold switches open |
| pd rises | hsum | clamped to vcm_hold, which stays on the vcm pin through xref |
| pd rises | the Miller plate of the hold op-amp | floats and relaxes toward out through xmiller's leakage |
| pd rises | xm9's drain in the hold op-amp | floats between two off devices |
| pd rises | parked | floats with the replica off, tied to stage1, which out_en holds at vdd |
| pd falls | every floating node above | the wake conversion's reset cycle sets the core, the tracking cap follows dac_out in its cycle 8 and the first swap takes the hold out of release |
| rst_n falls | drive | low at once in the sequencer, through the clock generator's latch in the next phase 1 |
| supply ramp with pd high | the clock generator's latches | settle as clk runs; pd holds every switch open whatever they hold |

## Wake count

From Off the bias settles in 0.08 us and both op-amps in 0.56 us at ss_cold (startup bench), so
W = 8 cycles (1 us) leaves nearly twice that. The first swap then comes 2.35 us after pd falls
(two synchroniser edges, eight cycles and the nine cycles of the conversion).

## First hold after a release

The first value that the hold drives after a release (rst_n rising or pd falling) falls through its
whole hold period, and the first refresh, 1.125 us after the first swap (3.475 us after pd falls),
puts it back with an overshoot. At ff_hot that refresh moves out by more than 1 LSB, so
refresh_step fails for it (signoff/pending). The refresh bench drives the hold from power-up and
never releases it, so it does not run this case.

The wake bench ends 0.6 us after the first swap, where out is still falling, and wake_time is read
against out there. wake_level_lsb, which the datasheet gives, is out at that read point against
0x00's ideal, not the level that out keeps. out comes within 0.5 LSB of the level that it then keeps
only after the first refresh.

## Figures

The CI run of 2729214 (doc/notes/cpu.md) gave these, on the extracted core and the other blocks'
schematics, or the schematics alone where the bench holds no core.

| Row | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| pd_current, pd_current_typical (uA, clk stopped) | wake | 0.084 | 0.0024 | 1.77 | 0.5 at tt, 5 |
| supply in Off with clk running (uA, no row) | wake | 3.77 | 3.23 | 6.39 | |
| wake_time (us, against out 0.6 us after the first swap) | wake | 2.52 | 2.51 | 2.55 | 4 |
| release_level (LSB) | wake | -0.013 | -0.008 | -1.34 | 2 |
| release_level_pd (LSB) | pdrise | +0.20 | +0.78 | -0.84 | 2 |
| release_leak (nA) | release | 1.36 | 0.63 | 38.9 | 47 |
| bias_startup_off (us) | startup | 0.065 | 0.078 | 0.053 | 2 |
| off_state | clockgen | 0 | 0 | 0 | 0 |

The worst release_leak is in Off with out held at 0.9 V at ff_hot. There dac_out sits at 5 mV and
the hold caps' bottom plates at 19 to 27 mV (the same operating point read by hand with those nodes
printed), so the off full and soft switches see nearly 0.9 V. In Waking the point reads 15.4 nA, but
with clk at rest the DAC op-amp has no DC feedback and dac_out sits at 1.31 V, above its range. In a
real Waking dac_out stays within 0.3 to 0.9 V, so those switches see less than in the Off point,
which bounds them.

Each bench was seen to fail once. The release bench read 1.25 uA in Off and 236 uA in Waking on a
copy with the hold's output stage on the rails (commit fc30d3b). The pdrise deck of the CI run of
2729214 at ff_hot, run by hand with xhead and xfoot held on and xkeep off, read -42.8 LSB for
release_lsb against -0.84 LSB unchanged. A copy of the wake deck at tt with the hsum clamp's
gate on vss and the start-up left armed read 236 uA in Off and a level 30 LSB below 0x00's ideal,
more than the 1 LSB that wake_time allows, so the bench's rule turns it into 99 (the deck of that
copy predates the rule, which we applied to its printed level). The startup bench read 99 with the pgate pull-up stuck on, and the
clock generator bench counted 2 before its drive latch had its reset.

## Failures met

- **Long NMOS leak more in this kit.** A 10/0.5 um sg13_lv_nmos leaks 0.57 nA per um at tt and 21 nA
  per um at ff_hot at Vds = 0.9 V, against 0.05 nA and 2.8 nA per um at l = 0.13 um (plain ngspice
  operating points), because of the kit's reverse short-channel threshold. The hold op-amp's xm9 (88/2 um) alone
  leaks 1.29 uA at ff_hot with its gate at 0 V. A gate pulled off is therefore no release. The
  release bench run at commit fc30d3b on a copy with the output stage on the rails read 1.25 uA in
  Off and 236 uA in Waking at ff_hot.
- **drive kept high into Waking.** pd stops ck, so the drive latch never saw drive fall when pd rose
  inside phase 1, and hold_on came back with en when pd fell. The clock generator bench counted 2
  (top_a and full_a closed after Off). The latch is now reset by en.
- **out slammed at the first swap.** With stage1 pulled to vdd while released, xm9 sank its full
  current the moment the output stage came on, out fell from 0.6 V to 0.21 V in 8 ns and hsum moved
  0.2 V from vcm at ff_hot (pdrise bench). Holding xm9's footer off until the first full switch
  closed overshot to 0.974 V and left out 7 LSB off 280 ns after the swap. A weak footer beside it
  still dipped to 0.37 V. Parking stage1 on the replica, with xm8's gate switched, left a dip to
  0.55 V.
- **Slow tail after the first swap.** With the cut devices on the sources, xm9's source fell about
  0.6 V as the footer closed, and its 1.2 pF of gate capacitance pulled vbn 55 mV down. vbn recovers
  through its 1.7 uA diode, so out was still 1.1 LSB low 280 ns after the swap at ff_hot. With the
  switches on the drain side (commit 464b72c) xm9's source never moves, and in a pdrise run at ff_hot out is
  within 1 LSB of 0xFF 35 ns after the swap and within 0.5 LSB 125 ns after it.
- **out kicked by the Miller capacitor.** stage1 moves 0.3 to 0.4 V as pd rises and falls, and the
  Miller capacitor put that on the released out, -140 mV when pd fell at tt (wake bench), outside the
  2 LSB of release_level. Leaving stage1 free instead let it drift through the replica and moved out
  by 1.7 LSB. The Miller plate now leaves out while released.
- **Hold margin with the gate switch.** A 2 um gate switch between stage1 and xm8's gate cost the hold
  loop 6 deg at ss_cold (58.1 deg). At 6 um and with the Miller switch in series with the nulling
  resistor the worst case is 68.8 deg at ss_cold.
- **Operating points of the release bench.** With 1e12 ohm shunts and clk low the points failed at
  tt and ss_cold, and in one case the drive latch settled high. clk now rests high, which makes the
  latches transparent, and the shunts are 1e10 ohm.
- **Supply in Off with clk running.** The sequencer's clock pins draw 3.8 uA at tt while clk runs in
  Off, against 0.5 uA. The rows read the supply with clk stopped, and the clocked figure is printed
  beside it for the datasheet. A receiver that needs loads in Off pays it.

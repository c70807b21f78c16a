# GelCycleDAC datasheet

GelCycleDAC is an 8-bit cyclic switched-capacitor DAC hard macro for IHP SG13G2. One instance per I
and Q channel sets the DC-offset correction voltage in the receive baseband of a low-power
transceiver. Two equal 1 pF MIM capacitors and one op-amp average each bit with the residue, LSB
first, in one reset cycle and eight bit cycles at 8 MHz. A flip-around track-and-hold with its own
op-amp presents the result on `out` and is refreshed by a new conversion of the latched code every
nine cycles, so `out` holds however long a code stays. The macro's main figure is its midscale DNL
after the production trim.

This note gives the macro's pins, conditions, figures, trim and timing. The figures of the table and
the plots come from one whole sign-off run, named in the table, and say which netlist made them:
the model (rtl/gcdac_model.sv with block figures fitted at that corner), the extracted core beside
the other blocks' schematics, or the schematics alone.

## Pins

| Pin | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vrefh, vrefl | in | 0.9 V and 0.3 V references, switched onto Cs |
| vcm | in | 0.3 V quiet reference of both op-amps, the tracking plate and the parked trim units |
| clk | in | 8 MHz, 50% duty |
| rst_n | in | Asynchronous assert, released through a two-flop synchroniser, after which the wake count and a conversion of the cleared code follow. Hold it low 2 us after vdd reaches 1.08 V with clk running |
| load | in | Sampled on rising clk while busy is low or at the edge that ends cycle 8. Held high, conversions follow back to back |
| code[7:0] | in | Latched at the edge that takes load |
| trim[3:0] | in | Static ratio trim, eight nominal units on each plate at code 8. On the extracted core the codes bench's trials move midscale DNL by 0.31 to 0.35 LSB a step at tt, 0.31 to 0.34 at ss_cold and 0.33 to 0.36 at ff_hot. Without mismatch the search ends at code 9 at tt and ff_hot and 8 at ss_cold (CI run of 2729214) |
| out | out | Held output, 0.3 V (code 0x00) to 0.8977 V (0xFF), 1 LSB = 2.344 mV, into 2 pF in parallel with 100 kohm to 0.6 V. Released (high impedance) in Off and Waking and from power-up until the first swap |
| busy | out | High from the load edge to the edge that ends cycle 8, and from pd rising (or rst_n rising) to the first swap after the wake count |
| pd | in | Power-down, active high. Acts on the analog at once and sets the sequencer's power-down synchroniser asynchronously, which releases through two flops. clk may stop as soon as pd rises |

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| vdd | 1.08 V | 1.20 V | 1.32 V |
| Temperature | -40 C | 27 C | 85 C |
| vrefh | | 0.9 V | |
| vrefl, vcm | | 0.3 V | |
| clk | | 8 MHz | |
| Load on out | | 2 pF and 100 kohm to 0.6 V | |

The corners of the sign-off run are tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C, worst-case
resistors and capacitors) and ff_hot (ff, 1.32 V, 85 C, best-case). The loop rows also run each
corner at -40 C and 85 C.

## Timing

A conversion takes nine clk cycles. The rising edge that samples load high starts cycle 0 (the
reset cycle) and raises busy. The bits follow LSB first in cycles 1 to 8, and in cycle 8 the idle
hold capacitor tracks dac_out. At the rising edge that ends cycle 8 busy falls and the two hold
capacitors swap, so out moves to the new code. out is valid 250 ns after that edge (two cycles),
and the figures of the table read it there. At ss_cold out is still 0.28 LSB from the level it
holds later 245 ns after a full-scale swap (swap bench, schematic, doc/notes/hold_loop.md), which
signoff/pending lists as open.

Without a new load the sequencer converts the latched code again, so a refresh runs every nine
cycles (1.125 us). In Running out moves by less than the refresh_step row at each refresh's swap.
After a release (rst_n rising or pd falling) this does not hold for the first refresh. The first
value held after a release falls through its whole hold period, and the first refresh then moves out
by more than 1 LSB at ff_hot, so refresh_step fails there (signoff/pending). The refresh bench
drives the hold from power-up and does not run that case. A load during busy
is ignored, except at the edge that ends cycle 8, where it starts the next conversion at once. A
load during a refresh cuts it short and starts a new conversion. rst_n low clears the latched code
to 0x00 and holds every control low. From power-up until the first swap out is released, and the
receiver's load sets it.

## Power-down and wake-up

pd takes the macro through three states (doc/notes/powerdown.md).

| State | Entered by | out | Supply at tt | Supply over the corners | Current into out |
|---|---|---|---|---|---|
| Off | pd high, at once | released | 0.084 uA with clk stopped, 3.8 uA with clk running | 0.0024 to 1.77 uA with clk stopped, 3.2 to 6.4 uA with clk running | 38.9 nA at most (ff_hot, out held at 0.9 V) |
| Waking | pd low, at the second rising clk edge | released | not read apart | not read apart | 15.4 nA at most (ff_hot, out held at 0.9 V) |
| Running | the first swap after Waking or after reset | driven | not given alone | not given alone | |

The supply in Off is read 2 us into Off from a transient of the wake bench, gcdac_top with its
sequencer as transistors. With clk running the sequencer's clock pins draw the difference, so a
receiver that has no load to give in Off should stop clk. The current into out comes from operating
points of the release bench. The macro bench's supply, 411 uA at tt and 267 uA (ss_cold) to 574 uA
(ff_hot) over the corners (supply_current), averages the wake conversion, while out is released and
the hold's output stage is off, together with one conversion in Running. The supply in Running alone
is higher and is not given. All are from the CI run of 2729214, on the extracted core and the other
blocks' schematics.

A wake-up runs as follows, with clk running from pd falling on:

1. pd falls. The bias and both op-amps start at once, and the sequencer's synchroniser releases at
   the second rising clk edge.
2. The sequencer counts W = 8 cycles (1 us) with busy high while the op-amps settle. out stays
   released and hsum stays clamped.
3. It converts the latched code, the cleared code after rst_n, or the code of the last load taken in
   Off or Waking.
4. At the edge that ends that conversion's cycle 8 busy falls, the hold swaps and drive rises. out
   leaves release and moves toward the code's level. The swap comes 2.35 us after pd falls.
5. The first refresh swaps 3.475 us after pd falls. Only from there is out within 0.5 LSB of the
   level that it then keeps, because the first value held after a release falls through its hold
   period.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pd falling to the first swap (us) | 2.35 | 2.35 | 2.35 |
| pd falling to out within 0.5 LSB of its level 0.6 us after the first swap, 0x00, wake_time (us) | 2.52 | 2.51 | 2.55 |
| out 0.6 us after the first swap against 0x00's ideal, still falling there (LSB) | -0.45 | -0.35 | -0.66 |
| Highest out after the first swap (V) | 0.718 | 0.603 | 0.927 |
| hsum's largest distance from vcm after the first swap (mV) | 74 | 44 | 108 |
| out against the load's level from 2 us after the supply ramp, release_level (LSB) | -0.013 | -0.008 | -1.34 |
| out against the load's level from 2 us after pd rises from a held 0xFF, release_level_pd (LSB) | +0.20 | +0.78 | -0.84 |
| Bias settled after pd falls, bias_startup_off (us) | 0.065 | 0.078 | 0.053 |

The wake bench powers the macro up with pd high, takes a load of 0x00 in Off, stops clk for a
while, and lets pd fall at 2.4 us with hsum started 0.3 V above vcm. It ends 0.6 us after the first
swap, and wake_time is read against out there, where out is still falling. The -0.35 to -0.66 LSB
above are out at that read point, not the level that out keeps, which it comes within 0.5 LSB of
only after the first refresh. At the first swap out leaves the receiver's level, and 160 to 200 ns
later it is within 0.5 LSB of its level at the read point. On its way it
first jumps up, to 0.93 V at ff_hot and 0.72 V at tt, and stands above the receiver's level for 6
to 11 ns, because the Miller capacitor's plate rejoins out with the charge it kept through Off. From power-up until the first swap out follows the receiver's load, and it
rises with the supply ramp to that level without a peak at tt. When pd rises from a held 0xFF out
first rises by about 12 LSB, to 0.925 V, and then decays to the load's level with a time constant of
0.19 to 0.25 us. Figures from the
CI run of 2729214 (wake, pdrise and startup benches, extracted core and other blocks' schematics).

![wake-up at tt](img/wake_tt.png)

## Trim

The trim is a 4-bit code that adds switched 2 fF units to Cf. Midscale DNL falls as the code rises.
Production trim measures out and runs a 4-step successive search from code 8 on the sign of the
step from 0x7F to 0x80 (measure/trim.py). A trial code is kept while the midscale DNL it gives
stays above minus half a nominal step (0.13 LSB), so the search ends within half a step of zero.
Each step costs two conversions, so the whole search is eight conversions. The trim_yield row
gives the share of mismatch samples at ss_cold whose trim range holds the zero of midscale DNL and
whose DNL after trim is within 0.5 LSB.

## Figures

Min and Max are the extremes over the corners in the Corners column (for the `_ends` rows, over
-40 C and 85 C at each corner). Typ is the worst value at tt. A row over mismatch gives the range of
its statistic. A row that is not met stands in signoff/pending with its reason, and the README
gives the rows' status. bias_startup counts from the end of the 1 ms supply ramp, so a bias that
settles during the ramp reads negative.

<!-- figures: written by scripts/datasheet.py -->
| Row | Figure | Limit | Min | Typ (tt) | Max | Unit | Corners | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| dnl_mid | Midscale DNL (0x7F to 0x80) after trim, transistors | -0.5 to 0.5 | -0.0717 | -0.0717 | 0.0156 | LSB | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| trim_yield | Share of mismatch samples inside the trim range with midscale DNL after trim within 0.5 LSB, one-cycle ratio bench at trim 0 and 15 | at least 0.95 | 1 | mean of 100 samples | 1 |  | ss_cold | extracted core, other blocks schematic | CI run of 2729214 |
| code_error | Error from ideal at the end of conversion after trim, sixteen codes, no mismatch | -1.0 to 1.0 | -0.0979 | 0.1088 | 0.1209 | LSB | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| inl_model | INL over all 256 codes after trim, model with block parameters from this corner | -0.75 to 0.75 | -0.0329 | -0.0329 | 0.0674 | LSB | tt, ss_cold, ff_hot | model fitted to the extracted core | CI run of 2729214 |
| inl_model_stretch (stretch) | INL over all 256 codes after trim, model (stretch) | -0.5 to 0.5 | -0.0329 | -0.0329 | 0.0674 | LSB | tt, ss_cold, ff_hot | model fitted to the extracted core | CI run of 2729214 |
| model_agreement | Model minus transistors at the sixteen codes | -0.5 to 0.5 | -0.0381 | -0.0381 | 0.0201 | LSB | tt | model minus extracted core | CI run of 2729214 |
| ugb_phase1 | DAC op-amp unity-gain frequency, phase 1 loads | at least 55 | 94.92 | 131.3 | 143.6 | MHz | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| ugb_phase2 | DAC op-amp unity-gain frequency, phase 2 loads with the tracking hold capacitor | at least 55 | 72.58 | 97.84 | 112.9 | MHz | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| ugb_reset | DAC op-amp unity-gain frequency, reset loads | at least 55 | 93.7 | 129.2 | 141.1 | MHz | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| pm_phase1 | DAC op-amp phase margin, phase 1 loads | at least 60 | 92.04 | 97.05 | 104.5 | deg | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| pm_phase2 | DAC op-amp phase margin, phase 2 loads with the tracking hold capacitor | at least 60 | 77.49 | 84.39 | 98.62 | deg | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| pm_reset | DAC op-amp phase margin, reset loads | at least 60 | 74.04 | 79.79 | 94.56 | deg | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| th_pm_hold | Track-and-hold op-amp phase margin in hold, with the output load | at least 60 | 68.79 | 74.57 | 102.6 | deg | tt, ss_cold, ff_hot | schematic | CI run of 2729214 |
| bias_startup | Bias reference settled to 1% after the supply ramp, from zero current | at most 2.0 | -24.84 | 0.003439 | 0.008102 | us | tt, ss_cold, ff_hot | schematic | CI run of 2729214 |
| supply_current | Average supply current over whole conversions, macro with sequencer | at most 700 | 411.1 | 411.1 | 411.1 | uA | tt | extracted core, other blocks schematic | CI run of 2729214 |
| function_typical | Held output minus ideal, codes 0xFF and 0x01, default trim, macro with sequencer | -2.0 to 2.0 | -0.2124 | -0.2124 | -0.001216 | LSB | tt | extracted core, other blocks schematic | CI run of 2729214 |
| function_corners | Held output minus ideal, codes 0xFF and 0x01, default trim, macro with sequencer | -2.0 to 2.0 | -0.4297 | -0.2124 | 0.07392 | LSB | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| climb_ff | Code 0xFF, end of conversion minus 255/256 of full scale | -1.0 to 1.0 | -0.01969 | -0.01969 | -0.01969 | LSB | tt | extracted core, other blocks schematic | CI run of 2729214 |
| first_cycle_01 | Code 0x01, output after the first cycle minus half of full scale | -2.0 to 2.0 | 0.3226 | 0.3226 | 0.3226 | LSB | tt | extracted core, other blocks schematic | CI run of 2729214 |
| final_01 | Code 0x01, end of conversion minus one LSB | -0.5 to 0.5 | -0.005483 | -0.005483 | -0.005483 | LSB | tt | extracted core, other blocks schematic | CI run of 2729214 |
| offset_attenuation | Code 0x00 output shift over an injected 10 mV op-amp offset | 0.9 to 1.005 | 1.003 | 1.003 | 1.003 |  | tt | extracted core, other blocks schematic | CI run of 2729214 |
| zero_error (stretch) | Zero-code error before trim, mean plus and minus three sigma over mismatch | -8 to 8 | -4.159 | 3sigma of 100 samples | 4.182 | mV | tt | extracted core, other blocks schematic | CI run of 2729214 |
| logic_bench | Self-checking sequencer bench around the model, and the reset test with unknown outputs | at most 0 | 0 | 0 | 0 |  | tt | RTL and model in Icarus | CI run of 2729214 |
| logic_unknown | Outputs unknown after reset in the Icarus reset test | at most 0 | 0 | 0 | 0 |  | tt | RTL and model in Icarus | CI run of 2729214 |
| flow_setup | Worst setup slack of the routed sequencer, slow and fast corners | at least 0 | 30.22 | 30.22 | 30.22 | ns | tt | routed sequencer, OpenROAD flow | CI run of 2729214 |
| flow_hold | Worst hold slack of the routed sequencer, slow and fast corners | at least 0 | 0.1239 | 0.1239 | 0.1239 | ns | tt | routed sequencer, OpenROAD flow | CI run of 2729214 |
| flow_drc | Detailed-route violations of the routed sequencer | at most 0 | 0 | 0 | 0 |  | tt | routed sequencer, OpenROAD flow | CI run of 2729214 |
| pd_current_typical | Supply of gcdac_top in Off, 2 us into Off, clk stopped, from a transient | at most 0.5 | 0.08418 | 0.08418 | 0.08418 | uA | tt | extracted core, other blocks schematic | CI run of 2729214 |
| pd_current | Supply of gcdac_top in Off, 2 us into Off, clk stopped, from a transient | at most 5 | 0.00239 | 0.08418 | 1.773 | uA | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| wake_time | pd falling to out within 0.5 LSB of its level 0.6 us after the first swap (still falling there), 0x00, macro with its sequencer, hsum started 0.3 V from vcm | at most 4 | 2.509 | 2.516 | 2.545 | us | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| release_level | out against the load's level from 2 us after vdd reaches 1.08 V until the first swap, macro with its sequencer | -2 to 2 | -1.343 | -0.01271 | -0.007936 | LSB | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| release_leak | Current into out while released, out forced to 0.3 V and 0.9 V, operating points in Off and in Waking (2 LSB across the 100 kohm load) | at most 47 | 0.2076 | 1.363 | 38.89 | nA | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| switch_resistance | Worst on-resistance of the output-side transmission gate over 0.3 to 0.9 V | at most 4 | 0.5079 | 0.8052 | 2.355 | kohm | tt, ss_cold, ff_hot | schematic | CI run of 2729214 |
| control_order | Controls that change while the phase they gate is high | at most 0 | 0 | 0 | 0 |  | tt, ss_cold, ff_hot | schematic | CI run of 2729214 |
| nonoverlap_gap | Smallest gap between phase 1 and phase 2 switch gates | 1 to 4 | 2.049 | 2.217 | 2.56 | ns | tt, ss_cold, ff_hot | schematic | CI run of 2729214 |
| early_lead | Lead of the summing-node switches over the output-side switches of the same phase | at least 0.5 | 1 | 1.017 | 1.069 | ns | tt, ss_cold, ff_hot | schematic | CI run of 2729214 |
| gate_edge | Slowest 10 to 90% switch gate edge | at most 0.5 | 0.1164 | 0.1446 | 0.2198 | ns | tt, ss_cold, ff_hot | schematic | CI run of 2729214 |
| hold_excursion | Hold op-amp input away from vcm through the swaps from power-up to 0xFF and to 0x01 | at most 150 | 14.69 | 127.8 | 129.1 | mV | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| th_pm_hold_ends | Hold op-amp phase margin in the hold and the soft state, corners at -40 and 85 C | at least 60 | 68.79 | 74.27 | 106.1 | deg | tt, ss_cold, ff_hot | schematic | CI run of 2729214 |
| pm_phase1_ends | DAC op-amp phase margin, phase 1 loads, corners at -40 and 85 C | at least 60 | 90.27 | 96.42 | 104.5 | deg | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| pm_phase2_ends | DAC op-amp phase margin, phase 2 loads, corners at -40 and 85 C | at least 60 | 74.69 | 83.96 | 98.62 | deg | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| pm_reset_ends | DAC op-amp phase margin, reset loads, corners at -40 and 85 C | at least 60 | 64.36 | 77.62 | 94.56 | deg | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| ugb_phase1_ends | DAC op-amp unity-gain frequency with its phase 1 loads, corners at -40 and 85 C | at least 55 | 79.56 | 116.7 | 203.8 | MHz | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| ugb_phase2_ends | DAC op-amp unity-gain frequency with its phase 2 loads, corners at -40 and 85 C | at least 55 | 63.19 | 89.7 | 153.1 | MHz | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| ugb_reset_ends | DAC op-amp unity-gain frequency with its reset loads, corners at -40 and 85 C | at least 55 | 78.73 | 114.9 | 199.8 | MHz | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| refresh_step | Largest movement of out during a refresh of an unchanged code in Running, hold driven from power-up | -1.0 to 1.0 | -0.6725 | 0.6691 | 0.8658 | LSB | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| release_level_pd | out against the load's level from 2 us after pd rises, after a held 0xFF, channel with its bias and controls from drivers | -2 to 2 | -0.8398 | 0.2032 | 0.784 | LSB | tt, ss_cold, ff_hot | extracted core, other blocks schematic | CI run of 2729214 |
| bias_startup_off | Bias settled to 1% after pd falls with vdd already up | at most 2.0 | 0.05328 | 0.06483 | 0.07755 | us | tt, ss_cold, ff_hot | schematic | CI run of 2729214 |
| off_state | Clock generator outputs away from their open level in Off, and closings of the cap that held before Off until the first swap | at most 0 | 0 | 0 | 0 |  | tt, ss_cold, ff_hot | schematic | CI run of 2729214 |
<!-- end of figures -->

The noise of the clocked circuit is not given: no .noise estimate was made.

## Curves

The conversion of 0xFF and then 0x01 at tt, gcdac_top with its sequencer as transistors and the
extracted core.

![conversion at tt](img/conversion_tt.png)

Error from ideal and INL of the model after its own trim search, over all 256 codes at each corner.

![model error against code](img/model_error.png)

Midscale DNL against trim code at each corner, the model's line beside the trials of the codes
bench's search on transistors (extracted core).

![midscale DNL against trim code](img/dnl_vs_trim.png)

Midscale DNL after trim over the 100 mismatch samples of the ratio bench at ss_cold, and the
zero-code error before trim over the 100 samples of the zero bench at tt.

![mismatch histograms](img/mismatch.png)

Loop gain of the DAC op-amp with the loads of each phase at dac_out = 0.6 V, tt, extracted core.

![loop gain](img/loop_gain.png)

The drawn core.

![gcdac_core](img/gcdac_core_layout.png)

## Model

rtl/gcdac_model.sv has the macro's ports (clk, rst_n, pd, load, code, trim, busy, and vrefh,
vrefl, vcm and out as reals) and holds the sequencer's RTL with its wake count. A released out is
shown as the real input vrelease, the level that the receiver's own bias sets. Its block figures can be set by plusargs of
their names, and their defaults are the fit at tt. doc/notes/model.md gives its equations and the
fit.

# Real-number model

rtl/gcdac_model.sv is the macro as real numbers. It holds the sequencer's RTL, so the controls come
from the same logic that is synthesised, and it steps the cycle equation of the core and the
transfer of the hold at the clk edges where the circuit acts. Its ports are those of gcdac_top, with
vrefh, vrefl, vcm and out as reals, and every block figure is a plusarg of its own name. The wake
count WAKE_CYCLES is a parameter that the model passes to the sequencer.

A released out is high impedance, and the receiver's own bias then sets the pin. A real port can't
show high impedance, so the model has one more real input, vrelease, the level that the load sets
(0.6 V on the benches, 100 kohm to 0.6 V), and out equals vrelease whenever drive is low: in reset,
in Off, through the wake count and the wake conversion until its swap. An unknown drive gives an out
that is no number. The hold caps keep their levels through Off and every conversion starts with a
reset cycle, so the first swap after Waking gives out from the wake conversion and the level of
the cap that tracks in it.

## Equations

dac_out sits at vcm + x. In phase 1 Cs takes the bit's reference vbit on its bottom plate with its
top plate on vrefl, and Cf holds the residue. In phase 2 Cs joins Cf between the summing node and
dac_out. Per unit of Cs, with f = Cf/Cs at the trim code in use, the summing node's charge is kept:

    (f + 1) (s(x) - x) = f (s(x_prev) - x_prev) + (vrefl - vbit) + q(x_prev)
    s(x) = offset - x / gain
    q(x_prev) = pedestal + pedestal_slope x_prev [+ reset_pedestal in the cycle after the reset]

The reset cycle shorts the summing node to dac_out, so Cf's charge is zero and x = offset / (1 +
1/gain). f is linear in the trim code between cf_trim0 and cf_trim15, because each trim unit adds the
same capacitance. Incomplete settling leaves settle_phase1 of the previous level on Cs at the end of
phase 1 and settle_phase2 of the previous dac_out on dac_out at the end of phase 2.

The hold tracks dac_out in cycle 8 and flips the tracking cap around its op-amp at the swap. The
tracking cap is the one not holding out, and it starts from s, the level that it took at its own
last tracking (vcm for a cap that has not tracked since the model started). It joins dac_out as
dac_out itself steps from y7 to y8, so what it misses at the end of the phase has two parts:

    tracked = y8 + hold_track_error (y8 - s) + hold_step_error (y8 - y7)
    out = tracked + hold_offset - (out - vcm) / hold_gain + hold_pedestal + hold_pedestal_slope (y8 - vcm)

hold_track_error is the share of the cap's own step, from the code before last, since the caps take
turns. hold_step_error is the share of dac_out's step in cycle 8 that the cap does not follow, the
mechanism that costs midscale DNL on out at ss_cold. The model kept a single share of y8 - y7 before.

## Fit

measure/model_fit.py makes the block runs of one corner through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, on the extracted core with the bias, the hold and the kit's drivers:

- Both op-amps at four DC operating points with their outputs at 0.3, 0.5, 0.7 and 0.9 V. A
  behavioural source in the bench drives each inverting input to vcm + out - level. A line through
  the inputs against the outputs gives gain and offset (the DAC op-amp in the core with every
  switch open, the hold op-amp with the load of out).
- Conversions on the core and the hold with the gate timing of the clock generator bench: 0x7F,
  0x80, 0xFF and 0x00 at trim 0, and 0x80, 0x7F, 0x00 and 0xFF at trim 15. dac_out is read at the
  end of every cycle and out two cycles after busy falls. The caps take turns, so the two orders
  give each sign of dac_out's last step with the tracking cap starting below and above y8, which
  tells the two tracking terms apart.
- Both plates of the tracking cap a quarter period into cycle 8, before it tracks (nodes ta and
  ba or tb and bb of the hold array). s is vcm plus the bottom plate less the top plate. In these
  runs cap a starts from the .ic of out (vrefl) and cap b from its operating point.
- In cycle 1 of the first 0x7F, the current of the vrefh source every 2 ns through phase 1 and
  dac_out at the end of phase 2 and 2 ns before it. Each settling share is the move still to come
  over the last 5 ns at the rate left at the end of the phase, against the step of that phase.
  That bounds what is left for time constants up to 7 ns. A time constant fitted to three samples
  failed here, because Cs charges at a nearly constant current for the first 5 ns of phase 1 at tt
  and over 12 ns at ss_cold, and dac_out slews and rings in the first 20 ns of phase 2.

Each bit cycle of every conversion gives one linear equation in cf_trim0, cf_trim15, pedestal,
pedestal_slope and reset_pedestal, and each conversion one equation in hold_track_error,
hold_step_error, hold_pedestal and hold_pedestal_slope. Both sets are solved by least squares. Gain and offset can't
come from the conversions, because 1/gain and pedestal_slope multiply the same level there, so they
come from the DC run.

The model bench (`model`) then searches the trim on the model with the production rule of
measure/trim.py, converts all 256 codes at the code found and prints the INL against the line through
codes 0 and 255. The codes bench fits the model from its own conversions (the search and the sixteen
codes) and its own DC run, converts its sixteen codes on the model at the trim that the transistors
took, and prints agree_lsb, the model minus the transistors at each code. tests/test_model.py checks
the fit on conversions made by the equations written out in Python with known figures, and checks
that the Icarus model gives the same out as those equations within 10 nV.

## Figures

The model bench at commit 6b584e0 (`signoff sim signoff/gelcycledac.toml model --corner C --samples 0`),
block runs on the extracted core with its power-down switches and the bias and hold with theirs.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cf_trim0, cf_trim15 | 0.97710, 1.01633 | 0.97718, 1.01570 | 0.97643, 1.01670 |
| gain | 12080 | 10844 | 9679 |
| offset | -23.4 uV | -27.8 uV | -34.6 uV |
| pedestal, pedestal_slope | -70.1 uV, 5.1e-5 | -57.1 uV, 1.1e-4 | -81.6 uV, 5.3e-5 |
| reset_pedestal | -0.91 mV | -0.72 mV | -1.26 mV |
| settle_phase1, settle_phase2 | 5.9e-7, 1.6e-5 | 7.7e-6, 1.9e-4 | 2.3e-6, -1.1e-5 |
| hold_gain, hold_offset | 10658, -24.3 uV | 9555, -27.4 uV | 8699, -32.2 uV |
| hold_pedestal, hold_pedestal_slope | -31.5 uV, 6.3e-4 | -86.4 uV, 7.3e-4 | 123 uV, 3.5e-4 |
| hold_track_error | -1.98e-4 | +1.43e-4 | -1.03e-4 |
| hold_step_error | +0.24e-4 | -10.7e-4 | +0.26e-4 |
| s of cap b before its first tracking, from the operating point | 0.830 V | 0.659 V | 0.902 V |
| trim code of the model's search | 9 | 8 | 9 |
| midscale DNL after trim | -0.064 LSB | -0.009 LSB | -0.052 LSB |
| inl_lsb (inl_model) | -0.033 LSB | +0.067 LSB | -0.027 LSB |

The defaults of rtl/gcdac_model.sv are the tt column. After the merge of 24c2879, which changed the
hold op-amp's release devices, the model bench at tt at 69daa99 gave the same trim code, midscale
DNL and inl_lsb (-0.033 LSB), with hold_gain 10655 and hold_track_error -2.03e-4. At ss_cold nearly all of the hold's tracking
error follows dac_out's step in cycle 8, and the cap's own last level adds a share of a few 1e-4
whose sign the fits do not agree on (+1.4e-4 here, -1.7e-4 from the codes runs below). At tt and
ff_hot both shares are a few 1e-4 or less.

In the CI run of 21e956d, with a single share of y8 - y7, hold_track_error was -1.7e-4, -1.33e-3
and -0.98e-4, the model's search ended at trims 9, 8 and 9 with midscale DNL of -0.112, -0.024 and
-0.081 LSB, and inl_lsb was -0.056, +0.084 and -0.040 LSB.

The codes bench ran once at tt and once at ss_cold, at commit beb7405, whose model had the cap's own
level alone (see the failures below). We then fitted and ran the model of 6b584e0 on the logs of
those same runs by the code of the bench (the transistor runs do not depend on the model, and the
same recomputation with the code of beb7405 gives exactly the agree_lsb that the bench printed).

| Figure | tt | ss_cold |
|---|---|---|
| trim code on the transistors | 9 | 8 |
| dnl_mid_lsb (out), dnl_mid_dac_lsb | -0.077, -0.065 LSB | +0.006, +0.335 LSB |
| error_lsb | -0.021 to +0.114 LSB | -0.088 to +0.104 LSB |
| agree_lsb printed at beb7405 (cap's own level alone) | -0.054 to +0.027 LSB | -0.142 to +0.121 LSB |
| agree_lsb of 6b584e0's model on the same runs | -0.060 to +0.023 LSB | -0.056 to +0.106 LSB |
| hold_track_error, hold_step_error of that fit | -1.15e-4, -0.78e-4 | -1.72e-4, -12.2e-4 |

model_agreement is judged at tt. In the CI run of 21e956d agree_lsb was -0.064 to +0.024 LSB at tt
and -0.062 to +0.110 LSB at ss_cold. codes converts its sixteen codes on the transistors as four
runs of four, each starting with cap b at its operating point and cap a at vrefl, while the model
converts the sixteen in one run after the conversion of 0x00 that follows its reset, each cap from
the code before last. Where the two histories differ (the first two codes of each run of four) the
cap's own share moves out by 0.03 LSB or less at ss_cold. The worst agreement at ss_cold is at 0x55
(+0.106 LSB, whose cap starts 0.15 V apart in the two, worth 0.01 LSB) and 0xFF (+0.074 LSB, same
start in both), so the histories do not explain it.

A negative settle_phase2 at ff_hot means that dac_out still falls back from a small overshoot at
the end of phase 2.

## Tolerance

The three decks of a tt run of the model bench (`signoff sim ... model --corner tt --samples 0`, with
the code of commit 018ebaa) were run again at reltol=3.3e-5 in place of 1e-4 and fitted by the
same code. inl_lsb moved from -0.0561 to -0.0565 LSB, against 0.69 LSB of margin, and cf_trim0 by
3e-6. The nine decks of the codes bench at tt in the CI run of 21e956d, run again the same way and
read by the same code (the search's trims kept), moved agree_lsb from -0.0642 to +0.0240 LSB to
-0.0620 to +0.0212 LSB, against 0.44 LSB of margin, and error_lsb's worst from 0.1154 to 0.1168 LSB.

## Planted fault

tests/faults/sampling_unit_missing.patch drops one large unit of Cs from both the layout script and
the array's schematic, so LVS still matches (`signoff run signoff/gcdac_core.toml --only lvs` passed
on a patched copy). Cs is then a quarter short of Cf. On a patched copy at tt the model bench fitted
cf_trim0 = 1.270 and cf_trim15 = 1.321, its search ended at trim 0 with -29.2 LSB of midscale DNL, and
inl_lsb was 15.1 LSB, so inl_model fails. A slip that made both tracking switches of the hold ten
times longer (l = 3u) was tried first and left inl_lsb at +0.036 LSB. The tracking still ended within
the window, and the errors it made were linear in the level, which the end-point INL removes.

## Failures met

- **The cap's own level alone.** The first change (commits f30d60e to beb7405) replaced the share of
  y8 - y7 by a share of y8 - s. The codes runs at beb7405 fitted it at -0.95e-3 at ss_cold, and
  agree_lsb there went to -0.142 LSB at 0x7F and +0.121 LSB at 0x80. The model's midscale DNL on out
  was 0.27 LSB above the transistors', because dac_out's own step in cycle 8, which the tracking cap
  follows late (R37), had left the model, and the model bench's inl_lsb at ss_cold fell to -0.003 LSB
  for the same reason. The model now keeps both shares.
- **Two shares that the fit runs could not tell apart.** With 0x7F, 0x80 and 0xFF at trim 0 and 0x7F,
  0x80 and 0x00 at trim 15, both trims gave the same pattern of starts and steps. Fitted on the logs
  of the model runs of 193cdfe, the two shares came out at +2.4e-3 and -2.3e-3 at tt, of opposite
  sign and ten times the figures that the codes runs give. The fit runs now convert four codes, in
  the other order at trim 15.
- **Cells with power-down ports.** After the merge of fc30d3b the op-amp DC run stopped with "Too few
  parameters for subcircuit type gcdac_bias" (and gcdac_core, gcdac_holdamp). Its deck now ties pd
  low and powers the core and the hold op-amp up. Before 2b544f6 the model bench could not run at
  all, because the core's schematic had gained en and en_b before its layout labelled them.

## CI run of 2729214

With the two tracking shares, pd and the release in the model, the CI run of 2729214 (doc/notes/cpu.md)
printed inl_lsb -0.033, +0.067 and -0.028 at tt, ss_cold and ff_hot (model bench), and the codes
bench's agree_lsb spanned -0.038 to +0.020 at tt, -0.046 to +0.105 at ss_cold and -0.041 to +0.017
at ff_hot. model_agreement is judged at tt.

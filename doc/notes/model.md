# Real-number model

rtl/gcdac_model.sv is the macro as real numbers. It holds the sequencer's RTL, so the controls come
from the same logic that is synthesised, and it steps the cycle equation of the core and the
transfer of the hold at the clk edges where the circuit acts. Its ports are those of gcdac_top, with
vrefh, vrefl, vcm and out as reals, and every block figure is a plusarg of its own name.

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

The hold tracks dac_out in cycle 8 and flips the tracking cap around its op-amp at the swap:

    tracked = y8 + hold_track_error (y8 - y7)
    out = tracked + hold_offset - (out - vcm) / hold_gain + hold_pedestal + hold_pedestal_slope (y8 - vcm)

hold_track_error is the share e of the last cycle's step that out takes on beside dac_out's final
value, the mechanism that costs midscale DNL on out at ss_cold.

## Fit

measure/model_fit.py makes the block runs of one corner through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, on the extracted core with the bias, the hold and the kit's drivers:

- Both op-amps at four DC operating points with their outputs at 0.3, 0.5, 0.7 and 0.9 V. A
  behavioural source in the bench drives each inverting input to vcm + out - level. A line through
  the inputs against the outputs gives gain and offset (the DAC op-amp in the core with every
  switch open, the hold op-amp with the load of out).
- Conversions on the core and the hold with the gate timing of the clock generator bench: 0x7F,
  0x80 and 0xFF at trim 0, and 0x7F, 0x80 and 0x00 at trim 15. dac_out is read at the end of every
  cycle and out two cycles after busy falls.
- In cycle 1 of the first 0x7F, the current of the vrefh source every 2 ns through phase 1 and
  dac_out at the end of phase 2 and 2 ns before it. Each settling share is the move still to come
  over the last 5 ns at the rate left at the end of the phase, against the step of that phase.
  That bounds what is left for time constants up to 7 ns. A time constant fitted to three samples
  failed here, because Cs charges at a nearly constant current for the first 5 ns of phase 1 at tt
  and over 12 ns at ss_cold, and dac_out slews and rings in the first 20 ns of phase 2.

Each bit cycle of every conversion gives one linear equation in cf_trim0, cf_trim15, pedestal,
pedestal_slope and reset_pedestal, and each conversion one equation in hold_track_error,
hold_pedestal and hold_pedestal_slope. Both sets are solved by least squares. Gain and offset can't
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

The model bench in the CI run of 21e956d (doc/notes/cpu.md), block runs on the extracted core.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cf_trim0, cf_trim15 | 0.97710, 1.01632 | 0.97694, 1.01519 | 0.97642, 1.01670 |
| gain | 12081 | 10844 | 9694 |
| offset | -23.3 uV | -27.8 uV | -27.8 uV |
| pedestal, pedestal_slope | -70.2 uV, 5.5e-5 | -46.1 uV, 1.3e-4 | -81.5 uV, 5.7e-5 |
| reset_pedestal | -0.90 mV | -0.56 mV | -1.25 mV |
| settle_phase1, settle_phase2 | 6.8e-7, 1.2e-5 | 7.8e-6, 1.8e-4 | 2.4e-6, -1.4e-5 |
| hold_gain, hold_offset | 10985, -21.9 uV | 9805, -25.5 uV | 8897, -26.7 uV |
| hold_pedestal, hold_pedestal_slope | 89.9 uV, 2.1e-4 | 60.1 uV, 4.0e-4 | 199 uV, 1.1e-4 |
| hold_track_error | -1.7e-4 | -1.33e-3 | -0.98e-4 |
| trim code of the model's search | 9 | 8 | 9 |
| midscale DNL after trim | -0.112 LSB | -0.024 LSB | -0.081 LSB |
| inl_lsb (inl_model) | -0.056 LSB | +0.084 LSB | -0.040 LSB |

In the same run the codes bench took trim 9 on the transistors at tt, like the model, and gave
agree_lsb from -0.064 to +0.024 LSB over its sixteen codes. It also prints agree_lsb at the other
corners, where no row judges it: -0.062 to +0.110 LSB at ss_cold and -0.040 to +0.016 LSB at
ff_hot. A negative settle_phase2 at ff_hot means that dac_out still falls back from a small
overshoot at the end of phase 2.

The defaults of rtl/gcdac_model.sv are the tt column.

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

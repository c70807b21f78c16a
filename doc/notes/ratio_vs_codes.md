# Ratio bench against codes bench

The ratio bench predicts the midscale DNL after trim from a, b and c of the cycle equation, solved
from a reset and bits 1, 0, 0 at trim codes 0 and 15 and interpolated in between. The codes bench
measures it on out after its own trim search. Both benches run the core, the bias and the hold
(doc/notes/bench_stimulus.md), both use the search of measure/trim.py, and all figures below are from
the schematic without mismatch.

| Corner | ratio: trim code, DNL after trim | codes: trim code, dnl_mid | Difference |
|---|---|---|---|
| tt | 9, -0.067 LSB | 8, +0.066 LSB | 0.133 LSB |
| ss_cold | 8, -0.038 LSB | 8, +0.007 LSB | 0.045 LSB |
| ff_hot | 9, -0.004 LSB | 8, +0.067 LSB | 0.071 LSB |

The ratio figures come from `signoff sim signoff/gelcycledac.toml ratio --corner C --samples 0`, the
codes figures from `signoff sim signoff/gelcycledac.toml codes --corner C --samples 0`. The agreement
we want is 0.05 LSB, so tt and ff_hot miss it. The two benches also pick different codes there.

## Where the difference sits

The codes bench also reads dac_out at the end of cycle 8 of each search conversion (command.log of the
codes run). At trim 8 the two benches give the following midscale DNL.

| Corner | ratio, interpolated at 8 | codes search, dac_out | codes search, out | dac_out part | hold part |
|---|---|---|---|---|---|
| tt | +0.195 | +0.076 | +0.051 | +0.119 | -0.025 |
| ss_cold | -0.038 | +0.089 | +0.006 | -0.127 | -0.083 |
| ff_hot | +0.260 | +0.073 | +0.047 | +0.187 | -0.026 |

The dac_out part is ratio minus dac_out, the hold part out minus dac_out. The hold takes 0.03 to 0.08
LSB off the step, and most of the difference is already at dac_out, with a sign that changes between
corners. Note that dnl_mid comes from the sixteen-code decks, where 0x7F and 0x80 follow other codes,
and differs from the search deck's figure by up to 0.02 LSB.

The prediction depends on a far more than on b. The DNL of the cycle equation changes by about
-500 LSB per unit of a near a = 0.5, so 0.05 LSB needs a within 1e-4.

## Attempts

1. Tolerance. The ratio deck of the tt run at reltol=1e-5 instead of 1e-4 gave +0.196 LSB at trim 8,
   against +0.195. The figure is not limited by the solver.
2. Circuit and timing. Conversions of 0x7F and 0x80 at trim 8 on the ratio bench's own circuit (hold
   array only, same gate timing and start) gave a midscale DNL at dac_out of +0.075 LSB at tt,
   +0.089 LSB at ss_cold and +0.075 LSB at ff_hot, equal to the codes bench's dac_out figures within
   0.002 LSB. Bits 1, 0, 0 run at trim 8 directly gave a = 0.49963 at tt, against 0.49961 interpolated
   from trims 0 and 15. So neither the circuit nor the interpolation makes the difference, and it lies
   in the cycle equation with one a. In the 0x7F conversion at tt, a taken from consecutive cycles is
   0.4980, 0.4999, 0.5000, 0.5002, 0.5003 and 0.5002 as dac_out climbs from 0.3 to 0.895 V, while bits
   1, 0, 0 measure it from 0.6 down to 0.375 V.
3. Output levels. The cycle equation solved from bits 1, 1, 1, 1, 0, 0 after the reset, between 0.44
   and 0.86 V, gave +0.145 LSB at trim 8 at tt (from +0.195), -0.100 LSB at ss_cold (from -0.038)
   and +0.171 LSB at ff_hot (from +0.260), against +0.076, +0.089 and +0.073 at dac_out. Moving the
   levels helps at two corners and hurts at the third.

Each attempt was a plain ngspice run of a deck from measure/deck.py with the header of that corner's
`signoff sim` run, on the schematic, with a 1 ns step and reltol=1e-4 unless stated. The cause is that
a moves by a few 1e-4 with the output level and with the bit pattern, which one a per trim code cannot
represent. A ratio bench that agrees within 0.05 LSB would have to convert 0x7F and 0x80 themselves at
trims 0 and 15, which is four conversions and about three times the CPU time of the present one.

## Search

The search keeps a trial code while its DNL is above minus half a nominal step (0.13 LSB), so it ends
within half a step of zero. On the codes bench it ended at trim 8 at every corner, with +0.051 LSB at
tt, +0.006 LSB at ss_cold and +0.047 LSB at ff_hot in the search decks, where the threshold at zero
would have ended at 8 as well. On the ratio bench it moves tt and ff_hot from trim 8 (+0.195 and
+0.260 LSB) to trim 9 (-0.067 and -0.004 LSB). In the previous whole run on gcdac_analog the threshold
at zero ended at trim 7 at ss_cold with +0.262 LSB, while trim 8 gave -0.008 LSB.

## With the held hold reference (commit 2a35d7f)

ratio from `signoff sim signoff/gelcycledac.toml ratio --corner C --samples 0`, codes from the
timed clean-clone CI run of doc/notes/cpu.md, both on the schematic.

| Corner | ratio: trim code, DNL after trim | codes: dnl_mid | Difference |
|---|---|---|---|
| tt | 9, -0.067 | +0.057 | 0.124 |
| ss_cold | 8, -0.037 | +0.070 | 0.107 |
| ff_hot | 9, -0.001 | +0.068 | 0.069 |

The agreement of 0.05 LSB is missed at every corner, and the row stays open.

## On the extracted core

With the core drawn the two benches differ more. Without mismatch the ratio bench predicts +0.085,
+0.141 and +0.160 LSB at tt, ss_cold and ff_hot (`signoff sim signoff/gelcycledac.toml ratio
--corner C --samples 0`, commit 4dfb767), while codes reads -0.083, +0.009 and -0.057 in the CI run
of that commit. The differences are 0.17, 0.13 and 0.22 LSB, against 0.12, 0.11 and 0.07 on the
schematic. The row stays listed, and trim_yield still rests on the ratio bench, whose midscale DNL
of +2.7 to +3.2 LSB at trim 0 and -1.9 to -2.1 LSB at trim 15 (same runs) leaves room for its
error.

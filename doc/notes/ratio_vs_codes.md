# Ratio bench against codes bench

The ratio bench predicts the midscale DNL after trim from a, b and c of the cycle equation, solved
from a reset and bits 1, 0, 0 at trim codes 0 and 15 and interpolated in between. The codes bench
measures it on out after its own trim search. Both benches run the core, the bias and the hold
(doc/notes/bench_stimulus.md), both use the search of measure/trim.py, and all figures below are from
the schematic without mismatch.

| Corner | ratio: trim code, DNL after trim | codes: trim code, dnl_mid | Difference |
|---|---|---|---|
| tt | 9, -0.066 LSB | 8, +0.064 LSB | 0.130 LSB |
| ss_cold | 8, -0.037 LSB | 8, +0.005 LSB | 0.042 LSB |
| ff_hot | 9, -0.004 LSB | 8, +0.068 LSB | 0.072 LSB |

The ratio figures come from `signoff sim signoff/gelcycledac.toml ratio --corner C --samples 0`, the
codes figures from `signoff sim signoff/gelcycledac.toml codes --corner C --samples 0`. The agreement
we want is 0.05 LSB, so tt and ff_hot miss it. The two benches also pick different codes there.

## Where the difference sits

The codes bench also reads dac_out at the end of cycle 8 of each search conversion (command.log of the
codes run). At trim 8 the two benches give the following midscale DNL.

| Corner | ratio, interpolated at 8 | codes search, dac_out | codes search, out | dac_out part | hold part |
|---|---|---|---|---|---|
| tt | +0.196 | +0.074 | +0.044 | +0.122 | -0.030 |
| ss_cold | -0.037 | +0.090 | -0.002 | -0.127 | -0.092 |
| ff_hot | +0.262 | +0.074 | +0.048 | +0.188 | -0.026 |

The dac_out part is ratio minus dac_out, the hold part out minus dac_out. The hold takes 0.03 to 0.09
LSB off the step, and most of the difference is already at dac_out, with a sign that changes between
corners. Note that dnl_mid comes from the sixteen-code decks, where 0x7F and 0x80 follow other codes,
and differs from the search deck's figure by up to 0.02 LSB.

The prediction depends on a far more than on b. The DNL of the cycle equation changes by about
-500 LSB per unit of a near a = 0.5, so 0.05 LSB needs a within 1e-4.

## Attempts

1. Tolerance. The ratio deck of the tt run at reltol=1e-5 instead of 1e-4 (plain ngspice run) gave
   +0.1973 LSB at trim 8 against +0.1972. The figure is not limited by the solver.
2. Circuit and timing. Conversions of 0x7F and 0x80 at trim 8 on the ratio bench's own circuit (hold
   array only, same gate timing and start) gave a midscale DNL at dac_out of +0.073 LSB at tt,
   +0.090 LSB at ss_cold and +0.075 LSB at ff_hot, equal to the codes bench's dac_out figures within
   0.001 LSB. Bits 1, 0, 0 run
   at trim 8 directly gave a = 0.49963 at tt, against 0.49961 interpolated from trims 0 and 15. So
   neither the circuit nor the interpolation makes the difference. It is the cycle equation with one a.
   In the 0x7F conversion at tt, a taken from consecutive cycles is 0.4980, 0.4999, 0.5000, 0.5001,
   0.5001 and 0.5001 as out climbs from 0.3 to 0.895 V, while bits 1, 0, 0 measure it between 0.6 and
   0.375 V.
3. Output levels. The cycle equation solved from bits 1, 1, 1, 1, 0, 0 after the reset, between 0.44
   and 0.86 V, gave +0.143 LSB at trim 8 at tt (from +0.196), -0.099 LSB at ss_cold (from -0.037)
   and +0.169 LSB at ff_hot (from +0.262), against +0.074, +0.090 and +0.074 at dac_out. Moving the levels helps at one corner and hurts at the other.

The runs of attempts 2 and 3 were one-off plain ngspice runs of decks from measure/deck.py with the
header of the corner's signoff run, 1 ns step and reltol=1e-4. The cause is that a changes by a few
1e-4 with the output level and with the bit pattern, which one a per trim code cannot represent.
A ratio bench that agrees within 0.05 LSB would have to convert 0x7F and 0x80 themselves at trims 0
and 15, which is four conversions and about three times the CPU time of the present one.

## Search

The search keeps a trial code while its DNL is above minus half a nominal step (0.13 LSB), so it ends
within half a step of zero. On the codes bench it ended at trim 8 at every corner, with +0.044 LSB at
tt, -0.002 LSB at ss_cold and +0.048 LSB at ff_hot in the search decks. The previous threshold at
zero would have ended at trim 7 at ss_cold, where the previous whole run gave +0.262 LSB.

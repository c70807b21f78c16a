# Ratio bench against codes bench

The ratio bench predicts the midscale DNL after trim from a, b and c solved at trim codes 0 and 15.
The codes bench measures it on the held output after the same four-step search. Both are run on
the schematic without mismatch.

| Corner | ratio: trim code, DNL after trim | codes: trim code, dnl_mid | Difference |
|---|---|---|---|
| tt | 8, +0.149 LSB | 8, +0.064 LSB | 0.085 LSB |
| ss_cold | 7, +0.066 LSB | 7, +0.262 LSB | 0.20 LSB |
| ff_hot | 8, +0.220 LSB | 8, +0.058 LSB | 0.16 LSB |

The ratio figures come from `signoff sim signoff/gelcycledac.toml ratio --corner C --samples 0`,
the codes figures from the trim search printed in codes' command.log in the CI run of the same
change, both with the settings of time_step.md (reltol=1e-4, klu, 1 ns, uic). Both benches choose
the same trim code at every corner, but the predicted DNL differs by up to 0.20 LSB, against the
0.05 LSB we want. The slope per trim step agrees (0.255 against 0.26 LSB at tt), so the difference
is an offset.

Two causes are likely and neither is shown yet. The ratio bench solves the cycle equation from
outputs between 0.3 and 0.6 V, while midscale codes end near 0.6 V after eight cycles, so an
op-amp gain that changes with the output level moves b differently. The codes figure also includes
the pedestal of the sampling switch p1e, which is the same for 0x7F and 0x80 only to first order.
Until the two agree, trim_yield rests on a prediction that is off by up to 0.20 LSB, so the
difference is listed in signoff/pending.

The search itself also leaves DNL on the table. It keeps the code below the sign change, so at
ss_cold in the CI run it tried trim 8 at -0.008 LSB and still ended at trim 7, where the sixteen
codes gave 0.262 LSB. Both codes that bracket the sign change are always among the four tried, so
a search that keeps the closer of the two costs no extra run.

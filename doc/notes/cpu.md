# CPU time of the benches

Each figure below is the CPU time of one run at tt on the schematic, one ngspice thread, read from
`signoff sim ... --samples 0` under `/usr/bin/time` or from the bench's own log on this machine.

| Bench | One run | Runs in CI | CI total |
|---|---|---|---|
| tgate | under 1 s | 3 | 3 s |
| th_loop | 0.6 s | 3 | 2 s |
| dac_loop | 12 s | 3 | 36 s |
| startup | 14 s | 3 | 42 s |
| clockgen | 56 s | 3 | 3 min |
| ratio (14 cycles) | 111 s | 100 samples at ss_cold | about 3 h |
| zero (14 cycles) | 95 s | 100 samples at tt | about 2.6 h |
| codes (trim search and sixteen codes) | 35 min, measured before the settling cycles were cut from 8 to 3 | 3 | about 1.7 h |
| macro (68 cycles with the sequencer) | 29 min | 3 | about 1.5 h |
| offset (34 cycles with the sequencer) | 15 min | 1 | 15 min |

The opamp and array benches are not run in CI, because no row reads them. The one whole CI run of
this change took 533 CPU minutes and 70 minutes on 8 cores. The macro bench ran at tt only in that
run (the other two corners stopped on a configuration error, since mended), so a whole run with
every corner is near 9.5 CPU hours, against about 3 hours in the plan. On a 2-core machine it
would not finish within a CI run.

The time goes into device evaluation at clock and switch edges. A ratio run of 14 cycles took 9,537
time points and 40,537 iterations, 92% of its time in loading the PSP devices, and the 276
transistors of the clock generator are about 60% of the devices in gcdac_analog. A cap on the time
step changes little (see time_step.md). The next steps are a smaller clock generator (fewer drivers
per phase, shared latches) and shorter mismatch benches.

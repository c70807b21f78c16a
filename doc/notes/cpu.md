# CPU time of the benches

The one-run figures below are for one run on the schematic with one ngspice thread, with the
settings of doc/notes/time_step.md (reltol=1e-4, klu, 1 ns step, uic). Those of clockgen, ratio,
zero, codes and macro are CPU time from `signoff sim signoff/gelcycledac.toml BENCH --corner C
--samples 0` under `/usr/bin/time` on this machine. Those of tgate, th_loop, dac_loop, startup and
offset are the wall time of their runs in the whole CI run below, from the time stamps of each run's
files. The CI totals are one run times the number of runs.

| Bench | Corner of the run | One run | Runs in CI | CI total |
|---|---|---|---|---|
| tgate | tt | under 1 s | 3 | 1 s |
| th_loop | tt | 1 s | 3 | 3 s |
| dac_loop | tt | 14 s | 3 | 45 s |
| startup | tt | 17 s | 3 | 50 s |
| clockgen | ss_cold | 64 s | 3 | 3 min |
| ratio (13 cycles) | tt | 80 s | 100 samples at ss_cold | about 133 min |
| zero (14 cycles) | tt | 83 s | 100 samples at tt | about 138 min |
| codes (trim search and sixteen codes, 9 decks) | ss_cold | 27 min | 3 | about 81 min |
| macro (59 cycles with the sequencer) | tt | 24 min | 3 | about 72 min |
| offset (31 cycles with the sequencer) | tt | 12 min | 1 | 12 min |

The offset run shared the cores with more runs than there were cores, so it reads high.

The whole `.ci/run` in a clean clone with an empty HOME took 3,387 s (56 minutes) on 8 cores and
26,769 s (446 minutes) of user CPU, and ended SIGNOFF OPEN. That is well over the plan's 190 minutes,
and on a 2-core machine it would need about 3.7 hours, beyond a CI run's 120 minutes.

## Where the time goes

Nearly all of it is device evaluation at clock and switch edges. At reltol=1e-3 (plain ngspice runs
with `rusage all`) a ratio run of 13 cycles took about 3,800 time points and 17,500 Newton iterations,
and about 90% of the time went into loading the PSP devices. The 276 transistors of the clock generator are about three quarters of the devices in
gcdac_analog, and in the macro bench the sequencer's cells cost more than the analog part: at tt one
cycle of the macro took about 13 s against about 3 s for gcdac_analog alone in those runs.

The mismatch benches are 60% of the total. Loosening the tolerance to reltol=1e-3 would halve it, but
lost two or three of every hundred mismatch samples to "timestep too small" (time_step.md). What is
left is a leaner clock generator (fewer drivers per phase, shared latches) and a ratio bench on a
cell without the idle track-and-hold.

## Earlier figures

Before the solver change, the one whole CI run took 533 CPU minutes and 70 minutes on 8 cores, and
the macro bench at ss_cold did not finish within its 60 minutes, because the sparse solver's
factorisation filled in at -40 C. The ratio bench ran 14 cycles at 0.5 ns in 111 s, zero 95 s, the
codes bench 35 minutes and the macro bench 68 cycles in 29 minutes, all at tt.

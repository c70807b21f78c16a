# CPU time of the sign-off run

CI runs `make test`, which runs `signoff run signoff/gelcycledac.toml` after the unit tests, the
sequencer's Icarus benches and its synthesis. Nearly all of the time goes into ngspice, one thread per
run, and signoff runs as many runs at once as the machine has cores. We timed one whole `.ci/run` in a
clean clone with an empty HOME, with /usr/bin/time, on an 8-core machine.

| Figure | Value |
|---|---|
| Commit | 5c7ec21 |
| User CPU | 5,742 s (95.7 minutes) |
| System CPU | 36 s |
| Wall time on 8 cores | 14 minutes 15 s |
| Verdict | SIGNOFF OPEN, exit 0 |

That is 96 CPU minutes against the 150 allowed now. On a 2-core machine the same work needs about
48 minutes of wall time, within a CI run's 120 minutes. The longest single runs are the macro bench
at one corner (7.5 minutes) and the codes bench at one corner (about 7.6 CPU minutes in its two
jobs, bench_stimulus.md), against 15 allowed.

## Per bench

Each line sums the runs of one bench in that CI run, from the time stamps of each run's files, so it
is wall time per run with eight runs sharing eight cores. Command benches that start two ngspice
jobs at once (codes) used more CPU than their wall time.

| Bench | Runs | Longest run | Sum of runs |
|---|---|---|---|
| macro | 3 | 7.5 min | 22.0 min |
| ratio | 100 | 0.2 min | 15.9 min |
| codes | 3 | 5.3 min | 15.1 min |
| zero | 100 | 0.3 min | 14.6 min |
| refresh | 3 | 3.8 min | 10.8 min |
| offset | 1 | 7.9 min | 7.9 min |
| clockgen | 3 | 1.8 min | 5.3 min |
| dac_loop | 9 | 0.4 min | 3.1 min |
| startup | 3 | 0.5 min | 1.5 min |
| th_loop | 9 | 0.0 min | 0.2 min |
| tgate | 3 | 0.0 min | 0.0 min |
| all | 237 | | 96.6 min |

## What made it fit

The landing before this one took 446 CPU minutes for the same rows. The changes, in order of what
they saved:
- ratio, zero and codes run gcdac_core, gcdac_bias and the hold with kit inverters on the switch
  gates instead of gcdac_analog with its 276-transistor clock generator, and start from an operating
  point inside a reset instead of a supply ramp (bench_stimulus.md).
- The macro bench runs two conversions (25 cycles instead of 59) and the offset bench 28 cycles
  instead of 31, both at reltol=1e-3, which moved their figures by 0.011 LSB or less
  (time_step.md).
- The opamp and array benches feed no row and moved to benches/design.toml.

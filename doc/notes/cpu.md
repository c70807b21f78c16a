# CPU time of the sign-off run

CI runs `make test`, which runs `signoff run signoff/gelcycledac.toml` after the unit tests, the
sequencer's Icarus benches and its synthesis. Nearly all of the time goes into ngspice, one thread per
run, and signoff runs as many runs at once as the machine has cores. We timed one whole `.ci/run` in a
clean clone with an empty HOME, with /usr/bin/time, on an 8-core machine.

| Figure | Value |
|---|---|
| Commit | 2a35d7f |
| User CPU | 7,622 s (127.0 minutes) |
| System CPU | 48 s |
| Wall time on 8 cores | 19 minutes 8 s |
| Verdict | SIGNOFF OPEN, exit 0 |

That is 128 CPU minutes against the 150 allowed now, and 72 minutes are left for the drawn core, the
model and the flow within the 200 allowed then. On a 2-core machine the same work would need about 64
minutes of wall time, within a CI run's 120 minutes. The longest single runs are the offset bench
(13.4 minutes), the macro bench at ss_cold (8.4 minutes) and the codes bench at ss_cold (7.4 minutes
of wall time in its two jobs, bench_stimulus.md), against 15 allowed. The offset run is the one close
to its limit.

## Per bench

Each line sums the runs of one bench in that CI run, from the time stamps of each run's files, so it
is wall time per run with eight runs sharing eight cores. Command benches that start two ngspice
jobs at once (codes) used more CPU than their wall time.

| Bench | Runs | Longest run | Sum of runs |
|---|---|---|---|
| macro | 3 | 8.4 min | 24.7 min |
| ratio | 100 | 0.5 min | 23.4 min |
| codes | 3 | 7.4 min | 21.2 min |
| zero | 100 | 0.3 min | 18.2 min |
| refresh | 3 | 4.7 min | 13.7 min |
| offset | 1 | 13.4 min | 13.4 min |
| clockgen | 3 | 2.3 min | 6.5 min |
| dac_loop | 9 | 0.8 min | 4.3 min |
| startup | 3 | 0.8 min | 2.2 min |
| th_loop | 9 | 0.1 min | 0.3 min |
| tgate | 3 | 0.0 min | 0.0 min |
| all | 237 | | 127.9 min |

## Since the run of 5c7ec21

The timed run before this one (commit 5c7ec21) took 5,742 s of user CPU (95.7 minutes) in 14 minutes
15 s on an 8-core machine. Two changes came after it: the hold gained its held reference and lighter
switches (doc/notes/hold_swap.md), and the offset bench went from reltol=1e-3 to 3e-4 with a 2 ns
step, so that its ratio resolves 10 uV (doc/notes/time_step.md), which took it from 7.9 to 13.4
minutes. The sums of ratio, zero and codes also grew by 25 to 47%, and of macro by 12%. We did not
trace that part further; the hold cell that all of them run now has its reference switch, gate and
4 pF capacitor.

## What made it fit

The landing before this one took 446 CPU minutes for the same rows. The changes, in order of what
they saved:
- ratio, zero and codes run gcdac_core, gcdac_bias and the hold with kit inverters on the switch
  gates instead of gcdac_analog with its 276-transistor clock generator, and start from an operating
  point inside a reset instead of a supply ramp (bench_stimulus.md).
- The macro bench runs two conversions (25 cycles instead of 59) and the offset bench 28 cycles
  instead of 31, both at reltol=1e-3, which moved their figures by 0.011 LSB or less
  (time_step.md). The offset bench moved to 3e-4 later, because its ratio needs 10 uV.
- The opamp and array benches feed no row and moved to benches/design.toml.

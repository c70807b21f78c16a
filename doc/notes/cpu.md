# CPU time of the sign-off run

CI runs `make test`, which runs `signoff run` on signoff/gcdac_core.toml and
signoff/gelcycledac.toml after the unit tests, the sequencer's Icarus benches, its synthesis and the
core's layout script. Nearly all of the time goes into ngspice, one thread per
run, and signoff runs as many runs at once as the machine has cores. We timed one whole `.ci/run` in a
clean clone with an empty HOME, with /usr/bin/time, on an 8-core machine.

| Figure | Value |
|---|---|
| Commit | 4dfb767 |
| User CPU | 5,898 s (98.3 minutes) |
| System CPU | 34 s |
| Wall time on 8 cores | 15 minutes 49 s |
| Verdict | SIGNOFF PASS for signoff/gcdac_core.toml, SIGNOFF OPEN for signoff/gelcycledac.toml, exit 0 |

That is 99 CPU minutes against the 150 allowed now. This run already holds the extracted core in
every bench that contains it and the core's own configuration, which took under a minute. On a
2-core machine the same work would need about 50 minutes of wall time, within a CI run's 120
minutes. The longest single runs are the offset bench (9.4 minutes, two copies of the macro), the
refresh bench at one corner (6.1 minutes, 0x00 and 0xFF in one deck) and the macro bench (5.2
minutes), against 15 allowed (25 for offset).

Machines differ. The earlier runs below were timed on other 8-core machines of this workplace, and a
review's clean-clone run of 7155b72 took 3,511 s of user CPU where the run of 2a35d7f below had taken
7,622 s for nearly the same work, so figures from different sessions compare only roughly. The run
of 4dfb767 was made on a quiet machine, with no other simulation running beside it.

## Per bench

Each line sums the runs of one bench in the run of 4dfb767, from the time stamps of each run's
files, so it is wall time per run with eight runs sharing eight cores. codes starts two ngspice jobs
at once and used more CPU than its wall time.

| Bench | Runs | Longest run | Sum of runs |
|---|---|---|---|
| refresh | 3 | 6.1 min | 18.0 min |
| ratio | 100 | 0.3 min | 17.8 min |
| zero | 100 | 0.2 min | 15.2 min |
| macro | 3 | 5.2 min | 14.8 min |
| codes | 3 | 4.8 min | 14.1 min |
| offset | 1 | 9.4 min | 9.4 min |
| dac_loop | 9 | 0.6 min | 4.4 min |
| clockgen | 3 | 1.2 min | 3.4 min |
| startup | 3 | 0.4 min | 1.0 min |
| th_loop | 9 | 0.0 min | 0.2 min |
| tgate | 3 | 0.0 min | 0.0 min |
| all | 237 | | 98.4 min |

## Run of 2a35d7f

The run before the core was drawn took 7,622 s of user CPU (127.0 minutes) and 48 s of system CPU,
in 19 minutes 8 s on an 8-core machine, SIGNOFF OPEN. Its longest runs were the offset bench (13.4
minutes, one copy at reltol=3e-4), the macro bench at ss_cold (8.4 minutes) and codes at ss_cold
(7.4 minutes). Since then the offset bench runs two copies of one conversion each (doc/notes/
time_step.md), the refresh bench runs two codes, and the benches hold the extracted core.

## From 5c7ec21 to 2a35d7f

The timed run before that of 2a35d7f (commit 5c7ec21) took 5,742 s of user CPU (95.7 minutes) in 14 minutes
15 s on an 8-core machine. Two changes came after it: the hold gained its held reference and lighter
switches (doc/notes/hold_swap.md), and the offset bench went from reltol=1e-3 to 3e-4 with a 2 ns
step, so that its ratio resolves 10 uV (doc/notes/time_step.md), which took it from 7.9 to 13.4
minutes. The sums of ratio, zero and codes also grew by 25 to 47%, and of macro by 12%. We did not
trace that part further; the hold cell that all of them run now has its reference switch, gate and
4 pF capacitor.

## What made it fit

The first landing took 446 CPU minutes for the same rows. The changes, in order of what
they saved:
- ratio, zero and codes run gcdac_core, gcdac_bias and the hold with kit inverters on the switch
  gates instead of gcdac_analog with its 276-transistor clock generator, and start from an operating
  point inside a reset instead of a supply ramp (bench_stimulus.md).
- The macro bench runs two conversions (25 cycles instead of 59) and the offset bench 28 cycles
  instead of 31, both at reltol=1e-3, which moved their figures by 0.011 LSB or less
  (time_step.md). The offset bench moved to 3e-4 later, because its ratio needs 10 uV.
- The opamp and array benches feed no row and moved to benches/design.toml.

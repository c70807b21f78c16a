# CPU time of the sign-off run

CI runs `make test`, which runs `signoff run` on signoff/gcdac_core.toml and
signoff/gelcycledac.toml after the unit tests, the sequencer's Icarus benches, its synthesis and the
core's layout script. Nearly all of the time goes into ngspice, one thread per
run, and signoff runs as many runs at once as the machine has cores. We timed one whole `.ci/run` in a
clean clone with an empty HOME, with /usr/bin/time, on an 8-core machine.

| Figure | Value |
|---|---|
| Commit | 2729214 |
| User CPU | 11,541 s (192.3 minutes) |
| System CPU | 59 s |
| Wall time on 8 cores | 26 minutes 57 s |
| Verdict | SIGNOFF PASS for signoff/gcdac_core.toml and for signoff/gelcycledac.toml, all five planted faults caught, exit 0 |

That is 193 CPU minutes against the 200 allowed with the power-down benches. The power-down work
added the wake bench (three runs of gcdac_top with its sequencer, about 40 minutes of wall time in
all), the pdrise, release and Off parts of the startup and clock generator benches, and eight wake
cycles in each run of the macro and offset benches. On a 2-core machine the same work would need
about 100 minutes of wall time, within a CI run's 120 minutes. The longest single runs are the
offset bench (17.0 minutes, two copies of the macro), the wake bench (13.7 minutes at ff_hot) and
the macro bench (9.5 minutes), against 15 allowed (25 for offset). These are wall times with every
core busy, and codes and model start more than one ngspice job each, so each run's own CPU time is
lower.

The run before it, of b1a1ec6, took 11,287 s of user CPU and 31 minutes 37 s on the same machine
(SIGNOFF PASS as well). Its wake runs started last, after refresh, and ended the run. In 2729214 the
wake bench's rows come first among the project's own rows, so signoff starts it with the benches of
the locked rows, and it ends 0.6 us after the first swap in place of 0.95 us.

## Per bench

Each line sums the runs of one bench in the run of 2729214, from the time stamps of each run's
files, so it is wall time per run with eight runs sharing eight cores. codes starts two ngspice jobs
at once and model three, so they used more CPU than their wall time. The planted faults' runs
(136 s of wall time in all) are not in the table.

| Bench | Runs | Longest run | Sum of runs |
|---|---|---|---|
| wake | 3 | 13.7 min | 40.4 min |
| macro | 3 | 9.5 min | 26.6 min |
| ratio | 100 | 0.4 min | 20.7 min |
| refresh | 3 | 6.5 min | 19.2 min |
| codes | 3 | 6.1 min | 17.9 min |
| zero | 100 | 0.2 min | 17.5 min |
| offset | 1 | 17.0 min | 17.0 min |
| pdrise | 3 | 2.3 min | 6.7 min |
| model | 3 | 2.1 min | 6.2 min |
| dac_loop | 9 | 0.8 min | 5.5 min |
| clockgen | 3 | 1.7 min | 4.5 min |
| startup | 3 | 0.8 min | 1.9 min |
| flow | 1 | 1.0 min | 1.0 min |
| release | 3 | 0.2 min | 0.7 min |
| th_loop | 9 | 0.1 min | 0.3 min |
| logic and tgate | 1 and 3 | 0.0 min | 0.0 min |

## Run of 21e956d

The run before power-down took 7,360 s of user CPU (122.7 minutes) and 58 s of system CPU in 19
minutes 35 s on an 8-core machine, SIGNOFF PASS for both configurations.

Each line sums the runs of one bench in the run of 21e956d, from the time stamps of each run's
files, so it is wall time per run with eight runs sharing eight cores. codes starts two ngspice jobs
at once and model three, so they used more CPU than their wall time. The planted faults' runs
(84 s of wall time for the macro's three) are not in the table.

| Bench | Runs | Longest run | Sum of runs |
|---|---|---|---|
| ratio | 100 | 0.4 min | 24.4 min |
| codes | 3 | 6.5 min | 19.1 min |
| zero | 100 | 0.2 min | 16.9 min |
| refresh | 3 | 5.6 min | 16.3 min |
| macro | 3 | 5.9 min | 16.3 min |
| offset | 1 | 9.5 min | 9.5 min |
| model | 3 | 1.7 min | 5.2 min |
| dac_loop | 9 | 1.0 min | 5.2 min |
| clockgen | 3 | 1.3 min | 3.7 min |
| flow | 1 | 1.2 min | 1.2 min |
| startup | 3 | 0.3 min | 0.9 min |
| th_loop | 9 | 0.1 min | 0.3 min |
| logic | 1 | 0.0 min | 0.0 min |
| tgate | 3 | 0.0 min | 0.0 min |
| all | 242 | | 118.9 min |

## Run of 4dfb767

The run before the model, the logic bench and the flow took 5,898 s of user CPU (98.3 minutes) and
34 s of system CPU in 15 minutes 49 s on the same kind of 8-core machine, SIGNOFF OPEN for the macro
and SIGNOFF PASS for the core. Its longest runs were the offset bench (9.4 minutes), the refresh
bench at one corner (6.1 minutes) and the macro bench (5.2 minutes).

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

# Time step and solver of the conversion benches

Every simulation runs with `reltol=1e-4 method=gear klu` ([spice] in signoff/gelcycledac.toml). The
macro and offset benches start the transient with every node at 0 V (uic), as the unpowered macro
does. The macro bench caps the step at 1 ns and runs at reltol=1e-3, the offset bench caps it at
2 ns and runs at reltol=3e-4 (last three sections). ratio, zero and codes
start from an operating point inside a reset (bench_stimulus.md), and zero runs at reltol=5e-4,
trtol=14 and a 2 ns step. We chose the 1 ns step from the midscale DNL after trim that the ratio
bench gave at tt without mismatch, in its earlier form on gcdac_analog. Each line below is one
run of the deck that `signoff sim signoff/gelcycledac.toml ratio --corner tt --samples 0` writes, with
the options or step changed, on the schematic, either in plain ngspice or through `signoff sim`. The
first line is the one run of the previous version of this note (signoff sim, 0.125 ns in the deck),
with the same cells. CPU is user time on this machine. The check was made on the ratio bench only,
and the other conversion benches take the same step.

| Options | Maximum step | Cycles | dnl_after_trim_lsb | CPU |
|---|---|---|---|---|
| reltol=1e-4, sparse | 0.125 ns | 14 | 0.1524 | 169 s |
| reltol=1e-4, sparse | 0.5 ns | 14 | 0.1491 | 106 s |
| reltol=1e-3, sparse | 0.5 ns | 14 | 0.1449 | 52 s |
| reltol=1e-3, sparse | 1 ns | 14 | 0.1505 | 42 s |
| reltol=1e-3, sparse | 2 ns | 14 | 0.1561 | 42 s |
| reltol=1e-3, klu | 1 ns | 14 | 0.1508 | 37 s |
| reltol=1e-3, klu | 0.25 ns | 13 | 0.1430 | 50 s |
| reltol=1e-3, klu | 1 ns | 13 | 0.1490 | 38 s |
| reltol=1e-3, klu | 2 ns | 13 | 0.1546 | 33 s |
| reltol=1e-4, klu | 0.25 ns | 13 | 0.1423 | 123 s |
| reltol=1e-4, klu | 1 ns | 13 | 0.1487 | 80 s |

The last line is the setting in use. Its 1 ns step is within 0.007 LSB of the one at a quarter of it,
against 0.02 LSB allowed, as it is at reltol=1e-3. Note that the figure is not smooth
in the tolerances. Runs at reltol=5e-4 (0.1087), with trap integration at 1e-4 (0.0919) and with
trtol=20 at 1e-4 (0.1310) moved it by up to 0.06 LSB, so we read about ±0.05 LSB as the numerical
floor of a figure that is amplified from dac_out by a factor near 100.

CPU time hardly follows the step, because most time points fall on clock and switch edges, where the
step is set by the truncation error and not by the cap.

## Solver at ss_cold

At reltol=1e-4 the first sixteen of the macro bench's then 68 cycles took 909 s of CPU at ss_cold with
the sparse solver, so the whole run needed over an hour, beyond its 60-minute limit. Sixteen cycles at
reltol=1e-3 (plain ngspice runs with `rusage all`) show why.

| Corner | Solver | Iterations | Factor time | CPU |
|---|---|---|---|---|
| tt | sparse | 24,803 | 10 s | 202 s |
| ss_cold | sparse | 23,328 | 269 s | 492 s |
| ss_cold | klu | 23,212 | 6 s | 176 s |

The iteration counts are alike, but at -40 C the sparse solver's pivot order, chosen once from the
transient operating point, fills in badly and the factorisation takes over half the time. KLU orders
the matrix for fill and removes it. The ratio bench gave the same dac_out samples with both solvers
within 2.2 uV (reltol=1e-3, 1 ns).

## Failure: reltol=1e-3

We first took reltol=1e-3 with klu as well, which halves the CPU time of every conversion bench.
It failed in three ways, each seen in `signoff sim` runs and repeated in plain ngspice runs of the
failing deck.

- The codes bench at tt stopped in its last deck (0xAA, 0xC0, 0xFE, 0xFF) with "Timestep too small;
  time = 3.816e-06 ... trouble with node vrefh", at the falling clock edge that ends 0xFE, with both
  solvers. vntol=1e-7 or rshunt=1e12 let it finish, and so did reltol=5e-4, 2e-4 and 1e-4.
- The ratio bench over 100 mismatch samples at ss_cold lost 12 samples at the operating point at
  t = 0, where the supply is still 0 V and every node floats. The conversion benches and the clockgen
  bench now start from all nodes at 0 V (uic) and solve no operating point.
- The next 100 samples, with vntol=1e-7, lost two (64 and 87), and 100 more with rshunt=1e12 added
  lost two again (36 and 74), each with "trouble with node vrefh" partway through. 64 and 87
  finished at reltol=1e-4 and at 2e-4 and 5e-4 (36 and 74 were not run at these), and 36 and 74
  finished with 25 fF on each reference net, which did not help the next 100 samples (three lost).

A whole sign-off run makes about 200 mismatch runs, so a loss of two in a hundred would fail most CI
runs. We went back to reltol=1e-4, at which the previous whole run lost none of its 200 mismatch
samples, and kept klu, uic and the 1 ns step. The whole run with these settings (cpu.md) lost none
of its 200 either. The clockgen bench also needs 1e-4, because at 1e-3 it
read its slowest gate edge at ss_cold as 0.29 ns against 0.22 ns.

## Macro and offset benches at reltol=1e-3

The two benches that run the sequencer as transistors are the costliest per cycle, and neither runs
mismatch samples, which is where reltol=1e-3 lost runs. We ran the macro bench's deck of 34 cycles
(conversions of 0x00, 0xFF and 0x01) at tt once at each tolerance, the second by changing the
option line of the deck that `signoff sim signoff/gelcycledac.toml macro --corner tt --samples 0`
wrote, on the schematic.

| figure | reltol=1e-4 | reltol=1e-3 |
|---|---|---|
| ff_final_lsb | -0.0230 | -0.0328 |
| x01_first_lsb | 0.2552 | 0.2551 |
| x01_final_lsb | -0.0025 | -0.0087 |
| out_error_lsb (0xFF, 0x01) | -0.0999, -0.0115 | -0.1052, -0.0179 |
| hold_excursion_mv (up, down) | 331.5, 229.4 | 335.5, 231.0 |
| idd_ua | 467.39 | 467.46 |
| CPU | 1,242 s | 651 s |

Every figure moved by 0.011 LSB or less, against limits of 0.5 LSB and more, so both benches set
reltol=1e-3 in their decks, which overrides the configuration's option line.

## Offset bench with one copy

The offset bench's ratio is the shift of out over a 10 mV shift of vcm, so 10 uV of out is 0.001 of
ratio, against a limit 0.005 above 1. The bench first ran one macro through two conversions of 0x00,
the second after vcm had stepped by 10 mV. We ran the deck that `signoff sim
signoff/gelcycledac.toml offset --corner tt --samples 0` wrote for that circuit in plain ngspice with
only the option line and the step changed, on the schematic. CPU is user time, two or three runs
sharing eight cores.

| reltol | Maximum step | ratio | CPU |
|---|---|---|---|
| 1e-3 | 1 ns | 1.00503 | not timed here (7.9 min in the CI run of 5c7ec21) |
| 5e-4 | 1 ns | 1.01019 | 611 s |
| 5e-4 | 2 ns | 1.01029 | 590 s |
| 3e-4 | 1 ns | 1.00159 | 895 s |
| 3e-4 | 2 ns | 1.00160 | 698 s |
| 1e-4 | 1 ns | 1.00294 | not timed (18 min of wall time with four runs) |
| 3e-5 | 1 ns | 1.00205 | 1,627 s |

At reltol=1e-3 the same deck also read 1.00361, 1.00344, 0.99247 and 0.99638 with the tracking
tgate's PMOS at 5, 6, 8 and 12 um, and 1.00844 and 1.01000 with its NMOS at 4 and 8 um, with no
order in the widths. The two conversions run at different time points, so each carries its own
solver error of some tens of uV, and the difference does not settle as the tolerance tightens.

## Offset bench with two copies

The bench now runs two copies of gcdac_top in one deck. The same clock, reset, load, code and trim
drivers feed both, and each copy has its own 200 ohm resistors to vrefh, vrefl and vcm. vcm is 0.3 V
on one copy and 0.31 V on the other, vrefl is 0.3 V on both, and each converts 0x00 once. Both
outputs are read at one time point, two cycles after busy of the 0.3 V copy falls, and ratio is
their difference over 10 mV. The deck fails ratio (99) when busy does not fall near edge 14 or the
two copies' busy falls differ by over 1 ns, and a failed read leaves ratio tens above 1. The two
copies share every time point and every Newton iteration, so the solver error is nearly the same in
both and largely cancels in the difference.

Each line is one run of the deck that `signoff sim signoff/gelcycledac.toml offset --corner tt
--samples 0` wrote at 993516e, on the schematic at tt. The 3e-4, 2 ns line is that `signoff sim` run,
and the others are plain ngspice runs of its run.sp with only the option line or the tran line
changed. out_vcm is the output of the 0.3 V copy. CPU is user time from /usr/bin/time, with at most
two of these runs at once on eight shared cores.

| reltol | Maximum step | out_vcm | ratio | CPU |
|---|---|---|---|---|
| 1e-3 | 2 ns | 300.1152 mV | 1.00303 | 297 s |
| 3e-4 | 6 ns | 300.1586 mV | 1.00274 | 444 s |
| 3e-4 | 2 ns | 300.1600 mV | 1.00274 | 430 s |
| 3e-4 | 0.67 ns | 300.1477 mV | 1.00286 | 520 s |
| 1e-4 | 2 ns | 300.1669 mV | 1.00290 | 582 s |
| 3e-5 | 2 ns | 300.1748 mV | 1.00282 | 828 s |

The bench runs at reltol=3e-4 with a 2 ns step. Three times tighter in tolerance (1e-4) moves ratio
by 0.00016, a further three times (3e-5) leaves it 0.00008 from 3e-4, and three times tighter in
step moves it by 0.00012. Three times looser in tolerance (1e-3) moves it by 0.00029. Over the same
runs out_vcm alone spreads over 60 uV, which would be 0.006 of ratio, so the cancellation and not the
tolerance holds the figure. The `signoff sim` run took 430 s of one core, against 15 minutes.
The extracted core will appear in both copies, so its added cost counts twice.

To show that the bench can fail, a scratch copy of that run's cells.spice gained 10 fF from ctop
(inside gcdac_array) to vss, in both copies, and ran at the bench's setting in plain ngspice (398 s).
ratio read 1.01256 against 1.00274, a rise of 0.00982, where 10 fF over the 1.007 pF of Cs gives
0.0099. That copy was not committed.

### On the extracted core

With gcdac_core drawn, both copies hold its extraction. The 3e-4 line is `signoff sim
signoff/gelcycledac.toml offset --corner tt --samples 0` at commit 424e84b, and the others are plain
ngspice runs of its run.sp with only the option line changed, one or two at a time on shared cores.

| reltol | Maximum step | ratio | CPU |
|---|---|---|---|
| 1e-3 | 2 ns | 1.00253 | 484 s |
| 3e-4 | 2 ns | 1.00241 | 666 s |
| 1e-4 | 2 ns | 1.00224 | 951 s |

Three times tighter moves ratio by 0.00017 and three times looser by 0.00012, so the figure has
converged at the bench's setting. It reads 0.0003 below the schematic's 1.00274. The drawn ctop
carries about 0.26 fF more wiring than the schematic estimated but less drain diffusion, and Cs
itself is 36 fF larger (doc/notes/floorplan.md). The run took 11.1 minutes of one core, against 25.

## Offset ratio with power-down

With the power-down devices, the wake count and the hold's release switches, the offset bench in
the CI run of 2729214 read 1.00346 at reltol=3e-4. The same deck at reltol=1e-4, run by hand in that
run's folder, read 1.00354 (22 CPU minutes), a move of 0.00008 against 0.00154 of margin to 1.005,
so the bench stays at 3e-4. The reading rose from 1.0024 before the change. We did not trace which
of the new devices on the hold or the core adds the 0.001.

# DAC loop after power-up

While the supply ramps, the DAC op-amp's output follows vdd before its bias is up, and the summing
node follows it through Cf. At the end of a 100 ns ramp at tt, dac_out sits at the rail and sum at
0.83 V, rising to 0.89 V in the next 25 ns. The reset switch is an NMOS (chosen for its small injection at 0.3 V), so with its source
and drain that high it cannot close the loop. The loop comes back only as each phase 2 shares the
charge of Cs, precharged to vrefl in phase 1, onto sum. At tt this takes until about 450 ns, the middle
of cycle 3 (plain ngspice run of the ratio bench at tt with the stimulus cut at cycle 5, schematic).

## Failure

We shortened the settling in reset at the start of the ratio bench from four cycles to two, to save
CPU time. The reset of record in cycle 2 then ended with dac_out at 0.82 V instead of vcm, and the
cycle solution came out of range (a = 0.497, b = 0.143), so the post-processing stopped the run
(`signoff sim signoff/gelcycledac.toml ratio --corner tt --samples 0`).

## Fix

The macro and offset benches, which start from a supply ramp, load first at edge 5, after four
cycles of running clock. ratio, zero and codes start from an operating point inside a reset and need
no such cycles (bench_stimulus.md). For the integrator this means that the first
conversion after power-up needs about four clock cycles of running clock after the supply has settled,
and every refresh after that is unaffected.

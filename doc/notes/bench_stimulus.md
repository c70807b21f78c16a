# Stimulus of the ratio, zero and codes benches

The three benches that run many times (ratio and zero over 100 mismatch samples, codes with its
trim search at three corners) simulate gcdac_core and gcdac_bias without the clock generator, whose
276 transistors were three quarters of gcdac_analog. Every switch gate of the array is driven by its
own sg13g2_inv_1 from a PWL source, and each complement gate (one_b, p2_b, trk_a_b and the like) by
a second sg13g2_inv_1 from its true gate, one stage later, as in the clock generator. Gates that do not
move in a run share one sg13g2_inv_1 per level. ratio loads dac_out with gcdac_holdarray, whose
op-amp nets sit on vcm, plus the 8 fF dac_out route of gcdac_analog. zero and codes use the whole
gcdac_trackhold with its hold gates driven the same way, and out carries the 2 pF and 100 kohm load.

## Control timing

measure/deck.py generates every deck. Its table TIMING gives one row per gate event (gate, the
cycles it happens in, the level it sets, the clock edge it follows and the delays added after it),
and DELAYS gives the delays per corner. The hold swap is four rows, so a change of the swap order is
an edit there.

| Delay | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| gap (last phase 2 gate off to p1e on, and back) | 2.217 ns | 2.561 ns | 2.049 ns | clockgen bench, gap_ns |
| lead (early gates before output-side gates) | 1.017 ns | 1.070 ns | 1.000 ns | clockgen bench, lead_ns |
| full_lag (outgoing top off to outgoing full off) | 1.01 ns | 1.13 ns | 0.935 ns | hold_swap.md, mean of the two swaps |
| bbm (outgoing full off to incoming top on) | 0.912 ns | 1.129 ns | 0.811 ns | clockgen bench, bbm_ns |
| soft_lag (incoming top on to incoming soft on) | 1.137 ns | 1.421 ns | 0.998 ns | clockgen bench, soft_lag_ns |
| start (clk edge to the first gate) | 2.537 ns | 2.989 ns | 2.329 ns | clockgen bench, start_ns |
| latch (end of phase 2 to the outgoing top gate) | 0.720 ns | 1.183 ns | 0.509 ns | clockgen bench, latch_ns |
| pre (incoming soft off to incoming full on) | 0.066 ns | 0.120 ns | 0.037 ns | clockgen bench, pre_ns |

The last three were set by hand (1, 0.2 and 0.05 ns) until the clockgen bench printed them (commit
a0ac408, schematic, doc/notes/clockgen.md).

The gate edges are those of the inverters into the real switch gates, with a 0.1 ns PWL edge into each
inverter. In the zero deck at tt the 10 to 90% edges run from 0.04 ns (the small NMOS gates) to 0.145
ns (the NMOS half of the zero tgate), against a slowest edge of 0.144 ns in the clockgen bench at tt
(plain ngspice run of the deck of `signoff sim signoff/gelcycledac.toml zero --corner tt --samples 0`).
The same deck with sg13g2_inv_2 drivers gave 0.03 to 0.09 ns, faster than the clock generator makes
them.

## Start

Every run starts inside phase 2 of a reset, 8 ns before the first rising edge would end it, and
solves the operating point there. The DAC loop is closed through the reset switch, so the core has
one operating point, and no start-up cycles are run.

The hold op-amp has only capacitive feedback and no operating point of its own. zero and codes start
it with an initial condition on hsum (vcm) and out (vrefl), so cap a holds a code 0x00 at t = 0, as
after a refresh of the same code. The loop is in control within a few ns, long before the first swap.
The result of a conversion is made on the incoming cap from dac_out and from the charge on hsum, which
the loop holds at vcm until the outgoing top switch opens, so the start level can only act through
the out step at the swap. Started with out at 0.6 V instead, the zero deck of the tt run gave
error_mv = 0.015 against 0.060 (plain ngspice run).

## Failure: operating point

The first decks started from an operating point with the driver outputs at 0 V in the first Newton
step, so every switch was open and the open hold caps and the compensation node of each op-amp left
the matrix singular. gmin stepping and source stepping both failed in ratio at tt and ss_cold and in
zero at tt, and ngspice went on with a transient from the last iterate without stopping. The figures of
those runs happened to match later ones, but nothing showed the failure except the log.

The decks now set `.nodeset` on every driver output at its level at t = 0 and `.option rshunt=1e12`,
with which dynamic gmin stepping converges in about 800 iterations. The shunt draws 0.3 pA from a node
at 0.3 V, which moves a 1 pF node by 0.3 uV in a microsecond. The deck runner fails a run whose log
shows failed source stepping, a failed transient operating point or a time step too small.

## Tolerances of zero

zero runs at reltol=5e-4 and trtol=14 with a 2 ns step cap, where ratio and codes keep reltol=1e-4
and 1 ns (time_step.md). Plain ngspice runs of the zero deck of `signoff sim
signoff/gelcycledac.toml zero --corner tt --samples 0` on the schematic:

| Settings | Newton iterations | error_mv |
|---|---|---|
| reltol=1e-4, 1 ns | 13,603 | 0.041 |
| reltol=5e-4, trtol=14, 2 ns | 7,128 | 0.060 |

The figure moves by 0.02 mV against its 8 mV limit and a spread of about 1.5 mV over mismatch.

## Checks

- Mismatch varies between samples: `signoff sim signoff/gelcycledac.toml zero --corner tt --samples 3`
  gave error_mv of 2.106, -0.528 and -0.421 for seeds 1, 2 and 3.
- zero fails a broken hold: with the incoming top switch never closing, the deck of the tt run gave
  error_mv = 659.7.
- codes fails a broken swap: with the outgoing full switch opening before the outgoing top switch, as
  before the fix in hold_swap.md, the deck of 0xAA, 0xC0, 0xFE and 0xFF at trim 8 at tt gave errors
  of +0.02, -2.08, -2.43 and -3.18 LSB, against +0.15, +0.13, +0.16 and +0.16 LSB in the codes run.
- ratio fails a broken trim: with the trim pins held at code 0 for both halves, the deck of the ff_hot
  run gave dnl_trim0_lsb = 2.373, dnl_trim15_lsb = 2.360 and trim_ok = 0.
- ratio loses no sample: `signoff sim signoff/gelcycledac.toml ratio --corner ss_cold --samples 20`
  (fixed seeds 1 to 20) ran all 20, with trim_ok = 1 in each and DNL after trim from -0.129 to +0.110 LSB.

The broken cases were one-off plain ngspice runs of decks from measure/deck.py with the table or the
trim changed, on the schematic.

## CPU time

User plus system time of `/usr/bin/time -v signoff sim signoff/gelcycledac.toml BENCH --corner C
--samples 0` on this machine, which other runs loaded to a load average of 6 to 8 of its 8 cores, so
the figures read high by up to about a third against a quiet machine.

| Bench | tt | ss_cold | ff_hot | Runs in CI | CI total |
|---|---|---|---|---|---|
| ratio (8 cycles) | 12.0 s | 12.7 s | 10.3 s | 100 samples at ss_cold | about 21 min |
| zero (11 cycles) | 13.2 s | 12.3 s | | 100 samples at tt | about 22 min |
| codes (4 search decks and 4 code decks) | 7.2 min | 7.1 min | 7.6 min | 3 | about 22 min |

They were 80 s, 83 s and 27 minutes (ss_cold) on gcdac_analog (cpu.md).

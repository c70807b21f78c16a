# Refresh of the hold

Without a load the sequencer converts the latched code again straight away, so the hold is
refreshed at the end of every conversion (every 9 cycles, 1.125 us). Between two refreshes the
holding cap sits around the hold op-amp with nothing but leakage on its top plate, and out drifts by
that leakage over 1 pF. We want at most 0.1 LSB (0.234 mV, or 0.234 fC on 1 pF) of drift between
refreshes at ff_hot, the leakiest corner.

## Leakage of the island

The island is hsum, the top plate of the holding cap, the op-amp's inverting input and the drains
of the top switches. A transient would need tens of microseconds to show 0.1 LSB, and its
integration error at reltol=1e-4 is of the same order, so we take the current from an operating
point instead. benches/droop.sp holds the island at vcm with two 0 V sources, one on the hold
array's hsum port and one on the op-amp input, drives out and dac_out at the held level, and sets
the switch gates as in the hold (cap a holding, cap b open or with its top plate on vcm). It runs
with gmin at 1e-16 S, and the currents did not move between gmin of 1e-12 S and 1e-19 S.

The figures come from the schematic, `signoff sim benches/design.toml droop --corner C --samples 0`.

| Corner | Array side (pA) | Op-amp input (pA) | Drift (LSB/us) | Cycles to 0.1 LSB |
|---|---|---|---|---|
| tt | 7.6 | 28.6 | 0.0155 | 51.7 |
| ss_cold | 0.5 | 7.3 | 0.0033 | 239 |
| ff_hot | 91.7 | 120.8 | 0.0907 | 8.8 |

The current flows into the island, so out falls. It is the same at out = 0.3 V and 0.9 V and with
cap b open or on vcm, because it is gate tunnelling and not junction leakage. On the array side it
is the gate of the closed top switch (1.32 V on a 1.5 um by 0.13 um gate). With that gate at 1.0 V
instead of 1.32 V the array side fell from 91.7 pA to 9.2 pA, and at 0.8 V to 0.8 pA. On the op-amp
side it is the 48 um by 1 um input PMOS.

## Decision

At ff_hot out drifts 0.1 LSB in 8.8 cycles (1.10 us), which is shorter than one conversion. A
refresh cannot come more often than once a conversion, so the sequencer keeps converting the latched
code back to back and rtl/gcdac_sequencer.sv is unchanged. Between two refreshes out drifts
212.5 pA x 1.125 us / 1 pF = 0.239 mV at ff_hot, which is 0.102 LSB, so the 0.1 LSB goal is missed by
2% there. It is met at tt (0.017 LSB) and ss_cold (0.004 LSB).

The gate current of the top switch is the part that the hold array can cut. A 1 um top switch (and
trke to match it) would leak about 61 pA and bring the drift to 0.087 LSB. The op-amp input pair
alone gives 0.058 LSB a conversion.

## Long idle

benches/long_idle.sp loads 0xFF once and lets the hold run on refreshes for 405 cycles (45 refreshes,
50.6 us) on transistors, with the sequencer's controls from kit buffers as in the refresh bench. It
runs outside CI (`make long-idle`, which is `signoff sim benches/design.toml long_idle --corner ff_hot
--samples 0`). One run at ff_hot on the schematic took 4,168 s of CPU and gave the figures below.

| Figure | Value |
|---|---|
| out two cycles after the first swap, against 0xFF (out_error_lsb) | -0.164 LSB |
| out two cycles after the last swap, against the first (idle_end_lsb) | -0.028 LSB |
| largest rise of out (idle_excursion_lsb) | +17.8 LSB, at 2.698 us |
| largest fall of out | -11.2 LSB, at 5.009 us |

The held value does not wander over 50 us, so the refresh holds out as intended. The fall is the
refresh step of doc/notes/hold_swap.md, 9 ns after a swap that brings cap a in, and the rise is the
failure below.

## Failure: the first refresh after a change of out

The rise of +17.8 LSB comes 10 ns into phase 2 of cycle 21, the track cycle of the first refresh.
Cap a had last held the value that out had before the load (0.23 V, just after start-up), so when its
trke and tracking switches closed, its top plate was pulled up to 0.66 V through the bottom plate's
step to dac_out, and trke drew that charge back from the vcm pin. vcm is also the hold op-amp's
reference, and its 200 ohm source let it move, so out followed it. Plain ngspice runs of the refresh
deck with three conversions of 0xFF (schematic) gave 14.9 LSB at ff_hot and 13.0 LSB at tt in that
cycle, and 0.7 LSB and 0.6 LSB in the track cycle of the next refresh, where the idle cap held 0xFF
already.

So out moves by up to about 15 LSB for some 20 ns in the track cycle of the first refresh after any
change of out by the full range (a new code, or the first load after start-up), one conversion
after that change has settled. It is not droop and not the refresh step. The charge comes from the
tracking cap and goes through the shared vcm pin, so the fix lies in how vcm reaches the hold
op-amp.

The refresh bench now reads over the whole refresh. It runs 0x00 and 0xFF, each from power-up, so
its refresh is the first one after out came up from its power-up level to the code, and its track
cycle shows this kick. The hold's reference is now cut off from the pin and held while the idle cap
tracks (doc/notes/hold_swap.md), which took the kick from +4.7 LSB to +0.3 LSB at ff_hot in that
cycle at 0xFF. The figures at both codes are in doc/notes/hold_swap.md.

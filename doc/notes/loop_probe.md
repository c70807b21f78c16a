# Loop probe

The loop benches (benches/dac_loop.sp, benches/th_loop.sp) break each loop between the op-amp
output (ox) and the net that it drives, with a 0 V source in series and a 0 A source into the load
side. Two AC runs follow, one with the voltage source at 1 and one with the current source at 1.
The loop gain T comes from both (Middlebrook's double injection in Tian's form):

| Quantity | From |
|---|---|
| Tv | -v(ox)/v(out), voltage injection |
| Ti | i(vt)/(1 - i(vt)), current injection |
| T | (Tv Ti - 1)/(Tv + Ti + 2) |
| feedback factor | v(sum)/v(out), voltage injection, with out driven through the network |
| loaded op-amp gain | T over the feedback factor |

The benches print the phase margin as 180 deg plus the phase of T where |T| crosses 1. ugb in
dac_loop is where the loaded op-amp gain crosses 1, which is the op-amp's own gain with the array,
the hold and the bench's load on its output. th_loop prints the hold loop's crossover
(th_loop_crossover_hold_mhz, th_loop_crossover_soft_mhz) and the loaded hold op-amp's crossover
(th_amp_crossover_*) under their own names, since the 55 MHz row belongs to the DAC op-amp.

The figure printed before was v(ox)/(-v(sum)) with the voltage source alone. That ratio is
A + Zout/(Zload beta), so the output resistance of the op-amp and its load enter it, and it is
neither T nor the loaded gain.

## Check on a known loop

benches/probe_check.sp is a plain ngspice deck with behavioural elements only. It runs outside CI:

    ngspice -b benches/probe_check.sp

The op-amp is a transconductor into 1 Mohm and 15.9155 pF (A1 = 1000, pole at 10 kHz), a second
transconductor into 10 kohm and 159.155 fF (A2 = 10, pole at 100 MHz), a unity buffer and 1 kohm of
output resistance. The feedback is 1 pF from out to sum with 1 pF from sum to ground (beta = 0.5),
and out carries 1.5 pF of load, so the output resistance sees 2 pF (pole at 79.58 MHz). By hand,

    T(f) = 0.5 * 1e4 / ((1 + jf/10 kHz)(1 + jf/100 MHz)(1 + jf/79.58 MHz))

At 41.09 MHz the magnitude is 1.2168 / (1.0812 * 1.1255) = 1.000 and the phase is
-89.99 - 22.34 - 27.31 = -139.64 deg, so the phase margin is 40.36 deg. The loaded op-amp gain
T/beta crosses 1 at 64.96 MHz. The deck computes the same equation on its own frequency points
and prints both.

| Figure | Probe | Equation |
|---|---|---|
| loop crossover (MHz) | 41.0933 | 41.0933 |
| phase margin (deg) | 40.3633 | 40.3632 |
| loaded op-amp crossover (MHz) | 64.9643 | 64.9643 |
| feedback factor | 0.5 | 0.5 |
| single voltage injection, v(ox)/(-v(sum)) = 1 (MHz) | 46.8531 | 46.8532 |

The probe arithmetic reproduces the loop to the printed digits. The single-injection figure reads
46.85 MHz, between the loop crossover and the loaded op-amp's, and the equation A + Zout/(Zload beta)
(A without the output resistance, Zout = 1 kohm, Zload = 2 pF, beta = 0.5) gives the same.

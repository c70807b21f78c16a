# Hold swap

The track-and-hold holds each result on one of two 1 pF caps while the other tracks dac_out. At the
rising clk edge that ends cycle 8, sel toggles and the caps change over. The outgoing cap's top
switch (to hsum) and full switch (bottom plate to out) open first. The incoming cap's top plate then
joins hsum while its bottom plate still floats, its bottom plate reaches out through the 20 kohm soft
resistor for one cycle, and finally its full switch closes.

The result is set by the charge on the isolated node made of hsum and the incoming top plate. Any
voltage that hsum keeps away from vcm when it is cut off from the outgoing cap takes
Cp (hsum - vcm) / Ch off the held value, where Cp is the hold op-amp's input capacitance. We measured
Cp at about 0.2 pF in an AC run of the op-amp on its own, and 0.26 pF from the charge balance of the
failing swap below.

## Failure

Three back-to-back conversions of 0xFF at trim 8 (plain ngspice run of gcdac_analog, tt) held
the following, read two cycles after each swap. dac_out was 0.89760 V at the end of cycle 8 each time.

| conversion | held by | out (V) | error (LSB) |
|---|---|---|---|
| 1 | cap b | 0.89867 | +0.45 |
| 2 | cap a | 0.88987 | -3.30 |
| 3 | cap b | 0.89564 | -0.84 |

The codes bench saw errors up to -3.25 LSB that alternated between the caps and grew with
out - vcm, and the macro bench gave -3.24 LSB on a 0x01 that followed a 0xFF.

## Cause

The outgoing full switch opened before the outgoing top switch, by 0.12 ns when cap a went out and
0.39 ns when cap b went out at tt (0.20 ns and 0.64 ns at ss_cold). Both opened on the latch outputs
directly, the full switches on sel or soft, whichever came first. top_b waits for sell, which comes
one inverter after seln, so cap b had the longer lag. As the full tgate opens, its gates kick the
outgoing bottom plate (about +90 mV on bb with out at 0.9 V). The top switch was still closed and the
loop already open, so the kick went through the cap onto hsum. At the second swap hsum was cut off at
0.333 V and still sat at 0.330 V when top_a closed, while out was within 6 mV of its held value all
through the gap. That 30 mV on about 0.26 pF takes 7.7 mV off the result. The kick and the cut-off
value are larger when the outgoing out is high, and the shorter lag when cap a goes out leaves hsum
less time to follow, which is why the error grew with out - vcm and differed between the caps.

## Fix

The outgoing top switch now opens first, while the loop is still closed, so hsum is cut off at
vcm. The full switch follows two slow stages later. In the clock generator the full gates are NAND2
of top_X_d (the top switch delayed by the two slow stages it already had) and sofdn, a new inverter
on sofd. sel no longer gates the full switches, because top_X_d already carries it. The soft switches
are unchanged, and the incoming top plate still waits for both outgoing switches through the sensing
NOR. The clock generator has 276 transistors now.

The hold cell and its mirror in th_loop are unchanged, so the equal trke and top NMOS still cancel
their charge at the top plate.

## Results

Plain ngspice runs of gcdac_analog with trim 8, reading out two cycles after each swap.

| run | corner | conversion 1 (LSB) | conversion 2 (LSB) | conversion 3 (LSB) |
|---|---|---|---|---|
| 0xFF, 0xFF, 0xFF, before | tt | +0.45 | -3.30 | -0.84 |
| 0xFF, 0xFF, 0xFF, after | tt | -0.08 | -0.09 | -0.09 |
| 0x00, 0xFF, 0x00, before | tt | +0.55 | -0.14 | -0.76 |
| 0x00, 0xFF, 0x00, after | tt | +0.02 | -0.08 | -0.01 |
| 0xFF, 0xFF, 0xFF, before | ss_cold | +0.21 | -2.55 | -0.74 |
| 0xFF, 0xFF, 0xFF, after | ss_cold | -0.03 | -0.05 | -0.06 |
| 0xFF, 0xFF, 0xFF, before | ff_hot | +0.50 | -4.02 | -1.71 |
| 0xFF, 0xFF, 0xFF, after | ff_hot | -0.13 | -0.16 | -0.13 |

Errors are taken against dac_out at the end of cycle 8. After the fix hsum is cut off within 3 mV
of vcm at tt (vcm itself sits 3 mV low there, from the array switching).

The largest hsum excursion is unchanged by the fix, at 0.23 V for the 0x00 to 0xFF step and 0.33 V
for the 0xFF to 0x00 step at tt. Its peak comes about 6 ns after the incoming soft switch closes,
while out is still slewing towards the new value, so it does not depend on the order in which the
outgoing switches open.

The clock generator bench (benches/clockgen.sp) before and after. The full lag is the time from the
outgoing top switch opening to the outgoing full switch opening, at the two swaps of the bench.

| figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| violations | 0 | 0 | 0 | 0 | 0 | 0 |
| gap_ns | 2.216 | 2.217 | 2.558 | 2.561 | 2.048 | 2.049 |
| lead_ns | 1.017 | 1.017 | 1.068 | 1.070 | 1.000 | 1.000 |
| bbm_ns | 0.941 | 0.912 | 1.186 | 1.129 | 0.833 | 0.811 |
| soft_lag_ns | 1.136 | 1.137 | 1.417 | 1.421 | 0.999 | 0.998 |
| full lag (ns) | -0.12, -0.39 | 1.09, 0.93 | -0.20, -0.64 | 1.29, 0.97 | -0.10, -0.26 | 0.97, 0.90 |

The hold loop keeps its phase margin of 66.4 deg at tt (th_loop bench), as the hold cell did not
change.

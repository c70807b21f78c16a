# Crossings

The three corners of the sign-off run put slow transistors with a low supply, cold and wcs passives,
and fast transistors with a high supply, hot and bcs passives. The crossings below pair them the
other way. They are corners of benches/design.toml, and `make crossings` ran each block's shortest
bench once at each of them (tgate, clockgen, startup, dac_loop, th_loop), on the schematic, with
the hold's own compensation in place. The runs were made while the 1.4 pF hsum capacitor still had
its bottom plate on vss. th_loop and dac_loop hold vcm with an ideal source, so their AC figures are
the same with the plate on vcm, and tgate, clockgen and startup do not contain the hold array.

| Crossing | MOS | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_low_hot | ff | 1.08 V | 85 C | bcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| tt_wcs | tt | 1.20 V | 27 C | wcs |
| tt_bcs | tt | 1.20 V | 27 C | bcs |

## Results

Each cell is the worst value over the bench's cases (levels, phases, states and ramps).

| Figure | Limit | ss_hot | ff_low_hot | ff_cold | ss_cold_bcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|---|
| tgate ron_max_kohm | at most 4 | 1.47 | 0.754 | 0.484 | 2.36 | 0.805 | 0.805 |
| clockgen gap_ns | 1 to 4 | 3.36 | 2.59 | 1.49 | 2.54 | 2.22 | 2.21 |
| clockgen lead_ns | at least 0.5 | 1.54 | 1.22 | 0.663 | 1.07 | 1.02 | 1.02 |
| clockgen edge_ns | at most 0.5 | 0.238 | 0.141 | 0.091 | 0.188 | 0.156 | 0.133 |
| clockgen violations | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| clockgen bbm_ns | | 1.42 | 1.04 | 0.602 | 1.11 | 0.917 | 0.907 |
| startup settle_us | at most 2 | 0.0029 | 0.0003 | 0.0038 | 0.0050 | 0.0046 | 0.0023 |
| startup ib_dac_ua | 5 to 20 | 9.67 | 13.1 | 10.4 | 8.11 | 9.11 | 11.4 |
| dac_loop ugb_phase1_mhz | at least 55 | 89.3 | 113 | 215 | 115 | 144 | 149 |
| dac_loop ugb_phase2_mhz | at least 55 | 66.1 | 91.0 | 159 | 90.7 | 99.0 | 112 |
| dac_loop ugb_reset_mhz | at least 55 | 89.0 | 112 | 214 | 114 | 144 | 148 |
| dac_loop pm_phase1_deg | at least 60 | 102 | 93.5 | 85.8 | 96.5 | 96.2 | 93.2 |
| dac_loop pm_phase2_deg | at least 60 | 93.7 | 82.0 | 72.0 | 87.6 | 87.4 | 80.8 |
| dac_loop pm_reset_deg | at least 60 | 91.2 | 79.5 | 62.1 | 85.2 | 78.2 | 76.5 |
| th_loop pm_hold_deg | at least 60 | 68.2 | 67.0 | 67.8 | 64.3 | 69.7 | 67.5 |

Every block meets its rows at every crossing. The tight cases are the DAC loop in reset at ff_cold
(62.1 deg) and the hold's soft state at ss_cold_bcs (64.3 deg), where a fast loop meets a small
Miller capacitor. The gap of the clock generator spans 1.49 ns at ff_cold to 3.36 ns at ss_hot,
inside its 1 to 4 ns.

## Rows kept

The temperature crossings stay in CI as own rows on the short loop benches. The `at` key runs
dac_loop and th_loop again at -40 C and 85 C at every corner (rows `th_pm_hold_ends`, `pm_*_ends`
and `ugb_*_ends`), which covers ss hot and ff 1.32 V cold. The passive crossings cannot be reached
with `at`, so they are recorded here only. The hold loop figures per crossing, with the crossover of
each state, are in doc/notes/hold_loop.md.

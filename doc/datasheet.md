# GelCycleDAC datasheet

GelCycleDAC is an 8-bit cyclic switched-capacitor DAC hard macro for IHP SG13G2. One instance per I
and Q channel sets the DC-offset correction voltage in the receive baseband of a low-power
transceiver. Two equal 1 pF MIM capacitors and one op-amp average each bit with the residue, LSB
first, in one reset cycle and eight bit cycles at 8 MHz. A flip-around track-and-hold with its own
op-amp presents the result on `out` and is refreshed by a new conversion of the latched code every
nine cycles, so `out` holds however long a code stays. The macro's main figure is its midscale DNL
after the production trim.

This note gives the macro's pins, conditions, figures, trim and timing. The figures of the table and
the plots come from one whole sign-off run, named in the table, and say which netlist made them:
the model (rtl/gcdac_model.sv with block figures fitted at that corner), the extracted core beside
the other blocks' schematics, or the schematics alone.

## Pins

| Pin | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vrefh, vrefl | in | 0.9 V and 0.3 V references, switched onto Cs |
| vcm | in | 0.3 V quiet reference of both op-amps, the tracking plate and the parked trim units |
| clk | in | 8 MHz, 50% duty |
| rst_n | in | Asynchronous assert, released through a two-flop synchroniser. Hold it low 2 us after vdd reaches 1.08 V with clk running |
| load | in | Sampled on rising clk while busy is low or at the edge that ends cycle 8. Held high, conversions follow back to back |
| code[7:0] | in | Latched at the edge that takes load |
| trim[3:0] | in | Static ratio trim. Code 8 gives Cs = Cf, and one step moves the midscale DNL by about 0.32 LSB |
| out | out | Held output, 0.3 V (code 0x00) to 0.8977 V (0xFF), 1 LSB = 2.344 mV, into 2 pF in parallel with 100 kohm to 0.6 V |
| busy | out | High from the load edge to the edge that ends cycle 8 |

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| vdd | 1.08 V | 1.20 V | 1.32 V |
| Temperature | -40 C | 27 C | 85 C |
| vrefh | | 0.9 V | |
| vrefl, vcm | | 0.3 V | |
| clk | | 8 MHz | |
| Load on out | | 2 pF and 100 kohm to 0.6 V | |

The corners of the sign-off run are tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C, worst-case
resistors and capacitors) and ff_hot (ff, 1.32 V, 85 C, best-case). The loop rows also run each
corner at -40 C and 85 C.

## Timing

A conversion takes nine clk cycles. The rising edge that samples load high starts cycle 0 (the
reset cycle) and raises busy. The bits follow LSB first in cycles 1 to 8, and in cycle 8 the idle
hold capacitor tracks dac_out. At the rising edge that ends cycle 8 busy falls and the two hold
capacitors swap, so out moves to the new code. out is valid 250 ns after that edge (two cycles),
and the figures of the table read it there.

Without a new load the sequencer converts the latched code again, so a refresh runs every nine
cycles (1.125 us) and out moves by less than the refresh_step row at each swap. A load during busy
is ignored, except at the edge that ends cycle 8, where it starts the next conversion at once. A
load during a refresh cuts it short and starts a new conversion. rst_n low clears the latched code
to 0x00 and holds every control low. Before the first swap after power-up out holds no code.

## Trim

The trim is a 4-bit code that adds switched 2 fF units to Cf. Midscale DNL falls as the code rises.
Production trim measures out and runs a 4-step successive search from code 8 on the sign of the
step from 0x7F to 0x80 (measure/trim.py). A trial code is kept while the midscale DNL it gives
stays above minus half a nominal step (0.13 LSB), so the search ends within half a step of zero.
Each step costs two conversions, so the whole search is eight conversions. The trim_yield row
gives the share of mismatch samples at ss_cold whose trim range holds the zero of midscale DNL and
whose DNL after trim is within 0.5 LSB.

## Figures

Min and Max are the extremes over the corners in the Corners column (for the `_ends` rows, over
-40 C and 85 C at each corner). Typ is the worst value at tt. A row over mismatch gives the range of
its statistic. A row that is not met stands in signoff/pending with its reason, and the README
gives the rows' status.

<!-- figures: written by scripts/datasheet.py -->
<!-- end of figures -->

The noise of the clocked circuit is not given: no .noise estimate was made.

## Curves

The conversion of 0xFF and then 0x01 at tt, gcdac_top with its sequencer as transistors and the
extracted core.

![conversion at tt](img/conversion_tt.png)

Error from ideal and INL of the model after its own trim search, over all 256 codes at each corner.

![model error against code](img/model_error.png)

Midscale DNL against trim code, from the model at each corner.

![midscale DNL against trim code](img/dnl_vs_trim.png)

Midscale DNL after trim over the 100 mismatch samples of the ratio bench at ss_cold, and the
zero-code error before trim over the 100 samples of the zero bench at tt.

![mismatch histograms](img/mismatch.png)

Loop gain of the DAC op-amp with the loads of each phase at dac_out = 0.6 V, tt, extracted core.

![loop gain](img/loop_gain.png)

The drawn core.

![gcdac_core](img/gcdac_core_layout.png)

## Model

rtl/gcdac_model.sv has the macro's ports (clk, rst_n, load, code, trim, busy, and vrefh, vrefl,
vcm and out as reals) and holds the sequencer's RTL. Its block figures can be set by plusargs of
their names, and their defaults are the fit at tt. doc/notes/model.md gives its equations and the
fit.

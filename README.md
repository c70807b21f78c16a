# GelCycleDAC

GelCycleDAC is an 8-bit cyclic switched-capacitor DAC hard macro for IHP SG13G2. One instance per
I and Q channel sets the DC-offset correction voltage in the receive baseband of a low-power
transceiver. Two equal 1 pF MIM capacitors and one op-amp average each new bit with the residue,
LSB first, so a reset cycle and eight bit cycles make a conversion at an 8 MHz clock. A flip-around
track-and-hold with a second op-amp holds the result on `out` (0.3 to 0.9 V, 1 LSB = 2.344 mV) and
is refreshed by a new conversion of the latched code every 1.125 us, so `out` stays put however
long the code is held. The technique follows the paper on a switched-capacitor cyclic DAC for mobile
display drivers (section 2, the phase-by-phase charge equations and the offset attenuation) and the
paper on a cyclic DAC with a capacitor-sharing technique for automatic test equipment (section II,
principle of a cyclic DAC).

```
                  +--------------------------------- gcdac_analog ---------------------------------+
 clk ------------>| gcdac_clockgen  non-overlap, early phases, control latches, switch drivers     |
 rst_n, load,  +->|        |                  |                                                       |
 code[7:0] --->|  |        v                  v                                                       |
  gcdac_       |  |  gcdac_core: gcdac_array (Cs, Cf, trim)   gcdac_trackhold (Ch_a, Ch_b)          |
  sequencer ---+  |     + gcdac_opamp  ---- dac_out ---->        + gcdac_opamp  ----------------------+--> out
 (sg13g2 cells)   |        ^                                         ^                               |
 busy <--------   |  gcdac_bias (beta multiplier) --- ib_dac ------- ib_hold                         |
 trim[3:0] ------>|  vrefh, vrefl, vcm                                                               |
                  +-------------------------------------------------------------------------------+
```

## Results

RESULTS_TABLE

## Using it

Two commands do the whole set-up on a fresh machine with the tools listed below:

| Command | What it does |
|---|---|
| `make conversion` | Synthesises the sequencer, runs the macro bench at tt (gcdac_top with its sequencer as transistors, codes 0xFF, 0x01, 0x00, 0xFF, 0x00), prints its figures and writes build/conversion_tt.png with dac_out, out and busy. |
| `make test` | Builds everything from source, runs the unit tests of the measurement code and the sequencer's Icarus bench, then `signoff run` on every configuration in signoff/, and prints signoff/pending. |

`make test` is what CI runs (.ci/run installs its packages first).

The project needs these tools on PATH: `signoff` (the sign-off command, which is judged by its last
line: only SIGNOFF PASS is signed off, SIGNOFF OPEN means every failure is on the pending list),
ngspice 45, Yosys with read_slang, Icarus Verilog 13 and python3. The IHP SG13G2 kit must be under
$PDK_ROOT (default /opt/pdk). `make conversion` also installs matplotlib into build/venv for its plot.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block. Leaf cells are listed in signoff/gelcycledac.toml, the wiring levels (gcdac_core, gcdac_analog, gcdac_top) are included by the benches. |
| rtl/ | The sequencer and its self-checking Icarus bench. |
| digital/ | Yosys script and the netlist-to-SPICE step that makes build/sequencer/gcdac_sequencer.spice. |
| benches/ | ngspice decks, one per bench. |
| measure/ | The codes command bench, the ratio bench's post-processing and their arithmetic. |
| tests/ | Unit tests of measure/, with their inputs in tests/cases/. |
| signoff/ | The sign-off configuration, the locked limits and the pending list. |
| doc/ | Design review table, design notes and failures met. |

## Pins

| Pin | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vrefh, vrefl | in | 0.9 V and 0.3 V references switched onto Cs |
| vcm | in | 0.3 V quiet reference for both op-amp inputs, the tracking top plate and the parked trim units |
| clk | in | 8 MHz, 50% duty |
| rst_n | in | asynchronous assert, released through a two-flop synchroniser; hold low 2 us after vdd reaches 1.08 V |
| load | in | sampled on rising clk while busy is low or at the edge that ends cycle 8; held high, conversions repeat |
| code[7:0] | in | latched when load is sampled |
| trim[3:0] | in | static ratio trim, code 8 gives Cs = Cf, one step is about 0.26 LSB of midscale DNL |
| out | out | held output into 2 pF in parallel with 100 kohm to 0.6 V, valid 250 ns after the first busy fall |
| busy | out | high from the load edge to the edge that ends cycle 8 |

Without a load the sequencer reconverts the latched code with busy low, so the hold capacitors are
refreshed. A load aborts such a refresh and starts cycle 0.

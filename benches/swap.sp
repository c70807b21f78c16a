Hold swaps of 0x00, 0xFF, 0x00 on gcdac_analog
.include cells/gcdac_core.spice
.include cells/gcdac_trackhold.spice
.include cells/gcdac_analog.spice

.csparam vdd_cs={vdd}
.csparam vcm_cs={vcm}
.csparam vrefh_cs={vrefh}
.csparam vrefl_cs={vrefl}

* SUPPLY AND REFERENCES
* The supply ramps from 0 V and the transient starts with every node at 0 V (uic), as in the macro bench.
vdd vdd 0 pwl(0 0 100n {vdd})
vrefh_src vrefh_s 0 {vrefh}
rrefh vrefh_s vrefh 200
vrefl_src vrefl_s 0 {vrefl}
rrefl vrefl_s vrefl 200
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 200

* CLOCK AND SEQUENCER CONTROLS THROUGH KIT DRIVERS
* Four reset cycles, then conversions of 0x00, 0xFF and 0x00 from cycles 4, 13 and 22, so the hold
* swaps at 1625, 2750 and 3875 ns. dbit moves 0.3 ns after falling clk, the rest 0.3 ns after rising
* clk, as the sequencer's flops do. The clock runs at 8 MHz at every corner.
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n 62.3n 125n)
xclk_drv clk clk_s vdd 0 sg13g2_buf_4
vdbit dbit_s 0 pwl(0n 0 1687.8n 0 1688n {vdd} 2687.8n {vdd} 2688n 0)
xdbit_drv dbit dbit_s vdd 0 sg13g2_buf_1
vrst_cyc rst_cyc_s 0 pwl(0n {vdd} 625.3n {vdd} 625.5n 0 1625.3n 0 1625.5n {vdd} 1750.3n {vdd} 1750.5n 0 2750.3n 0 2750.5n {vdd} 2875.3n {vdd} 2875.5n 0)
xrst_cyc_drv rst_cyc rst_cyc_s vdd 0 sg13g2_buf_1
vtrack track_s 0 pwl(0n 0 1500.3n 0 1500.5n {vdd} 1625.3n {vdd} 1625.5n 0 2625.3n 0 2625.5n {vdd} 2750.3n {vdd} 2750.5n 0 3750.3n 0 3750.5n {vdd} 3875.3n {vdd} 3875.5n 0)
xtrack_drv track track_s vdd 0 sg13g2_buf_1
vsel sel_s 0 pwl(0n 0 1625.3n 0 1625.5n {vdd} 2750.3n {vdd} 2750.5n 0 3875.3n 0 3875.5n {vdd})
xsel_drv sel sel_s vdd 0 sg13g2_buf_1
vsoft soft_s 0 pwl(0n 0 1625.3n 0 1625.5n {vdd} 1750.3n {vdd} 1750.5n 0 2750.3n 0 2750.5n {vdd} 2875.3n {vdd} 2875.5n 0 3875.3n 0 3875.5n {vdd} 4000.3n {vdd} 4000.5n 0)
xsoft_drv soft soft_s vdd 0 sg13g2_buf_1
vlow low_s 0 0
vhigh high_s 0 {vdd}
xtrim0_drv trim0 low_s vdd 0 sg13g2_buf_1
xtrim1_drv trim1 low_s vdd 0 sg13g2_buf_1
xtrim2_drv trim2 low_s vdd 0 sg13g2_buf_1
xtrim3_drv trim3 high_s vdd 0 sg13g2_buf_1

* ANALOG PART AND OUTPUT LOAD
xdut clk dbit rst_cyc track sel soft vdd 0 trim0 trim1 trim2 trim3 vrefh vrefl vcm ib_dac ib_hold out vdd 0
+ gcdac_analog
xbias ib_dac ib_hold 0 vdd 0 gcdac_bias
cload out 0 2p
vmid mid 0 0.6
rload out mid 100k

.control
save v(out) v(xdut.dac_out) v(xdut.xhold.hsum)
tran 1n 4250n 0 1n uic
let lsb = (vrefh_cs - vrefl_cs)/256

* HOLD SUMMING NODE
* Over the swaps to 0xFF (2750 ns) and back to 0x00 (3875 ns), whose steps are full scale.
meas tran hsum_max max v(xdut.xhold.hsum) from=2740n to=4250n
meas tran hsum_min min v(xdut.xhold.hsum) from=2740n to=4250n
let excursion_up = (hsum_max - vcm_cs)*1000
let excursion_down = (vcm_cs - hsum_min)*1000
echo "hold_excursion_mv = $&excursion_up"
echo "hold_excursion_mv = $&excursion_down"
echo "hsum_min_v = $&hsum_min"

* OUT AFTER EACH SWAP
* Against dac_out 3 ns before the swap, at 125, 245 and 1120 ns after it. The overshoot is out's
* peak beyond the value that it holds before the next swap.
meas tran dac_ff find v(xdut.dac_out) at=2747n
meas tran dac_00 find v(xdut.dac_out) at=3872n
meas tran ff_125 find v(out) at=2875n
meas tran ff_245 find v(out) at=2995n
meas tran ff_end find v(out) at=3870n
meas tran zz_125 find v(out) at=4000n
meas tran zz_245 find v(out) at=4120n
meas tran out_max max v(out) from=2750n to=3870n
meas tran out_min min v(out) from=3875n to=4250n
let e1 = (ff_125 - dac_ff)/lsb
let e2 = (ff_245 - dac_ff)/lsb
let e3 = (ff_end - dac_ff)/lsb
let e4 = (zz_125 - dac_00)/lsb
let e5 = (zz_245 - dac_00)/lsb
let up_mv = (out_max - ff_end)*1000
let down_mv = (zz_245 - out_min)*1000
echo "rise_error_125ns_lsb = $&e1"
echo "rise_error_245ns_lsb = $&e2"
echo "rise_error_end_lsb = $&e3"
echo "fall_error_125ns_lsb = $&e4"
echo "fall_error_245ns_lsb = $&e5"
echo "rise_overshoot_mv = $&up_mv"
echo "fall_undershoot_mv = $&down_mv"
wrdata swap_wave.txt v(out) v(xdut.dac_out) v(xdut.xhold.hsum)
.endc
.end

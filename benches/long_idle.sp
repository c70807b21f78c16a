Long idle after one load of 0xFF, out held by refresh for 50 us
.include cells/gcdac_core.spice
.include cells/gcdac_trackhold.spice
.include cells/gcdac_analog.spice

.param period={1/fclk}
.param half={period/2}
.param skew=0.3n
.param edge=0.2n
.csparam period_cs={1/fclk}
.csparam lsb_cs={(vrefh-vrefl)/256}
.csparam vrefl_cs={vrefl}

* SUPPLY AND REFERENCES
* The supply ramps from 0 V, because the latches and the hold interlock have no unique operating point.
* The transient starts with every node at 0 V (uic), as the unpowered macro does, and solves none.
vdd vdd 0 pwl(0 0 100n {vdd})
vrefh_src vrefh_s 0 {vrefh}
rrefh vrefh_s vrefh 200
vrefl_src vrefl_s 0 {vrefl}
rrefl vrefl_s vrefl 200
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 200

* CLOCK AND CONTROLS THROUGH KIT DRIVERS
* Cycles 0 to 3 settle in reset and the load starts a conversion at cycle 4. With no further load the
* sequencer converts the latched code again straight away, so every 9 cycles there is a reset cycle,
* eight bit cycles with track in the last, and a swap at the edge that ends it (cycle 13, 22, ...).
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
xclk_drv clk clk_s vdd 0 sg13g2_buf_4
vbit bit_s 0 pulse(0 {vdd} {5*period-half+skew} {edge} {edge} {8*period-edge} {9*period})
xbit_drv dbit bit_s vdd 0 sg13g2_buf_1
vrst rst_s 0 pulse({vdd} 0 {5*period+skew} {edge} {edge} {8*period-edge} {9*period})
xrst_drv rst_cyc rst_s vdd 0 sg13g2_buf_1
vtrack track_s 0 pulse(0 {vdd} {12*period+skew} {edge} {edge} {period-edge} {9*period})
xtrack_drv track track_s vdd 0 sg13g2_buf_1
vsel sel_s 0 pulse(0 {vdd} {13*period+skew} {edge} {edge} {9*period-edge} {18*period})
xsel_drv sel sel_s vdd 0 sg13g2_buf_1
vsoft soft_s 0 pulse(0 {vdd} {13*period+skew} {edge} {edge} {period-edge} {9*period})
xsoft_drv soft soft_s vdd 0 sg13g2_buf_1
vlow low_s 0 0
vhigh high_s 0 {vdd}
xtrim0_drv trim0 low_s vdd 0 sg13g2_buf_1
xtrim1_drv trim1 low_s vdd 0 sg13g2_buf_1
xtrim2_drv trim2 low_s vdd 0 sg13g2_buf_1
xtrim3_drv trim3 high_s vdd 0 sg13g2_buf_1

* MACRO AND OUTPUT LOAD
xdut clk dbit rst_cyc track sel soft vdd 0 trim0 trim1 trim2 trim3 vrefh vrefl vcm ib_dac ib_hold out vdd 0
+ gcdac_analog
xbias ib_dac ib_hold 0 vdd 0 gcdac_bias
cload out 0 2p
vmid mid 0 0.6
rload out mid 100k

* MEASURES
* out_error_lsb is out two cycles after the first swap against 0xFF. idle_excursion_lsb is the largest
* departure of out from that value over the 45 refreshes that follow (405 cycles, 50.6 us), sign kept,
* and idle_end_lsb the last value read two cycles after a swap against it.
* Each vector starts far out of range, so a measure that fails leaves a failing figure.
.control
save v(out)
let period = period_cs
let lsb = lsb_cs
let tfirst = 15*period - 5n
let tend = 420*period
let tlast = 420*period - 5n
tran 1n $&tend 0 1n uic

let out_first = 1e3
let out_top = 1e3
let out_bottom = -1e3
let out_last = 1e3
meas tran out_first find v(out) at=$&tfirst
meas tran out_top max v(out) from=$&tfirst to=$&tend
meas tran out_bottom min v(out) from=$&tfirst to=$&tend
meas tran out_last find v(out) at=$&tlast

let ideal = vrefl_cs + 255*lsb
let out_error = (out_first - ideal)/lsb
let rise = (out_top - out_first)/lsb
let fall = (out_bottom - out_first)/lsb
let idle_excursion = rise
if abs(fall) > abs(rise)
  let idle_excursion = fall
end
let idle_end = (out_last - out_first)/lsb
echo "out_error_lsb = $&out_error"
echo "idle_excursion_lsb = $&idle_excursion"
echo "idle_end_lsb = $&idle_end"
.endc
.end

zero bench: code 0x00 before trim, out against vrefl
.include cells/gcdac_core.spice
.include cells/gcdac_trackhold.spice
.include cells/gcdac_analog.spice

.param period={1/fclk}
.param skew=0.3n
.csparam period_cs={1/fclk}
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
* Cycles 0 to 2 settle in reset, cycle 3 is the reset cycle of the conversion, 4 to 11 carry zeros,
* track is high in cycle 11 and the hold swaps at the edge that starts cycle 12.
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
xclk_drv clk clk_s vdd 0 sg13g2_buf_4
vrst rst_s 0 pwl(0 {vdd} {4*period+skew} {vdd} {4*period+skew+0.2n} 0)
xrst_drv rst_cyc rst_s vdd 0 sg13g2_buf_1
vtrack track_s 0 pwl(0 0 {11*period+skew} 0 {11*period+skew+0.2n} {vdd} {12*period+skew} {vdd} {12*period+skew+0.2n} 0)
xtrack_drv track track_s vdd 0 sg13g2_buf_1
vsel sel_s 0 pwl(0 0 {12*period+skew} 0 {12*period+skew+0.2n} {vdd})
xsel_drv sel sel_s vdd 0 sg13g2_buf_1
vsoft soft_s 0 pwl(0 0 {12*period+skew} 0 {12*period+skew+0.2n} {vdd} {13*period+skew} {vdd} {13*period+skew+0.2n} 0)
xsoft_drv soft soft_s vdd 0 sg13g2_buf_1
vlow low_s 0 0
xbit_drv dbit low_s vdd 0 sg13g2_buf_1
vhigh high_s 0 {vdd}
xtrim0_drv trim0 low_s vdd 0 sg13g2_buf_1
xtrim1_drv trim1 low_s vdd 0 sg13g2_buf_1
xtrim2_drv trim2 low_s vdd 0 sg13g2_buf_1
xtrim3_drv trim3 high_s vdd 0 sg13g2_buf_1

* MACRO AND OUTPUT LOAD
xdut clk dbit rst_cyc track sel soft trim0 trim1 trim2 trim3 vrefh vrefl vcm out vdd 0 gcdac_analog
cload out 0 2p
vmid mid 0 0.6
rload out mid 100k

.control
save v(out)
let period = period_cs
let tstop = 14*period
let tread = 14*period - 5n
tran 1n $&tstop 0 1n uic
meas tran out_zero find v(out) at=$&tread
let error = (out_zero - vrefl_cs)*1000
echo "error_mv = $&error"
.endc
.end

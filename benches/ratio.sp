ratio bench: reset then bits 1, 0, 0 at trim codes 0 and 15
.include cells/gcdac_core.spice
.include cells/gcdac_analog.spice

.param period={1/fclk}
.param skew=0.3n
.param trimv=0
.csparam period_cs={1/fclk}

* SUPPLY AND REFERENCES
* The supply ramps from 0 V, because the latches and the hold interlock have no unique operating point.
vdd vdd 0 pwl(0 0 100n {vdd})
vrefh_src vrefh_s 0 {vrefh}
rrefh vrefh_s vrefh 200
vrefl_src vrefl_s 0 {vrefl}
rrefl vrefl_s vrefl 200
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 200

* CLOCK AND CONTROLS THROUGH KIT DRIVERS
* Cycles 0 to 7 settle the loop in reset, cycle 8 is the reset of record, cycles 9 to 11 carry bits 1, 0, 0.
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
xclk_drv clk clk_s vdd 0 sg13g2_buf_4
vrst rst_s 0 pwl(0 {vdd} {9*period+skew} {vdd} {9*period+skew+0.2n} 0)
xrst_drv rst_cyc rst_s vdd 0 sg13g2_buf_1
vbit bit_s 0 pwl(0 0 {8.5*period+skew} 0 {8.5*period+skew+0.2n} {vdd} {9.5*period+skew} {vdd} {9.5*period+skew+0.2n} 0)
xbit_drv dbit bit_s vdd 0 sg13g2_buf_1
vlow low_s 0 0
xtrack_drv track low_s vdd 0 sg13g2_buf_1
xsel_drv sel low_s vdd 0 sg13g2_buf_1
xsoft_drv soft low_s vdd 0 sg13g2_buf_1
vtrim trim_s 0 {trimv*vdd}
xtrim0_drv trim0 trim_s vdd 0 sg13g2_buf_1
xtrim1_drv trim1 trim_s vdd 0 sg13g2_buf_1
xtrim2_drv trim2 trim_s vdd 0 sg13g2_buf_1
xtrim3_drv trim3 trim_s vdd 0 sg13g2_buf_1

* MACRO AND OUTPUT LOAD
xdut clk dbit rst_cyc track sel soft trim0 trim1 trim2 trim3 vrefh vrefl vcm out vdd 0 gcdac_analog
cload out 0 2p
vmid mid 0 0.6
rload out mid 100k

.control
save v(xdut.dac_out)
let period = period_cs
let t0 = 9*period - 3n
let t1 = 10*period - 3n
let t2 = 11*period - 3n
let t3 = 12*period - 3n
let tstop = 12*period

* TRIM CODE 0
tran 0.5n $&tstop 0 0.5n
meas tran y0_t0 find v(xdut.dac_out) at=$&t0
meas tran y1_t0 find v(xdut.dac_out) at=$&t1
meas tran y2_t0 find v(xdut.dac_out) at=$&t2
meas tran y3_t0 find v(xdut.dac_out) at=$&t3
echo "y0_t0 = $&y0_t0"
echo "y1_t0 = $&y1_t0"
echo "y2_t0 = $&y2_t0"
echo "y3_t0 = $&y3_t0"

* TRIM CODE 15
alterparam trimv=1
reset
tran 0.5n $&tstop 0 0.5n
meas tran y0_t15 find v(xdut.dac_out) at=$&t0
meas tran y1_t15 find v(xdut.dac_out) at=$&t1
meas tran y2_t15 find v(xdut.dac_out) at=$&t2
meas tran y3_t15 find v(xdut.dac_out) at=$&t3
echo "y0_t15 = $&y0_t15"
echo "y1_t15 = $&y1_t15"
echo "y2_t15 = $&y2_t15"
echo "y3_t15 = $&y3_t15"
.endc
.end

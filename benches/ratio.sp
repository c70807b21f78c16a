ratio bench: reset then bits 1, 0, 0 at trim codes 0 and 15 in one run
.include cells/gcdac_core.spice
.include cells/gcdac_trackhold.spice
.include cells/gcdac_analog.spice

.param period={1/fclk}
.param skew=0.3n
.param maxstep=1n
.csparam period_cs={1/fclk}
.csparam maxstep_cs={maxstep}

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
* Cycles 0 to 3 settle in reset and cycle 4 is the reset of record for trim 0, followed by bits 1, 0, 0
* in cycles 5 to 7. The DAC op-amp leaves the supply ramp saturated and takes about three cycles to
* bring its summing node back within reach of the reset switch. The trim moves to 15 at the start of
* cycle 8, inside a reset that lasts to cycle 9, the reset of record for trim 15, and bits 1, 0, 0
* follow in cycles 10 to 12.
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
xclk_drv clk clk_s vdd 0 sg13g2_buf_4
vrst rst_s 0 pwl(0 {vdd} {5*period+skew} {vdd} {5*period+skew+0.2n} 0
+ {8*period+skew} 0 {8*period+skew+0.2n} {vdd} {10*period+skew} {vdd} {10*period+skew+0.2n} 0)
xrst_drv rst_cyc rst_s vdd 0 sg13g2_buf_1
vbit bit_s 0 pwl(0 0 {4.5*period+skew} 0 {4.5*period+skew+0.2n} {vdd} {5.5*period+skew} {vdd} {5.5*period+skew+0.2n} 0
+ {9.5*period+skew} 0 {9.5*period+skew+0.2n} {vdd} {10.5*period+skew} {vdd} {10.5*period+skew+0.2n} 0)
xbit_drv dbit bit_s vdd 0 sg13g2_buf_1
vlow low_s 0 0
xtrack_drv track low_s vdd 0 sg13g2_buf_1
xsel_drv sel low_s vdd 0 sg13g2_buf_1
xsoft_drv soft low_s vdd 0 sg13g2_buf_1
vtrim trim_s 0 pwl(0 0 {8*period+skew} 0 {8*period+skew+0.2n} {vdd})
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
let tstop = 13*period
tran $&maxstep_cs $&tstop 0 $&maxstep_cs uic

* END OF PHASE 2, TRIM 0
let t = 5*period - 3n
meas tran y0_t0 find v(xdut.dac_out) at=$&t
let t = 6*period - 3n
meas tran y1_t0 find v(xdut.dac_out) at=$&t
let t = 7*period - 3n
meas tran y2_t0 find v(xdut.dac_out) at=$&t
let t = 8*period - 3n
meas tran y3_t0 find v(xdut.dac_out) at=$&t

* END OF PHASE 2, TRIM 15
let t = 10*period - 3n
meas tran y0_t15 find v(xdut.dac_out) at=$&t
let t = 11*period - 3n
meas tran y1_t15 find v(xdut.dac_out) at=$&t
let t = 12*period - 3n
meas tran y2_t15 find v(xdut.dac_out) at=$&t
let t = 13*period - 3n
meas tran y3_t15 find v(xdut.dac_out) at=$&t
.endc
.end

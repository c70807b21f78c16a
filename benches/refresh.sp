Refresh of an unchanged code, out through the whole refresh and its swap
.include cells/gcdac_core.spice
.include cells/gcdac_trackhold.spice
.include cells/gcdac_analog.spice

.param period={1/fclk}
.param half={period/2}
.param skew=0.3n
.param edge=0.2n
* The control loop below runs 0x00 and then 0xFF, the codes that move out the most
.param code=0
.csparam period_cs={1/fclk}
.csparam lsb_cs={(vrefh-vrefl)/256}

* BITS OF THE CODE
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}
.param b7={floor(code/128)-2*floor(code/256)}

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
* Cycles 0 to 3 settle in reset. The first conversion takes cycles 4 to 12 and swaps at the edge
* that starts cycle 13, the second takes cycles 13 to 21 and swaps at the edge that starts cycle 22,
* where the refresh that follows starts its reset cycle. dbit for cycle k leaves on the falling
* edge inside cycle k-1, the other controls on the rising edge that starts their cycle.
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
xclk_drv clk clk_s vdd 0 sg13g2_buf_4
vbit bit_s 0 pwl(0 0
+ {5*period-half+skew} 0 {5*period-half+skew+edge} {b0*vdd}
+ {6*period-half+skew} {b0*vdd} {6*period-half+skew+edge} {b1*vdd}
+ {7*period-half+skew} {b1*vdd} {7*period-half+skew+edge} {b2*vdd}
+ {8*period-half+skew} {b2*vdd} {8*period-half+skew+edge} {b3*vdd}
+ {9*period-half+skew} {b3*vdd} {9*period-half+skew+edge} {b4*vdd}
+ {10*period-half+skew} {b4*vdd} {10*period-half+skew+edge} {b5*vdd}
+ {11*period-half+skew} {b5*vdd} {11*period-half+skew+edge} {b6*vdd}
+ {12*period-half+skew} {b6*vdd} {12*period-half+skew+edge} {b7*vdd}
+ {13*period-half+skew} {b7*vdd} {13*period-half+skew+edge} 0
+ {14*period-half+skew} 0 {14*period-half+skew+edge} {b0*vdd}
+ {15*period-half+skew} {b0*vdd} {15*period-half+skew+edge} {b1*vdd}
+ {16*period-half+skew} {b1*vdd} {16*period-half+skew+edge} {b2*vdd}
+ {17*period-half+skew} {b2*vdd} {17*period-half+skew+edge} {b3*vdd}
+ {18*period-half+skew} {b3*vdd} {18*period-half+skew+edge} {b4*vdd}
+ {19*period-half+skew} {b4*vdd} {19*period-half+skew+edge} {b5*vdd}
+ {20*period-half+skew} {b5*vdd} {20*period-half+skew+edge} {b6*vdd}
+ {21*period-half+skew} {b6*vdd} {21*period-half+skew+edge} {b7*vdd}
+ {22*period-half+skew} {b7*vdd} {22*period-half+skew+edge} 0
+ {23*period-half+skew} 0 {23*period-half+skew+edge} {b0*vdd})
xbit_drv dbit bit_s vdd 0 sg13g2_buf_1
vrst rst_s 0 pwl(0 {vdd} {5*period+skew} {vdd} {5*period+skew+edge} 0
+ {13*period+skew} 0 {13*period+skew+edge} {vdd} {14*period+skew} {vdd} {14*period+skew+edge} 0
+ {22*period+skew} 0 {22*period+skew+edge} {vdd} {23*period+skew} {vdd} {23*period+skew+edge} 0)
xrst_drv rst_cyc rst_s vdd 0 sg13g2_buf_1
vtrack track_s 0 pwl(0 0 {12*period+skew} 0 {12*period+skew+edge} {vdd} {13*period+skew} {vdd} {13*period+skew+edge} 0
+ {21*period+skew} 0 {21*period+skew+edge} {vdd} {22*period+skew} {vdd} {22*period+skew+edge} 0)
xtrack_drv track track_s vdd 0 sg13g2_buf_1
vsel sel_s 0 pwl(0 0 {13*period+skew} 0 {13*period+skew+edge} {vdd} {22*period+skew} {vdd} {22*period+skew+edge} 0)
xsel_drv sel sel_s vdd 0 sg13g2_buf_1
vsoft soft_s 0 pwl(0 0 {13*period+skew} 0 {13*period+skew+edge} {vdd} {14*period+skew} {vdd} {14*period+skew+edge} 0
+ {22*period+skew} 0 {22*period+skew+edge} {vdd} {23*period+skew} {vdd} {23*period+skew+edge} 0)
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
* The second conversion is a refresh of the first. refresh_step_lsb is the largest departure of out,
* sign kept, from its value at the first read point (two cycles after the first swap) over the rest
* of the refresh, its track cycle and its swap, up to two cycles after that swap, which is what the
* receiver sees between the read points. held_error_lsb is out two cycles after the refresh's swap
* against dac_out at the end of its cycle 8. Each vector starts at a value far out of range, so a
* measure that fails leaves a failing figure.
* Both figures are printed once for each code, 0x00 first. ff_hot moves out most at 0x00 and ss_cold
* at 0xFF, and alterparam with reset keeps one deck and one mismatch sample for both.
.control
save v(out) v(xdut.dac_out)
let period = period_cs
let lsb = lsb_cs
let tfirst = 15*period - 5n
let tend = 24*period
let tdac = 22*period - 3n
let tread = 24*period - 5n
foreach value 0 255
  alterparam code = $value
  reset
  tran 1n $&tend 0 1n uic
  echo "code $value"

  let out_first = 1e3
  let out_top = 1e3
  let out_bottom = -1e3
  let out_held = 1e3
  let dac_end = -1e3
  meas tran out_first find v(out) at=$&tfirst
  meas tran out_top max v(out) from=$&tfirst to=$&tend
  meas tran out_bottom min v(out) from=$&tfirst to=$&tend
  meas tran out_held find v(out) at=$&tread
  meas tran dac_end find v(xdut.dac_out) at=$&tdac

  let rise = (out_top - out_first)/lsb
  let fall = (out_bottom - out_first)/lsb
  let refresh_step = rise
  if abs(fall) > abs(rise)
    let refresh_step = fall
  end
  let held_error = (out_held - dac_end)/lsb
  echo "refresh_step_lsb = $&refresh_step"
  echo "held_error_lsb = $&held_error"
  destroy all
end
.endc
.end

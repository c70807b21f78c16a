Macro with its sequencer, conversions of 0xFF and 0x01 through the hold swaps
.include cells/gcdac_core.spice
.include cells/gcdac_trackhold.spice
.include cells/gcdac_analog.spice
.include cells/gcdac_channel.spice
.include cells/gcdac_top.spice

.param period={1/fclk}
.param skew=0.3n
* the sequencer's wake count, cycles
.param wake=8
.csparam wake_cs={wake}
.csparam period_cs={1/fclk}
.csparam vdd_cs={vdd}
.csparam vrefh_cs={vrefh}
.csparam vrefl_cs={vrefl}
.csparam vcm_cs={vcm}

* SUPPLY AND REFERENCES
* The supply ramps from 0 V, because the latches and the hold interlock have no unique operating point.
* The transient starts with every node at 0 V (uic), as the unpowered macro does, and solves none.
* The bench drivers have a supply of their own, so i(vdd) is the macro's current alone.
vdd vdd 0 pwl(0 0 100n {vdd})
vdrv vdd_drv 0 pwl(0 0 100n {vdd})
vrefh_src vrefh_s 0 {vrefh}
rrefh vrefh_s vrefh 200
vrefl_src vrefl_s 0 {vrefl}
rrefl vrefl_s vrefl 200
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 200

* CLOCK, RESET AND LOADS THROUGH KIT DRIVERS
* rst_n is released a quarter cycle after edge 1, and the synchroniser and the wake count hold the
* sequencer until edge wake+3, when the first conversion starts. load rises before edge 5, inside the
* wake count, which latches 0xFF, and stays high across the edge wake+12 that ends its cycle 8, so
* the conversion of 0x01 follows back to back. code changes half a cycle before that edge.
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
xclk_drv clk clk_s vdd_drv 0 sg13g2_buf_4
vrst rst_s 0 pwl(0 0 {1.25*period} 0 {1.25*period+0.2n} {vdd})
xrst_drv rst_n rst_s vdd_drv 0 sg13g2_buf_1
vload load_s 0 pwl(0 0 {4.5*period+skew} 0 {4.5*period+skew+0.2n} {vdd} {(wake+12.5)*period+skew} {vdd}
+ {(wake+12.5)*period+skew+0.2n} 0)
xload_drv load load_s vdd_drv 0 sg13g2_buf_1
* codes per load: 0xFF, 0x01
vcode0 c0_s 0 {vdd}
vcode_hi chi_s 0 pwl(0 {vdd} {(wake+11.5)*period} {vdd} {(wake+11.5)*period+0.2n} 0)
xcode0_drv code0 c0_s vdd_drv 0 sg13g2_buf_1
xcode1_drv code1 chi_s vdd_drv 0 sg13g2_buf_1
xcode2_drv code2 chi_s vdd_drv 0 sg13g2_buf_1
xcode3_drv code3 chi_s vdd_drv 0 sg13g2_buf_1
xcode4_drv code4 chi_s vdd_drv 0 sg13g2_buf_1
xcode5_drv code5 chi_s vdd_drv 0 sg13g2_buf_1
xcode6_drv code6 chi_s vdd_drv 0 sg13g2_buf_1
xcode7_drv code7 chi_s vdd_drv 0 sg13g2_buf_1
* default trim, code 8
vlow low_s 0 0
vhigh high_s 0 {vdd}
xtrim0_drv trim0 low_s vdd_drv 0 sg13g2_buf_1
xtrim1_drv trim1 low_s vdd_drv 0 sg13g2_buf_1
xtrim2_drv trim2 low_s vdd_drv 0 sg13g2_buf_1
xtrim3_drv trim3 high_s vdd_drv 0 sg13g2_buf_1

* TOLERANCE
* reltol=1e-3 halves the CPU time of this bench. Against 1e-4 it moved every figure by 0.011 LSB or
* less at tt (doc/notes/time_step.md).
.options reltol=1e-3

* MACRO AND OUTPUT LOAD
vpd_src pd_s 0 0
xpd_drv pd pd_s vdd_drv 0 sg13g2_buf_1
xdut clk rst_n pd load code0 code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3
+ vrefh vrefl vcm out busy vdd 0 gcdac_top
cload out 0 2p
vmid mid 0 0.6
rload out mid 100k

.control
save v(out) v(busy) v(xdut.xchannel.xanalog.dac_out) v(xdut.xchannel.xanalog.xhold.hsum) i(vdd)
let period = period_cs
let lsb = (vrefh_cs - vrefl_cs)/256
let tstop = (wake_cs + 24)*period
tran 1n $&tstop 0 1n uic
wrdata macro_wave.txt v(xdut.xchannel.xanalog.dac_out) v(out) v(busy)

* HANDSHAKE
* busy rises as the reset synchroniser releases at edge 3 and stays high through the wake count and
* the back-to-back conversions until the edge that ends cycle 8 of 0x01, so it spans wake + 18
* cycles. Every read time below counts from the edge where busy falls, and a busy of any other length
* or place fails every figure.
meas tran rise1 when v(busy)=$&vdd_cs/2 rise=1
meas tran fall1 when v(busy)=$&vdd_cs/2 fall=1
let fall2 = (wake_cs + 21)*period
let start2 = fall2 - 9*period
let start1 = start2 - 9*period
let busy_cycles = (fall1 - rise1)/period
echo "busy_cycles = $&busy_cycles"
let handshake_ok = (abs(fall1 - fall2) lt 2n) and (abs(busy_cycles - wake_cs - 18) lt 0.1)

* TECHNIQUE CHECKS ON DAC_OUT
* dac_out 3.5 ns before the edge that ends the phase 2 named, less its ideal value, in LSB.
let t_ff = start2 - 3.5n
meas tran dac_ff find v(xdut.xchannel.xanalog.dac_out) at=$&t_ff
let ff_final = (dac_ff - vrefl_cs - 255*lsb)/lsb
let t_first = start2 + 2*period - 3.5n
meas tran dac_first find v(xdut.xchannel.xanalog.dac_out) at=$&t_first
let x01_first = (dac_first - vrefl_cs - 128*lsb)/lsb
let t_01 = fall2 - 3.5n
meas tran dac_01 find v(xdut.xchannel.xanalog.dac_out) at=$&t_01
let x01_final = (dac_01 - vrefl_cs - lsb)/lsb

* HELD OUTPUT
* out two cycles after each conversion ends, less its ideal value, in LSB.
let t1 = start2 + 2*period - 5n
let t2 = fall2 + 2*period - 5n
meas tran out1 find v(out) at=$&t1
meas tran out2 find v(out) at=$&t2
let e1 = (out1 - vrefl_cs - 255*lsb)/lsb
let e2 = (out2 - vrefl_cs - lsb)/lsb

if handshake_ok = 0
  let ff_final = 99
  let x01_first = 99
  let x01_final = 99
  let e1 = 99
  let e2 = 99
end
echo "ff_final_lsb = $&ff_final"
echo "x01_first_lsb = $&x01_first"
echo "x01_final_lsb = $&x01_final"
echo "out_error_lsb = $&e1"
echo "out_error_lsb = $&e2"

* HOLD SUMMING NODE THROUGH THE SWAPS
* Largest distance of hsum from vcm, above and below, in mV, through both swaps. The first swap
* takes out from the receiver's level (0.6 V), where the released output sat, to 0xFF,
* and the second from 0xFF to 0x01.
let from = start2 - 1n
meas tran hsum_max max v(xdut.xchannel.xanalog.xhold.hsum) from=$&from to=$&tstop
meas tran hsum_min min v(xdut.xchannel.xanalog.xhold.hsum) from=$&from to=$&tstop
let excursion_up = (hsum_max - vcm_cs)*1000
let excursion_down = (vcm_cs - hsum_min)*1000
echo "hold_excursion_mv = $&excursion_up"
echo "hold_excursion_mv = $&excursion_down"

* OVERSHOOT OF OUT
* How far out passes its settled value after each swap, in LSB: above 0xFF after the rising swap
* and below 0x01 after the falling one, up to the read point. Printed for the datasheet, no row.
meas tran out_peak max v(out) from=$&start2 to=$&t1
meas tran out_dip min v(out) from=$&fall2 to=$&t2
let overshoot_rise = (out_peak - out1)/lsb
let overshoot_fall = (out2 - out_dip)/lsb
echo "swap_overshoot_lsb = $&overshoot_rise"
echo "swap_overshoot_lsb = $&overshoot_fall"

* SUPPLY CURRENT OVER WHOLE CONVERSIONS
* Average of i(vdd) over both conversions, in uA.
meas tran iavg avg i(vdd) from=$&start1 to=$&fall2
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc
.end

macro bench: gcdac_top with its sequencer, 0xFF, 0x01, then 0x00, 0xFF, 0x00 through the hold swap
.include cells/gcdac_core.spice
.include cells/gcdac_trackhold.spice
.include cells/gcdac_analog.spice
.include cells/gcdac_top.spice

.param period={1/fclk}
.param skew=0.3n
.csparam period_cs={1/fclk}
.csparam vdd_cs={vdd}
.csparam vrefh_cs={vrefh}
.csparam vrefl_cs={vrefl}
.csparam vcm_cs={vcm}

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

* CLOCK, RESET AND LOADS THROUGH KIT DRIVERS
* rst_n is released a quarter cycle after edge 4. Each load pulse spans one rising edge
* (edges 8, 18, 28, 38 and 48), and code changes half a cycle before it. Each load comes one
* cycle after busy falls, so a refresh starts and is aborted between conversions.
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
xclk_drv clk clk_s vdd 0 sg13g2_buf_4
vrst rst_s 0 pwl(0 0 {4.25*period} 0 {4.25*period+0.2n} {vdd})
xrst_drv rst_n rst_s vdd 0 sg13g2_buf_1
vload load_s 0 pulse(0 {vdd} {7.5*period+skew} 0.2n 0.2n {period-0.2n} {10*period} 5)
xload_drv load load_s vdd 0 sg13g2_buf_1
* codes per load: 0xFF, 0x01, 0x00, 0xFF, 0x00
vcode0 c0_s 0 pwl(0 0 {7.5*period} 0 {7.5*period+0.2n} {vdd} {27.5*period} {vdd} {27.5*period+0.2n} 0 {37.5*period} 0 {37.5*period+0.2n} {vdd} {47.5*period} {vdd} {47.5*period+0.2n} 0)
vcode_hi chi_s 0 pwl(0 0 {7.5*period} 0 {7.5*period+0.2n} {vdd} {17.5*period} {vdd} {17.5*period+0.2n} 0 {37.5*period} 0 {37.5*period+0.2n} {vdd} {47.5*period} {vdd} {47.5*period+0.2n} 0)
xcode0_drv code0 c0_s vdd 0 sg13g2_buf_1
xcode1_drv code1 chi_s vdd 0 sg13g2_buf_1
xcode2_drv code2 chi_s vdd 0 sg13g2_buf_1
xcode3_drv code3 chi_s vdd 0 sg13g2_buf_1
xcode4_drv code4 chi_s vdd 0 sg13g2_buf_1
xcode5_drv code5 chi_s vdd 0 sg13g2_buf_1
xcode6_drv code6 chi_s vdd 0 sg13g2_buf_1
xcode7_drv code7 chi_s vdd 0 sg13g2_buf_1
* default trim, code 8
vlow low_s 0 0
vhigh high_s 0 {vdd}
xtrim0_drv trim0 low_s vdd 0 sg13g2_buf_1
xtrim1_drv trim1 low_s vdd 0 sg13g2_buf_1
xtrim2_drv trim2 low_s vdd 0 sg13g2_buf_1
xtrim3_drv trim3 high_s vdd 0 sg13g2_buf_1

* MACRO AND OUTPUT LOAD
xdut clk rst_n load code0 code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3
+ vrefh vrefl vcm out busy vdd 0 gcdac_top
cload out 0 2p
vmid mid 0 0.6
rload out mid 100k

.control
save v(out) v(busy) v(xdut.xanalog.dac_out) v(xdut.xanalog.xhold.hsum) i(vdd)
let period = period_cs
let lsb = (vrefh_cs - vrefl_cs)/256
let tstop = 59*period
tran 1n $&tstop 0 1n uic
wrdata macro_wave.txt v(xdut.xanalog.dac_out) v(out) v(busy)

* HANDSHAKE
meas tran rise1 when v(busy)=$&vdd_cs/2 rise=1
meas tran rise2 when v(busy)=$&vdd_cs/2 rise=2
meas tran fall1 when v(busy)=$&vdd_cs/2 fall=1
meas tran fall2 when v(busy)=$&vdd_cs/2 fall=2
meas tran fall3 when v(busy)=$&vdd_cs/2 fall=3
meas tran fall4 when v(busy)=$&vdd_cs/2 fall=4
meas tran fall5 when v(busy)=$&vdd_cs/2 fall=5
let busy_cycles = (fall1 - rise1)/period
echo "busy_cycles = $&busy_cycles"

* TECHNIQUE CHECKS ON DAC_OUT
let t_ff = fall1 - 3.5n
meas tran dac_ff find v(xdut.xanalog.dac_out) at=$&t_ff
let ff_final = (dac_ff - vrefl_cs - 255*lsb)/lsb
echo "ff_final_lsb = $&ff_final"
let t_first = rise2 + 2*period - 3.5n
meas tran dac_first find v(xdut.xanalog.dac_out) at=$&t_first
let x01_first = (dac_first - vrefl_cs - 128*lsb)/lsb
echo "x01_first_lsb = $&x01_first"
let t_01 = fall2 - 3.5n
meas tran dac_01 find v(xdut.xanalog.dac_out) at=$&t_01
let x01_final = (dac_01 - vrefl_cs - lsb)/lsb
echo "x01_final_lsb = $&x01_final"

* HELD OUTPUT
let t1 = fall1 + 2*period - 5n
let t2 = fall2 + 2*period - 5n
let t3 = fall3 + 2*period - 5n
let t4 = fall4 + 2*period - 5n
let t5 = fall5 + 2*period - 5n
meas tran out1 find v(out) at=$&t1
meas tran out2 find v(out) at=$&t2
meas tran out3 find v(out) at=$&t3
meas tran out4 find v(out) at=$&t4
meas tran out5 find v(out) at=$&t5
let e1 = (out1 - vrefl_cs - 255*lsb)/lsb
let e2 = (out2 - vrefl_cs - lsb)/lsb
let e3 = (out3 - vrefl_cs)/lsb
let e4 = (out4 - vrefl_cs - 255*lsb)/lsb
let e5 = (out5 - vrefl_cs)/lsb
echo "out_error_lsb = $&e1"
echo "out_error_lsb = $&e2"
echo "swap_error_lsb = $&e3"
echo "swap_error_lsb = $&e4"
echo "swap_error_lsb = $&e5"

* HOLD SUMMING NODE THROUGH THE SWAPS
let from = rise1
meas tran hsum_max max v(xdut.xanalog.xhold.hsum) from=$&from to=$&tstop
meas tran hsum_min min v(xdut.xanalog.xhold.hsum) from=$&from to=$&tstop
let excursion_up = (hsum_max - vcm_cs)*1000
let excursion_down = (vcm_cs - hsum_min)*1000
echo "hold_excursion_mv = $&excursion_up"
echo "hold_excursion_mv = $&excursion_down"

* SUPPLY CURRENT OVER WHOLE CONVERSIONS
let i_from = 8*period
let i_to = 58*period
meas tran iavg avg i(vdd) from=$&i_from to=$&i_to
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc
.end

Offset attenuation of the macro at code 0x00, vcm at 0.3 V and then 10 mV higher with vrefl fixed
.include cells/gcdac_core.spice
.include cells/gcdac_trackhold.spice
.include cells/gcdac_analog.spice
.include cells/gcdac_top.spice

.param period={1/fclk}
.param skew=0.3n
.param step=10m
.csparam period_cs={1/fclk}
.csparam vdd_cs={vdd}
.csparam step_cs={step}

* SUPPLY AND REFERENCES
* vcm moves by step at edge 16, just after the first held output is read, and vrefl stays put.
* The supply ramps from 0 V, because the latches and the hold interlock have no unique operating point.
* The transient starts with every node at 0 V (uic), as the unpowered macro does, and solves none.
vdd vdd 0 pwl(0 0 100n {vdd})
vdrv vdd_drv 0 pwl(0 0 100n {vdd})
vrefh_src vrefh_s 0 {vrefh}
rrefh vrefh_s vrefh 200
vrefl_src vrefl_s 0 {vrefl}
rrefl vrefl_s vrefl 200
vcm_src vcm_s 0 pwl(0 {vcm} {16*period} {vcm} {16*period+10n} {vcm+step})
rcm vcm_s vcm 200

* CLOCK, RESET AND LOADS THROUGH KIT DRIVERS
* Loads of 0x00 at edges 5 and 17. The second one aborts the refresh that started when the first
* conversion ended, so the second conversion runs wholly at the new vcm.
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
xclk_drv clk clk_s vdd_drv 0 sg13g2_buf_4
vrst rst_s 0 pwl(0 0 {1.25*period} 0 {1.25*period+0.2n} {vdd})
xrst_drv rst_n rst_s vdd_drv 0 sg13g2_buf_1
vload load_s 0 pulse(0 {vdd} {4.5*period+skew} 0.2n 0.2n {period-0.2n} {12*period} 2)
xload_drv load load_s vdd_drv 0 sg13g2_buf_1
vlow low_s 0 0
vhigh high_s 0 {vdd}
xcode0_drv code0 low_s vdd_drv 0 sg13g2_buf_1
xcode1_drv code1 low_s vdd_drv 0 sg13g2_buf_1
xcode2_drv code2 low_s vdd_drv 0 sg13g2_buf_1
xcode3_drv code3 low_s vdd_drv 0 sg13g2_buf_1
xcode4_drv code4 low_s vdd_drv 0 sg13g2_buf_1
xcode5_drv code5 low_s vdd_drv 0 sg13g2_buf_1
xcode6_drv code6 low_s vdd_drv 0 sg13g2_buf_1
xcode7_drv code7 low_s vdd_drv 0 sg13g2_buf_1
xtrim0_drv trim0 low_s vdd_drv 0 sg13g2_buf_1
xtrim1_drv trim1 low_s vdd_drv 0 sg13g2_buf_1
xtrim2_drv trim2 low_s vdd_drv 0 sg13g2_buf_1
xtrim3_drv trim3 high_s vdd_drv 0 sg13g2_buf_1

* TOLERANCE
* ratio resolves 10 uV of out. At reltol=1e-3 it read about 0.003 high and spread over 0.013 with
* the tracking PMOS width, in no order, and at 5e-4 it read 1.010. 3e-4 with a 2 ns step stays
* within 0.0013 of 1e-4 and 3e-5 (doc/notes/time_step.md).
.options reltol=3e-4

* MACRO AND OUTPUT LOAD
xdut clk rst_n load code0 code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3
+ vrefh vrefl vcm out busy vdd 0 gcdac_top
cload out 0 2p
vmid mid 0 0.6
rload out mid 100k

.control
save v(out) v(busy)
let period = period_cs
let tstop = 28*period
tran 2n $&tstop 0 2n uic

* HELD OUTPUTS
* out two cycles after each busy fall. busy falls at edge 14 and, after the second load, at edge 26.
* ratio is the shift of out over the shift of vcm.
meas tran fall1 when v(busy)=$&vdd_cs/2 fall=1
meas tran fall2 when v(busy)=$&vdd_cs/2 fall=2
let t1 = fall1 + 2*period - 5n
let t2 = fall2 + 2*period - 5n
meas tran out_low find v(out) at=$&t1
meas tran out_high find v(out) at=$&t2
let ratio = (out_high - out_low)/step_cs
let gap = (fall2 - fall1)/period
if abs(gap - 12) gt 0.5
  let ratio = 99
end
echo "ratio = $&ratio"
.endc
.end

Offset attenuation of the macro at code 0x00, two copies with vcm at 0.3 V and 10 mV higher and vrefl fixed
.include cells/gcdac_core.spice
.include cells/gcdac_trackhold.spice
.include cells/gcdac_analog.spice
.include cells/gcdac_channel.spice
.include cells/gcdac_top.spice

.param period={1/fclk}
.param skew=0.3n
.param step=10m
* the sequencer's wake count, cycles
.param wake=8
.csparam wake_cs={wake}
.csparam period_cs={1/fclk}
.csparam vdd_cs={vdd}
.csparam step_cs={step}

* SUPPLY AND REFERENCES
* Each copy has its own reference and vcm resistors, so neither loads the other. Copy low sits at vcm
* and copy high at vcm+step, while vrefl stays put for both.
* The supply ramps from 0 V, because the latches and the hold interlock have no unique operating point.
* The transient starts with every node at 0 V (uic), as the unpowered macro does, and solves none.
vdd vdd 0 pwl(0 0 100n {vdd})
vdrv vdd_drv 0 pwl(0 0 100n {vdd})
vrefh_src vrefh_s 0 {vrefh}
vrefl_src vrefl_s 0 {vrefl}
vcm_low_src vcm_low_s 0 {vcm}
vcm_high_src vcm_high_s 0 {vcm+step}
rrefh_low vrefh_s vrefh_low 200
rrefl_low vrefl_s vrefl_low 200
rcm_low vcm_low_s vcm_low 200
rrefh_high vrefh_s vrefh_high 200
rrefl_high vrefl_s vrefl_high 200
rcm_high vcm_high_s vcm_high 200

* CLOCK, RESET AND LOAD THROUGH KIT DRIVERS
* One load of 0x00 at edge 5, inside the wake count that follows reset, drives both copies. Their
* first conversion starts at edge wake+3 and swaps at edge wake+12.
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
xclk_drv clk clk_s vdd_drv 0 sg13g2_buf_4
vrst rst_s 0 pwl(0 0 {1.25*period} 0 {1.25*period+0.2n} {vdd})
xrst_drv rst_n rst_s vdd_drv 0 sg13g2_buf_1
vload load_s 0 pulse(0 {vdd} {4.5*period+skew} 0.2n 0.2n {period-0.2n} {12*period} 1)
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
* Both copies share every time point and Newton step, so the solver error of each conversion largely
* drops out of ratio. From reltol=3e-4 and a 2 ns step, 1e-4, 3e-5 and a 0.67 ns step move ratio by
* 0.0002 or less, while the output of one copy alone moves by 27 uV, worth 0.0027
* (doc/notes/time_step.md).
.options reltol=3e-4

* MACROS AND OUTPUT LOADS
vpd_src pd_s 0 0
xpd_drv pd pd_s vdd_drv 0 sg13g2_buf_1
xlow clk rst_n pd load code0 code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3
+ vrefh_low vrefl_low vcm_low out_low busy_low vdd 0 gcdac_top
xhigh clk rst_n pd load code0 code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3
+ vrefh_high vrefl_high vcm_high out_high busy_high vdd 0 gcdac_top
vmid mid 0 0.6
cload_low out_low 0 2p
rload_low out_low mid 100k
cload_high out_high 0 2p
rload_high out_high mid 100k

.control
save v(out_low) v(out_high) v(busy_low) v(busy_high)
let period = period_cs
let tstop = (wake_cs + 14.5)*period
tran 2n $&tstop 0 2n uic

* HELD OUTPUTS
* Both outputs are read at one time point, two cycles after busy of copy low falls at edge wake+12.
* ratio is the difference of the outputs over the difference of the vcm pins.
let fall_low = 0
let fall_high = 0
let out_vcm = 0
let out_shifted = 1
meas tran fall_low when v(busy_low)=$&vdd_cs/2 fall=1
meas tran fall_high when v(busy_high)=$&vdd_cs/2 fall=1
let t_read = fall_low + 2*period - 5n
meas tran out_vcm find v(out_low) at=$&t_read
meas tran out_shifted find v(out_high) at=$&t_read
let ratio = (out_shifted - out_vcm)/step_cs
if abs(fall_low/period - wake_cs - 12) gt 0.5
  let ratio = 99
end
if abs(fall_high - fall_low) gt 1n
  let ratio = 99
end
echo "ratio = $&ratio"
.endc
.end

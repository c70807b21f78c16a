Out released after pd rises, from a held 0xFF
.include cells/gcdac_core.spice
.include cells/gcdac_trackhold.spice
.include cells/gcdac_analog.spice

.param period={1/fclk}
.param half={period/2}
.param skew=0.3n
.param edge=0.2n
.param tpd={15.3*period}
.csparam period_cs={1/fclk}
.csparam lsb_cs={(vrefh-vrefl)/256}
.csparam tpd_cs={15.3*period}

* SUPPLY AND REFERENCES
* The supply ramps from 0 V and the transient starts with every node at 0 V (uic), as in the refresh
* bench. The drivers have a supply of their own.
vdd vdd 0 pwl(0 0 100n {vdd})
vdrv vdd_drv 0 pwl(0 0 100n {vdd})
vrefh_src vrefh_s 0 {vrefh}
rrefh vrefh_s vrefh 200
vrefl_src vrefl_s 0 {vrefl}
rrefl vrefl_s vrefl 200
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 200

* CLOCK AND CONTROLS THROUGH KIT DRIVERS
* Cycles 0 to 3 settle in reset with out released. 0xFF converts in cycles 4 to 12 and swaps at the
* edge that starts cycle 13, where drive rises as the sequencer raises it at a first swap. A refresh
* starts in cycle 13. pd rises inside cycle 15, drive and every control fall a skew later, as the
* sequencer's asynchronous set gives them, and clk stops with pd.
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period} 15)
xclk_drv clk clk_s vdd_drv 0 sg13g2_buf_4
vbit bit_s 0 pwl(0 0 {5*period-half+skew} 0 {5*period-half+skew+edge} {vdd}
+ {13*period-half+skew} {vdd} {13*period-half+skew+edge} 0
+ {14*period-half+skew} 0 {14*period-half+skew+edge} {vdd}
+ {tpd+skew} {vdd} {tpd+skew+edge} 0)
xbit_drv dbit bit_s vdd_drv 0 sg13g2_buf_1
vrst rst_s 0 pwl(0 {vdd} {5*period+skew} {vdd} {5*period+skew+edge} 0
+ {13*period+skew} 0 {13*period+skew+edge} {vdd} {14*period+skew} {vdd} {14*period+skew+edge} 0)
xrst_drv rst_cyc rst_s vdd_drv 0 sg13g2_buf_1
vtrack track_s 0 pwl(0 0 {12*period+skew} 0 {12*period+skew+edge} {vdd} {13*period+skew} {vdd} {13*period+skew+edge} 0)
xtrack_drv track track_s vdd_drv 0 sg13g2_buf_1
vsel sel_s 0 pwl(0 0 {13*period+skew} 0 {13*period+skew+edge} {vdd})
xsel_drv sel sel_s vdd_drv 0 sg13g2_buf_1
vsoft soft_s 0 pwl(0 0 {13*period+skew} 0 {13*period+skew+edge} {vdd} {14*period+skew} {vdd} {14*period+skew+edge} 0)
xsoft_drv soft soft_s vdd_drv 0 sg13g2_buf_1
vdrive drive_s 0 pwl(0 0 {13*period+skew} 0 {13*period+skew+edge} {vdd} {tpd+skew} {vdd} {tpd+skew+edge} 0)
xdrive_drv drive drive_s vdd_drv 0 sg13g2_buf_1
vpd pd_s 0 pwl(0 0 {tpd} 0 {tpd+edge} {vdd})
xpd_drv pd pd_s vdd_drv 0 sg13g2_buf_1
vlow low_s 0 0
vhigh high_s 0 {vdd}
xtrim0_drv trim0 low_s vdd_drv 0 sg13g2_buf_1
xtrim1_drv trim1 low_s vdd_drv 0 sg13g2_buf_1
xtrim2_drv trim2 low_s vdd_drv 0 sg13g2_buf_1
xtrim3_drv trim3 high_s vdd_drv 0 sg13g2_buf_1

* CHANNEL WITH ITS BIAS AND THE RECEIVER'S LOAD
xdut clk dbit rst_cyc track sel soft drive pd trim0 trim1 trim2 trim3 vrefh vrefl vcm ib_dac ib_hold out vdd 0
+ gcdac_analog
xbias ib_dac ib_hold pd vdd 0 gcdac_bias
cload out 0 2p
vmid mid 0 0.6
rload out mid 100k

.control
* release_lsb is out less the load's level (0.6 V) in LSB, the sign of the largest departure kept,
* from 2 us after pd rises to 2.4 us after. held_lsb is out against 0xFF's ideal level just before pd
* rises, which shows the hold drove out before it was released. Each read starts far out of range.
save v(out) v(xdut.xhold.hsum)
let lsb = lsb_cs
let from = tpd_cs + 2e-6
let tend = tpd_cs + 2.4e-6
let tread = tpd_cs - 5n
tran 1n $&tend 0 1n uic
let out_top = 1e3
let out_bottom = -1e3
let out_held = -1e3
meas tran out_top max v(out) from=$&from to=$&tend
meas tran out_bottom min v(out) from=$&from to=$&tend
meas tran out_held find v(out) at=$&tread
let above = (out_top - 0.6)/lsb
let below = (out_bottom - 0.6)/lsb
let release = above
if abs(below) > abs(above)
  let release = below
end
let held = (out_held - 0.3 - 255*lsb)/lsb
echo "held_lsb = $&held"
echo "release_lsb = $&release"
wrdata pdrise_wave.txt v(out)
.endc
.end

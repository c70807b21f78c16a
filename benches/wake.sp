Power-up in Off, a load in Off, wake-up and the first swap, macro with its sequencer
.include cells/gcdac_core.spice
.include cells/gcdac_trackhold.spice
.include cells/gcdac_analog.spice
.include cells/gcdac_channel.spice
.include cells/gcdac_top.spice

.param period={1/fclk}
.param skew=0.3n
.param tpd_fall=2.4u
.csparam period_cs={1/fclk}
.csparam vdd_cs={vdd}
.csparam tpd_cs={tpd_fall}
.csparam vrefh_cs={vrefh}
.csparam vrefl_cs={vrefl}
.csparam vcm_cs={vcm}

* SUPPLY AND REFERENCES
* The supply ramps from 0 V with pd already high, and the transient starts with every node at 0 V
* (uic), as the unpowered macro does. The drivers have a supply of their own, so i(vdd) is the
* macro's current alone.
vdd vdd 0 pwl(0 0 100n {vdd})
vdrv vdd_drv 0 pwl(0 0 100n {vdd})
vrefh_src vrefh_s 0 {vrefh}
rrefh vrefh_s vrefh 200
vrefl_src vrefl_s 0 {vrefl}
rrefl vrefl_s vrefl 200
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 200

* CLOCK, RESET, POWER-DOWN AND LOAD THROUGH KIT DRIVERS
* rst_n rises at 0.5 us with pd still high, so the macro stays Off. A load of 0x00 at edge 8 sets the
* code that the wake-up converts. clk runs for 12 cycles, stops from 1.5 us to edge 19 (2.375 us), as
* a receiver may stop it in Off, and pd falls at 2.4 us, between two edges. The two clock sources in
* series never pulse at once.
vclk_on clk_s clk_late pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period} 12)
vclk_wake clk_late 0 pulse(0 {vdd} {19*period} 0.2n 0.2n {period/2-0.2n} {period})
xclk_drv clk clk_s vdd_drv 0 sg13g2_buf_4
vrst rst_s 0 pwl(0 0 0.5u 0 {0.5u+0.2n} {vdd})
xrst_drv rst_n rst_s vdd_drv 0 sg13g2_buf_1
vpd pd_s 0 pwl(0 {vdd} {tpd_fall} {vdd} {tpd_fall+0.2n} 0)
xpd_drv pd pd_s vdd_drv 0 sg13g2_buf_1
vload load_s 0 pwl(0 0 {7.5*period+skew} 0 {7.5*period+skew+0.2n} {vdd} {8.5*period+skew} {vdd}
+ {8.5*period+skew+0.2n} 0)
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

* MACRO AND THE RECEIVER'S LOAD
xdut clk rst_n pd load code0 code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3
+ vrefh vrefl vcm out busy vdd 0 gcdac_top
cload out 0 2p
vmid mid 0 0.6
rload out mid 100k

* HOLD ISLAND
* hsum starts 0.3 V above vcm, as a long Off could leave it without the clamp. The clamp holds it on
* the hold's reference from the moment the supply allows until the first swap.
.ic v(xdut.xchannel.xanalog.xhold.hsum)={vcm+0.3}

.control
save v(vdd) v(out) v(busy) v(pd) v(xdut.xchannel.xanalog.xhold.hsum) v(xdut.xchannel.xanalog.dac_out) i(vdd)
let period = period_cs
let lsb = (vrefh_cs - vrefl_cs)/256
let tstop = tpd_cs + 2.95u
tran 2n $&tstop 0 2n uic
wrdata wake_wave.txt v(pd) v(busy) v(out) v(xdut.xchannel.xanalog.xhold.hsum)

* SUPPLY IN OFF
* pd_supply_ua is the average of i(vdd) over 0.25 us from 2 us after the supply reaches its final
* value, with clk stopped, in uA. pd_supply_clk_ua is the same over two clk periods from 1.2 us, with
* clk running as it must for a load in Off, and holds the sequencer's clock pins (no row).
let off_from = 2.1e-6
let off_to = off_from + 2*period
let ioff = 1
meas tran ioff avg i(vdd) from=$&off_from to=$&off_to
let pd_supply = -ioff*1e6
let clk_from = 1.2e-6
let clk_to = clk_from + 2*period
let iclk = 1
meas tran iclk avg i(vdd) from=$&clk_from to=$&clk_to
let pd_supply_clk = -iclk*1e6
echo "pd_supply_clk_ua = $&pd_supply_clk"

* FIRST SWAP
* busy falls at the first swap after wake-up. It must have stayed high since pd fell.
let t_swap = -1
let low_before = 0
meas tran t_swap when v(busy)=$&vdd_cs/2 fall=1 td=$&tpd_cs
meas tran low_before min v(busy) from=$&tpd_cs to=$&t_swap
let swap_ok = (t_swap gt tpd_cs) and (low_before gt 0.5*vdd_cs)
let swap_after_us = (t_swap - tpd_cs)*1e6
echo "swap_after_us = $&swap_after_us"

* RELEASED OUT AFTER THE RAMP
* release_lsb is out less the load's level (0.6 V) in LSB, sign of the larger departure kept, from
* 2 us after vdd reaches 1.08 V until the first swap.
let t_108 = 0
meas tran t_108 when v(vdd)=1.08 rise=1
let rel_from = t_108 + 2e-6
let rel_to = t_swap - 1e-9
let top = 1e3
let bottom = -1e3
meas tran top max v(out) from=$&rel_from to=$&rel_to
meas tran bottom min v(out) from=$&rel_from to=$&rel_to
let release = (top - 0.6)/lsb
if abs(bottom - 0.6) > abs(top - 0.6)
  let release = (bottom - 0.6)/lsb
end

* WAKE TIME
* The level read against is out at the end of the run, 0.6 us after the first swap. out is still
* falling there, because the first value held after a release falls through its hold period, and
* only the first refresh, 3.475 us after pd falls, brings it within 0.5 LSB of the level it then
* keeps. wake_us runs from pd falling to the last time out stands more than 0.5 LSB from the level
* read. wake_level_lsb is that read level against 0x00's ideal level, not the level out keeps. A
* read level more than 1 LSB from ideal (the code_error limit) is no wake-up, because charge left on
* the hold island would stay there for good, so it gives 99, as does a run whose first swap did not
* come or whose out never came within the band after it.
let last_out = 1
meas tran last_out find v(out) at=$&tstop
let band = abs(v(out) - last_out)/lsb
let wake_level = (last_out - vrefl_cs)/lsb
echo "wake_level_lsb = $&wake_level"
let wake = 99
if swap_ok and abs(wake_level) lt 1
  let t_in = -1
  meas tran t_in when band=0.5 cross=last
  if t_in gt t_swap
    let wake = (t_in - tpd_cs)*1e6
  end
end

* AROUND THE FIRST SWAP
* For the datasheet: hsum's largest distance from vcm in mV and out's lowest and highest level from
* the swap on, no row.
let hsum_top = 1e3
let hsum_bottom = -1e3
let out_low = -1e3
let out_high = 1e3
meas tran hsum_top max v(xdut.xchannel.xanalog.xhold.hsum) from=$&t_swap to=$&tstop
meas tran hsum_bottom min v(xdut.xchannel.xanalog.xhold.hsum) from=$&t_swap to=$&tstop
meas tran out_low min v(out) from=$&t_swap to=$&tstop
meas tran out_high max v(out) from=$&t_swap to=$&tstop
let hsum_away = 1e3*(hsum_top - vcm_cs)
if vcm_cs - hsum_bottom > hsum_top - vcm_cs
  let hsum_away = 1e3*(hsum_bottom - vcm_cs)
end
echo "first_swap_hsum_mv = $&hsum_away"
echo "first_swap_out_low_v = $&out_low"
echo "first_swap_out_high_v = $&out_high"

if swap_ok = 0
  let release = 99
  let pd_supply = 99
end
echo "pd_supply_ua = $&pd_supply"
echo "release_lsb = $&release"
echo "wake_us = $&wake"
.endc
.end

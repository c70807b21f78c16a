Bias start-up from the zero-current state after a supply ramp

* SUPPLY RAMP
* The bias starts in its zero-current state (pgate and degen at vdd, ngate at 0). The operating point
* at t = 0 holds those three nets there (.ic) and solves the rest of the circuit around them. A
* supply of 0 V would leave that state equal to every node at 0 V, which leaves pgate at 0 V while
* vdd rises and turns the mirror fully on, so the ramp starts at 0.3 V and rises at the slope of a
* ramp from 0 V to vdd in tr.
.param tr=1u vstart=0.3 off=0 tpd=1u
.csparam vsup={vdd}
.csparam vstart_cs={vstart}
.csparam tpd_cs={tpd}
vdd vdd 0 pwl(0 {vstart} {max(tr*(1-vstart/vdd), 1n)} {vdd})
vcm vcm 0 {vcm}

* POWER-DOWN
* For the wake from Off the supply starts at vdd with pd high, and pd falls at tpd through a kit
* driver. The op-amp enables come from kit inverters, as the clock generator makes them, on a supply
* of their own, so i(vdd) is the bias and the two op-amps alone.
vpd pd_s 0 pwl(0 {off*vdd} {tpd} {off*vdd} {tpd+0.2n} 0)
vdrv vdd_drv 0 {vdd}
xpd_drv pd pd_s vdd_drv 0 sg13g2_buf_1
xen_drv en pd vdd_drv 0 sg13g2_inv_1
xen_b_drv en_b en vdd_drv 0 sg13g2_inv_1

* BIAS AND BOTH OP-AMPS AS FOLLOWERS
xbias ib_dac ib_hold pd vdd 0 gcdac_bias
vmd ibd ib_dac 0
vmh ibh ib_hold 0
xdac vcm od od ibd en en_b en dac_stage1 dac_stage1 dac_vbn od od vdd 0 gcdac_opamp
xhold vcm oh oh ibh en en_b en hold_stage1 hold_stage1 hold_vbn oh oh vdd 0 gcdac_opamp

* STEP CONTROL
* Edges every 5 ns after the ramp force fine steps there, while the ramp itself runs on a coarse step.
vstep st 0 pulse(0 1 {tr*(1-vstart/vdd)} 1n 1n 4n 10n)
rstep st 0 1meg

.ic v(xbias.pgate)={vstart} v(xbias.degen)={vstart} v(xbias.ngate)=0

.control
save vmd#branch vmh#branch v(xbias.pgate) v(xbias.degen) v(xbias.ngate) v(vdd) v(od) v(oh) i(vdd)
foreach rise 1e-6 1e-3
  alterparam tr = $rise
  reset
  let ramp_end = $rise*(1-vstart_cs/vsup)
  let tstop = ramp_end + 6e-6
  let tmax = $rise/200
  tran 1n $&tstop 0 $&tmax

  * STARTING STATE
  * pgate and degen below vdd and ngate above 0 in volts at t = 0
  let n0 = 0
  let pgate_below_vdd = v(vdd)[n0] - v(xbias.pgate)[n0]
  let degen_below_vdd = v(vdd)[n0] - v(xbias.degen)[n0]
  let ngate_start = v(xbias.ngate)[n0]
  echo "pgate_below_vdd_start = $&pgate_below_vdd"
  echo "ngate_start = $&ngate_start"

  * SETTLING
  * settle_us is the time from the supply reaching its final value until both op-amp bias currents
  * stay within 1% of their values at the end of the run. It is negative when they settle during the
  * ramp. A reference that did not start, or started to a current outside 5 to 20 uA, fails the row.
  let idf = 0
  let ihf = 0
  let tdl = -1
  let thl = -1
  let t_final = tstop - 1n
  meas tran idf find vmd#branch at=$&t_final
  meas tran ihf find vmh#branch at=$&t_final
  let started = (idf gt 5e-6) and (idf lt 20e-6) and (ihf gt 5e-6) and (ihf lt 20e-6)
  let settle = 99
  if started
    let ed = abs(vmd#branch/idf-1)
    let eh = abs(vmh#branch/ihf-1)
    meas tran tdl when ed=0.01 cross=last
    meas tran thl when eh=0.01 cross=last
    if tdl > 0 and thl > 0
      let tset = tdl
      if thl > tdl
        let tset = thl
      end
      let settle = (tset - ramp_end)*1e6
    end
  end
  let ib_dac_ua = idf*1e6
  let ib_hold_ua = ihf*1e6
  echo "ib_dac_ua = $&ib_dac_ua"
  echo "ib_hold_ua = $&ib_hold_ua"
  echo "settle_us = $&settle"
end

* WAKE FROM OFF
* The supply is up and pd holds the bias and both op-amps off until tpd. off_settle_us counts from pd
* falling until both bias currents stay within 1% of their final values, as settle_us does. The
* current drawn in Off, 0.5 us before pd falls, is printed with it, and off_amp_settle_us is the time
* until both followers stay within 1 mV of their final outputs, which the wake count allows for.
alterparam off = 1
alterparam vstart = $&vsup
reset
let tstop = tpd_cs + 6e-6
tran 1n $&tstop 0 5n
let idf = 0
let ihf = 0
let tdl = -1
let thl = -1
let t_final = tstop - 1n
meas tran idf find vmd#branch at=$&t_final
meas tran ihf find vmh#branch at=$&t_final
let started = (idf gt 5e-6) and (idf lt 20e-6) and (ihf gt 5e-6) and (ihf lt 20e-6)
let off_settle = 99
let amp_settle = 99
if started
  let ed = abs(vmd#branch/idf-1)
  let eh = abs(vmh#branch/ihf-1)
  meas tran tdl when ed=0.01 cross=last
  meas tran thl when eh=0.01 cross=last
  if tdl > tpd_cs and thl > tpd_cs
    let tset = tdl
    if thl > tdl
      let tset = thl
    end
    let off_settle = (tset - tpd_cs)*1e6
  end
  let odf = 0
  let ohf = 0
  meas tran odf find v(od) at=$&t_final
  meas tran ohf find v(oh) at=$&t_final
  let eod = abs(v(od)-odf)
  let eoh = abs(v(oh)-ohf)
  let tod = -1
  let toh = -1
  meas tran tod when eod=1e-3 cross=last
  meas tran toh when eoh=1e-3 cross=last
  if tod > tpd_cs and toh > tpd_cs
    let tamp = tod
    if toh > tod
      let tamp = toh
    end
    let amp_settle = (tamp - tpd_cs)*1e6
  end
end
let t_off = tpd_cs - 0.5e-6
meas tran ioff find i(vdd) at=$&t_off
let off_na = -ioff*1e9
echo "off_supply_na = $&off_na"
echo "off_settle_us = $&off_settle"
echo "off_amp_settle_us = $&amp_settle"
.endc
.end

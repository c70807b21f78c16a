Bias start-up after a supply ramp from zero

* SUPPLY RAMP
* settle_us is the time from the end of the ramp until both op-amp bias currents stay within 1% of their
* final values. The run starts from zero on every node (uic), so only the start-up circuit can start
* the reference.
.param tr=1u
vdd vdd 0 pwl(0 0 {tr} {vdd})
vcm vcm 0 {vcm}

* BIAS AND BOTH OP-AMPS AS FOLLOWERS
xbias ib_dac ib_hold vdd 0 gcdac_bias
vmd ibd ib_dac 0
vmh ibh ib_hold 0
xdac vcm od od ibd vdd 0 gcdac_opamp
xhold vcm oh oh ibh vdd 0 gcdac_opamp

* STEP CONTROL
* Edges every 5 ns after the ramp force fine steps there, while the ramp itself runs on a coarse step.
vstep st 0 pulse(0 1 {tr} 1n 1n 4n 10n)
rstep st 0 1meg

.control
save vmd#branch vmh#branch
foreach t 1e-6 1e-3
  alterparam tr = $t
  reset
  let tstop = $t + 6e-6
  let tmax = $t/200
  tran 1n $&tstop 0 $&tmax uic
  meas tran idf find vmd#branch at=$&tstop
  meas tran ihf find vmh#branch at=$&tstop
  let ed = abs(vmd#branch/idf-1)
  let eh = abs(vmh#branch/ihf-1)
  meas tran tdl when ed=0.01 cross=last
  meas tran thl when eh=0.01 cross=last
  let tset = tdl
  if thl > tdl
    let tset = thl
  end
  let settle = (tset - $t)*1e6
  if settle < 0
    let settle = 0
  end
  echo "settle_us = $&settle"
end
.endc
.end

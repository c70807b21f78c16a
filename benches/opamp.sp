Op-amp gain, bandwidth, offset, current and slew with the bias reference

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vdda vdda 0 {vdd}

* BIAS
* ib_hold has no load here; it is returned to vdd.
xbias ib_dac ib_hold 0 vdd 0 gcdac_bias
vhb ib_hold vdd 0

* OP-AMP IN AN INVERTING STAGE OF GAIN -1
* 1 pF in and 1 pF back, as in phase 2, into the 2.3 pF hold load. The op-amp runs from vdda, so
* i(vdda) is its own current including the 10 uA that its bias sink draws.
xamp vcm inn ox ib_dac vdda 0 vdda stage1 stage1 vbn ox ox vdda 0 gcdac_opamp
vt out ox dc 0 ac 0
it 0 out dc 0 ac 0
xcf inn out cap_cmim w=25.8u l=25.8u
xci inn step cap_cmim w=25.8u l=25.8u
xcl out 0 cap_cmim w=39.1u l=39.1u
vstep step vcm dc 0 pwl(0 0 100n 0 101n {ds} 300n {ds} 301n {-ds} 500n {-ds})

* DC SERVO
* inn only sees capacitors, so this servo (gain 1000, held within 0.5 V of vcm) holds out at {level}. It is filtered to 160 Hz before its
* 100 Mohm feed, so it is gone by the sweep start and does not move within the step test. The nodeset
* below starts the operating point near its answer.
.param level=0.6 ds=0.25
vlev tgt 0 {level}
bsv sraw 0 v=v(vcm)+0.5*tanh(2000*(v(out)-v(tgt)))
rsf sraw sdrv 1meg
csf sdrv vcm 1n
rsv sdrv inn 100meg

.nodeset v(out)={level} v(ox)={level} v(inn)={vcm} v(stage1)={vdd-0.5} v(xamp.mirror)={vdd-0.5}
+ v(xamp.fold_p)=0.25 v(xamp.fold_n)=0.25 v(xamp.tail)={vcm+0.45}

.control
save ox out inn vt#branch vdda#branch
foreach lv 0.3 0.6 0.9
  alterparam level = $lv
  reset
  alter vt acmag=1
  alter it acmag=0
  ac dec 40 10 3g
  set pv = $curplot
  alter vt acmag=0
  alter it acmag=1
  ac dec 40 10 3g
  let t_voltage = -{$pv}.v(ox)/{$pv}.v(out)
  let t_current = vt#branch/(1-vt#branch)
  let loop_gain = (t_voltage*t_current-1)/(t_voltage+t_current+2)
  let tmag = mag(loop_gain)
  let tph = 180*cph(loop_gain)/pi
  let amag = mag({$pv}.v(ox)/(-{$pv}.v(inn)))
  meas ac a0 find amag at=10
  meas ac fu when amag=1 fall=1
  meas ac fc when tmag=1 fall=1
  meas ac phc find tph at=fc
  let gdb = 20*log10(a0)
  let ugb = fu/1e6
  let pm = 180+phc-360*floor((360+phc)/360)
  echo "dc_gain_db = $&gdb"
  echo "ugb_mhz = $&ugb"
  echo "pm_deg = $&pm"
end

* OFFSET AND CURRENT AT MIDSCALE
alterparam level = 0.6
reset
op
let offset = (v(vcm)-v(inn))*1000
let idd = -vdda#branch*1e6
echo "offset_mv = $&offset"
echo "idd_ua = $&idd"

* SLEW
* out steps by -0.25 V at 100 ns and by +0.5 V at 300 ns. Slew is the peak rate of each edge after the
* first 3 ns, where the input edge still feeds through the caps, and the smaller of the two is printed.
tran 0.1n 500n 0 0.2n
let slope = deriv(v(out))/1e6
meas tran srise max slope from=303n to=400n
meas tran sfall min slope from=103n to=200n
let slew = srise
if -sfall < srise
  let slew = -sfall
end
echo "slew_vus = $&slew"
.endc
.end

Hold loop gain of the track-and-hold

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vdac dac_out 0 0.6

* BIAS
* ib_dac has no load here; it is returned to vdd.
xbias ib_dac ib_hold vdd 0 gcdac_bias
vdac_bias ib_dac vdd 0

* TRACK-AND-HOLD, MIRRORED
* This copies cells/gcdac_trackhold.spice device for device, so that the Tian probe can sit between
* the hold op-amp output (ox) and the net out. Cap a holds (top_a, full_a on), everything else is off.
xamp vcm hsum ox ib_hold vdd 0 gcdac_opamp
vt out ox dc 0 ac 0
it 0 out dc 0 ac 0

xcha1 ta ba cap_cmim w=12.855u l=12.855u
xcha2 ta ba cap_cmim w=12.855u l=12.855u
xcha3 ta ba cap_cmim w=12.855u l=12.855u
xcha4 ta ba cap_cmim w=12.855u l=12.855u
xtrke_a ta 0 vcm 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xtop_a ta vdd hsum 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xtrk_a ba dac_out 0 vdd vdd 0 gcdac_tgate wn=6u wp=12u l=0.3u
xfull_a ba out vdd 0 vdd 0 gcdac_tgate wn=6u wp=12u l=0.3u
xsoft_a ba soft_mid_a 0 vdd vdd 0 gcdac_tgate wn=4u wp=8u l=0.3u
xrsoft_a soft_mid_a out 0 rppd w=0.5u l=39.1u

xchb1 tb bb cap_cmim w=12.855u l=12.855u
xchb2 tb bb cap_cmim w=12.855u l=12.855u
xchb3 tb bb cap_cmim w=12.855u l=12.855u
xchb4 tb bb cap_cmim w=12.855u l=12.855u
xtrke_b tb 0 vcm 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xtop_b tb 0 hsum 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xtrk_b bb dac_out 0 vdd vdd 0 gcdac_tgate wn=6u wp=12u l=0.3u
xfull_b bb out 0 vdd vdd 0 gcdac_tgate wn=6u wp=12u l=0.3u
xsoft_b bb soft_mid_b 0 vdd vdd 0 gcdac_tgate wn=4u wp=8u l=0.3u
xrsoft_b soft_mid_b out 0 rppd w=0.5u l=39.1u

xbp_ba ba 0 cparasitic c=11.9f
xbp_bb bb 0 cparasitic c=11.9f
xw_ta ta 0 cparasitic c=0.8f
xw_tb tb 0 cparasitic c=0.8f
xw_ba ba 0 cparasitic c=2f
xw_bb bb 0 cparasitic c=2f
xw_hsum hsum 0 cparasitic c=2f
xw_out out 0 cparasitic c=5f

* Cap b is idle with every switch open. These two bench resistors hold the charge it took when it
* last tracked, so that its plates have a DC level; they do nothing above a few hertz.
rtb tb vcm 1e9
rbb bb dac_out 1e9

* OUTPUT LOAD
chl out hl 2p
rhl out hl 100k
vhl hl 0 0.6

* DC SERVO
* hsum only sees the hold cap and leaking off switches, so this servo holds out at {level}. 1 Gohm
* shunts on every node and the nodeset below let the operating point converge without a transient. It is
* filtered to 160 Hz before its 100 Mohm feed, so it is gone by the sweep start.
.param level=0.6
vlev tgt 0 {level}
esv sraw vcm out tgt 1000
rsf sraw sdrv 1meg
csf sdrv vcm 1n
rsv sdrv hsum 100meg

.options rshunt=1e9
.nodeset v(out)={level} v(ox)={level} v(hsum)={vcm} v(xamp.stage1)={vdd-0.5} v(xamp.mirror)={vdd-0.5} v(xamp.fold_p)=0.25 v(xamp.fold_n)=0.25 v(xamp.tail)={vcm+0.45}

.control
save ox out hsum vt#branch
foreach lv 0.3 0.6 0.9
  alterparam level = $lv
  reset
  op
  * voltage injection, then current injection
  alter vt acmag=1
  alter it acmag=0
  ac dec 40 100k 3g
  set pv = $curplot
  alter vt acmag=0
  alter it acmag=1
  ac dec 40 100k 3g
  * Tv and Ti combine into the loop gain (Tian). ugb is read from the op-amp's own gain with its
  * loads, pm at the loop-gain crossover.
  let tv = -{$pv}.v(ox)/{$pv}.v(out)
  let ti = vt#branch/(1-vt#branch)
  let tl = (tv*ti-1)/(tv+ti+2)
  let tmag = mag(tl)
  let tph = 180*cph(tl)/pi
  let amag = mag({$pv}.v(ox)/(-{$pv}.v(hsum)))
  meas ac fu when amag=1 fall=1
  meas ac fc when tmag=1 fall=1
  meas ac phc find tph at=fc
  let ugb = fu/1e6
  let pm = 180+phc-360*floor((360+phc)/360)
  echo "th_ugb_mhz = $&ugb"
  echo "pm_hold_deg = $&pm"
end
.endc
.end

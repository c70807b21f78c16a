Hold loop gain of the track-and-hold in the hold and the soft state
.include cells/gcdac_trackhold.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vdac dac_out 0 0.6

* BIAS
* ib_dac has no load here, so it is returned to vdd.
xbias ib_dac ib_hold 0 vdd 0 gcdac_bias
vdac_bias ib_dac vdd 0

* HOLD OP-AMP, PROBE AND HOLD ARRAY
* The cells of gcdac_trackhold, with the probe between the op-amp output (ox) and out.
xamp vcm_hold hsum ox ib_hold vdd 0 vdd 0 vdd 0 gcdac_holdamp
vt out ox dc 0 ac 0
it 0 out dc 0 ac 0
xarray hsum dac_out out vcm vcm_hold trke_a trk_a trk_a_b trke_b trk_b trk_b_b top_a top_b
+ soft_a soft_a_b soft_b soft_b_b full_a full_a_b full_b full_b_b 0 vdd 0 gcdac_holdarray

* OUTPUT LOAD
chl out hl 2p
rhl out hl 100k
vhl hl 0 0.6

* SWITCH GATES
* state 1 is the hold (top_a, full_a), state 2 the soft state of the cycle after a swap (top_b, soft_b,
* cap a open). Every other switch is open.
.param state=1
.param sh={state==1 ? 1 : 0} ss={state==2 ? 1 : 0}
vtka trke_a 0 0
vtra trk_a 0 0
vtrab trk_a_b 0 {vdd}
vtkb trke_b 0 0
vtrb trk_b 0 0
vtrbb trk_b_b 0 {vdd}
vtopa top_a 0 {sh*vdd}
vtopb top_b 0 {ss*vdd}
vsfa soft_a 0 0
vsfab soft_a_b 0 {vdd}
vsfb soft_b 0 {ss*vdd}
vsfbb soft_b_b 0 {(1-ss)*vdd}
vfla full_a 0 {sh*vdd}
vflab full_a_b 0 {(1-sh)*vdd}
vflb full_b 0 0
vflbb full_b_b 0 {vdd}

* DC SERVO
* hsum only sees the hold cap and leaking off switches, so this servo holds out at {level}. It is
* filtered to 160 Hz before its 100 Mohm feed, so it is gone by the sweep start. The idle cap floats,
* and the 1 Gohm shunts of the options give its plates a DC level.
.param level=0.6
vlev tgt 0 {level}
esv sraw vcm out tgt 1000
rsf sraw sdrv 1meg
csf sdrv vcm 1n
rsv sdrv hsum 100meg

.options rshunt=1e9
.nodeset v(out)={level} v(ox)={level} v(hsum)={vcm} v(xamp.stage1)={vdd-0.5} v(xamp.xamp.mirror)={vdd-0.5}
+ v(xamp.xamp.fold_p)=0.25 v(xamp.xamp.fold_n)=0.25 v(xamp.xamp.tail)={vcm+0.45}

.control
save ox out hsum vt#branch
set names = ( hold soft )
foreach k 1 2
  foreach lv 0.3 0.6 0.9
    alterparam state = $k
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

    * LOOP GAIN, FEEDBACK FACTOR, LOADED OP-AMP
    * T comes from both injections (Middlebrook, Tian). The feedback factor is hsum over out with out
    * driven, so T over it is the op-amp's own gain with the array and the output load on it.
    let t_voltage = -{$pv}.v(ox)/{$pv}.v(out)
    let t_current = vt#branch/(1-vt#branch)
    let loop_gain = (t_voltage*t_current-1)/(t_voltage+t_current+2)
    let tmag = mag(loop_gain)
    let tph = 180*cph(loop_gain)/pi
    let beta = {$pv}.v(hsum)/{$pv}.v(out)
    let bmag = mag(beta)
    let amag = mag(loop_gain/beta)
    meas ac fc when tmag=1 fall=1
    meas ac phc find tph at=fc
    meas ac fa when amag=1 fall=1
    meas ac b0 find bmag at=1e6
    let loop_mhz = fc/1e6
    let amp_mhz = fa/1e6
    let pm = 180+phc-360*floor((360+phc)/360)
    echo "pm_hold_deg = $&pm"
    echo "th_loop_crossover_$names[$k]_mhz = $&loop_mhz"
    echo "th_amp_crossover_$names[$k]_mhz = $&amp_mhz"
    echo "th_feedback_$names[$k] = $&b0"

    * SOFT-PATH POLE
    * The soft resistor and the series caps behind it make the one pole of the soft feedback factor.
    if $k = 2
      let bcut = b0/sqrt(2)
      meas ac fb when bmag=bcut fall=1
      let pole_mhz = fb/1e6
      echo "th_soft_pole_mhz = $&pole_mhz"
    end
  end
end
.endc
.end

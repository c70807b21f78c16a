DAC loop gain in phase 1, phase 2 and reset
.include cells/gcdac_core.spice
.include cells/gcdac_trackhold.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrh vrefh 0 {vrefh}
vrl vrefl 0 {vrefl}
vcm vcm 0 {vcm}

* BIAS
xbias ib_dac ib_hold 0 vdd 0 gcdac_bias

* CORE AND PROBE
* The Tian probe breaks the loop between the op-amp output (ox, the core's amp_out) and dac_out,
* which the core keeps apart for this. Its DC level moves the op-amp output away from dac_out in
* reset (see below).
xcore dac_out ox sum vrefh vrefl vcm ib_dac p1e one one_b zero zero_b p2e p2 p2_b rste
+ trim0 trim1 trim2 trim3 vdd 0 vdd 0 gcdac_core
vt dac_out ox dc {sr*(vcm-level)} ac 0
it 0 dac_out dc 0 ac 0

* TRACK-AND-HOLD
* Cap a holds (top_a, full_a), cap b tracks dac_out in phase 2 (trke_b, trk_b). The hold amplifier has
* only capacitive feedback and cap b floats outside phase 2, so the operating point needs the 1 Gohm
* shunts set in the options below. The hold amplifier then rests at a rail and is not part of this loop.
xth dac_out hout vcm ib_hold trke_a trk_a trk_a_b trke_b trk_b trk_b_b top_a top_b
+ soft_a soft_a_b soft_b soft_b_b full_a full_a_b full_b full_b_b vdd 0 vdd 0 vdd 0 gcdac_trackhold
chl hout hl 2p
rhl hout hl 100k
vhl hl 0 0.6

* SWITCH GATES
* phase 1, 2 or 3 (reset); trim code 8
.param phase=1
.param s1={phase==1 ? 1 : 0} s2={phase>=2 ? 1 : 0} sr={phase==3 ? 1 : 0} st={phase==2 ? 1 : 0}
vp1e p1e 0 {s1*vdd}
von one 0 {s1*vdd}
vonb one_b 0 {(1-s1)*vdd}
vze zero 0 0
vzeb zero_b 0 {vdd}
vp2e p2e 0 {s2*vdd}
vp2 p2 0 {s2*vdd}
vp2b p2_b 0 {(1-s2)*vdd}
vrst rste 0 {sr*vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}
vtka trke_a 0 0
vtra trk_a 0 0
vtrab trk_a_b 0 {vdd}
vtkb trke_b 0 {st*vdd}
vtrb trk_b 0 {st*vdd}
vtrbb trk_b_b 0 {(1-st)*vdd}
vtopa top_a 0 {vdd}
vtopb top_b 0 0
vsfa soft_a 0 0
vsfab soft_a_b 0 {vdd}
vsfb soft_b 0 0
vsfbb soft_b_b 0 {vdd}
vfla full_a 0 {vdd}
vflab full_a_b 0 0
vflb full_b 0 0
vflbb full_b_b 0 {vdd}

* DC SERVO
* sum only sees capacitors and leaking off switches in phases 1 and 2, so this servo holds dac_out at
* {level}. It is filtered to 160 Hz before its 100 Mohm feed, so it is gone by the sweep start. In reset
* the loop follows vcm and the servo is off, so dac_out stays at vcm and the DC level of the probe moves
* the op-amp output to {level} instead.
.param level=0.6
vlev tgt 0 {level}
esv sraw vcm dac_out tgt {(1-sr)*1000}
rsf sraw sdrv 1meg
csf sdrv vcm 1n
rsv sdrv sum 100meg

.options rshunt=1e9
.nodeset v(dac_out)={level} v(ox)={level-sr*(vcm-level)} v(sum)={vcm}
+ v(xcore.amp_stage1)={vdd-0.5} v(xcore.xamp.mirror)={vdd-0.5} v(xcore.xamp.fold_p)=0.25
+ v(xcore.xamp.fold_n)=0.25 v(xcore.xamp.tail)={vcm+0.45}

.control
save ox dac_out sum vt#branch
set names = ( phase1 phase2 reset )
foreach k 1 2 3
  foreach lv 0.3 0.6 0.9
    alterparam phase = $k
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
    * T comes from both injections (Middlebrook, Tian), and pm is 180 deg plus its phase where it
    * crosses 1. The feedback factor is sum over dac_out with dac_out driven, so T over it is the
    * op-amp's own gain with the array and the hold on it, and ugb is where that gain crosses 1.
    let t_voltage = -{$pv}.v(ox)/{$pv}.v(dac_out)
    let t_current = vt#branch/(1-vt#branch)
    let loop_gain = (t_voltage*t_current-1)/(t_voltage+t_current+2)
    let tmag = mag(loop_gain)
    let tph = 180*cph(loop_gain)/pi
    * frequency, |T| and its phase for the datasheet's loop plot
    wrdata loop_$names[$k]_$lv tmag tph
    let beta = {$pv}.v(sum)/{$pv}.v(dac_out)
    let amag = mag(loop_gain/beta)
    meas ac fu when amag=1 fall=1
    meas ac fc when tmag=1 fall=1
    meas ac phc find tph at=fc
    let bmag = mag(beta)
    meas ac b0 find bmag at=1e6
    let ugb = fu/1e6
    let loop_mhz = fc/1e6
    let pm = 180+phc-360*floor((360+phc)/360)
    echo "ugb_$names[$k]_mhz = $&ugb"
    echo "pm_$names[$k]_deg = $&pm"
    echo "loop_crossover_$names[$k]_mhz = $&loop_mhz"
    echo "feedback_$names[$k] = $&b0"
  end
end
.endc
.end

.subckt gcdac_trackhold dac_out out vcm ibias trke_a trk_a trk_a_b trke_b trk_b trk_b_b top_a top_b
+ soft_a soft_a_b soft_b soft_b_b full_a full_a_b full_b full_b_b en en_b hold_on hold_on_b vdd vss
xamp vcm_hold hsum out ibias en en_b hold_on hold_on_b vdd vss gcdac_holdamp
xarray hsum dac_out out vcm vcm_hold trke_a trk_a trk_a_b trke_b trk_b trk_b_b top_a top_b
+ soft_a soft_a_b soft_b soft_b_b full_a full_a_b full_b full_b_b hold_on_b vdd vss gcdac_holdarray
.ends gcdac_trackhold

* HOLD OP-AMP
* The soft path puts a pole at 8 to 13 MHz in the hold loop. A larger Miller capacitor brings the
* crossover below it, and a larger nulling resistor places its zero beside that pole.
.subckt gcdac_holdamp inp inn out ibias en en_b hold_on hold_on_b vdd vss
xamp inp inn source ibias en en_b en stage1 gate_p vbn miller sink vdd vss gcdac_opamp miller_side=33u
+ nulling_length=22u  ; 1.6 pF, about 6 kohm

* RELEASED OUTPUT
* With hold_on low the first stage keeps running, so the hold is ready at the first swap, and out is
* left to the receiver. A plain off transistor on out leaks up to 1.3 uA at ff_hot (xm9, long nmos),
* so each output device reaches out through a switch on its drain side. xm8's gate goes to vdd and
* xkeep takes its drain to 0 V, which leaves xhead with its gate and its far side both well away from
* out's side. xm9 stays biased and holds its drain at 0 V against xfoot, so xm9's source and vbn
* never move. With the switches on the source side instead, xm9's source fell 0.6 V at the first
* swap, its gate capacitance pulled vbn down and out was still 1.1 LSB off 280 ns after the swap.
xhead source hold_on_b out vdd sg13_lv_pmos w=30u l=0.13u ng=6 ad=5.7p as=6.8p pd=32.28u ps=40.96u  ; cascode on xm8 while driven
xkeep source hold_on_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfoot sink hold_on out vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=18.72u  ; cascode on xm9 while driven, released it lets 15 nA into out in Waking at ff_hot, out at 0.9 V
xgate_n stage1 hold_on gate_p vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=7.14u ps=14.04u  ; with xgate_p about 350 ohm into xm8's gate
xgate_p stage1 hold_on_b gate_p vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=7.14u ps=14.04u
xgate_off gate_p hold_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* MILLER CAPACITOR
* Released, the Miller capacitor's plate leaves out and floats, so stage1's moves as pd rises and falls
* (0.3 to 0.4 V) no longer kick out by some 140 mV. About 0.4 kohm at tt and 1.2 kohm at ss_cold beside the
* 6 kohm nulling resistor, l = 0.3u as the other output-side gates.
xmiller miller out hold_on hold_on_b vdd vss gcdac_tgate wn=12u wp=24u l=0.3u

* STAGE1 PARKED ON A REPLICA
* Released, stage1 sits on the gate voltage of a 1/20 copy of the output stage, where xm8 carries what
* xm9 sinks. At the first swap xm8's gate joins stage1 there and both devices start with equal
* currents, so out stays at the receiver's level until the loop takes it. With stage1 at vdd instead
* xm9 pulled out from 0.6 V to 0.21 V in 8 ns at ff_hot and hsum 0.2 V away from vcm.
xrep_p parked parked vdd vdd sg13_lv_pmos w=4.32u l=0.18u ng=1 ad=1.4688p as=1.4688p pd=9.32u ps=9.32u  ; xm8 over 20
xrep_n parked vbn rep_tail vss sg13_lv_nmos w=4.4u l=2u ng=1 ad=1.496p as=1.496p pd=9.48u ps=9.48u  ; xm9 over 20, 8 uA at tt
xrep_cut rep_tail hold_on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpark stage1 hold_on parked vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends gcdac_holdamp

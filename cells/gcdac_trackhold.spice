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
xamp inp inn out ibias en en_b hold_on src_p src_n vdd vss gcdac_opamp miller_side=33u nulling_length=22u  ; 1.6 pF, about 6 kohm

* RELEASED OUTPUT
* With hold_on low the first stage keeps running, so the hold is ready at the first swap, and out is
* left to the receiver. A plain off transistor on out leaks up to 1.3 uA at ff_hot (xm9, long nmos),
* so xm8's source is pulled to 0 V, which leaves xm8 with its gate and source both well away from
* out's side, and xm9 is cut from vss by the footer.
xhead src_p hold_on_b vdd vdd sg13_lv_pmos w=30u l=0.13u ng=6 ad=5.7p as=6.8p pd=32.28u ps=40.96u  ; about 16 mV at the 161 uA of xm8 at ss_cold
xkeep src_p hold_on_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xfoot src_n hold_on vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=18.72u  ; 24 mV below xm9 at ss_cold, 22 nA of leakage at ff_hot with out at 0.9 V
.ends gcdac_holdamp

.subckt gcdac_trackhold dac_out out vcm ibias trke_a trk_a trk_a_b trke_b trk_b trk_b_b top_a top_b
+ soft_a soft_a_b soft_b soft_b_b full_a full_a_b full_b full_b_b vdd vss
xamp vcm_hold hsum out ibias vdd vss gcdac_holdamp
xarray hsum dac_out out vcm vcm_hold trke_a trk_a trk_a_b trke_b trk_b trk_b_b top_a top_b
+ soft_a soft_a_b soft_b soft_b_b full_a full_a_b full_b full_b_b vdd vss gcdac_holdarray
.ends gcdac_trackhold

* HOLD OP-AMP
* The soft path puts a pole at 8 to 13 MHz in the hold loop. A larger Miller capacitor brings the
* crossover below it, and a larger nulling resistor places its zero beside that pole.
.subckt gcdac_holdamp inp inn out ibias vdd vss
xamp inp inn out ibias vdd vss gcdac_opamp miller_side=33u nulling_length=22u  ; 1.6 pF, about 6 kohm
.ends gcdac_holdamp

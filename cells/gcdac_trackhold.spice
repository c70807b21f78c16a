.subckt gcdac_trackhold dac_out out vcm ibias trke_a trk_a trk_a_b trke_b trk_b trk_b_b top_a top_b
+ soft_a soft_a_b soft_b soft_b_b full_a full_a_b full_b full_b_b vdd vss
xamp vcm hsum out ibias vdd vss gcdac_holdamp
xarray hsum dac_out out vcm trke_a trk_a trk_a_b trke_b trk_b trk_b_b top_a top_b
+ soft_a soft_a_b soft_b soft_b_b full_a full_a_b full_b full_b_b vdd vss gcdac_holdarray
.ends gcdac_trackhold

* HOLD OP-AMP
.subckt gcdac_holdamp inp inn out ibias vdd vss
xamp inp inn out ibias vdd vss gcdac_opamp miller_side=21u nulling_length=19u
.ends gcdac_holdamp

.subckt gcdac_analog clk dbit rst_cyc track sel soft drive pd trim0 trim1 trim2 trim3 vrefh vrefl vcm
+ ib_dac ib_hold out vdd vss
xclockgen clk dbit rst_cyc track sel soft drive pd p1e one one_b zero zero_b p2e p2 p2_b rste
+ trke_a trk_a trk_a_b trke_b trk_b trk_b_b top_a top_b soft_a soft_a_b soft_b soft_b_b
+ full_a full_a_b full_b full_b_b en en_b hold_on hold_on_b vdd vss gcdac_clockgen

* The op-amp output and the array's dac_out meet here. The summing node is left unconnected.
xcore dac_out dac_out dac_sum vrefh vrefl vcm ib_dac p1e one one_b zero zero_b p2e p2 p2_b rste
+ trim0 trim1 trim2 trim3 en en_b vdd vss gcdac_core

xhold dac_out out vcm ib_hold trke_a trk_a trk_a_b trke_b trk_b trk_b_b top_a top_b
+ soft_a soft_a_b soft_b soft_b_b full_a full_a_b full_b full_b_b en en_b hold_on hold_on_b vdd vss gcdac_trackhold

* dac_out route from the core to the hold, about 60 um of Metal2
xw_dac_out dac_out vss cparasitic c=8f
.ends gcdac_analog

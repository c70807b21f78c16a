Leakage into the hold island at two held levels
.include cells/gcdac_trackhold.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* BIAS
* ib_dac has no load here, so it is returned to vdd.
xbias ib_dac ib_hold 0 vdd 0 gcdac_bias
vdac_bias ib_dac vdd 0

* ISLAND HELD AT VCM
* In the hold the loop keeps hsum at vcm, so the island is held there by two 0 V sources, one on
* the array side and one on the op-amp input. Their currents are the leakage that the hold cap
* integrates. out and dac_out are driven at the held level.
.param level=0.9
vout out 0 {level}
vdac dac_out 0 {level}
visl_array hsum_array vcm 0
visl_amp hsum_amp vcm 0
xamp vcm_hold hsum_amp amp_out ib_hold vdd 0 vdd 0 vdd 0 gcdac_holdamp
camp amp_out 0 2p

* Cap a holds (top_a and full_a on). Cap b sits with every switch open, as between refreshes, or
* with its top plate on vcm through trke_b, as while it tracks.
vtrke_a trke_a 0 0
vtrk_a trk_a 0 0
vtrk_a_b trk_a_b 0 {vdd}
vtop_a top_a 0 {vdd}
vfull_a full_a 0 {vdd}
vfull_a_b full_a_b 0 0
vsoft_a soft_a 0 0
vsoft_a_b soft_a_b 0 {vdd}
vtrke_b trke_b 0 0
vtrk_b trk_b 0 0
vtrk_b_b trk_b_b 0 {vdd}
vtop_b top_b 0 0
vfull_b full_b 0 0
vfull_b_b full_b_b 0 {vdd}
vsoft_b soft_b 0 0
vsoft_b_b soft_b_b 0 {vdd}
xarray hsum_array dac_out out vcm vcm_hold trke_a trk_a trk_a_b trke_b trk_b trk_b_b top_a top_b
+ soft_a soft_a_b soft_b soft_b_b full_a full_a_b full_b full_b_b 0 vdd 0 gcdac_holdarray

* MEASURES
* leak_fa is the current into the island in fA (positive charges it, which pulls out down),
* droop_lsb_us the drift of out it gives on the 1 pF hold cap, in LSB per microsecond, and
* refresh_cycles the clock cycles that drift 0.1 LSB. The operating point runs with gmin at
* 1e-16 S, because the default 1e-12 S across each junction would add about 0.3 pA at 0.3 V.
.csparam lsb_cs={(vrefh-vrefl)/256}
.csparam period_cs={1/fclk}
.csparam vdd_cs={vdd}
.control
option gmin=1e-16
let lsb = lsb_cs
let period = period_cs
let chold = 1e-12
let vdd_on = vdd_cs
foreach lvl 0.3 0.9
  alter vout dc = $lvl
  alter vdac dc = $lvl
  foreach trke_b_level 0 1
    if $trke_b_level = 1
      alter vtrke_b dc = $&vdd_on
    else
      alter vtrke_b dc = 0
    end
    op
    let leak = i(visl_array) + i(visl_amp)
    let leak_fa = leak*1e15
    let array_fa = i(visl_array)*1e15
    let amp_fa = i(visl_amp)*1e15
    let droop_lsb_us = abs(leak)/chold/lsb*1e-6
    let refresh_cycles = 0.1*lsb*chold/abs(leak)/period
    echo "level $lvl V, trke_b $trke_b_level: array_fa $&array_fa amp_fa $&amp_fa"
    echo "leak_fa = $&leak_fa"
    echo "droop_lsb_us = $&droop_lsb_us"
    echo "refresh_cycles = $&refresh_cycles"
    destroy all
  end
end
.endc
.end

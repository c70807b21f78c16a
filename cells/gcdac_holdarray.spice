.subckt gcdac_holdarray hsum dac_out out vcm trke_a trk_a trk_a_b trke_b trk_b trk_b_b top_a top_b
+ soft_a soft_a_b soft_b soft_b_b full_a full_a_b full_b full_b_b vdd vss

* HOLD CAPACITOR A
xcha1 ta ba cap_cmim w=12.855u l=12.855u
xcha2 ta ba cap_cmim w=12.855u l=12.855u
xcha3 ta ba cap_cmim w=12.855u l=12.855u
xcha4 ta ba cap_cmim w=12.855u l=12.855u

* Equal NMOS on the top plate, so top takes back as it closes what trke left on ta as it opened.
* l=0.13u because top stays on through the hold, and its gate leaks a third of what it would at l=0.2u.
xtrke_a ta trke_a vcm vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; 2 kohm at ss_cold
xtop_a ta top_a hsum vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xtrk_a ba dac_out trk_a trk_a_b vdd vss gcdac_tgate wn=6u wp=12u l=0.3u    ; output side, 2.4 kohm worst at ss_cold
xfull_a ba out full_a full_a_b vdd vss gcdac_tgate wn=6u wp=12u l=0.3u     ; output side
xsoft_a ba soft_mid_a soft_a soft_a_b vdd vss gcdac_tgate wn=4u wp=8u l=0.3u  ; 3.8 kohm worst at ss_cold, small beside the 20 kohm
xrsoft_a soft_mid_a out vss rppd w=0.5u l=39.1u  ; 20 kohm typical

* HOLD CAPACITOR B
xchb1 tb bb cap_cmim w=12.855u l=12.855u
xchb2 tb bb cap_cmim w=12.855u l=12.855u
xchb3 tb bb cap_cmim w=12.855u l=12.855u
xchb4 tb bb cap_cmim w=12.855u l=12.855u

xtrke_b tb trke_b vcm vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xtop_b tb top_b hsum vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xtrk_b bb dac_out trk_b trk_b_b vdd vss gcdac_tgate wn=6u wp=12u l=0.3u
xfull_b bb out full_b full_b_b vdd vss gcdac_tgate wn=6u wp=12u l=0.3u
xsoft_b bb soft_mid_b soft_b soft_b_b vdd vss gcdac_tgate wn=4u wp=8u l=0.3u
xrsoft_b soft_mid_b out vss rppd w=0.5u l=39.1u

* MIM BOTTOM PLATES TO SUBSTRATE
xbp_ba ba vss cparasitic c=11.9f  ; four large units, about 3 fF each
xbp_bb bb vss cparasitic c=11.9f

* WIRE LOADS
xw_ta ta vss cparasitic c=0.8f      ; drops from the TopMetal1 strap to trke_a and top_a
xw_tb tb vss cparasitic c=0.8f
xw_ba ba vss cparasitic c=2f        ; Metal4 strap to three tgates
xw_bb bb vss cparasitic c=2f
xw_hsum hsum vss cparasitic c=2f    ; both top switches to the op-amp input
xw_out out vss cparasitic c=5f      ; full and soft paths, op-amp output and the macro pin

* HOLD SUMMING NODE CAPACITOR
* In the soft state hsum moves by Ch/(Ch + C_hsum) of what the incoming bottom plate moves while out
* slews, so 1.4 pF here keeps hsum within 150 mV of vcm on a full-scale swap. Its bottom plate sits on
* vcm, the reference hsum follows, because on vss every move of vcm reached out 2.4 times over.
xch_hsum hsum vcm cap_cmim w=31u l=31u
.ends gcdac_holdarray

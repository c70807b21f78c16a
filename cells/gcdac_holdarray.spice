.subckt gcdac_holdarray hsum dac_out out vcm vcm_hold trke_a trk_a trk_a_b trke_b trk_b trk_b_b top_a top_b
+ soft_a soft_a_b soft_b soft_b_b full_a full_a_b full_b full_b_b hold_on_b vdd vss

* HOLD CAPACITOR A
xcha1 ta ba cap_cmim w=12.855u l=12.855u
xcha2 ta ba cap_cmim w=12.855u l=12.855u
xcha3 ta ba cap_cmim w=12.855u l=12.855u
xcha4 ta ba cap_cmim w=12.855u l=12.855u

* Equal NMOS on the top plate, so top takes back as it closes what trke left on ta as it opened.
* l=0.13u because top stays on through the hold, and its gate leaks a third of what it would at l=0.2u.
xtrke_a ta trke_a vcm vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; 2 kohm at ss_cold
xtop_a ta top_a hsum vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xtrk_a ba dac_out trk_a trk_a_b vdd vss gcdac_tgate wn=6u wp=4u l=0.3u      ; 5.3 kohm worst at ss_cold, PMOS kept small for 0xFF
xfull_a ba out full_a full_a_b vdd vss gcdac_tgate wn=1u wp=2u l=0.3u       ; small, it opens with the loop open, 18.4 kohm worst at ss_cold
xsoft_a ba soft_mid_a soft_a soft_a_b vdd vss gcdac_tgate wn=2u wp=2u l=0.3u  ; closes on the floating plate, 13.6 kohm worst at ss_cold
xrsoft_a soft_mid_a out vss rppd w=0.5u l=27.37u ; 14 kohm typical, more would cost soft-state margin at ss_cold

* HOLD CAPACITOR B
xchb1 tb bb cap_cmim w=12.855u l=12.855u
xchb2 tb bb cap_cmim w=12.855u l=12.855u
xchb3 tb bb cap_cmim w=12.855u l=12.855u
xchb4 tb bb cap_cmim w=12.855u l=12.855u

xtrke_b tb trke_b vcm vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xtop_b tb top_b hsum vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xtrk_b bb dac_out trk_b trk_b_b vdd vss gcdac_tgate wn=6u wp=4u l=0.3u
xfull_b bb out full_b full_b_b vdd vss gcdac_tgate wn=1u wp=2u l=0.3u
xsoft_b bb soft_mid_b soft_b soft_b_b vdd vss gcdac_tgate wn=2u wp=2u l=0.3u
xrsoft_b soft_mid_b out vss rppd w=0.5u l=27.37u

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
* the hold's reference, which hsum follows, because on vss every move of the reference would reach
* out 2.4 times over.
xch_hsum hsum vcm_hold cap_cmim w=31u l=31u

* HOLD REFERENCE
* trke draws the tracking charge from the vcm pin, and the pin's source lets it jump by 10 mV or more
* for some 20 ns, which out would follow. While either cap tracks, the hold's reference is cut off
* from the pin and held on xcf_hold. The cut opens one lead before the tracking gate closes.
xn_ref_on_a ref_on trke_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xn_ref_on_b ref_on trke_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp_ref_on_a ref_on_1 trke_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp_ref_on_b ref_on trke_b ref_on_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xref vcm ref_on vcm_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 1.5 kohm at ss_cold, 8 ns with the 5.4 pF behind it
xcf_hold vcm_hold vss cap_cmim w=51.5u l=51.5u  ; 4 pF, 2 pF left out 1 mV low from the switch charge

* HOLD SUMMING NODE CLAMP
* While out is released every hold switch is open, and hsum would keep whatever the receiver's pull on
* out and the gate current leave on it, which the first swap would put on out 1.6 times over. The
* clamp holds hsum on the hold's reference until that swap. Minimum size, because its channel charge
* stays on the island when it opens, about 0.2 fC or 0.1 mV at hsum.
xclamp hsum hold_on_b vcm_hold vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends gcdac_holdarray

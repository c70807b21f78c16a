.subckt gcdac_array sum dac_out vrefh vrefl vcm p1e one one_b zero zero_b p2e p2 p2_b rste
+ trim0 trim1 trim2 trim3 vdd vss

* SAMPLING CAPACITOR CS
* four 250 fF units per plate for a later ABBA placement, top plate on ctop
xcs1 ctop cbot cap_cmim w=12.855u l=12.855u
xcs2 ctop cbot cap_cmim w=12.855u l=12.855u
xcs3 ctop cbot cap_cmim w=12.855u l=12.855u
xcs4 ctop cbot cap_cmim w=12.855u l=12.855u

* fixed trim units on Cs, balancing trim code 8 on Cf
* 1.145 um is the smallest unit with the 1.30 um2 of MIM area that the kit's rules ask for
xcsu1 ctop cbot cap_cmim w=1.145u l=1.145u
xcsu2 ctop cbot cap_cmim w=1.145u l=1.145u
xcsu3 ctop cbot cap_cmim w=1.145u l=1.145u
xcsu4 ctop cbot cap_cmim w=1.145u l=1.145u
xcsu5 ctop cbot cap_cmim w=1.145u l=1.145u
xcsu6 ctop cbot cap_cmim w=1.145u l=1.145u
xcsu7 ctop cbot cap_cmim w=1.145u l=1.145u
xcsu8 ctop cbot cap_cmim w=1.145u l=1.145u

* FEEDBACK CAPACITOR CF
xcf1 sum dac_out cap_cmim w=12.855u l=12.855u
xcf2 sum dac_out cap_cmim w=12.855u l=12.855u
xcf3 sum dac_out cap_cmim w=12.855u l=12.855u
xcf4 sum dac_out cap_cmim w=12.855u l=12.855u

* CS TOP PLATE SWITCHES
* p2e returns on opening the charge it took on closing. The charge p1e leaves on ctop stays, a fixed
* +0.5 mV a cycle at tt, so p1e is only as wide as its phase 1 settling (38 ns at ss_cold) needs.
* Drawn as one two-finger device whose shared drain is the only diffusion on ctop.
xp1e ctop p1e vrefl vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.2p as=0.34p pd=1.4u ps=2.68u  ; 2.5 kohm at ss_cold, l=0.2u is the lowest resistance at 0.3 V there
xp2e ctop p2e sum vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.2p as=0.34p pd=1.4u ps=2.68u   ; 2.5 kohm, about 1 fF on ctop when off

* CS BOTTOM PLATE SWITCHES
xone cbot vrefh one one_b vdd vss gcdac_tgate wn=2u wp=10u l=0.3u    ; settles at 0.9 V, where the PMOS carries it
xzero cbot vrefl zero zero_b vdd vss gcdac_tgate wn=6u wp=2u l=0.3u  ; settles at 0.3 V, where the NMOS carries it
xp2 cbot dac_out p2 p2_b vdd vss gcdac_tgate wn=6u wp=12u l=0.3u    ; output side, 2.4 kohm worst at ss_cold

* RESET
* Its error is halved by each of the eight bit cycles that follow, so only leakage matters here.
xrst sum rste dac_out vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 2 pF discharge in 5 ns at ss_cold

* TRIM COMPLEMENTS
* static pins, so minimum inverters
xinvn0 trim0_n trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xinvp0 trim0_n trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xinvn1 trim1_n trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xinvp1 trim1_n trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xinvn2 trim2_n trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xinvp2 trim2_n trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xinvn3 trim3_n trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xinvp3 trim3_n trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* TRIM GROUP 0, ONE UNIT
* Trim pins are static, so these switches never inject charge. Minimum size keeps the gate leakage of
* an on switch, which lands on sum, near 2 pA at ff_hot (44 pA at w=0.3u l=0.2u).
xcfu0a trimtop0 dac_out cap_cmim w=1.145u l=1.145u
xton0 trimtop0 trim0 sum vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xtoff0 trimtop0 trim0_n vcm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* TRIM GROUP 1, TWO UNITS
xcfu1a trimtop1 dac_out cap_cmim w=1.145u l=1.145u
xcfu1b trimtop1 dac_out cap_cmim w=1.145u l=1.145u
xton1 trimtop1 trim1 sum vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xtoff1 trimtop1 trim1_n vcm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* TRIM GROUP 2, FOUR UNITS
xcfu2a trimtop2 dac_out cap_cmim w=1.145u l=1.145u
xcfu2b trimtop2 dac_out cap_cmim w=1.145u l=1.145u
xcfu2c trimtop2 dac_out cap_cmim w=1.145u l=1.145u
xcfu2d trimtop2 dac_out cap_cmim w=1.145u l=1.145u
xton2 trimtop2 trim2 sum vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xtoff2 trimtop2 trim2_n vcm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* TRIM GROUP 3, EIGHT UNITS
xcfu3a trimtop3 dac_out cap_cmim w=1.145u l=1.145u
xcfu3b trimtop3 dac_out cap_cmim w=1.145u l=1.145u
xcfu3c trimtop3 dac_out cap_cmim w=1.145u l=1.145u
xcfu3d trimtop3 dac_out cap_cmim w=1.145u l=1.145u
xcfu3e trimtop3 dac_out cap_cmim w=1.145u l=1.145u
xcfu3f trimtop3 dac_out cap_cmim w=1.145u l=1.145u
xcfu3g trimtop3 dac_out cap_cmim w=1.145u l=1.145u
xcfu3h trimtop3 dac_out cap_cmim w=1.145u l=1.145u
xton3 trimtop3 trim3 sum vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xtoff3 trimtop3 trim3_n vcm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends gcdac_array

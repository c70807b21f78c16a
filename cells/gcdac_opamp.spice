.subckt gcdac_opamp inp inn out ibias en en_b out_en stage1 gate_p vbn miller sink vdd vss
+ miller_side=21u nulling_length=18u

* BIAS
xmb ibias ibias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  ; 10 uA from the bias sink, unit of the pmos mirrors
xmt tail ibias vdd vdd sg13_lv_pmos w=35u l=0.5u ng=7 ad=7.4p as=7.4p pd=42.96u ps=42.96u  ; 36 uA tail at tt (21 uA at ss_cold), 0.31 V across itself at ss_cold
xma vbn ibias vdd vdd sg13_lv_pmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; 1.7 uA into the nmos reference
xmbn vbn vbn vss vss sg13_lv_nmos w=2.48u l=4u ad=0.8432p as=0.8432p pd=5.64u ps=5.64u  ; sink density over 10, so the sinks run at 26 uA at tt
xmab vcn ibias vdd vdd sg13_lv_pmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; 1.7 uA into the nmos cascode bias
xmcr vcn vcn vcn_low vss sg13_lv_nmos w=0.55u l=0.5u ad=0.187p as=0.187p pd=1.78u ps=1.78u  ; copy of the nmos cascodes at their density
xmsr vcn_low vcn vss vss sg13_lv_nmos w=0.23u l=4u ad=0.0782p as=0.0782p pd=1.14u ps=1.14u  ; triode, puts 0.30 V across the sinks at tt (0.19 V at ss_cold, 0.42 V at ff_hot)
xmnc vcp vbn vss vss sg13_lv_nmos w=2.48u l=4u ad=0.8432p as=0.8432p pd=5.64u ps=5.64u  ; 1.7 uA out of the pmos cascode bias
xmpcr vcp vcp vcp_high vdd sg13_lv_pmos w=2.2u l=0.5u ad=0.748p as=0.748p pd=5.08u ps=5.08u  ; copy of the pmos cascodes at their density
xmptr vcp_high vcp vdd vdd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; triode, 0.12 V at ss_cold to 0.23 V at ff_hot across the top pair

* INPUT PAIR
* Bulk on the tail node keeps the body effect off, which the 0.3 V common mode needs at ss_cold.
xm1 fold_n inn tail tail sg13_lv_pmos w=48u l=1u ng=6 ad=9.12p as=11.52p pd=50.28u ps=66.88u  ; weak inversion, gm tracks the reference, 0.45 mV sigma for the pair
xm2 fold_p inp tail tail sg13_lv_pmos w=48u l=1u ng=6 ad=9.12p as=11.52p pd=50.28u ps=66.88u

* FOLDED CASCODE
xm3 fold_n vbn vss vss sg13_lv_nmos w=29.6u l=4u ng=4 ad=5.624p as=7.844p pd=31.12u ps=46.52u  ; 26 uA sink at tt, long and large for 0.53 mV sigma at the input
xm4 fold_p vbn vss vss sg13_lv_nmos w=29.6u l=4u ng=4 ad=5.624p as=7.844p pd=31.12u ps=46.52u
xm3c mirror vcn fold_n vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; weak inversion to fit under the low first-stage output
xm4c stage1 vcn fold_p vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm5 top_n mirror vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u  ; weak inversion so it needs only 0.12 V at ss_cold
xm5c mirror vcp top_n vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  ; cascodes share the 0.39 V below vdd left at ff_hot
xm6 top_p mirror vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xm6c stage1 vcp top_p vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* OUTPUT STAGE
xm8 out gate_p vdd vdd sg13_lv_pmos w=86.4u l=0.18u ng=12 ad=16.416p as=18.576p pd=90.96u ps=105.96u  ; 2.8 mS at tt with 60 fF of gate, sets the second pole
xm9 sink vbn vss vss sg13_lv_nmos w=88.48u l=2u ng=8 ad=16.8112p as=20.1292p pd=91.52u ps=114.24u  ; 161 uA at tt, and 0.17 V of saturation keeps the gain at 0.3 V out

* COMPENSATION
* Rz sits well above 1/gm of xm8, so its zero lies below the second pole and lifts the crossover
* with the 1 to 2 pF loads of the DAC phases. The rppd tracks the reference resistor, so gm*Rz holds.
xrz stage1 zero vss rppd w=1u l={nulling_length}  ; about 4.7 kohm at the default, 18u for 60 deg in reset at ff and -40 C on the extracted core
xcc zero miller cap_cmim w={miller_side} l={miller_side}  ; 0.66 pF at the default, bottom plate on the low-impedance output

* POWER-DOWN
* Every bias gate goes to the rail that turns its devices off, so no branch draws current with en low.
* Minimum switches, because nothing but leakage flows through them once the bias sink is off. Off,
* each leaks under 2 nA at ff_hot into a 1.7 uA bias branch.
xpd_ib ibias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd_cp vcp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd_bn vbn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd_cn vcn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* STAGE1 PULL-UP
* out_en low takes stage1 to vdd, and with it xm8's gate where gate_p is tied to stage1. Its drain
* adds about 1 fF to stage1.
xpd_s1 stage1 out_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends gcdac_opamp

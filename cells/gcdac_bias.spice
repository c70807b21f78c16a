.subckt gcdac_bias ib_dac ib_hold pd vdd vss

* BETA MULTIPLIER
* The pmos pair sets gm = const/R, the same type and density as the op-amp input pairs, so their gm
* follows the rppd and the op-amp bandwidth tracks its own rppd and MIM parts.
xmp1 pgate pgate vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u  ; 10 uA, same density as the op-amp input pair
xmp2 ngate pgate degen degen sg13_lv_pmos w=128u l=1u ng=32 ad=24.32p as=25.52p pd=140.16u ps=148.76u  ; K = 4, with its bulk on its source, away from the body effect
xr vdd degen vss rppd w=1u l=30u  ; 7.9 kohm, sets 10 uA at tt
xmn1 pgate ngate vss vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  ; long, for supply rejection
xmn2 ngate ngate vss vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* OUTPUT SINKS
xmod ib_dac ngate vss vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  ; 10 uA, copy of xmn2 finger for finger
xmoh ib_hold ngate vss vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* START-UP
* With no current ngate sits at 0 V, kick rises with vdd and xmst pulls pgate down until the loop runs.
* Running, ngate turns kick off and the start-up draws only the 0.6 uA of its weak pull-up.
* pd turns the pull-up off and holds kick at 0 V, so in Off the start-up neither draws current nor
* pulls pgate down against its power-down pull-up.
xmsu kick pd vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; weak pull-up
xmsd kick ngate vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; strong enough to hold kick below 10 mV at ff_hot
xmst pgate kick vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; start-up pull-down
xmsk kick pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; disarms the start-up in Off

* POWER-DOWN
* pgate and degen go to vdd and ngate to 0 V, the zero-current state that the start-up leaves on wake.
* Minimum switches, since only leakage flows once both gates sit at their rails.
xpd_inv_n pd_b pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpd_inv_p pd_b pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd_pg pgate pd_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd_ng ngate pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends gcdac_bias

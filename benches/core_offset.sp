Systematic offset of the DAC core in its reset state
.include cells/gcdac_core.spice

* SUPPLY, REFERENCES AND BIAS
* A kit resistor and an NMOS mirror sink about 10 uA from ibias, as the bias cell's output does,
* so that the bench holds the core alone.
vdd vdd 0 {vdd}
vrh vrefh 0 {vrefh}
vrl vrefl 0 {vrefl}
vcm vcm 0 {vcm}
xrb vdd nb 0 rppd w=0.5u l=140u
xmref nb nb 0 0 sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmsink ib_dac nb 0 0 sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* CORE IN RESET
* The reset switch closes the op-amp around Cf, so dac_out settles at vcm plus the op-amp's own
* offset. Both plates' switches are in phase 2 and the trim is at code 8. The op-amp is powered up
* (en on vdd, en_b on 0).
xcore dac_out dac_out sum vrefh vrefl vcm ib_dac p1e one one_b zero zero_b p2e p2 p2_b rste
+ trim0 trim1 trim2 trim3 vdd 0 vdd 0 gcdac_core
vp1e p1e 0 0
von one 0 0
vonb one_b 0 {vdd}
vze zero 0 0
vzeb zero_b 0 {vdd}
vp2e p2e 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2_b 0 0
vrst rste 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}

* offset_mv is dac_out minus vcm. An operating point that fails leaves no dac_out, and the deck then
* prints 99 (shown once with the operating point's iterations cut to two).
.control
let offset = 99
op
let offset = 1000*(v(dac_out) - v(vcm))
echo "offset_mv = $&offset"
.endc
.end

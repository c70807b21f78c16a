Transmission gate on-resistance at the output-side switch size

.param wn_out=6u wp_out=12u l_out=0.3u

vsup vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* DUT centred on vmid with a 10 mV drop across it
vmid mid 0 dc 0.6
vhigh a mid dc 5m
vlow mid b dc 5m
xdut a b en enb vdd 0 gcdac_tgate wn={wn_out} wp={wp_out} l={l_out}

.control
dc vmid 0.3 0.9 0.005
let ron = 10m/abs(i(vhigh))/1k
meas dc ron_0p3_kohm find ron at=0.3
meas dc ron_0p6_kohm find ron at=0.6
meas dc ron_0p9_kohm find ron at=0.9
meas dc ron_max_kohm max ron
.endc

.end

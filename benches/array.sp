Array charge sharing around the DAC op-amp, reset then bits 1, 0, 0

.param period={1/fclk}
.csparam period={1/fclk}
.csparam vrefh_cs={vrefh}
.csparam vrefl_cs={vrefl}
.csparam vcm_cs={vcm}

* SUPPLY, REFERENCES AND BIAS
vsup vdd 0 {vdd}
vrefh_src vrefh 0 {vrefh}
vrefl_src vrefl 0 {vrefl}
vcm_src vcm 0 {vcm}
xbias ib_dac ib_hold 0 vdd 0 gcdac_bias

* DUT
xamp vcm sum dac_out ib_dac vdd 0 vdd stage1 stage1 vbn dac_out dac_out vdd 0 gcdac_opamp
xdut sum dac_out vrefh vrefl vcm p1e one one_b zero zero_b p2e p2 p2_b rste
+ trim0 trim1 trim2 trim3 vdd 0 gcdac_array
xw_dac_out dac_out 0 cparasitic c=8f

* SWITCH GATES
* Cycles 0 to 7 reset (the early ones let the bias settle), then bits 1, 0, 0 in cycles 8 to 10.
* Phase 1 runs from 1 ns to period/2-1 ns and p1e opens 1 ns early. Phase 2 runs from period/2+1 ns,
* and p2e and rste open 1 ns before p2.
vp1e p1e 0 pulse(0 {vdd} 1n 0.2n 0.2n {period/2-3.2n} {period})
vp2e p2e 0 pulse(0 {vdd} {period/2+1n} 0.2n 0.2n {period/2-2.7n} {period})
vp2 p2 0 pulse(0 {vdd} {period/2+1n} 0.2n 0.2n {period/2-1.7n} {period})
vp2_b p2_b 0 pulse({vdd} 0 {period/2+1n} 0.2n 0.2n {period/2-1.7n} {period})
vrste rste 0 pulse(0 {vdd} {period/2+1n} 0.2n 0.2n {period/2-2.7n} {period} 8)
vzero zero 0
+ pwl(0 0 {0*period+1n} 0 {0*period+1.2n} {vdd} {0*period+period/2-1n} {vdd}
+ {0*period+period/2-0.8n} 0 {1*period+1n} 0 {1*period+1.2n} {vdd} {1*period+period/2-1n} {vdd}
+ {1*period+period/2-0.8n} 0 {2*period+1n} 0 {2*period+1.2n} {vdd} {2*period+period/2-1n} {vdd}
+ {2*period+period/2-0.8n} 0 {3*period+1n} 0 {3*period+1.2n} {vdd} {3*period+period/2-1n} {vdd}
+ {3*period+period/2-0.8n} 0 {4*period+1n} 0 {4*period+1.2n} {vdd} {4*period+period/2-1n} {vdd}
+ {4*period+period/2-0.8n} 0 {5*period+1n} 0 {5*period+1.2n} {vdd} {5*period+period/2-1n} {vdd}
+ {5*period+period/2-0.8n} 0 {6*period+1n} 0 {6*period+1.2n} {vdd} {6*period+period/2-1n} {vdd}
+ {6*period+period/2-0.8n} 0 {7*period+1n} 0 {7*period+1.2n} {vdd} {7*period+period/2-1n} {vdd}
+ {7*period+period/2-0.8n} 0 {9*period+1n} 0 {9*period+1.2n} {vdd} {9*period+period/2-1n} {vdd}
+ {9*period+period/2-0.8n} 0 {10*period+1n} 0 {10*period+1.2n} {vdd} {10*period+period/2-1n} {vdd}
+ {10*period+period/2-0.8n} 0)
vzero_b zero_b 0
+ pwl(0 {vdd} {0*period+1n} {vdd} {0*period+1.2n} 0 {0*period+period/2-1n} 0
+ {0*period+period/2-0.8n} {vdd} {1*period+1n} {vdd} {1*period+1.2n} 0 {1*period+period/2-1n} 0
+ {1*period+period/2-0.8n} {vdd} {2*period+1n} {vdd} {2*period+1.2n} 0 {2*period+period/2-1n} 0
+ {2*period+period/2-0.8n} {vdd} {3*period+1n} {vdd} {3*period+1.2n} 0 {3*period+period/2-1n} 0
+ {3*period+period/2-0.8n} {vdd} {4*period+1n} {vdd} {4*period+1.2n} 0 {4*period+period/2-1n} 0
+ {4*period+period/2-0.8n} {vdd} {5*period+1n} {vdd} {5*period+1.2n} 0 {5*period+period/2-1n} 0
+ {5*period+period/2-0.8n} {vdd} {6*period+1n} {vdd} {6*period+1.2n} 0 {6*period+period/2-1n} 0
+ {6*period+period/2-0.8n} {vdd} {7*period+1n} {vdd} {7*period+1.2n} 0 {7*period+period/2-1n} 0
+ {7*period+period/2-0.8n} {vdd} {9*period+1n} {vdd} {9*period+1.2n} 0 {9*period+period/2-1n} 0
+ {9*period+period/2-0.8n} {vdd} {10*period+1n} {vdd} {10*period+1.2n} 0 {10*period+period/2-1n} 0
+ {10*period+period/2-0.8n} {vdd})
vone one 0
+ pwl(0 0 {8*period+1n} 0 {8*period+1.2n} {vdd} {8*period+period/2-1n} {vdd}
+ {8*period+period/2-0.8n} 0)
vone_b one_b 0
+ pwl(0 {vdd} {8*period+1n} {vdd} {8*period+1.2n} 0 {8*period+period/2-1n} 0
+ {8*period+period/2-0.8n} {vdd})

* TRIM CODE 8, CS EQUAL TO CF
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

.control
save v(dac_out) v(xdut.ctop) v(xdut.cbot)
let lsb = (vrefh_cs-vrefl_cs)/256
let band = lsb*0.05
let t_stop = 11*period+period/2
tran 0.1n $&t_stop 0 0.1n

* RESET OF RECORD
let t_end = 8*period-1.7e-9
let t_hold = 8*period+period/2-3e-9
meas tran y0_end find v(dac_out) at=$&t_end
meas tran y0 find v(dac_out) at=$&t_hold
let step0_mv = (y0-y0_end)*1e3
echo "step0_mv = $&step0_mv"

* CS IN PHASE 1 OF CYCLE 8, A 0.6 V STEP
let vcs = v(xdut.cbot)-v(xdut.ctop)
let t_start = 8*period+1.2e-9
let t_end = 8*period+period/2-2.1e-9
meas tran vcs_end find vcs at=$&t_end
let err = abs(vcs-vcs_end)*(time gt t_start)*(time lt t_end)
meas tran t_last_p1 when err=$&band cross=last
let settle_p1_ns = (t_last_p1-t_start)*1e9
echo "settle_p1_ns = $&settle_p1_ns"

* CYCLE 8, BIT 1
let t_start = 8*period+period/2+1e-9
let t_end = 9*period-1.7e-9
let t_hold = 9*period+period/2-3e-9
meas tran y1_end find v(dac_out) at=$&t_end
meas tran y1 find v(dac_out) at=$&t_hold
let err = abs(v(dac_out)-y1_end)*(time gt t_start)*(time lt t_end)
meas tran t_last1 when err=$&band cross=last
let settle1_ns = (t_last1-t_start)*1e9
let step1_mv = (y1-y1_end)*1e3
let error1_lsb = (y1-vcm_cs-(vrefh_cs-vrefl_cs)/2)/lsb
echo "settle1_ns = $&settle1_ns"
echo "step1_mv = $&step1_mv"
echo "error1_lsb = $&error1_lsb"

* CYCLE 9, BIT 0
let t_start = 9*period+period/2+1e-9
let t_end = 10*period-1.7e-9
let t_hold = 10*period+period/2-3e-9
meas tran y2_end find v(dac_out) at=$&t_end
meas tran y2 find v(dac_out) at=$&t_hold
let err = abs(v(dac_out)-y2_end)*(time gt t_start)*(time lt t_end)
meas tran t_last2 when err=$&band cross=last
let settle2_ns = (t_last2-t_start)*1e9
let step2_mv = (y2-y2_end)*1e3
let error2_lsb = (y2-vcm_cs-(vrefh_cs-vrefl_cs)/4)/lsb
echo "settle2_ns = $&settle2_ns"
echo "step2_mv = $&step2_mv"
echo "error2_lsb = $&error2_lsb"

* CYCLE 10, BIT 0
let t_start = 10*period+period/2+1e-9
let t_end = 11*period-1.7e-9
let t_hold = 11*period+period/2-3e-9
meas tran y3_end find v(dac_out) at=$&t_end
meas tran y3 find v(dac_out) at=$&t_hold
let err = abs(v(dac_out)-y3_end)*(time gt t_start)*(time lt t_end)
meas tran t_last3 when err=$&band cross=last
let settle3_ns = (t_last3-t_start)*1e9
let step3_mv = (y3-y3_end)*1e3
let error3_lsb = (y3-vcm_cs-(vrefh_cs-vrefl_cs)/8)/lsb
echo "settle3_ns = $&settle3_ns"
echo "step3_mv = $&step3_mv"
echo "error3_lsb = $&error3_lsb"
.endc

.end

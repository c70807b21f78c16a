Loop probe check on a behavioural op-amp with a known loop gain

* TWO-POLE OP-AMP WITH OUTPUT RESISTANCE
* A1 = 1000 with its pole at 10 kHz, A2 = 10 with its pole at 100 MHz, then a buffer and 1 kohm.
g1 0 n1 0 sum 1m
r1 n1 0 1meg
c1 n1 0 15.9155p
g2 0 n2 n1 0 1m
r2 n2 0 10k
c2 n2 0 159.155f
e3 n3 0 n2 0 1
ro n3 ox 1k

* PROBE
vt out ox dc 0 ac 0
it 0 out dc 0 ac 0

* FEEDBACK AND LOAD
* beta = cf/(cf + cin) = 0.5, and out sees cl plus the series pair, 2 pF in all.
cf out sum 1p
cin sum 0 1p
cl out 0 1.5p
rdc sum 0 1g

.control
save ox out sum vt#branch
alter vt acmag=1
alter it acmag=0
ac dec 200 1k 10g
set pv = $curplot
alter vt acmag=0
alter it acmag=1
ac dec 200 1k 10g

* PROBE ARITHMETIC OF THE LOOP BENCHES
let t_voltage = -{$pv}.v(ox)/{$pv}.v(out)
let t_current = vt#branch/(1-vt#branch)
let loop_gain = (t_voltage*t_current-1)/(t_voltage+t_current+2)
let tmag = mag(loop_gain)
let tph = 180*cph(loop_gain)/pi
let beta = {$pv}.v(sum)/{$pv}.v(out)
let amag = mag(loop_gain/beta)
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
meas ac fu when amag=1 fall=1
let bmag = mag(beta)
meas ac b0 find bmag at=1e6

* SINGLE VOLTAGE INJECTION
* ox over -sum with the voltage probe alone, the figure that the loop benches used to print
let smag = mag({$pv}.v(ox)/(-{$pv}.v(sum)))
meas ac fs when smag=1 fall=1

* THE SAME LOOP BY ITS EQUATION
* T = beta A1 A2 / ((1 + s/p1)(1 + s/p2)(1 + s ro c_out)), with c_out = 2 pF
let f = real(frequency)
let ideal = 0.5*1e4/((1+j(f/1e4))*(1+j(f/1e8))*(1+j(f*2*pi*1e3*2e-12)))
let imag_t = mag(ideal)
let iph = 180*cph(ideal)/pi
let iamp = mag(ideal/0.5)
meas ac fc_eq when imag_t=1 fall=1
meas ac phc_eq find iph at=fc_eq
meas ac fu_eq when iamp=1 fall=1
* single injection: A + ro/(z_out beta), A without ro
let single = 1e4/((1+j(f/1e4))*(1+j(f/1e8))) + 1e3*j(2*pi*f*2e-12)/0.5
let smag_eq = mag(single)
meas ac fs_eq when smag_eq=1 fall=1

let loop_mhz = fc/1e6
let loop_eq_mhz = fc_eq/1e6
let pm = 180+phc
let pm_eq = 180+phc_eq
let amp_mhz = fu/1e6
let amp_eq_mhz = fu_eq/1e6
let single_mhz = fs/1e6
let single_eq_mhz = fs_eq/1e6
echo "probe_loop_crossover_mhz = $&loop_mhz"
echo "equation_loop_crossover_mhz = $&loop_eq_mhz"
echo "probe_pm_deg = $&pm"
echo "equation_pm_deg = $&pm_eq"
echo "probe_amp_crossover_mhz = $&amp_mhz"
echo "equation_amp_crossover_mhz = $&amp_eq_mhz"
echo "probe_feedback = $&b0"
echo "single_injection_crossover_mhz = $&single_mhz"
echo "equation_single_injection_crossover_mhz = $&single_eq_mhz"
.endc
.end

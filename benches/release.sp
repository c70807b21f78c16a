Current into out while released, operating points in Off and in Waking
.include cells/gcdac_core.spice
.include cells/gcdac_trackhold.spice
.include cells/gcdac_analog.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vrefh_src vrefh_s 0 {vrefh}
rrefh vrefh_s vrefh 200
vrefl_src vrefl_s 0 {vrefl}
rrefl vrefl_s vrefl 200
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 200

* CONTROLS THROUGH KIT DRIVERS
* The sequencer's outputs as its RTL holds them in Off and in Waking: dbit, rst_cyc, track, soft and
* drive low, sel kept (low here). clk rests high, so in Waking the core sits in phase 1 with its
* op-amp on and the latches of sel and drive are transparent, which gives them one operating point.
* pd is the only control that differs between the two states.
.param pdv=1
vlow low_s 0 0
vpd pd_s 0 {pdv*vdd}
vhigh high_s 0 {vdd}
xclk_drv clk high_s vdd_drv 0 sg13g2_buf_4
xbit_drv dbit low_s vdd_drv 0 sg13g2_buf_1
xrst_drv rst_cyc low_s vdd_drv 0 sg13g2_buf_1
xtrack_drv track low_s vdd_drv 0 sg13g2_buf_1
xsel_drv sel low_s vdd_drv 0 sg13g2_buf_1
xsoft_drv soft low_s vdd_drv 0 sg13g2_buf_1
xdrive_drv drive low_s vdd_drv 0 sg13g2_buf_1
xpd_drv pd pd_s vdd_drv 0 sg13g2_buf_1
xtrim0_drv trim0 low_s vdd_drv 0 sg13g2_buf_1
xtrim1_drv trim1 low_s vdd_drv 0 sg13g2_buf_1
xtrim2_drv trim2 low_s vdd_drv 0 sg13g2_buf_1
xtrim3_drv trim3 pd_s vdd_drv 0 sg13g2_buf_1

* CHANNEL WITH ITS BIAS, OUT FORCED
xdut clk dbit rst_cyc track sel soft drive pd trim0 trim1 trim2 trim3 vrefh vrefl vcm ib_dac ib_hold out vdd 0
+ gcdac_analog
xbias ib_dac ib_hold pd vdd 0 gcdac_bias
.param vout=0.3
vforce out 0 {vout}

* OPERATING POINT
* Nodes that every switch leaves floating (the hold caps, hsum's island, the core's plates, the
* Miller capacitor's plate) have no DC path. 1e10 ohm on every node lets the solver find a point at
* every corner (1e12 failed at tt and ss_cold), and it adds at most 0.09 nA to out.
.option rshunt=1e10
* The dbit latch closes in phase 1 and has two operating points. It is started at 0, which leaves
* zero's switch closed, as the sequencer's dbit low gives it.
.nodeset v(xdut.xclockgen.dbl)=0

.control
* Four operating points: Off and Waking, out forced to 0.3 V and to 0.9 V. leak_na is the size of the
* current into out in nA, printed once for each. A point that does not converge leaves no vector and
* ends the run, and a point whose controls are not where the state puts them prints 999.
let cases = 0
foreach state 1 0
  foreach level 0.3 0.9
    alterparam pdv = $state
    alterparam vout = $level
    reset
    op
    let into = -i(vforce)*1e9
    let vsup = v(vdd)
    let ok = (v(xdut.hold_on) lt 0.1*vsup) and (v(xdut.hold_on_b) gt 0.9*vsup)
    if $state = 1
      let ok = ok and (v(xdut.en) lt 0.1*vsup) and (v(xbias.ngate) lt 0.05)
    else
      let ok = ok and (v(xdut.en) gt 0.9*vsup) and (v(xbias.ngate) gt 0.2)
    end
    let size = abs(into)
    if ok = 0
      let size = 999
      echo "controls off their state at pd=$state"
    end
    echo "pd=$state out=$level current into out $&into nA"
    echo "leak_na = $&size"
    let cases = cases + 1
  end
end
echo "cases = $&cases"
.endc
.end

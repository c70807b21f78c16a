GelCycleDAC clock generator timing and current

.param tper={1/fclk}
.param skew=0.4n
.param tedge=0.1n
.param tstop={tper*15+10n}
.csparam vsup={vdd}
.csparam period={1/fclk}
.csparam tstop={tper*15+10n}

* SUPPLIES
* Both ramp up from 0 V and the transient starts with every node at 0 V (uic), so the
* latches settle in the warm-up cycles. The clock generator has its own source, so idd_ua leaves out
* the bench buffers.
vdd vdd 0 pwl(0 0 5n {vdd})
vcg vdd_cg 0 pwl(0 0 5n {vdd})

* CLOCK
* Cycle k starts at the rising edge tper*(k+0.5). Cycles 0 and 1 warm up.
vclk clk_src 0 pulse(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
xb clk_buf clk_src vdd 0 sg13g2_buf_4

* CONTROLS
* Conversion cycle 0 in cycles 2, 6 and 9; track in 5 (cap b) and 8 (cap a).
* dbit moves after falling edges, the others after rising edges, each a skew late.
vdbit dbit_src 0 pwl(0 0
+ {tper*3+skew} 0 {tper*3+skew+tedge} {vdd}
+ {tper*4+skew} {vdd} {tper*4+skew+tedge} 0
+ {tper*5+skew} 0 {tper*5+skew+tedge} {vdd}
+ {tper*6+skew} {vdd} {tper*6+skew+tedge} 0
+ {tper*7+skew} 0 {tper*7+skew+tedge} {vdd}
+ {tper*9+skew} {vdd} {tper*9+skew+tedge} 0
+ {tper*10+skew} 0 {tper*10+skew+tedge} {vdd}
+ {tper*11+skew} {vdd} {tper*11+skew+tedge} 0)
vrst rst_src 0 pwl(0 0
+ {tper*2.5+skew} 0 {tper*2.5+skew+tedge} {vdd}
+ {tper*3.5+skew} {vdd} {tper*3.5+skew+tedge} 0
+ {tper*6.5+skew} 0 {tper*6.5+skew+tedge} {vdd}
+ {tper*7.5+skew} {vdd} {tper*7.5+skew+tedge} 0
+ {tper*9.5+skew} 0 {tper*9.5+skew+tedge} {vdd}
+ {tper*10.5+skew} {vdd} {tper*10.5+skew+tedge} 0)
vtrack track_src 0 pwl(0 0
+ {tper*5.5+skew} 0 {tper*5.5+skew+tedge} {vdd}
+ {tper*6.5+skew} {vdd} {tper*6.5+skew+tedge} 0
+ {tper*8.5+skew} 0 {tper*8.5+skew+tedge} {vdd}
+ {tper*9.5+skew} {vdd} {tper*9.5+skew+tedge} 0)
vsel sel_src 0 pwl(0 0
+ {tper*6.5+skew} 0 {tper*6.5+skew+tedge} {vdd}
+ {tper*9.5+skew} {vdd} {tper*9.5+skew+tedge} 0
+ {tper*14.5+skew} 0 {tper*14.5+skew+tedge} {vdd})
vsoft soft_src 0 pwl(0 0
+ {tper*6.5+skew} 0 {tper*6.5+skew+tedge} {vdd}
+ {tper*7.5+skew} {vdd} {tper*7.5+skew+tedge} 0
+ {tper*9.5+skew} 0 {tper*9.5+skew+tedge} {vdd}
+ {tper*10.5+skew} {vdd} {tper*10.5+skew+tedge} 0
+ {tper*14.5+skew} 0 {tper*14.5+skew+tedge} {vdd})
xbd dbit dbit_src vdd 0 sg13g2_buf_1
xbr rst_cyc rst_src vdd 0 sg13g2_buf_1
xbt track track_src vdd 0 sg13g2_buf_1
xbs sel sel_src vdd 0 sg13g2_buf_1
xbf soft soft_src vdd 0 sg13g2_buf_1

* POWER-DOWN AND RELEASE
* Running until cycle 11. pd rises inside cycle 11's phase 1 with drive falling a skew later, as the
* sequencer's asynchronous set gives it, and falls at the start of cycle 12's phase 2. The wake-up's
* first swap comes at the edge that starts cycle 14, where sel rises and drive rises with it. Cap a
* held before Off, so its top and full switches must stay open from pd rising to the end.
vpd pd_src 0 pwl(0 0 {tper*11.6} 0 {tper*11.6+tedge} {vdd} {tper*13} {vdd} {tper*13+tedge} 0)
vdrive drive_src 0 pwl(0 {vdd} {tper*11.6+skew} {vdd} {tper*11.6+skew+tedge} 0
+ {tper*14.5+skew} 0 {tper*14.5+skew+tedge} {vdd})
xbpd pd pd_src vdd 0 sg13g2_buf_1
xbdr drive drive_src vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
xcg clk_buf dbit rst_cyc track sel soft drive pd p1e one one_b zero zero_b p2e p2 p2_b rste
+ trke_a trk_a trk_a_b trke_b trk_b trk_b_b top_a top_b soft_a soft_a_b soft_b soft_b_b
+ full_a full_a_b full_b full_b_b en en_b hold_on hold_on_b vdd_cg 0 gcdac_clockgen

* LOADS
* Gate charge of each switch as sized in the array and the hold, plus 10 fF of wiring.
* The PMOS of one sees 0.9 V at its source, so it has the largest load.
xl1 p1e 0 cparasitic c=15f
xl2 one 0 cparasitic c=15f
xl3 one_b 0 cparasitic c=35f
xl4 zero 0 cparasitic c=25f
xl5 zero_b 0 cparasitic c=15f
xl6 p2e 0 cparasitic c=15f
xl7 p2 0 cparasitic c=25f
xl8 p2_b 0 cparasitic c=30f
xl9 rste 0 cparasitic c=15f
xl10 trke_a 0 cparasitic c=15f
xl11 trk_a 0 cparasitic c=25f
xl12 trk_a_b 0 cparasitic c=30f
xl13 trke_b 0 cparasitic c=15f
xl14 trk_b 0 cparasitic c=25f
xl15 trk_b_b 0 cparasitic c=30f
xl16 top_a 0 cparasitic c=15f
xl17 top_b 0 cparasitic c=15f
xl18 soft_a 0 cparasitic c=20f
xl19 soft_a_b 0 cparasitic c=25f
xl20 soft_b 0 cparasitic c=20f
xl21 soft_b_b 0 cparasitic c=25f
xl22 full_a 0 cparasitic c=25f
xl23 full_a_b 0 cparasitic c=30f
xl24 full_b 0 cparasitic c=25f
xl25 full_b_b 0 cparasitic c=30f
xl26 en 0 cparasitic c=12f
xl27 en_b 0 cparasitic c=12f
xl28 hold_on 0 cparasitic c=25f
xl29 hold_on_b 0 cparasitic c=70f

.control
save v(clk_buf) i(vcg) v(p1e) v(one) v(one_b) v(zero) v(zero_b) v(p2e) v(p2) v(p2_b) v(rste)
+ v(trke_a) v(trk_a) v(trk_a_b) v(trke_b) v(trk_b) v(trk_b_b) v(top_a) v(top_b)
+ v(soft_a) v(soft_a_b) v(soft_b) v(soft_b_b) v(full_a) v(full_a_b) v(full_b) v(full_b_b)
+ v(xcg.n1) v(xcg.e2) v(xcg.n2) v(xcg.dbl) v(xcg.rcl) v(xcg.trl) v(xcg.sell)
+ v(en) v(en_b) v(hold_on) v(hold_on_b) v(pd)
* A 0.2 ns step limit gives the figures of a 0.1 ns one within 0.5 %.
tran 10p $&tstop 0 200p uic

* PHASE ENVELOPES
* A switch counts by its gate voltage, or for a PMOS by vdd less its gate voltage.
* The envelope of a kind of switch is the largest of them.
define hi(a, b) ((a) + (b) + abs((a) - (b))) / 2
define lo(a, b) ((a) + (b) - abs((a) - (b))) / 2
let half = vsup / 2
let on1e = v(p1e)
let on1n = hi(hi(v(one), v(zero)), hi(vsup - v(one_b), vsup - v(zero_b)))
let on2e = hi(hi(v(p2e), v(rste)), hi(v(trke_a), v(trke_b)))
let on2n = hi(hi(v(p2), vsup - v(p2_b)), hi(hi(v(trk_a), vsup - v(trk_a_b)), hi(v(trk_b), vsup - v(trk_b_b))))
let on1 = hi(on1e, on1n)
let on2 = hi(on2e, on2n)

* GAP AND LEAD
* Searched from each source clock edge of cycles 2 to 10
let gap = 1
let lead = 1
let misses = 0
let k = 2
while k <= 10
  let rise_at = period * (k + 0.5)
  let fall_at = period * (k + 1)

  let t_off = -1
  let t_on = -1
  meas tran t_off when on2=$&half fall=1 td=$&rise_at
  meas tran t_on when on1=$&half rise=1 td=$&rise_at
  if t_off < 0 or t_on < 0
    let misses = misses + 1
  end
  let gap = lo(gap, t_on - t_off)

  let t_off = -1
  let t_on = -1
  meas tran t_off when on1=$&half fall=1 td=$&fall_at
  meas tran t_on when on2=$&half rise=1 td=$&fall_at
  if t_off < 0 or t_on < 0
    let misses = misses + 1
  end
  let gap = lo(gap, t_on - t_off)

  let t_early = -1
  let t_normal = -1
  meas tran t_early when on2e=$&half fall=1 td=$&rise_at
  meas tran t_normal when on2n=$&half fall=1 td=$&rise_at
  if t_early < 0 or t_normal < 0
    let misses = misses + 1
  end
  let lead = lo(lead, t_normal - t_early)

  let t_early = -1
  let t_normal = -1
  meas tran t_early when on1e=$&half fall=1 td=$&fall_at
  meas tran t_normal when on1n=$&half fall=1 td=$&fall_at
  if t_early < 0 or t_normal < 0
    let misses = misses + 1
  end
  let lead = lo(lead, t_normal - t_early)

  let k = k + 1
end

* GATE EDGES
* First rising and falling edge of every output after the warm-up, 10 to 90 %.
let edge = 0
let low = vsup * 0.1
let high = vsup * 0.9
let start = period * 2.5
foreach node p1e one one_b zero zero_b p2e p2 p2_b rste trke_a trk_a trk_a_b trke_b trk_b trk_b_b top_a top_b soft_a soft_a_b soft_b soft_b_b full_a full_a_b full_b full_b_b
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise trig v($node) val=$&low td=$&start rise=1 targ v($node) val=$&high td=$&start rise=1
  meas tran t_fall trig v($node) val=$&high td=$&start fall=1 targ v($node) val=$&low td=$&start fall=1
  if t_rise < 0 or t_fall < 0
    let misses = misses + 1
    echo "no full edge on $node"
  end
  let edge = hi(edge, hi(t_rise, t_fall))
end

* HOLD SWAPS
* Swap to cap b in cycle 6 and back to cap a in cycle 9. bbm is the time from the last
* outgoing top or full switch opening to the incoming top plate joining, soft_lag the
* time from there to the incoming soft switch closing.
let bbm = 1
let soft_lag = 1
let swap_at = period * 6.5
let t_top = -1
let t_full = -1
let t_full_b = -1
let t_in = -1
let t_soft = -1
meas tran t_top when v(top_a)=$&half fall=1 td=$&swap_at
meas tran t_full when v(full_a)=$&half fall=1 td=$&swap_at
meas tran t_full_b when v(full_a_b)=$&half rise=1 td=$&swap_at
meas tran t_in when v(top_b)=$&half rise=1 td=$&swap_at
meas tran t_soft when v(soft_b)=$&half rise=1 td=$&swap_at
if t_top < 0 or t_full < 0 or t_full_b < 0 or t_in < 0 or t_soft < 0
  let misses = misses + 1
end
let bbm = lo(bbm, t_in - hi(hi(t_top, t_full), t_full_b))
let soft_lag = lo(soft_lag, t_soft - t_in)

let swap_at = period * 9.5
let t_top = -1
let t_full = -1
let t_full_b = -1
let t_in = -1
let t_soft = -1
meas tran t_top when v(top_b)=$&half fall=1 td=$&swap_at
meas tran t_full when v(full_b)=$&half fall=1 td=$&swap_at
meas tran t_full_b when v(full_b_b)=$&half rise=1 td=$&swap_at
meas tran t_in when v(top_a)=$&half rise=1 td=$&swap_at
meas tran t_soft when v(soft_a)=$&half rise=1 td=$&swap_at
if t_top < 0 or t_full < 0 or t_full_b < 0 or t_in < 0 or t_soft < 0
  let misses = misses + 1
end
let bbm = lo(bbm, t_in - hi(hi(t_top, t_full), t_full_b))
let soft_lag = lo(soft_lag, t_soft - t_in)

* DELAYS OF THE COMMAND BENCHES
* measure/deck.py times the switch gates from clk edges with these. start is clk (at the clock
* generator's pin) to the early gates of the ending phase falling, on2e after a rising edge and on1e
* after a falling one, averaged over cycles 2 to 10. latch is the normal phase-2 gates falling to the
* outgoing top switch opening at each swap, pre the incoming soft switch opening to its full switch
* closing a cycle after each swap, each averaged over the two swaps.
let start_sum = 0
let k = 2
while k <= 10
  let rise_at = period * (k + 0.5)
  let fall_at = period * (k + 1)
  let t_clk = -1
  let t_gate = -1
  meas tran t_clk when v(clk_buf)=$&half rise=1 td=$&rise_at
  meas tran t_gate when on2e=$&half fall=1 td=$&rise_at
  if t_clk < 0 or t_gate < 0
    let misses = misses + 1
  end
  let start_sum = start_sum + t_gate - t_clk
  let t_clk = -1
  let t_gate = -1
  meas tran t_clk when v(clk_buf)=$&half fall=1 td=$&fall_at
  meas tran t_gate when on1e=$&half fall=1 td=$&fall_at
  if t_clk < 0 or t_gate < 0
    let misses = misses + 1
  end
  let start_sum = start_sum + t_gate - t_clk
  let k = k + 1
end
let start_delay = start_sum / 18

let t_normal = -1
let t_top = -1
let swap_at = period * 6.5
meas tran t_normal when on2n=$&half fall=1 td=$&swap_at
meas tran t_top when v(top_a)=$&half fall=1 td=$&swap_at
if t_normal < 0 or t_top < 0
  let misses = misses + 1
end
let latch = (t_top - t_normal) / 2
let t_normal = -1
let t_top = -1
let swap_at = period * 9.5
meas tran t_normal when on2n=$&half fall=1 td=$&swap_at
meas tran t_top when v(top_b)=$&half fall=1 td=$&swap_at
if t_normal < 0 or t_top < 0
  let misses = misses + 1
end
let latch = latch + (t_top - t_normal) / 2

let t_soft = -1
let t_full = -1
let after_at = period * 7.5
meas tran t_soft when v(soft_b)=$&half fall=1 td=$&after_at
meas tran t_full when v(full_b)=$&half rise=1 td=$&after_at
if t_soft < 0 or t_full < 0
  let misses = misses + 1
end
let pre = (t_full - t_soft) / 2
let t_soft = -1
let t_full = -1
let after_at = period * 10.5
meas tran t_soft when v(soft_a)=$&half fall=1 td=$&after_at
meas tran t_full when v(full_a)=$&half rise=1 td=$&after_at
if t_soft < 0 or t_full < 0
  let misses = misses + 1
end
let pre = pre + (t_full - t_soft) / 2

* SUPPLY CURRENT
* Eight whole cycles with two cap swaps.
let from_at = period * 2.5
let to_at = period * 10.5
let i_avg = 1
meas tran i_avg avg i(vcg) from=$&from_at to=$&to_at
if i_avg > 0
  let misses = misses + 1
end

* CONTROL TIMING
* A latched control that moves while the phase it gates is above 10 % of vdd counts once.
* Counting starts at cycle 2 because the latches settle at random during the power-up ramp.
let n = length(time)
let awake = vsup * 0.1
let counted = time ge start
let c = v(xcg.dbl) gt half
let ph = (v(xcg.n1) gt awake) and counted
let violations = mean(abs(c[1, n - 1] - c[0, n - 2]) * ph[1, n - 1]) * (n - 1)
let ph = ((v(xcg.e2) gt awake) or (v(xcg.n2) gt awake)) and counted
let c = v(xcg.rcl) gt half
let violations = violations + mean(abs(c[1, n - 1] - c[0, n - 2]) * ph[1, n - 1]) * (n - 1)
let c = v(xcg.trl) gt half
let violations = violations + mean(abs(c[1, n - 1] - c[0, n - 2]) * ph[1, n - 1]) * (n - 1)
let c = v(xcg.sell) gt half
let violations = violations + mean(abs(c[1, n - 1] - c[0, n - 2]) * ph[1, n - 1]) * (n - 1)

* OFF STATE AND RELEASE
* From 5 ns after pd rises until it falls, every NMOS switch gate, hold_on and en must stay below
* 10 % of vdd and every PMOS gate, hold_on_b and en_b above 90 %, whatever clk does. From pd rising
* to the end, cap a (the cap that held before Off) must never see its top or full switch close, and
* after the first swap cap b's top switch must close. Each output that breaks this counts once.
let off_errors = 0
let off_from = period * 11.6 + 5n
let off_to = period * 13
foreach node p1e one zero p2e p2 rste trke_a trk_a trke_b trk_b top_a top_b soft_a soft_b full_a full_b hold_on en
  let peak = 1
  meas tran peak max v($node) from=$&off_from to=$&off_to
  if peak > low
    let off_errors = off_errors + 1
    echo "$node on in Off"
  end
end
foreach node one_b zero_b p2_b trk_a_b trk_b_b soft_a_b soft_b_b full_a_b full_b_b hold_on_b en_b
  let dip = 0
  meas tran dip min v($node) from=$&off_from to=$&off_to
  if dip < high
    let off_errors = off_errors + 1
    echo "$node on in Off"
  end
end
let off_start = period * 11.6 + 5n
let end_at = tstop - 1n
foreach node top_a full_a
  let peak = 1
  meas tran peak max v($node) from=$&off_start to=$&end_at
  if peak > low
    let off_errors = off_errors + 1
    echo "$node closed after Off"
  end
end
let peak = 0
let swap_at = period * 14.5
meas tran peak max v(top_b) from=$&swap_at to=$&end_at
if peak < high
  let off_errors = off_errors + 1
  echo "top_b open after the first swap"
end

* FIGURES
* A missed measure leaves a figure that fails every bound.
if misses > 0
  echo "measures missed: $&misses"
  let gap = 0
  let lead = 0
  let edge = 1
  let violations = 99
  let i_avg = 1
  let bbm = 0
  let soft_lag = 0
  let start_delay = -1
  let latch = -1
  let pre = -1
  let off_errors = 99
end
let gap_ns = gap * 1e9
let lead_ns = lead * 1e9
let edge_ns = edge * 1e9
let idd_ua = -i_avg * 1e6
let bbm_ns = bbm * 1e9
let soft_lag_ns = soft_lag * 1e9
echo "gap_ns = $&gap_ns"
echo "lead_ns = $&lead_ns"
echo "edge_ns = $&edge_ns"
echo "idd_ua = $&idd_ua"
echo "violations = $&violations"
echo "bbm_ns = $&bbm_ns"
echo "soft_lag_ns = $&soft_lag_ns"
let start_ns = start_delay * 1e9
let latch_ns = latch * 1e9
let pre_ns = pre * 1e9
echo "start_ns = $&start_ns"
echo "latch_ns = $&latch_ns"
echo "pre_ns = $&pre_ns"
echo "off_errors = $&off_errors"
.endc

.end

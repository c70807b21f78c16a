Design review
=============

The plan was read by reviewers who had no part in it, each working concrete
cases through it by hand. Every finding below was checked against the plan and
the kit's figures before the fix went in. The last column names the bench or
run of this repository that covers the case, or the part of the work that will.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 2.1 fF trim step on a 500 fF plate is 0.53 LSB, so a sign-only search
       can leave a whole step of midscale DNL, and code 8 gave a ratio of 1.035.
     - serious
     - Cs = Cf = 1 pF, eight fixed units on Cs, binary trim of 15 units on Cf.
       A step is 0.26 LSB and code 8 balances the plates.
     - ``ratio`` (midscale DNL at trim 0 and 15, ``trim_ok``), ``codes``
       (``dnl_mid`` after the four-step search)
   * - R2
     - Trim units parked on the Cs top plate add about 15 fF there, and the
       offset ratio 1 + Cp/Cs exceeds 1.005.
     - serious
     - Trim moved to Cf with NMOS switches on the summing-node side, off units
       parked on vcm. The Cs top plate carries only its two NMOS switches.
     - ``offset`` (``offset_attenuation``, two copies of the macro at vcm
       0.3 V and 0.31 V, on the extracted core). Extracted stray of the top
       plate: 1.06 fF of wiring beside Cs's own bottom plate
       (doc/notes/floorplan.md).
   * - R3
     - The bit changed on falling clk while the phase 1 switches were still
       closing, so a bit switch could flip inside phase 1.
     - serious
     - Controls change only while the phase they gate is low. The clock
       generator re-times each in a latch transparent in the opposite phase.
     - ``clockgen`` (``violations`` at tt, in CI). The run at ff, 1.32 V,
       -40 C is a crossing run outside CI, recorded in doc/notes/crossings.md
       once made.
   * - R4
     - No output error budget, so offsets and switch charge alone could exceed
       the 1.17 mV of ``final_01``.
     - serious
     - An error table per row and a named read point for every figure.
     - ``macro`` (``final_01``, ``climb_ff``, ``first_cycle_01``), ``codes``
       (``code_error``)
   * - R5
     - At the hold swap the incoming capacitor drives the hold op-amp input to
       about -0.3 V on a 0x00 to 0xFF step, so off NMOS switches conduct.
     - serious
     - The incoming top plate joins the summing node first, the bottom plate
       reaches out through 20 kohm of rppd, and the full switch closes one
       cycle later.
     - ``macro``, swaps from power-up to 0xFF and to 0x01 (own row
       ``hold_excursion``). With the soft path alone the excursion was 0.23 to
       0.35 V. With the hold's own compensation and 1.4 pF on hsum (R20) it is
       129 to 139 mV. A second fault at the swap (the outgoing full switch
       opened before the top switch) is fixed, see doc/notes/hold_swap.md.
   * - R6
     - Reading the ratio from the first-cycle step folds in the pedestal c,
       and finite gain scales b and not a, an error of about 0.12 LSB.
     - serious
     - Reset and bits 1, 0, 0 give a, b and c at each trim code.
     - ``ratio`` (a, b and c printed at trim 0 and 15). Agreement with
       ``codes`` within 0.05 LSB is recorded in doc/notes/ratio_vs_codes.md.
       The model fits the capacitor ratio, gain and pedestals separately at
       each corner (``model``, doc/notes/model.md).
   * - R7
     - The reset switch across Cf holds up to 0.6 V for a conversion at
       ff_hot, and its leakage moves dac_out.
     - moderate
     - NMOS reset switch with its gate at 0 V, leakage budget 0.05 LSB per
       conversion at ff_hot.
     - ``codes`` at ff_hot (``code_error`` at 0xFF)
   * - R8
     - A minimum-length transmission gate passing 0.6 V at ss_cold has both
       halves near threshold, so 2 kohm is out of reach.
     - serious
     - Output-side switches budgeted at 4 kohm at ss_cold, with a channel
       length chosen from the kit's threshold against length.
     - ``tgate`` at ss_cold (``ron_max_kohm``), ``dac_loop`` and ``th_loop``
       at 0.3, 0.6 and 0.9 V
   * - R9
     - The CPU budget was about half the real one, and sixteen codes in one
       deck exceed the 30-minute run limit.
     - serious
     - ``codes`` is a command bench with parallel jobs, both offset cases
       share one run, and time steps come from an accuracy check.
     - CPU times in doc/notes/cpu.md, and R19 below.
   * - R10
     - One op-amp serves both loops and the hold load of about 2.3 pF sets its
       size, so 180 uA gave too little phase margin at ff_hot.
     - moderate
     - 200 uA per op-amp, 500 uA for the macro against the 700 uA limit.
     - ``dac_loop``, ``th_loop``, ``macro`` (``supply_current``)
   * - R11
     - Reset synchroniser, validity of out after power-up, load during busy
       and the start-up ramps were left open.
     - moderate
     - Two-flop synchroniser, out valid 250 ns after the first busy fall, load
       during busy ignored, rst_n held 2 us after vdd reaches 1.08 V, start-up
       at 1 us and 1 ms ramps.
     - rtl/gcdac_sequencer_tb.sv (``make rtl-test``), the logic bench and
       reset test around the model (``logic``), ``startup``
   * - R12
     - After a single load nothing refreshes the hold capacitor. 10 pA of
       leakage on 1 pF moves out by 1 LSB in 0.23 ms, and a saturated hold
       op-amp then spoils the next swap.
     - serious
     - The sequencer reconverts the latched code with busy low whenever no
       load is pending, so out is refreshed every 1.125 us. A load aborts a
       refresh and starts cycle 0.
     - rtl/gcdac_sequencer_tb.sv (single load then refresh). The long idle
       case on transistors (``make long-idle``, one load then 50 us at
       ff_hot) held out to -0.03 LSB and found the first-refresh kick listed
       in signoff/pending (doc/notes/refresh.md).
   * - R13
     - The drawn core is never extracted whole, so a missing or swapped wire
       between the op-amp and the array passes both leaf LVS runs, and
       coupling between the summing node and dac_out adds directly to Cf
       (2.1 fF is 0.26 LSB).
     - serious
     - gcdac_core becomes a drawn cell with its own DRC, LVS and extraction,
       and ``codes`` runs on that extracted netlist.
     - ``signoff run signoff/gcdac_core.toml`` (DRC, LVS of the whole core,
       extraction, row ``core_offset``). Every bench of signoff/gelcycledac.toml
       that holds the core (dac_loop, ratio, codes, zero, macro, offset,
       refresh) simulates that extraction, in the clean-clone CI run of
       4dfb767 (doc/notes/cpu.md): DRC and LVS clean, dnl_mid -0.083 to
       +0.009 LSB and code_error within 0.143 LSB at the three corners. sum to
       dac_out is 28.9 fF, most of it the Cf rings, and is taken up by the
       trim (doc/notes/floorplan.md).
   * - R14
     - A hold swap with an unchanged code (two conversions of 0xFF, trim 8)
       moves out by -24.3 mV (10 LSB) 9.6 ns after the edge at tt, -20.6 mV
       at ss_cold and -26.2 mV at ff_hot. Both plates of the incoming cap
       float when the tracking gate opens and jump together (ta 0.300 to
       0.486 V, ba 0.894 to 1.086 V), hsum steps +45 mV when the top plate
       joins it, and the refresh repeats this at 889 kHz.
     - serious
     - The outgoing top switch opens before the outgoing full switch, so
       hsum is cut off at vcm. The hold op-amp's own compensation and
       1.4 pF from hsum to the hold reference divide the step that the
       floating pair brings to hsum. The hold reference is cut off from the
       vcm pin and held while the idle cap tracks, and the tracking, full and
       soft switches are as small as their jobs allow (doc/notes/hold_swap.md).
       The bottom-plate-first order planned there was not needed and is not
       built. The droop at ff_hot needs a refresh every conversion
       (doc/notes/refresh.md).
     - ``refresh`` (own row ``refresh_step``, 0x00 and 0xFF at every
       corner), met on the schematic: +0.594 and -0.571 LSB at tt, -0.428
       and -0.725 at ss_cold, +0.755 and -0.524 at ff_hot (R36)
   * - R15
     - In the soft state (feedback through 20 kohm and the incoming cap) the
       hold loop has 35.5 to 46.6 degrees of phase margin over the corners,
       and a full-scale swap overshoots to 1.070 V at tt and 1.090 V at
       ff_hot. th_loop judged only the hold state, on a device-for-device
       copy of the hold cell.
     - serious
     - The hold op-amp keeps the cell of the DAC op-amp with its own Miller
       capacitor (1.6 pF) and nulling resistor (about 6 kohm) as instance
       parameters, and hsum carries 1.4 pF to vcm. th_loop instantiates the
       real cells with the probe between the hold op-amp and out, and prints
       pm_hold_deg for both states at three levels.
     - ``th_loop`` (``th_pm_hold``), and the planted fault
       ``hold_compensation_missing`` that drops the instance parameters
   * - R16
     - At ff, 1.32 V, -40 C the hold loop has 54.5 to 58 degrees (58.2 at
       ss, -40 C with bcs passives), the DAC loop 60.08 degrees in reset,
       and ugb_phase2 reads 57.6 MHz at ss, 1.08 V, 85 C.
     - serious
     - The same compensation. Each loop row also runs at -40 C and 85 C at
       every corner, which covers ss hot and ff 1.32 V cold.
     - Own rows ``th_pm_hold_ends``, ``pm_phase1_ends``, ``pm_phase2_ends``,
       ``pm_reset_ends`` and the ``ugb_*_ends`` rows. The passive crossings
       are recorded in doc/notes/crossings.md.
   * - R17
     - The UGB figure v(ox)/(-v(sum)) around one voltage injection equals
       A + Zout/(Zload beta), neither the loop gain nor the loaded op-amp's
       gain: 57.6 MHz printed against a 52.8 MHz loop crossover and a
       66.1 MHz loaded-gain crossover at ss, 1.08 V, 85 C in phase 2.
     - serious
     - T from both injections, pm from T, ugb as the crossover of T over the
       feedback factor taken from the network, each figure named in the
       bench. The probe reproduces a behavioural loop of known gain.
     - ``dac_loop``, ``th_loop``. ``make probe-check`` (outside CI,
       doc/notes/loop_probe.md).
   * - R18
     - The start-up bench started every node at 0 V, which turns the PMOS
       mirror fully on, and with the start-up pull-down disabled it still
       reported 10.13 uA and 3 ns at tt.
     - serious
     - The bench starts from the zero-current state (pgate and degen at vdd,
       ngate at 0, held while the operating point is solved, supply at
       0.3 V), counts from the end of the ramp without clamping, and prints a
       failing figure when the reference does not reach 5 to 20 uA.
     - ``startup`` at every corner. ``make startup-without-kick`` (outside
       CI) shows that the bench fails without the pull-down at ss_cold and
       that the reference starts from leakage alone at ff_hot
       (doc/notes/bias.md).
   * - R19
     - The whole CI took 446 CPU minutes, beyond a 2-core machine's
       120 minutes.
     - serious
     - ratio, zero and codes run gcdac_core, gcdac_bias and the hold with
       kit inverters on the switch gates, from an operating point. The macro
       bench runs two conversions in 25 cycles and the offset bench 28, both
       at reltol=1e-3. The opamp and array benches left CI for
       benches/design.toml.
     - One whole ``.ci/run`` timed with /usr/bin/time (doc/notes/cpu.md)

Review of the hold and refresh change
-------------------------------------

The change to the hold (its own compensation, a balanced tracking switch, a refresh interval set by
the droop, and loop benches on the real cells) was read before it was built by one reviewer who had
no part in it and had only the specification and the new plan. Its findings and what became of
them:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - A Miller capacitor three times larger cuts the hold's slew rate by
       three, and the soft-state excursion of hsum, k (dV - a ln(1 + dV/a))
       with a = SR tau_soft, grows from the measured 347 mV to 0.39 to
       0.46 V at ss_cold, so hsum would reach -0.13 to -0.21 V and off NMOS
       switches on hsum would leak island charge.
     - serious
     - 1.4 pF from hsum to vcm lowers k = Ch/(Ch + C_hsum) and raises the
       soft time constant. Without it, and with a 40 kohm soft resistor, the
       excursion stayed at 0.37 V (doc/notes/hold_loop.md).
     - ``macro`` (``hold_excursion``, 129 to 139 mV over the corners in the
       CI run of doc/notes/cpu.md)
   * - R21
     - The soft-path pole (about 36 MHz in the plan) costs 34.8 degrees at a
       25 MHz crossover, so the plan's 10 to 25 MHz target cannot give
       60 degrees, while settling a full-scale step to 0.1 LSB in 250 ns
       needs about 8 MHz.
     - moderate
     - The soft crossover sits at 5.8 to 10.7 MHz over the corners and
       crossings, with 64 degrees or more. At ss_cold it is below the 8 MHz
       that 0.1 LSB in 250 ns needs, and out is 0.23 LSB from its final value
       there (doc/notes/hold_loop.md).
     - ``th_loop``, ``macro`` (``out_error_lsb``), listed as
       ``hold_settling`` in signoff/pending
   * - R22
     - The plan's hsum capacitance (0.2 pF) contradicts the 45 mV step it
       reports, which implies 47 to 94 fF, so the compensation could be sized
       against the wrong soft-path pole.
     - moderate
     - The soft-path pole is measured from the feedback factor in th_loop
       (th_soft_pole_mhz) before the capacitor was chosen
       (doc/notes/hold_loop.md).
     - ``th_loop``
   * - R23
     - Equal overlap in the tracking switch leaves about 0.7 fC (2.5 LSB at
       0xFF) of channel charge, and half-size dummies assume a 50/50 split
       that the figures rule out, so they can overcompensate.
     - moderate
     - Equal overlap, aligned edges and 100 fF on the bottom plates were each
       tried and recorded, and none reached 1 LSB. The dac_out jump as the
       array's phase 2 switches open and the soft switch's own charge remain.
     - ``refresh`` at 0x00, 0x80 and 0xFF (doc/notes/hold_swap.md)
   * - R24
     - The hold op-amp's bandwidth printed as a ugb figure would fall under
       the specification's 55 MHz row, which belongs to the DAC op-amp in
       its phases and reset.
     - moderate
     - The hold's figures are named for what they are (loop-gain crossover
       and loaded-gain crossover of the hold), and no ugb figure is printed
       for it.
     - ``th_loop``
   * - R25
     - 0.1 LSB of droop takes 23 us to 2.3 ms at 0.1 to 10 pA, far too long
       for a transient, and integration error at reltol=1e-3 can look like
       droop.
     - moderate
     - The island's leakage comes from an operating point (benches/droop.sp)
       and the interval from that current.
     - ``droop`` in benches/design.toml (outside CI), doc/notes/refresh.md
   * - R26
     - The crossing list missed ff, 1.32 V, -40 C with bcs passives, where the
       soft-state margin is worst.
     - minor
     - The ff_cold crossing corner carries bcs passives.
     - ``th_loop`` at ff_cold (benches/design.toml), doc/notes/crossings.md

Review of the hold reference change
-----------------------------------

A filter between the vcm pin and the hold op-amp's non-inverting input (25 kohm rhigh, 4 pF MIM,
the hsum capacitor's plate moved to vss) and lighter hold switches were read before they were built
by one reviewer who had no part in them and had only the specification and the plan. Its findings
and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - With the hsum capacitor on vss, out keeps 1 + C_hsum/Ch (2.4) times
       any error of vcm_hold at a swap, so a vcm step 125 ns before the
       sampling swap at ss_cold would leave 15.5 mV on out, and the receiver
       sees slow vcm moves 2.4 times larger.
     - moderate
     - The filter was dropped. The runs showed a related failure, out read two
       cycles after a swap carrying vcm_hold's slow recovery 2.4 times over
       (dnl_mid +0.441 LSB, code_error -0.663 LSB at ss_cold). The hsum
       capacitor stays on the vcm pin with the op-amp's input.
     - ``codes`` at ss_cold (doc/notes/hold_swap.md)
   * - R28
     - The plan's figures came from a 50 kohm filter while the change named
       25 kohm, which at ss_cold leaves vcm_hold 0.7 mV low at the first swap.
     - moderate
     - Every corner was run again with 25 kohm and 4 pF before the filter was
       dropped.
     - plain ngspice runs of the refresh deck (doc/notes/hold_swap.md)
   * - R29
     - At 0x80 the last cycle moves dac_out by 0.3 V, so trke draws about
       0.3 pC twice in the track cycle, which the filter passes as 0.8 LSB at
       ff_hot with bcs passives.
     - moderate
     - Run at 0x00, 0x7F, 0x80 and 0xFF at ff_hot. With the filter 0x80 read
       -1.11 LSB before the soft gate was made smaller. The filter is not kept,
       and the track-cycle kick stays open in signoff/pending.
     - ``refresh`` (own row ``refresh_step``)
   * - R30
     - The smaller tracking and full gates are PMOS only at 0.9 V and 1.08 V,
       so their resistance and the pole of the full gate with Ch in the hold
       state were not shown.
     - moderate
     - benches/tgate.sp swept at tt, ss_cold and ff_hot with the new sizes
       (tracking gate 5.3 kohm, soft gate 13.6 kohm worst at ss_cold), the
       soft rppd cut to 14 kohm, and th_loop run at the nine corners and
       crossings at 0.3, 0.6 and 0.9 V (61.9 deg or more).
     - ``th_loop``, ``tgate`` (benches/design.toml)
   * - R31
     - At 0x00 the tracking gate's NMOS carries the kick alone, with a larger
       overdrive at ff, 1.32 V than the PMOS has at 0.9 V, so the equal-width
       gate cuts the low-code kick by half, not by two thirds.
     - minor
     - 0x00 at ff_hot was the worst code (-2.85 LSB). A narrower NMOS made it
       worse (-3.87 LSB), because the soft gate's own charge was the larger
       part, and the 2u soft gate brought it within 0.76 LSB.
     - ``refresh`` at 0x00 (doc/notes/hold_swap.md)

Review of the held reference
----------------------------

The held reference for the hold op-amp (vcm_hold cut off from the vcm pin while either cap tracks,
the hsum capacitor on vcm_hold) and the lighter switches were read before they were built by a
second reviewer who had no part in them and had only the specification and the plan. The plan then
named a minimum switch, which it found too slow:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - A 0.3u switch (5.8 kohm at ss_cold) with 5.4 pF settles in 13 to
       34 ns, so during the 50 ns soft-state excursion of a full-scale swap a
       quarter of hsum's swing couples into vcm_hold, and hsum must swing
       about 1.35 times as far.
     - serious
     - A 2u switch (1.4 kohm at ss_cold, 0.5 kohm at ff_hot, 8 ns or less with 5.4 pF) and 4 pF,
       which halves the opening step of the 2 pF trial. hsum stays within
       141, 147 and 143 mV of vcm at tt, ss_cold and ff_hot (CI run of
       c52f0fb).
     - ``macro`` (own row ``hold_excursion``)
   * - R33
     - The 1u/2u full gate, about 5 kohm near midscale at ss, 1.08 V,
       -40 C, in series with Ch puts a pole near 50 MHz, against a hold
       crossover taken as 23 MHz or more.
     - serious
     - No change. The hold loop's crossover is 7 to 15 MHz on th_loop (the
       reviewer took it from the DAC op-amp's 55 MHz), and th_loop with the
       new gate at 0.3, 0.6 and 0.9 V reads 61.9 deg or more at the nine
       corners and crossings.
     - ``th_loop`` (doc/notes/hold_swap.md)
   * - R34
     - The offset bench ran at reltol=1e-3, whose Newton tolerance at 0.3 V
       is 0.3 mV, while ratio resolves 10 uV of out. Its figure read about 0.003
       high on the committed circuit and spread over 0.018 between tracking
       switch widths, so its 1.00503 against 1.005 lay inside the
       tolerance's scatter.
     - serious
     - reltol=3e-4 with a 2 ns step in the offset deck: 1.0016, against
       1.00294 at 1e-4 and 1.00205 at 3e-5 on the same deck (plain ngspice
       runs of the deck that signoff sim wrote, schematic, tt).
     - ``offset`` (row ``offset_attenuation``, doc/notes/time_step.md)

Review of the closed corners
----------------------------

A review of what was closed on the schematic (refresh_step, the codes bench and its stimulus, the
pin table, the offset bench's tolerance) ran the benches at codes and corners that they did not
judge, and extracted single capacitor units drawn from the kit's PCells. Its findings and what
became of them:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R35
     - offset_attenuation read 1.00503 at reltol=1e-3, 1.01019 at 5e-4,
       1.00159 at 3e-4, 1.00294 at 1e-4 and 1.00205 at 3e-5 on the same deck.
       The bench ran at 3e-4, whose reading was the lowest, and the row's
       0.0034 of margin lay inside the solver's scatter. Every fF of drawn
       stray on ctop adds 0.001.
     - serious
     - Two copies of the macro in one deck, at vcm 0.3 V and 0.31 V, share
       every time point, so the solver error cancels in their difference.
       Three times tighter moves ratio by 0.00016 on the schematic. The drawn
       ctop keeps 1.06 fF of wiring away from its own bottom plate.
     - ``offset`` (row ``offset_attenuation``) on the extracted core: 1.00241
       at tt in the CI run of 4dfb767, convergence sequence in
       doc/notes/time_step.md
   * - R36
     - The refresh bench ran 0xFF only. At ff_hot 0x00 moved out by
       +0.755 LSB against -0.524 for 0xFF (0x7F -0.680, 0x80 +0.572, 0xAA
       -0.537), and at ss_cold 0xFF was the worst (-0.725, 0x00 -0.428), so
       the worst case at ff_hot was not judged.
     - moderate
     - The refresh bench runs 0x00 and then 0xFF in one deck (alterparam
       and reset) and prints refresh_step_lsb for each, 3.6 to 3.8 minutes
       of one core per corner.
     - ``refresh`` (row ``refresh_step`` judges both codes): +0.594 and
       -0.571 LSB at tt, -0.428 and -0.725 at ss_cold, +0.755 and -0.524 at
       ff_hot (commit 961ab14, schematic, doc/notes/hold_swap.md)
   * - R37
     - At ss_cold out's midscale step was 0.26 to 0.38 LSB smaller than
       dac_out's and stayed so a whole hold later, because the tracking cap
       does not finish following the last cycle's 0.3 V step of dac_out. At
       trim 8 codes read -0.203 LSB on out and +0.141 on dac_out, and the
       search took trim 7 (out +0.056, dac_out +0.399). At tt and ff_hot the
       difference was 0.04 to 0.05 LSB.
     - minor
     - No change of the circuit. The trim reads out, the pin that a
       production trim measures. codes prints dac_out's midscale DNL as
       ``dnl_mid_dac_lsb`` beside out's. A tracking NMOS of 12u cut the
       difference to 0.074 LSB at ss_cold but moved out by up to 1.92 LSB on
       a refresh there, so the window and switches stay
       (doc/notes/out_vs_dac_out.md).
     - ``codes`` (``dnl_mid`` on out, ``dnl_mid_dac_lsb`` printed, no row):
       +0.071 and +0.390 LSB at ss_cold at trim 7 (commit 15deb6f, schematic).
       The model's ``hold_track_error`` (-1.3e-3 at ss_cold against -1.7e-4
       at tt, CI run of 21e956d, doc/notes/model.md)
   * - R38
     - measure/deck.py timed the switch gates of codes, ratio and zero with
       three delays set by hand, not measured: start (clk edge to the first
       switch gate, 1.0 ns), latch (phase 2 open to the outgoing top gate,
       0.2 ns) and pre (soft opening to full closing, 0.05 ns).
     - moderate
     - The clockgen bench prints ``start_ns``, ``latch_ns`` and ``pre_ns``,
       each shown to move when one device of the cell was slowed in a
       scratch copy. DELAYS carries the values at each corner: start 2.537,
       2.989 and 2.329 ns, latch 0.720, 1.183 and 0.509 ns, pre 0.066, 0.120
       and 0.037 ns at tt, ss_cold and ff_hot (doc/notes/clockgen.md).
     - ``clockgen`` (figures, no row). DELAYS is typed from its run and must
       be typed again when the clock generator changes. ``codes`` at tt with
       the new timing: trim 8, dnl_mid +0.053 LSB, code_error -0.004 to
       +0.093 LSB (commit 15deb6f, schematic)
   * - R39
     - README's Pins table gave out as valid 250 ns after the first busy
       fall without its accuracy then, and said nothing of out before the
       first swap. The swap bench showed 0.28 LSB of settling left at 245 ns
       at ss_cold, and out sat near 0.23 V after a 0.88 V peak during the
       supply ramp at tt.
     - minor
     - The Pins table gives out's error at 245 ns after full-scale swaps at
       each corner and its level from power-up to the first swap, as
       schematic figures with the runs that gave them.
     - ``swap`` in benches/design.toml (outside CI) and the macro bench's
       waveform. The settling at ss_cold stays in signoff/pending
       (``hold_settling``).
   * - R40
     - Magic extracts a cap_cmim unit's own TopMetal1 edge fringe to the
       substrate (1.80 fF for a 12.855 um unit), so Cs drawn as units
       standing apart would put about 8.7 fF on ctop and read about 1.011.
     - serious
     - Cs is one block under one top plate, ringed by TopMetal1 on cbot over
       an extended Metal5 bottom plate, with its small units inside. A single
       unit so ringed reads 0.017 fF to the substrate in place of 1.68 fF.
       p1e and p2e share one drain below a TopVia1 through a hole in the
       bottom plate.
     - ``signoff extract signoff/gcdac_core.toml gcdac_core``: ctop 0.60 fF to
       vss and 0.46 fF to other nets (doc/notes/floorplan.md); ``offset`` on
       the extracted core

Review of the drawn core, and of the plan for the pair
------------------------------------------------------

The plan for power-down, wake-up and the I/Q pair was read by a reviewer who had no part in it,
hunting faults at limits, errors and mode changes (R41 to R45). R46 to R49 came from reading and
running the landed design with the drawn core. R43 belongs to the pair and is built with it. R46
(noise) and R47 (the refresh spur) belong to the drawn track-and-hold and are built with it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R41
     - In Off the hold's summing node drifts, pulled by the receiver through out and charged by gate
       current, and at the first swap after wake-up that charge lands on the incoming cap, 1.6 times
       over on out (0x00 would come back near 0.11 V).
     - serious
     - Every hold switch stays open while out is released, and a minimum NMOS clamps hsum to the
       hold reference until the first swap. The clock generator opens no hold switch before the
       selection has turned, so the cap that held before Off never touches hsum again.
     - ``wake`` (``wake_time`` at every corner, hsum started 0.3 V above vcm by .ic), ``clockgen``
       (``off_state``)
   * - R42
     - With the bias gates pulled to their rails the start-up stays armed, its pull-up takes kick
       high and the start-up device pulls pgate down against the power-down switch. Its standing
       0.6 uA alone is 60% of the pair's 1 uA.
     - serious
     - pd turns the start-up's pull-up off and holds kick at 0 V. The startup bench also starts from
       Off with vdd up.
     - ``wake`` (``pd_current_typical``, ``pd_current``), ``startup`` (``bias_startup_off``)
   * - R43
     - One channel's tracking draws about 0.6 pC from the shared vcm pin, and the other channel's
       hold reference follows it, 1.5 to 4 LSB on q.
     - serious
     - Belongs to the pair (gcdac_iq), which is built next.
     - ``iq_crosstalk``, with the pair (listed in signoff/pending)
   * - R44
     - A pd pulse of 100 ns between two rising clk edges collapses the bias and freezes the switches,
       while the sequencer's synchroniser never samples it.
     - moderate
     - pd sets the sequencer's power-down synchroniser at once, and it releases through two flops, so
       every pd that the analog sees passes through Off and the wake count.
     - ``logic`` (``logic_bench``: short pd pulses, pd in every cycle, both orders with rst_n, clk
       stopped), planted fault pd_sync_without_set
   * - R45
     - The plan's row on out while released could not be met at its start and could not fail at
       0x80, and no CI run can show a long Off's leakage.
     - moderate
     - Two rows: the current into out while released, from operating points in Off and in Waking
       with out forced to 0.3 V and 0.9 V, and out against the load's level from 2 us after vdd
       reaches 1.08 V, or after pd rises, until the first swap.
     - ``release`` (``release_leak``), ``wake`` (``release_level``, supply ramp), ``pdrise``
       (``release_level_pd``, after pd rises from a held 0xFF)
   * - R46
     - The datasheet gives no noise for out.
     - moderate
     - An estimate from .noise of the hold loop at out plus the sampled kT/C noise.
     - Belongs to the drawn track-and-hold (``out_noise``, listed in signoff/pending)
   * - R47
     - With an unchanged code out moves by up to 0.77 LSB at every refresh, a tone at 889 kHz.
     - moderate
     - The spectrum of out over eight or more refreshes at each corner.
     - Belongs to the drawn track-and-hold (``refresh_spur``, listed in signoff/pending)
   * - R48
     - The README and the plan said a trim step is about 0.26 LSB and code 8 balances the plates,
       while the extracted core's trials move midscale DNL by 0.32 to 0.37 LSB a step at tt. The
       datasheet's DNL-against-trim plot showed the model's line alone.
     - minor
     - The README and the datasheet give the step and the search's end from the codes bench's
       trials. The codes bench writes its trials (search.csv), and the plot shows them as points
       beside the model's line at each corner.
     - README Pins table, doc/datasheet.md, doc/img/dnl_vs_trim.png
   * - R49
     - The model's hold term took the share of dac_out's last step (final minus cycle 7), while at
       ss_cold the tracking cap starts from its own last level, and the model departed from the
       macro by up to 0.155 LSB there.
     - minor
     - The tracked level is y8 + e1 (y8 - s) + e2 (y8 - y7), with s the idle cap's own last level,
       both shares fitted from the same block runs, which now convert in both orders. With e1 alone
       the model read 0.27 LSB above the transistors at ss_cold.
     - ``codes`` (``agree_lsb`` printed at every corner, ``model_agreement`` at tt), tests/test_model.py
   * - R50
     - After a release the first held value falls through its hold period, so the first refresh
       moves out over 1 LSB at ff_hot, and wake_time reads a falling level.
     - moderate
     - Documents state both.
     - signoff/pending (``refresh_step_after_release``)

// Self-checking bench of the sequencer RTL driving the real-number model of the macro.
// soft is a keyword from IEEE 1800-2012 on, so the file is read with the 2009 keywords.
`begin_keywords "1800-2009"
`timescale 1ns / 1ps

module gcdac_model_tb;

  localparam real PERIOD = 125.0;     // 8 MHz
  localparam real VREFH = 0.9;
  localparam real VREFL = 0.3;
  localparam real LSB = (VREFH - VREFL) / 256.0;

  // TOLERANCES
  // The model's default figures leave dac_out and out within about 0.3 LSB of ideal at trim 8, mostly
  // through the finite gain of each op-amp, while a wrong bit moves a level by 1 LSB or more.
  localparam real LEVEL_TOLERANCE = 0.5 * LSB;
  // A hold cap tracks from its own last level, so out settles on a code once both caps have tracked
  // it twice, and from then on a refresh moves it by no more than rounding.
  localparam real REPEAT_TOLERANCE = 0.01 * LSB;
  localparam real VRELEASE = 0.6;     // level that the load of out sets while it is released

  logic       clk = 1'b0;
  logic       rst_n;                  // asserted at time 0, so that the reset takes effect as an edge
  logic       pd = 1'b0;
  logic       load = 1'b0;
  logic [7:0] code = 8'h00;
  logic [3:0] trim = 4'd8;
  real        vrefh = VREFH;
  real        vrefl = VREFL;
  real        vcm = VREFL;
  real        vrelease = VRELEASE;
  logic       busy;
  real        out;

  gcdac_model dut (.*);

  // CLOCK
  // clock_on low stops clk at the level it has.
  bit clock_on = 1'b1;
  always begin
    #(PERIOD / 2);
    if (clock_on) clk = ~clk;
  end

  int wake_cycles;
  initial wake_cycles = dut.WAKE_CYCLES;

  initial begin
    #(1.0e7);
    $fatal(1, "time-out at %0.1f ns", $realtime);
  end

  // CHECKS
  int checks = 0;
  int failures = 0;
  real worst_dac = 0.0;               // largest level error seen, in LSB
  real worst_out = 0.0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  function automatic real level(input int value, input int bits);
    return VREFL + (VREFH - VREFL) * value / (2.0 ** bits);
  endfunction

  function automatic bit number(input real value);
    return value == value && value < 1.0e30 && value > -1.0e30;
  endfunction

  function automatic bit all_low();
    return {busy, dut.dbit, dut.rst_cyc, dut.track, dut.sel, dut.soft, dut.drive} === 7'b0;
  endfunction

  task automatic check_level(input real value, input real ideal, inout real worst, input string what);
    real error;
    error = (value - ideal) / LSB;
    if (number(error) && (error > worst || -error > worst)) worst = error < 0.0 ? -error : error;
    check(number(value) && error <= LEVEL_TOLERANCE / LSB && -error <= LEVEL_TOLERANCE / LSB,
          $sformatf("%s is %f V, ideal %f V", what, value, ideal));
  endtask


  // CYCLE REFERENCE
  // state: reset, off (power-down synchroniser set), waking (the wake count) or running.
  // cycle is -1 outside the cycles of a conversion, then 0 (reset cycle) to 8 (track).
  typedef enum {RESET, OFF, WAKING, RUNNING} state_t;
  state_t     state = RESET;
  int         cycle = -1;
  int         synced = 0;              // rising edges seen by the reset synchroniser
  int         awake = 0;               // and by the power-down synchroniser
  int         wake_count = 0;
  bit         ref_busy, ref_sel, ref_soft, ref_drive;
  bit         aborted;                // cycle 0 entered by a load that cut a refresh short
  logic [7:0] latched = 8'h00;
  logic [7:0] swapped;                // code converted by the last swap
  int         same_swaps = 0;         // swaps in a row of that code
  real        swap_time = -1.0;
  real        clear_time = -1.0;      // last time pd rose or rst_n fell
  real        before_swap;            // out just before the last swap
  int         repeats = 0;            // refreshes whose out was compared with the one before

  always @(negedge rst_n) begin
    clear_time = $realtime;
    state      = RESET;
    cycle      = -1;
    synced     = 0;
    awake      = 0;
    ref_busy   = 1'b0;
    ref_sel    = 1'b0;
    ref_soft   = 1'b0;
    ref_drive  = 1'b0;
    latched    = 8'h00;
  end

  always @(posedge pd) begin
    clear_time = $realtime;
    if (rst_n === 1'b1) begin
      awake     = 0;
      cycle     = -1;
      ref_soft  = 1'b0;
      ref_drive = 1'b0;
      if (synced == 2) begin
        state    = OFF;
        ref_busy = 1'b1;
      end
    end
  end

  // The closing cycle's dac_out and the new cycle's bit are read at the edge itself, before the model
  // and the sequencer move them.
  always @(posedge clk) if (rst_n === 1'b1) begin
    bit run_n, ready;

    run_n = synced == 2;
    ready = awake == 2;
    if (!ready) begin
      if (run_n && load === 1'b1) latched = code;
    end else if (state == WAKING) begin
      if (load === 1'b1) latched = code;
      if (wake_count == wake_cycles - 1) begin
        state = RUNNING;
        cycle = 0;
        aborted = 1'b0;
      end else
        wake_count++;
    end else begin
      bit ends, takes;

      if (cycle == 0)
        check_level(dut.dac_out, level(0, 0), worst_dac, "dac_out after the reset cycle");
      else if (cycle >= 1)
        check_level(dut.dac_out, level(latched % (1 << cycle), cycle), worst_dac,
                    $sformatf("dac_out after cycle %0d of %h", cycle, latched));

      ends = cycle == 8;
      takes = load === 1'b1 && (!ref_busy || ends);
      aborted = takes && !ends;
      ref_soft = cycle == 8;
      if (cycle == 8) begin
        ref_sel = !ref_sel;
        ref_drive = 1'b1;
        same_swaps = same_swaps > 0 && swapped == latched ? same_swaps + 1 : 1;
        swapped = latched;
        swap_time = $realtime;
        before_swap = out;
      end

      if (takes) begin
        latched = code;
        ref_busy = 1'b1;
        cycle = 0;
      end else if (ends) begin
        ref_busy = 1'b0;
        cycle = 0;
      end else
        cycle++;

      if (cycle >= 1)
        check(dut.dbit === latched[cycle - 1],
              $sformatf("dbit %b in cycle %0d of %h", dut.dbit, cycle, latched));
    end

    if (synced < 2) synced++;
    if (pd === 1'b0 && awake < 2) awake++;
    if (synced == 2 && state == RESET) begin
      state = OFF;
      ref_busy = 1'b1;
    end
    if (awake == 2 && state == OFF) begin
      state = WAKING;
      wake_count = 0;
    end
  end

  // Every output is compared shortly after each rising edge.
  always @(posedge clk) begin
    #(PERIOD / 8);
    check(rst_n === 1'b1 || all_low(), "outputs not low in reset");
    check(dut.rst_cyc === (state == RUNNING && cycle == 0), $sformatf("rst_cyc %b in cycle %0d", dut.rst_cyc, cycle));
    check(dut.track === (state == RUNNING && cycle == 8), $sformatf("track %b in cycle %0d", dut.track, cycle));
    check(busy === ref_busy, $sformatf("busy %b in state %s cycle %0d", busy, state.name(), cycle));
    check(dut.sel === ref_sel, $sformatf("sel %b in cycle %0d", dut.sel, cycle));
    check(dut.soft === ref_soft, $sformatf("soft %b in cycle %0d", dut.soft, cycle));
    check(dut.drive === ref_drive, $sformatf("drive %b in state %s", dut.drive, state.name()));
    check(number(dut.dac_out) && number(out), "dac_out or out not a number");
    if (!ref_drive)
      check(out == VRELEASE, $sformatf("out %f V while released", out));
    if (state != RUNNING)
      check(dut.dbit === 1'b0, $sformatf("dbit high in state %s", state.name()));
    if (state == RUNNING && cycle == 0 && !aborted)
      check(dut.dbit === 1'b0, "dbit high in the reset cycle");
    if (state == RUNNING && cycle >= 1)
      check((dut.vbit > (VREFH + VREFL) / 2.0) === latched[cycle - 1],
            $sformatf("model took %f V for bit %0d of %h", dut.vbit, cycle - 1, latched));

    // hold swap at the edge that ended cycle 8
    if (swap_time == $realtime - PERIOD / 8) begin
      check_level(out, level(swapped, 8), worst_out, $sformatf("out after the conversion of %h", swapped));
      if (same_swaps >= 4) begin
        repeats++;
        check(out - before_swap <= REPEAT_TOLERANCE && before_swap - out <= REPEAT_TOLERANCE,
              $sformatf("refresh of %h moved out from %f V to %f V", swapped, before_swap, out));
      end
    end
  end

  // pd and rst_n act at once, without clk.
  always @(posedge pd or negedge rst_n) begin
    #1;
    check({dut.dbit, dut.rst_cyc, dut.track, dut.soft, dut.drive} === 5'b0 && out == VRELEASE,
          $sformatf("controls not low or out %f V not released at once", out));
    check(busy === ref_busy && dut.sel === ref_sel, $sformatf("busy %b or sel %b wrong at once", busy, dut.sel));
  end

  // out moves only at a swap or as it is released, dbit only while clk is low or as it is cleared,
  // the others only at a rising edge or as they are cleared.
  real rise_time = 0.0;
  always @(posedge clk) rise_time = $realtime;

  always @(out) if ($realtime > 0.0)
    check($realtime == swap_time || $realtime == clear_time, $sformatf("out moved to %f V away from a swap", out));

  always @(dut.dbit) if (rst_n === 1'b1)
    check(clk === 1'b0 || $realtime == clear_time, "dbit changed while clk high");

  always @(dut.rst_cyc or dut.track or dut.sel or dut.soft or dut.drive or busy) if (rst_n === 1'b1)
    check((clk === 1'b1 && $realtime == rise_time) || $realtime == clear_time,
          "control changed away from a rising edge");

  real busy_rise = -1.0;
  real busy_fall = -1.0;
  always @(posedge busy) busy_rise = $realtime;
  always @(negedge busy) busy_fall = $realtime;

  // STIMULUS HELPERS
  // Inputs change a quarter period after the falling edge.
  real load_edge;

  task automatic settle();
    @(negedge clk);
    #(PERIOD / 4);
  endtask

  task automatic wait_cycle(input int k);
    do settle(); while (!(state == RUNNING && cycle == k));
  endtask

  task automatic load_pulse(input logic [7:0] value);
    code = value;
    load = 1'b1;
    @(posedge clk);
    load_edge = $realtime;
    settle();
    load = 1'b0;
  endtask

  function automatic bit near(input real value, input real ideal, input real tolerance);
    return number(value) && value - ideal <= tolerance && ideal - value <= tolerance;
  endfunction

  // Right after load_pulse, in the low half of cycle 0.
  task automatic check_start(input logic [7:0] value, input string what);
    check(busy === 1'b1 && busy_rise == load_edge && dut.rst_cyc === 1'b1,
          $sformatf("%s: load of %h does not start cycle 0 with busy", what, value));
  endtask

  // Waits for the end of the conversion, then checks busy and out in cycle 0 of the refresh.
  task automatic check_end(input logic [7:0] value, input string what);
    while (cycle != 8) settle();
    check(busy === 1'b1, $sformatf("%s: busy low in cycle 8 of %h", what, value));
    settle();
    check(busy === 1'b0 && busy_fall == load_edge + 9.0 * PERIOD,
          $sformatf("%s: busy of %h fell at %0.1f ns, load edge %0.1f ns", what, value, busy_fall, load_edge));
    check(near(out, level(value, 8), LEVEL_TOLERANCE), $sformatf("%s: out %f V after %h", what, out, value));
  endtask

  // Lets three whole refreshes run, the last of which the swap check compares with the one before.
  task automatic check_refresh(input logic [7:0] value, input string what);
    repeat (3) begin
      wait_cycle(8);
      settle();
    end
    check(busy === 1'b0 && same_swaps >= 4 && swapped == value,
          $sformatf("%s: refreshes of %h not seen, busy %b", what, value, busy));
    check(near(out, level(value, 8), LEVEL_TOLERANCE), $sformatf("%s: out %f V after the refreshes of %h", what, out, value));
  endtask

  // From pd falling or rst_n rising with clk running: the rising edge that starts cycle 0, busy high
  // and out released through the wake count and the wake conversion, then out driven at its swap.
  task automatic check_wake(input logic [7:0] value, input string what);
    int edges;
    bit held_off;
    edges = 0;
    held_off = 1'b1;
    while (dut.rst_cyc !== 1'b1 && edges < wake_cycles + 8) begin
      @(posedge clk);
      edges++;
      #1;
      if ((edges >= 2 && busy !== 1'b1) || dut.drive !== 1'b0 || out != VRELEASE) held_off = 1'b0;
    end
    check(edges == wake_cycles + 2, $sformatf("%s: cycle 0 at rising edge %0d after release, %0d expected",
                                              what, edges, wake_cycles + 2));
    repeat (8) begin
      @(posedge clk);
      #1;
      if (busy !== 1'b1 || dut.drive !== 1'b0 || out != VRELEASE) held_off = 1'b0;
    end
    check(held_off, $sformatf("%s: busy low, drive high or out driven before the first swap", what));
    check(latched == value, $sformatf("%s: wake conversion of %h, %h expected", what, latched, value));
    @(posedge clk);
    #1;
    check(busy === 1'b0 && dut.drive === 1'b1 && near(out, level(value, 8), LEVEL_TOLERANCE),
          $sformatf("%s: at the first swap busy %b drive %b out %f V for %h", what, busy, dut.drive, out, value));
  endtask

  // SCENARIOS
  logic [7:0] value;
  real        kept;
  int         pulse_cycles [4] = '{0, 1, 4, 7};
  logic [7:0] held_codes [5] = '{8'h81, 8'h7E, 8'h01, 8'hFE, 8'h00};

  initial begin
    // reset holds every output low and out released
    rst_n = 1'b0;
    #(3 * PERIOD);
    check(all_low() && out == VRELEASE, "outputs in reset");

    // release through the synchroniser and the wake count, then the conversion of code 0
    settle();
    rst_n = 1'b1;
    check_wake(8'h00, "release after reset");
    check_refresh(8'h00, "release after reset");

    // single loads of every code, each followed by whole refreshes
    for (int i = 0; i < 256; i++) begin
      value = (i * 167 + 91) % 256;
      wait_cycle(8);
      load_pulse(value);
      check_start(value, "single load");
      check_end(value, "single load");
      check_refresh(value, "single load");
    end
    check(repeats >= 256, $sformatf("only %0d refreshes compared", repeats));

    // load pulses during busy are ignored, cycle 0 included
    foreach (pulse_cycles[k]) begin
      wait_cycle(8);
      load_pulse(8'h3B);
      check_start(8'h3B, "before a load during busy");
      if (pulse_cycles[k] > 0) wait_cycle(pulse_cycles[k]);
      code = 8'hC4;
      load = 1'b1;
      @(posedge clk);
      settle();
      load = 1'b0;
      check(busy === 1'b1 && dut.rst_cyc === 1'b0, $sformatf("load in cycle %0d restarted", pulse_cycles[k]));
      check_end(8'h3B, $sformatf("load pulse in cycle %0d", pulse_cycles[k]));
      check_refresh(8'h3B, $sformatf("load pulse in cycle %0d", pulse_cycles[k]));
    end

    // load held over the edges that end cycles 0 to 7 is ignored
    wait_cycle(8);
    load_pulse(8'h96);
    code = 8'h69;
    load = 1'b1;
    wait_cycle(8);
    load = 1'b0;
    settle();
    check(busy === 1'b0 && busy_fall == load_edge + 9.0 * PERIOD, "held load during busy moved the end of busy");
    check(near(out, level(8'h96, 8), LEVEL_TOLERANCE), "out after a held load during busy");
    check_refresh(8'h96, "held load during busy");

    // load held high repeats conversions, each with the code present at its load edge
    wait_cycle(8);
    code = held_codes[0];
    load = 1'b1;
    @(posedge clk);
    load_edge = $realtime;
    for (int k = 0; k < 4; k++) begin
      wait_cycle(2);
      code = held_codes[k + 1];
      if (k == 3) load = 1'b0;
      wait_cycle(8);
      check(busy === 1'b1, $sformatf("busy low in the held conversion of %h", held_codes[k]));
      settle();
      check(near(out, level(held_codes[k], 8), LEVEL_TOLERANCE),
            $sformatf("out %f V after the held conversion of %h", out, held_codes[k]));
    end
    check(busy === 1'b0 && busy_rise == load_edge && busy_fall == load_edge + 36.0 * PERIOD,
          "busy not high from the first held load to the end of the fourth conversion");

    // a load in any cycle of a refresh aborts it
    for (int at = 0; at < 8; at++) begin
      logic [7:0] first;
      first = 8'h0F + 8'h22 * at;
      wait_cycle(8);
      load_pulse(first);
      check_start(first, "before an abort");
      check_end(first, "before an abort");
      kept = out;
      if (at > 0) wait_cycle(at);
      load_pulse(~first);
      check(out == kept, $sformatf("abort in cycle %0d swapped the hold", at));
      check_start(~first, $sformatf("abort in cycle %0d", at));
      check_end(~first, $sformatf("abort in cycle %0d", at));
      check_refresh(~first, $sformatf("abort in cycle %0d", at));
    end

    // rst_n asserted in cycle 4, while dbit is high
    wait_cycle(8);
    load_pulse(8'hDB);
    wait_cycle(4);
    check(dut.dbit === 1'b1 && busy === 1'b1, "dbit of DB low in cycle 4");
    rst_n = 1'b0;
    #1;
    check(all_low() && out == VRELEASE, "outputs not low or out not released at once after rst_n in cycle 4");
    repeat (2) @(posedge clk);
    settle();
    check(number(dut.dac_out) && out == VRELEASE, "out not released in reset");
    rst_n = 1'b1;
    check_wake(8'h00, "release after rst_n in cycle 4");

    // rst_n asserted in the high half of cycle 8, released with load high through part of the wake count
    wait_cycle(8);
    load_pulse(8'hFF);
    wait_cycle(7);
    @(posedge clk);
    #(PERIOD / 4);
    check(dut.track === 1'b1, "track low in cycle 8");
    rst_n = 1'b0;
    #1;
    check(all_low() && out == VRELEASE, "outputs not low or out not released at once after rst_n in cycle 8");
    repeat (2) @(posedge clk);
    settle();
    code = 8'h6D;
    load = 1'b1;
    rst_n = 1'b1;
    fork
      begin
        repeat (5) settle();
        load = 1'b0;
      end
    join_none
    check_wake(8'h6D, "load held through release");
    check_refresh(8'h6D, "load held through release");

    // pd in every cycle of a conversion and of a refresh, in either half of the cycle
    for (int refresh = 0; refresh < 2; refresh++)
      for (int at = 0; at <= 8; at++) begin
        int first;
        value = 8'h1D + 8'h31 * at + 8'h80 * refresh;
        first = at % 2 ? at - 1 : at;
        wait_cycle(8);
        load_pulse(value);
        if (refresh) wait_cycle(0);
        if (first > 0) wait_cycle(first);
        if (at % 2) begin
          @(posedge clk);
          #(PERIOD / 8);
        end
        check(state == RUNNING && cycle == at && busy === !refresh,
              $sformatf("pd placed in cycle %0d, %0d expected", cycle, at));
        pd = 1'b1;
        repeat (3) settle();
        check(busy === 1'b1 && dut.drive === 1'b0 && out == VRELEASE,
              $sformatf("pd in cycle %0d: busy low, drive high or out driven in Off", at));
        pd = 1'b0;
        check_wake(value, $sformatf("pd in cycle %0d of a %s", at, refresh ? "refresh" : "conversion"));
      end

    // a pd pulse shorter than a period between two rising edges, in cycle 4 of a refresh and in the
    // high half of cycle 8
    wait_cycle(8);
    load_pulse(8'h6B);
    wait_cycle(0);
    wait_cycle(4);
    pd = 1'b1;
    #(PERIOD / 8);
    pd = 1'b0;
    check_wake(8'h6B, "short pd pulse in cycle 4");

    wait_cycle(7);
    @(posedge clk);
    #(PERIOD / 8);
    check(dut.track === 1'b1, "track low in cycle 8");
    pd = 1'b1;
    #(PERIOD / 4);
    pd = 1'b0;
    @(negedge clk);
    check_wake(8'h6B, "short pd pulse in cycle 8");

    // loads during Off and during Waking
    wait_cycle(8);
    load_pulse(8'h24);
    wait_cycle(2);
    pd = 1'b1;
    settle();
    load_pulse(8'hD2);
    repeat (2) settle();
    pd = 1'b0;
    check_wake(8'hD2, "load during Off");

    wait_cycle(6);
    pd = 1'b1;
    repeat (3) settle();
    pd = 1'b0;
    fork
      begin
        repeat (6) settle();
        load_pulse(8'h4E);
      end
    join_none
    check_wake(8'h4E, "load during Waking");

    // clk stopped at once when pd rises, and two cycles after
    for (int late = 0; late <= 2; late += 2) begin
      wait_cycle(8);
      load_pulse(8'hB7 ^ late);
      wait_cycle(5);
      #(PERIOD / 8);
      pd = 1'b1;
      repeat (late) settle();
      clock_on = 1'b0;
      #(20 * PERIOD);
      check(busy === 1'b1 && dut.drive === 1'b0 && out == VRELEASE,
            $sformatf("outputs with clk stopped %0d cycles after pd", late));
      clock_on = 1'b1;
      repeat (4) settle();
      pd = 1'b0;
      check_wake(8'hB7 ^ late, $sformatf("clk stopped %0d cycles after pd", late));
    end

    // pd and rst_n in both orders
    wait_cycle(8);
    load_pulse(8'hE7);
    wait_cycle(4);
    pd = 1'b1;
    settle();
    rst_n = 1'b0;
    settle();
    pd = 1'b0;
    repeat (2) settle();
    rst_n = 1'b1;
    check_wake(8'h00, "pd then rst_n, pd released first");

    wait_cycle(8);
    load_pulse(8'h59);
    wait_cycle(1);
    pd = 1'b1;
    settle();
    rst_n = 1'b0;
    repeat (2) settle();
    rst_n = 1'b1;
    repeat (3) settle();
    check(busy === 1'b1 && dut.drive === 1'b0 && out == VRELEASE, "rst_n released during Off");
    load_pulse(8'hC6);
    pd = 1'b0;
    check_wake(8'hC6, "pd then rst_n, rst_n released first");

    wait_cycle(8);
    load_pulse(8'h33);
    wait_cycle(7);
    rst_n = 1'b0;
    settle();
    pd = 1'b1;
    settle();
    rst_n = 1'b1;
    repeat (3) settle();
    check(busy === 1'b1 && dut.drive === 1'b0 && out == VRELEASE, "Off after rst_n released under pd");
    pd = 1'b0;
    check_wake(8'h00, "rst_n then pd, rst_n released first");

    wait_cycle(8);
    load_pulse(8'h8C);
    wait_cycle(3);
    rst_n = 1'b0;
    settle();
    pd = 1'b1;
    settle();
    pd = 1'b0;
    repeat (2) settle();
    check(all_low() && out == VRELEASE, "outputs in reset after pd fell");
    rst_n = 1'b1;
    check_wake(8'h00, "rst_n then pd, pd released first");
    check_refresh(8'h00, "after rst_n and pd");

    $display("worst dac_out error %.3f LSB, worst out error %.3f LSB", worst_dac, worst_out);
    $display("logic bench: %0d checks, %0d failures", checks, failures);
    $finish(0);
  end

endmodule
`end_keywords

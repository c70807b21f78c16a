// Self-checking bench of the sequencer against a cycle-level reference.
// soft is a keyword from IEEE 1800-2012 on, so the file is read with the 2009 keywords.
`begin_keywords "1800-2009"
`timescale 1ns / 1ps

module gcdac_sequencer_tb;

  localparam real PERIOD = 125.0;     // 8 MHz
  // The netlist of `make gate-test` is synthesised at the sequencer's default wake count.
  localparam int  WAKE_CYCLES = 8;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       load = 1'b0;
  logic [7:0] code = 8'h00;
  logic       busy, dbit, rst_cyc, track, sel, soft, drive;

  int passed = 0;
  int failed = 0;

  gcdac_sequencer dut (.*);

  // CLOCK
  // clock_on low stops clk at the level it has.
  bit clock_on = 1'b1;
  always begin
    #(PERIOD / 2);
    if (clock_on) clk = ~clk;
  end

  // CHECKS
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  function automatic bit known_outputs();
    return (^{busy, dbit, rst_cyc, track, sel, soft, drive}) !== 1'bx;   // X or Z in any bit
  endfunction

  // REFERENCE MODEL
  // state: reset, off (power-down synchroniser set), waking (the wake count) or running.
  // cycle is -1 outside the cycles of a conversion, then 0 (reset cycle) to 8 (track).
  typedef enum {RESET, OFF, WAKING, RUNNING} state_t;
  state_t     state = RESET;
  int         cycle = -1;
  int         synced = 0;              // rising edges seen by the reset synchroniser
  int         awake = 0;               // and by the power-down synchroniser
  int         wake_count = 0;
  bit         ref_busy, ref_sel, ref_soft, ref_dbit, ref_drive;
  logic [7:0] ref_code = 8'h00;
  bit         ref_aborted;             // cycle 0 entered by a load that cut a refresh short

  always @(negedge rst_n) begin
    state     = RESET;
    cycle     = -1;
    synced    = 0;
    awake     = 0;
    ref_busy  = 0;
    ref_sel   = 0;
    ref_soft  = 0;
    ref_dbit  = 0;
    ref_drive = 0;
    ref_code  = 8'h00;
  end

  always @(posedge pd) if (rst_n) begin
    awake     = 0;
    cycle     = -1;
    ref_soft  = 0;
    ref_dbit  = 0;
    ref_drive = 0;
    if (synced == 2) begin
      state    = OFF;
      ref_busy = 1;
    end
  end

  always @(posedge clk) if (rst_n) begin
    bit run_n, ready;

    run_n = synced == 2;
    ready = awake == 2;
    if (!ready) begin
      if (run_n && load) ref_code = code;
    end else if (state == WAKING) begin
      if (load) ref_code = code;
      if (wake_count == WAKE_CYCLES - 1) begin
        state = RUNNING;
        cycle = 0;
        ref_aborted = 0;
      end else
        wake_count++;
    end else begin
      bit ends_conversion, takes_load;

      ends_conversion = cycle == 8;
      takes_load = load && (!ref_busy || ends_conversion);
      ref_aborted = takes_load && !ends_conversion;
      ref_soft = cycle == 8;
      if (cycle == 8) begin
        ref_sel = !ref_sel;
        ref_drive = 1;
      end

      if (takes_load) begin
        ref_code = code;
        ref_busy = 1;
        cycle = 0;
      end else if (ends_conversion) begin
        ref_busy = 0;
        cycle = 0;
      end else
        cycle++;
    end

    if (synced < 2) synced++;
    if (!pd && awake < 2) awake++;
    if (synced == 2 && state == RESET) begin
      state = OFF;
      ref_busy = 1;
    end
    if (awake == 2 && state == OFF) begin
      state = WAKING;
      wake_count = 0;
    end
  end

  always @(negedge clk) if (rst_n && awake == 2)
    ref_dbit = state == RUNNING && cycle >= 0 && cycle <= 7 ? ref_code[cycle] : 1'b0;

  // Every output is compared shortly after each clock edge.
  always @(posedge clk) if (rst_n) begin
    #10;
    check(known_outputs(), "outputs unknown");
    check(rst_cyc === (state == RUNNING && cycle == 0), $sformatf("rst_cyc %b in cycle %0d", rst_cyc, cycle));
    check(track === (state == RUNNING && cycle == 8), $sformatf("track %b in cycle %0d", track, cycle));
    check(busy === ref_busy, $sformatf("busy %b in state %s cycle %0d", busy, state.name(), cycle));
    check(sel === ref_sel, $sformatf("sel %b", sel));
    check(soft === ref_soft, $sformatf("soft %b", soft));
    check(dbit === ref_dbit, $sformatf("dbit %b in cycle %0d", dbit, cycle));
    check(drive === ref_drive, $sformatf("drive %b in state %s", drive, state.name()));
    if (state == RUNNING && cycle == 0 && !ref_aborted)
      check(dbit === 1'b0, "dbit high in the reset cycle");
  end

  // Off and reset act at once, without clk.
  always @(posedge pd or negedge rst_n) begin
    #1;
    check(known_outputs() && {dbit, rst_cyc, track, soft, drive} === 5'b0,
          "rst_cyc, track, soft, dbit or drive not low at once");
    check(busy === ref_busy && sel === ref_sel, $sformatf("busy %b or sel %b moved", busy, sel));
  end

  // dbit moves only while clk is low, the others only just after a rising edge, except when pd
  // or rst_n clear them.
  real rise_time = 0.0;
  real clear_time = -1.0e9;
  always @(posedge clk) rise_time = $realtime;
  always @(posedge pd or negedge rst_n) clear_time = $realtime;

  always @(dbit) if (rst_n)
    check(clk === 1'b0 || $realtime == clear_time, "dbit changed while clk high");

  always @(rst_cyc or track or sel or soft or busy or drive) if (rst_n)
    check((clk === 1'b1 && $realtime - rise_time < 1.0) || $realtime == clear_time,
          "control changed away from a rising edge");

  // STIMULUS HELPERS
  // Inputs change a quarter period after the falling edge.
  task automatic settle();
    @(negedge clk);
    #(PERIOD / 4);
  endtask

  task automatic wait_cycle(input int k);
    do settle(); while (!(state == RUNNING && cycle == k));
  endtask

  task automatic wait_running();
    do settle(); while (state != RUNNING);
  endtask

  // Bits seen in cycles 1 to 8 of the conversion whose cycle 0 runs now.
  task automatic bits_from_cycle0(output logic [7:0] bits);
    for (int k = 0; k < 8; k++) begin
      @(posedge clk);
      #20;
      bits[k] = dbit;
    end
  endtask

  // Bits seen in cycles 1 to 8 of the next conversion, LSB first.
  task automatic collect(output logic [7:0] bits);
    wait_cycle(0);
    bits_from_cycle0(bits);
  endtask

  task automatic load_pulse(input logic [7:0] value);
    code = value;
    load = 1'b1;
    @(posedge clk);
    settle();
    load = 1'b0;
  endtask

  // From pd falling (or rst_n rising) with clk running: rising edges until rst_cyc rises, busy high
  // through all of them, then the bits of the wake conversion, and drive and busy at its swap.
  task automatic check_wake(input logic [7:0] value, input string what);
    int edges;
    bit busy_held;
    logic [7:0] bits;
    edges = 0;
    busy_held = 1'b1;
    while (rst_cyc !== 1'b1 && edges < WAKE_CYCLES + 8) begin
      @(posedge clk);
      edges++;
      #1;
      if (edges >= 2 && busy !== 1'b1) busy_held = 1'b0;
      if (drive !== 1'b0) busy_held = 1'b0;
    end
    check(edges == WAKE_CYCLES + 2, $sformatf("%s: cycle 0 at rising edge %0d after release, %0d expected",
                                             what, edges, WAKE_CYCLES + 2));
    check(busy_held, $sformatf("%s: busy low or drive high during the wake count", what));
    bits_from_cycle0(bits);
    check(bits == value && busy === 1'b1 && drive === 1'b0,
          $sformatf("%s: wake conversion gave %h for %h, busy %b drive %b", what, bits, value, busy, drive));
    @(posedge clk);
    #1;
    check(busy === 1'b0 && drive === 1'b1 && soft === 1'b1,
          $sformatf("%s: at the first swap busy %b drive %b soft %b", what, busy, drive, soft));
  endtask

  // SCENARIOS
  logic [7:0] bits;
  logic [7:0] codes [4] = '{8'hA5, 8'h01, 8'hFF, 8'h3C};
  bit         kept_sel;

  initial begin
    // reset holds every output low and known
    #(3 * PERIOD);
    check(known_outputs() && {busy, dbit, rst_cyc, track, sel, soft, drive} == 7'b0, "outputs in reset");

    // release: wake count, then the wake conversion of code 0
    settle();
    rst_n = 1'b1;
    check_wake(8'h00, "release after reset");
    collect(bits);
    check(bits == 8'h00 && !busy && drive, "refresh after the wake conversion");

    // single loads, then refresh of the latched code
    foreach (codes[i]) begin
      wait_cycle(8);
      load_pulse(codes[i]);
      check(busy && cycle == 0, $sformatf("load of %h starts cycle 0 with busy", codes[i]));
      bits_from_cycle0(bits);
      check(bits == codes[i], $sformatf("bits %h for code %h", bits, codes[i]));
      wait_cycle(0);
      check(!busy, "busy low after the conversion");
      collect(bits);
      check(bits == codes[i] && !busy, $sformatf("refresh of %h gave %h", codes[i], bits));
    end

    // load during busy is ignored
    wait_cycle(8);
    load_pulse(8'h5A);
    wait_cycle(3);
    load_pulse(8'hC3);
    check(cycle == 4 && busy, "load during busy ignored");
    wait_cycle(0);
    collect(bits);
    check(bits == 8'h5A, "code kept after a load during busy");

    // load held high repeats conversions with fresh codes
    wait_cycle(8);
    code = 8'h81;
    load = 1'b1;
    collect(bits);
    check(bits == 8'h81 && busy, "first held conversion");
    code = 8'h7E;
    collect(bits);
    check(bits == 8'h7E && busy, "second held conversion");
    code = 8'h00;
    collect(bits);
    check(bits == 8'h00 && busy, "third held conversion");
    settle();
    load = 1'b0;

    // load in the middle of a refresh aborts it
    wait_cycle(0);
    check(!busy, "refresh before the abort");
    wait_cycle(5);
    load_pulse(8'h96);
    check(cycle == 0 && busy && rst_cyc, "load aborts a refresh");
    bits_from_cycle0(bits);
    check(bits == 8'h96, "conversion after an abort");

    // pd in every cycle of a conversion and of a refresh, in either half of the cycle
    for (int refresh = 0; refresh < 2; refresh++)
      for (int at = 0; at <= 8; at++) begin
        logic [7:0] value;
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
        kept_sel = sel;
        pd = 1'b1;
        repeat (3) settle();
        check(sel === kept_sel && busy === 1'b1 && drive === 1'b0,
              $sformatf("pd in cycle %0d: sel moved or busy low or drive high in Off", at));
        pd = 1'b0;
        check_wake(value, $sformatf("pd in cycle %0d of a %s", at, refresh ? "refresh" : "conversion"));
      end

    // a pd pulse shorter than a period between two rising edges, in cycle 4 of a refresh
    wait_cycle(8);
    load_pulse(8'h6B);
    wait_cycle(0);
    wait_cycle(4);
    pd = 1'b1;
    #(PERIOD / 8);
    pd = 1'b0;
    check_wake(8'h6B, "short pd pulse");

    // the same pulse in the high half, with track high in cycle 8
    wait_cycle(7);
    @(posedge clk);
    #(PERIOD / 8);
    check(track === 1'b1, "track low in cycle 8");
    pd = 1'b1;
    #(PERIOD / 4);
    pd = 1'b0;
    @(negedge clk);
    check(sel === ref_sel && sel !== 1'bx, "short pd pulse in cycle 8 moved sel");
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
    repeat (6) settle();
    check(busy === 1'b1 && state == WAKING, "not waking six cycles after pd fell");
    load_pulse(8'h4E);
    check(busy === 1'b1 && rst_cyc === 1'b0, "load during Waking started a conversion");
    wait_running();
    bits_from_cycle0(bits);
    check(bits == 8'h4E, $sformatf("wake conversion after a load during Waking gave %h", bits));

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
      check(busy === 1'b1 && drive === 1'b0 && {rst_cyc, track, soft, dbit} === 4'b0,
            $sformatf("outputs with clk stopped %0d cycles after pd", late));
      clock_on = 1'b1;
      repeat (4) settle();
      pd = 1'b0;
      check_wake(8'hB7 ^ late, $sformatf("clk stopped %0d cycles after pd", late));
    end

    // pd falling while clk is stopped, clk back later
    wait_cycle(8);
    load_pulse(8'h3A);
    wait_cycle(2);
    pd = 1'b1;
    clock_on = 1'b0;
    #(10 * PERIOD);
    pd = 1'b0;
    #(10 * PERIOD);
    check(busy === 1'b1 && drive === 1'b0, "outputs after pd fell with clk stopped");
    clock_on = 1'b1;
    check_wake(8'h3A, "clk back after pd fell");

    // pd, then rst_n, then pd released first: Off lasts until rst_n rises, the code is cleared
    wait_cycle(8);
    load_pulse(8'hE7);
    wait_cycle(4);
    pd = 1'b1;
    settle();
    rst_n = 1'b0;
    #1;
    check(known_outputs() && {busy, dbit, rst_cyc, track, sel, soft, drive} == 7'b0, "reset during Off");
    settle();
    pd = 1'b0;
    repeat (2) settle();
    rst_n = 1'b1;
    check_wake(8'h00, "pd then rst_n, pd released first");

    // pd, then rst_n, then rst_n released first: Off with busy high after the synchroniser
    wait_cycle(8);
    load_pulse(8'h59);
    wait_cycle(1);
    pd = 1'b1;
    settle();
    rst_n = 1'b0;
    repeat (2) settle();
    rst_n = 1'b1;
    repeat (3) settle();
    check(busy === 1'b1 && drive === 1'b0 && sel === 1'b0, "rst_n released during Off");
    load_pulse(8'hC6);
    pd = 1'b0;
    check_wake(8'hC6, "pd then rst_n, rst_n released first, load during Off");

    // rst_n, then pd, released in both orders
    wait_cycle(8);
    load_pulse(8'h33);
    wait_cycle(7);
    rst_n = 1'b0;
    settle();
    pd = 1'b1;
    #1;
    check({busy, drive} === 2'b00, "pd during reset raised busy or drive");
    settle();
    rst_n = 1'b1;
    repeat (3) settle();
    check(busy === 1'b1 && drive === 1'b0, "Off after rst_n released under pd");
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
    check({busy, drive} === 2'b00, "busy or drive high in reset after pd fell");
    rst_n = 1'b1;
    check_wake(8'h00, "rst_n then pd, pd released first");

    // reset in the middle of a conversion, released with pd low
    wait_cycle(8);
    load_pulse(8'hE7);
    wait_cycle(4);
    #7 rst_n = 1'b0;
    #(2 * PERIOD);
    settle();
    rst_n = 1'b1;
    check_wake(8'h00, "reset in mid-conversion");

    repeat (20) @(posedge clk);
    if (failed != 0) $fatal(1, "sequencer bench failed");
    $finish;
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
`end_keywords

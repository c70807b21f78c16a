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
  // Every conversion starts from a reset cycle, so the model gives a code the same out each time.
  localparam real REPEAT_TOLERANCE = 0.01 * LSB;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       load = 1'b0;
  logic [7:0] code = 8'h00;
  logic [3:0] trim = 4'd8;
  real        vrefh = VREFH;
  real        vrefl = VREFL;
  real        vcm = VREFL;
  logic       busy;
  real        out;

  gcdac_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    #(2.0e6);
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
    return {busy, dut.dbit, dut.rst_cyc, dut.track, dut.sel, dut.soft} === 6'b0;
  endfunction

  task automatic check_level(input real value, input real ideal, inout real worst, input string what);
    real error;
    error = (value - ideal) / LSB;
    if (number(error) && (error > worst || -error > worst)) worst = error < 0.0 ? -error : error;
    check(number(value) && error <= LEVEL_TOLERANCE / LSB && -error <= LEVEL_TOLERANCE / LSB,
          $sformatf("%s is %f V, ideal %f V", what, value, ideal));
  endtask

  // CYCLE REFERENCE
  // cycle is -1 from reset until the first cycle 0, then 0 (reset cycle) to 8 (track).
  int         cycle = -1;
  int         synced = 0;
  bit         ref_busy, ref_sel, ref_soft;
  bit         aborted;                // cycle 0 entered by a load that cut a refresh short
  logic [7:0] latched = 8'h00;
  logic [7:0] swapped, last_swapped;  // codes converted by the last two swaps
  bit         refreshed;              // the last swap ended a refresh
  bit         have_swap = 1'b0;
  real        swap_time = -1.0;
  real        before_swap;            // out just before the last swap
  int         repeats = 0;            // refreshes whose out was compared with the one before

  always @(negedge rst_n) begin
    cycle    = -1;
    synced   = 0;
    ref_busy = 1'b0;
    ref_sel  = 1'b0;
    ref_soft = 1'b0;
    latched  = 8'h00;
  end

  // The closing cycle's dac_out and the new cycle's bit are read at the edge itself, before the model
  // and the sequencer move them.
  always @(posedge clk) if (rst_n === 1'b1) begin
    if (synced < 2) synced++;
    else begin
      bit ends, takes;

      if (cycle == 0)
        check_level(dut.dac_out, level(0, 0), worst_dac, "dac_out after the reset cycle");
      else if (cycle >= 1)
        check_level(dut.dac_out, level(latched % (1 << cycle), cycle), worst_dac,
                    $sformatf("dac_out after cycle %0d of %h", cycle, latched));

      ends = cycle == 8 || cycle == -1;
      takes = load === 1'b1 && (!ref_busy || ends);
      aborted = takes && !ends;
      ref_soft = cycle == 8;
      if (cycle == 8) begin
        ref_sel = !ref_sel;
        last_swapped = swapped;
        swapped = latched;
        refreshed = !ref_busy;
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
  end

  // Every output is compared shortly after each rising edge.
  always @(posedge clk) begin
    #(PERIOD / 8);
    check(rst_n === 1'b1 || all_low(), "outputs not low in reset");
    check(dut.rst_cyc === (cycle == 0), $sformatf("rst_cyc %b in cycle %0d", dut.rst_cyc, cycle));
    check(dut.track === (cycle == 8), $sformatf("track %b in cycle %0d", dut.track, cycle));
    check(busy === ref_busy, $sformatf("busy %b in cycle %0d", busy, cycle));
    check(dut.sel === ref_sel, $sformatf("sel %b in cycle %0d", dut.sel, cycle));
    check(dut.soft === ref_soft, $sformatf("soft %b in cycle %0d", dut.soft, cycle));
    check(number(dut.dac_out) && number(out), "dac_out or out not a number");
    if (cycle == 0 && !aborted)
      check(dut.dbit === 1'b0, "dbit high in the reset cycle");
    if (cycle >= 1)
      check((dut.vbit > (VREFH + VREFL) / 2.0) === latched[cycle - 1],
            $sformatf("model took %f V for bit %0d of %h", dut.vbit, cycle - 1, latched));

    // hold swap at the edge that ended cycle 8
    if (swap_time == $realtime - PERIOD / 8) begin
      check_level(out, level(swapped, 8), worst_out, $sformatf("out after the conversion of %h", swapped));
      if (refreshed && have_swap && swapped == last_swapped) begin
        repeats++;
        check(out - before_swap <= REPEAT_TOLERANCE && before_swap - out <= REPEAT_TOLERANCE,
              $sformatf("refresh of %h moved out from %f V to %f V", swapped, before_swap, out));
      end
      have_swap = 1'b1;
    end
  end

  // out moves only at a swap, dbit only while clk is low, the others only at a rising edge.
  real rise_time = 0.0;
  always @(posedge clk) rise_time = $realtime;

  always @(out) if ($realtime > 0.0)
    check($realtime == swap_time, $sformatf("out moved to %f V away from a swap", out));

  always @(dut.dbit) if (rst_n === 1'b1)
    check(clk === 1'b0, "dbit changed while clk high");

  always @(dut.rst_cyc or dut.track or dut.sel or dut.soft or busy) if (rst_n === 1'b1)
    check(clk === 1'b1 && $realtime == rise_time, "control changed away from a rising edge");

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
    do settle(); while (cycle != k);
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

  // Lets a whole refresh run and checks that out kept its level.
  task automatic check_refresh(input logic [7:0] value, input string what);
    real kept;
    kept = out;
    wait_cycle(8);
    settle();
    check(busy === 1'b0 && near(out, kept, REPEAT_TOLERANCE),
          $sformatf("%s: refresh of %h moved out from %f V to %f V", what, value, kept, out));
    check(near(out, level(value, 8), LEVEL_TOLERANCE), $sformatf("%s: out %f V after the refresh of %h", what, out, value));
  endtask

  // SCENARIOS
  logic [7:0] value;
  real        kept;
  int         edges;
  int         pulse_cycles [4] = '{0, 1, 4, 7};
  logic [7:0] held_codes [5] = '{8'h81, 8'h7E, 8'h01, 8'hFE, 8'h00};

  initial begin
    // reset holds every output low
    #(3 * PERIOD);
    check(all_low() && number(out), "outputs in reset");

    // release through the synchroniser, then the refresh of code 0
    settle();
    rst_n = 1'b1;
    repeat (2) begin
      @(posedge clk);
      #1;
      check(all_low(), "outputs moved inside the synchroniser after the first release");
    end
    @(posedge clk);
    #1;
    check(dut.rst_cyc === 1'b1 && busy === 1'b0, "refresh does not start at the third edge after release");
    wait_cycle(8);
    settle();
    check(near(out, level(0, 8), LEVEL_TOLERANCE), "out after the first refresh");

    // single loads of every code, each followed by a whole refresh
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
    kept = out;
    rst_n = 1'b0;
    #1;
    check(all_low(), "outputs not low at once after rst_n in cycle 4");
    repeat (2) @(posedge clk);
    settle();
    check(number(dut.dac_out) && out == kept, "out moved or lost its value in reset");
    rst_n = 1'b1;
    repeat (2) begin
      @(posedge clk);
      #1;
      check(all_low(), "outputs moved inside the synchroniser");
    end
    @(posedge clk);
    #1;
    check(dut.rst_cyc === 1'b1 && busy === 1'b0 && out == kept, "refresh does not start at the third edge");
    wait_cycle(8);
    settle();
    check(near(out, level(0, 8), LEVEL_TOLERANCE), $sformatf("out %f V after the refresh of the cleared code", out));

    // rst_n asserted in the high half of cycle 8, released with load high
    wait_cycle(8);
    load_pulse(8'hFF);
    wait_cycle(7);
    @(posedge clk);
    #(PERIOD / 4);
    check(dut.track === 1'b1, "track low in cycle 8");
    kept = out;
    rst_n = 1'b0;
    #1;
    check(all_low(), "outputs not low at once after rst_n in cycle 8");
    repeat (2) @(posedge clk);
    settle();
    code = 8'h6D;
    load = 1'b1;
    rst_n = 1'b1;
    edges = 0;
    while (busy !== 1'b1 && edges < 4) begin
      @(posedge clk);
      load_edge = $realtime;
      edges++;
      #1;
    end
    check(edges == 3 && out == kept, $sformatf("load taken at edge %0d after release", edges));
    settle();
    load = 1'b0;
    check_start(8'h6D, "load at release");
    check_end(8'h6D, "load at release");
    check_refresh(8'h6D, "load at release");

    $display("worst dac_out error %.3f LSB, worst out error %.3f LSB", worst_dac, worst_out);
    $display("logic bench: %0d checks, %0d failures", checks, failures);
    $finish(0);
  end

endmodule
`end_keywords

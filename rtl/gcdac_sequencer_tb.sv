// Self-checking bench of the sequencer against a cycle-level reference.
// soft is a keyword from IEEE 1800-2012 on, so the file is read with the 2009 keywords.
`begin_keywords "1800-2009"
`timescale 1ns / 1ps

module gcdac_sequencer_tb;

  localparam real PERIOD = 125.0;     // 8 MHz

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       load = 1'b0;
  logic [7:0] code = 8'h00;
  logic       busy, dbit, rst_cyc, track, sel, soft;

  int passed = 0;
  int failed = 0;

  gcdac_sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // CHECKS
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  function automatic bit known_outputs();
    return (^{busy, dbit, rst_cyc, track, sel, soft}) !== 1'bx;   // X or Z in any bit
  endfunction

  // REFERENCE MODEL
  // cycle is -1 from reset until the first cycle 0, then 0 (reset cycle) to 8 (track).
  int         cycle = -1;
  int         synced = 0;
  bit         ref_busy, ref_sel, ref_soft, ref_dbit;
  logic [7:0] ref_code;
  bit         ref_aborted;             // cycle 0 entered by a load that cut a refresh short

  always @(negedge rst_n) begin
    cycle    = -1;
    synced   = 0;
    ref_busy = 0;
    ref_sel  = 0;
    ref_soft = 0;
    ref_dbit = 0;
    ref_code = 8'h00;
  end

  always @(posedge clk) if (rst_n) begin
    if (synced < 2) synced++;
    else begin
      bit ends_conversion, takes_load;

      ends_conversion = cycle == 8 || cycle == -1;
      takes_load = load && (!ref_busy || ends_conversion);
      ref_aborted = takes_load && !ends_conversion;
      ref_soft = cycle == 8;
      if (cycle == 8) ref_sel = !ref_sel;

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
  end

  always @(negedge clk) if (rst_n && synced == 2)
    ref_dbit = cycle >= 0 && cycle <= 7 ? ref_code[cycle] : 1'b0;

  // Every output is compared shortly after each clock edge.
  always @(posedge clk) if (rst_n) begin
    #10;
    check(known_outputs(), "outputs unknown");
    check(rst_cyc === (cycle == 0), $sformatf("rst_cyc %b in cycle %0d", rst_cyc, cycle));
    check(track === (cycle == 8), $sformatf("track %b in cycle %0d", track, cycle));
    check(busy === ref_busy, $sformatf("busy %b in cycle %0d", busy, cycle));
    check(sel === ref_sel, $sformatf("sel %b", sel));
    check(soft === ref_soft, $sformatf("soft %b", soft));
    check(dbit === ref_dbit, $sformatf("dbit %b in cycle %0d", dbit, cycle));
    if (cycle == 0 && !ref_aborted)
      check(dbit === 1'b0, "dbit high in the reset cycle");
  end

  // dbit moves only while clk is low, the others only just after a rising edge.
  time rise_time = 0;
  always @(posedge clk) rise_time = $time;

  always @(dbit) if (rst_n)
    check(clk === 1'b0, "dbit changed while clk high");

  always @(rst_cyc or track or sel or soft or busy) if (rst_n)
    check(clk === 1'b1 && $time - rise_time < 1000, "control changed away from a rising edge");

  // STIMULUS HELPERS
  // Inputs change a quarter period after the falling edge.
  task automatic settle();
    @(negedge clk);
    #(PERIOD / 4);
  endtask

  task automatic wait_cycle(input int k);
    do settle(); while (cycle != k);
  endtask

  // Bits seen in cycles 1 to 8 of the next conversion, LSB first.
  task automatic collect(output logic [7:0] bits);
    wait_cycle(0);
    for (int k = 0; k < 8; k++) begin
      @(posedge clk);
      #20;
      bits[k] = dbit;
    end
  endtask

  task automatic load_pulse(input logic [7:0] value);
    code = value;
    load = 1'b1;
    @(posedge clk);
    settle();
    load = 1'b0;
  endtask

  // SCENARIOS
  logic [7:0] bits;
  logic [7:0] codes [4] = '{8'hA5, 8'h01, 8'hFF, 8'h3C};

  initial begin
    // reset holds every output low and known
    #(3 * PERIOD);
    check(known_outputs() && {busy, dbit, rst_cyc, track, sel, soft} == 6'b0, "outputs in reset");

    // release: refresh of code 0 with busy low
    settle();
    rst_n = 1'b1;
    collect(bits);
    check(bits == 8'h00 && !busy, "refresh after reset");

    // single loads, then refresh of the latched code
    foreach (codes[i]) begin
      wait_cycle(8);
      load_pulse(codes[i]);
      check(busy && cycle == 0, $sformatf("load of %h starts cycle 0 with busy", codes[i]));
      for (int k = 0; k < 8; k++) begin
        @(posedge clk);
        #20;
        bits[k] = dbit;
      end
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
    for (int k = 0; k < 8; k++) begin
      @(posedge clk);
      #20;
      bits[k] = dbit;
    end
    check(bits == 8'h96, "conversion after an abort");

    // reset in the middle of a conversion
    wait_cycle(8);
    load_pulse(8'hE7);
    wait_cycle(4);
    #7 rst_n = 1'b0;
    #1;
    check(known_outputs() && {busy, dbit, rst_cyc, track, sel, soft} == 6'b0, "asynchronous reset");
    #(2 * PERIOD);
    settle();
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #10;
    check(!rst_cyc && !busy, "outputs held through the synchroniser");
    @(posedge clk);
    #10;
    check(rst_cyc && !busy && !sel, "refresh starts after release");
    collect(bits);
    check(bits == 8'h00, "latched code cleared by reset");

    repeat (20) @(posedge clk);
    if (failed != 0) $fatal(1, "sequencer bench failed");
    $finish;
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
`end_keywords

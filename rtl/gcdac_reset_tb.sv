// Reset test of the sequencer in the model, which counts unknown outputs from reset release onwards.
// soft is a keyword from IEEE 1800-2012 on, so the file is read with the 2009 keywords.
`begin_keywords "1800-2009"
`timescale 1ns / 1ps

module gcdac_reset_tb;

  localparam real PERIOD = 125.0;     // 8 MHz

  // code is unknown whenever load is low, and load is unknown in reset, so that an output that takes
  // either at the wrong time shows up as unknown.
  logic       clk = 1'b0;
  logic       rst_n;                  // asserted at time 0, so that the reset takes effect as an edge
  logic       pd = 1'b0;
  logic       load = 1'bx;
  logic [7:0] code = 8'hxx;
  logic [3:0] trim = 4'd8;
  real        vrefh = 0.9;
  real        vrefl = 0.3;
  real        vcm = 0.3;
  real        vrelease = 0.6;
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

  initial begin
    #(1.0e6);
    $fatal(1, "time-out at %0.1f ns", $realtime);
  end

  // UNKNOWN OUTPUTS
  bit watching = 1'b0;
  int observations = 0;
  int unknown = 0;

  function automatic int unknown_bits(input logic [6:0] outputs);
    int count = 0;
    for (int i = 0; i < 7; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic observe(input string when);
    int count;
    count = unknown_bits({busy, dut.dbit, dut.rst_cyc, dut.track, dut.sel, dut.soft, dut.drive});
    if (!(out == out) || out > 1.0e30 || out < -1.0e30) count++;
    observations++;
    if (count > 0) begin
      unknown += count;
      $display("UNKNOWN at %0.1f ns (%s): busy %b dbit %b rst_cyc %b track %b sel %b soft %b drive %b out %f",
               $realtime, when, busy, dut.dbit, dut.rst_cyc, dut.track, dut.sel, dut.soft, dut.drive, out);
    end
  endtask

  // at each edge, and again once the edge has moved the outputs
  always @(posedge clk or negedge clk) if (watching) begin
    observe("clock edge");
    #1;
    observe("after a clock edge");
  end

  always @(busy or dut.dbit or dut.rst_cyc or dut.track or dut.sel or dut.soft or dut.drive or out) if (watching)
    observe("change");

  always @(posedge pd or negedge pd or negedge rst_n) if (watching) begin
    #1;
    observe("after pd or rst_n");
  end

  // STIMULUS HELPERS
  // Inputs change a quarter period after the falling edge.
  task automatic settle(input int cycles);
    repeat (cycles) begin
      @(negedge clk);
      #(PERIOD / 4);
    end
  endtask

  task automatic load_for(input logic [7:0] value, input int cycles);
    code = value;
    load = 1'b1;
    settle(cycles);
    load = 1'b0;
    code = 8'hxx;
  endtask

  task automatic reset_for(input int cycles);
    rst_n = 1'b0;
    load = 1'bx;
    settle(cycles);
    load = 1'b0;
    rst_n = 1'b1;
  endtask

  // to the low half of the next cycle 8
  task automatic wait_track();
    do settle(1); while (dut.track !== 1'b1);
  endtask

  task automatic pd_for(input int cycles);
    pd = 1'b1;
    settle(cycles);
    pd = 1'b0;
  endtask

  // SCENARIOS
  initial begin
    rst_n = 1'b0;
    settle(3);
    rst_n = 1'b1;
    load = 1'b0;
    watching = 1'b1;
    observe("release");

    // refreshes of the cleared code, then single loads with their refreshes
    wait_track();
    wait_track();
    load_for(8'hA7, 1);
    wait_track();
    wait_track();
    load_for(8'h18, 1);

    // load held during busy with an unknown code, then a load that aborts a refresh
    settle(1);
    load = 1'b1;
    settle(4);
    load = 1'b0;
    wait_track();
    settle(5);
    load_for(8'h5C, 1);
    wait_track();

    // load held high over three conversions
    load_for(8'hF0, 27);
    wait_track();
    wait_track();

    // second reset, asserted in the high half of cycle 4 of a conversion
    load_for(8'h3E, 1);
    settle(3);
    #(PERIOD / 2);
    reset_for(3);

    wait_track();
    wait_track();
    load_for(8'hC9, 1);
    wait_track();
    wait_track();

    // pd in the middle of a conversion, a short pd pulse between two edges, and a load during Off
    // and one during the wake count, each with an unknown code whenever load is low
    load_for(8'h71, 1);
    settle(3);
    pd_for(4);
    wait_track();
    wait_track();
    settle(2);
    pd = 1'b1;
    #(PERIOD / 8);
    pd = 1'b0;
    wait_track();
    pd = 1'b1;
    settle(2);
    load_for(8'hA2, 1);
    settle(1);
    pd = 1'b0;
    settle(5);
    load_for(8'h2D, 1);
    wait_track();
    wait_track();

    // clk stopped at once as pd rises, and two cycles after
    settle(2);
    pd = 1'b1;
    clock_on = 1'b0;
    #(10 * PERIOD);
    clock_on = 1'b1;
    settle(2);
    pd = 1'b0;
    wait_track();
    settle(4);
    pd = 1'b1;
    settle(2);
    clock_on = 1'b0;
    #(10 * PERIOD);
    pd = 1'b0;
    #(10 * PERIOD);
    clock_on = 1'b1;
    wait_track();
    wait_track();

    // pd and rst_n in both orders
    settle(3);
    pd = 1'b1;
    settle(1);
    reset_for(2);
    settle(2);
    pd = 1'b0;
    wait_track();
    settle(5);
    rst_n = 1'b0;
    load = 1'bx;
    settle(1);
    pd = 1'b1;
    settle(1);
    pd = 1'b0;
    settle(1);
    load = 1'b0;
    rst_n = 1'b1;
    wait_track();
    wait_track();

    $display("reset test: %0d observations, %0d unknown outputs", observations, unknown);
    $finish(0);
  end

endmodule
`end_keywords

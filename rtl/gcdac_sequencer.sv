// Sequencer of the cyclic DAC, one reset cycle and eight bit cycles a conversion.
// soft is a keyword from IEEE 1800-2012 on, so the file is read with the 2009 keywords.
`begin_keywords "1800-2009"
module gcdac_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [7:0] code,
  output logic       busy,
  output logic       dbit,
  output logic       rst_cyc,
  output logic       track,
  output logic       sel,
  output logic       soft
);

  // RESET SYNCHRONISER
  logic [1:0] sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign run_n = sync[1];

  // CYCLE CONTROL
  // count holds the bit index in cycles 0 to 7 and stays at 0 through cycle 8.
  // count 0 with neither rst_cyc nor track only occurs after reset.
  logic [2:0] count;
  logic [7:0] latched;                 // code under conversion and refresh
  logic       idle, last, start;

  assign idle  = !rst_cyc && !track && count == 3'd0;
  assign last  = track || idle;
  assign start = load && (!busy || last);

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      count   <= 3'd0;
      latched <= 8'h00;
      busy    <= 1'b0;
      rst_cyc <= 1'b0;
      track   <= 1'b0;
      sel     <= 1'b0;
      soft    <= 1'b0;
    end else begin
      if (start) latched <= code;

      if (start || last) count <= 3'd0;
      else               count <= count + 3'd1;

      busy    <= start || (busy && !last);
      rst_cyc <= start || last;
      track   <= !start && !last && count == 3'd7;
      sel     <= sel ^ track;
      soft    <= track;
    end

  // BIT OUTPUT
  // Launched on the falling edge, so dbit only moves while clk is low. After a load
  // aborts a refresh, cycle 0 still carries the refresh's next bit, which the reset
  // cycle discards.
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) dbit <= 1'b0;
    else        dbit <= !track && latched[count];

endmodule
`end_keywords

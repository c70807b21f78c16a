// Sequencer of the cyclic DAC, one reset cycle and eight bit cycles a conversion, with power-down and wake-up.
// soft is a keyword from IEEE 1800-2012 on, so the file is read with the 2009 keywords.
`begin_keywords "1800-2009"
module gcdac_sequencer #(
  // From Off the bias settles in 0.08 us and both op-amps in 0.56 us at ss_cold, so 8 cycles (1 us)
  // leave nearly twice that. The wake-up budget allows at most 19.
  parameter int WAKE_CYCLES = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       load,
  input  logic [7:0] code,
  output logic       busy,
  output logic       dbit,
  output logic       rst_cyc,
  output logic       track,
  output logic       sel,
  output logic       soft,
  output logic       drive         // high: out driven, low: out released
);

  // RESET SYNCHRONISER
  logic [1:0] sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign run_n = sync[1];

  // POWER-DOWN SYNCHRONISER
  // pd or rst_n clears it at once, even between two clk edges, so every pd that the analog sees
  // passes through Off and the wake count. ready implies run_n, because both release at the same
  // two edges after rst_n rises.
  logic [1:0] awake;
  logic       enable_n;
  logic       ready;

  assign enable_n = rst_n && !pd;

  always_ff @(posedge clk or negedge enable_n)
    if (!enable_n) awake <= 2'b00;
    else           awake <= {awake[0], 1'b1};

  assign ready = awake[1];

  // WAKE COUNT
  logic [4:0] wake_count;
  logic       waking, woken;

  assign woken = waking && wake_count == 5'(WAKE_CYCLES - 1);

  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      wake_count <= 5'd0;
      waking     <= 1'b1;
    end else if (waking) begin
      wake_count <= wake_count + 5'd1;
      waking     <= !woken;
    end

  // CYCLE CONTROL
  // count holds the bit index in cycles 0 to 7 and stays at 0 through cycle 8 and the wake count.
  logic [2:0] count;
  logic [7:0] latched;                 // code under conversion and refresh
  logic       running_busy;            // busy of the cycles after the wake count
  logic       start, begin_cycle0, take;

  assign start        = load && !waking && (!running_busy || track);
  assign begin_cycle0 = start || woken;
  assign take         = load && (!ready || waking || start);

  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      count        <= 3'd0;
      running_busy <= 1'b1;
      rst_cyc      <= 1'b0;
      track        <= 1'b0;
      soft         <= 1'b0;
      drive        <= 1'b0;
    end else begin
      if (begin_cycle0 || track || waking) count <= 3'd0;
      else                                 count <= count + 3'd1;

      running_busy <= begin_cycle0 || (running_busy && !track);
      rst_cyc      <= begin_cycle0 || track;
      track        <= !begin_cycle0 && !track && count == 3'd7;
      soft         <= track;
      drive        <= drive || track;
    end

  // Off keeps the code and sel, and takes loads whenever clk runs.
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      latched <= 8'h00;
      sel     <= 1'b0;
    end else begin
      if (take) latched <= code;
      sel <= sel ^ track;
    end

  assign busy = run_n && running_busy;

  // BIT OUTPUT
  // Launched on the falling edge, so dbit only moves while clk is low. After a load aborts a
  // refresh, cycle 0 still carries the refresh's next bit, which the reset cycle discards.
  always_ff @(negedge clk or negedge ready)
    if (!ready) dbit <= 1'b0;
    else        dbit <= !track && !waking && latched[count];

endmodule
`end_keywords

// Conversions of a list of codes on the real-number model, out read two cycles after busy falls.
`begin_keywords "1800-2009"
`timescale 1ns / 1ps

module model_conversions;

  localparam real PERIOD = 125.0;     // 8 MHz
  localparam int  MOST = 256;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       load = 1'b0;
  logic [7:0] code = 8'h00;
  logic [3:0] trim = 4'd8;
  real        vrefh = 0.9;
  real        vrefl = 0.3;
  real        vcm = 0.3;
  real        vrelease = 0.6;
  logic       busy;
  real        out;

  gcdac_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // SETTINGS
  string      list;
  int         trim_code;
  logic [7:0] codes [MOST];
  int         count;
  int         file, value;

  initial begin
    if (!$value$plusargs("codes=%s", list)) $fatal(1, "no +codes file");
    if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "no +trim");
    void'($value$plusargs("vrefh=%f", vrefh));
    void'($value$plusargs("vrefl=%f", vrefl));
    void'($value$plusargs("vcm=%f", vcm));
    if (trim_code < 0 || trim_code > 15) $fatal(1, "trim %0d out of range", trim_code);
    trim = trim_code[3:0];

    file = $fopen(list, "r");
    if (file == 0) $fatal(1, "cannot open %s", list);
    count = 0;
    while ($fscanf(file, "%h", value) == 1) begin
      if (count == MOST || $isunknown(value) || value > 255) $fatal(1, "bad code list %s", list);
      codes[count++] = value[7:0];
    end
    if (!$feof(file) || count == 0) $fatal(1, "bad code list %s", list);
    $fclose(file);

    // reset, then the wake count and the conversion of code 0 that follow release
    #(3 * PERIOD);
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge busy);

    for (int i = 0; i < count; i++) begin
      @(negedge clk);
      code = codes[i];
      load = 1'b1;
      @(negedge clk);
      load = 1'b0;
      @(negedge busy);
      @(posedge clk);
      #(PERIOD - 5.0);
      $display("out %0d %.9f", codes[i], out);
    end
    $finish;
  end

endmodule
`end_keywords

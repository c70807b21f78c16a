// Real-number model of the macro, the sequencer RTL driving the core and the hold, with a released out shown as vrelease.
// soft is a keyword from IEEE 1800-2012 on, so the file is read with the 2009 keywords.
`begin_keywords "1800-2009"
`timescale 1ns / 1ps

module gcdac_model #(
  parameter int WAKE_CYCLES = 8        // passed to the sequencer
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       load,
  input  logic [7:0] code,
  input  logic [3:0] trim,
  input  real        vrefh,
  input  real        vrefl,
  input  real        vcm,
  // A released out is high impedance, so the receiver's own bias sets it. The model shows release
  // as out equal to vrelease (0.6 V on the bench, the level of its 100 kohm load).
  input  real        vrelease,
  output logic       busy,
  output real        out
);

  // BLOCK FIGURES
  // Charges are per unit of Cs, in volts. Each figure can be set by a plusarg of the same name; the
  // defaults are the fit of the model bench at tt on the extracted core (doc/notes/model.md).
  real cf_trim0            = 0.97710;  // Cf over Cs at trim code 0
  real cf_trim15           = 1.01633;  // Cf over Cs at trim code 15
  real gain                = 12080.0;  // DAC op-amp DC gain over the output range
  real offset              = -23.4e-6; // DAC op-amp input offset, sum minus vcm with dac_out at vcm
  real pedestal            = -70.1e-6; // charge left on the summing node as p2e opens
  real pedestal_slope      = 50.7e-6;  // its change with dac_out's level, V/V
  real reset_pedestal      = -0.909e-3; // further charge as rste opens
  real settle_phase1       = 0.59e-6;   // share of the previous level left on Cs at the end of phase 1
  real settle_phase2       = 15.9e-6;  // share of the previous level left on dac_out at the end of phase 2
  real hold_gain           = 10658.0;  // hold op-amp DC gain
  real hold_offset         = -24.3e-6; // hold op-amp input offset
  real hold_pedestal       = -31.5e-6; // out minus the tracked level at vcm, beyond the offset
  real hold_pedestal_slope = 628.6e-6; // its change with the tracked level, V/V
  real hold_track_error    = -197.9e-6; // share of the tracking cap's step from its own last level that out takes on too
  real hold_step_error     = 24.4e-6;  // and share of dac_out's own step in cycle 8

  initial begin
    void'($value$plusargs("cf_trim0=%f", cf_trim0));
    void'($value$plusargs("cf_trim15=%f", cf_trim15));
    void'($value$plusargs("gain=%f", gain));
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("pedestal=%f", pedestal));
    void'($value$plusargs("pedestal_slope=%f", pedestal_slope));
    void'($value$plusargs("reset_pedestal=%f", reset_pedestal));
    void'($value$plusargs("settle_phase1=%f", settle_phase1));
    void'($value$plusargs("settle_phase2=%f", settle_phase2));
    void'($value$plusargs("hold_gain=%f", hold_gain));
    void'($value$plusargs("hold_offset=%f", hold_offset));
    void'($value$plusargs("hold_pedestal=%f", hold_pedestal));
    void'($value$plusargs("hold_pedestal_slope=%f", hold_pedestal_slope));
    void'($value$plusargs("hold_track_error=%f", hold_track_error));
    void'($value$plusargs("hold_step_error=%f", hold_step_error));
  end

  // SEQUENCER
  logic dbit, rst_cyc, track, sel, soft, drive;

  gcdac_sequencer #(.WAKE_CYCLES(WAKE_CYCLES)) sequencer (.*);

  // CYCLE EQUATION
  // dac_out sits on vcm plus x. In phase 2 Cs joins Cf between the summing node and dac_out, and the
  // summing node carries the op-amp's offset less x over its gain:
  //   (Cf + Cs) (s(x) - x) = Cf (s(x_prev) - x_prev) + Cs (vrefl - vbit) + pedestal charge
  //   s(x) = offset - x / gain
  // so with f = Cf / Cs and g = 1 + 1 / gain
  //   x = ((f + 1) offset - Cf charge - (vrefl - vbit) - pedestal) / ((f + 1) g)
  real dac_out;                 // core output
  real x, x_prev;               // dac_out less vcm, now and at the end of the cycle before
  real cf_charge;               // Cf's charge on the summing node, per unit Cs
  real ratio;                   // Cf over Cs at the trim code in use
  real g;
  real vbit;                    // level that Cs took in phase 1
  real charge_in;               // charge that the switches left on the summing node
  logic after_reset;
  real tracked;                 // level on the tracking cap at the end of cycle 8
  real tracked_x;               // dac_out less vcm at that time
  real cap_level [2];           // level that each hold cap took at its last tracking, a then b
  bit  charged [2];             // a cap never tracked starts empty, at vcm
  int  tracking;                // the cap not holding out: b while sel is low
  real held;                    // out while driven

  initial begin
    x = 0.0;
    x_prev = 0.0;
    cf_charge = 0.0;
    after_reset = 1'b0;
    tracked = 0.0;
    tracked_x = 0.0;
    charged = '{1'b0, 1'b0};
    dac_out = 0.0;
    held = 0.0;
  end

  // phase 1: Cs takes the bit's reference from dac_out's level through its switch
  always @(posedge clk) begin
    real target;
    target = dbit ? vrefh : vrefl;
    vbit = target + (dac_out - target) * settle_phase1;
  end

  // phase 2: reset, or Cs shares its charge with Cf
  always @(negedge clk) begin
    g = 1.0 + 1.0 / gain;
    ratio = cf_trim0 + (cf_trim15 - cf_trim0) * trim / 15.0;
    x_prev = x;
    if (rst_cyc === 1'b1) begin
      x = offset / g;
      cf_charge = 0.0;
      after_reset = 1'b1;
    end else if (rst_cyc === 1'b0) begin
      charge_in = pedestal + pedestal_slope * x_prev + (after_reset ? reset_pedestal : 0.0);
      x = ((ratio + 1.0) * offset - cf_charge - (vrefl - vbit) - charge_in) / ((ratio + 1.0) * g);
      x = x + (x_prev - x) * settle_phase2;
      cf_charge = ratio * (offset - g * x);
      after_reset = 1'b0;
    end else
      x = 0.0 / 0.0;
    dac_out = vcm + x;

    // The idle hold cap follows dac_out in cycle 8 from the level that it took at its own last
    // tracking, so out keeps a share of the step from the code before last, and a share of the step
    // that dac_out makes in the same phase.
    if (track === 1'b1) begin
      real start;
      tracking = sel === 1'b1 ? 0 : 1;
      start = charged[tracking] ? cap_level[tracking] : vcm;
      tracked = dac_out + hold_track_error * (dac_out - start) + hold_step_error * (x - x_prev);
      tracked_x = x;
      cap_level[tracking] = tracked;
      charged[tracking] = 1'b1;
    end
  end

  // HOLD
  // The swap at the end of cycle 8 flips the tracking cap around the hold op-amp, whose summing node
  // sits at vcm plus its offset less (out - vcm) over its gain.
  always @(posedge clk)
    if (track === 1'b1)
      held <= (tracked + hold_offset + vcm / hold_gain + hold_pedestal
               + hold_pedestal_slope * tracked_x) / (1.0 + 1.0 / hold_gain);

  // RELEASE
  // drive rises at the edge of the first swap, together with held. An unknown drive gives no number.
  // A procedure, because Icarus lets a continuous assignment pass through NaN as drive falls.
  initial out = 0.0 / 0.0;

  always @(drive or held or vrelease)
    if (drive === 1'b1)      out = held;
    else if (drive === 1'b0) out = vrelease;
    else                     out = 0.0 / 0.0;

endmodule
`end_keywords

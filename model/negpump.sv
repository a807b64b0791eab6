`timescale 1ns / 1ps

module negpump #(
    // pump core, one window
    parameter real C_FLY = 20.9e-12,
    parameter real BOTTOM_RATIO = 0.017,
    parameter real R_OUT = 38.0,
    parameter real T_ON = 15.9e-9,
    parameter real T_TURN_ON = 3.3e-9,
    parameter real Q_REVERSE = 0.0,
    parameter real Q_DRIVE = 2.0e-12,

    // output capacitor, divider and clamp
    parameter real C_OUT = 400e-12,
    parameter real R_DIVIDER = 440e3,
    // not fitted, the clamp only acts while en is low
    parameter real R_CLAMP = 2.0e3,

    // comparator
    parameter real V_CENTRE = -1.0,
    parameter real HYSTERESIS = 17.5e-3,
    parameter real DELAY_RISE = 13.0e-9,
    parameter real DELAY_FALL = 13.0e-9,
    parameter real T_WAKE = 400e-9,
    parameter real I_Q_HIGH = 5.0e-6,
    parameter real I_Q_LOW = 4.0e-6,
    parameter real I_Q_OFF = 0.0,

    // integration step of the output node
    parameter real STEP = 0.5e-9
) (
    input real vdd,
    input real vss,
    input real vref,
    input real iload,
    input logic clk,
    input logic en,
    output real vneg
);

  localparam real NS = 1e9;

  // charge drawn from vdd since time zero, and windows fired
  real q_supply = 0.0;
  integer windows = 0;

  // output node
  real v = 0.0;
  assign vneg = v;

  // comparator state and its delayed output
  logic above = 1'b0;
  logic awake = 1'b0;
  logic req = 1'b0;

  // charge per window: the flying node starts at vdd less its bottom-plate share below vss and
  // settles toward vneg through the output resistance for the on-time
  function automatic real packet(input real out, input real supply);
    real start;
    start = vss - supply / (1.0 + BOTTOM_RATIO);
    if (out <= start) return 0.0;
    return C_FLY * (out - start) * (1.0 - $exp(-T_ON / (R_OUT * C_FLY)));
  endfunction

  // output capacitor against the load and the divider, clamped to vss while disabled, then the thresholds
  always #(STEP * NS) begin
    real current;
    current = iload + (vref - v) / R_DIVIDER;
    if (!en) current = current + (vss - v) / R_CLAMP;
    v = v + current * STEP / C_OUT;
    q_supply = q_supply + STEP * (!en ? I_Q_OFF : req ? I_Q_HIGH : I_Q_LOW);

    if (!above && v > V_CENTRE + HYSTERESIS / 2) above = 1'b1;
    else if (above && v < V_CENTRE - HYSTERESIS / 2) above = 1'b0;
  end

  // bias start after enable, then the request follows the thresholds with the comparator delay
  always @(posedge en) begin
    #(T_WAKE * NS);
    if (en) awake = 1'b1;
  end
  always @(negedge en) awake = 1'b0;
  always @(posedge above) if (awake) req <= #(DELAY_RISE * NS) 1'b1;
  always @(negedge above) req <= #(DELAY_FALL * NS) 1'b0;
  always @(posedge awake) if (above) req <= #(DELAY_RISE * NS) 1'b1;
  always @(negedge awake) req = 1'b0;

  // one window on each clock edge while the request is sampled high, side a on the rising edge
  task automatic transfer;
    real q;
    #(T_TURN_ON * NS);
    q = packet(v, vdd) - Q_REVERSE;
    v = v - q / C_OUT;
    q_supply = q_supply + q + Q_DRIVE;
    windows = windows + 1;
  endtask

  always @(posedge clk) if (en && req) transfer();
  always @(negedge clk) if (en && req) transfer();

endmodule

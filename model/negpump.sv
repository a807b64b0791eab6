`timescale 1ns / 1ps

module negpump #(
    // pump core, one window
    parameter real C_FLY = 20.9e-12,
    parameter real BOTTOM_RATIO = 0.017,
    parameter real R_OUT = 38.0,
    parameter real T_TURN_ON = 3.3e-9,
    parameter real T_IDLE = 3.3e-9,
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
    parameter real TAU_RISE = 5.0e-9,
    parameter real TAU_FALL = 8.5e-9,
    parameter real DELAY_RISE = 11.7e-9,
    parameter real DELAY_FALL = 7.3e-9,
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

  // output node, and the output as the comparator's first stage sees it
  real v = 0.0;
  real sensed = 0.0;
  assign vneg = v;

  // comparator state and its delayed output
  logic above = 1'b0;
  logic awake = 1'b0;
  logic req = 1'b0;

  // charge of a window open for on_time: the flying node starts at vdd less its bottom-plate share below vss
  // and settles toward vneg through the output resistance
  function automatic real packet(input real out, input real supply, input real on_time);
    real start;
    start = vss - supply / (1.0 + BOTTOM_RATIO);
    if (out <= start || on_time <= 0.0) return 0.0;
    return C_FLY * (out - start) * (1.0 - $exp(-on_time / (R_OUT * C_FLY)));
  endfunction

  // output capacitor against the load and the divider, clamped to vss while disabled
  always #(STEP * NS) begin
    real current;
    current = iload + (vref - v) / R_DIVIDER;
    if (!en) current = current + (vss - v) / R_CLAMP;
    v = v + current * STEP / C_OUT;
    q_supply = q_supply + STEP * (!en ? I_Q_OFF : req ? I_Q_HIGH : I_Q_LOW);

    // first stage as one pole, slower in the direction of the next decision, then the thresholds
    sensed = sensed + (v - sensed) * (1.0 - $exp(-STEP / (above ? TAU_FALL : TAU_RISE)));
    if (!above && sensed > V_CENTRE + HYSTERESIS / 2) above = 1'b1;
    else if (above && sensed < V_CENTRE - HYSTERESIS / 2) above = 1'b0;
  end

  // bias start after enable, then the request follows the decision with the comparator delay
  always @(posedge en) begin
    #(T_WAKE * NS);
    if (en) awake = 1'b1;
  end
  always @(negedge en) awake = 1'b0;
  always @(posedge above) if (awake) req <= #(DELAY_RISE * NS) 1'b1;
  always @(negedge above) req <= #(DELAY_FALL * NS) 1'b0;
  always @(posedge awake) if (above) req <= #(DELAY_RISE * NS) 1'b1;
  always @(negedge awake) req = 1'b0;

  // clock edges and the length of the last half-period, unknown and so closing every window until the second edge
  real edge_at = 0.0;
  real half_period = 0.0;
  always @(clk) begin
    if (edge_at > 0.0) half_period = $realtime / NS - edge_at;
    edge_at = $realtime / NS;
  end

  // request latches, each transparent while the other side's half-period runs
  logic armed_a = 1'b0;
  logic armed_b = 1'b0;
  always @(clk or req or en) begin
    if (!clk) armed_a = en && req;
    if (clk) armed_b = en && req;
  end

  // a side is busy from the start of its window until T_IDLE after its half-period ends
  logic busy_a = 1'b0;
  logic busy_b = 1'b0;

  // the window opens T_TURN_ON after its gate opens and closes at the end of the half-period, so a window that
  // waited for the other side is shorter
  task automatic transfer(output logic fired);
    real on_time;
    real q;
    #(T_TURN_ON * NS);
    on_time = edge_at + half_period - $realtime / NS;
    fired = on_time > 0.0;
    if (!fired) return;
    q = packet(v, vdd, on_time) - Q_REVERSE;
    v = v - q / C_OUT;
    q_supply = q_supply + q + Q_DRIVE;
    windows = windows + 1;
  endtask

  // side a fires while clk is high, side b while it is low, each only once the other is idle
  always begin
    logic fired;
    wait (en && clk && armed_a && !busy_b);
    busy_a = 1'b1;
    transfer(fired);
    if (fired) begin
      wait (!clk);
      #(T_IDLE * NS);
    end
    busy_a = 1'b0;
    wait (!clk);
  end

  always begin
    logic fired;
    wait (en && !clk && armed_b && !busy_a);
    busy_b = 1'b1;
    transfer(fired);
    if (fired) begin
      wait (clk);
      #(T_IDLE * NS);
    end
    busy_b = 1'b0;
    wait (clk);
  end

endmodule

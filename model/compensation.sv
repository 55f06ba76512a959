// ELD tracking compensation of one DAC path: C_C, its charge source and dump
//
// The charge source fills C_C while CHP or CHN is high, the dump empties it
// into the virtual ground with time constant TAU while DMP is high, and CLR
// empties it without a trace. The dump ends where the plates stand at the
// virtual ground's differential voltage, so C_C vg of the window's charge is
// never delivered; vg carries the input current, so that share follows the
// signal. A change cycle delivers GAIN times its window's
// charge before the next rising edge and LATE times it in the first step after
// that edge, each by the direction of the change. The core testbench sees the
// late part as the difference between a change after a change and an isolated
// one of the other direction, since it counts charge between rising edges.
module compensation #(
  parameter real DT = 1e-9,
  parameter real CHARGE = 80e-6,     // charge current, differential equivalent, A
  parameter real TAU = 2.9e-9,       // dump time constant, s
  parameter real GAIN_RISE = 1.0,
  parameter real GAIN_FALL = 1.0,
  parameter real LATE_RISE = 0.0,
  parameter real LATE_FALL = 0.0,
  parameter real CC = 0.0            // C_C, F; the dump ends at the virtual ground's voltage
) (
  input  logic tick,
  input  logic clk,
  input  logic d,
  input  logic chp,
  input  logic chn,
  input  logic dmp,
  input  logic clr,
  input  real  vg,
  output real  current
);
  localparam real KEEP = $exp(-DT / TAU);

  real q = 0.0, next, window = 0.0, late = 0.0, rest;
  logic changed = 1'b0;

  // the late part of the cycle that ends, for the first step of the next
  always @(posedge clk) begin
    late = changed ? -(d ? LATE_RISE : LATE_FALL) * window / DT : 0.0;
    changed <= 1'b0;
  end
  always @(d) if (clk) changed <= 1'b1;

  // The dump delivers what C_C loses over the step, from the charge at its
  // start, so the integrators see it in the same step.
  assign rest = -2.0 * CC * vg;
  assign current = late + ((dmp && !chp && !chn) ? -(d ? GAIN_RISE : GAIN_FALL) * (q - rest) * (1.0 - KEEP) / DT : 0.0);

  // The clear at the start of a cycle comes before the window in the circuit,
  // so a step with both clears and then charges.
  always @(posedge tick) begin
    next = q;
    if (clr) next = 0.0;
    if (chp) next = next + CHARGE * DT;
    else if (chn) next = next - CHARGE * DT;
    else if (dmp) next = rest + (next - rest) * KEEP;
    if (chp || chn) window <= next;
    q <= next;
    late <= 0.0;
  end
endmodule

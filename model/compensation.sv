// ELD tracking compensation of one DAC path: C_C, its charge source and dump
//
// The charge source fills C_C while CHP or CHN is high, the dump empties it
// into the virtual ground with time constant TAU while DMP is high, and CLR
// empties it without a trace. The four gains scale the dumped charge of a
// change cycle by its direction and by whether the cycle before changed too,
// as the core testbench measures them.
module compensation #(
  parameter real DT = 1e-9,
  parameter real CHARGE = 80e-6,     // charge current, differential equivalent, A
  parameter real TAU = 2.9e-9,       // dump time constant, s
  parameter real RISE_SINGLE = 1.0,
  parameter real RISE_REPEAT = 1.0,
  parameter real FALL_SINGLE = 1.0,
  parameter real FALL_REPEAT = 1.0
) (
  input  logic tick,
  input  logic clk,
  input  logic d,
  input  logic chp,
  input  logic chn,
  input  logic dmp,
  input  logic clr,
  output real  current
);
  localparam real KEEP = $exp(-DT / TAU);

  real q = 0.0, next;
  real gain;
  logic changed = 1'b0, changed_before = 1'b0;

  // change history, for the gain of the cycle being dumped
  always @(posedge clk) begin
    changed_before <= changed;
    changed <= 1'b0;
  end
  always @(d) if (clk) changed <= 1'b1;

  always @*
    if (d) gain = changed_before ? RISE_REPEAT : RISE_SINGLE;
    else   gain = changed_before ? FALL_REPEAT : FALL_SINGLE;

  // The dump delivers what C_C loses over the step, from the charge at its
  // start, so the integrators see it in the same step.
  assign current = (dmp && !chp && !chn) ? -gain * q * (1.0 - KEEP) / DT : 0.0;

  // The clear at the start of a cycle comes before the window in the circuit,
  // so a step with both clears and then charges.
  always @(posedge tick) begin
    next = q;
    if (clr) next = 0.0;
    if (chp) next = next + CHARGE * DT;
    else if (chn) next = next - CHARGE * DT;
    else if (dmp) next = next * KEEP;
    q <= next;
  end
endmodule

// Active-RC integrator with a single-pole op-amp and a slew-limited input stage
//
// We carry the capacitor voltage w = vg + x and the op-amp output x. The
// sources' current into the virtual ground charges C, less what the finite
// virtual-ground voltage vg = w - x takes back through the input conductance.
// The op-amp follows A0 vg with its own pole; its closed-loop rate is close to
// GBW, which we step exactly so that a coarse time step stays stable. Its input
// pair saturates like a differential pair: the output's rate is SLEW tanh of
// the small-signal rate over SLEW, so a dump or DAC step that drives vg beyond
// the pair's linear range is followed at the slew rate, and vg stays large
// for longer.
module integrator #(
  parameter real DT = 1e-9,          // time step, s
  parameter real C = 12e-12,         // feedback capacitor, F
  parameter real G = 1e-4,           // conductance at the virtual ground, S
  parameter real A0 = 1000.0,        // open-loop DC gain
  parameter real GBW = 100e6,        // gain-bandwidth product, Hz
  parameter real VMAX = 1.2,         // differential output limit, V
  parameter real SLEW = 1e15         // differential slew rate, V/s
) (
  input  logic tick,
  input  real  current,              // source current with vg at zero, A
  output real  out,
  output real  vg
);
  localparam real PI = 3.141592653589793;
  localparam real SETTLE = $exp(-DT * 2.0 * PI * GBW * (1.0 + 1.0 / A0));

  localparam real STEP_MAX = SLEW * DT;

  real w = 0.0;
  real target, next;

  initial begin
    out = 0.0;
    vg = 0.0;
  end

  // outputs move together on the tick, so every block reads the last step
  always @(posedge tick) begin
    w = w + DT * (current - G * vg) / C;
    target = A0 * w / (A0 + 1.0);
    next = target + (out - target) * SETTLE;
    next = out + STEP_MAX * $tanh((next - out) / STEP_MAX);
    if (next > VMAX) next = VMAX;
    if (next < -VMAX) next = -VMAX;
    out <= next;
    vg <= w - next;
  end
endmodule

// Input-referred noise of the loop filter as seeded Gaussian samples
//
// A held sample of variance sigma^2 each step has a one-sided density of
// 2 sigma^2 DT at low frequency, so sigma = sqrt(density / (2 DT)).
module input_noise #(
  parameter real DT = 1e-9,
  parameter real DENSITY = 0.0,      // one-sided, V^2/Hz
  parameter integer SEED = 1
) (
  input  logic tick,
  output real  v
);
  localparam real SIGMA = $sqrt(DENSITY / (2.0 * DT));
  integer seed = SEED;

  initial v = 0.0;
  always @(posedge tick) v <= SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6;
endmodule

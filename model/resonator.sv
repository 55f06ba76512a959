// Resonator T from the second integrator into the first
module resonator #(
  parameter real R = 289.5e3         // transresistance, ohm
) (
  input  real x2,
  output real current
);
  assign current = -x2 / R;
endmodule

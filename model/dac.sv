// NRZ resistor DAC of both paths
module dac #(
  parameter real I1 = 40e-6,         // path 1 current, differential equivalent, A
  parameter real I2 = 8e-6           // path 2 current, A
) (
  input  logic d,
  output real  i1,
  output real  i2
);
  assign i1 = d ? -I1 : I1;
  assign i2 = d ? -I2 : I2;
endmodule

// StrongARM comparator with its SR latch, sampled at the rising edge
module comparator #(
  parameter real OFFSET = 0.0        // input-referred offset, V
) (
  input  logic clk,
  input  real  x,
  output logic q
);
  initial q = 1'b0;
  always @(posedge clk) q <= (x + OFFSET) > 0.0;
endmodule

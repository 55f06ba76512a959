// Loop delay from the rising clock edge to the DAC edge, in time steps
module loop_delay #(
  parameter integer STEPS = 16
) (
  input  logic tick,
  input  logic clk,
  input  logic q,
  output logic d
);
  integer count = 1 << 30;

  initial d = 1'b0;

  // Counted on the falling tick, between the analog updates. CLK rises just
  // after a falling tick, so the count of the first step after it is 1, and
  // the DAC moves before the analog update of step STEPS.
  always @(posedge clk) count = 0;
  always @(negedge tick) begin
    count = count + 1;
    if (count == STEPS) d <= q;
  end
endmodule

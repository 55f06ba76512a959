// Model testbench: clock, reset, input, and the bitstream written to a file
`timescale 1ns / 1ps
module model_tb;
  `include "params.svh"

  localparam real PI = 3.141592653589793;
  localparam real DT = PERIOD / STEPS;

  logic tick = 1'b1, clk = 1'b0, clk_late = 1'b0, rst_n = 1'b0;
  real u = 0.0, x1, x2;
  logic q, d;

  real amplitude = 0.0, level = 0.0, peak1 = 0.0, peak2 = 0.0;
  integer hold = 0, reset = 4;
  integer tone = 37, cycles = 16384, settle = 256, file, step = 0, cycle = 0, changes = 0, ones = 0;
  logic last = 1'b0;
  string path = "bits.txt";

  ctdsm_model #(
    .DT(DT), .R_IN(R_IN), .R_12(R_12), .R_G(R_G), .C1(C1), .C2(C2),
    .I_DAC1(I_DAC1), .I_DAC2(I_DAC2), .A0_1(A0_1), .GBW_1(GBW_1), .A0_2(A0_2), .GBW_2(GBW_2),
    .VMAX(VMAX), .SLEW_1(SLEW_1), .SLEW_2(SLEW_2), .CC1(CC1), .CC2(CC2), .TAU(TAU),
    .GAIN1_RISE(GAIN1_RISE), .GAIN1_FALL(GAIN1_FALL),
    .LATE1_RISE(LATE1_RISE), .LATE1_FALL(LATE1_FALL),
    .GAIN2_RISE(GAIN2_RISE), .GAIN2_FALL(GAIN2_FALL),
    .LATE2_RISE(LATE2_RISE), .LATE2_FALL(LATE2_FALL),
    .COMPENSATE(COMPENSATE), .OFFSET(OFFSET), .NOISE_DENSITY(NOISE_DENSITY), .NOISE_SEED(NOISE_SEED),
    .DELAY_STEPS(DELAY_STEPS)
  ) dut (.tick, .clk, .clk_late, .rst_n, .u, .q, .d, .x1, .x2);

  initial begin
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("level=%f", level));
    void'($value$plusargs("tone=%d", tone));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("bits=%s", path));
    void'($value$plusargs("hold=%d", hold));
    void'($value$plusargs("reset=%d", reset));
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("error: cannot write %s", path);
      $fatal(1);
    end
  end

  // the first edge is a falling one, so CLK rises before the first analog step
  always #0.5 tick = ~tick;

  // clock, reset and input move between the analog updates
  always @(negedge tick) begin
    clk_late <= clk;
    clk <= (step % STEPS) < HIGH_STEPS;
    rst_n <= step >= reset * STEPS;
    if (hold)
      u <= level + amplitude * $sin(2.0 * PI * tone * ($floor(1.0 * step / STEPS) - settle + 0.5) / cycles);
    else
      u <= level + amplitude * $sin(2.0 * PI * tone * step / (1.0 * STEPS * cycles));
    step <= step + 1;
  end

  // decision of each cycle, after the comparator has resolved
  always @(negedge tick) if (step % STEPS == 1) begin
    if (cycle >= settle) begin
      $fwrite(file, "%0d\n", q);
      ones = ones + q;
      if (cycle > settle && q != last) changes = changes + 1;
    end
    last = q;
    cycle = cycle + 1;
    if (cycle == settle + cycles) begin
      $fclose(file);
      $display("bit_mean = %.6f", 2.0 * ones / cycles - 1.0);
      $display("change_share = %.6f", 1.0 * changes / (cycles - 1));
      $display("x1_peak_v = %.6f", peak1);
      $display("x2_peak_v = %.6f", peak2);
      $finish;
    end
  end

  always @(posedge tick) if (cycle >= settle) begin
    if (x1 > peak1) peak1 = x1;
    if (-x1 > peak1) peak1 = -x1;
    if (x2 > peak2) peak2 = x2;
    if (-x2 > peak2) peak2 = -x2;
  end
endmodule

// Second-order CT delta-sigma modulator, real-number model
//
// Two integrators in a CIFB chain with the resonator from the second into the
// first, the NRZ DAC on both paths, the ELD tracking compensation of each path
// driven by the control generator, and the comparator. Voltages are
// differential, and every current is the differential equivalent of the
// circuit's per-side current (twice it).
module ctdsm_model #(
  parameter real DT = 1e-9,
  parameter real R_IN = 25e3,
  parameter real R_12 = 26.04e3,
  parameter real R_G = 289.5e3,
  parameter real C1 = 12e-12,
  parameter real C2 = 6e-12,
  parameter real I_DAC1 = 40e-6,
  parameter real I_DAC2 = 8e-6,
  parameter real VREF = 1.0,         // differential DAC reference, V
  parameter real A0_1 = 1000.0,
  parameter real GBW_1 = 100e6,
  parameter real A0_2 = 1000.0,
  parameter real GBW_2 = 100e6,
  parameter real VMAX = 1.2,
  parameter real SLEW_1 = 1e15,
  parameter real SLEW_2 = 1e15,
  parameter real CC1 = 0.0,
  parameter real CC2 = 0.0,
  parameter real TAU = 2.9e-9,
  parameter real GAIN1_RISE = 1.0,
  parameter real GAIN1_FALL = 1.0,
  parameter real LATE1_RISE = 0.0,
  parameter real LATE1_FALL = 0.0,
  parameter real GAIN2_RISE = 1.0,
  parameter real GAIN2_FALL = 1.0,
  parameter real LATE2_RISE = 0.0,
  parameter real LATE2_FALL = 0.0,
  parameter bit COMPENSATE = 1'b1,
  parameter real OFFSET = 0.0,
  parameter real NOISE_DENSITY = 0.0,
  parameter integer NOISE_SEED = 1,
  parameter integer DELAY_STEPS = 20
) (
  input  logic tick,
  input  logic clk,
  input  logic clk_late,
  input  logic rst_n,
  input  real  u,
  output logic q,
  output logic d,
  output real  x1,
  output real  x2
);
  localparam real G_DAC1 = I_DAC1 / VREF;
  localparam real G_DAC2 = I_DAC2 / VREF;

  real vg1, vg2, noise, i_dac1, i_dac2, i_res, i_comp1, i_comp2;
  logic chp, chn, dmp, clr;

  input_noise #(.DT(DT), .DENSITY(NOISE_DENSITY), .SEED(NOISE_SEED)) u_noise (.tick, .v(noise));

  integrator #(.DT(DT), .C(C1), .G(1.0 / R_IN + G_DAC1 + 1.0 / R_G), .A0(A0_1), .GBW(GBW_1), .VMAX(VMAX),
               .SLEW(SLEW_1))
    u_int1 (.tick, .current((u + noise) / R_IN + i_dac1 + i_comp1 + i_res), .out(x1), .vg(vg1));

  integrator #(.DT(DT), .C(C2), .G(1.0 / R_12 + G_DAC2), .A0(A0_2), .GBW(GBW_2), .VMAX(VMAX),
               .SLEW(SLEW_2))
    u_int2 (.tick, .current(x1 / R_12 + i_dac2 + i_comp2), .out(x2), .vg(vg2));

  resonator #(.R(R_G)) u_res (.x2, .current(i_res));

  comparator #(.OFFSET(OFFSET)) u_cmp (.clk, .x(x2), .q);

  loop_delay #(.STEPS(DELAY_STEPS)) u_delay (.tick, .clk, .q, .d);

  dac #(.I1(I_DAC1), .I2(I_DAC2)) u_dac (.d, .i1(i_dac1), .i2(i_dac2));

  clg u_clg (.clk, .clk_late, .d, .rst_n, .chp, .chn, .dmp, .clr);

  // The charge current is twice the path's DAC current, which returns the
  // area 2 I t_d that the late edge loses in a change cycle.
  compensation #(.DT(DT), .CHARGE(COMPENSATE ? 2.0 * I_DAC1 : 0.0), .TAU(TAU),
                 .GAIN_RISE(GAIN1_RISE), .GAIN_FALL(GAIN1_FALL),
                 .LATE_RISE(LATE1_RISE), .LATE_FALL(LATE1_FALL), .CC(CC1))
    u_comp1 (.tick, .clk, .d, .chp, .chn, .dmp, .clr, .vg(vg1), .current(i_comp1));

  compensation #(.DT(DT), .CHARGE(COMPENSATE ? 2.0 * I_DAC2 : 0.0), .TAU(TAU),
                 .GAIN_RISE(GAIN2_RISE), .GAIN_FALL(GAIN2_FALL),
                 .LATE_RISE(LATE2_RISE), .LATE_FALL(LATE2_FALL), .CC(CC2))
    u_comp2 (.tick, .clk, .d, .chp, .chn, .dmp, .clr, .vg(vg2), .current(i_comp2));
endmodule

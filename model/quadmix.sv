// Quadrature mixer model

module quadmix #(
  parameter real STEP_S = 1.0e-9
) (
  input  logic clock,
  // envelope of rf_p - rf_n about the LO
  input  real  rf_i,
  input  real  rf_q,
  // bb_ip - bb_in and bb_qp - bb_qn
  output real  bb_i,
  output real  bb_q
);

  localparam real PI = 3.14159265358979;
  localparam real CONVERSION = 1.41421356237310 / PI;

  // Every coefficient comes from block simulations at one corner, and the bench sets them all
  // before the first clock.

  // transconductor, envelope form
  real gm_linear_re, gm_linear_im;
  real gm_cubic_re, gm_cubic_im;
  real gm_limit_v;

  // switch core
  real core_loss_re, core_loss_im;
  real core_even, core_odd;
  real core_offset_hz;

  // TIA
  real tia_gain_ohm;
  real tia_pole_hz;
  real tia_limit_v;

  real drive_re, drive_im, drive_power, drive_scale;
  real current_re, current_im;
  real current_power, current_turn, core_gain;
  real previous_re = 0.0;
  real previous_im = 0.0;
  real baseband_re, baseband_im;
  real decay;
  real tia_i = 0.0;
  real tia_q = 0.0;

  initial begin
    bb_i = 0.0;
    bb_q = 0.0;
  end

  always @(posedge clock) begin
    // hold the drive at the cubic's turning point
    drive_power = rf_i * rf_i + rf_q * rf_q;
    drive_scale = 1.0;
    if (drive_power > gm_limit_v * gm_limit_v)
      drive_scale = gm_limit_v / $sqrt(drive_power);
    drive_re = rf_i * drive_scale;
    drive_im = rf_q * drive_scale;
    drive_power = drive_re * drive_re + drive_im * drive_im;

    // transconductor, i = g1 x + g3 |x|^2 x
    current_re = gm_linear_re * drive_re - gm_linear_im * drive_im
               + drive_power * (gm_cubic_re * drive_re - gm_cubic_im * drive_im);
    current_im = gm_linear_re * drive_im + gm_linear_im * drive_re
               + drive_power * (gm_cubic_re * drive_im + gm_cubic_im * drive_re);

    // switch core, sqrt(2)/pi x loss x (1 + e p + o q)
    // p is the current's power and q that power weighted by the envelope's frequency over
    // core_offset_hz, so a lone tone at +core_offset_hz gives q = p and one at -core_offset_hz q = -p.
    current_power = current_re * current_re + current_im * current_im;
    current_turn = (previous_re * current_im - previous_im * current_re) / (2.0 * PI * core_offset_hz * STEP_S);
    previous_re = current_re;
    previous_im = current_im;
    core_gain = 1.0 + core_even * current_power + core_odd * current_turn;
    baseband_re = CONVERSION * core_gain * (core_loss_re * current_re - core_loss_im * current_im);
    baseband_im = CONVERSION * core_gain * (core_loss_re * current_im + core_loss_im * current_re);

    // TIA pole, exact for a drive held over one step
    decay = $exp(-2.0 * PI * tia_pole_hz * STEP_S);
    tia_i = decay * tia_i + (1.0 - decay) * tia_gain_ohm * baseband_re;
    tia_q = decay * tia_q + (1.0 - decay) * tia_gain_ohm * baseband_im;

    // TIA output limit
    // The transistors hold their gain within 0.05 dB up to 1 dB below the limit and then clip
    // sharply, so the limit is a hard one.
    bb_i = (tia_i > tia_limit_v) ? tia_limit_v : ((tia_i < -tia_limit_v) ? -tia_limit_v : tia_i);
    bb_q = (tia_q > tia_limit_v) ? tia_limit_v : ((tia_q < -tia_limit_v) ? -tia_limit_v : tia_q);
  end

endmodule

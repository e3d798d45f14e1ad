// Quadrature mixer model bench

module quadmix_bench;

  localparam real STEP_S = 1.0e-9;
  localparam real PI = 3.14159265358979;

  logic clock = 1'b0;
  real rf_i = 0.0;
  real rf_q = 0.0;
  real bb_i, bb_q;

  real tone_a_hz, tone_a_v, tone_b_hz, tone_b_v;
  real settle_s, record_s, time_s;
  integer settle_steps, record_steps, step, output_file;
  string output_name;

  quadmix #(.STEP_S(STEP_S)) dut (
    .clock(clock), .rf_i(rf_i), .rf_q(rf_q), .bb_i(bb_i), .bb_q(bb_q)
  );

  // read one real plusarg or stop
  task automatic need(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "model bench: +%s is missing", name);
  endtask

  initial begin
    // read the coefficients
    need("gm_linear_re", dut.gm_linear_re);
    need("gm_linear_im", dut.gm_linear_im);
    need("gm_cubic_re", dut.gm_cubic_re);
    need("gm_cubic_im", dut.gm_cubic_im);
    need("gm_limit_v", dut.gm_limit_v);
    need("core_loss_re", dut.core_loss_re);
    need("core_loss_im", dut.core_loss_im);
    need("core_even", dut.core_even);
    need("core_odd", dut.core_odd);
    need("core_offset_hz", dut.core_offset_hz);
    need("tia_gain_ohm", dut.tia_gain_ohm);
    need("tia_pole_hz", dut.tia_pole_hz);
    need("tia_limit_v", dut.tia_limit_v);

    // read the tones and the record
    need("tone_a_hz", tone_a_hz);
    need("tone_a_v", tone_a_v);
    need("tone_b_hz", tone_b_hz);
    need("tone_b_v", tone_b_v);
    need("settle_s", settle_s);
    need("record_s", record_s);
    if (!$value$plusargs("output=%s", output_name))
      $fatal(1, "model bench: +output is missing");
    settle_steps = $rtoi(settle_s / STEP_S + 0.5);
    record_steps = $rtoi(record_s / STEP_S + 0.5);
    output_file = $fopen(output_name, "w");
    if (output_file == 0)
      $fatal(1, "model bench: cannot write %s", output_name);

    // step the envelope and write the record
    for (step = 0; step < settle_steps + record_steps; step = step + 1) begin
      time_s = step * STEP_S;
      rf_i = tone_a_v * $cos(2.0 * PI * tone_a_hz * time_s) + tone_b_v * $cos(2.0 * PI * tone_b_hz * time_s);
      rf_q = tone_a_v * $sin(2.0 * PI * tone_a_hz * time_s) + tone_b_v * $sin(2.0 * PI * tone_b_hz * time_s);
      #1 clock = 1'b1;
      #1 clock = 1'b0;
      if (step >= settle_steps)
        $fdisplay(output_file, "%.15e %.15e", bb_i, bb_q);
    end
    $fclose(output_file);
    $display("model bench: wrote %0d samples to %s", record_steps, output_name);
    $finish;
  end

endmodule

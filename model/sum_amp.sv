// Summing amplifier: k1 v1 + k2 v2 plus the direct and tone cells, through one pole
`timescale 1ps/1fs

module sum_amp (
  input  bit   step,
  input  real  v1,
  input  real  v2,
  input  real  v_cells,
  output real  s
);

  localparam real PI = 3.14159265358979323846;

  real k1, k2;
  real hold, ramp_gain, decay;
  real w_previous = 0.0;

  real x;

  initial begin
    k1 = dibra_params::value("sum_k1");
    k2 = dibra_params::value("sum_k2");
    x = 2.0 * PI * dibra_params::value("sum_pole_hz") * dibra_params::value("period_s") / dibra_params::STEPS;
    decay = $exp(-x);
    hold = 1.0 - decay;
    ramp_gain = 1.0 - hold / x;
    s = 0.0;
  end

  // Exact for node voltages that ramp between step ends and cells held over the step
  real w;

  always @(step) begin
    w = k1 * v1 + k2 * v2;
    s = decay * s + hold * (w_previous + v_cells) + ramp_gain * (w - w_previous);
    w_previous = w;
  end

endmodule

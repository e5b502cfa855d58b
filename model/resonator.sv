// Gm-C resonator: two differential node voltages advanced together by the exact update
`timescale 1ps/1fs

module resonator (
  input  bit         step,
  input  logic [4:0] code,
  input  logic       mute,
  input  real        i_node1,
  output real        v1,
  output real        v2
);

  localparam real PI = 3.14159265358979323846;

  real h, gm1, gm2;
  real residual1, residual2;

  // e^(A h) and A^-1 (e^(A h) - I) / C of the held code and mute
  int  matrix_code = -1;
  bit  matrix_muted = 0;
  real phi11, phi12, phi21, phi22;
  real gamma11, gamma12, gamma21, gamma22;

  transfer_residual #(.NAME("ota1_transfer")) ota1 (.v(v1), .i(residual1));
  transfer_residual #(.NAME("ota2_transfer")) ota2 (.v(v2), .i(residual2));

  initial begin
    h = dibra_params::value("period_s") / dibra_params::STEPS;
    gm1 = dibra_params::value("ota1_gm_s");
    gm2 = dibra_params::value("ota2_gm_s");
    if (gm1 * gm2 >= 0) $fatal(1, "resonator: ota1_gm_s and ota2_gm_s must differ in sign");
    v1 = 0.0;
    v2 = 0.0;
  end

  // A = [-a, gm2/C; gm1/C, -a] with a = w0/(2Q) on each node and gm1 gm2 / C^2 = -w0^2,
  // so e^(A h) = e^(-a h) [cos(w0 h) I + sin(w0 h)/w0 (A + a I)].
  // The mute shunts node 1 and moves the pole a little; the loss stays split on both nodes.
  task automatic prepare(input int held_code, input bit muted);
    real w0 = 2.0 * PI * dibra_params::pole(held_code, muted);
    real capacitance = $sqrt(-gm1 * gm2) / w0;
    real a = w0 * dibra_params::inverse_q(held_code, muted) / 2.0;
    real a12 = gm2 / capacitance;
    real a21 = gm1 / capacitance;
    real decay = $exp(-a * h);
    real c = decay * $cos(w0 * h);
    real s = decay * $sin(w0 * h) / w0;
    real det = a * a + w0 * w0;

    phi11 = c;
    phi12 = s * a12;
    phi21 = s * a21;
    phi22 = c;

    // A^-1 = [-a, -a12; -a21, -a] / det
    gamma11 = (-a * (phi11 - 1.0) - a12 * phi21) / det / capacitance;
    gamma12 = (-a * phi12 - a12 * (phi22 - 1.0)) / det / capacitance;
    gamma21 = (-a21 * (phi11 - 1.0) - a * phi21) / det / capacitance;
    gamma22 = (-a21 * phi12 - a * (phi22 - 1.0)) / det / capacitance;
    matrix_code = held_code;
    matrix_muted = muted;
  endtask

  // ota2 returns node 2 into node 1 and ota1 drives node 2; their residuals are held over the step.
  real u1, u2, next1;

  always @(step) begin
    if ($isunknown(code) || $isunknown(mute)) $fatal(1, "resonator: bank code or mute unknown while stepping");
    if (int'(code) != matrix_code || mute != matrix_muted) prepare(code, mute);
    u1 = i_node1 + residual2;
    u2 = residual1;
    next1 = phi11 * v1 + phi12 * v2 + gamma11 * u1 + gamma12 * u2;
    v2 = phi21 * v1 + phi22 * v2 + gamma21 * u1 + gamma22 * u2;
    v1 = next1;
  end

endmodule

// Resonator alone: one step of input current, then free ringing; node 1 written at every step end
`timescale 1ps/1fs

module ringing_tb;

  bit step;
  logic [4:0] code;
  real i_node1 = 0.0;
  real v1, v2;

  int bank_code = -1, steps = 0, out;
  bit muted = 0;
  real kick = 1e-6, step_ps;
  string out_path;

  resonator tank (.step(step), .code(code), .mute(muted), .i_node1(i_node1), .v1(v1), .v2(v2));

  initial begin
    if (!$value$plusargs("code=%d", bank_code) || bank_code < 0 || bank_code > 31)
      $fatal(1, "ringing_tb: +code=0..31 needed");
    if (!$value$plusargs("steps=%d", steps) || steps < 3) $fatal(1, "ringing_tb: +steps=N needed");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "ringing_tb: +out=PATH needed");
    void'($value$plusargs("kick=%f", kick));
    if ($test$plusargs("muted")) muted = 1;
    code = bank_code[4:0];
    step_ps = dibra_params::value("period_s") * 1e12 / dibra_params::STEPS;
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "ringing_tb: cannot write %s", out_path);
    $fdisplay(out, "# step_s %.17g", step_ps * 1e-12);

    // values are read 1 ps after each step end, once the resonator has stepped
    i_node1 = kick;
    #(step_ps);
    step = ~step;
    #1;
    i_node1 = 0.0;
    for (int k = 0; k < steps; k++) begin
      $fdisplay(out, "%.17g", v1);
      #(step_ps);
      step = ~step;
      #0;
    end
    $fclose(out);
    $finish;
  end

endmodule

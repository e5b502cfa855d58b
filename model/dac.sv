// Feedback DAC: main cells into node 1, direct and tone cells into the summing amplifier, NRZ
`timescale 1ps/1fs

module dac (
  input  bit         clk,
  input  bit         drive,
  input  logic [2:0] bits,
  input  logic [1:0] tone,
  input  logic       tone_en,
  input  real        v1,
  output real        i_main,
  output real        v_cells
);

  real unit_a[3], direct_v[3], tone_v[2];
  real delay_ps, step_ps, switch_c;

  // levels now and after the pending switch
  real main_now = 0.0, cells_now = 0.0;
  real main_next = 0.0, cells_next = 0.0;
  logic [2:0] bits_now = 3'b000, bits_next = 3'b000;
  realtime switch_at = -1.0;

  initial begin
    for (int k = 0; k < 3; k++) begin
      unit_a[k] = dibra_params::value("dac_unit_a", k);
      direct_v[k] = dibra_params::value("direct_unit_v", k);
    end
    for (int k = 0; k < 2; k++) tone_v[k] = dibra_params::value("tone_unit_v", k);
    delay_ps = dibra_params::value("loop_delay_s") * 1e12;
    switch_c = dibra_params::value("dac_switch_c_f");
    step_ps = dibra_params::value("period_s") * 1e12 / dibra_params::STEPS;
    if (delay_ps < 0 || delay_ps >= dibra_params::value("period_s") * 1e12)
      $fatal(1, "dac: loop_delay_s must lie within one period");
    main_now = level_main(3'b000);
    cells_now = level_cells(3'b000, 2'b00, 1'b0);
    i_main = main_now;
    v_cells = cells_now;
  end

  function automatic real level_main(input logic [2:0] b);
    real sum = 0.0;
    for (int k = 0; k < 3; k++) sum += b[k] ? unit_a[k] : -unit_a[k];
    return sum;
  endfunction

  function automatic real level_cells(input logic [2:0] b, input logic [1:0] t, input logic enable);
    real sum = 0.0;
    for (int k = 0; k < 3; k++) sum += b[k] ? direct_v[k] : -direct_v[k];
    if (enable)
      for (int k = 0; k < 2; k++) sum += t[k] ? tone_v[k] : -tone_v[k];
    return sum;
  endfunction

  // A main cell's switch node sits at the node-1 side it steers to. When its bit changes,
  // the side it moves to charges that capacitance from the other side's voltage, which takes
  // switch_c v1 out of node 1's differential charge whichever way the bit goes.
  function automatic real switched_charge(input logic [2:0] changed);
    return -switch_c * v1 * real'(changed[0] + changed[1] + changed[2]);
  endfunction

  // Bits, tones and tone_en are retimed together on the falling edge.
  always @(negedge clk) begin
    bits_next = bits;
    main_next = level_main(bits);
    cells_next = level_cells(bits, tone, tone_en);
    switch_at = $realtime + delay_ps;
  end

  // Levels held over the coming step; a step that holds the switch gets the time-weighted mean.
  realtime step_start;
  real old_share;

  always @(drive) begin
    step_start = $realtime;
    if (switch_at >= 0 && switch_at < step_start + step_ps) begin
      old_share = (switch_at > step_start) ? (switch_at - step_start) / step_ps : 0.0;
      i_main = old_share * main_now + (1.0 - old_share) * main_next
               + switched_charge(bits_now ^ bits_next) / (step_ps * 1e-12);
      v_cells = old_share * cells_now + (1.0 - old_share) * cells_next;
      main_now = main_next;
      cells_now = cells_next;
      bits_now = bits_next;
      switch_at = -1.0;
    end else begin
      i_main = main_now;
      v_cells = cells_now;
    end
  end

endmodule

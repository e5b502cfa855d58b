// Time base of the model: 32 steps a clock period, each step end worked through in order
`timescale 1ps/1fs

module stepper (
  input  logic clk,
  output bit   nodes,
  output bit   summing,
  output bit   clk_model,
  output bit   drive
);

  real step_ps;
  bit running = 0;

  initial begin
    step_ps = dibra_params::value("period_s") * 1e12 / dibra_params::STEPS;
  end

  // At each step end: the resonator, then the summing amplifier with the new node voltages,
  // then the comparators' clock, then the inputs held over the next step. The #0 waits let
  // the blocks woken by one strobe finish before the next strobe.
  task automatic step_end(input int k);
    if (running) begin
      nodes = ~nodes;
      #0;
      summing = ~summing;
      #0;
    end
    if (k == 0) clk_model = 1;
    if (k == dibra_params::STEPS / 2) clk_model = 0;
    #0;
    drive = ~drive;
    running = 1;
  endtask

  // Step ends are timed from the edge, so that rounding to 1 fs does not add up and the
  // falling edge falls on step end 16.
  realtime edge_time;

  always @(posedge clk) begin
    edge_time = $realtime;
    step_end(0);
    for (int k = 1; k < dibra_params::STEPS; k++) begin
      #(edge_time + k * step_ps - $realtime);
      step_end(k);
    end
  end

endmodule

// Input sine for the model benches, set at each model step to its value at the step's middle
`timescale 1ps/1fs

module stimulus (
  input  logic clk,
  output real  vin
);

  localparam real PI = 3.14159265358979323846;

  real amplitude = 0.0, frequency = 80e6, phase = 0.0;
  real step_ps;

  initial begin
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("phase=%f", phase));
    step_ps = dibra_params::value("period_s") * 1e12 / dibra_params::STEPS;
    vin = 0.0;
  end

  // same step ends as the model's time base, so each value is held over exactly one step
  realtime edge_time;

  always @(posedge clk) begin
    edge_time = $realtime;
    for (int k = 0; k < dibra_params::STEPS; k++) begin
      if (k > 0) #(edge_time + k * step_ps - $realtime);
      vin = amplitude * $sin(2.0 * PI * frequency * (edge_time + (k + 0.5) * step_ps) * 1e-12 + phase);
    end
  end

endmodule

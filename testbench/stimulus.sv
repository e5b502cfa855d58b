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
  always @(posedge clk) begin
    for (int k = 0; k < dibra_params::STEPS; k++) begin
      if (k > 0) #(step_ps);
      vin = amplitude * $sin(2.0 * PI * frequency * ($realtime + step_ps / 2.0) * 1e-12 + phase);
    end
  end

endmodule

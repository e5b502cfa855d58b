// Comparator: samples the summing output on the rising edge, retimed on the falling edge
`timescale 1ps/1fs

module comparator #(
  parameter int INDEX = 0
) (
  input  bit   clk,
  input  real  s,
  output logic decision,
  output logic q
);

  real threshold;

  initial begin
    threshold = dibra_params::value("comparator_threshold_v", INDEX);
    decision = 1'b0;
    q = 1'b0;
  end

  always @(posedge clk) decision = s > threshold;
  always @(negedge clk) q = decision;

endmodule

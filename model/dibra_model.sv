// DIBRA loop at real-number level: transconductor, resonator, summing amplifier, comparators, DAC
`timescale 1ps/1fs

module dibra_model (
  input  logic       clk,
  input  real        vin,
  input  logic [4:0] code,
  input  logic [1:0] tone,
  input  logic       tone_en,
  input  logic       mute,
  output logic [2:0] dout
);

  // two-state strobes, so that no X-to-0 change at time 0 steps a block
  bit nodes, summing, clk_model, drive;
  real i_in, i_main, i_node1;
  real v1, v2, v_cells, s;
  logic [2:0] decision;

  stepper time_base (.clk(clk), .nodes(nodes), .summing(summing), .clk_model(clk_model), .drive(drive));

  transconductor gm_in (.drive(drive), .vin(vin), .mute(mute), .i_out(i_in));

  assign i_node1 = i_in + i_main;

  resonator tank (.step(nodes), .code(code), .mute(mute), .i_node1(i_node1), .v1(v1), .v2(v2));

  sum_amp summing_amp (.step(summing), .v1(v1), .v2(v2), .v_cells(v_cells), .s(s));

  for (genvar k = 0; k < 3; k++) begin : quantizer
    comparator #(.INDEX(k)) cmp (.clk(clk_model), .s(s), .decision(decision[k]), .q(dout[k]));
  end

  dac feedback (
    .clk(clk_model), .drive(drive), .bits(decision), .tone(tone), .tone_en(tone_en), .v1(v1),
    .i_main(i_main), .v_cells(v_cells)
  );

  initial begin
    $display("dibra_model: parameters of corner %s, seed %0d", dibra_params::corner(),
             int'(dibra_params::value("seed")));
  end

endmodule

// Sampled pulse response of the loop filter: one code step of +6 into the DAC, read at each rising edge
`timescale 1ps/1fs

module pulse_tb;

  logic clk = 0;
  bit nodes, summing, clk_model, drive;
  real i_main, v_cells, v1, v2, s;
  real i_rest, v_rest;
  logic [2:0] bits = 3'b000;
  int cycle = 0, pulse = 3;
  real half_ps;

  stepper time_base (.clk(clk), .nodes(nodes), .summing(summing), .clk_model(clk_model), .drive(drive));
  resonator tank (.step(nodes), .code(5'd14), .mute(1'b0), .i_node1(i_main - i_rest), .v1(v1), .v2(v2));
  sum_amp summing_amp (.step(summing), .v1(v1), .v2(v2), .v_cells(v_cells - v_rest), .s(s));
  // the switch charge is left out, so that the response stays linear
  dac feedback (.clk(clk_model), .drive(drive), .bits(bits), .tone(2'b00), .tone_en(1'b0), .v1(0.0),
                .i_main(i_main), .v_cells(v_cells));

  // the DAC's levels at code -3 are taken off, so the response starts from rest
  initial begin
    i_rest = 0.0;
    v_rest = 0.0;
    for (int k = 0; k < 3; k++) begin
      i_rest -= dibra_params::value("dac_unit_a", k);
      v_rest -= dibra_params::value("direct_unit_v", k);
    end
    half_ps = dibra_params::value("period_s") * 1e12 / 2.0;
    #1000;
    forever begin
      clk = 1;
      #(half_ps);
      clk = 0;
      #(half_ps);
    end
  end

  // s is read 1 ps after the edge, once the step end has been worked through
  always @(posedge clk) begin
    #1;
    $display("sample %0d %.9f", cycle, s);
    bits = (cycle == pulse) ? 3'b111 : 3'b000;
    cycle++;
    if (cycle == 16) $finish;
  end

endmodule

// Model with the calibration logic from reset to done, then a stretch with the code held
`timescale 1ps/1fs

module calibration_tb;

  localparam real FIRST_EDGE_PS = 1000.0;
  localparam int RESET_CYCLES = 4;

  logic clk = 0, rst_n = 1;
  real vin;
  logic [2:0] dout;
  logic [4:0] code;
  logic [1:0] tone, y;
  logic tone_en, mute, done;

  int limit = 12800, after = 1024;
  int cycle = 0, done_cycle = -1, held = 0, moved = 0;
  longint code_sum = 0;
  realtime release_time, done_time;
  real half_ps;
  logic [4:0] previous_code;
  logic changed;

  dibra_model dut (.clk(clk), .vin(vin), .code(code), .tone(tone), .tone_en(tone_en), .mute(mute), .dout(dout));
  calibration logic_block (.clk(clk), .rst_n(rst_n), .dout(dout), .code(code), .tone(tone), .tone_en(tone_en),
                           .mute(mute), .done(done), .y(y));
  stimulus source (.clk(clk), .vin(vin));

  initial begin
    void'($value$plusargs("limit=%d", limit));
    void'($value$plusargs("after=%d", after));
    half_ps = dibra_params::value("period_s") * 1e12 / 2.0;
    // asserted before the first edge, so the logic's outputs are known when the model starts
    #(FIRST_EDGE_PS / 2);
    rst_n = 0;
    #(FIRST_EDGE_PS / 2);
    forever begin
      clk = 1;
      #(half_ps);
      clk = 0;
      #(half_ps);
    end
  end

  // reset released between edges, away from the logic's clock
  always @(negedge clk) begin
    if (cycle == RESET_CYCLES && !rst_n) begin
      rst_n = 1;
      release_time = $realtime;
    end
  end

  // done rises on an edge, which the block below sees one edge later
  always @(posedge done) done_time = $realtime;

  // Code steps are listed as they happen; after done, the output code is averaged.
  always @(posedge clk) begin
    cycle <= cycle + 1;
    changed = code !== previous_code;
    if (rst_n && changed) $display("code_step = %0d %0d", cycle - RESET_CYCLES, code);
    previous_code = code;
    if (done_cycle < 0 && done === 1'b1) begin
      done_cycle = cycle;
      $display("final_code = %0d", code);
      $display("done_cycle = %0d", $rtoi((done_time - release_time) / (2 * half_ps) + 0.5));
      $display("settle_us = %.4f", (done_time - release_time) * 1e-6);
    end else if (done_cycle >= 0) begin
      // y of this edge is the code decided two edges back; 2 y - 3 runs from -3 to +3
      code_sum += 2 * int'(y) - 3;
      held++;
      if (changed) moved++;
      if (held == after) begin
        $display("mean_code_after_done = %.5f", real'(code_sum) / after);
        $display("code_moves_after_done = %0d", moved);
        $finish;
      end
    end
    if (cycle - RESET_CYCLES > limit) begin
      $display("calibration_tb: no done within %0d cycles of reset", limit);
      $finish;
    end
  end

endmodule

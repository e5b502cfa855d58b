// Self-checking bench of the calibration logic around the model, on one synthetic resonator
`timescale 1ps/1fs

module rtl_bench;

  localparam real FIRST_EDGE_PS = 1000.0;
  localparam int RESET_CYCLES = 8;
  localparam int TONE_PERIOD = 64;
  // The logic's schedule: the 75 and 85 MHz tones from the first table period through the
  // start-up wait and the five trials (640 + 5 x (128 + 1024) cycles), the fs/4 tone after.
  localparam int CENTRE_FROM = 6400;
  // the calibration row allows 40 us, 12800 cycles
  localparam int DONE_LIMIT = 12800;

  logic clk = 0, rst_n = 1;
  real vin;
  logic [2:0] dout;
  logic [4:0] code;
  logic [1:0] tone, y;
  logic tone_en, mute, done;

  real right = -1.0;
  int after = 2048;
  int checks = 0, failures = 0;
  int cycle = 0, released = -1, done_cycle = -1, held = 0;
  int periods = 0, inverted75 = 0, inverted85 = 0, unequal = 0;
  logic [1:0] chip, table_sign;
  logic [1:0] y_expected;
  bit y_known = 0;
  logic [4:0] final_code;
  real half_ps;

  dibra_model dut (.clk(clk), .vin(vin), .code(code), .tone(tone), .tone_en(tone_en), .mute(mute), .dout(dout));
  calibration logic_block (.clk(clk), .rst_n(rst_n), .dout(dout), .code(code), .tone(tone), .tone_en(tone_en),
                           .mute(mute), .done(done), .y(y));
  stimulus source (.clk(clk), .vin(vin));

  // sign of sin(2 pi (m + 0.5) / 64) at m = step n mod 64, 1 in the negative half
  function automatic logic tone_sign(input int n, input int step);
    return ((step * n) % TONE_PERIOD) >= TONE_PERIOD / 2;
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("rtl_bench: cycle %0d: %s", cycle, what);
    end
  endtask

  initial begin
    if (!$value$plusargs("right=%f", right) || right < 0.0 || right > 31.0)
      $fatal(1, "rtl_bench: +right=0..31 needed");
    void'($value$plusargs("after=%d", after));
    half_ps = dibra_params::value("period_s") * 1e12 / 2.0;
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

  always @(negedge clk) begin
    if (cycle == RESET_CYCLES && !rst_n) begin
      rst_n = 1;
      released = cycle;
    end
  end

  // Outputs are read at each rising edge, before the logic's registers take the edge.
  always @(posedge clk) begin
    cycle <= cycle + 1;

    // y is the count of ones in dout, registered one edge later, in reset as well
    if (y_known) check(y === y_expected, $sformatf("y %b, expected %b", y, y_expected));
    y_expected = 2'($countones(dout));
    y_known = !$isunknown(dout);

    if (released < 0 || cycle == released + 1) begin
      check(code === 5'd16, $sformatf("code %0d at reset, expected 16", code));
    end

    if (done !== 1'b1) begin
      check(tone_en === 1'b1 && mute === 1'b1 && done === 1'b0,
            $sformatf("tone_en %b mute %b done %b before done", tone_en, mute, done));
      if (released >= 0) check(cycle - released <= DONE_LIMIT, "no done within 40 us of reset");
      // Each tone's sign follows the table or its inverse over every table period, which
      // starts two edges after release, and the first period is not inverted. In the last
      // step both tones carry the table at 16 n with one sign a period.
      if (released >= 0 && cycle >= released + 2) begin
        if (cycle - released - 2 < CENTRE_FROM)
          table_sign = {tone_sign(cycle - released - 2, 17), tone_sign(cycle - released - 2, 15)};
        else table_sign = {2{tone_sign(cycle - released - 2, 16)}};
        if ((cycle - released - 2) % TONE_PERIOD == 0) begin
          chip = tone ^ table_sign;
          if (periods == 0) check(chip === 2'b00, $sformatf("first table period inverted, chips %b", chip));
          if (cycle - released - 2 < CENTRE_FROM) begin
            periods++;
            inverted75 += chip[0];
            inverted85 += chip[1];
            unequal += chip[0] ^ chip[1];
          end else begin
            check(chip[0] === chip[1], $sformatf("fs/4 tones of unequal sign, chips %b", chip));
          end
        end
        check(tone === (table_sign ^ chip),
              $sformatf("tone signs %b, expected %b inside a table period", tone, table_sign ^ chip));
      end
    end else begin
      check(tone_en === 1'b0 && mute === 1'b0, $sformatf("tone_en %b mute %b after done", tone_en, mute));
      if (done_cycle < 0) begin
        done_cycle = cycle;
        final_code = code;
        $display("rtl_bench: done %0d cycles after reset, code %0d, resonator at 80 MHz on code %.2f",
                 cycle - released, code, right);
        check(real'(code) >= right - 0.5 && real'(code) <= right + 0.5,
              $sformatf("final code %0d, not the code nearest %.2f", code, right));
        // the chips must take both signs on each tone, and differ between the tones
        check(inverted75 > 0 && inverted75 < periods && inverted85 > 0 && inverted85 < periods && unequal > 0,
              $sformatf("tones inverted in %0d and %0d of %0d table periods, %0d unequal", inverted75,
                        inverted85, periods, unequal));
      end else begin
        check(code === final_code, $sformatf("code %0d after done, held %0d", code, final_code));
      end
      held++;
      if (held == after) begin
        $display("rtl_bench summary: %0d failures of %0d checks", failures, checks);
        $finish;
      end
    end
    if (released >= 0 && cycle - released > DONE_LIMIT + after) begin
      $display("rtl_bench summary: %0d failures of %0d checks", failures + 1, checks + 1);
      $finish;
    end
  end

endmodule
